# ---------------------------------------------------------------------------
# test_hand_values.py  Liberty and own checks against hand values
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from rockbottom import kit, libparse, ngspice
from rockbottom.cells import netlists
from rockbottom.liberty import characterise, checks

CASES = Path(__file__).parent / "cases"
VDD = 0.4
PIN_F = 2e-15
LEAK_SIEMENS = {"!A": 1e-9, "A": 3e-9}     # supply conductance of the dummy in each state


# ---------------------------------------------------------------------------
# Dummy cell without device models
# ---------------------------------------------------------------------------

def _characterise(spec, header):
    limits = characterise.thresholds(header)
    slews = [1e-9 * 2 ** k for k in range(characterise.TABLE_SIZE)]
    loads = list(characterise.LOAD_INDEX_F)
    points = [(slew, load) for slew in slews for load in loads]
    start, tmax = 1e-9, 2e-11
    tstop = start + 2 * measure_ramp(slews[-1], limits)
    variant = spec.variants[0]
    charge_point = points.index((slews[characterise.CAP_POINT[0]], loads[characterise.CAP_POINT[1]]))
    results = []
    for arc in characterise.arcs(netlists.cell("dummy_1")):
        job = characterise.points_job(spec, variant, arc, points, tstop, tmax, start, limits, charge_point=charge_point)
        result = ngspice.run(job)
        measured = characterise.measure_points(result.files["table.raw"], spec, arc, points, limits, start, job.name,
                                          charge_point)
        shape = (len(slews), len(loads))
        results.append(characterise.ArcResult(arc, slews, loads, np.reshape(measured.delay, shape),
                                         np.reshape(measured.transition, shape), measured.pin_charge))
    leak = ngspice.run(characterise.leakage_job(spec.corner, variant))
    leakage = characterise.measure_leakage(leak.files["leakage.raw"], spec.corner, variant)
    calibration = characterise.Calibration(slews[2], 1e-9, {"rise": slews[2], "fall": slews[2]}, {"rise": 1e-9, "fall": 1e-9})
    data = characterise.LibraryData(spec, calibration, slews, loads, [characterise.CellData(variant, results, leakage)])
    return data, results, leakage, slews


def measure_ramp(slew, limits):
    return characterise.measure.ramp_duration(slew, VDD, limits, "rise")


# ---------------------------------------------------------------------------
# Tables, pin charge and leakage
# ---------------------------------------------------------------------------

def test_ideal_inverter_tables(dummy):
    spec, header = dummy
    _, results, _, slews = _characterise(*dummy)
    for result in results:
        assert result.arc.out_direction == -result.arc.in_direction
        np.testing.assert_allclose(result.delay, 0.0, atol=1e-13)
        for i, slew in enumerate(slews):
            np.testing.assert_allclose(result.transition[i], slew, rtol=2e-3)


def test_pin_charge_is_c_times_v(dummy):
    _, results, _, _ = _characterise(*dummy)
    for result in results:
        assert result.pin_charge == pytest.approx(PIN_F * VDD, rel=2e-3, abs=0)


def test_leakage_is_v_times_i(dummy):
    _, _, leakage, _ = _characterise(*dummy)
    assert set(leakage) == set(LEAK_SIEMENS)
    for when, power in leakage.items():
        assert power == pytest.approx(VDD * VDD * LEAK_SIEMENS[when], rel=1e-6, abs=0)


def test_written_units(dummy):
    spec, header = dummy
    data, _, _, slews = _characterise(*dummy)
    top = libparse.parse(characterise.liberty_text(data, header))
    group = top.child("cell", "rb_hd__dummy_1_ln150")
    pin = group.child("pin", "A")
    assert pin.number("rise_capacitance") == pytest.approx(PIN_F / 1e-12, rel=2e-3, abs=0)
    assert pin.number("fall_capacitance") == pytest.approx(PIN_F / 1e-12, rel=2e-3, abs=0)
    leaks = group.children("leakage_power")
    assert sorted(leak.attributes["when"].strip('"') for leak in leaks) == sorted(LEAK_SIEMENS)
    for leak in leaks:
        assert leak.number("value") == pytest.approx(VDD * VDD * LEAK_SIEMENS[leak.attributes["when"].strip('"')] / 1e-9,
                                                     rel=1e-5, abs=0)
    timing = group.child("pin", "Y").children("timing")[0]
    fall = timing.groups[[table.kind for table in timing.groups].index("fall_transition")]
    assert libparse.floats(fall.complex["index_1"][0][0])[3] == pytest.approx(slews[3] / 1e-9, rel=1e-5, abs=0)
    assert libparse.floats(fall.complex["values"][0][3])[0] == pytest.approx(slews[3] / 1e-9, rel=2e-3, abs=0)


# ---------------------------------------------------------------------------
# Own checks on the dummy library
# ---------------------------------------------------------------------------

def _deliver(dummy):
    spec, header = dummy
    data, _, _, _ = _characterise(*dummy)
    build = ngspice.build_dir()
    (build / "lib").mkdir(parents=True, exist_ok=True)
    path = build / "lib" / spec.file_name
    path.write_text(characterise.liberty_text(data, header))
    netlists.write_variant("dummy_1", 0.15, build / "netlists")
    setting = checks.Setting("tt_025C_0v40", VDD, 25.0, "* no device models")
    return setting, path


def test_leakage_check_on_dummy(dummy):
    setting, path = _deliver(dummy)
    points = checks.leakage_points(setting, path, 1)
    assert len(points) == 2
    for point in points:
        when = point.where.split()[-1]
        assert point.direct == pytest.approx(VDD * VDD * LEAK_SIEMENS[when], rel=1e-6, abs=0)
        assert point.error_pct < 1e-3


def test_header_matches_the_kit(dummy):
    spec, header = dummy
    data, _, _, _ = _characterise(*dummy)
    top = libparse.parse(characterise.liberty_text(data, header))
    written = checks.library_header(top)
    for key in kit.HEADER_KEYS:
        if key.endswith("_unit"):
            assert written.unit(key) == pytest.approx(header.unit(key), rel=1e-12, abs=0)
        else:
            assert written.number(key) == header.number(key)
    assert written.capacitance_unit() == header.capacitance_unit()
    assert top.child("operating_conditions", "tt_025C_0v40").number("voltage") == VDD
