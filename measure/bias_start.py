# =============================================================================
# bias_start.py  start-up time of the constant-gm reference
# =============================================================================

import argparse
import pathlib

import numpy as np

from measure import post, settle, waves

# ---------------------------------------------------------------- bench tables
# case: (table, end of its run in seconds)
CASES = {
    "ramp":    ("bias_start_ramp.txt",    25e-6),
    "step":    ("bias_start_step.txt",    10e-6),
    "release": ("bias_start_release.txt", 11e-6),
}
SUPPLY  = "v(vdd)"
HOLD    = "v(hold)"
CURRENT = "i(vsupa)"
GM_REF  = "i(vsgm)"

# ---------------------------------------------------------------- figure definitions
SUPPLY_SHARE = 0.9
BAND         = 0.1
MIN_END_A    = 100e-6
HELD_SHARE   = 0.01          # constant-gm reference in the hold, against its end value
HELD_WINDOW  = 100e-9        # baseline averaged over this long before the release


def supply_current(table):
    return waves.real(table, CURRENT)


def check_run(time, end, name):
    waves.check_span(time, 0.0, end, f"the {name} run")


def held_state(table, reference_end):
    """Release instant, and the post-amplifier's supply current in the zero state just before it.

    reference_end is the constant-gm reference's highest end value over the cases.
    """
    time, hold = settle.check_time(waves.real(table, "time"), waves.real(table, HOLD))
    current = settle.check_time(time, supply_current(table))[1]
    reference = settle.check_time(time, waves.real(table, GM_REF))[1]
    if not hold[0] > 0:
        raise ValueError("the release run starts with the hold off")
    falls = settle.crossings(time, hold, hold[0] / 2, -1)
    if len(falls) != 1 or len(settle.crossings(time, hold, hold[0] / 2, +1)):
        raise ValueError(f"the hold falls {len(falls)} times and must fall once")
    release = float(falls[0])
    if release < HELD_WINDOW:
        raise ValueError(f"the hold ends at {release * 1e9:.4g} ns, before a baseline can be taken")

    before = (time >= release - HELD_WINDOW) & (time < release)
    if np.count_nonzero(before) < 2:
        raise ValueError("fewer than two samples in the hold before the release")
    if not reference_end > 0:
        raise ValueError("the constant-gm reference ends at zero in every case")
    held = float(np.max(np.abs(reference[before])))
    if held > HELD_SHARE * reference_end:
        raise ValueError(f"the constant-gm reference carries {held * 1e6:.4g} uA in the hold, "
                         f"over {HELD_SHARE:.0%} of its end value, so the core was not held at zero")
    return release, float(np.mean(current[before]))


def supply_rise(time, supply):
    if not supply[-1] > 0:
        raise ValueError("the supply ends at zero")
    rises = settle.crossings(time, supply, SUPPLY_SHARE * supply[-1], +1)
    if not len(rises):
        raise ValueError(f"VDD never rises through {SUPPLY_SHARE:.0%} of its end value")
    return float(rises[0])


def band_entry(time, share, instant):
    """First time from instant on that share lies within BAND of its last value, or None."""
    miss = np.abs(share - share[-1]) / share[-1]
    if settle.value_at(time, miss, instant) <= BAND:
        return instant
    later = time > instant
    window_time = np.concatenate([[instant], time[later]])
    window_miss = np.concatenate([[settle.value_at(time, miss, instant)], miss[later]])
    entries = settle.crossings(window_time, window_miss, BAND, -1)
    return float(entries[0]) if len(entries) else None


def case_start(name, table, baseline, release=None):
    """Start time in seconds, whether the core started, and a line."""
    end_of_run = CASES[name][1]
    time = waves.real(table, "time")
    time, supply = settle.check_time(time, waves.real(table, SUPPLY))
    check_run(time, end_of_run, name)
    share = settle.check_time(time, supply_current(table) - baseline)[1]

    if release is None:
        instant = supply_rise(time, supply)
        origin = f"VDD at {SUPPLY_SHARE:.0%} at {instant * 1e6:.4g} us"
    else:
        instant = release
        origin = f"released at {instant * 1e6:.4g} us"

    # A core that never left its zero state counts with the rest of its run,
    # a lower bound that already lies far beyond the limit.
    if share[-1] < MIN_END_A:
        return (time[-1] - instant, False,
                f"{name}: {origin}, constant-gm share ends at {share[-1] * 1e6:.4g} uA, under "
                f"{MIN_END_A * 1e6:.4g} uA, so the core did not start; counted as "
                f"{(time[-1] - instant) * 1e6:.4g} us, the rest of the run")
    entry = band_entry(time, share, instant)
    if entry is None:
        raise ValueError(f"{name}: the current never comes within {BAND:.0%} of its end value")
    return (entry - instant, True,
            f"{name}: {origin}, constant-gm share ends at {share[-1] * 1e6:.6g} uA, "
            f"within {BAND:.0%} from {entry * 1e6:.6g} us, start {(entry - instant) * 1e6:.4g} us")


def start_figures(tables):
    """start_us, the latest of the three cases."""
    reference_end = max(float(waves.real(tables[name], GM_REF)[-1]) for name in CASES)
    release, baseline = held_state(tables["release"], reference_end)
    lines = [f"post-amplifier supply current {baseline * 1e6:.6g} uA with the core held at zero; "
             "each case reads the current above it"]
    starts = {}
    for name in CASES:
        starts[name], _, line = case_start(name, tables[name], baseline, release if name == "release" else None)
        lines.append(line)
    latest = max(starts, key=starts.get)
    lines.append(f"latest start in the {latest} case")
    return {"start_us": starts[latest] * 1e6}, lines


# ---------------------------------------------------------------- command

def measure(folder):
    folder = pathlib.Path(folder)
    return start_figures({name: waves.read(folder / table) for name, (table, _) in CASES.items()})


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m measure.bias_start").parse_args(argv)
    folder = post.run_folder("bias_start")
    post.publish("bias_start", lambda: measure(folder))


if __name__ == "__main__":
    main()
