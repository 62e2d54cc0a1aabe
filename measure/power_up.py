# =============================================================================
# power_up.py  time from the supply ramp to a settled detector path
# =============================================================================

import argparse

import numpy as np

from measure import post, settle, waves

# settling bands
OUTPUT_BAND_V = 5e-3
DETECTOR_BAND_V = 2e-3
# share of the run at its end taken as the final value
FINAL_SPAN_S = 0.5e-6


def last_exit(time, signal, instant, band):
    """Time from instant after which signal stays within band of its final value."""
    tail = signal[time >= time[-1] - FINAL_SPAN_S]
    if np.ptp(tail) > band:
        raise ValueError("the signal still moves at the end of the run")
    final = np.mean(tail)
    outside = (time >= instant) & (np.abs(signal - final) > band)
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == len(time) - 1:
        raise ValueError("the signal has not settled by the end of the run")
    return float(time[last + 1] - instant)


def figures(table):
    time = waves.column(table, "time")
    supply = waves.column(table, "v(vdd)")
    settle.check_time(time, supply)
    top = np.max(supply)
    if top < 1.0:
        raise ValueError(f"the supply reaches only {top:.3g} V")
    rises = settle.crossings(time, supply, 0.9 * top, direction=1)
    if not len(rises):
        raise ValueError("the supply never reaches 90 %")
    instant = rises[0]
    if time[-1] - instant < 4 * FINAL_SPAN_S:
        raise ValueError("the run ends too soon after the supply ramp")

    cmp = waves.column(table, "v(cmp)")
    if np.mean(cmp[time >= time[-1] - FINAL_SPAN_S]) > 0.5 * top:
        raise ValueError("the comparator is high with no signal at the end of the run")

    output = waves.column(table, "v(outp)") - waves.column(table, "v(outn)")
    detector = waves.column(table, "v(env)") - waves.column(table, "v(envref)")
    times = {
        "output": last_exit(time, output, instant, OUTPUT_BAND_V),
        "env": last_exit(time, waves.column(table, "v(env)"), instant, DETECTOR_BAND_V),
        "envref": last_exit(time, waves.column(table, "v(envref)"), instant, DETECTOR_BAND_V),
        "detector": last_exit(time, detector, instant, DETECTOR_BAND_V),
    }
    return {"ready_us": max(times.values()) * 1e6}, times


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--table", default="power_up.txt")
    args = parser.parse_args(argv)
    folder = post.run_folder("power_up")

    def compute():
        result, times = figures(waves.read(folder / args.table))
        lines = [f"{name} settles {value * 1e6:.4g} us after VDD reaches 90 %" for name, value in times.items()]
        return result, lines

    post.publish("power_up", compute)


if __name__ == "__main__":
    main()
