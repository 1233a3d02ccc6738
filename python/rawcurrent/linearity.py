# ============================================================================
# linearity.py: best-fit line and deviation of sampled transfer curves
# ============================================================================

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """The input data cannot give a trustworthy figure."""


@dataclass(frozen=True)
class LineFit:
    gain: float
    offset: float
    deviations: np.ndarray

    @property
    def max_deviation(self):
        return worst_magnitude(self.deviations)


# ----------------------------------------------------------------------------
# Simulation records
# ----------------------------------------------------------------------------

def read_table(path, columns):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist")

    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds fewer than two rows of data")

    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasurementError(f"{path} lacks the columns {', '.join(missing)}")

    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if any(len(row) != len(header) for row in rows):
        raise MeasurementError(f"{path} has rows of unequal length")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds values that are not finite")
    return {name: data[:, header.index(name)] for name in columns}


def sample(time, values, instants):
    """Values at the given instants, interpolated linearly."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasurementError("time must rise and hold at least two points")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasurementError(
            f"instants {instants.min():.4g} to {instants.max():.4g} s lie outside "
            f"the record {time[0]:.4g} to {time[-1]:.4g} s")
    return np.interp(instants, time, values)


def period_instants(start, period, offset, count):
    """One instant per clock period, offset from the start of each."""
    return start + period * np.arange(count) + offset


# ----------------------------------------------------------------------------
# Line fit
# ----------------------------------------------------------------------------

def fit_line(x, y):
    """Least-squares line of y on x and the deviation of each point from it."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise MeasurementError("x and y must be equal one-dimensional arrays")
    if x.size < 3:
        raise MeasurementError("a line fit needs at least three points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("x and y must be finite")
    if np.ptp(x) == 0:
        raise MeasurementError("x does not vary")

    gain, offset = np.polyfit(x, y, 1)
    return LineFit(float(gain), float(offset), y - (gain * x + offset))


def worst_magnitude(values):
    """Largest absolute value."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("no values to judge")
    return float(np.max(np.abs(values)))
