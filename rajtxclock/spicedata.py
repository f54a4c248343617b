import math
from pathlib import Path

import numpy as np


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns one array per column, keyed by the header name as written and in lower case.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror or error}") from None
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")

    # HEADER
    names = lines[0].split()
    if all(_is_number(name) for name in names):
        raise ValueError(f"{path} has no header line of vector names")
    if any(_is_number(name) for name in names):
        raise ValueError(f"{path} header holds a number: {lines[0].strip()}")
    if len(set(names)) != len(names):
        raise ValueError(f"{path} header repeats a name")
    if len(names) < 2:
        raise ValueError(f"{path} header names no vector after the scale")

    # ROWS
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path} line {number} has {len(fields)} fields, the header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path} line {number} holds a field that is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path} line {number} holds NaN or infinity")
        rows.append(row)
    if len(rows) < 2:
        raise ValueError(f"{path} holds fewer than two rows of data")
    data = np.array(rows, dtype=float)

    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        index = int(np.argmax(np.diff(scale) <= 0)) + 3
        raise ValueError(f"{path} {names[0]} does not increase at line {index}")

    # KEYS
    table = {}
    for column, name in enumerate(names):
        values = data[:, column].copy()
        for key in (name, name.lower()):
            if key in table and table[key] is not values:
                raise ValueError(f"{path} names {key} twice when case is ignored")
            table[key] = values
    return table


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True
