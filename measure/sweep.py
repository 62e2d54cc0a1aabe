# =============================================================================
# sweep.py  held code, stop time and power of the sweep
# =============================================================================

import argparse

import numpy as np

from measure import post, waves


def rising_edges(time, signal, level):
    """Times at which signal crosses level upwards, linearly interpolated."""
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def code_at(time, bits, when, level):
    """Code on CODE[2:0] at a moment, bit 2 first in bits."""
    if when < time[0] or when > time[-1]:
        raise ValueError(f"{when:.4g} s lies outside the run")
    value = 0
    for bit in bits:
        value = 2 * value + int(np.interp(when, time, bit) > level)
    return value


def figures(table, release_s, settle_s=2e-9):
    time = waves.column(table, "time")
    supply = waves.column(table, "v(vdd)")
    current = waves.column(table, "i(vdd)")
    done = waves.column(table, "v(done)")
    bits = [waves.column(table, f"v(code{bit})") for bit in (2, 1, 0)]
    if len(time) < 3 or np.any(np.diff(time) <= 0):
        raise ValueError("time does not rise")
    if release_s <= time[0] or release_s >= time[-1]:
        raise ValueError("reset release lies outside the run")
    level = 0.5 * np.median(supply)

    result = {}
    # Power counts the run from the release on, where the logic is clocked.
    window = time >= release_s
    energy = np.trapezoid(-current[window] * supply[window], time[window])
    result["power_mw"] = energy / (time[window][-1] - time[window][0]) * 1e3

    result["final_code"] = code_at(time, bits, time[-1], level)
    edges = rising_edges(time, done, level)
    edges = edges[edges > release_s]
    if len(edges):
        result["stop_us"] = (edges[0] - release_s) * 1e6
        result["stop_code"] = code_at(time, bits, min(edges[0] + settle_s, time[-1]), level)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--table", default="sweep.txt")
    parser.add_argument("--release-ns", type=float, required=True)
    args = parser.parse_args(argv)
    folder = post.run_folder("sweep")

    def compute():
        result = figures(waves.read(folder / args.table), args.release_ns * 1e-9)
        lines = [] if "stop_us" in result else ["sweep: DONE never rose after the reset release"]
        return result, lines

    post.publish("sweep", compute)


if __name__ == "__main__":
    main()
