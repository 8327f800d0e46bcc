import math
from pathlib import Path

import numpy as np

from swathread import MeasureError


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector appears twice in the header; its second column gets the
    suffix '.imag'.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")

    header = lines[0]
    names = []
    for name in header:
        names.append(name + ".imag" if name in names else name)

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(values)

    data = np.array(rows)
    return {name: data[:, column] for column, name in enumerate(names)}


def column(table, name):
    try:
        return table[name]
    except KeyError:
        raise MeasureError(f"no column {name!r}; have {', '.join(table)}") from None


def sweep(frequency, values, what, dtype=float):
    """A frequency sweep as arrays, refused unless it is increasing and matches its values."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=dtype)
    if frequency.size < 2 or frequency.size != values.size:
        raise MeasureError(f"{what} needs two or more points of equal length")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{what}: frequencies are not increasing")
    return frequency, values
