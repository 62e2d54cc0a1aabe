# =============================================================================
# test_model.py  model fits and sweep results on known signals
# =============================================================================

import math
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from measure import waves
from model import bench, decks, fit
from tables import damage, write_table

VDD    = 1.2
TICK_S = 250e-9
CASES  = pathlib.Path(__file__).parent / "cases"


# ---------------------------------------------------------------- RSSI fits

def test_rssi_corner_recovers_two_poles():
    corner = 0.9e9
    low = 0.180 / fit.lowpass(200e6, corner)
    high = 0.180 / fit.lowpass(600e6, corner)
    assert fit.rssi_corner(low, high, 200e6, 600e6) == pytest.approx(corner, rel=1e-9)


@pytest.mark.parametrize("low, high", [(0.24, 0.19), (0.19, 0.19), (0.02, 0.19)])
def test_rssi_corner_refuses_impossible_trips(low, high):
    with pytest.raises(ValueError):
        fit.rssi_corner(low, high, 200e6, 600e6)


def test_law_fit_finds_exponent():
    amplitude = np.array([0.13, 0.16, 0.22, 0.25])
    assert fit.law_fit(amplitude, 0.9 * amplitude ** 1.7) == pytest.approx(1.7, abs=1e-9)
    assert fit.law_fit(amplitude, 0.9 * amplitude ** 2.6) == pytest.approx(2.6, abs=1e-9)


@pytest.mark.parametrize("amplitude, rise", [([0.1], [0.01]), ([0.1, 0.2], [0.01, -0.01]),
                                             ([0.1, 0.1], [0.01, 0.02]), ([0.1, 0.2], [0.02, 0.01])])
def test_law_fit_refuses_bad_levels(amplitude, rise):
    with pytest.raises(ValueError):
        fit.law_fit(amplitude, rise)


# ---------------------------------------------------------------- comparator fits

def test_hysteresis_share_in_amplitude():
    # 10 mV of hysteresis under a 50 mV climb to the trip is a fifth of the
    # detector level, so at a square law the amplitude falls by 1 - sqrt(0.8).
    share = fit.hysteresis_share(0.005, -0.005, 0.045, 2.0)
    assert share == pytest.approx(1 - math.sqrt(0.8), rel=1e-12)
    assert fit.hysteresis_share(0.005, -0.005, 0.045, 1.0) == pytest.approx(0.2, rel=1e-12)


@pytest.mark.parametrize("rise, fall, replica", [(-0.005, 0.005, 0.045), (0.005, 0.005, 0.045),
                                                 (0.005, -0.1, 0.045)])
def test_hysteresis_share_refuses_swapped_or_wide(rise, fall, replica):
    with pytest.raises(ValueError):
        fit.hysteresis_share(rise, fall, replica, 2.0)


# ---------------------------------------------------------------- model card

PARAMETERS = {"gain_db": 52.1, "f3db": 707e6, "npole": 6, "sharp": 1, "swing": 1.26, "rssi_fc": 1.15e9,
              "trip": 0.187, "law": 1.98, "tau_env": 19.4e-9, "hyst": 0.107, "t_cmp": 11.1e-9}


def test_card_round_trip():
    text = fit.card(PARAMETERS, "frontend_fit at tt")
    assert text.startswith("* frontend_fit at tt\n.model frontend_fit frontend (")
    assert fit.parse_card(text) == pytest.approx(PARAMETERS, rel=1e-5)


def test_card_case_parses():
    parameters = fit.parse_card((CASES / "model_card.model").read_text())
    assert parameters["trip"] == pytest.approx(0.187111)
    assert parameters["npole"] == 6


def test_card_refuses_missing_parameter():
    with pytest.raises(ValueError):
        fit.card({name: value for name, value in PARAMETERS.items() if name != "hyst"})


@pytest.mark.parametrize("case", ["model_card_garbled.model", "model_card_short.model"])
def test_parse_card_refuses_garbled(case):
    with pytest.raises(ValueError):
        fit.parse_card((CASES / case).read_text())


# ---------------------------------------------------------------- post-amplifier

def ac_table(gain=400.0, pole=800e6):
    frequency = np.logspace(5, math.log10(2e10), 214)
    response = gain / (1 + 1j * frequency / pole)
    return {"frequency": frequency, "v(outp)": 0.5 * response, "v(outn)": -0.5 * response}


def test_gain_at_500_mhz():
    expected = 20 * math.log10(400 / math.hypot(1, 500 / 800))
    assert bench.gain_at_db(ac_table(), 500e6) == pytest.approx(expected, abs=0.01)


def test_gain_at_refuses_short_sweep():
    table = ac_table()
    table = {name: values[:150] for name, values in table.items()}
    with pytest.raises(ValueError):
        bench.gain_at_db(table, 500e6)


# ---------------------------------------------------------------- roll-off fit

FIT_HZ = np.array(fit.FIT_HZ)


@pytest.mark.parametrize("npole, pole_hz", [(6, 1.6e9), (11, 2.77e9), (3.5, 1.1e9)])
def test_rolloff_fit_recovers_equal_poles(npole, pole_hz):
    level = 52.0 + fit.rolloff_db(FIT_HZ, npole, pole_hz)
    gain, found_npole, found_pole, worst, knee = fit.rolloff_fit(FIT_HZ, level)
    assert gain == pytest.approx(52.0, abs=0.05)
    assert found_npole == pytest.approx(npole, abs=0.13)
    assert found_pole == pytest.approx(pole_hz, rel=0.03)
    assert worst < 0.05


def test_rolloff_fit_is_judged_away_from_its_points():
    # a chain of two different pole groups, which equal poles can only approximate
    def chain(frequency):
        return 51.0 + fit.rolloff_db(frequency, 2, 1.2e9) + fit.rolloff_db(frequency, 6, 3.5e9)
    gain, npole, pole_hz, worst, knee = fit.rolloff_fit(FIT_HZ, chain(FIT_HZ))
    for frequency in (300e6, 500e6, 600e6, 1.8e9):
        assert gain + fit.rolloff_db(frequency, npole, pole_hz, knee) == pytest.approx(chain(frequency), abs=0.3)


def test_f3db_of_equal_poles():
    assert fit.f3db_of(1, 1e9) == pytest.approx(1e9)
    assert 20 * math.log10(2) / 2 == pytest.approx(-fit.rolloff_db(fit.f3db_of(6, 2e9), 6, 2e9), abs=1e-9)


@pytest.mark.parametrize("knee", [1.5, 2.5])
def test_f3db_of_a_sharp_knee(knee):
    assert 20 * math.log10(2) / 2 == pytest.approx(-fit.rolloff_db(fit.f3db_of(9, 2e9, knee), 9, 2e9, knee),
                                                  abs=1e-9)
    assert fit.f3db_of(9, 2e9, knee) > fit.f3db_of(9, 2e9)


def test_rolloff_fit_recovers_a_sharp_knee():
    # a flatter chain than equal poles can follow
    level = 51.8 + fit.rolloff_db(FIT_HZ, 9, 1.9e9, 1.5)
    equal = fit.search(FIT_HZ, level, fit.NPOLE_GRID, fit.POLE_GRID, (1.0,))
    assert equal[3] > 0.3
    gain, npole, pole_hz, worst, knee = fit.rolloff_fit(FIT_HZ, level)
    assert knee == 1.5
    assert npole == pytest.approx(9, abs=0.13)
    assert pole_hz == pytest.approx(1.9e9, rel=0.03)
    assert worst < 0.05


def test_rolloff_fit_refuses_bad_points():
    with pytest.raises(ValueError, match="four points"):
        fit.rolloff_fit(FIT_HZ[:3], np.zeros(3))
    with pytest.raises(ValueError, match="rise"):
        fit.rolloff_fit(FIT_HZ[::-1], np.zeros(len(FIT_HZ)))
    level = 52.0 + fit.rolloff_db(FIT_HZ, 6, 1.6e9)
    level[3] = np.nan
    with pytest.raises(ValueError, match="finite"):
        fit.rolloff_fit(FIT_HZ, level)


def test_rolloff_fit_refuses_a_shape_it_cannot_hold():
    # a 20 dB notch at 400 MHz leaves several dB at the points
    level = 52.0 + fit.rolloff_db(FIT_HZ, 6, 1.6e9)
    level[3] -= 20
    with pytest.raises(ValueError):
        fit.rolloff_fit(FIT_HZ, level)


# ---------------------------------------------------------------- agreement

@pytest.mark.parametrize("worst", ["300mhz", "600mhz", "tran"])
def test_agreement_is_the_worst_of_its_points(worst):
    errors = {"300mhz": 0.2, "600mhz": -0.3, "tran": 0.1, "1g8": 2.5}
    errors[worst] = -0.7 if worst != "tran" else 0.7
    value, point = bench.agreement(errors)
    assert value == pytest.approx(0.7) and point == worst


def test_gain_errors_are_model_less_transistors():
    model = {"300mhz": 51.5, "600mhz": 49.0, "1g8": 35.0, "tran": 44.0}
    transistors = {"300mhz": 51.2, "600mhz": 49.4, "1g8": 34.0, "tran": 44.0}
    errors = bench.gain_errors(model, transistors)
    assert errors == pytest.approx({"300mhz": 0.3, "600mhz": -0.4, "1g8": 1.0, "tran": 0.0})
    del transistors["1g8"]
    with pytest.raises(ValueError, match="1g8"):
        bench.gain_errors(model, transistors)


def swing_table(small_out=0.62, large_out=1.26):
    time = np.arange(0, decks.SWING_RUN_S + 1e-15, 5e-12)
    phase = 2 * math.pi * decks.SWING_HZ * time
    late = time >= decks.SWING_STEP_S
    source = np.where(late, 0.02, 0.002) * np.sin(phase) / 2
    output = np.where(late, large_out, small_out) * np.sin(phase) / 2
    return {"time": time, "v(outp)": output / 2 + 0.6, "v(outn)": -output / 2 + 0.6,
            "v(inp)": source / 2 + 0.6, "v(inn)": -source / 2 + 0.6}


def test_swing_figures():
    figures = bench.swing_figures(swing_table())
    assert figures["small_out"] == pytest.approx(0.62, rel=1e-3)
    assert figures["large_out"] == pytest.approx(1.26, rel=1e-3)
    assert figures["small_in"] == pytest.approx(0.002, rel=1e-3)
    assert figures["large_in"] == pytest.approx(0.02, rel=1e-3)


def test_swing_refuses_falling_output():
    with pytest.raises(ValueError):
        bench.swing_figures(swing_table(small_out=1.3, large_out=1.26))


# ---------------------------------------------------------------- RSSI staircase

IDLE    = 0.255
REPLICA = 0.302
RISE_V  = 0.005
LAW     = 1.9
TAU     = 19e-9


def stair_levels(frequency):
    levels, _, _, _ = decks.TRIP_STAIRS[frequency]
    return np.array(levels) * 0.97          # the pins sit a little under the source


def detector(amplitude, trip):
    """Detector level with the trip where it stands RISE_V above the replica."""
    return IDLE + (REPLICA + RISE_V - IDLE) * (amplitude / trip) ** LAW


def stair_table(frequency, trip, kick=0.0, rise_at=None):
    """Staircase run with an exponential detector, and the comparator rising once."""
    step = 1 / (frequency * 40)
    windows = bench.level_windows(frequency)
    time = np.arange(0, windows[-1][1] + step, step)
    amplitude = np.zeros_like(time)
    for (start, _), level in zip(windows, stair_levels(frequency)):
        amplitude[time >= start] = level
    target = detector(amplitude, trip)
    target[time < windows[0][0]] = IDLE
    env = np.empty_like(time)
    env[0] = IDLE
    for index in range(1, len(time)):
        env[index] = target[index] + (env[index - 1] - target[index]) * math.exp(-step / TAU)
    if rise_at is None:
        crossing = np.nonzero(env >= REPLICA + RISE_V)[0]
        rise_at = time[crossing[0]]
    cmp = np.where(time >= rise_at, VDD, 0.0)
    env = env - np.where(time >= rise_at, kick * np.exp(-np.clip(time - rise_at, 0, None) / TAU), 0.0)
    vin = amplitude / 2 * np.sin(2 * math.pi * frequency * time)
    return {"time": time, "vin": vin, "v(env)": env, "v(envref)": np.full_like(time, REPLICA), "v(cmp)": cmp}


@pytest.mark.parametrize("frequency, trip", [(200e6, 0.185), (200e6, 0.205), (600e6, 0.241)])
def test_detector_trip_with_kickback(frequency, trip):
    table = stair_table(frequency, trip, kick=0.004)
    rises, falls = bench.comparator_rises(table, VDD)
    found, used = bench.detector_trip(bench.staircase(table, frequency), rises, falls, IDLE, RISE_V)
    assert found == pytest.approx(trip, rel=0.005)
    assert len(used) == len(stair_levels(frequency)) - 1
    law = fit.law_fit([level["amplitude"] for level in used], [level["env"] - IDLE for level in used])
    assert law == pytest.approx(LAW, rel=0.02)


def test_staircase_amplitude_is_sine_fit():
    table = stair_table(200e6, 0.185)
    levels = bench.staircase(table, 200e6)
    assert [level["amplitude"] for level in levels] == pytest.approx(list(stair_levels(200e6)), rel=1e-6)


def test_detector_trip_refuses_first_level():
    table = stair_table(200e6, 0.1)
    rises, falls = bench.comparator_rises(table, VDD)
    with pytest.raises(ValueError, match="first level"):
        bench.detector_trip(bench.staircase(table, 200e6), rises, falls, IDLE, RISE_V)


def test_detector_trip_refuses_no_rise():
    table = stair_table(200e6, 0.4, rise_at=1.0)
    rises, falls = bench.comparator_rises(table, VDD)
    with pytest.raises(ValueError, match="rises 0 times"):
        bench.detector_trip(bench.staircase(table, 200e6), rises, falls, IDLE, RISE_V)


def test_detector_trip_refuses_comparator_elsewhere():
    # The detector says 185 mVpp, but the comparator only rises on the top level.
    windows = bench.level_windows(200e6)
    table = stair_table(200e6, 0.185, rise_at=windows[-1][0] + 20e-9)
    rises, falls = bench.comparator_rises(table, VDD)
    with pytest.raises(ValueError, match="comparator rises between"):
        bench.detector_trip(bench.staircase(table, 200e6), rises, falls, IDLE, RISE_V)


def test_detector_trip_refuses_chatter():
    table = stair_table(200e6, 0.185)
    time = table["time"]
    table["v(cmp)"] = np.where((time > 300e-9) & (time < 310e-9), 0.0, table["v(cmp)"])
    rises, falls = bench.comparator_rises(table, VDD)
    with pytest.raises(ValueError, match="falls 1 times"):
        bench.detector_trip(bench.staircase(table, 200e6), rises, falls, IDLE, RISE_V)


def test_envelope_tau():
    table = stair_table(200e6, 0.185)
    assert bench.envelope_tau(table, IDLE) == pytest.approx(TAU, rel=0.02)


def test_envelope_tau_refuses_flat_detector():
    table = stair_table(200e6, 0.185)
    table["v(env)"] = np.full_like(table["time"], IDLE)
    with pytest.raises(ValueError):
        bench.envelope_tau(table, IDLE)


# ---------------------------------------------------------------- comparator runs

def ramp_table(rise_v, fall_v):
    time = np.arange(0, 2 * decks.CMP_RAMP_S + 1e-15, 1e-9)
    span, ramp = decks.CMP_SPAN, decks.CMP_RAMP_S
    diff = np.where(time < ramp, -span + 2 * span * time / ramp, span - 2 * span * (time - ramp) / ramp)
    high = np.zeros_like(time, dtype=bool)
    for index in range(1, len(time)):
        high[index] = diff[index] >= fall_v if high[index - 1] else diff[index] >= rise_v
    return {"time": time, "v(diff)": diff, "v(cmp)": np.where(high, VDD, 0.0)}


def test_switching_points():
    rise, fall = bench.switching_points(ramp_table(0.0052, -0.0041), VDD)
    assert rise == pytest.approx(0.0052, abs=2e-5)
    assert fall == pytest.approx(-0.0041, abs=2e-5)


def test_switching_points_refuse_no_switch():
    with pytest.raises(ValueError):
        bench.switching_points(ramp_table(0.02, -0.02), VDD)


def step_table(up_delay, down_delay):
    time = np.arange(0, decks.CMP_STEP_RUN + 1e-15, 20e-12)
    up, down = decks.CMP_STEP_AT
    high = (time >= up + up_delay) & (time < down + down_delay)
    return {"time": time, "v(diff)": np.zeros_like(time), "v(cmp)": np.where(high, VDD, 0.0)}


@pytest.mark.parametrize("up, down", [(11e-9, 4e-9), (4e-9, 11e-9)])
def test_delays_keep_their_edges(up, down):
    rise, fall = bench.delays(step_table(up, down), VDD)
    assert rise == pytest.approx(up, abs=30e-12)
    assert fall == pytest.approx(down, abs=30e-12)


def test_delays_refuse_missing_edge():
    with pytest.raises(ValueError):
        bench.delays(step_table(60e-9, 4e-9), VDD)


# ---------------------------------------------------------------- sweep results

def sweep_table(code_at, done_at=None, miss_at=None, stop=decks.SWEEP_RUN_S):
    """Code steps (time, code), and DONE or MISS rising at the given times."""
    time = np.arange(0, stop + 1e-15, 0.5e-9)
    code = np.zeros_like(time, dtype=int)
    for instant, value in code_at:
        code[time >= instant] = value
    table = {"time": time}
    for bit in (2, 1, 0):
        table[f"v(code{bit})"] = np.where((code >> bit) & 1, VDD, 0.0)
    table["v(done)"] = np.where(time >= done_at, VDD, 0.0) if done_at else np.zeros_like(time)
    table["v(miss)"] = np.where(time >= miss_at, VDD, 0.0) if miss_at else np.zeros_like(time)
    table["v(vctrl)"] = 0.108 + 0.0386 * code
    return table


def steps_to(last):
    return [(0.0, 7)] + [(bench.RELEASE_MID_S + (7 - code) * TICK_S + 20e-9, code)
                         for code in range(6, last - 1, -1)]


def test_placement_reads_code_and_done():
    done = bench.RELEASE_MID_S + 4 * TICK_S + 20e-9
    result = bench.placement(sweep_table(steps_to(4), done_at=done), VDD, decks.SWEEP_RUN_S)
    assert result == {"code": 4, "done": True, "miss": False,
                      "done_s": pytest.approx(done - bench.RELEASE_MID_S, abs=0.5e-9)}


def test_placement_refuses_short_run():
    with pytest.raises(ValueError):
        bench.placement(sweep_table(steps_to(4), stop=1e-6), VDD, decks.SWEEP_RUN_S)


def result(code, done_s=1e-6, miss=False):
    return {"code": code, "done": done_s is not None, "miss": miss, "done_s": done_s}


NO_BAND = result(0, None, miss=True)


def test_misplaced_counts_each_fault():
    good = {(0.3, kin): result(kin) for kin in range(8)}
    assert bench.misplaced(good, NO_BAND) == 0
    wrong = dict(good)
    wrong[(0.3, 4)] = result(5)
    wrong[(0.3, 2)] = result(2, None)
    wrong[(0.3, 1)] = result(1, miss=True)
    assert bench.misplaced(wrong, NO_BAND) == 3
    assert bench.misplaced(good, result(0, None, miss=False)) == 1
    assert bench.misplaced(good, result(0, 2.0e-6, miss=False)) == 1
    assert bench.misplaced(good, result(1, None, miss=True)) == 1


@pytest.mark.parametrize("order", [(1.03e-6, 2.03e-6), (2.03e-6, 1.03e-6)])
def test_stop_time_takes_latest(order):
    results = {(0.3, 4): result(4, order[0]), (0.6, 0): result(0, order[1]), (0.3, 7): result(7, 0.28e-6)}
    assert bench.stop_time(results) == (pytest.approx(2.03e-6), [])


def test_missing_done_gives_the_run_end():
    results = {(0.3, 4): result(4, 1.03e-6), (0.6, 0): result(0, None)}
    latest, late = bench.stop_time(results, run_s=2.4e-6)
    assert latest == pytest.approx(2.4e-6 - 50.1e-9)
    assert late == [(0.6, 0)]


def test_stop_time_refuses_no_placements():
    with pytest.raises(ValueError):
        bench.stop_time({})


def test_trace_file(tmp_path):
    done = bench.RELEASE_MID_S + 2 * TICK_S + 20e-9
    bench.write_trace(tmp_path / "trace.txt", sweep_table(steps_to(6), done_at=done, stop=1e-6), VDD)
    rows = [line.split() for line in (tmp_path / "trace.txt").read_text().splitlines()]
    assert rows[0] == ["time_ns", "code", "done", "vctrl_v"]
    assert len(rows) == 1 + 501
    assert rows[1][1:3] == ["7", "0"] and rows[-1][1:3] == ["6", "1"]


# ---------------------------------------------------------------- compiled model

def test_gain_of_operating_point(tmp_path):
    write_table(tmp_path / "gain.txt", [("v(ifamp)", 1e-5), ("v(outamp)", 3.3e-3)])
    assert bench.gain_of(waves.read(tmp_path / "gain.txt")) == pytest.approx(50.37, abs=0.01)


@pytest.mark.parametrize("kind", ["missing", "empty", "word", "not finite"])
def test_gain_of_refuses_damaged_table(tmp_path, kind):
    write_table(tmp_path / "gain.txt", [("v(ifamp)", 1e-5), ("v(outamp)", 3.3e-3)])
    damage(tmp_path / "gain.txt", kind)
    with pytest.raises((OSError, ValueError)):
        bench.gain_of(waves.read(tmp_path / "gain.txt"))


def test_compiled_model_trips_with_hysteresis(tmp_path):
    # Slow ramps of the IF amplitude at 200 MHz, up and down, against the
    # trip and fall-back amplitudes of the card's equations.
    if not decks.OSDI.is_file():
        pytest.fail(f"{decks.OSDI} is missing; run make model")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    card = fit.card(PARAMETERS)
    gain = 10 ** (52.1 / 20) / (1 + (0.2e9 / (707e6 / math.sqrt(2 ** (1 / 6) - 1))) ** 2) ** 3
    trip_in = 0.187 / fit.lowpass(200e6, 1.15e9) / gain
    deck = f"""compiled model on a slow amplitude ramp
{card}
Vdd   vdd    0 1.2
Vfreq iffreq 0 0.2
Vamp  ifamp  0 pwl(0 0 4u {2 * trip_in:.6g} 8u 0)
Nfe   ifamp iffreq cmp outamp env vdd 0 frontend_fit
.control
pre_osdi {decks.OSDI}
tran 1n 8u 0 2n
meas tran up find v(ifamp) when v(cmp)=0.6 rise=1
meas tran down find v(ifamp) when v(cmp)=0.6 fall=1
meas tran low find v(env) at=10n
.endc
.end
"""
    (tmp_path / "ramp.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "ramp.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    found = {}
    for name in ("up", "down", "low"):
        line = [line for line in done.stdout.splitlines() if line.split()[:2] == [name, "="]]
        assert len(line) == 1, f"no {name} in the log"
        found[name] = float(line[0].split()[2])
    # The ramp climbs 1 % of the trip in one envelope time constant, so the
    # comparator rises a little after the trip and falls a little after the
    # fall-back amplitude, trip x (1 - hyst).
    assert 1.0 < found["up"] / trip_in < 1.04
    assert 1 - 0.107 - 0.04 < found["down"] / trip_in < 1 - 0.107
    assert found["low"] == pytest.approx(-1.0, abs=1e-4)


# ---------------------------------------------------------------- command

@pytest.mark.parametrize("missing", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"])
def test_command_stops_without_its_settings(tmp_path, monkeypatch, capsys, missing):
    settings = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "tt"}
    for name, value in settings.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv(missing)
    with pytest.raises(SystemExit) as stopped:
        bench.main([])
    assert stopped.value.code not in (0, None)
    assert " = " not in capsys.readouterr().out
