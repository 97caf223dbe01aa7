# ---------------------------------------------------------------------------
# refine.py  index points where bilinear interpolation misses
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from ..interp import bilinear

MAX_POINTS = 20            # per axis, the base 7 included
SPLIT_LIMIT = 0.025        # centre against bilinear, half the arc limit of 5%
SPLIT_FLOOR_S = 1e-12      # half the arc limit's 2 ps floor

SLEW, LOAD = 0, 1
AXIS_NAMES = ("transition", "load")


class RefineError(Exception):
    pass


def centre(low: float, high: float) -> float:
    return math.sqrt(low * high)


def centres(axis) -> list:
    return [centre(low, high) for low, high in zip(axis[:-1], axis[1:])]


def split(axis, intervals) -> list:
    """Axis with every listed interval split at its geometric mean."""
    out = list(axis)
    for i in sorted(set(intervals), reverse=True):
        if not 0 <= i < len(axis) - 1:
            raise RefineError(f"interval {i} lies outside an axis of {len(axis)} points")
        out.insert(i + 1, centre(axis[i], axis[i + 1]))
    return out


# ---------------------------------------------------------------------------
# Centre misses
# ---------------------------------------------------------------------------

@dataclass
class Miss:
    table: str
    cell: tuple            # (slew interval, load interval)
    at: tuple              # (slew, load) of the centre
    direct: float
    interpolated: float

    @property
    def error(self) -> float:
        return self.interpolated - self.direct

    @property
    def error_pct(self) -> float:
        return 100 * self.error / abs(self.direct) if self.direct else math.inf

    @property
    def excess(self) -> float:
        """Error over its allowance; above 1 is a miss."""
        return abs(self.error) / max(SPLIT_LIMIT * abs(self.direct), SPLIT_FLOOR_S)


def centre_errors(name: str, slews, loads, table, centre_table) -> list:
    """Every grid cell's centre against the bilinear value of its corners."""
    table = np.asarray(table, dtype=float)
    centre_table = np.asarray(centre_table, dtype=float)
    shape = (len(slews) - 1, len(loads) - 1)
    if table.shape != (len(slews), len(loads)) or centre_table.shape != shape:
        raise RefineError(f"{name}: tables are {table.shape} and {centre_table.shape} for a "
                          f"{len(slews)} by {len(loads)} index")
    if not np.all(np.isfinite(centre_table)):
        raise RefineError(f"{name}: a centre value is not finite")
    found = []
    for i, slew in enumerate(centres(slews)):
        for j, load in enumerate(centres(loads)):
            found.append(Miss(name, (i, j), (slew, load), float(centre_table[i, j]),
                              bilinear(slews, loads, table, slew, load)))
    return found


def worst(misses: list):
    return max(misses, key=lambda miss: miss.excess) if misses else None


# ---------------------------------------------------------------------------
# Axis that needs the split
# ---------------------------------------------------------------------------

def _linear_error(axis, values, i: int) -> float:
    """Quadratic estimate of linear interpolation's error at the centre of interval i."""
    neighbour = i - 1 if i > 0 else i + 2
    if neighbour >= len(axis):
        return 0.0
    points = sorted({i, i + 1, neighbour})
    x = [axis[k] for k in points]
    y = [values[k] for k in points]
    at = centre(axis[i], axis[i + 1])
    quadratic = sum(y[a] * math.prod((at - x[b]) / (x[a] - x[b]) for b in range(3) if b != a) for a in range(3))
    linear = values[i] + (values[i + 1] - values[i]) * (at - axis[i]) / (axis[i + 1] - axis[i])
    return abs(quadratic - linear)


def axis_estimates(slews, loads, table, cell: tuple) -> tuple:
    """Estimated error from each axis at one cell centre, from the curvature of the grid itself."""
    table = np.asarray(table, dtype=float)
    i, j = cell
    along_slew = max(_linear_error(slews, table[:, column], i) for column in (j, j + 1))
    along_load = max(_linear_error(loads, table[row, :], j) for row in (i, i + 1))
    return along_slew, along_load


@dataclass
class Plan:
    slew_splits: list
    load_splits: list
    misses: list           # centres over their allowance
    exhausted: list        # misses that no axis can take

    @property
    def done(self) -> bool:
        return not self.misses


def plan(slews, loads, checked: list, max_points: int = MAX_POINTS) -> Plan:
    """Intervals to split, given (name, table, centre table) of the tables that share one index."""
    misses = []
    for name, table, centre_table in checked:
        for miss in centre_errors(name, slews, loads, table, centre_table):
            if miss.excess > 1:
                misses.append((miss, axis_estimates(slews, loads, table, miss.cell)))
    room = [max_points - len(slews), max_points - len(loads)]
    wanted = {SLEW: {}, LOAD: {}}
    exhausted = []
    for miss, estimates in sorted(misses, key=lambda item: -item[0].excess):
        order = (SLEW, LOAD) if estimates[SLEW] >= estimates[LOAD] else (LOAD, SLEW)
        open_axes = [axis for axis in order if room[axis] > 0]
        if not open_axes:
            exhausted.append(miss)
            continue

        # A miss whose axis is taken up this round waits for the next one
        axis = open_axes[0]
        interval = miss.cell[axis]
        if interval in wanted[axis] or len(wanted[axis]) < room[axis]:
            wanted[axis].setdefault(interval, miss.excess)
    return Plan(sorted(wanted[SLEW]), sorted(wanted[LOAD]), [miss for miss, _ in misses], exhausted)
