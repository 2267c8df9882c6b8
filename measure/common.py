"""Reading the column files that the benches write with ngspice's wrdata."""

import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_table(path, ndmin=2):
    """A numeric text table, every value finite."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=ndmin)
    except ValueError as error:
        raise MeasureError(f"{path} is not a numeric table: {error}") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not a number")
    return table


def read_columns(path, vectors):
    """The scale and the given number of vectors from a wrdata file, which repeats the scale before each vector."""
    table = read_table(path)
    if table.shape[0] < 2 or table.shape[1] != 2 * vectors:
        raise MeasureError(f"{path} has {table.shape[1]} columns and {table.shape[0]} rows, not {2 * vectors} columns")
    scale = table[:, 0]
    if not all(np.array_equal(scale, table[:, 2 * index]) for index in range(vectors)):
        raise MeasureError(f"{path} does not share one scale between its vectors")
    return scale, [table[:, 2 * index + 1] for index in range(vectors)]


def read_operating_point(path, count):
    """The values of a wrdata file written in an operating-point plot: one row, each value after a copy of the first."""
    table = read_table(path)
    if table.shape != (1, 2 * count):
        raise MeasureError(f"{path} is not one row of {count} values")
    return table[0, 1::2]


def paired(scale, values, least, what, kind=float):
    """Two finite vectors of one length, at least `least` long; the values as `kind` (float or complex)."""
    scale = np.asarray(scale, float)
    values = np.asarray(values, kind)
    if scale.ndim != 1 or scale.shape != values.shape:
        raise MeasureError(f"the {what} is not two vectors of the same length")
    if scale.size < least:
        raise MeasureError(f"{scale.size} points are too few for the {what}")
    if not (np.all(np.isfinite(scale)) and np.all(np.isfinite(values))):
        raise MeasureError(f"the {what} holds a value that is not a number")
    return scale, values


def main(measure):
    """Run a measurement that prints figures, and exit non-zero with a reason when it can't."""
    try:
        for name, value in measure():
            print(f"{name} = {value:.6g}")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
