# ---------------------------------------------------------------------------
# test_grid_study.py  midpoint interpolation study on hand tables
# ---------------------------------------------------------------------------

import numpy as np
import pytest

import grid_study
from grid_study import StudyError, interval_errors, midpoints, study_grid
from rockbottom.devices import tables

FLAVOUR = tables.FLAVOURS["nfet_01v8"]
VGS = np.array([0.0, 0.1])
VDS = np.array([0.0, 0.005, 0.01, 0.015])


def table(lengths, vsb, value, flavour=FLAVOUR):
    """A table whose linear quantities follow value(L, VSB) at every bias."""
    shape = (len(flavour.widths), len(lengths), len(vsb), VDS.size, VGS.size)
    cgg = np.empty(shape)
    for l, length in enumerate(lengths):
        for v, bias in enumerate(vsb):
            cgg[:, l, v] = value(length, bias)
    stored = {quantity: np.ones(shape) for quantity in tables.QUANTITIES}
    stored["cgg"] = cgg
    junction = tables.Junction(flavour.name, VDS, np.zeros(VDS.size), np.zeros(VDS.size), np.zeros(VDS.size))
    return tables.Table(flavour, np.array(lengths), np.array(vsb), VDS, VGS, stored, junction,
                        {width: () for width in flavour.widths})


# ---------------------------------------------------------------------------
# Hand values
# ---------------------------------------------------------------------------

def test_midpoints():
    assert midpoints([0.15, 0.16, 0.18]) == (0.155, 0.17)


def test_straight_line_has_no_error():
    base = table([0.15, 0.2, 0.3], [0.0, 0.1], lambda length, bias: 1e-15 * (1 + length))
    middle = table([0.175, 0.25], [0.0, 0.1], lambda length, bias: 1e-15 * (1 + length))
    found = interval_errors(base, middle, "cgg", "L")
    assert [(item.low, item.high) for item in found] == [(0.15, 0.2), (0.2, 0.3)]
    assert all(item.error_pct < 1e-9 for item in found)


def test_parabola_error_in_each_interval():
    # 1 + 100 L^2 at the midpoint of [a, b] is off by 100 (b - a)^2 / 4 on the chord
    curve = lambda length, bias: 1e-15 * (1 + 100 * length ** 2)
    base = table([0.15, 0.2, 0.3], [0.0, 0.1], curve)
    middle = table([0.175, 0.25], [0.0, 0.1], curve)
    found = interval_errors(base, middle, "cgg", "L")
    for item, (low, high) in zip(found, [(0.15, 0.2), (0.2, 0.3)]):
        middle_value = 1 + 100 * ((low + high) / 2) ** 2
        assert item.error_pct == pytest.approx(100 * (high - low) ** 2 / 4 / middle_value * 100, rel=1e-9)
    assert found[1].error_pct > found[0].error_pct


def test_worst_width_is_taken_in_either_order():
    for first, second in ((1.0, 2.0), (2.0, 1.0)):
        base = table([0.15, 0.2], [0.0, 0.1], lambda length, bias: 1e-15)
        middle = table([0.175], [0.0, 0.1], lambda length, bias: 1e-15)
        middle.stored["cgg"][0] *= first
        middle.stored["cgg"][2] *= second
        found = interval_errors(base, middle, "cgg", "L")
        assert found[0].error_pct == pytest.approx(50.0)
        expected = FLAVOUR.widths[2] if second > first else FLAVOUR.widths[0]
        assert found[0].where.startswith(f"W {expected:g} ")


@pytest.mark.parametrize("axis", ("L", "VSB"))
def test_pmos_table_read_by_magnitudes(axis):
    pmos = tables.FLAVOURS["pfet_01v8_hvt"]
    curve = lambda length, bias: 1e-15 * (1 + 100 * length ** 2 + bias ** 2)
    base = table([0.15, 0.2], [0.0, 0.2, 0.4], curve, pmos)
    middle = table([0.175] if axis == "L" else [0.15, 0.2], [0.0, 0.1, 0.3], curve, pmos)
    found = interval_errors(base, middle, "cgg", axis)
    assert found and all(item.flavour == "pfet_01v8_hvt" and item.error_pct > 0 for item in found)


def test_vsb_axis_leaves_the_zero_session_out():
    curve = lambda length, bias: 1e-15 * (1 + bias ** 2)
    base = table([0.15, 0.2], [0.0, 0.2, 0.4], curve)
    middle = table([0.15, 0.2], [0.0, 0.1, 0.3], curve)
    found = interval_errors(base, middle, "cgg", "VSB")
    assert [(item.low, item.high) for item in found] == [(0.0, 0.2), (0.2, 0.4)]


# ---------------------------------------------------------------------------
# Refused input
# ---------------------------------------------------------------------------

def test_unknown_axis():
    base = table([0.15, 0.2], [0.0, 0.1], lambda length, bias: 1e-15)
    with pytest.raises(StudyError):
        interval_errors(base, base, "cgg", "VGS")
    with pytest.raises(StudyError):
        study_grid(FLAVOUR, "W")


def test_garbled_value_fails():
    base = table([0.15, 0.2], [0.0, 0.1], lambda length, bias: 1e-15)
    middle = table([0.175], [0.0, 0.1], lambda length, bias: 1e-15)
    middle.stored["cgg"][1, 0, 0, 2, 1] = np.nan
    with pytest.raises(StudyError):
        interval_errors(base, middle, "cgg", "L")


def test_midpoint_outside_the_base_grid_fails():
    base = table([0.15, 0.2], [0.0, 0.1], lambda length, bias: 1e-15)
    middle = table([0.25], [0.0, 0.1], lambda length, bias: 1e-15)
    with pytest.raises(Exception, match="outside"):
        interval_errors(base, middle, "cgg", "L")


def test_study_grids():
    assert study_grid(FLAVOUR, "L").lengths == midpoints(FLAVOUR.lengths)
    assert study_grid(FLAVOUR, "VSB").vsb == (0.0,) + midpoints(tables.VSB)
    for axis in ("L", "VSB"):
        assert np.array_equal(study_grid(FLAVOUR, axis).vds, tables.VDS)
    assert grid_study.main(["--axis", "L", "nokit"]) == 1
