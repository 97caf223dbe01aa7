# ---------------------------------------------------------------------------
# test_edge_points.py  time points across table edges and lone re-runs
# ---------------------------------------------------------------------------

import re

import numpy as np
import pytest

from conftest import write_ascii_raw
from rockbottom import kit, ngspice
from rockbottom.cells import netlists
from rockbottom.liberty import characterise
from rockbottom.measure import EDGE_POINTS, FALL, RISE, MeasureError

VDD = 0.4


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
    assert re.findall(r"^tran (\S+) (\S+) 0 (\S+)$", job.deck, re.M) == [("2e-11", "5e-09", "2e-11"),
                                                                        ("4e-11", "9e-09", "4e-11")]
    assert re.findall(r"^x\d ", job.deck, re.M) == ["x0 ", "x1 "]
    assert re.findall(r"^alter cl(\d) = (\S+)$", job.deck, re.M) == [("0", "1e-15"), ("1", "3e-15")]
    # In each run the copy that is not measured holds its input still
    first = job.deck.split("tran ")[0]
    assert "alter @vin1[pwl] = [ 0 0.4 1e-09 0.4 2e-09 0.4 ]" in first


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

    found = []
    for points in ([probe], [probe] + companions):
        job = characterise.points_job(spec, variant, arc, points, tstop, settings["tmax"], settings["start"],
                                      settings["limits"], f"companions-{len(points)}")
        found.append(characterise.measure_points(ngspice.run(job).files["table.raw"], spec, arc, points,
                                                 settings["limits"], settings["start"], job.name))
    alone, beside = found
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
