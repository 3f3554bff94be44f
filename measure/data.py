import sys

import numpy as np


def read(path, *names):
    """Named columns of an ngspice wrdata file written with wr_vecnames."""
    with open(path) as file:
        lines = [(number, line.split()) for number, line in enumerate(file, 1) if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")
    header = lines[0][1]

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise ValueError(f"{path} line {number}: {len(fields)} fields under a header of {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path} line {number}: not a row of numbers") from None
    if not rows:
        raise ValueError(f"{path}: no data rows")
    table = np.array(rows)
    if not np.isfinite(table).all():
        raise ValueError(f"{path}: non-finite value in the data")

    columns = []
    for name in names:
        found = [index for index, title in enumerate(header) if title == name]
        if not found:
            raise ValueError(f"{path}: no column {name!r} in header {' '.join(header)}")
        # a complex vector is written as two columns under one name
        if any(not np.array_equal(table[:, index], table[:, found[0]]) for index in found):
            raise ValueError(f"{path}: column {name!r} appears twice with different data (complex vector?)")
        columns.append(table[:, found[0]])
    return columns


def show(name, value):
    print(f"{name} = {value:.6g}")


def fail(message):
    print(message, file=sys.stderr)
    sys.exit(1)
