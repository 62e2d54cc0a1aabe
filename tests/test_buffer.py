# =============================================================================
# test_buffer.py  buffer bench figures on tables of known answer
# =============================================================================

import math

import numpy as np
import pytest

from measure import buffer
from tables import DAMAGES, damage, fails_without_figures, write_table

VDD = 1.2
LSB = VDD / 28


def tap(code):
    return VDD * (0.10 + code / 28)


# ---------------------------------------------------------------- ladder and tracking

def dac_tables(errors):
    """One operating point a code, the output off its tap by errors[code] volts."""
    return [{
        "v(vdd)": np.array([VDD]),
        "v(tap)": np.array([tap(code)]),
        f"v(xdac.tap{code})": np.array([tap(code)]),
        "v(vctrl)": np.array([tap(code) + errors[code]]),
    } for code in range(8)]


def write_dac(folder, errors):
    for code, table in enumerate(dac_tables(errors)):
        write_table(folder / buffer.DAC_TABLE.format(code=code), [("vdd", table["v(vdd)"]), *table.items()])


def test_span_and_worst_track_error_last():
    errors = [-0.2e-3, 0.1e-3, 0.3e-3, -0.4e-3, 0.2e-3, 0.1e-3, 0.0, -1.5e-3]
    figures, lines = buffer.dac_figures(dac_tables(errors))
    assert figures["span_mv"] == pytest.approx(7 * LSB * 1e3 - 1.3, abs=1e-6)
    assert figures["track_error_mv"] == pytest.approx(1.5, abs=1e-6)
    assert len(lines) == 8 and not any("=" in line for line in lines)


def test_worst_track_error_first():
    errors = [2.5e-3, -0.1e-3, 0.3e-3, -0.4e-3, 0.2e-3, 0.1e-3, 0.0, 1.0e-3]
    figures, _ = buffer.dac_figures(dac_tables(errors))
    assert figures["span_mv"] == pytest.approx(7 * LSB * 1e3 - 1.5, abs=1e-6)
    assert figures["track_error_mv"] == pytest.approx(2.5, abs=1e-6)


def test_error_is_against_the_own_tap():
    tables = dac_tables([0.0] * 8)
    tables[3]["v(xdac.tap3)"] = np.array([tap(3) - 2e-3])
    assert buffer.dac_figures(tables)[0]["track_error_mv"] == pytest.approx(2.0, abs=1e-6)


def test_stale_code_fails():
    tables = dac_tables([0.0] * 8)
    tables[4]["v(tap)"] = np.array([tap(3)])
    with pytest.raises(ValueError, match="code 4"):
        buffer.dac_figures(tables)


def test_missing_vector_or_code_fails():
    tables = dac_tables([0.0] * 8)
    del tables[2]["v(vctrl)"]
    with pytest.raises(KeyError):
        buffer.dac_figures(tables)
    with pytest.raises(ValueError):
        buffer.dac_figures(dac_tables([0.0] * 8)[:7])


# ---------------------------------------------------------------- loop margin

FREQUENCY = np.logspace(2, 9, 281)


def ac_table(second_pole):
    """A two-pole loop gain L as the bench sees it, v(vctrl) = -L v(inn)."""
    s = 1j * FREQUENCY
    gain = 1000 / ((1 + s / 1e4) * (1 + s / second_pole))
    inn = np.full_like(s, 1.0 + 0j)
    return {"frequency": FREQUENCY, "v(vctrl)": -gain * inn, "v(inn)": inn}


def two_pole_margin(second_pole):
    a, b, c = 1 / (1e4 * second_pole) ** 2, 1 / 1e4 ** 2 + 1 / second_pole ** 2, 1 - 1000 ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(unity / 1e4) + math.atan(unity / second_pole))


@pytest.mark.parametrize("poles", [
    [6e6, 3e7, 2e7, 4e7, 5e7, 3e7, 2e7, 1.5e7],
    [1.5e7, 3e7, 2e7, 4e7, 5e7, 3e7, 2e7, 6e6],
])
def test_lowest_margin_is_reported(poles):
    figures, lines = buffer.ac_figures([ac_table(pole) for pole in poles])
    assert figures["pm_deg"] == pytest.approx(two_pole_margin(6e6), abs=0.1)
    assert two_pole_margin(6e6) < two_pole_margin(1.5e7) - 10
    assert len(lines) == 8 and not any("=" in line for line in lines)


def test_code_without_crossing_fails():
    tables = [ac_table(2e7) for _ in range(8)]
    tables[5]["v(vctrl)"] = tables[5]["v(vctrl)"] * 1e-4
    with pytest.raises(ValueError, match="code 5"):
        buffer.ac_figures(tables)


# ---------------------------------------------------------------- settling

STEP_TIME = np.linspace(0, 8e-6, 16001)
EDGE_DELAY = 30e-9


def step_table(taus, bit_edge=+1):
    """Code 7 down to code 0, one code a microsecond, output first order with taus[step - 1]."""
    output = np.full_like(STEP_TIME, tap(7))
    corners, levels = [0.0], [VDD]
    for step, tau in enumerate(taus, start=1):
        instant = step * 1e-6 + EDGE_DELAY
        moved = np.clip(STEP_TIME - instant, 0, None)
        output = np.where(STEP_TIME >= instant, tap(7 - step) + LSB * np.exp(-moved / tau), output)
        corners += [instant - 0.1e-9, instant + 0.1e-9]
        levels += [levels[-1], VDD * ((7 - step) & 1)]
    bit = np.interp(STEP_TIME, corners, levels)
    if bit_edge < 0:
        bit = VDD - bit
    return {"time": STEP_TIME, "v(vctrl)": output, "v(d0)": bit, "v(vdd)": np.full_like(STEP_TIME, VDD)}


@pytest.mark.parametrize("taus", [
    [15e-9, 8e-9, 7e-9, 9e-9, 8e-9, 10e-9, 11e-9],
    [11e-9, 8e-9, 7e-9, 9e-9, 8e-9, 10e-9, 15e-9],
])
def test_slowest_step_is_reported(taus):
    figures, lines = buffer.step_figures(step_table(taus))
    assert figures["settle_ns"] == pytest.approx(15 * math.log(100), abs=0.05)
    assert len(lines) == 7 and not any("=" in line for line in lines)


def test_swapped_bit_edge_fails():
    with pytest.raises(ValueError, match="step 1: D0 has no falling edge"):
        buffer.step_figures(step_table([10e-9] * 7, bit_edge=-1))


def test_up_step_fails():
    table = step_table([10e-9] * 7)
    table["v(vctrl)"] = 2 * tap(3) - table["v(vctrl)"]
    with pytest.raises(ValueError, match="step 1"):
        buffer.step_figures(table)


def test_unsettled_step_fails():
    with pytest.raises(ValueError, match="step 4"):
        buffer.step_figures(step_table([10e-9, 10e-9, 10e-9, 500e-9, 10e-9, 10e-9, 10e-9]))


def test_short_run_fails():
    table = {name: values[:12000] for name, values in step_table([10e-9] * 7).items()}
    with pytest.raises(ValueError, match="run ends"):
        buffer.step_figures(table)


# ---------------------------------------------------------------- files and command

def write_ac(folder, poles):
    for code, pole in enumerate(poles):
        write_table(folder / buffer.AC_TABLE.format(code=code), list(ac_table(pole).items()))


def write_step(folder, taus):
    write_table(folder / buffer.STEP_TABLE, list(step_table(taus).items()))


def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    write_dac(tmp_path, [0.0, 0.0, 0.0, 0.7e-3, 0.0, 0.0, 0.0, 0.0])
    write_ac(tmp_path, [2e7, 2e7, 6e6, 2e7, 2e7, 2e7, 2e7, 2e7])
    write_step(tmp_path, [10e-9, 10e-9, 10e-9, 10e-9, 10e-9, 12e-9, 10e-9])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    printed = {}
    for mode in ("dac", "ac", "step"):
        buffer.main([mode])
        for line in capsys.readouterr().out.splitlines():
            if " = " in line:
                name, value = line.split(" = ")
                printed[name] = float(value)
    assert printed["span_mv"] == pytest.approx(7 * LSB * 1e3, abs=1e-3)
    assert printed["track_error_mv"] == pytest.approx(0.7, abs=1e-3)
    assert printed["pm_deg"] == pytest.approx(two_pole_margin(6e6), abs=0.1)
    assert printed["settle_ns"] == pytest.approx(12 * math.log(100), abs=0.05)


@pytest.mark.parametrize("mode, table", [("dac", "dac_op_code5.txt"), ("ac", "buffer_ac_code0.txt"),
                                         ("step", "buffer_step_tran.txt")])
@pytest.mark.parametrize("kind", DAMAGES)
def test_bad_table_fails_without_figure(tmp_path, monkeypatch, capsys, mode, table, kind):
    write_dac(tmp_path, [0.0] * 8)
    write_ac(tmp_path, [2e7] * 8)
    write_step(tmp_path, [10e-9] * 7)
    damage(tmp_path / table, kind)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    fails_without_figures(buffer.main, [mode], capsys)


def test_unset_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    fails_without_figures(buffer.main, ["ac"], capsys)
