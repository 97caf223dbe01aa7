# ---------------------------------------------------------------------------
# test_edge_points.py  time points across table edges and lone re-runs
# ---------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import write_ascii_raw
from rockbottom import kit, ngspice, raw
from rockbottom.cells import netlists
from rockbottom.liberty import characterise
from rockbottom.measure import EDGE_POINTS, FALL, RISE, MeasureError

VDD = 0.4
CASES = Path(__file__).parent / "cases"


def _settings(header, tmax, start=1e-9):
    # 1e6 s/F gives the ideal inverter about 10 ns of stop time past its ramp
    return {"limits": characterise.thresholds(header), "tmax": tmax, "start": start,
            "per_load": {"rise": 1e6, "fall": 1e6}}


def _dummy_group(spec, points):
    variant = spec.variants[0]
    arc = characterise.Arc("A", RISE, (), FALL)
    group = characterise.TableGroup(variant, "A", FALL, [arc], sorted({point[0] for point in points}),
                                    sorted({point[1] for point in points}))
    return group, arc


# ---------------------------------------------------------------------------
# Which copies run again
# ---------------------------------------------------------------------------

def test_copy_just_under_the_count_runs_again_and_one_at_it_is_kept(dummy, monkeypatch):
    spec, header = dummy
    points = [(1e-9, 1e-15), (2e-9, 1e-15)]
    group, arc = _dummy_group(spec, points)
    counts = {"1e-09": EDGE_POINTS - 1, "2e-09": EDGE_POINTS}
    monkeypatch.setattr(characterise.measure, "edge_points",
                        lambda *args, name="": counts[name.split(" point ")[1].split(" s,")[0]])
    chosen = []
    monkeypatch.setattr(characterise, "rerun", lambda spec, items, *args: chosen.extend(items))
    characterise._simulate(spec, [(group, arc, points, 0)], _settings(header, tmax=1e-10), 1, "tables")

    assert [item.point for item in chosen] == [(1e-9, 1e-15)]
    item = chosen[0]
    assert item.tmax == pytest.approx(1e-9 / EDGE_POINTS, rel=1e-6)
    assert item.charge and item.first_points == EDGE_POINTS - 1
    # The ideal output settles at 99% of the ramp, then runs as long again past the ramp's end
    ramp = 1e-9 / 0.6
    settled = 1e-9 + 0.99 * ramp
    assert item.tstop == pytest.approx(1e-9 + ramp + (settled - 1e-9), rel=1e-3)


# ---------------------------------------------------------------------------
# Lone re-runs on the ideal inverter
# ---------------------------------------------------------------------------

def test_short_copies_are_replaced_by_their_lone_runs(dummy):
    spec, header = dummy
    points = [(1e-9, 1e-15), (1e-9, 2e-15), (8e-9, 1e-15)]
    group, arc = _dummy_group(spec, points)
    settings = _settings(header, tmax=1e-10)
    characterise._simulate(spec, [(group, arc, points, 0)], settings, 1, "tables")

    # The 1 ns edges got about 10 points at 0.1 ns; the 8 ns edge about 80
    rerun = {(item["slew_s"], item["load_f"]): item for item in group.reruns}
    assert set(rerun) == {(1e-9, 1e-15), (1e-9, 2e-15)}
    for item in rerun.values():
        assert item["points_before"] < EDGE_POINTS <= item["points_after"]
    for slew, load in points:
        delay, transition = group.values[arc][(slew, load)]
        assert delay == pytest.approx(0.0, abs=1e-13)
        assert transition == pytest.approx(slew, rel=1e-6)
    assert group.pin_charge[arc] == pytest.approx(2e-15 * VDD, rel=1e-3)


def test_lone_runs_that_stay_short_are_an_error(dummy, monkeypatch):
    spec, header = dummy
    points = [(1e-9, 1e-15)]
    group, arc = _dummy_group(spec, points)
    monkeypatch.setattr(characterise.measure, "edge_points", lambda *args, **kwargs: EDGE_POINTS - 1)
    with pytest.raises(characterise.LibertyError, match=f"still short of {EDGE_POINTS} edge points"):
        characterise._simulate(spec, [(group, arc, points, None)], _settings(header, tmax=1e-10), 1, "tables")


def test_rerun_deck_switches_one_copy_per_run(dummy):
    spec, header = dummy
    group, arc = _dummy_group(spec, [(1e-9, 1e-15)])
    other = characterise.Arc("A", FALL, (), RISE)
    items = [characterise.ShortCopy(group, arc, (1e-9, 1e-15), False, 10, 2e-11, 5e-9),
             characterise.ShortCopy(group, other, (2e-9, 3e-15), False, 20, 4e-11, 9e-9)]
    job = characterise.rerun_job(spec, spec.variants[0], items, _settings(header, 1e-10), "test")

    assert job.outputs == ["rerun0.raw", "rerun1.raw"]
    stops = [characterise.final_time(5e-9, 2e-11, 1e-9 + 1e-9 / 0.6),
             characterise.final_time(9e-9, 4e-11, 1e-9 + 2e-9 / 0.6)]
    assert re.findall(r"^tran (\S+) (\S+) 0 (\S+)$", job.deck, re.M) == [
        ("2e-11", characterise._number(stops[0]), "2e-11"), ("4e-11", characterise._number(stops[1]), "4e-11")]
    assert re.findall(r"^x\d ", job.deck, re.M) == ["x0 ", "x1 "]
    assert re.findall(r"^alter cl(\d) = (\S+)$", job.deck, re.M) == [("0", "1e-15"), ("1", "3e-15")]
    # In each run the copy that is not measured holds its input still
    first = job.deck.split("tran ")[0]
    assert "alter @vin1[pwl] = [ 0 0.4 1e-09 0.4 2e-09 0.4 ]" in first


# ---------------------------------------------------------------------------
# Steps chosen ahead
# ---------------------------------------------------------------------------

STEP_SETTINGS = {"limits": {"slew_lower": {"rise": 0.2, "fall": 0.2}, "slew_upper": {"rise": 0.8, "fall": 0.8},
                            "derate": 1.0},
                 "start": 1e-9, "tmax": 1e-9, "per_load": {"rise": 1e6, "fall": 1e6}}
EDGE_FOR_BASE = STEP_SETTINGS["tmax"] * characterise.STEP_MARGIN * (EDGE_POINTS + 1)


def _measured_group(spec, measured: dict):
    group, arc = _dummy_group(spec, list(measured))
    group.values[arc] = {point: (0.0, transition) for point, transition in measured.items()}
    return group, arc


def test_short_expected_edge_gets_a_smaller_step(dummy):
    spec, _ = dummy
    group, arc = _measured_group(spec, {(1e-6, 1e-14): 40e-9})

    # 40 ns at the 1 ns base step would hold fewer than 50 points
    step = characterise.step_ahead(group, arc, (2e-6, 2e-14), STEP_SETTINGS)
    assert step < STEP_SETTINGS["tmax"]
    assert step == pytest.approx(40e-9 / (characterise.STEP_MARGIN * (EDGE_POINTS + 1)), rel=1e-12)
    assert 40e-9 / step >= EDGE_POINTS


@pytest.mark.parametrize("scale, smaller", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_step_just_either_side_of_the_base_step(dummy, scale, smaller):
    spec, _ = dummy
    group, arc = _measured_group(spec, {(1e-6, 1e-14): EDGE_FOR_BASE * scale})
    step = characterise.step_ahead(group, arc, (1e-6, 1e-14), STEP_SETTINGS)
    assert (step < STEP_SETTINGS["tmax"]) == smaller
    assert step <= STEP_SETTINGS["tmax"]


def test_copy_before_any_measured_point_takes_the_base_step(dummy):
    spec, _ = dummy
    group, arc = _dummy_group(spec, [(1e-6, 1e-14)])
    assert characterise.expected_transition(group, arc, (1e-6, 1e-14)) is None
    assert characterise.step_ahead(group, arc, (1e-6, 1e-14), STEP_SETTINGS) == STEP_SETTINGS["tmax"]


def test_expected_edge_scales_down_with_each_smaller_axis(dummy):
    spec, _ = dummy
    group, arc = _measured_group(spec, {(2e-6, 2e-14): 40e-9})
    assert characterise.expected_transition(group, arc, (1e-6, 1e-14)) == pytest.approx(10e-9, rel=1e-12)
    assert characterise.expected_transition(group, arc, (4e-6, 1e-14)) == pytest.approx(20e-9, rel=1e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_expected_edge_is_the_greatest_bound_in_both_orders(dummy, order):
    spec, _ = dummy
    measured = [((1e-6, 1e-14), 30e-9), ((1e-6, 4e-14), 80e-9)]
    group, arc = _measured_group(spec, dict(measured[k] for k in order))
    # 30 ns from below, and 80 ns over a load four times larger, 20 ns
    assert characterise.expected_transition(group, arc, (1e-6, 1e-14)) == pytest.approx(30e-9, rel=1e-12)
    assert characterise.expected_transition(group, arc, (1e-6, 2e-14)) == pytest.approx(40e-9, rel=1e-12)


@pytest.mark.parametrize("transition", [math.nan, 0.0, -1e-9, math.inf])
def test_garbled_measured_edge_fails(dummy, transition):
    spec, _ = dummy
    group, arc = _measured_group(spec, {(1e-6, 1e-14): 40e-9, (2e-6, 1e-14): transition})
    with pytest.raises(characterise.LibertyError, match="cannot bound"):
        characterise.step_ahead(group, arc, (2e-6, 2e-14), STEP_SETTINGS)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_transient_takes_the_least_step_of_its_copies_in_both_orders(dummy, monkeypatch, order):
    spec, _ = dummy
    monkeypatch.setattr(characterise, "CUT_WORKERS", 1)
    group, arc = _measured_group(spec, {(1e-6, 1e-15): 5e-9, (1e-6, 1e-13): 5e-7})
    settings = {**STEP_SETTINGS, "per_load": {"rise": 0.0, "fall": 0.0}}
    points = [[(1e-6, 1e-15)], [(1e-6, 1e-13)]]
    pieces = characterise._pieces([(group, arc, points[k], None) for k in order], settings, VDD)

    # Equal stop times, so one transient holds both at the short edge's step
    assert len(pieces) == 1 and len(pieces[0].copies) == 2
    assert pieces[0].tmax == pytest.approx(5e-9 / (characterise.STEP_MARGIN * (EDGE_POINTS + 1)), rel=1e-12)


# ---------------------------------------------------------------------------
# Copies of several arcs in one transient
# ---------------------------------------------------------------------------

def test_copies_of_two_arcs_and_two_variants_share_one_transient(dummy):
    spec, header = dummy
    limits = characterise.thresholds(header)
    variants = [spec.variants[0], characterise.Variant("dummy_1", 0.18, "rb_hd__dummy_1_ln180")]
    rising, falling = characterise.Arc("A", RISE, (), FALL), characterise.Arc("A", FALL, (), RISE)
    copies = [(variants[0], rising, (1e-9, 1e-15)), (variants[1], falling, (3e-9, 2e-15)),
              (variants[0], falling, (2e-9, 4e-15))]
    start = 1e-9
    job = characterise.copies_job(spec, copies, 20e-9, 1e-11, start, limits, "two-arcs", (0, 1))

    assert re.findall(r"^\.subckt (\S+)", job.deck, re.M) == [variant.subckt for variant in variants]
    assert re.findall(r"^x\d .* (\S+)$", job.deck, re.M) == [variants[0].subckt, variants[1].subckt,
                                                             variants[0].subckt]
    found = characterise.measure_copies(raw.read(ngspice.run(job).files["table.raw"])[0], spec,
                                        [(arc, point) for _, arc, point in copies], limits, start, job.name, (0, 1))
    for (_, arc, (slew, _)), item in zip(copies, found):
        assert item.delay == pytest.approx(0.0, abs=1e-13)
        assert item.transition == pytest.approx(slew, rel=1e-6)
        assert item.edge_points >= EDGE_POINTS
    assert [item.pin_charge for item in found[:2]] == [pytest.approx(2e-15 * VDD, rel=1e-3)] * 2
    assert found[2].pin_charge is None


def _two_arc_raw(path, charges=(1e-15, 3e-15), currents=("i(vin0)", "i(vin1)")):
    """A falling output 2 ns after a rising input, and a rising output 5 ns after a falling one."""
    time = np.linspace(0, 40e-9, 4001)
    ramp = 1e-9 / 0.6
    rising_in = np.interp(time, [0, 1e-9, 1e-9 + ramp], [0, 0, VDD])
    falling_in = VDD - rising_in
    vectors = {
        "v(out0)": np.interp(time, [0, 2e-9, 2e-9 + 2 * ramp], [VDD, VDD, 0]),
        "v(out1)": np.interp(time, [0, 5e-9, 5e-9 + 3 * ramp], [0, 0, VDD]),
    }
    in_ramp = (time >= 1e-9) & (time <= 1e-9 + ramp)
    # A rising input draws charge in through its source's negative branch current, a falling one gives it back
    vectors[currents[0]] = np.where(in_ramp, -charges[0] / ramp, 0.0)
    vectors[currents[1]] = np.where(in_ramp, charges[1] / ramp, 0.0)
    return write_ascii_raw(path, time, vectors), rising_in, falling_in


def test_each_copy_gets_its_own_edge_sense_and_pin_charge(dummy, tmp_path):
    spec, header = dummy
    limits = characterise.thresholds(header)
    path, _, _ = _two_arc_raw(tmp_path / "table.raw")
    copies = [(characterise.Arc("A", RISE, (), FALL), (1e-9, 1e-15)),
              (characterise.Arc("A", FALL, (), RISE), (1e-9, 1e-15))]
    found = characterise.measure_copies(raw.read(path)[0], spec, copies, limits, 1e-9, "two arcs", (0, 1))

    ramp = 1e-9 / 0.6
    assert found[0].delay == pytest.approx(2e-9 + ramp - (1e-9 + ramp / 2), rel=1e-3)
    assert found[1].delay == pytest.approx(5e-9 + 1.5 * ramp - (1e-9 + ramp / 2), rel=1e-3)
    assert found[0].transition == pytest.approx(2e-9, rel=1e-3)
    assert found[1].transition == pytest.approx(3e-9, rel=1e-3)
    assert found[0].pin_charge == pytest.approx(1e-15, rel=1e-2)
    assert found[1].pin_charge == pytest.approx(3e-15, rel=1e-2)


def test_missing_input_current_of_a_charge_copy_fails(dummy, tmp_path):
    spec, header = dummy
    path, _, _ = _two_arc_raw(tmp_path / "table.raw", currents=("i(vin0)", "i(vin7)"))
    copies = [(characterise.Arc("A", RISE, (), FALL), (1e-9, 1e-15)),
              (characterise.Arc("A", FALL, (), RISE), (1e-9, 1e-15))]
    with pytest.raises(KeyError):
        characterise.measure_copies(raw.read(path)[0], spec, copies, characterise.thresholds(header), 1e-9, "x", (0, 1))


@pytest.mark.parametrize("charges", [(2,), (-1,)])
def test_charge_copy_outside_the_transient_fails(dummy, tmp_path, charges):
    spec, header = dummy
    limits = characterise.thresholds(header)
    path, _, _ = _two_arc_raw(tmp_path / "table.raw")
    copies = [(characterise.Arc("A", RISE, (), FALL), (1e-9, 1e-15)),
              (characterise.Arc("A", FALL, (), RISE), (1e-9, 1e-15))]
    with pytest.raises(characterise.LibertyError, match="outside"):
        characterise.measure_copies(raw.read(path)[0], spec, copies, limits, 1e-9, "x", charges)
    with pytest.raises(characterise.LibertyError, match="outside"):
        characterise.copies_job(spec, [(spec.variants[0], arc, point) for arc, point in copies], 2e-8, 1e-11, 1e-9,
                                limits, "x", charges)


def test_transient_without_copies_or_run_fails(dummy):
    spec, header = dummy
    limits = characterise.thresholds(header)
    arc = characterise.Arc("A", RISE, (), FALL)
    with pytest.raises(characterise.LibertyError, match="at least one copy"):
        characterise.copies_job(spec, [], 2e-8, 1e-11, 1e-9, limits, "x")
    for tstop, tmax in ((1e-9, 1e-11), (2e-8, 0.0)):
        with pytest.raises(characterise.LibertyError, match="do not make a run"):
            characterise.copies_job(spec, [(spec.variants[0], arc, (1e-9, 1e-15))], tstop, tmax, 1e-9, limits, "x")


def test_print_step_stays_at_the_base_step(dummy):
    spec, header = dummy
    limits = characterise.thresholds(header)
    copies = [(spec.variants[0], characterise.Arc("A", RISE, (), FALL), (1e-9, 1e-15))]
    tran = lambda job: re.findall(r"^tran (\S+) \S+ 0 (\S+)$", job.deck, re.M)
    assert tran(characterise.copies_job(spec, copies, 2e-8, 1e-12, 1e-9, limits, "x", (), 1e-11)) == [("1e-11", "1e-12")]
    assert tran(characterise.copies_job(spec, copies, 2e-8, 1e-12, 1e-9, limits, "x")) == [("1e-12", "1e-12")]
    assert tran(characterise.copies_job(spec, copies, 2e-8, 1e-11, 1e-9, limits, "x", (), 1e-12)) == [("1e-11", "1e-11")]


# ---------------------------------------------------------------------------
# Copies that have not settled
# ---------------------------------------------------------------------------

def _piece(group, arc, points, tstop, tmax):
    return characterise.Piece([(group, arc, point) for point in points], (), [tstop] * len(points),
                              [tmax] * len(points))


def test_only_unsettled_copies_run_again_at_twice_the_stop_time(dummy, monkeypatch):
    spec, header = dummy
    points = [(1e-9, 1e-15), (20e-9, 1e-15)]
    group, arc = _dummy_group(spec, points)
    runs = []
    run_all = ngspice.run_all
    def recording(jobs, workers, label="ngspice", use_cache=True):
        runs.append([(len(re.findall(r"^x\d+ ", job.deck, re.M)),
                      float(re.search(r"^tran \S+ (\S+)", job.deck, re.M)[1])) for job in jobs])
        return run_all(jobs, workers, label, use_cache)
    monkeypatch.setattr(ngspice, "run_all", recording)
    monkeypatch.setattr(characterise, "rerun", lambda *args: None)

    # The 20 ns input ramp lasts 33 ns, past the first stop time of 20 ns
    characterise.run_pieces(spec, [_piece(group, arc, points, 20e-9, 1e-10)], _settings(header, 1e-10), 1, "tables")
    ramp_ends = [1e-9 + 1e-9 / 0.6, 1e-9 + 20e-9 / 0.6]
    assert runs == [[(2, pytest.approx(characterise.final_time(20e-9, 1e-10, ramp_ends[0]), rel=1e-6))],
                    [(1, pytest.approx(characterise.final_time(40e-9, 1e-10, ramp_ends[1]), rel=1e-6))]]
    assert set(group.values[arc]) == set(points) and group.simulated == 2
    assert group.values[arc][(20e-9, 1e-15)][1] == pytest.approx(20e-9, rel=1e-6)


def test_copy_that_never_settles_is_an_error(dummy):
    spec, header = dummy
    group, arc = _dummy_group(spec, [(1e-6, 1e-15)])
    with pytest.raises(characterise.LibertyError, match=f"within {characterise.STOP_TRIES} doublings"):
        characterise.run_pieces(spec, [_piece(group, arc, [(1e-6, 1e-15)], 2e-9, 1e-10)], _settings(header, 1e-10), 1,
                                "tables")


# ---------------------------------------------------------------------------
# A raw file without a full edge
# ---------------------------------------------------------------------------

def test_edge_without_a_20_percent_crossing_fails(tmp_path):
    # The output settles at the high rail, yet starts above 20% of the swing
    header = kit.read_liberty_header(kit.kit_liberty())
    limits = characterise.thresholds(header)
    spec = characterise.LibrarySpec("rb_hd_ln150__tt_025C_0v40", characterise.Corner(VDD), [])
    arc = characterise.Arc("A", FALL, (), RISE)
    time = np.linspace(0, 10e-9, 101)
    v_out = np.interp(time, [0, 2e-9, 4e-9], [0.25 * VDD, 0.25 * VDD, VDD])
    path = write_ascii_raw(tmp_path / "table.raw", time, {"v(out0)": v_out})
    with pytest.raises(MeasureError, match="never crosses"):
        characterise.measure_points(path, spec, arc, [(1e-9, 1e-15)], limits, 1e-9, "no 20% crossing")


def test_missing_output_vector_fails(tmp_path):
    header = kit.read_liberty_header(kit.kit_liberty())
    spec = characterise.LibrarySpec("rb_hd_ln150__tt_025C_0v40", characterise.Corner(VDD), [])
    arc = characterise.Arc("A", FALL, (), RISE)
    time = np.linspace(0, 10e-9, 11)
    path = write_ascii_raw(tmp_path / "table.raw", time, {"v(out1)": time})
    with pytest.raises(KeyError):
        characterise.measure_points(path, spec, arc, [(1e-9, 1e-15)], characterise.thresholds(header), 1e-9, "x")


# ---------------------------------------------------------------------------
# inv_1 at Ln 0.18 um and 0.40 V
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def inv_1_table(tmp_path_factory):
    """The calibration and settings that a 0.40 V table of inv_1 at Ln 0.18 um starts from."""
    build = tmp_path_factory.mktemp("build")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("ROCKBOTTOM_BUILD", str(build))
        header = kit.read_liberty_header(kit.kit_liberty())
        limits = characterise.thresholds(header)
        corner = characterise.Corner(VDD)
        variant = characterise.Variant("inv_1", 0.18, netlists.variant_name("inv_1", 0.18))
        spec = characterise.LibrarySpec("rb_hd_ln180__tt_025C_0v40", corner, [variant])
        calibration = characterise.calibrate(corner, spec.reference_lnmos, limits)
    settings = {"limits": limits, "tmax": calibration.delay / characterise.STEPS_PER_DELAY,
                "start": calibration.delay, "per_load": characterise.stop_per_load(calibration)}
    return build, header, spec, variant, calibration, settings


def test_copy_beside_companions_equals_the_copy_alone(inv_1_table, monkeypatch):
    """The copies of one transient share one solver, so their tolerances must keep them apart."""
    build, header, spec, variant, calibration, settings = inv_1_table
    monkeypatch.setenv("ROCKBOTTOM_BUILD", str(build))
    arc = characterise.Arc("A", RISE, (), FALL)
    low = calibration.slew * characterise.SLEW_LOW
    probe = (3 * low, characterise.LOAD_INDEX_F[4])
    companions = [(low * 3 ** k, load) for k in range(4) for load in characterise.LOAD_INDEX_F[:3]]
    tstop = characterise.stop_estimate(probe, arc, settings, VDD)

    sets = ([probe], [probe] + companions)
    jobs = [characterise.points_job(spec, variant, arc, points, tstop, settings["tmax"], settings["start"],
                                    settings["limits"], f"companions-{len(points)}") for points in sets]
    alone, beside = [characterise.measure_points(result.files["table.raw"], spec, arc, points, settings["limits"],
                                                 settings["start"], result.job.name)
                     for points, result in zip(sets, ngspice.run_all(jobs, 2, label="companions"))]
    assert beside.delay[0] == pytest.approx(alone.delay[0], rel=1e-4)
    assert beside.transition[0] == pytest.approx(alone.transition[0], rel=1e-4)


def test_fast_corner_of_inv_1_against_a_run_at_a_quarter_of_the_step(inv_1_table, monkeypatch):
    """inv_1 at Ln 0.18 um, A to Y fall, at the smallest input transition and load of the 0.40 V table."""
    build, header, spec, variant, calibration, settings = inv_1_table
    monkeypatch.setenv("ROCKBOTTOM_BUILD", str(build))

    # The table's own route: the shared step, then a lone re-run if the edge is short
    slew, load = calibration.slew * characterise.SLEW_LOW, characterise.LOAD_INDEX_F[0]
    arc = characterise.Arc("A", RISE, (), FALL)
    group = characterise.TableGroup(variant, "A", FALL, [arc], [slew], [load])
    characterise._simulate(spec, [(group, arc, [(slew, load)], None)], settings, 1, "tables")
    delay, transition = group.values[arc][(slew, load)]
    assert group.reruns, "the fast corner was expected to need a lone re-run at the shared step"
    step = group.reruns[-1]["tmax_s"]

    # One copy at a quarter of that step, measured by ngspice itself
    lower, upper = (header.number(f"slew_{name}_threshold_pct_fall") / 100 for name in ("lower", "upper"))
    ramp = slew * header.number("slew_derate_from_library") / (upper - lower)
    start = settings["start"]
    fine = step / 4
    ports = netlists.ports("inv_1")
    nodes = {"A": "a", "Y": "y", "VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    deck = "\n".join([
        "* inv_1 Ln 0.18 um fall at the fast corner, one copy at a quarter of the step",
        kit.model_lines(),
        ".temp 25",
        ".option gmin=1e-18 reltol=1e-4 method=gear",
        netlists.netlist("inv_1", 0.18, variant.subckt).strip(),
        f"vdd vdd 0 {VDD}",
        f"va a 0 pwl(0 0 {start:.9g} 0 {start + ramp:.9g} {VDD})",
        "x1 " + " ".join(nodes[port] for port in ports) + f" {variant.subckt}",
        f"cl y 0 {load:.9g}",
        ".control",
        f"tran {fine:.9g} {start + ramp + 40 * transition:.9g} 0 {fine:.9g}",
        f"meas tran delay trig v(a) val={VDD / 2} rise=1 targ v(y) val={VDD / 2} fall=1",
        f"meas tran edge trig v(y) val={upper * VDD:.9g} fall=1 targ v(y) val={lower * VDD:.9g} fall=1",
        "print delay edge > quarter.txt",
        ".endc",
        ".end",
    ])
    result = ngspice.run(ngspice.Job("quarter-step", deck, ["quarter.txt"]), use_cache=False)
    printed = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", result.files["quarter.txt"].read_text(), re.M))

    assert delay == pytest.approx(float(printed["delay"]), rel=0.005)
    assert transition == pytest.approx(float(printed["edge"]), rel=0.005)


# ---------------------------------------------------------------------------
# The expected edge on the committed sample
# ---------------------------------------------------------------------------

def test_expected_edge_of_every_committed_point_keeps_its_points():
    """The bound assumes transitions that grow with input and load no faster than either.

    That holds only roughly (inv_1's fall transition at the smallest load grows
    1.67 times for an input 1.64 times longer), so each committed point is bounded
    from every other point of its table, and the bound must stay within the step
    margin of the value, where the copy still gets its 50 points.
    """
    from rockbottom import libparse
    from rockbottom.liberty import offgrid
    path = Path(__file__).parents[1] / "libs" / "rb_hd_ln180__tt_025C_0v40.lib"
    pairs = offgrid.table_pairs(libparse.parse(path.read_text(), path), path)
    arc = characterise.Arc("A", RISE, (), FALL)
    worst = (0.0, "")
    for pair in pairs:
        points = {(slew, load): (0.0, float(pair.slew[i, j]))
                  for i, slew in enumerate(pair.slews) for j, load in enumerate(pair.loads)}
        for point, (_, transition) in points.items():
            variant = characterise.Variant("inv_1", 0.18, "x")
            group = characterise.TableGroup(variant, "A", FALL, [arc], [], [])
            group.values[arc] = {other: value for other, value in points.items() if other != point}
            ratio = characterise.expected_transition(group, arc, point) / transition
            worst = max(worst, (ratio, f"{pair.label} at {point[0]:.4g} s, {point[1]:.4g} F"))
    assert len(pairs) == 8
    assert worst[0] < characterise.STEP_MARGIN, worst
