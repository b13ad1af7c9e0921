# ----------------------------------------------------------------------
# wrdata.py  reader for ngspice wrdata tables
# ----------------------------------------------------------------------
from pathlib import Path

import numpy as np


class MeasurementError(RuntimeError):
    pass


def read_table(path, columns):
    """Read an ngspice wrdata file as an array with the given number of columns.

    wrdata repeats the scale before every vector, so a file of n vectors has
    2n columns; only the first scale is kept.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: unparsed line {line!r}") from error
        if len(values) != 2 * (columns - 1):
            raise MeasurementError(f"{path}:{number}: {len(values)} fields, expected {2 * (columns - 1)}")
        if any(values[2 * index] != values[0] for index in range(columns - 1)):
            raise MeasurementError(f"{path}:{number}: the scale differs between vectors")
        rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    table = np.array(rows)
    result = np.column_stack([table[:, 0]] + [table[:, 2 * index + 1] for index in range(columns - 1)])
    if not np.all(np.isfinite(result)):
        raise MeasurementError(f"{path}: values that are not finite")
    return result


def read_point(path, count):
    """The values of one wrdata line of an operating point, scale columns dropped."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    fields = path.read_text().split()
    if len(fields) != 2 * count:
        raise MeasurementError(f"{path}: {len(fields)} fields, expected {2 * count}")
    try:
        return np.array([float(value) for value in fields[1::2]])
    except ValueError as error:
        raise MeasurementError(f"{path}: unparsed value") from error

def curve(scale, values, least, what):
    """Check a sampled curve: equal 1-D arrays of `least` points or more,
    finite, on a rising scale. Returns both as float arrays."""
    scale = np.asarray(scale, dtype=float)
    values = np.asarray(values, dtype=float)
    if scale.shape != values.shape or scale.ndim != 1 or len(scale) < least:
        raise MeasurementError(f"{what} must be two equal 1-D arrays of {least} points or more")
    if not (np.all(np.isfinite(scale)) and np.all(np.isfinite(values))):
        raise MeasurementError(f"{what} holds values that are not finite")
    if np.any(np.diff(scale) <= 0):
        raise MeasurementError(f"the scale of {what} must rise")
    return scale, values


def covers(scale, low, high, what):
    if scale[0] > low * 1.0001 or scale[-1] < high * 0.9999:
        raise MeasurementError(f"{what} covers {scale[0]:.3g} to {scale[-1]:.3g} Hz, not {low:.3g} to {high:.3g} Hz")
