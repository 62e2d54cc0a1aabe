# =============================================================================
# waves.py  ngspice wrdata tables
# =============================================================================

import pathlib

import numpy as np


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
