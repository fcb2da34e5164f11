"""Tables written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot give a trustworthy figure."""


def read_table(path, names, complex_values=False):
    """Return {scale name: array, vector name: array} from one wrdata file.

    Every name in names must be in the header. Complex tables hold each vector
    as a real and an imaginary column under the same name.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: too short to hold a table")

    header = lines[0].split()
    width = len(header)
    try:
        rows = [[float(field) for field in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: rows do not match the {width} header columns")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: table holds NaN or infinite values")

    table = {header[0]: data[:, 0]}
    column = 1
    while column < width:
        name = header[column]
        if complex_values:
            if column + 1 >= width or header[column + 1] != name:
                raise MeasureError(f"{path}: {name} has no imaginary column")
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1

    missing = [name for name in names if name not in table]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: {header[0]} does not rise")
    return table
