# =============================================================================
# test_reduce.py  merging of identical extracted units
# =============================================================================

import pytest

from layout.reduce import reduce

HEAD = ".subckt cell D G S VSS\n"
TAIL = ".ends cell\n"
UNIT = "sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=2u pre_layout=0"


def devices(text):
    return [line.split() for line in text.splitlines() if "sg13_lv" in line]


def multiplier_of(words):
    found = [word for word in words if word.startswith("m=")]
    return int(found[0][2:]) if found else 1


def test_identical_units_become_one_line_with_their_count():
    text = HEAD + "".join(f"X{k} D G S VSS {UNIT}\n" for k in range(5)) + "Cw0 D VSS 1e-15\n" + TAIL
    merged = devices(reduce(text))
    assert len(merged) == 1
    assert merged[0][:5] == ["X0", "D", "G", "S", "VSS"]
    assert multiplier_of(merged[0]) == 5
    assert "Cg0 D VSS 1e-15" in reduce(text)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_units_drawn_the_other_way_round_keep_their_own_line(order):
    lines = [f"X1 D G S VSS {UNIT}\n", f"X2 S G D VSS {UNIT}\n"]
    text = HEAD + "".join(lines[k] for k in order) * 3 + TAIL
    merged = devices(reduce(text))
    assert sorted((words[1], words[3], multiplier_of(words)) for words in merged) == [("D", "S", 3), ("S", "D", 3)]


def test_units_of_other_size_or_flag_are_not_merged():
    other = UNIT.replace("w=8u", "w=4u")
    flag = UNIT.replace("pre_layout=0", "pre_layout=1")
    text = HEAD + f"X1 D G S VSS {UNIT}\nX2 D G S VSS {other}\nX3 D G S VSS {flag}\nX4 D G S VSS {UNIT}\n" + TAIL
    merged = devices(reduce(text))
    assert [multiplier_of(words) for words in merged] == [2, 1, 1]


def test_existing_multipliers_add_up():
    text = HEAD + f"X1 D G S VSS {UNIT} m=3\nX2 D G S VSS {UNIT}\n" + TAIL
    assert multiplier_of(devices(reduce(text))[0]) == 4


def ground_caps(text):
    return {line.split()[1]: float(line.split()[3]) for line in text.splitlines()
            if line.startswith("Cg")}


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_small_couplings_go_to_ground_and_large_ones_stay(order):
    caps = ["Cw0 D G 5e-17\n", "Cw1 D S 2e-15\n", "Cw2 D VSS 3e-16\n", "Cw3 G VSS 1e-15\n"]
    text = HEAD + f"X1 D G S VSS {UNIT}\n" + "".join(caps[k] for k in order) + TAIL
    reduced = reduce(text)
    assert ground_caps(reduced) == pytest.approx({"D": 3.5e-16, "G": 1.05e-15})
    assert "Cw1 D S 2e-15" in reduced
    assert "Cw0" not in reduced
    assert reduced.splitlines()[-1] == ".ends cell"


@pytest.mark.parametrize("text", ["", f"X1 D G S VSS {UNIT}\n", HEAD + "R1 D S 1k\n" + TAIL,
                                  HEAD + f"X1 D G S VSS {UNIT} m=two\n" + TAIL,
                                  HEAD + "X1 D G S VSS sg13_lv_nmos ad=1p as=1p\n" + TAIL,
                                  HEAD + f"X1 D G S VSS {UNIT} stray\n" + TAIL,
                                  HEAD + f"X1 D G S VSS {UNIT}\nCw0 D VSS 1f\n" + TAIL,
                                  HEAD + f"X1 D G S VSS {UNIT}\nCw0 D VSS\n" + TAIL,
                                  HEAD + f"X1 D G S VSS {UNIT}\nCw0 D G 1e-16\n"])
def test_garbled_netlists_fail(text):
    with pytest.raises(ValueError):
        reduce(text)


# ---------------------------------------------------------------- shorted dummies

RES = "VSS rppd l=10u w=0.5u b=0"


def resistors(text):
    return [line.split() for line in text.splitlines() if " rppd " in line]


def test_shorted_dummies_are_dropped_and_others_kept():
    text = (HEAD + f"X1 D G S VSS {UNIT}\n" + f"X2 VSS VSS VSS VSS {UNIT}\n" + f"X3 S S S VSS {UNIT}\n"
            + "X4 VSS VSS VSS rppd l=10u w=0.5u b=0\n" + "X5 D D VSS rppd l=10u w=0.5u b=0\n" + TAIL)
    out = reduce(text)
    assert [words[0] for words in devices(out)] == ["X1", "X3"]
    assert [words[0] for words in resistors(out)] == ["X5"]
