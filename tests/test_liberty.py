# ---------------------------------------------------------------------------
# test_liberty.py  arcs, side states, corners and library names
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from rockbottom import cells, liberty
from rockbottom.measure import FALL, RISE


# ---------------------------------------------------------------------------
# Arcs and senses
# ---------------------------------------------------------------------------

def test_inv_arcs():
    found = liberty.arcs(cells.cell("inv_1"))
    assert [(arc.pin, arc.in_direction, arc.out_direction) for arc in found] == [("A", RISE, FALL), ("A", FALL, RISE)]
    assert liberty.timing_sense(cells.cell("inv_1"), "A") == "negative_unate"


def test_nand2_arcs_hold_the_sensitising_side_state():
    found = liberty.arcs(cells.cell("nand2_1"))
    assert {(arc.pin, arc.side) for arc in found} == {("A", (("B", 1),)), ("B", (("A", 1),))}
    assert len(found) == 4
    for arc in found:
        assert arc.out_direction == -arc.in_direction


def test_non_unate_sense():
    xor = cells.Cell("xor2_1", ("A", "B"), "X", "A ^ B")
    assert liberty.timing_sense(xor, "A") == "non_unate"
    assert len(liberty.arcs(xor)) == 8


# ---------------------------------------------------------------------------
# Slowest side state
# ---------------------------------------------------------------------------

def _result(pin, side, delay, transition, charge):
    arc = liberty.Arc(pin, RISE, side, RISE)
    return liberty.ArcResult(arc, np.full((7, 7), delay), np.full((7, 7), transition), charge)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_side_state_in_both_orders(order):
    xor = cells.Cell("xor2_1", ("A", "B"), "X", "A ^ B")
    results = [_result("A", (("B", 0),), 2e-6, 1e-6, 3e-16), _result("A", (("B", 1),), 1e-6, 4e-6, 5e-16)]
    data = liberty.CellData(liberty.Variant("xor2_1", 0.15, "rb_hd__xor2_1_ln150"),
                            [results[index] for index in order], {})
    original = cells.CELLS.get("xor2_1")
    cells.CELLS["xor2_1"] = xor
    try:
        reduced = liberty.reduce_cell(data)
    finally:
        if original is None:
            del cells.CELLS["xor2_1"]
    group = reduced["timing"]["A"]
    assert np.all(group["cell_rise"] == 2e-6)
    assert np.all(group["transition_rise"] == 4e-6)
    assert reduced["capacitance"]["A"]["rise"] == 5e-16


# ---------------------------------------------------------------------------
# Corners and library names
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("vdd, name", [(0.4, "tt_025C_0v40"), (1.8, "tt_025C_1v80"), (0.3, "tt_025C_0v30"),
                                       (0.5, "tt_025C_0v50")])
def test_corner_names(vdd, name):
    assert liberty.Corner(vdd).name == name


def test_library_specs():
    config = {"liberty": {"cells": ["inv_1", "nand2_1"], "lengths_um": [0.15, 0.18], "supplies_v": [0.4],
                          "temperature_c": 25,
                          "reference": {"corner": "tt_025C_1v80", "vdd_v": 1.8, "length_um": 0.15}}}
    specs = liberty.library_specs(config)
    assert [spec.name for spec in specs] == ["rb_hd_ln150__tt_025C_0v40", "rb_hd_ln180__tt_025C_0v40",
                                             "rb_hd_ref__tt_025C_1v80"]
    assert [variant.subckt for variant in specs[1].variants] == ["rb_hd__inv_1_ln180", "rb_hd__nand2_1_ln180"]
    assert [variant.subckt for variant in specs[2].variants] == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"]


@pytest.mark.parametrize("section", [
    None,
    {"cells": ["inv_1"], "lengths_um": [0.15], "supplies_v": [0.4]},
    {"cells": ["inv_1"], "lengths_um": ["short"], "supplies_v": [0.4], "temperature_c": 25},
    {"cells": ["nokit_1"], "lengths_um": [0.15], "supplies_v": [0.4], "temperature_c": 25},
])
def test_library_specs_refuse_garbled_configurations(section):
    config = {} if section is None else {"liberty": section}
    with pytest.raises((liberty.LibertyError, cells.CellError)):
        liberty.library_specs(config)


def test_reference_corner_must_match_its_supply():
    config = {"liberty": {"cells": ["inv_1"], "lengths_um": [0.15], "supplies_v": [0.4], "temperature_c": 25,
                          "reference": {"corner": "tt_025C_1v80", "vdd_v": 1.75, "length_um": 0.15}}}
    with pytest.raises(liberty.LibertyError):
        liberty.library_specs(config)


# ---------------------------------------------------------------------------
# Transition index
# ---------------------------------------------------------------------------

def test_transition_index_spans_the_fan_out_range():
    calibration = liberty.Calibration(2e-6, 3e-6, {"rise": 4e-6, "fall": 1e-6}, {"rise": 3e-6, "fall": 3.5e-6})
    index = liberty.transition_index(calibration)
    low, high = liberty.SLEW_SPAN
    assert len(index) == liberty.TABLE_SIZE
    assert index[0] == pytest.approx(2e-6 * low, rel=1e-12, abs=0)
    assert index[-1] == pytest.approx(2e-6 * high, rel=1e-12, abs=0)
    ratios = np.array(index[1:]) / np.array(index[:-1])
    np.testing.assert_allclose(ratios, ratios[0], rtol=1e-12)


def test_when_strings():
    assert liberty.when_string({"A": 0, "B": 1}) == "!A&B"
    assert liberty.when_string({"A": 1}) == "A"
