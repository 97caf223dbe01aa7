# ---------------------------------------------------------------------------
# test_refine.py  index points where interpolation misses
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from rockbottom.liberty import refine
from rockbottom.liberty.refine import RefineError

SLEWS = [1e-6 * 2.33 ** k for k in range(7)]
LOADS = [0.5e-15 * 2.6 ** k for k in range(7)]


def tables(function, slews=SLEWS, loads=LOADS):
    grid = np.array([[function(slew, load) for load in loads] for slew in slews])
    centres = np.array([[function(slew, load) for load in refine.centres(loads)] for slew in refine.centres(slews)])
    return grid, centres


def bend_along_slew(slew, load):
    """A transition that turns from flat to rising near 20 us, straight in load."""
    return 10e-6 * math.sqrt(1 + (slew / 20e-6) ** 4) + 0.1 * load / 1e-15 * 1e-6


def bend_along_load(slew, load):
    return bend_along_slew(load / 1e-15 * 1e-6, slew * 1e9 * 1e-15)


# ---------------------------------------------------------------------------
# Centres and splits
# ---------------------------------------------------------------------------

def test_centre_is_the_geometric_mean():
    assert refine.centre(1.0, 4.0) == 2.0
    assert refine.centres([1.0, 4.0, 16.0]) == [2.0, 8.0]


def test_split_inserts_the_centres():
    assert refine.split([1.0, 4.0, 16.0, 64.0], [2, 0]) == [1.0, 2.0, 4.0, 16.0, 32.0, 64.0]
    assert refine.split([1.0, 4.0], []) == [1.0, 4.0]


@pytest.mark.parametrize("interval", [-1, 3])
def test_split_outside_the_axis(interval):
    with pytest.raises(RefineError):
        refine.split([1.0, 4.0, 16.0, 64.0], [interval])


# ---------------------------------------------------------------------------
# Centre errors and the allowance
# ---------------------------------------------------------------------------

def test_centre_error_by_hand():
    slews, loads = [1.0, 4.0], [1.0, 9.0]
    grid = np.array([[1.0, 2.0], [3.0, 5.0]])
    # centre (2, 3): u = 1/3, v = 1/4
    bilinear = (2 / 3) * (3 / 4) * 1 + (1 / 3) * (3 / 4) * 3 + (2 / 3) * (1 / 4) * 2 + (1 / 3) * (1 / 4) * 5
    (miss,) = refine.centre_errors("cell", slews, loads, grid, np.array([[2.0]]))
    assert miss.at == (2.0, 3.0)
    assert miss.interpolated == pytest.approx(bilinear, rel=1e-12, abs=0)
    assert miss.error_pct == pytest.approx((bilinear - 2.0) / 2.0 * 100, rel=1e-12, abs=0)


@pytest.mark.parametrize("scale, missed", [(1.001, True), (0.999, False)])
def test_relative_allowance_just_past_and_inside(scale, missed):
    direct = 100e-12
    miss = refine.Miss("cell", (0, 0), (1.0, 1.0), direct, direct * (1 + refine.SPLIT_LIMIT * scale))
    assert (miss.excess > 1) is missed


@pytest.mark.parametrize("scale, missed", [(1.001, True), (0.999, False)])
def test_floor_just_past_and_inside(scale, missed):
    direct = 10e-12
    miss = refine.Miss("cell", (0, 0), (1.0, 1.0), direct, direct - refine.SPLIT_FLOOR_S * scale)
    assert (miss.excess > 1) is missed


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_in_both_orders(order):
    misses = [refine.Miss("cell", (0, 0), (1.0, 1.0), 1e-9, 1.03e-9),
              refine.Miss("transition", (1, 0), (2.0, 1.0), 1e-9, 0.96e-9)]
    assert refine.worst([misses[index] for index in order]).table == "transition"


def test_worst_of_nothing():
    assert refine.worst([]) is None


@pytest.mark.parametrize("grid, centres", [
    (np.ones((2, 2)), np.ones((1, 1))),
    (np.ones((3, 3)), np.ones((1, 2))),
    (np.ones((3, 3)), np.array([[1.0, np.nan], [1.0, 1.0]])),
])
def test_garbled_tables(grid, centres):
    with pytest.raises(RefineError):
        refine.centre_errors("cell", [1.0, 2.0, 4.0], [1.0, 2.0, 4.0], grid, centres)


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

def test_straight_table_needs_no_point():
    found = refine.plan(SLEWS, LOADS, [("cell", *tables(lambda slew, load: 2 * slew + 3e6 * load + 1e-9))])
    assert found.done
    assert (found.slew_splits, found.load_splits) == ([], [])


def test_bend_along_transition_splits_transitions():
    found = refine.plan(SLEWS, LOADS, [("transition", *tables(bend_along_slew))])
    assert found.slew_splits
    assert found.load_splits == []
    assert not found.exhausted


def test_bend_along_load_splits_loads():
    found = refine.plan(SLEWS, LOADS, [("transition", *tables(bend_along_load))])
    assert found.load_splits
    assert found.slew_splits == []


def kink_along_slew(slew, load):
    return 1e-9 * (1 + 10 * max(slew / 22e-6 - 1, 0.0)) + 1e-3 * load


def _filled(axis, count):
    """The axis split at its geometric means, widest interval first, until it holds count points."""
    axis = list(axis)
    while len(axis) < count:
        widest = max(range(len(axis) - 1), key=lambda i: axis[i + 1] / axis[i])
        axis = refine.split(axis, [widest])
    return axis


def test_full_axis_sends_the_split_to_the_other():
    slews = _filled(SLEWS, refine.MAX_POINTS)
    assert len(slews) == refine.MAX_POINTS
    found = refine.plan(slews, LOADS, [("transition", *tables(kink_along_slew, slews))])
    assert found.misses
    assert found.slew_splits == []
    assert found.load_splits
    assert not found.exhausted


def test_both_axes_full_is_exhausted():
    slews = [1e-6 * 1.5 ** k for k in range(refine.MAX_POINTS)]
    loads = [1e-15 * 1.5 ** k for k in range(refine.MAX_POINTS)]
    kinked = lambda slew, load: 1e-9 * max(slew / 1e-6, load / 1e-15)
    found = refine.plan(slews, loads, [("transition", *tables(kinked, slews, loads))])
    assert found.misses
    assert len(found.exhausted) == len(found.misses)
    assert (found.slew_splits, found.load_splits) == ([], [])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_last_point_goes_to_the_larger_miss(order):
    slews = _filled(SLEWS, refine.MAX_POINTS - 1)
    assert len(slews) == refine.MAX_POINTS - 1
    # A slight bend along the transition axis, and one centre off in each table
    shape = lambda slew, load: slew * 1e3 + load * 1e6 + (slew * 1e3) ** 2 * 1e-3
    grid = np.array([[shape(slew, load) for load in LOADS] for slew in slews])
    centres = np.array([[shape(slew, load) for load in refine.centres(LOADS)] for slew in refine.centres(slews)])
    small, large = centres.copy(), centres.copy()
    small[2, 1] *= 1.04
    large[8, 4] *= 1.10
    checked = [("cell", grid, small), ("transition", grid, large)]
    found = refine.plan(slews, LOADS, [checked[index] for index in order])
    assert refine.worst(found.misses).cell == (8, 4)
    assert len(found.misses) == 2
    assert (found.slew_splits, found.load_splits) == ([8], [])
    assert not found.exhausted
