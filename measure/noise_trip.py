# =============================================================================
# noise_trip.py  detector figures with seeded input noise
# =============================================================================

import math
import pathlib

import numpy as np

from measure import deck, postamp, settle, trip, waves

# ---------------------------------------------------------------- bench files
NOISE_DECK   = pathlib.Path("benches/noise_trip.spice")
TRAN_DECK    = pathlib.Path("benches/noise_trip_tran.spice")
MARKS_TABLE  = "noise_trip_marks.txt"
OUT_TABLE    = "noise_trip_out.txt"
RECT_TABLE   = "noise_trip_rect.txt"
TRAN_TABLE   = "noise_trip_tran.txt"

# ---------------------------------------------------------------- windows
SIZING_HZ     = 100e6
SIZING_INDEX  = 60
SETTLE_S      = 200e-9     # couplings after the noiseless ramp
TRIP_WINDOW   = 10e-9      # two IF periods before the rise
FREQUENCY_TOL = 1e-3


def sizing_density(table):
    """Input-referred density at the point that the deck sized the source from."""
    frequency = waves.column(table, "frequency")
    density = waves.column(table, "inoise_spectrum")
    if np.iscomplexobj(frequency) or np.iscomplexobj(density):
        raise ValueError(f"{OUT_TABLE}: a vector is complex")
    if len(frequency) <= SIZING_INDEX:
        raise ValueError(f"{OUT_TABLE}: no point {SIZING_INDEX} in the noise sweep")
    at = float(frequency[SIZING_INDEX])
    if abs(at / SIZING_HZ - 1) > FREQUENCY_TOL:
        raise ValueError(f"{OUT_TABLE}: point {SIZING_INDEX} is {at:.6g} Hz, not {SIZING_HZ:.6g} Hz")
    value = float(density[SIZING_INDEX])
    if not value > 0:
        raise ValueError(f"{OUT_TABLE}: the input-referred density is not positive")
    return value


def distinct(table, names):
    """Time and the named vectors, with the repeated time points of breakpoints dropped."""
    time = waves.column(table, "time")
    vectors = [waves.column(table, name) for name in names]
    if any(np.iscomplexobj(vector) for vector in [time] + vectors):
        raise ValueError(f"{TRAN_TABLE}: a vector is complex")
    keep = np.concatenate([np.diff(time) != 0, [True]])
    return time[keep], [vector[keep] for vector in vectors]


def window(time, signal, start, end):
    """Samples of signal from start to end, with the first and last interpolated."""
    time, signal = settle.check_time(time, signal)
    if not time[0] <= start < end <= time[-1]:
        raise ValueError(f"the window {start * 1e9:.4g} ns to {end * 1e9:.4g} ns is not in the run")
    inside = (time > start) & (time < end)
    return (np.concatenate([[start], time[inside], [end]]),
            np.concatenate([[settle.value_at(time, signal, start)], signal[inside],
                            [settle.value_at(time, signal, end)]]))


def rms(time, signal, start, end):
    """Time-weighted rms about the mean from start to end."""
    points, values = window(time, signal, start, end)
    widths = np.diff(points)
    middles = 0.5 * (values[1:] + values[:-1])
    mean = np.sum(middles * widths) / (end - start)
    power = np.sum(0.5 * ((values[1:] - mean) ** 2 + (values[:-1] - mean) ** 2) * widths) / (end - start)
    return math.sqrt(power)


def idle_figures(time, cmp, margin, level, start, end):
    """Comparator rises through level, its highest output and the least ENVREF - ENV from start to end."""
    points, levels = window(time, cmp, start, end)
    _, margins = window(time, margin, start, end)
    if levels[0] >= level:
        raise ValueError(f"CMP is still high when the noise starts, {start * 1e9:.4g} ns")
    rises = settle.crossings(points, levels, level, 1)
    return len(rises), float(levels.max()), float(margins.min())


def first_rise(time, cmp, level, start, end):
    """First rise of cmp through level from start to end, not within TRIP_WINDOW of start."""
    return trip.first_rise(time, cmp, level, start, end, TRIP_WINDOW)


def measure(folder):
    folder = pathlib.Path(folder)
    marks = waves.read(folder / MARKS_TABLE)
    level = waves.single(marks, "v(half)")
    hold = waves.single(marks, "v(hold)")
    lead = waves.single(marks, "v(t_lead)")
    ramp = waves.single(marks, "v(t_ramp)")
    noise = waves.single(marks, "v(t_noise)")
    second = waves.single(marks, "v(t_second)")
    if not TRIP_WINDOW < lead < lead + ramp <= noise < noise + SETTLE_S < second:
        raise ValueError(f"{MARKS_TABLE}: the windows are out of order")

    # noise sizing and the .noise estimate
    density = sizing_density(waves.read(folder / OUT_TABLE))
    estimate, _ = postamp.noise_figure(waves.read(folder / RECT_TABLE))

    time, (out, rect, margin, cmp, sigma) = distinct(waves.read(folder / TRAN_TABLE),
                                                    ["out", "rect", "margin", "v(cmp)", "v(sigma)"])
    expected = density / math.sqrt(2 * hold)
    if not np.allclose(sigma, expected, rtol=1e-3):
        raise ValueError(f"the noise source holds {sigma.max():.4g} V rms, not {expected:.4g} V from the density")

    # idle stretch
    rect_rms = rms(time, rect, noise + SETTLE_S, second) * 1e3
    rises, highest, least = idle_figures(time, cmp, margin, level, noise, second)

    # both ramps, the signal component read from the noiseless ramp at the same ramp time
    quiet_rise = first_rise(time, cmp, level, lead, lead + ramp)
    noisy_rise = first_rise(time, cmp, level, second, second + ramp)
    shifted = lead + noisy_rise - second
    signal = trip.swing(time, out, shifted - TRIP_WINDOW, shifted) * 1e3
    noiseless = trip.swing(time, out, quiet_rise - TRIP_WINDOW, quiet_rise) * 1e3

    figures = {
        "rect_rms_mv": rect_rms,
        "rect_noise_mv": estimate,
        "rms_ratio": rect_rms / estimate,
        "idle_rises": rises,
        "trip_noise_mvpp": signal,
        "trip_quiet_mvpp": noiseless,
    }
    lines = [
        f"noise source {density * 1e9:.6g} nV/rtHz input-referred at {SIZING_HZ / 1e6:g} MHz, "
        f"{expected * 1e6:.6g} uV rms held for {hold * 1e12:.4g} ps",
        f"no signal for {(second - noise) * 1e6:.4g} us: CMP peaks at {highest:.4g} V, "
        f"ENVREF - ENV at least {least * 1e3:.4g} mV",
        f"CMP rises {(noisy_rise - second) * 1e9:.6g} ns into the ramp with noise, "
        f"{(quiet_rise - lead) * 1e9:.6g} ns into it without",
    ]
    return figures, lines


def source_settings(folder):
    """Control settings of the transient deck, from the tables of the noise run."""
    folder = pathlib.Path(folder)
    marks = waves.read(folder / MARKS_TABLE)
    hold = waves.single(marks, "v(hold)")
    step = waves.single(marks, "v(step)")
    stop = waves.single(marks, "v(t_second)") + waves.single(marks, "v(t_ramp)")
    if not 0 < step <= hold / 2:
        raise ValueError(f"{MARKS_TABLE}: the step of {step:.4g} s is not within half the hold of {hold:.4g} s")
    sigma = sizing_density(waves.read(folder / OUT_TABLE)) / math.sqrt(2 * hold)
    return [f"set sigma = {sigma:.9e}", f"set step = {step:.9e}", f"set stop = {stop:.9e}"]


def simulate(folder):
    header, netlist = deck.kit_files()
    deck.run(folder, "noise_trip_noise", deck.assemble(NOISE_DECK, header, netlist),
             tables=(MARKS_TABLE, OUT_TABLE, RECT_TABLE))
    deck.run(folder, "noise_trip_tran",
             deck.assemble(TRAN_DECK, header, netlist, settings=source_settings(folder)),
             tables=(TRAN_TABLE,))


def main(argv=None):
    deck.command("noise_trip", "noise_trip", simulate, measure, argv)


if __name__ == "__main__":
    main()
