# ---------------------------------------------------------------------------
# test_pincap_check.py  pin-capacitance check against hand values
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from rockbottom import libparse, ngspice
from rockbottom.cells import netlists
from rockbottom.liberty import checks

CASES   = Path(__file__).parent / "cases"
VDD     = 0.4
PIN_F   = 2e-15
PF      = 1e-12
SUBCKT  = "rb_hd__dummy_1_ln150"
CORNER  = "tt_025C_0v40"
LIBRARY = "rb_hd_ln150__tt_025C_0v40.lib"
SETTING = checks.Setting(CORNER, VDD, 25.0, "* no device models")


class Arguments:
    what = "pincap"
    corner = CORNER
    jobs = 1


# ---------------------------------------------------------------------------
# Dummy library and netlist
# ---------------------------------------------------------------------------

@pytest.fixture
def library(dummy_environment):
    path = dummy_environment / "lib" / LIBRARY
    path.write_text((CASES / "pincap_dummy.lib").read_text())
    return path


def set_capacitance(path: Path, rise: float, fall: float) -> None:
    text = path.read_text()
    for edge, value in (("rise", rise), ("fall", fall)):
        old = f"{edge}_capacitance : 0.002;"
        assert text.count(old) == 1
        text = text.replace(old, f"{edge}_capacitance : {value / PF:.9g};")
    path.write_text(text)


def direct_values(path: Path) -> dict:
    return {point.where.split()[-1]: point.direct for point in checks.pincap_points(SETTING, path, 1)}


# ---------------------------------------------------------------------------
# Hand value and limit
# ---------------------------------------------------------------------------

def test_dummy_charge_over_swing_is_two_femtofarads(library):
    points = checks.pincap_points(SETTING, library, 1)
    assert [point.where.split()[-2:] for point in points] == [["A", "rise"], ["A", "fall"]]
    for point in points:
        assert point.direct == pytest.approx(PIN_F, rel=5e-4, abs=0)
        assert point.liberty == pytest.approx(PIN_F, rel=1e-12, abs=0)
        assert point.error_pct < 0.1


def test_just_past_and_just_inside_the_limit(library):
    limit = checks.spec_limit("pincap_worst")
    direct = direct_values(library)
    set_capacitance(library, direct["rise"] * (1 + limit / 100 * 1.001), direct["fall"] * (1 - limit / 100 * 0.999))
    points = checks.pincap_points(SETTING, library, 1)
    assert [point.where.split()[-1] for point in checks.over(points, limit)] == ["rise"]
    assert checks.worst(points).error_pct == pytest.approx(limit * 1.001, rel=1e-6, abs=0)


@pytest.mark.parametrize("rise_pct, fall_pct, heaviest", [(3.0, -4.0, "fall"), (-4.0, 3.0, "rise")])
def test_worst_of_unequal_errors(library, rise_pct, fall_pct, heaviest):
    direct = direct_values(library)
    set_capacitance(library, direct["rise"] * (1 + rise_pct / 100), direct["fall"] * (1 + fall_pct / 100))
    points = checks.pincap_points(SETTING, library, 1)
    assert checks.worst(points).where.split()[-1] == heaviest
    assert checks.worst(points).error_pct == pytest.approx(4.0, rel=1e-6, abs=0)
    assert checks.over(points, checks.spec_limit("pincap_worst")) == []


def test_bench_prints_points_and_worst(library, capsys):
    assert checks.main(Arguments()) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2] == "points = 2"
    assert lines[-1].startswith("worst_pct = ")
    assert 0 <= float(lines[-1].split("=")[1]) < 0.1


# ---------------------------------------------------------------------------
# Missing or garbled Liberty
# ---------------------------------------------------------------------------

def test_missing_library(library, capsys):
    library.unlink()
    assert checks.main(Arguments()) == 1
    captured = capsys.readouterr()
    assert "no delivered Liberty" in captured.err
    assert "worst_pct" not in captured.out


@pytest.mark.parametrize("old, new", [
    ('function : "(!A)";', ""),
    ('function : "(!A)";', 'function : "(!A) & C";'),
    ('function : "(!A)";', 'function : "A | !A";'),
    ("direction : input;", "direction : inout;"),
    ("rise_capacitance : 0.002;", ""),
    ("fall_capacitance : 0.002;", "fall_capacitance : two;"),
    ('lu_table_template ("delay_7x7")', 'lu_table_template ("delay_8x8")'),
    ('("delay_7x7") {\n    variable_1 : input_net_transition;',
     '("delay_7x7") {\n    variable_1 : total_output_net_capacitance;'),
    ('cell_rise ("delay_8x8")', 'cell_rise ("delay_9x9")'),
    ('index_1 ("0.5, 1, 2, 4, 8, 16, 32");', 'index_1 ("0.5, 1");'),
    ('index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");', 'index_2 ("0.001, 0.002, x");'),
    ("slew_upper_threshold_pct_rise : 80;", "slew_upper_threshold_pct_rise : 20;"),
    ("nom_voltage : 0.4;", "nom_voltage : 1.8;"),
    ("capacitive_load_unit (1, pf);", ""),
    ("  }\n}\n", ""),
])
def test_garbled_library_fails(library, capsys, old, new):
    text = library.read_text()
    assert text.count(old) == 1
    library.write_text(text.replace(old, new))
    assert checks.main(Arguments()) == 1
    captured = capsys.readouterr()
    assert captured.err.splitlines()[-1].startswith("rockbottom check pincap: ")
    assert "worst_pct" not in captured.out


def test_missing_netlist(library, tmp_path, monkeypatch):
    monkeypatch.setenv("ROCKBOTTOM_BUILD", str(tmp_path))
    with pytest.raises(checks.CheckError, match="netlist"):
        checks.pincap_points(SETTING, library, 1)


# ---------------------------------------------------------------------------
# Missing or garbled measurement output
# ---------------------------------------------------------------------------

def dummy_cases():
    top = libparse.read(CASES / "pincap_dummy.lib")
    return checks.sensitising_cases(top.child("cell", SUBCKT))


SETTLED = {"settle0": 3.3e-9, "far0": 0.0, "charge0": -8e-16, "final0": 0.0,
           "settle1": 3.3e-9, "far1": VDD, "charge1": 8e-16, "final1": VDD}


def write_results(path: Path, values: dict) -> Path:
    path.write_text("".join(f"{name} = {value:.12e}\n" for name, value in values.items()))
    return path


def test_results_read_back(tmp_path):
    results = checks.read_results(write_results(tmp_path / "pincap.txt", SETTLED))
    assert results == SETTLED
    assert checks.pin_capacitances(results, dummy_cases(), VDD, "dummy") == pytest.approx([PIN_F, PIN_F], rel=1e-12, abs=0)


@pytest.mark.parametrize("name", sorted(SETTLED))
def test_missing_measure(tmp_path, name):
    values = {key: value for key, value in SETTLED.items() if key != name}
    results = checks.read_results(write_results(tmp_path / "pincap.txt", values))
    with pytest.raises(checks.CheckError, match=f"measure {name} is missing"):
        checks.pin_capacitances(results, dummy_cases(), VDD, "dummy")


@pytest.mark.parametrize("text, message", [
    ("charge0 = abc\n", "no number"),
    ("charge0 = nan\n", "not finite"),
    ("charge0 -8e-16\n", "cannot read"),
    ("final0 = 0\nfinal0 = 0\n", "twice"),
    ("meas tran charge0 failed!\n", "cannot read"),
])
def test_garbled_results(tmp_path, text, message):
    path = tmp_path / "pincap.txt"
    path.write_text(text)
    with pytest.raises(checks.CheckError, match=message):
        checks.read_results(path)


def test_missing_results_file(tmp_path):
    with pytest.raises(checks.CheckError, match="missing"):
        checks.read_results(tmp_path / "pincap.txt")


def test_empty_results_file(tmp_path):
    results = checks.read_results(write_results(tmp_path / "pincap.txt", {}))
    with pytest.raises(checks.CheckError, match="final0"):
        checks.pin_capacitances(results, dummy_cases(), VDD, "dummy")


def test_output_outside_the_band_after_settling():
    with pytest.raises(checks.CheckError, match="after settling"):
        checks.pin_capacitances({**SETTLED, "far0": -0.011 * VDD}, dummy_cases(), VDD, "dummy")


def test_unsettled_output_is_no_value():
    assert checks.pin_capacitances({**SETTLED, "final1": 0.98 * VDD}, dummy_cases(), VDD, "dummy") is None


def test_never_settles(library, monkeypatch):
    # A stop time half-way up the ramp leaves the output mid-swing
    monkeypatch.setattr(checks, "FIRST_STOP_RAMPS", 0.5)
    monkeypatch.setattr(checks, "PINCAP_TRIES", 0)
    with pytest.raises(checks.CheckError, match="did not settle"):
        checks.pincap_points(SETTING, library, 1)


@pytest.mark.parametrize("extra, error", [("", ngspice.NgspiceError), ("echo junk >> pincap.txt", checks.CheckError)])
def test_deck_output_lost_or_garbled(library, tmp_path, monkeypatch, extra, error):
    decks = tmp_path / "decks"
    decks.mkdir()
    text = (ngspice.DECKS / "check_pincap.sp").read_text()
    assert text.count("{{measures}}") == 1
    (decks / "check_pincap.sp").write_text(text.replace("{{measures}}", extra))
    monkeypatch.setattr(ngspice, "DECKS", decks)
    with pytest.raises(error):
        checks.pincap_points(SETTING, library, 1)


# ---------------------------------------------------------------------------
# Stop time between maximum steps
# ---------------------------------------------------------------------------

# ngspice 45 ended these runs a rounding step short of the stop time when the
# deck stopped at its measuring time, so final0 and final1 failed.
ODD_STOPS = [10.173e-9, 11.384e-9, 14.325e-9]
TRAN_LINE = re.compile(r"^tran (\S+) (\S+) 0 (\S+)$", re.M)


def hand_job(tstop: float) -> ngspice.Job:
    top = libparse.read(CASES / "pincap_dummy.lib")
    cases = checks.sensitising_cases(top.child("cell", SUBCKT))
    point = checks.CapPoint(2e-9, 4e-15)
    ramps = [checks.ramp_length(top, point.transition, case.edge) for case in cases]
    ports = checks.subckt_ports(SUBCKT, checks.variant_netlist(SUBCKT))
    return checks.pincap_job(SETTING, SUBCKT, ports, "Y", cases, point, ramps, tstop)


def test_deck_runs_past_its_measures(dummy_environment):
    deck = hand_job(ODD_STOPS[0]).deck
    [(step, stop, limit)] = TRAN_LINE.findall(deck)
    step, stop = float(step), float(stop)
    assert float(limit) == step
    measured = [float(value) for value in re.findall(r"\b(?:at|to)=([0-9.eE+-]+)", deck)]
    assert max(measured) == ODD_STOPS[0]
    assert stop == pytest.approx(ODD_STOPS[0] + checks.RUN_PAST_STEPS * step, rel=1e-6, abs=0)
    assert stop - max(measured) >= step


@pytest.mark.parametrize("tstop", ODD_STOPS)
def test_stop_time_between_maximum_steps(dummy_environment, tstop):
    job = hand_job(tstop)
    [(step, _, _)] = TRAN_LINE.findall(job.deck)
    assert abs(tstop / float(step) - round(tstop / float(step))) > 0.01
    [result] = ngspice.run_all([job], 1)
    found = checks.pin_capacitances(checks.read_results(result.files["pincap.txt"]), dummy_cases(), VDD, job.name)
    assert found == pytest.approx([PIN_F, PIN_F], rel=5e-4, abs=0)


# ---------------------------------------------------------------------------
# Side states and capacitance point from the Liberty
# ---------------------------------------------------------------------------

def cell_group(function: str, inputs=("A", "B")):
    pins = "".join(f"pin ({pin}) {{ direction : input; }}\n" for pin in inputs)
    text = f'library (x) {{\ncell (c) {{\n{pins}pin (Y) {{ direction : output; function : "{function}"; }}\n}}\n}}\n'
    return libparse.parse(text).child("cell", "c")


def summary(cases):
    return [(case.pin, case.edge, case.side, case.out_high) for case in cases]


def test_nand_side_states():
    assert summary(checks.sensitising_cases(cell_group("(!A) | (!B)"))) == [
        ("A", "rise", {"B": 1}, False), ("A", "fall", {"B": 1}, True),
        ("B", "rise", {"A": 1}, False), ("B", "fall", {"A": 1}, True)]


def test_exclusive_or_has_two_side_states_per_pin():
    assert summary(checks.sensitising_cases(cell_group("A ^ B"))) == [
        ("A", "rise", {"B": 0}, True), ("A", "fall", {"B": 0}, False),
        ("A", "rise", {"B": 1}, False), ("A", "fall", {"B": 1}, True),
        ("B", "rise", {"A": 0}, True), ("B", "fall", {"A": 0}, False),
        ("B", "rise", {"A": 1}, False), ("B", "fall", {"A": 1}, True)]


def test_pin_that_never_switches_the_output():
    with pytest.raises(checks.CheckError, match="no side state lets B"):
        checks.sensitising_cases(cell_group("A"))


def test_function_naming_an_unknown_pin():
    with pytest.raises(netlists.CellError):
        checks.sensitising_cases(cell_group("A & C"))


def test_cap_point_from_the_template():
    top = libparse.read(CASES / "pincap_dummy.lib")
    point = checks.cap_point(top, top.child("cell", SUBCKT), 1e-9, PF)
    assert point.transition == pytest.approx(2e-9, rel=1e-12, abs=0)
    assert point.load == pytest.approx(4e-15, rel=1e-12, abs=0)


def test_ramp_from_unequal_thresholds():
    text = (CASES / "pincap_dummy.lib").read_text()
    for old, new in (("slew_lower_threshold_pct_fall : 20;", "slew_lower_threshold_pct_fall : 10;"),
                     ("slew_upper_threshold_pct_fall : 80;", "slew_upper_threshold_pct_fall : 90;"),
                     ("slew_derate_from_library : 1;", "slew_derate_from_library : 0.5;")):
        text = text.replace(old, new)
    top = libparse.parse(text)
    assert checks.ramp_length(top, 2e-9, "rise") == pytest.approx(2e-9 * 0.5 / 0.6, rel=1e-12, abs=0)
    assert checks.ramp_length(top, 2e-9, "fall") == pytest.approx(2e-9 * 0.5 / 0.8, rel=1e-12, abs=0)
