# =============================================================================
# test_logic_reset.py  unknown-output count of the reset test
# =============================================================================

import pathlib

import pytest

from measure import logic_reset

CASE = pathlib.Path(__file__).parent / "cases" / "logic_reset_run.log"


def run_log():
    return CASE.read_text()


def spoil(text, copy, time, bits):
    """The log with one sample of one copy replaced by bits, 'ccc d m'."""
    prefix = f"sample {copy:<4} {time} "
    lines = text.splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith(prefix))
    lines[index] = prefix + bits
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- known answers

def test_clean_run_has_no_unknown_output():
    figures, lines = logic_reset.figures(run_log())
    assert figures == {"unknown_outputs": 0}
    assert lines[0] == "CMP low: 6 samples from 281.25 ns, miss first at 2250 ns"
    assert lines[1] == "CMP high: 6 samples from 281.25 ns, done first at 500 ns"


def test_each_unknown_bit_counts_once():
    text = spoil(run_log(), "low", "531.250", "1x0 0 0")
    text = spoil(text, "low", "2881.250", "1x1 0 0")
    assert logic_reset.figures(text)[0]["unknown_outputs"] == 1


def test_bits_of_both_copies_add_up():
    text = spoil(run_log(), "low", "531.250", "x1x 0 0")
    text = spoil(text, "high", "2881.250", "111 z 0")
    figures, lines = logic_reset.figures(text)
    assert figures["unknown_outputs"] == 3
    assert lines[0].endswith("unknown code[2] code[0]")
    assert lines[1].endswith("unknown done")


def test_every_output_of_one_copy():
    text = spoil(run_log(), "high", "2250.000", "xzx x z")
    assert logic_reset.figures(text)[0]["unknown_outputs"] == 5


def test_unknown_sweep_end_is_counted_not_refused():
    text = spoil(run_log(), "high", "500.000", "111 x 0")
    for time in ("531.250", "2250.000", "3093.750"):
        text = spoil(text, "high", time, "111 x 0")
    assert logic_reset.figures(text)[0]["unknown_outputs"] == 1


# ---------------------------------------------------------------- runs that prove nothing

def test_known_outputs_at_power_up_fail():
    text = run_log().replace("power_up low  100.000 xxx x x", "power_up low  100.000 111 0 0")
    with pytest.raises(ValueError, match="did not start unknown"):
        logic_reset.figures(text)


def test_sweep_that_never_ends_fails():
    text = run_log()
    for time in ("500.000", "531.250", "2250.000", "3093.750"):
        text = spoil(text, "high", time, "111 0 0")
    with pytest.raises(ValueError, match="done never rises"):
        logic_reset.figures(text)


# ---------------------------------------------------------------- damaged output

@pytest.mark.parametrize("change", [
    ("end 12\n", ""),
    ("end 12\n", "end 11\n"),
    ("end 12\n", "end 12\nend 12\n"),
    ("end 12\n", "end twelve\n"),
    ("sample low  281.250 111 0 0", "sample low  281.250 111 0"),
    ("sample low  281.250 111 0 0", "sample low  281.250 1101 0 0"),
    ("sample low  281.250 111 0 0", "sample low  281.250 111 0 2"),
    ("sample high 281.250 111 0 0", "sample mid  281.250 111 0 0"),
    ("power_up high 100.000 xxx x x\n", ""),
])
def test_damaged_log_fails(change):
    old, new = change
    text = run_log()
    assert old in text
    with pytest.raises(ValueError):
        logic_reset.figures(text.replace(old, new))


def test_empty_log_fails():
    with pytest.raises(ValueError):
        logic_reset.figures("")


def test_copy_without_samples_fails():
    text = "\n".join(line for line in run_log().splitlines() if not line.startswith("sample high"))
    text = text.replace("end 12", "end 6")
    with pytest.raises(ValueError, match="no samples"):
        logic_reset.figures(text)


# ---------------------------------------------------------------- simulation

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError, match="no gate netlist"):
        logic_reset.simulate(tmp_path, tmp_path / "sweep_logic.v")


def test_missing_kit_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "sweep_logic.v"
    netlist.write_text("module sweep_logic; endmodule\n")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(OSError, match="PDK_ROOT"):
        logic_reset.simulate(tmp_path, netlist)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(OSError, match="no cell model"):
        logic_reset.simulate(tmp_path, netlist)


def test_netlist_that_does_not_compile_fails(tmp_path):
    netlist = tmp_path / "sweep_logic.v"
    netlist.write_text("module sweep_logic(clk; endmodule\n")
    with pytest.raises(OSError, match="iverilog"):
        logic_reset.simulate(tmp_path, netlist)


def test_failed_run_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        logic_reset.main(["--out", str(tmp_path), "--netlist", str(tmp_path / "none.v")])
    assert stop.value.code not in (0, None)
    assert "unknown_outputs" not in capsys.readouterr().out
