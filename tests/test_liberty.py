# ---------------------------------------------------------------------------
# test_liberty.py  arcs, side states, corners and library names
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from rockbottom import config
from rockbottom.cells import netlists
from rockbottom.liberty import characterise, refine
from rockbottom.measure import FALL, RISE


# ---------------------------------------------------------------------------
# Arcs and senses
# ---------------------------------------------------------------------------

def test_inv_arcs():
    found = characterise.arcs(netlists.cell("inv_1"))
    assert [(arc.pin, arc.in_direction, arc.out_direction) for arc in found] == [("A", RISE, FALL), ("A", FALL, RISE)]
    assert characterise.timing_sense(netlists.cell("inv_1"), "A") == "negative_unate"


def test_nand2_arcs_hold_the_sensitising_side_state():
    found = characterise.arcs(netlists.cell("nand2_1"))
    assert {(arc.pin, arc.side) for arc in found} == {("A", (("B", 1),)), ("B", (("A", 1),))}
    assert len(found) == 4
    for arc in found:
        assert arc.out_direction == -arc.in_direction


def test_non_unate_sense():
    xor = netlists.Cell("xor2_1", ("A", "B"), "X", "A ^ B")
    assert characterise.timing_sense(xor, "A") == "non_unate"
    assert len(characterise.arcs(xor)) == 8


# ---------------------------------------------------------------------------
# Slowest side state
# ---------------------------------------------------------------------------

SLEWS = [1e-9 * 2 ** k for k in range(7)]
LOADS = list(characterise.LOAD_INDEX_F)


def _result(pin, side, delay, transition, charge, slews=SLEWS):
    arc = characterise.Arc(pin, RISE, side, RISE)
    shape = (len(slews), len(LOADS))
    return characterise.ArcResult(arc, list(slews), LOADS, np.full(shape, delay), np.full(shape, transition), charge)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_side_state_in_both_orders(order):
    xor = netlists.Cell("xor2_1", ("A", "B"), "X", "A ^ B")
    results = [_result("A", (("B", 0),), 2e-6, 1e-6, 3e-16), _result("A", (("B", 1),), 1e-6, 4e-6, 5e-16)]
    data = characterise.CellData(characterise.Variant("xor2_1", 0.15, "rb_hd__xor2_1_ln150"),
                            [results[index] for index in order], {})
    original = netlists.CELLS.get("xor2_1")
    netlists.CELLS["xor2_1"] = xor
    try:
        reduced = characterise.reduce_cell(data)
    finally:
        if original is None:
            del netlists.CELLS["xor2_1"]
    group = reduced["timing"]["A"]
    assert np.all(group["cell_rise"] == 2e-6)
    assert np.all(group["transition_rise"] == 4e-6)
    assert reduced["capacitance"]["A"]["rise"] == 5e-16


# ---------------------------------------------------------------------------
# Corners and library names
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("vdd, temp, name", [(0.4, 25, "tt_025C_0v40"), (1.8, 25, "tt_025C_1v80"),
                                             (0.3, 25, "tt_025C_0v30"), (0.404, 25, "tt_025C_0v404"),
                                             (0.5, -40, "tt_n40C_0v50"), (0.45, 125, "tt_125C_0v45")])
def test_corner_names(vdd, temp, name):
    assert characterise.Corner(vdd, temp).name == name
    assert config.parse_corner(name) == ("tt", temp, pytest.approx(vdd, abs=1e-12))


def test_library_specs():
    run = config.check({"liberty": {"signoff": "subvt_ci", "cells": ["inv_1", "buf_1", "nand2_1"], "lengths_um": [0.15, 0.18],
                                    "supplies_v": [0.4], "temperature_c": 25,
                                    "reference": {"signoff": "hd_reference", "corner": "tt_025C_1v80", "vdd_v": 1.8,
                                                  "length_um": 0.15}}})
    specs = characterise.library_specs(run)
    assert [spec.name for spec in specs] == ["rb_hd_ln150__tt_025C_0v40", "rb_hd_ln180__tt_025C_0v40",
                                             "rb_hd_ref__tt_025C_1v80"]
    assert [spec.signoff for spec in specs] == ["subvt_ci", "subvt_ci", "hd_reference"]
    assert [variant.subckt for variant in specs[1].variants] == ["rb_hd__inv_1_ln180", "rb_hd__buf_1_ln180",
                                                                 "rb_hd__nand2_1_ln180"]
    assert [variant.subckt for variant in specs[2].variants] == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1",
                                                                 "sky130_fd_sc_hd__nand2_1"]


# ---------------------------------------------------------------------------
# Transition index
# ---------------------------------------------------------------------------

def test_transition_index_spans_the_fan_out_range():
    calibration = characterise.Calibration(2e-6, 3e-6, {"rise": 4e-6, "fall": 1e-6}, {"rise": 3e-6, "fall": 3.5e-6})
    index = characterise.transition_index(calibration)
    low, high = characterise.SLEW_SPAN
    assert len(index) == characterise.TABLE_SIZE
    assert index[0] == pytest.approx(2e-6 * low, rel=1e-12, abs=0)
    assert index[-1] == pytest.approx(2e-6 * high, rel=1e-12, abs=0)
    ratios = np.array(index[1:]) / np.array(index[:-1])
    np.testing.assert_allclose(ratios, ratios[0], rtol=1e-12)


def test_when_strings():
    assert characterise.when_string({"A": 0, "B": 1}) == "!A&B"
    assert characterise.when_string({"A": 1}) == "A"


# ---------------------------------------------------------------------------
# Index of each output edge
# ---------------------------------------------------------------------------

def _inverter_data(rise_slews, fall_slews):
    variant = characterise.Variant("inv_1", 0.15, "rb_hd__inv_1_ln150")
    rise = characterise.Arc("A", FALL, (), RISE)
    fall = characterise.Arc("A", RISE, (), FALL)
    results = []
    for arc, slews in ((rise, rise_slews), (fall, fall_slews)):
        grid = np.array([[slew + load * 1e6 for load in LOADS] for slew in slews])
        results.append(characterise.ArcResult(arc, list(slews), LOADS, grid, 2 * grid, 1e-15))
    return characterise.CellData(variant, results, {"!A": 1e-15, "A": 2e-15})


def test_side_states_of_one_edge_must_share_an_index():
    xor = netlists.Cell("xor2_1", ("A", "B"), "X", "A ^ B")
    data = characterise.CellData(characterise.Variant("xor2_1", 0.15, "rb_hd__xor2_1_ln150"),
                            [_result("A", (("B", 0),), 1e-6, 1e-6, 1e-15),
                             _result("A", (("B", 1),), 1e-6, 1e-6, 1e-15, SLEWS[:3] + SLEWS[4:])], {})
    original = netlists.CELLS.get("xor2_1")
    netlists.CELLS["xor2_1"] = xor
    try:
        with pytest.raises(characterise.LibertyError, match="other indexes"):
            characterise.reduce_cell(data)
    finally:
        if original is None:
            del netlists.CELLS["xor2_1"]


def test_each_edge_writes_its_own_index(tmp_path):
    from rockbottom import kit, libparse
    from rockbottom.liberty import deliver
    rise_slews = sorted(SLEWS + [3e-9])
    data = _inverter_data(rise_slews, SLEWS)
    header = kit.read_liberty_header(kit.kit_liberty())
    calibration = characterise.Calibration(2e-9, 1e-9, {"rise": 2e-9, "fall": 2e-9}, {"rise": 1e-9, "fall": 1e-9})
    library = characterise.LibraryData(characterise.LibrarySpec("rb_hd_ln150__tt_025C_0v40", characterise.Corner(0.4), [data.variant]),
                                  calibration, SLEWS, LOADS, [data])
    text = characterise.liberty_text(library, header)
    top = libparse.parse(text)
    timing = top.child("cell", "rb_hd__inv_1_ln150").child("pin", "Y").children("timing")[0]
    tables = {table.kind: table for table in timing.groups}
    for kind, slews in (("cell_rise", rise_slews), ("rise_transition", rise_slews), ("cell_fall", SLEWS),
                        ("fall_transition", SLEWS)):
        index = libparse.floats(tables[kind].complex["index_1"][0][0])
        np.testing.assert_allclose(index, np.array(slews) / 1e-9, rtol=1e-5)
        assert len(tables[kind].complex["values"][0]) == len(slews)
    template = libparse.floats(top.child("lu_table_template", "delay_7x7").complex["index_1"][0][0])
    np.testing.assert_allclose(template, np.array(SLEWS) / 1e-9, rtol=1e-5)
    assert tables["cell_rise"].name == "delay_8x7" and tables["cell_fall"].name == "delay_7x7"
    assert len(libparse.floats(top.child("lu_table_template", "delay_8x7").complex["index_1"][0][0])) == 8

    # ABC, which Yosys maps with, refuses a table whose index length differs from its template's
    path = tmp_path / "refined.lib"
    path.write_text(text)
    deliver.check_abc_reads(path)


# ---------------------------------------------------------------------------
# Refinement loop on a stand-in simulator
# ---------------------------------------------------------------------------

def _group(function):
    arc = characterise.Arc("A", RISE, (), FALL)
    group = characterise.TableGroup(characterise.Variant("inv_1", 0.15, "rb_hd__inv_1_ln150"), "A", FALL, [arc],
                               list(SLEWS), list(LOADS))
    group.values[arc] = {}
    return group, arc


def _stand_in(function, rounds):
    def simulate(spec, requests, settings, workers, label):
        rounds.append(sum(len(points) for _, _, points, _ in requests))
        for group, arc, points, _ in requests:
            for point in points:
                group.values[arc][point] = (function(*point), function(*point))
    return simulate


def _spec():
    return characterise.LibrarySpec("rb_hd_ln150__tt_025C_0v40", characterise.Corner(0.4), [])


def test_straight_table_stays_seven_by_seven(monkeypatch):
    rounds = []
    function = lambda slew, load: 1e-9 + 2 * slew + 1e3 * load
    monkeypatch.setattr(characterise, "_simulate", _stand_in(function, rounds))
    group, arc = _group(function)
    characterise._simulate(_spec(), [(group, arc, group.missing(arc), None)], {}, 1, "tables")
    characterise.refine_groups(_spec(), [group], {}, 1)

    assert rounds == [49 + 36]
    assert (len(group.slews), len(group.loads)) == (7, 7)
    assert group.done and group.missed is None


def test_bend_gains_points_until_met(monkeypatch):
    rounds = []
    function = lambda slew, load: 1e-6 * (1 + (slew / 20e-9) ** 8) ** 0.125 + 1e3 * load
    monkeypatch.setattr(characterise, "_simulate", _stand_in(function, rounds))
    group, arc = _group(function)
    characterise._simulate(_spec(), [(group, arc, group.missing(arc), None)], {}, 1, "tables")
    characterise.refine_groups(_spec(), [group], {}, 1)

    assert group.done and group.missed is None
    assert 7 < len(group.slews) <= refine.MAX_POINTS and len(group.loads) == 7
    assert group.rounds[0]["worst"].excess > 1 >= group.rounds[-1]["worst"].excess
    assert len(rounds) == len(group.rounds)
    # A centre that a split turns into a grid point is not simulated again
    assert set(group.values[arc]) >= {(slew, load) for slew in group.slews for load in group.loads}


def test_kink_that_the_point_cap_cannot_meet_is_a_miss(monkeypatch):
    rounds = []
    function = lambda slew, load: 1e-9 * max(slew / 1e-9, load / 1e-15, 1.0)
    monkeypatch.setattr(characterise, "_simulate", _stand_in(function, rounds))
    group, arc = _group(function)
    characterise._simulate(_spec(), [(group, arc, group.missing(arc), None)], {}, 1, "tables")
    characterise.refine_groups(_spec(), [group], {}, 1)

    assert group.done and group.missed is not None
    assert group.missed.excess > 1
    assert len(group.slews) <= refine.MAX_POINTS and len(group.loads) <= refine.MAX_POINTS
    assert refine.MAX_POINTS in (len(group.slews), len(group.loads))


def test_large_requests_are_cut_into_pieces():
    group, arc = _group(None)
    points = [(float(k), 1.0) for k in range(2 * characterise.MAX_COPIES + 3)]
    pieces = characterise._pieces([(group, arc, points, characterise.MAX_COPIES + 5), (group, arc, points[:4], None)])
    assert [len(piece[2]) for piece in pieces] == [characterise.MAX_COPIES, characterise.MAX_COPIES, 3, 4]
    assert [piece[3] for piece in pieces] == [None, 5, None, None]
    assert sum((piece[2] for piece in pieces[:3]), []) == points
