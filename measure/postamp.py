# =============================================================================
# postamp.py  post-amplifier figures
# =============================================================================

import argparse
import math
import pathlib

import numpy as np

from measure import loop, post, settle, waves

# ---------------------------------------------------------------- bench tables
AC_TABLE     = "postamp_ac.txt"
OP_TABLE     = "postamp_ac_op.txt"
TRAN_TABLE   = "postamp_tran.txt"
STEP_TABLE   = "postamp_step.txt"
LOOP_TABLE   = "postamp_loop.txt"
NOISE_TABLE  = "postamp_noise_out.txt"
NOISE_FIGURE = "noise_mv"
RECT_TABLE   = "postamp_noise_rect.txt"
RECT_FIGURE  = "rect_noise_mv"
NOISE_PAIRS  = [(NOISE_FIGURE, NOISE_TABLE), (RECT_FIGURE, RECT_TABLE)]

# ---------------------------------------------------------------- bench sweeps
AC_SWEEP_HZ    = (1e5, 2e10)
LOOP_SWEEP_HZ  = (1.0, 1e10)
NOISE_SWEEP_HZ = (1e5, 2e10)
NOISE_STEP     = 10 ** (1 / 20)   # dec 20 stops at the last point under 2e10
TRAN_RUN_S     = 60e-9
STEP_RUN_S     = 8e-9

# ---------------------------------------------------------------- figure definitions
BANDWIDTH_DB    = 3.0
SWING_WINDOW_S  = (44e-9, 60e-9)   # last eight cycles at 500 MHz
LOOP_REPORT_HZ  = 10.0
MIDBAND_HZ      = 10e6
STEP_AT_S       = 2e-9
BEFORE_S        = (1e-9, 2e-9)
SETTLED_S       = (5e-9, 7e-9)   # after the ring and before the input coupling droops 0.5%
NOISE_REPORT_HZ = 100e6


def crossing_hz(frequency, level, target, direction):
    """Frequencies where level passes target, interpolated in dB against log frequency."""
    return 10 ** settle.crossings(np.log10(frequency), level, target, direction)


# ---------------------------------------------------------------- gain and bandwidth

def ac_figures(table, operating=None):
    """gain_db at the peak of v(outp) - v(outn), bw_mhz at its last fall 3 dB below,
    and peaking_db, the peak over the gain at MIDBAND_HZ."""
    frequency = waves.check_span(waves.real(table, "frequency"), *AC_SWEEP_HZ, "the AC sweep")
    response = waves.phasor(table, "v(outp)") - waves.phasor(table, "v(outn)")
    level = waves.level_db(response)

    peak = int(np.argmax(level))
    gain = float(level[peak])
    midband = float(np.interp(math.log10(MIDBAND_HZ), np.log10(frequency), level))
    target = gain - BANDWIDTH_DB
    if level[-1] >= target:
        raise ValueError(f"the gain is still within {BANDWIDTH_DB:g} dB of its peak at {frequency[-1]:.4g} Hz")
    upper = float(crossing_hz(frequency, level, target, -1)[-1])

    lines = []
    if operating is not None:
        lines.append(f"supply current {waves.single(operating, 'i(vsupa)') * 1e3:.6g} mA post-amplifier, "
                     f"{waves.single(operating, 'i(vsubi)') * 1e3:.6g} mA bias")
    lower = crossing_hz(frequency, level, target, +1)
    if len(lower):
        lines.append(f"low-frequency corner {lower[0] / 1e6:.6g} MHz")
    else:
        lines.append("no low-frequency corner inside the sweep")
    lines.append(f"peak gain at {frequency[peak] / 1e6:.6g} MHz, {gain - midband:.4g} dB over the gain "
                 f"at {MIDBAND_HZ / 1e6:g} MHz")
    return {"gain_db": gain, "bw_mhz": upper / 1e6, "peaking_db": gain - midband}, lines


# ---------------------------------------------------------------- limited swing

def tran_figures(table):
    """swing_mvpp, peak-to-peak of v(outp) - v(outn) over the last eight cycles."""
    time = waves.real(table, "time")
    output = waves.real(table, "v(outp)") - waves.real(table, "v(outn)")
    source = waves.real(table, "v(inp)") - waves.real(table, "v(inn)")
    time, output = settle.check_time(time, output)
    waves.check_span(time, 0.0, TRAN_RUN_S, "the transient")

    start, end = SWING_WINDOW_S
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise ValueError(f"fewer than two samples between {start * 1e9:.4g} and {end * 1e9:.4g} ns")
    swing = float(np.max(output[window]) - np.min(output[window]))
    if not swing > 0:
        raise ValueError("the output does not move")

    line = (f"input {(np.max(source[window]) - np.min(source[window])) * 1e3:.6g} mVpp, "
            f"output {np.max(output[window]) * 1e3:.6g} to {np.min(output[window]) * 1e3:.6g} mV "
            f"from {start * 1e9:.4g} to {end * 1e9:.4g} ns")
    return {"swing_mvpp": swing * 1e3}, [line]


# ---------------------------------------------------------------- small-signal step

def window_mean(time, value, window, what):
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two samples of {what} between "
                         f"{window[0] * 1e9:.4g} and {window[1] * 1e9:.4g} ns")
    return float(np.mean(value[inside]))


def step_figures(table):
    """overshoot_pct of v(outp) - v(outn) over its settled step, and the undershoot that follows."""
    time = waves.real(table, "time")
    output = waves.real(table, "v(outp)") - waves.real(table, "v(outn)")
    time, output = settle.check_time(time, output)
    waves.check_span(time, 0.0, STEP_RUN_S, "the transient")

    before = window_mean(time, output, BEFORE_S, "the output before the step")
    after = window_mean(time, output, SETTLED_S, "the settled output")
    if abs(after - before) < 1e-6:
        raise ValueError("the output does not step")
    response = (output - before) / (after - before)

    following = (time > STEP_AT_S) & (time < SETTLED_S[0])
    if np.count_nonzero(following) < 2:
        raise ValueError("fewer than two samples between the step and the settled window")
    times, values = time[following], response[following]
    top = int(np.argmax(values))
    overshoot = max(float(values[top]) - 1.0, 0.0)
    undershoot = max(1.0 - float(np.min(values[top:])), 0.0)

    rises = [settle.crossings(times, values, level, +1) for level in (0.1, 0.9)]
    if not all(len(crossing) for crossing in rises):
        raise ValueError("the output never rises through 10% and 90% of its step")
    line = (f"step {(after - before) * 1e3:.6g} mV, 10-90% rise {(rises[1][0] - rises[0][0]) * 1e12:.4g} ps, "
            f"peak at {(times[top] - STEP_AT_S) * 1e12:.4g} ps after the step, "
            f"undershoot after the peak {undershoot * 100:.4g}%")
    return {"overshoot_pct": overshoot * 100}, [line]


# ---------------------------------------------------------------- offset loop

def loop_figures(table):
    """pm_deg of the offset loop, loop gain -(v(offp) - v(offn))/(v(fbp) - v(fbn))."""
    frequency = waves.check_span(waves.real(table, "frequency"), *LOOP_SWEEP_HZ, "the AC sweep")
    returned = waves.phasor(table, "v(offp)") - waves.phasor(table, "v(offn)")
    injected = waves.phasor(table, "v(fbp)") - waves.phasor(table, "v(fbn)")
    if np.any(injected == 0):
        raise ValueError("the injected signal is zero at some frequency")
    gain = -returned / injected

    # A loop that is positive at DC has no margin to speak of, and its phase
    # would give one near 270 degrees.
    start_deg = math.degrees(np.angle(gain[0]))
    if abs(start_deg) >= 90:
        raise ValueError(f"the loop gain has {start_deg:.4g} deg at {frequency[0]:.4g} Hz, "
                         "so the loop is not negative at DC")

    crossing = loop.margin(frequency, gain)
    report = np.interp(math.log10(LOOP_REPORT_HZ), np.log10(frequency), loop.magnitude_db(gain))
    line = (f"loop gain {report:.6g} dB at {LOOP_REPORT_HZ:g} Hz, "
            f"unity gain at {crossing.unity_hz / 1e6:.6g} MHz")
    return {"pm_deg": crossing.margin_deg}, [line]


# ---------------------------------------------------------------- output noise

def integrate_power(frequency, power):
    """Integral of a power density, each step taken as a power law in frequency as ngspice does."""
    ratio = frequency[1:] / frequency[:-1]
    slope = np.log(power[1:] / power[:-1]) / np.log(ratio)
    rise = slope + 1
    flat = np.abs(rise) < 1e-9
    steps = np.where(flat,
                     power[:-1] * frequency[:-1] * np.log(ratio),
                     power[:-1] * frequency[:-1] * (ratio ** rise - 1) / np.where(flat, 1.0, rise))
    return float(np.sum(steps))


def noise_figure(table):
    """RMS of onoise_spectrum over the whole sweep in mV, and an input-referred note where the table has one."""
    frequency = waves.check_span(waves.real(table, "frequency"), *NOISE_SWEEP_HZ, "the noise sweep", NOISE_STEP)
    density = waves.real(table, "onoise_spectrum")
    if not np.all(density > 0):
        raise ValueError("the output noise density is not positive throughout")
    total = math.sqrt(integrate_power(frequency, density ** 2)) * 1e3

    lines = []
    if "inoise_spectrum" in table:
        referred = waves.real(table, "inoise_spectrum")
        if not np.all(referred > 0):
            raise ValueError("the input-referred noise density is not positive throughout")
        at = 10 ** np.interp(math.log10(NOISE_REPORT_HZ), np.log10(frequency), np.log10(referred))
        lines.append(f"input-referred noise {at * 1e9:.6g} nV/rtHz at {NOISE_REPORT_HZ / 1e6:g} MHz")
    return total, lines


def noise_figures(tables):
    """One integrated noise figure for each (figure, table) pair, none if any table fails."""
    figures, lines = {}, []
    for name, table in tables:
        try:
            figures[name], notes = noise_figure(table)
        except (ValueError, KeyError) as error:
            raise type(error)(f"{name}: {error}") from None
        lines += [f"{name}: {note}" for note in notes]
    return figures, lines


# ---------------------------------------------------------------- command

def measure(mode, folder, noise_tables=None):
    folder = pathlib.Path(folder)
    if mode == "ac":
        return ac_figures(waves.read(folder / AC_TABLE), waves.read(folder / OP_TABLE))
    if mode == "tran":
        return tran_figures(waves.read(folder / TRAN_TABLE))
    if mode == "step":
        return step_figures(waves.read(folder / STEP_TABLE))
    if mode == "loop":
        return loop_figures(waves.read(folder / LOOP_TABLE))
    pairs = noise_tables or NOISE_PAIRS
    return noise_figures([(name, waves.read(folder / path)) for name, path in pairs])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.postamp")
    parser.add_argument("mode", choices=["ac", "tran", "step", "loop", "noise"])
    parser.add_argument("--table", nargs=2, action="append", metavar=("FIGURE", "FILE"),
                        help="noise: integrate FILE into FIGURE, repeatable (default "
                             + ", ".join(f"{name} {path}" for name, path in NOISE_PAIRS) + ")")
    args = parser.parse_args(argv)
    names = [name for name, _ in args.table or []]
    if args.table and args.mode != "noise":
        parser.error("--table belongs to noise")
    if len(set(names)) != len(names) or not all(name.isidentifier() for name in names):
        parser.error("figure names must be distinct plain words")

    name = f"postamp {args.mode}"
    folder = post.run_folder(name)
    post.publish(name, lambda: measure(args.mode, folder, args.table))


if __name__ == "__main__":
    main()
