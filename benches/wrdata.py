"""Reading of ngspice wrdata tables for the post scripts."""

import os

import numpy as np


class DataError(Exception):
    pass


def in_run_folder(path):
    """A relative path is taken from the signoff run folder when there is one."""
    if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
        return os.path.join(os.environ["SIGNOFF_DIR"], path)
    return path


def read_table(path, columns, min_rows):
    """A numeric table with the given column count and a rising first column."""
    if not os.path.isfile(path):
        raise DataError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DataError(f"{path}: not a numeric table ({error})") from None
    if data.shape[1] != columns or len(data) < min_rows:
        raise DataError(f"{path}: expected {columns} columns and at least {min_rows} rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DataError(f"{path}: the first column must rise")
    return data
