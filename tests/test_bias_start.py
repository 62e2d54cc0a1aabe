# =============================================================================
# test_bias_start.py  start-up time of the three cases
# =============================================================================

import itertools

import numpy as np
import pytest

from measure import bias_start
from tables import DAMAGES, damage, fails_without_figures, write_table

STEP_S   = 5e-9
HELD_A   = 700e-6               # post-amplifier supply with the core held at zero
SHARE_A  = 4.2e-3               # constant-gm share once running
GM_A     = 87.5e-6
RELEASE  = 1e-6


def clock(name):
    return np.arange(0, bias_start.CASES[name][1] + STEP_S / 2, STEP_S)


def ramp(time, start, end, top):
    return top * np.clip((time - start) / (end - start), 0, 1)


def case_table(name, start, rise=0.4e-6, hold=None):
    """Share rising linearly from start over rise, so that it enters 10% at start + 0.9 rise."""
    time = clock(name)
    if name == "ramp":
        supply = ramp(time, 0, 10e-6, 1.2)
    elif name == "step":
        supply = ramp(time, 0, 100e-9, 1.2)
    else:
        supply = np.full_like(time, 1.2)
    share = ramp(time, start, start + rise, SHARE_A)
    if hold is None:
        hold = np.zeros_like(time) if name != "release" else 1.2 * (time < RELEASE + STEP_S / 2)
    return {"time": time, bias_start.SUPPLY: supply, bias_start.HOLD: hold,
            bias_start.CURRENT: HELD_A + share, bias_start.GM_REF: GM_A * share / SHARE_A}


def tables(ramp_start=9.5e-6, step_start=0.3e-6, release_start=1.2e-6):
    return {"ramp": case_table("ramp", ramp_start), "step": case_table("step", step_start),
            "release": case_table("release", release_start)}


def write_all(folder, cases=None):
    for name, table in (cases or tables()).items():
        write_table(folder / bias_start.CASES[name][0], list(table.items()))


# ---------------------------------------------------------------- known answers

def test_each_case_from_its_own_instant():
    # VDD at 90% at 9 us and 90 ns, the release at 1.0025 us
    figures, lines = bias_start.start_figures(tables())
    assert lines[1].endswith("start 0.86 us")
    assert lines[2].endswith("start 0.57 us")
    assert lines[3].endswith("start 0.5575 us")
    assert figures["start_us"] == pytest.approx(0.86, abs=2e-3)
    assert "700 uA" in lines[0]
    assert not any(" = " in line for line in lines)


@pytest.mark.parametrize("order", list(itertools.permutations(["ramp", "step", "release"])))
def test_latest_of_three_in_every_order(order):
    # The case named first starts latest, 1.9 us after its instant, the others 0.46 and 0.66 us.
    instants = {"ramp": 9e-6, "step": 90e-9, "release": RELEASE + STEP_S / 2}
    delays = dict(zip(order, (1.9e-6 - 0.36e-6, 0.1e-6, 0.3e-6)))
    cases = tables(**{f"{name}_start": instants[name] + delays[name] for name in instants})
    figures, lines = bias_start.start_figures(cases)
    assert figures["start_us"] == pytest.approx(1.9, abs=2e-3)
    assert lines[-1] == f"latest start in the {order[0]} case"


def test_current_in_band_at_the_supply_gives_zero():
    figures, lines = bias_start.start_figures(tables(ramp_start=3e-6, step_start=-0.5e-6, release_start=1.1e-6))
    assert lines[1].endswith("start 0 us") and lines[2].endswith("start 0 us")
    assert figures["start_us"] == pytest.approx(0.4575, abs=2e-3)


def test_core_that_never_starts_counts_the_rest_of_its_run():
    cases = tables()
    flat = case_table("release", 99e-6)
    cases["release"] = flat
    figures, lines = bias_start.start_figures(cases)
    assert figures["start_us"] == pytest.approx(11 - 1.0025, abs=2e-3)
    assert "did not start" in lines[3]


def test_share_under_100_ua_is_not_a_start():
    # 90 uA is a current that has settled, but under the floor
    cases = tables()
    table = cases["step"]
    table[bias_start.CURRENT] = HELD_A + ramp(table["time"], 0.3e-6, 0.7e-6, 90e-6)
    figures, lines = bias_start.start_figures(cases)
    assert figures["start_us"] == pytest.approx(10 - 0.09, abs=2e-3)
    assert "under 100 uA" in lines[2]


def test_held_current_is_the_baseline():
    # Without the baseline the share would sit within 10% from the start.
    cases = tables()
    for table in cases.values():
        table[bias_start.CURRENT] = table[bias_start.CURRENT] + 30e-3
    figures, _ = bias_start.start_figures(cases)
    assert figures["start_us"] == pytest.approx(0.86, abs=2e-3)


def test_core_running_in_the_hold_fails():
    cases = tables()
    cases["release"][bias_start.GM_REF][:] = GM_A
    with pytest.raises(ValueError, match="not held at zero"):
        bias_start.start_figures(cases)


def test_hold_that_never_falls_fails():
    cases = tables()
    cases["release"][bias_start.HOLD][:] = 1.2
    with pytest.raises(ValueError, match="falls 0 times"):
        bias_start.start_figures(cases)


def test_short_run_fails():
    cases = tables()
    cases["step"] = {name: values[:1500] for name, values in cases["step"].items()}
    with pytest.raises(ValueError, match="ends at"):
        bias_start.start_figures(cases)


# ---------------------------------------------------------------- files and command

def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    bias_start.main([])
    output = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


def test_command_prints_the_figure(tmp_path, monkeypatch, capsys):
    write_all(tmp_path)
    assert run(tmp_path, monkeypatch, capsys) == pytest.approx({"start_us": 0.86}, abs=2e-3)


@pytest.mark.parametrize("name", list(bias_start.CASES))
@pytest.mark.parametrize("kind", DAMAGES)
def test_damaged_table_fails(tmp_path, monkeypatch, capsys, name, kind):
    write_all(tmp_path)
    damage(tmp_path / bias_start.CASES[name][0], kind)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    fails_without_figures(bias_start.main, [], capsys)


@pytest.mark.parametrize("vector", [bias_start.SUPPLY, bias_start.HOLD, bias_start.CURRENT, bias_start.GM_REF])
def test_missing_vector_fails(tmp_path, monkeypatch, capsys, vector):
    cases = tables()
    del cases["release"][vector]
    write_all(tmp_path, cases)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    fails_without_figures(bias_start.main, [], capsys)


def test_unset_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    fails_without_figures(bias_start.main, [], capsys)
