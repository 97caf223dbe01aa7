# ---------------------------------------------------------------------------
# interp.py  bilinear table look-up as OpenSTA does it
# ---------------------------------------------------------------------------

import math

import numpy as np


class InterpolationError(Exception):
    pass


def _axis(values, name: str) -> np.ndarray:
    axis = np.asarray(values, dtype=float)
    if axis.ndim != 1 or axis.size < 2:
        raise InterpolationError(f"{name} needs at least two points, not {axis.size}")
    if not np.all(np.isfinite(axis)):
        raise InterpolationError(f"{name} holds a value that is not finite")
    if np.any(np.diff(axis) <= 0):
        raise InterpolationError(f"{name} is not strictly increasing")
    return axis


def interval(axis, value: float, name: str = "index") -> int:
    """Lower end of the interval holding value; the top point closes the last interval."""
    axis = _axis(axis, name)
    if not math.isfinite(value):
        raise InterpolationError(f"{name}: query {value} is not finite")
    if value < axis[0] or value > axis[-1]:
        raise InterpolationError(f"{name}: {value:.6g} lies outside {axis[0]:.6g} to {axis[-1]:.6g}; "
                                 "a table is never extrapolated")
    return int(min(np.searchsorted(axis, value, side="right") - 1, axis.size - 2))


def bilinear(index_1, index_2, values, x: float, y: float) -> float:
    """Table value at (x, y), linear in the index values of both axes."""
    first = _axis(index_1, "index_1")
    second = _axis(index_2, "index_2")
    table = np.asarray(values, dtype=float)
    if table.shape != (first.size, second.size):
        raise InterpolationError(f"values are {table.shape}, not {first.size} by {second.size}")
    if not np.all(np.isfinite(table)):
        raise InterpolationError("values hold an entry that is not finite")

    i = interval(first, x, "index_1")
    j = interval(second, y, "index_2")
    u = (x - first[i]) / (first[i + 1] - first[i])
    v = (y - second[j]) / (second[j + 1] - second[j])
    return float((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
                 + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])
