# =============================================================================
# trip.py  RSSI trip amplitude on the two input ramps
# =============================================================================

import pathlib
import sys

import numpy as np

from measure import post, settle, waves

# ---------------------------------------------------------------- bench tables
MARKS_TABLE   = "trip_marks.txt"
TRAN_TABLE    = "trip_tran.txt"
TRAN600_TABLE = "trip_tran600.txt"
LEVEL         = "v(half)"
INPUT         = "vin"
OUTPUT        = "v(cmp)"

# ---------------------------------------------------------------- ramps
# figure, table, ramp start and end marks, window before the rise (two IF periods)
RAMPS = (
    ("trip_mvpp",    TRAN_TABLE,    "v(t_first)",  "v(t_end1)", 10e-9),
    ("trip600_mvpp", TRAN600_TABLE, "v(t_second)", "v(t_end2)", 3.34e-9),
)
END_SLACK_S = 1e-12


def swing(time, signal, start, end):
    """Peak-to-peak of signal from start to end, both ends interpolated."""
    inside = (time > start) & (time < end)
    values = np.concatenate([[settle.value_at(time, signal, start)], signal[inside],
                             [settle.value_at(time, signal, end)]])
    return float(values.max() - values.min())


def first_rise(time, cmp, level, start, end, window):
    """First rise of cmp through level in a ramp from start to end, at least window after start."""
    time, cmp = settle.check_time(time, cmp)
    if time[-1] < end - END_SLACK_S:
        raise ValueError(f"the run ends at {time[-1] * 1e9:.4g} ns, before the ramp ends at {end * 1e9:.4g} ns")
    if settle.value_at(time, cmp, start) >= level:
        raise ValueError(f"CMP is already high at the start of the ramp, {start * 1e9:.4g} ns")

    rises = settle.crossings(time, cmp, level, 1)
    rises = rises[(rises > start) & (rises <= end)]
    if not len(rises):
        raise ValueError(f"CMP never rises through {level:.4g} V from {start * 1e9:.4g} ns to {end * 1e9:.4g} ns")
    rise = float(rises[0])

    # A rise this early means the trip lies below the start of the ramp.
    if rise - window < start:
        raise ValueError(f"CMP rises at {rise * 1e9:.4g} ns, within {window * 1e9:.3g} ns of the ramp start")
    return rise


def trip_amplitude(time, vin, cmp, level, start, end, window):
    """Peak-to-peak of vin over window before the first rise of cmp through level in a ramp.

    Returns the amplitude in volts and the time of the rise.
    """
    time, vin = settle.check_time(time, vin)
    if not time[0] <= start < end:
        raise ValueError(f"the ramp from {start * 1e9:.4g} ns to {end * 1e9:.4g} ns is not in the run")
    rise = first_rise(time, cmp, level, start, end, window)
    return swing(time, vin, rise - window, rise), rise


def ramp_vectors(path):
    """Time, input and comparator output of one ramp table."""
    table = waves.read(path)
    time = waves.column(table, "time")
    vin = waves.column(table, INPUT)
    cmp = waves.column(table, OUTPUT)
    if np.iscomplexobj(vin) or np.iscomplexobj(cmp):
        raise ValueError(f"{path.name}: a vector is complex")
    return time, vin, cmp


def measure(folder):
    """Figures that could be taken, the errors of those that could not, and report lines."""
    folder = pathlib.Path(folder)
    marks = waves.read(folder / MARKS_TABLE)
    level = waves.single(marks, LEVEL)

    figures, errors, lines = {}, {}, []
    for name, table, start_mark, end_mark, window in RAMPS:
        try:
            start = waves.single(marks, start_mark)
            end = waves.single(marks, end_mark)
            time, vin, cmp = ramp_vectors(folder / table)
            amplitude, rise = trip_amplitude(time, vin, cmp, level, start, end, window)
        except (OSError, ValueError, KeyError) as error:
            errors[name] = str(error)
            continue
        figures[name] = amplitude * 1e3
        lines.append(f"{name}: CMP rises at {rise * 1e9:.6g} ns, {amplitude * 1e3:.6g} mVpp at the input pins")
    return figures, errors, lines


def main():
    folder = post.run_folder("trip")
    errors = {}

    def compute():
        figures, found, lines = measure(folder)
        errors.update(found)
        return figures, lines

    post.publish("trip", compute)
    if errors:
        for name, error in errors.items():
            print(f"trip: no {name}, {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
