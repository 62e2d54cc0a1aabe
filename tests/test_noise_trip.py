# =============================================================================
# test_noise_trip.py  seeded-noise detector figures on known runs
# =============================================================================

import math

import numpy as np
import pytest

from measure import noise_trip
from tests import tables

VDD = 1.2

# ---------------------------------------------------------------- synthetic run
# Short windows of the same shape as the bench. The step puts samples on
# every peak of the 200 MHz ramps, so the trips are exact.
HOLD      = 100e-12
LEAD      = 60e-9
RAMP      = 400e-9
NOISE     = 500e-9
SECOND    = 1100e-9
STEP      = 1 / (200e6 * 40)
DENSITY   = 3e-9
RECT_PEAK = 0.030
RECT_HZ   = 50e6
ESTIMATE  = 0.020
LOW       = 0.100
HIGH      = 0.300
EDGE      = 100e-12


def ramp_pp(into):
    """Peak-to-peak of the noiseless output at a time into a ramp, in volts."""
    into = np.asarray(into)
    return np.where((into >= 0) & (into <= RAMP), LOW + (HIGH - LOW) * into / RAMP, 0.0)


def expected_mvpp(into):
    """Mean of the last peak and trough before a time into the ramp, in mVpp."""
    peak = (math.floor(into * 200e6 - 0.25) + 0.25) / 200e6
    trough = (math.floor(into * 200e6 - 0.75) + 0.75) / 200e6
    return 1e3 * 0.5 * float(ramp_pp(peak) + ramp_pp(trough))


def comparator(time, edges):
    return tables.comparator(time, edges, VDD, EDGE)


def write_run(folder, edges, density=DENSITY, sizing_hz=100e6, sigma_scale=1.0, repeat=0):
    tables.write_table(folder / noise_trip.MARKS_TABLE, [
        ("v(half)", VDD / 2), ("v(hold)", HOLD), ("v(step)", HOLD / 2), ("v(t_lead)", LEAD), ("v(t_ramp)", RAMP),
        ("v(t_noise)", NOISE), ("v(t_second)", SECOND),
    ])

    # noise sweeps, flat, so the rectifier figure is ESTIMATE
    frequency = 10 ** (5 + np.arange(107) / 20)
    frequency[noise_trip.SIZING_INDEX] = sizing_hz
    flat = ESTIMATE / math.sqrt(frequency[-1] - frequency[0])
    tables.write_table(folder / noise_trip.OUT_TABLE, [
        ("frequency", frequency), ("onoise_spectrum", np.full(107, 1e-6)), ("inoise_spectrum", np.full(107, density)),
    ])
    tables.write_table(folder / noise_trip.RECT_TABLE, [("frequency", frequency), ("onoise_spectrum", np.full(107, flat))])

    # noiseless ramp, a sine at the rectifier input for the noise, ramp again
    time = np.arange(math.ceil((SECOND + RAMP) / STEP) + 1) * STEP
    if repeat:
        time = np.sort(np.concatenate([time, time[1:repeat + 1] * 0 + time[200:200 + repeat]]))
    into = np.where(time < SECOND, time - LEAD, time - SECOND)
    out = 0.5 * ramp_pp(into) * np.sin(2 * math.pi * 200e6 * into)
    rect = np.where(time >= NOISE, RECT_PEAK * np.sin(2 * math.pi * RECT_HZ * (time - NOISE)), 0.0)
    sigma = np.full(len(time), sigma_scale * DENSITY / math.sqrt(2 * HOLD))
    tables.write_table(folder / noise_trip.TRAN_TABLE, [
        ("time", time), ("out", out), ("rect", rect), ("margin", 0.02 + 0.01 * np.cos(time / 1e-7)),
        ("v(cmp)", comparator(time, edges)), ("v(sigma)", sigma),
    ])


QUIET_INTO = 287e-9
NOISY_INTO = 213e-9
RAMP_EDGES = [(LEAD + QUIET_INTO, 1), (LEAD + RAMP + 20e-9, -1), (SECOND + NOISY_INTO, 1)]


def good_run(folder, **options):
    write_run(folder, RAMP_EDGES, **options)


# ---------------------------------------------------------------- figures

def test_known_run_gives_every_figure(tmp_path):
    good_run(tmp_path)
    figures, lines = noise_trip.measure(tmp_path)
    assert figures["rect_rms_mv"] == pytest.approx(1e3 * RECT_PEAK / math.sqrt(2), rel=1e-3)
    assert figures["rect_noise_mv"] == pytest.approx(1e3 * ESTIMATE, rel=1e-3)
    assert figures["rms_ratio"] == pytest.approx(RECT_PEAK / math.sqrt(2) / ESTIMATE, rel=1e-3)
    assert figures["idle_rises"] == 0
    assert figures["trip_noise_mvpp"] == pytest.approx(expected_mvpp(NOISY_INTO), abs=0.05)
    assert figures["trip_quiet_mvpp"] == pytest.approx(expected_mvpp(QUIET_INTO), abs=0.05)
    assert any("3 nV/rtHz" in line for line in lines)
    assert not any("=" in line for line in lines)


def test_trips_follow_their_own_rises(tmp_path):
    write_run(tmp_path, [(LEAD + NOISY_INTO, 1), (LEAD + RAMP + 20e-9, -1), (SECOND + QUIET_INTO, 1)])
    figures, _ = noise_trip.measure(tmp_path)
    assert figures["trip_noise_mvpp"] == pytest.approx(expected_mvpp(QUIET_INTO), abs=0.05)
    assert figures["trip_quiet_mvpp"] == pytest.approx(expected_mvpp(NOISY_INTO), abs=0.05)


def test_idle_rises_are_counted(tmp_path):
    write_run(tmp_path, RAMP_EDGES[:2] + [(700e-9, 1), (720e-9, -1), (900e-9, 1), (920e-9, -1), RAMP_EDGES[2]])
    figures, lines = noise_trip.measure(tmp_path)
    assert figures["idle_rises"] == 2
    assert any(f"CMP peaks at {VDD:.4g} V" in line for line in lines)


def test_rms_counts_the_settled_window_only(tmp_path):
    good_run(tmp_path)
    path = tmp_path / noise_trip.TRAN_TABLE
    header, body = path.read_text().split("\n", 1)
    rows = [row.split() for row in body.strip().split("\n")]
    for row in rows:
        if float(row[0]) < NOISE + noise_trip.SETTLE_S:
            row[2] = f"{1.0:.10e}"
    path.write_text(header + "\n" + "".join(" " + " ".join(row) + "\n" for row in rows))
    figures, _ = noise_trip.measure(tmp_path)
    assert figures["rect_rms_mv"] == pytest.approx(1e3 * RECT_PEAK / math.sqrt(2), rel=1e-2)


def test_repeated_breakpoint_times_are_dropped(tmp_path):
    good_run(tmp_path, repeat=3)
    figures, _ = noise_trip.measure(tmp_path)
    assert figures["trip_quiet_mvpp"] == pytest.approx(expected_mvpp(QUIET_INTO), abs=0.05)


# ---------------------------------------------------------------- failures

def test_source_not_sized_from_the_density_fails(tmp_path):
    good_run(tmp_path, sigma_scale=2.0)
    with pytest.raises(ValueError, match="noise source"):
        noise_trip.measure(tmp_path)


def test_sizing_point_off_100_mhz_fails(tmp_path):
    good_run(tmp_path, sizing_hz=112.2e6)
    with pytest.raises(ValueError, match="not 1e\\+08 Hz"):
        noise_trip.measure(tmp_path)


def test_no_rise_in_the_noisy_ramp_fails(tmp_path):
    write_run(tmp_path, RAMP_EDGES[:2])
    with pytest.raises(ValueError, match="never rises"):
        noise_trip.measure(tmp_path)


def test_comparator_high_into_the_noise_fails(tmp_path):
    write_run(tmp_path, [(LEAD + QUIET_INTO, 1)])
    with pytest.raises(ValueError, match="still high"):
        noise_trip.measure(tmp_path)


# ---------------------------------------------------------------- post script

def run_main(monkeypatch, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises(SystemExit) as stop:
        noise_trip.main(["--tables-only"])
    return stop.value.code


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    good_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    noise_trip.main(["--tables-only"])
    out = capsys.readouterr().out
    assert "idle_rises = 0" in out
    assert f"trip_quiet_mvpp = {expected_mvpp(QUIET_INTO):.6g}" in out


@pytest.mark.parametrize("table", [noise_trip.MARKS_TABLE, noise_trip.OUT_TABLE, noise_trip.RECT_TABLE,
                                   noise_trip.TRAN_TABLE])
def test_missing_table_fails(tmp_path, monkeypatch, capsys, table):
    good_run(tmp_path)
    (tmp_path / table).unlink()
    assert run_main(monkeypatch, tmp_path) != 0
    assert " = " not in capsys.readouterr().out


@pytest.mark.parametrize("damage", ["empty", "word", "nan"])
def test_garbled_table_fails(tmp_path, monkeypatch, capsys, damage):
    good_run(tmp_path)
    path = tmp_path / noise_trip.TRAN_TABLE
    lines = path.read_text().split("\n")
    if damage == "empty":
        path.write_text("")
    elif damage == "word":
        lines[50] = lines[50].replace("e", "x", 1)
        path.write_text("\n".join(lines))
    else:
        lines[50] = " " + " ".join(["nan"] * 6)
        path.write_text("\n".join(lines))
    assert run_main(monkeypatch, tmp_path) != 0
    assert " = " not in capsys.readouterr().out


def test_missing_vector_fails(tmp_path, monkeypatch, capsys):
    good_run(tmp_path)
    path = tmp_path / noise_trip.TRAN_TABLE
    header, rows = path.read_text().split("\n", 1)
    path.write_text(header.replace(" rect ", " other ") + "\n" + rows)
    assert run_main(monkeypatch, tmp_path) != 0
    assert " = " not in capsys.readouterr().out


# ---------------------------------------------------------------- transient settings

def setting(lines, name):
    found = [line.split("=", 1)[1] for line in lines if line.startswith(f"set {name} =")]
    assert len(found) == 1
    return float(found[0])


def test_source_settings_follow_the_noise_run(tmp_path):
    good_run(tmp_path)
    lines = noise_trip.source_settings(tmp_path)
    assert setting(lines, "sigma") == pytest.approx(DENSITY / math.sqrt(2 * HOLD), rel=1e-6)
    assert setting(lines, "step") == pytest.approx(HOLD / 2, rel=1e-6)
    assert setting(lines, "stop") == pytest.approx(SECOND + RAMP, rel=1e-6)


def test_step_longer_than_half_the_hold_fails(tmp_path):
    good_run(tmp_path)
    path = tmp_path / noise_trip.MARKS_TABLE
    header, row = path.read_text().split("\n")[:2]
    words = row.split()
    words[header.split().index("v(step)")] = repr(HOLD)
    path.write_text(header + "\n" + " ".join(words) + "\n")
    with pytest.raises(ValueError, match="half the hold"):
        noise_trip.source_settings(tmp_path)


def test_settings_need_the_sizing_point(tmp_path):
    good_run(tmp_path, sizing_hz=120e6)
    with pytest.raises(ValueError, match="not 1e"):
        noise_trip.source_settings(tmp_path)
