import math
import os
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_table(path, required):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    with path.open() as handle:
        names = handle.readline().split()
        missing = [name for name in required if name not in names]
        if not names or missing:
            raise MeasureError(f"{path} has no column {', '.join(missing) or 'names'}")
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != len(names):
        raise MeasureError(f"{path} holds {table.shape[0]} rows of {table.shape[1]} fields for {len(names)} names")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def window_mean(time, value, start, stop):
    """Time average of a sampled waveform over [start, stop], trapezoidal."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:g}..{stop:g} s is outside the run {time[0]:g}..{time[-1]:g} s")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    samples = np.interp(grid, time, value)
    return np.trapezoid(samples, grid) / (stop - start)


def emit(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")
