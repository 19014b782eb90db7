"""Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""

import numpy as np

from measure.linearity import MeasurementError


def load(path, required):
    """Columns by lower-case name; every name in `required` must be there."""
    with open(path) as data:
        header = data.readline().split()
        body = data.read()
    if not body.strip():
        raise MeasurementError(f"{path}: no data")
    try:
        rows = np.loadtxt(body.splitlines(), ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if rows.shape[1] != len(header):
        raise MeasurementError(f"{path}: {rows.shape[1]} columns under {len(header)} names")
    columns = {name.lower(): rows[:, index] for index, name in enumerate(header)}
    for name in required:
        if name not in columns:
            raise MeasurementError(f"{path}: no column {name}")
    return columns
