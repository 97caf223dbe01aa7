# ---------------------------------------------------------------------------
# test_liberty.py  arcs, side states, corners and library names
# ---------------------------------------------------------------------------

import math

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
                                                  "length_um": 0.15}},
                       "fit": {"lengths_um": [0.18]}})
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

CALIBRATION = characterise.Calibration(2e-6, 3e-6, {"rise": 4e-6, "fall": 1e-6}, {"rise": 3e-6, "fall": 3.5e-6})


def test_transition_index_runs_from_the_inv_1_slews_to_the_top():
    index = characterise.transition_index(CALIBRATION, 900e-6)
    assert len(index) == characterise.TABLE_SIZE
    assert index[0] == pytest.approx(2e-6 * characterise.SLEW_LOW, rel=1e-12, abs=0)
    assert index[-1] == pytest.approx(900e-6, rel=1e-12, abs=0)
    ratios = np.array(index[1:]) / np.array(index[:-1])
    np.testing.assert_allclose(ratios, ratios[0], rtol=1e-12)


@pytest.mark.parametrize("top", [0.5e-6, 2e-6 * characterise.SLEW_LOW, math.nan])
def test_transition_index_top_at_or_below_its_bottom(top):
    with pytest.raises(characterise.LibertyError, match="not above its bottom"):
        characterise.transition_index(CALIBRATION, top)


# ---------------------------------------------------------------------------
# Index top from the drive runs
# ---------------------------------------------------------------------------

def _drive_spec(cells=("inv_1", "nand2_1")):
    variants = [characterise.Variant(cell, 0.18, netlists.variant_name(cell, 0.18)) for cell in cells]
    return characterise.LibrarySpec("rb_hd_ln180__tt_025C_0v40", characterise.Corner(0.4), variants)


def _drive_stand_in(output, calls):
    """Stands in for the drive transients: output(group label, arc label, input transition) per copy."""
    def simulate(spec, pieces, settings, workers, label):
        calls.append(label)
        copies = [copy for piece in pieces for copy in piece.copies]
        assert {group.variant for group, _, _ in copies} == set(spec.variants)
        for group, arc, point in copies:
            assert point[1] == characterise.LOAD_INDEX_F[-1]
            group.values.setdefault(arc, {})[point] = (1e-6, output(group.label, arc.label, point[0]))
    return simulate


DRIVE_SETTINGS = {"limits": {"slew_lower": {"rise": 0.2, "fall": 0.2}, "slew_upper": {"rise": 0.8, "fall": 0.8},
                             "derate": 1.0},
                  "start": 1e-6, "tmax": 1e-8, "per_load": {"rise": 1e10, "fall": 1e10}}


def test_index_top_settles_on_its_own_output(monkeypatch):
    calls = []
    output = lambda group, arc, slew: 400e-6 + 0.05 * slew
    monkeypatch.setattr(characterise, "run_pieces", _drive_stand_in(output, calls))
    top, runs, _ = characterise.index_top(_drive_spec(), CALIBRATION, DRIVE_SETTINGS, 1)

    assert runs[0].input == pytest.approx(CALIBRATION.slew * characterise.TOP_GUESS, rel=1e-12)
    assert top == pytest.approx(characterise.TOP_MARGIN * runs[-1].output, rel=1e-12)
    assert abs(top - runs[-1].input) <= characterise.TOP_TOLERANCE * runs[-1].input
    assert output("", "", top) <= top
    assert len(calls) == len(runs) >= 2


@pytest.mark.parametrize("largest", ["rb_hd__inv_1_ln180 A-Y/rise", "rb_hd__nand2_1_ln180 B-Y/rise"])
def test_index_top_takes_the_largest_output_of_any_cell(monkeypatch, largest):
    def output(group, arc, slew):
        return 300e-6 if group == largest else 200e-6

    monkeypatch.setattr(characterise, "run_pieces", _drive_stand_in(output, []))
    top, runs, _ = characterise.index_top(_drive_spec(), CALIBRATION, DRIVE_SETTINGS, 1)

    assert top == pytest.approx(characterise.TOP_MARGIN * 300e-6, rel=1e-12)
    assert runs[-1].where.startswith(largest)


def test_index_top_that_does_not_settle(monkeypatch):
    monkeypatch.setattr(characterise, "run_pieces", _drive_stand_in(lambda group, arc, slew: 2 * slew, []))
    with pytest.raises(characterise.LibertyError, match="did not settle"):
        characterise.index_top(_drive_spec(), CALIBRATION, DRIVE_SETTINGS, 1)


def test_index_top_drives_every_arc_at_the_load_top(monkeypatch):
    seen = []
    def output(group, arc, slew):
        seen.append((group, arc))
        return 100e-6
    monkeypatch.setattr(characterise, "run_pieces", _drive_stand_in(output, []))
    characterise.index_top(_drive_spec(), CALIBRATION, DRIVE_SETTINGS, 1)

    arcs = {(group.label, arc.label) for group in characterise.table_groups(_drive_spec(), [1e-6]) for arc in group.arcs}
    assert set(seen) == arcs and len(arcs) == 2 + 4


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


PIECE_SETTINGS = {"limits": {"slew_lower": {"rise": 0.2, "fall": 0.2}, "slew_upper": {"rise": 0.8, "fall": 0.8},
                              "derate": 1.0},
                  "start": 1e-6, "tmax": 1e-8, "per_load": {"rise": 1e10, "fall": 1e10}}


def test_large_requests_are_cut_into_pieces():
    group, arc = _group(None)
    other = characterise.Arc("A", FALL, (), RISE)
    points = [(1e-6, 1e-15 * (k + 1)) for k in range(2 * characterise.MAX_COPIES + 3)][::-1]
    charge = points[characterise.MAX_COPIES + 5]
    pieces = characterise._pieces([(group, arc, points, characterise.MAX_COPIES + 5),
                                   (group, other, points[:4], None)], PIECE_SETTINGS, 0.4)

    held = [[(copy_arc, point) for _, copy_arc, point in piece.copies] for piece in pieces]
    assert all(len(copies) <= characterise.MAX_COPIES for copies in held)
    assert sorted(copy for copies in held for copy in copies if copy[0] == arc) == sorted((arc, point) for point in points)
    assert sorted(copy for copies in held for copy in copies if copy[0] == other) == \
        sorted((other, point) for point in points[:4])
    holding = [(piece, copies) for piece, copies in zip(pieces, held) if piece.charges]
    assert len(holding) == 1 and len(holding[0][0].charges) == 1
    assert holding[0][1][holding[0][0].charges[0]] == (arc, charge)
    for piece in pieces:
        estimates = [characterise.stop_estimate(point, copy_arc, PIECE_SETTINGS, 0.4)
                     for _, copy_arc, point in piece.copies]
        assert estimates == sorted(estimates) and piece.tstop == max(estimates)
        assert piece.tmax == PIECE_SETTINGS["tmax"]


def test_cut_does_not_depend_on_the_workers(monkeypatch):
    group, arc = _group(None)
    points = [(1e-6 * (k + 1), 1e-15 * (k + 1)) for k in range(40)]
    spec = characterise.LibrarySpec("rb_hd_ln180__tt_025C_0v40", characterise.Corner(0.4), [])
    found = {}
    for workers in (1, 2, 8):
        monkeypatch.setattr(characterise, "run_pieces", lambda spec, pieces, settings, used, label: found.setdefault(
            used, [[point for _, _, point in piece.copies] for piece in pieces]))
        characterise._simulate(spec, [(group, arc, points, None)], PIECE_SETTINGS, workers, "tables")
    assert sorted(found) == [1, 2, 8]
    assert found[1] == found[2] == found[8] and len(found[1]) >= 2


def test_equal_stop_times_take_the_fewest_pieces():
    # A hundred steps a copy, so that a session's load outweighs the crowding of a full transient
    stops = [1e-3] * (2 * characterise.MAX_COPIES + 3)
    runs = characterise.partition(stops, [1e-5] * len(stops))
    sizes = [end - first for first, end in runs]
    assert len(runs) == 3 and max(sizes) <= characterise.MAX_COPIES and max(sizes) - min(sizes) <= 1
    assert [first for first, _ in runs[1:]] == [end for _, end in runs[:-1]] and runs[-1][1] == len(stops)


def test_crowded_transient_is_split():
    # A thousand steps a copy: two transients of 150 cost less than one of 300
    stops = [1e-5] * 300
    assert characterise.transient_cost(300, 1e-5, 1e-8) > 2 * characterise.transient_cost(150, 1e-5, 1e-8)
    assert len(characterise.partition(stops, [1e-8] * len(stops))) > 1


def test_one_slow_copy_gets_a_transient_of_its_own():
    stops = [1e-5] * 84 + [1e-3]
    assert characterise.partition(stops, [1e-8] * len(stops)) == [(0, 84), (84, 85)]


def test_copies_of_near_stop_times_share_one_transient():
    # Splitting would save fewer copy-steps than a second session's model load
    stops = [1e-5 * (1 + k / 100) for k in range(20)]
    assert characterise.partition(stops, [1e-8] * len(stops)) == [(0, 20)]


def test_partition_refuses_stop_times_out_of_order():
    with pytest.raises(characterise.LibertyError, match="ascending"):
        characterise.partition([2e-3, 1e-3], [1e-8, 1e-8])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_partition_prices_a_run_at_its_least_step_in_both_orders(order):
    # Two fine copies among coarse ones pay the fine step for every copy they share a run with
    steps = [[1e-8] * 40 + [1e-10] * 2, [1e-10] * 2 + [1e-8] * 40][order[0]]
    stops = [1e-4] * 42
    runs = characterise.partition(stops, steps)
    fine = [k for k, step in enumerate(steps) if step < 1e-8]
    assert [(first, end) for first, end in runs if first <= fine[0] < end] == [(min(fine), max(fine) + 1)]
    assert len(runs) == 2


@pytest.mark.parametrize("steps", [[1e-8, 0.0], [1e-8, -1e-8], [1e-8]])
def test_partition_refuses_steps_it_cannot_use(steps):
    with pytest.raises(characterise.LibertyError):
        characterise.partition([1e-3, 1e-3], steps)


def _piece(count, tstop=1e-3, tmax=1e-8):
    group, arc = _group(None)
    points = [(1e-6, 1e-15 * (k + 1)) for k in range(count)]
    return characterise.Piece([(group, arc, point) for point in points], (count - 1,), [tstop] * count,
                              [tmax] * count)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_piece_takes_its_least_step_in_both_orders(order):
    group, arc = _group(None)
    steps = [[1e-8, 3e-9][k] for k in order]
    piece = characterise.Piece([(group, arc, (1e-6, 1e-15)), (group, arc, (1e-6, 2e-15))], (), [1e-4, 1e-4], steps)
    assert piece.tmax == 3e-9
    assert piece.cost == characterise.transient_cost(2, 1e-4, 3e-9)
    assert piece.cost == pytest.approx(characterise.SESSION_STEPS + 2 * 1e-4 / 3e-9 * (1 + 2 / characterise.CROWDING))


def test_one_piece_is_halved_for_two_workers():
    piece = _piece(10)
    halves = characterise.balance([piece], 2)
    assert [len(item.copies) for item in halves] == [5, 5]
    assert [copy for item in halves for copy in item.copies] == piece.copies
    # The charge copy keeps its place in the half that holds it
    assert halves[1].charges == (4,) and halves[0].charges == ()
    assert characterise.balance([piece], 1) == [piece]


def test_pieces_that_keep_two_workers_busy_stay_whole():
    pieces = [_piece(10), _piece(10)]
    assert characterise.balance(pieces, 2) == pieces


@pytest.mark.parametrize("workers", [1, 2])
def test_balance_runs_the_costliest_piece_first(workers):
    # A thousand steps a copy, so that neither piece is worth halving
    small, large = _piece(2, 1e-5), _piece(40, 1e-5)
    pieces = characterise.balance([small, large], workers)
    costs = [piece.cost for piece in pieces]
    assert costs == sorted(costs, reverse=True)
    assert pieces == [large, small]


@pytest.mark.parametrize("costs, workers, span", [([3.0, 2.0, 2.0], 2, 4.0), ([2.0, 2.0, 3.0], 2, 4.0),
                                                  ([5.0, 1.0], 2, 5.0), ([1.0, 5.0], 1, 6.0)])
def test_makespan_takes_the_costliest_first(costs, workers, span):
    assert characterise.makespan(costs, workers) == span


# ---------------------------------------------------------------------------
# Stop times
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("rise, fall", [(3e10, 1e10), (1e10, 3e10)])
def test_stop_estimate_takes_its_own_output_edge(rise, fall):
    settings = {**PIECE_SETTINGS, "per_load": {"rise": rise, "fall": fall}}
    point = (1e-6, 10e-15)
    ramp = 1e-6 / 0.6
    falling = characterise.Arc("A", RISE, (), FALL)
    rising = characterise.Arc("A", FALL, (), RISE)
    share = (10e-15 + characterise.FO1_LOAD_F) * 2
    assert characterise.stop_estimate(point, falling, settings, 0.4) == pytest.approx(1e-6 + ramp + fall * share)
    assert characterise.stop_estimate(point, rising, settings, 0.4) == pytest.approx(1e-6 + ramp + rise * share)


def test_stop_per_load_of_each_edge():
    per_load = characterise.stop_per_load(CALIBRATION)
    assert per_load["rise"] == pytest.approx((3e-6 + 2 * 4e-6) / characterise.FO1_LOAD_F)
    assert per_load["fall"] == pytest.approx((3.5e-6 + 2 * 1e-6) / characterise.FO1_LOAD_F)


def test_stop_scale_follows_the_latest_settling_seen():
    group, arc = _group(None)
    point = (1e-6, 10e-15)
    estimate = characterise.stop_estimate(point, arc, PIECE_SETTINGS, 0.4)

    # An early settling leaves the scale at 1
    characterise.learn_stop(group, arc, point, 0.5 * estimate, PIECE_SETTINGS, 0.4)
    assert group.stop_scale[arc] == 1.0

    # A late one raises it, and an earlier one after it does not lower it again
    characterise.learn_stop(group, arc, point, 0.96 * estimate, PIECE_SETTINGS, 0.4)
    assert group.stop_scale[arc] == pytest.approx(characterise.STOP_MARGIN * 0.96)
    characterise.learn_stop(group, arc, point, 0.9 * estimate, PIECE_SETTINGS, 0.4)
    assert group.stop_scale[arc] == pytest.approx(characterise.STOP_MARGIN * 0.96)

    pieces = characterise._pieces([(group, arc, [point], None)], PIECE_SETTINGS, 0.4)
    assert pieces[0].tstop == pytest.approx(characterise.STOP_MARGIN * 0.96 * estimate)


def test_settled_points_bound_a_later_stop_from_above():
    group, arc = _group(None)
    start = PIECE_SETTINGS["start"]
    characterise.learn_stop(group, arc, (2e-6, 2e-14), start + 10e-6, PIECE_SETTINGS, 0.4)
    assert characterise.settle_bound(group, arc, (1e-6, 1e-14), start) == pytest.approx(start + 10e-6)
    assert characterise.settle_bound(group, arc, (4e-6, 1e-14), start) == pytest.approx(start + 20e-6)
    assert characterise.settle_bound(group, arc, (4e-6, 6e-14), start) == pytest.approx(start + 60e-6)

    # The stop time is STOP_MARGIN past the bound where that is earlier than the scaled estimate
    point = (1e-6, 1e-14)
    assert characterise.scaled_stop(group, arc, point, PIECE_SETTINGS, 0.4) == pytest.approx(
        min(characterise.stop_estimate(point, arc, PIECE_SETTINGS, 0.4) * group.stop_scale.get(arc, 1.0),
            characterise.STOP_MARGIN * (start + 10e-6)))
    assert characterise.scaled_stop(group, arc, point, PIECE_SETTINGS, 0.4) == pytest.approx(
        characterise.STOP_MARGIN * (start + 10e-6))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_settle_bound_is_the_least_in_both_orders(order):
    group, arc = _group(None)
    start = PIECE_SETTINGS["start"]
    seen = [((1e-6, 1e-14), start + 10e-6), ((1e-6, 4e-14), start + 30e-6)]
    for k in order:
        characterise.learn_stop(group, arc, seen[k][0], seen[k][1], PIECE_SETTINGS, 0.4)
    # From below, 10 us times a load twice as large; from above, 30 us as it is
    assert characterise.settle_bound(group, arc, (1e-6, 2e-14), start) == pytest.approx(start + 20e-6)
    assert characterise.settle_bound(group, arc, (1e-6, 3.5e-14), start) == pytest.approx(start + 30e-6)


def test_settle_bound_before_any_settling():
    group, arc = _group(None)
    assert characterise.settle_bound(group, arc, (1e-6, 1e-14), PIECE_SETTINGS["start"]) is None


@pytest.mark.parametrize("settled_at", [math.nan, 0.5e-6, 1e-6])
def test_garbled_settling_fails(settled_at):
    group, arc = _group(None)
    group.settled[arc] = {(1e-6, 1e-14): settled_at}
    with pytest.raises(characterise.LibertyError, match="not past the input edge"):
        characterise.settle_bound(group, arc, (1e-6, 1e-14), PIECE_SETTINGS["start"])


# ---------------------------------------------------------------------------
# Index written per output edge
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


def test_each_edge_writes_its_own_index(tmp_path):
    from rockbottom import kit, libparse
    from rockbottom.liberty import deliver
    rise_slews = sorted(SLEWS + [3e-9])
    data = _inverter_data(rise_slews, SLEWS)
    header = kit.read_liberty_header(kit.kit_liberty())
    calibration = characterise.Calibration(2e-9, 1e-9, {"rise": 2e-9, "fall": 2e-9}, {"rise": 1e-9, "fall": 1e-9})
    spec = characterise.LibrarySpec("rb_hd_ln150__tt_025C_0v40", characterise.Corner(0.4), [data.variant])
    text = characterise.liberty_text(characterise.LibraryData(spec, calibration, SLEWS, LOADS, [data]), header)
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
