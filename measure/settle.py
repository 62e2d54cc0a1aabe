# =============================================================================
# settle.py  edges and settling time of a step
# =============================================================================

import numpy as np


def check_time(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise ValueError("time and signal differ in length")
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time does not rise")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(signal)):
        raise ValueError("the signal holds a value that is not finite")
    return time, signal


def value_at(time, signal, when):
    time, signal = check_time(time, signal)
    if when < time[0] or when > time[-1]:
        raise ValueError(f"{when:.4g} s lies outside the run")
    return float(np.interp(when, time, signal))


def crossings(time, signal, level, direction=0):
    """Times at which signal passes level, linearly interpolated.

    direction is +1 for rising edges only, -1 for falling ones, 0 for both.
    """
    time, signal = check_time(time, signal)
    above = signal >= level
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    falling = np.nonzero(above[:-1] & ~above[1:])[0]
    if direction > 0:
        index = rising
    elif direction < 0:
        index = falling
    else:
        index = np.sort(np.concatenate([rising, falling]))
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def settling_time(time, signal, instant, end, initial, tol, final=None, hold=0.0):
    """Time from instant until signal stays within tol x |final - initial| of final, up to end.

    final is the signal at end unless given. The signal must enter the band at
    least hold before end, so that end lies inside a settled stretch.
    """
    time, signal = check_time(time, signal)
    if not time[0] <= instant < end <= time[-1]:
        raise ValueError(f"the window {instant:.4g} s to {end:.4g} s does not lie in the run")
    if final is None:
        final = value_at(time, signal, end)
    band = tol * abs(final - initial)
    if band <= 0:
        raise ValueError("the step is zero")

    # window with its two ends interpolated
    inside = (time > instant) & (time < end)
    window_time = np.concatenate([[instant], time[inside], [end]])
    window = np.concatenate([[value_at(time, signal, instant)], signal[inside], [value_at(time, signal, end)]])

    outside = np.nonzero(np.abs(window - final) > band)[0]
    if not len(outside):
        raise ValueError(f"the signal never leaves the band after {instant:.4g} s")
    last = outside[-1]
    if last == len(window) - 1:
        raise ValueError(f"the signal is still outside the band at {end:.4g} s")

    over = np.abs(window[last] - final) - band
    under = band - np.abs(window[last + 1] - final)
    settled = window_time[last] + over / (over + under) * (window_time[last + 1] - window_time[last])
    if end - settled < hold:
        raise ValueError(f"the signal enters the band only {(end - settled) * 1e9:.3g} ns before the end of its window")
    return float(settled - instant)
