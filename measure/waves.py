# =============================================================================
# waves.py  ngspice wrdata tables
# =============================================================================

import math
import pathlib

import numpy as np

SPAN_SLACK = 1e-6   # relative, for the ends of a sweep as wrdata prints them


def read(path):
    """Read a table written by wrdata with wr_singlescale and wr_vecnames.

    A name that stands twice holds a complex vector (real, then imaginary part).
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such table")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")
    names = lines[0].split()
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: unreadable row ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise ValueError(f"{path}: rows do not match the {len(names)} columns of the header")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: a value is not finite")
    table, index = {}, 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            table[name.lower()] = rows[:, index] + 1j * rows[:, index + 1]
            index += 2
        else:
            table[name.lower()] = rows[:, index]
            index += 1
    return table


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise KeyError(f"no vector {name} in the table (has {', '.join(table)})") from None


# ---------------------------------------------------------------- typed vectors

def real(table, name):
    values = column(table, name)
    if np.iscomplexobj(values):
        raise ValueError(f"{name} is complex, a real vector was expected")
    return np.asarray(values, dtype=float)


def phasor(table, name):
    values = column(table, name)
    if not np.iscomplexobj(values):
        raise ValueError(f"{name} is real, a complex AC vector was expected")
    return values


def single(table, name):
    """The one value of an operating point."""
    values = real(table, name)
    if len(values) != 1 or not np.isfinite(values[0]):
        raise ValueError(f"{name} holds {len(values)} values, not one finite value")
    return float(values[0])


def check_span(scale, low, high, what, step=1.0):
    """The sweep must rise and reach both ends of the deck's analysis, the top within one step."""
    scale = np.asarray(scale, dtype=float)
    if scale.ndim != 1 or len(scale) < 2 or np.any(np.diff(scale) <= 0):
        raise ValueError(f"{what} does not rise")
    if low > 0 and not scale[0] > 0:
        raise ValueError(f"{what} starts at {scale[0]:.4g}, not above zero")
    if scale[0] > low and not math.isclose(scale[0], low, rel_tol=SPAN_SLACK):
        raise ValueError(f"{what} starts at {scale[0]:.4g}, after {low:.4g}")
    if scale[-1] * step < high and not math.isclose(scale[-1] * step, high, rel_tol=SPAN_SLACK):
        raise ValueError(f"{what} ends at {scale[-1]:.4g}, before {high:.4g}")
    return scale


def level_db(response):
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise ValueError("the response is zero at some frequency")
    return 20 * np.log10(magnitude)
