# ----------------------------------------------------------------------------
# wrdata.py    Reader for ngspice wrdata tables
# ----------------------------------------------------------------------------

"""Tables written by ngspice's wrdata with wr_singlescale and wr_vecnames set.

A real vector takes one column and a complex one takes two (real, imaginary)
under the same name, after a single scale column.
"""

import os
from pathlib import Path

import numpy as np


class TableError(ValueError):
    """A wrdata table that is missing, empty or garbled."""


def read_table(path):
    """Return (scale, {name: vector}) with complex vectors for AC tables."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise TableError(f"{path}: no data rows")

    names = lines[0]
    if any(len(row) != len(names) for row in lines[1:]):
        raise TableError(f"{path}: rows do not match the {len(names)} named columns")
    try:
        data = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise TableError(f"{path}: unreadable number ({error})") from None
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: a value is not finite")

    vectors, column = {}, 1
    while column < len(names):
        name = names[column].lower()
        if column + 1 < len(names) and names[column + 1].lower() == name:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1
    return data[:, 0], vectors


def vector(vectors, name, path):
    """One named vector, with an error that names the table when it is absent."""
    try:
        return vectors[name.lower()]
    except KeyError:
        raise TableError(f"{path}: no column {name}; it has {', '.join(vectors)}") from None


def print_figures(measure, argv):
    """Run measure on the bench's run folder and print its figures as
    name = value. Returns the exit code, 2 on any unreadable table."""
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: give the run folder, or set SIGNOFF_DIR")
        return 2
    try:
        result = measure(folder)
    except TableError as problem:
        print(f"error: {problem}")
        return 2
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0
