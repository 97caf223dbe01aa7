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


# ---------------------------------------------------------------------------
# Device tables: multilinear look-up with model bin edges
# ---------------------------------------------------------------------------

def brackets(axis, queries, name: str, edges=()) -> tuple:
    """Lower grid index and share of each query on one axis.

    A query on a grid point takes the interval above it and the top point
    closes the last interval.  A bracket holding a model bin edge strictly
    inside it is refused, because the model changes its parameters there;
    an edge that is itself a grid point closes both bins beside it.
    """
    axis = _axis(axis, name)
    values = np.asarray(queries, dtype=float)
    if not np.all(np.isfinite(values)):
        raise InterpolationError(f"{name}: a query is not finite")
    # Queries are shown whole, so one just past a grid end does not read as the end itself
    outside = (values < axis[0]) | (values > axis[-1])
    if np.any(outside):
        value = float(values[outside].flat[0])
        raise InterpolationError(f"{name}: {value!r} lies outside {axis[0]:.6g} to {axis[-1]:.6g}; "
                                 "a table is never extrapolated")
    lower = np.minimum(np.searchsorted(axis, values, side="right") - 1, axis.size - 2)
    share = (values - axis[lower]) / (axis[lower + 1] - axis[lower])

    for edge in edges:
        inside = (axis[:-1] < edge) & (edge < axis[1:])
        refused = inside[lower] & (share > 0) & (share < 1)
        if np.any(refused):
            low = axis[lower[refused].flat[0]]
            high = axis[lower[refused].flat[0] + 1]
            value = float(values[refused].flat[0])
            raise InterpolationError(f"{name}: {value!r} lies between {low:.6g} and {high:.6g}, "
                                     f"across the model bin edge at {edge:.6g}")
    return lower, share


def multilinear(table, axes: list, queries: list, names: list, edges: list | None = None) -> np.ndarray:
    """Table value at each query, linear between neighbouring grid points in every axis."""
    table = np.asarray(table, dtype=float)
    if len(axes) != table.ndim or len(queries) != table.ndim or len(names) != table.ndim:
        raise InterpolationError(f"a {table.ndim}-axis table needs {table.ndim} axes, queries and names")
    sizes = tuple(np.asarray(axis).size for axis in axes)
    if table.shape != sizes:
        raise InterpolationError(f"values are {table.shape}, not {' by '.join(str(size) for size in sizes)}")
    if not np.all(np.isfinite(table)):
        raise InterpolationError("values hold an entry that is not finite")
    edges = edges or [()] * table.ndim

    shape = np.broadcast_shapes(*(np.shape(query) for query in queries))
    found = [brackets(axis, np.broadcast_to(query, shape), name, edge)
             for axis, query, name, edge in zip(axes, queries, names, edges)]

    result = np.zeros(shape)
    for corner in np.ndindex(*([2] * table.ndim)):
        weight = np.ones(shape)
        index = []
        for (lower, share), step in zip(found, corner):
            weight = weight * (share if step else 1.0 - share)
            index.append(lower + step)
        result = result + weight * table[tuple(index)]
    return result
