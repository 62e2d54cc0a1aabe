# =============================================================================
# bench.py  model fitted at the corner, then swept with the logic
# =============================================================================

import argparse
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

from measure import post, postamp, settle, waves
from model import decks, fit

# ---------------------------------------------------------------- placements
BANDS_GHZ   = (0.3, 0.6)
CODES       = tuple(range(8))
# With the band three codes below code 0, every code lies 4.8 GHz or more
# above it, where the mixer's filter leaves under 0.09 mVpp.
NO_BAND_KIN = -3

# ---------------------------------------------------------------- timing
RELEASE_MID_S = 50.1e-9      # middle of the RST_N edge
TRACE_STEP_S  = 2e-9
RUN_SLACK_S   = 1e-12

# ---------------------------------------------------------------- characterisation
SETTLED_SHARE    = 1 - 1 / math.e
TRIP_CHECK_SHARE = 0.02
AGREEMENT_POINTS = ("300mhz", "600mhz", "tran")    # model_agreement, the worst of these
POINT_NAMES      = {"300mhz": "300 MHz", "600mhz": "600 MHz", "1g8": "1.8 GHz", "tran": "2 mVpp at 500 MHz"}

CPU_S = {}                   # ngspice CPU time of each deck


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- post-amplifier

def gain_at_db(table, frequency):
    """Gain of v(outp) - v(outn) at frequency, interpolated in dB against log frequency."""
    scale = waves.check_span(waves.real(table, "frequency"), *decks.AC_SWEEP_HZ, "the AC sweep")
    level = waves.level_db(waves.phasor(table, "v(outp)") - waves.phasor(table, "v(outn)"))
    if not scale[0] <= frequency <= scale[-1]:
        raise ValueError(f"{frequency:.4g} Hz lies outside the AC sweep")
    return float(np.interp(math.log10(frequency), np.log10(scale), level))


def window_swing(time, signal, window):
    start, end = window
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two samples from {start * 1e9:.4g} to {end * 1e9:.4g} ns")
    return float(np.max(signal[inside]) - np.min(signal[inside]))


def swing_figures(table):
    """Output and input Vpp at the small and the large source amplitude."""
    time = waves.real(table, "time")
    output = waves.real(table, "v(outp)") - waves.real(table, "v(outn)")
    source = waves.real(table, "v(inp)") - waves.real(table, "v(inn)")
    time, output = settle.check_time(time, output)
    waves.check_span(time, 0.0, decks.SWING_RUN_S, "the transient")
    small, large = decks.SWING_WINDOWS
    figures = {
        "small_in":  window_swing(time, source, small),
        "small_out": window_swing(time, output, small),
        "large_in":  window_swing(time, source, large),
        "large_out": window_swing(time, output, large),
    }
    if not figures["large_out"] > figures["small_out"] > 0:
        raise ValueError("the output does not grow with the input")
    return figures


# ---------------------------------------------------------------- RSSI

def level_windows(frequency):
    """Start and end of each flat amplitude level of a staircase."""
    levels, first_s, dwell_s, _ = decks.TRIP_STAIRS[frequency]
    windows, start = [], decks.TRIP_START_S
    for index in range(len(levels)):
        end = start + (first_s if index == 0 else dwell_s)
        windows.append((start, end))
        start = end
    return windows


def sine_pp(time, signal, frequency, start, end):
    """Peak-to-peak of the sine at frequency fitted to signal from start to end."""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 8:
        raise ValueError(f"too few samples from {start * 1e9:.4g} to {end * 1e9:.4g} ns")
    phase = 2 * math.pi * frequency * time[inside]
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, signal[inside], rcond=None)
    return 2 * math.hypot(sine, cosine)


def staircase(table, frequency):
    """Every level of a staircase run.

    A level holds its window, the amplitude at the pins, and the detector
    and replica averaged over the end of the level.
    """
    time = waves.real(table, "time")
    vin = waves.real(table, "vin")
    env = waves.real(table, "v(env)")
    replica = waves.real(table, "v(envref)")
    time, vin = settle.check_time(time, vin)
    windows = level_windows(frequency)
    if time[-1] < windows[-1][1] - RUN_SLACK_S:
        raise ValueError(f"the run ends at {time[-1] * 1e9:.4g} ns, before the last level")
    levels = []
    for start, end in windows:
        inside = (time >= end - decks.TRIP_WINDOW_S) & (time <= end)
        levels.append({"start": start, "end": end,
                       "amplitude": sine_pp(time, vin, frequency, end - decks.TRIP_WINDOW_S, end),
                       "env": float(np.mean(env[inside])), "replica": float(np.mean(replica[inside]))})
    return levels


def comparator_rises(table, vdd):
    time = waves.real(table, "time")
    cmp = waves.real(table, "v(cmp)")
    time, cmp = settle.check_time(time, cmp)
    return settle.crossings(time, cmp, vdd / 2, 1), settle.crossings(time, cmp, vdd / 2, -1)


def envelope_tau(table, idle):
    """Time from the first level's start until the detector covers 1 - 1/e of its rise."""
    time = waves.real(table, "time")
    env = waves.real(table, "v(env)")
    time, env = settle.check_time(time, env)
    start, end = level_windows(200e6)[0]
    settled = float(np.mean(env[(time >= end - decks.TRIP_WINDOW_S) & (time <= end)]))
    if not settled > idle:
        raise ValueError("the detector does not rise on the first level")
    inside = (time >= start) & (time <= end)
    crossings = settle.crossings(time[inside], env[inside], idle + SETTLED_SHARE * (settled - idle), 1)
    if not len(crossings):
        raise ValueError("the detector never covers 1 - 1/e of its first rise")
    return float(crossings[0] - start)


def detector_trip(levels, rises, falls, idle, rise_v):
    """Trip amplitude, and the levels it was taken from.

    The trip is where the detector stands rise_v above the replica. The
    comparator pulls the detector down by a few millivolts as it switches, so
    the level in which it rises is left out, and the trip must then fall
    between that level and the one before it.
    """
    if len(falls) or len(rises) != 1:
        raise ValueError(f"the comparator rises {len(rises)} times and falls {len(falls)} times on the "
                         "staircase, not once and never")
    switch = [index for index, level in enumerate(levels) if level["start"] < rises[0] <= level["end"]]
    if not switch:
        raise ValueError(f"the comparator rises at {rises[0] * 1e9:.4g} ns, outside every level")
    switch = switch[0]
    if switch == 0:
        raise ValueError("the comparator rises on the first level, so the trip lies below the staircase")

    used = [level for index, level in enumerate(levels) if index != switch]
    for level in used:
        if not level["env"] > idle or not level["replica"] + rise_v > idle:
            raise ValueError("the detector does not rise above its idle level")
    amplitude = np.array([level["amplitude"] for level in used])
    margin = np.array([math.log((level["env"] - idle) / (level["replica"] + rise_v - idle)) for level in used])
    if np.any(np.diff(amplitude) <= 0) or np.any(np.diff(margin) <= 0):
        raise ValueError("the detector does not rise from level to level")
    if not margin[0] <= 0 <= margin[-1]:
        raise ValueError(f"the trip lies outside the staircase, {amplitude[0] * 1e3:.4g} to "
                         f"{amplitude[-1] * 1e3:.4g} mVpp")
    found = float(np.exp(np.interp(0.0, margin, np.log(amplitude))))

    below, above = levels[switch - 1]["amplitude"], levels[switch]["amplitude"]
    if not below * (1 - TRIP_CHECK_SHARE) <= found <= above * (1 + TRIP_CHECK_SHARE):
        raise ValueError(f"the detector gives a trip of {found * 1e3:.4g} mVpp, but the comparator rises "
                         f"between {below * 1e3:.4g} and {above * 1e3:.4g} mVpp")
    return found, used


# ---------------------------------------------------------------- comparator

def switching_points(table, vdd):
    """Differential input at which the output rises and at which it falls on the slow ramp."""
    time = waves.real(table, "time")
    diff = waves.real(table, "v(diff)")
    cmp = waves.real(table, "v(cmp)")
    time, cmp = settle.check_time(time, cmp)
    rises = settle.crossings(time, cmp, vdd / 2, 1)
    falls = settle.crossings(time, cmp, vdd / 2, -1)
    turn = decks.CMP_RAMP_S
    rises = rises[rises < turn]
    falls = falls[falls > turn]
    if len(rises) != 1 or len(falls) != 1:
        raise ValueError(f"the comparator switches {len(rises)} times up the ramp and {len(falls)} times down, "
                         "not once each")
    return settle.value_at(time, diff, rises[0]), settle.value_at(time, diff, falls[0])


def delays(table, vdd):
    """Output delay to mid-rail after the up step and after the down step."""
    time = waves.real(table, "time")
    cmp = waves.real(table, "v(cmp)")
    time, cmp = settle.check_time(time, cmp)
    up, down = decks.CMP_STEP_AT
    if time[-1] < decks.CMP_STEP_RUN - RUN_SLACK_S:
        raise ValueError("the step run stops early")
    if settle.value_at(time, cmp, up) > vdd / 2:
        raise ValueError("the comparator is high before the up step")
    rises = settle.crossings(time, cmp, vdd / 2, 1)
    falls = settle.crossings(time, cmp, vdd / 2, -1)
    rises = rises[(rises > up) & (rises < down)]
    falls = falls[falls > down]
    if not len(rises) or not len(falls):
        raise ValueError("the comparator does not follow both steps")
    return float(rises[0] - up), float(falls[0] - down)


# ---------------------------------------------------------------- sweep results

def code_of(table, vdd):
    bits = [waves.real(table, f"v(code{bit})") > vdd / 2 for bit in (2, 1, 0)]
    return 4 * bits[0] + 2 * bits[1] + bits[2]


def placement(table, vdd, stop_s):
    """Final code, DONE time after the release (or None), and whether MISS ends high."""
    time = waves.real(table, "time")
    done = waves.real(table, "v(done)")
    miss = waves.real(table, "v(miss)")
    time, done = settle.check_time(time, done)
    if time[-1] < stop_s - RUN_SLACK_S:
        raise ValueError(f"the run ends at {time[-1] * 1e9:.4g} ns, before {stop_s * 1e9:.4g} ns")
    code = code_of(table, vdd)
    rises = settle.crossings(time, done, vdd / 2, 1)
    rises = rises[rises > RELEASE_MID_S]
    return {
        "code":  int(code[-1]),
        "done":  bool(done[-1] > vdd / 2),
        "miss":  bool(miss[-1] > vdd / 2),
        "done_s": float(rises[0] - RELEASE_MID_S) if len(rises) else None,
    }


def misplaced(results, no_band):
    """Placements that end off their in-band code or without DONE, and the no-band case."""
    count = 0
    for (_, kin), result in results.items():
        if not result["done"] or result["miss"] or result["code"] != kin:
            count += 1
    if not (no_band["miss"] and not no_band["done"] and no_band["code"] == 0):
        count += 1
    return count


def stop_time(results, run_s=decks.SWEEP_RUN_S):
    """Latest DONE after the release over the placements, in seconds, and the placements without one.

    A placement with no DONE is given the run's end, a lower bound of its stop
    time that already lies beyond the limit.
    """
    if not results:
        raise ValueError("no placements")
    late = sorted(key for key, result in results.items() if result["done_s"] is None)
    times = [run_s - RELEASE_MID_S if result["done_s"] is None else result["done_s"]
             for result in results.values()]
    return max(times), late


def write_trace(path, table, vdd):
    """Code, DONE and VCTRL on an even grid, for the datasheet's plot."""
    time = waves.real(table, "time")
    vctrl = waves.real(table, "v(vctrl)")
    done = waves.real(table, "v(done)") > vdd / 2
    code = code_of(table, vdd)
    grid = np.arange(0.0, time[-1] + RUN_SLACK_S, TRACE_STEP_S)
    index = np.clip(np.searchsorted(time, grid, side="right") - 1, 0, len(time) - 1)
    rows = [f"{t * 1e9:.3f} {code[i]:d} {int(done[i]):d} {v:.6f}"
            for t, i, v in zip(grid, index, np.interp(grid, time, vctrl))]
    path.write_text("time_ns code done vctrl_v\n" + "\n".join(rows) + "\n")


# ---------------------------------------------------------------- simulation

def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def ngspice(folder, name, text):
    """Write and run one deck; any failure or error line in its log stops the bench."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    start = child_cpu_s()
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    CPU_S[name] = child_cpu_s() - start
    if done.returncode != 0:
        raise BenchError(f"ngspice stopped with code {done.returncode} on {deck.name}, see {log}")
    # A singular matrix on the first Newton step is only a warning, because
    # gmin stepping follows it; a failed analysis prints an error or aborts.
    found = re.search(r"^\s*error.*$|^.*(timestep too small|simulation\(s\) aborted).*$", log.read_text(),
                      flags=re.M | re.I)
    if found:
        raise BenchError(f"{deck.name}: {found.group(0).strip()}")


def environment():
    values = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set")
        values[name] = value
    try:
        vdd = float(values["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {values['SIGNOFF_VDD']}, not a number") from None
    return (pathlib.Path(values["SIGNOFF_HEADER"]).resolve(), pathlib.Path(values["SIGNOFF_NETLIST"]).resolve(),
            vdd, values["SIGNOFF_CORNER"])


def characterise(folder, header, netlist, vdd):
    """Block figures on transistors at the corner."""
    ngspice(folder, "model_postamp_ac", decks.postamp_ac(header, netlist))
    ac = waves.read(folder / decks.AC_TABLE)
    shape, _ = postamp.ac_figures(ac)
    fit_levels = [gain_at_db(ac, frequency) for frequency in fit.FIT_HZ]
    transistor_db = {point: gain_at_db(ac, frequency) for point, (_, frequency) in decks.MODEL_GAIN_POINTS.items()
                     if point != "tran"}

    ngspice(folder, "model_postamp_swing", decks.postamp_swing(header, netlist))
    swing = swing_figures(waves.read(folder / decks.SWING_TABLE))
    transistor_db["tran"] = 20 * math.log10(swing["small_out"] / decks.SWING_LOW)

    ngspice(folder, "model_trip", decks.trip(header, netlist))
    operating = waves.read(folder / decks.TRIP_OP_TABLE)
    idle = waves.single(operating, "v(env)")
    replica = waves.single(operating, "v(envref)")
    if not replica > idle:
        raise ValueError(f"the replica ({replica:.4g} V) does not sit above the idle detector ({idle:.4g} V)")
    runs = {frequency: waves.read(folder / table) for frequency, table in decks.TRIP_TABLES.items()}
    tau = envelope_tau(runs[200e6], idle)

    ngspice(folder, "model_cmp_ramp", decks.comparator_ramp(header, netlist, replica))
    rise_v, fall_v = switching_points(waves.read(folder / decks.CMP_RAMP_TABLE), vdd)
    low = fall_v - decks.CMP_OVERDRIVE
    high = rise_v + decks.CMP_OVERDRIVE
    ngspice(folder, "model_cmp_step", decks.comparator_step(header, netlist, replica, low, high))
    delay_up, delay_down = delays(waves.read(folder / decks.CMP_STEP_TABLE), vdd)

    trips, used = {}, {}
    for frequency, table in runs.items():
        rises, falls = comparator_rises(table, vdd)
        trips[frequency], used[frequency] = detector_trip(staircase(table, frequency), rises, falls, idle, rise_v)
    return {
        "gain_db": shape["gain_db"], "f3db": shape["bw_mhz"] * 1e6, "fit_levels": fit_levels,
        "transistor_db": transistor_db,
        "swing": swing, "idle": idle, "levels": used, "trips": trips,
        "tau_env": tau, "rise_v": rise_v, "fall_v": fall_v, "delay_up": delay_up, "delay_down": delay_down,
    }


def parameters_of(blocks):
    low_hz, high_hz = sorted(blocks["trips"])
    corner = fit.rssi_corner(blocks["trips"][low_hz], blocks["trips"][high_hz], low_hz, high_hz)
    levels = blocks["levels"][low_hz]
    idle = blocks["idle"]
    law = fit.law_fit([level["amplitude"] for level in levels], [level["env"] - idle for level in levels])
    replica = float(np.mean([level["replica"] for level in levels])) - idle
    gain_db, npole, pole_hz, _, knee = fit.rolloff_fit(fit.FIT_HZ, blocks["fit_levels"])
    return {
        "gain_db": gain_db,
        "f3db":    fit.f3db_of(npole, pole_hz, knee),
        "npole":   npole,
        "sharp":   knee,
        "swing":   blocks["swing"]["large_out"],
        "rssi_fc": corner,
        "trip":    blocks["trips"][low_hz] * fit.lowpass(low_hz, corner),
        "law":     law,
        "tau_env": blocks["tau_env"],
        "hyst":    fit.hysteresis_share(blocks["rise_v"], blocks["fall_v"], replica, law),
        "t_cmp":   blocks["delay_up"],
    }


def model_gain_db(folder, card):
    """The compiled model's gain at each of the agreement points, in dB."""
    ngspice(folder, "model_gain", decks.model_gain(card))
    return {point: gain_of(waves.read(folder / table)) for point, table in decks.MODEL_GAIN_TABLES.items()}


def gain_errors(model_db, transistor_db):
    """Model less transistors at each point, in dB."""
    missing = sorted(set(decks.MODEL_GAIN_POINTS) - set(model_db) | set(decks.MODEL_GAIN_POINTS) - set(transistor_db))
    if missing:
        raise ValueError(f"no gain at {', '.join(missing)}")
    return {point: model_db[point] - transistor_db[point] for point in decks.MODEL_GAIN_POINTS}


def agreement(errors):
    """The worst magnitude over AGREEMENT_POINTS, and the point that gives it."""
    worst = max(AGREEMENT_POINTS, key=lambda point: abs(errors[point]))
    return abs(errors[worst]), worst


def gain_of(table):
    """Gain in dB of the compiled model's operating point, output over input amplitude."""
    amplitude = waves.single(table, "v(ifamp)")
    output = waves.single(table, "v(outamp)")
    if not amplitude > 0 or not output > 0:
        raise ValueError("the compiled model gives no output")
    return 20 * math.log10(output / amplitude)


def sweep(folder, header, netlist, card, vdd):
    """Every placement and the no-band case; results and the no-band result."""
    results = {}
    cases = [(band, kin) for band in BANDS_GHZ for kin in CODES] + [(BANDS_GHZ[0], NO_BAND_KIN)]
    no_band = None
    for band, kin in cases:
        name = f"model_sweep_{band * 1e3:.0f}mhz_{'none' if kin == NO_BAND_KIN else f'code{kin}'}"
        table_name = f"{name}.txt"
        ngspice(folder, name, decks.sweep(header, netlist, card, vdd, kin, band, table_name))
        table = waves.read(folder / table_name)
        write_trace(folder / f"{name}_trace.txt", table, vdd)
        result = placement(table, vdd, decks.SWEEP_RUN_S)
        if kin == NO_BAND_KIN:
            no_band = result
        else:
            results[(band, kin)] = result
    return results, no_band


# ---------------------------------------------------------------- command

def run(folder):
    header, netlist, vdd, corner = environment()
    blocks = characterise(folder, header, netlist, vdd)
    parameters = parameters_of(blocks)
    card = fit.card(parameters, f"frontend_fit at {corner}, written by python3 -m model.bench")
    (folder / "frontend.model").write_text(card)

    model_db = model_gain_db(folder, card)
    results, no_band = sweep(folder, header, netlist, card, vdd)

    lines = []
    swing = blocks["swing"]
    errors = gain_errors(model_db, blocks["transistor_db"])
    worst_error, worst_point = agreement(errors)
    lines.append(f"post-amplifier {blocks['gain_db']:.6g} dB, -3 dB at {blocks['f3db'] / 1e6:.6g} MHz; "
                 f"model {parameters['gain_db']:.6g} dB with {parameters['npole']:g} poles of sharpness {parameters['sharp']:g}, "
                 f"-3 dB at {parameters['f3db'] / 1e6:.6g} MHz")
    lines.append("model less post-amplifier: " + ", ".join(
        f"{errors[point]:+.3f} dB at {POINT_NAMES[point]}" for point in decks.MODEL_GAIN_POINTS)
        + f"; the agreement is taken at {POINT_NAMES[worst_point]}")
    lines.append(f"post-amplifier output {swing['small_out'] * 1e3:.6g} mVpp for {swing['small_in'] * 1e3:.6g} mVpp, "
                 f"{swing['large_out'] * 1e3:.6g} mVpp for {swing['large_in'] * 1e3:.6g} mVpp at 500 MHz")
    lines.append(f"detector idle {blocks['idle']:.6g} V, comparator switches at {blocks['rise_v'] * 1e3:+.4g} and "
                 f"{blocks['fall_v'] * 1e3:+.4g} mV against the replica, delays {blocks['delay_up'] * 1e9:.4g} and "
                 f"{blocks['delay_down'] * 1e9:.4g} ns at {decks.CMP_OVERDRIVE * 1e3:g} mV overdrive")
    for (band, kin), result in sorted(results.items()):
        when = "no DONE" if result["done_s"] is None else f"DONE at {result['done_s'] * 1e6:.4g} us"
        lines.append(f"{band * 1e3:.0f} MHz, in-band code {kin}: ends on code {result['code']}, {when}"
                     + (", MISS" if result["miss"] else ""))
    lines.append(f"no band (kin {NO_BAND_KIN}): ends on code {no_band['code']}, "
                 f"{'MISS' if no_band['miss'] else 'no MISS'}{', DONE' if no_band['done'] else ''}")
    (folder / "model_cpu.txt").write_text("".join(f"{name} {seconds:.3f}\n" for name, seconds in CPU_S.items()))
    sweeps = sum(seconds for name, seconds in CPU_S.items() if name.startswith("model_sweep"))
    lines.append(f"ngspice CPU time {sum(CPU_S.values()) - sweeps:.4g} s for the blocks and the gain, "
                 f"{sweeps:.4g} s for the sweeps")

    figures = {
        "misplaced":          misplaced(results, no_band),
        "gain_error_db":      worst_error,
        "gain_error_1g8_db":  abs(errors["1g8"]),
        "model_npole":        parameters["npole"],
        "model_sharp":        parameters["sharp"],
        "model_gain_db":      parameters["gain_db"],
        "model_f3db_mhz":     parameters["f3db"] / 1e6,
        "model_swing_mvpp":   parameters["swing"] * 1e3,
        "model_rssi_fc_mhz":  parameters["rssi_fc"] / 1e6,
        "model_trip_mvpp":    parameters["trip"] * 1e3,
        "model_trip200_mvpp": blocks["trips"][200e6] * 1e3,
        "model_trip600_mvpp": blocks["trips"][600e6] * 1e3,
        "model_law":          parameters["law"],
        "model_tau_env_ns":   parameters["tau_env"] * 1e9,
        "model_hyst_pct":     parameters["hyst"] * 100,
        "model_hyst_mv":      (blocks["rise_v"] - blocks["fall_v"]) * 1e3,
        "model_tcmp_ns":      parameters["t_cmp"] * 1e9,
    }
    # Every in-band placement counts, the 600 MHz ones as well.
    latest, late = stop_time(results)
    figures["stop_us"] = latest * 1e6
    if late:
        names = ", ".join(f"code {kin} at {band * 1e3:.0f} MHz" for band, kin in late)
        lines.append(f"no DONE within the run for {names}; stop_us is the run's end, a lower bound")
    return figures, lines


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m model.bench").parse_args(argv)
    folder = post.run_folder("model")
    try:
        figures, lines = run(folder)
    except (BenchError, OSError, ValueError, KeyError) as failure:
        sys.exit(f"model: {failure}")
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
