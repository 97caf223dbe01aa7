# ---------------------------------------------------------------------------
# test_offgrid.py  off-grid check against hand values and own decks
# ---------------------------------------------------------------------------

import csv
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rockbottom import kit, libparse, ngspice, raw
from rockbottom.cells import netlists
from rockbottom.liberty import checks, offgrid
from rockbottom.liberty.checks import CheckError
from rockbottom.liberty.offgrid import Point, TablePair

CASES   = Path(__file__).parent / "cases"
NS      = 1e-9
PS      = 1e-12
FF      = 1e-15
PF      = 1e-12
VDD     = 0.4
SUBCKT  = "rb_hd__dummy_1_ln150"
CORNER  = "tt_025C_0v40"
LIBRARY = "rb_hd_ln150__tt_025C_0v40.lib"
SETTING = checks.Setting(CORNER, VDD, 25.0, "* no device models")

# Index of the dummy's rise tables (from its template) and fall tables (inline)
RISE_SLEWS = [0.2 * NS, 0.5 * NS, 1.2 * NS, 3 * NS]
RISE_LOADS = [0.001 * PF, 0.003 * PF, 0.01 * PF, 0.03 * PF]
FALL_SLEWS = [0.15 * NS, 0.4 * NS, 1 * NS, 2.5 * NS]
FALL_LOADS = [0.0005 * PF, 0.002 * PF, 0.008 * PF, 0.025 * PF]


class Arguments:
    what = "offgrid"
    corner = CORNER
    jobs = 2


def dummy_text() -> str:
    return (CASES / "offgrid_dummy.lib").read_text()


def replace_once(text: str, old: str, new: str) -> str:
    assert text.count(old) == 1, old
    return text.replace(old, new)


def remove_group(text: str, opening: str) -> str:
    """Text without the group that starts at the one line holding opening."""
    assert text.count(opening) == 1, opening
    start = text.index(opening)
    start = text.rindex("\n", 0, start) + 1
    depth, position = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        position += 1
        if depth == 0:
            break
    return text[:start] + text[text.index("\n", position) + 1:]


# ---------------------------------------------------------------------------
# Points
# ---------------------------------------------------------------------------

def place(axis: list, value: float) -> tuple:
    """Interval holding value strictly inside, and its log share of that interval."""
    for k, (low, high) in enumerate(zip(axis[:-1], axis[1:])):
        if low < value < high:
            return k, math.log(value / low) / math.log(high / low)
    pytest.fail(f"{value:.6g} is not strictly inside an interval of {axis}")


def check_points(points: list, slews: list, loads: list) -> None:
    assert len(points) == 12
    last = 0
    for number, (slew, load) in enumerate(points):
        (i, u), (j, v) = place(slews, slew), place(loads, load)
        for share in (u, v):
            assert offgrid.MARGIN <= share <= 1 - offgrid.MARGIN
        in_last = (i, j) == (len(slews) - 2, len(loads) - 2)
        assert in_last or number >= 3
        last += in_last
    assert last >= 3


def test_twelve_points_inside_the_intervals():
    check_points(offgrid.draw_points(RISE_SLEWS, RISE_LOADS), RISE_SLEWS, RISE_LOADS)


def test_same_points_on_a_second_call():
    assert offgrid.draw_points(RISE_SLEWS, RISE_LOADS) == offgrid.draw_points(RISE_SLEWS, RISE_LOADS)


def test_points_follow_the_index():
    slews = [10 * NS, 40 * NS, 90 * NS]
    loads = [0.02 * PF, 0.05 * PF, 0.2 * PF, 0.7 * PF, 1 * PF]
    points = offgrid.draw_points(slews, loads)
    check_points(points, slews, loads)
    assert points != offgrid.draw_points(RISE_SLEWS, RISE_LOADS)


@pytest.mark.parametrize("slews, loads", [
    ([1 * NS], RISE_LOADS),
    (RISE_SLEWS, [1 * FF]),
    ([1 * NS, 1 * NS, 2 * NS], RISE_LOADS),
    ([2 * NS, 1 * NS], RISE_LOADS),
    (RISE_SLEWS, [1 * FF, 3 * FF, 2 * FF]),
    ([0.0, 1 * NS], RISE_LOADS),
    (RISE_SLEWS, [-1 * FF, 1 * FF]),
])
def test_garbled_index(slews, loads):
    with pytest.raises(CheckError, match="not positive and strictly increasing"):
        offgrid.draw_points(slews, loads)


# ---------------------------------------------------------------------------
# Score and worst point
# ---------------------------------------------------------------------------

def point(table: float, direct: float, kind: str = "delay", where: str = "here") -> Point:
    return Point(where, kind, 1 * NS, 1 * FF, table, direct)


def test_limits_come_from_the_spec():
    assert [checks.spec_limit(row) for row in offgrid.ROWS.values()] == [5.0, 5.0]


@pytest.mark.parametrize("kind", ["delay", "slew"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("direct, error, expected", [
    (1 * NS, 50.5 * PS, 5.05),       # 5% of the direct value
    (1 * NS, 49.5 * PS, 4.95),
    (10 * PS, 2.01 * PS, 5.025),     # 2 ps floor, over 40 ps
    (10 * PS, 1.99 * PS, 4.975),
    (40 * PS, 2.01 * PS, 5.025),     # both parts meet
    (0.0, 1.99 * PS, 4.975),
])
def test_score_against_the_limit(kind, sign, direct, error, expected):
    limit = checks.spec_limit(offgrid.ROWS[kind])
    score = point(direct + sign * error, direct, kind).score(limit)
    assert score == pytest.approx(expected, rel=1e-9, abs=0)
    assert (score > limit) == (expected > 5)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_errors(order):
    unequal = [point(1.03 * NS, 1 * NS, where="three"), point(0.96 * NS, 1 * NS, where="minus four")][::order]
    assert offgrid.worst(unequal, "delay", 5).where == "minus four"
    assert offgrid.worst(unequal, "delay", 5).score(5) == pytest.approx(4.0, rel=1e-9, abs=0)

    # 1.9 ps over 10 ps is 19% of the direct value but only 4.75% of the floor
    mixed = (unequal + [point(11.9 * PS, 10 * PS, where="floor"), point(2 * NS, 1 * NS, "slew", where="slew")])[::order]
    assert offgrid.worst(mixed, "delay", 5).where == "floor"
    assert offgrid.worst(mixed, "delay", 5).score(5) == pytest.approx(4.75, rel=1e-9, abs=0)
    assert offgrid.worst(mixed, "slew", 5).where == "slew"


@pytest.mark.parametrize("table, direct", [(math.nan, 1 * NS), (1 * NS, math.inf), (-math.inf, 1 * NS),
                                           (1 * NS, math.nan)])
def test_non_finite_value(table, direct):
    with pytest.raises(CheckError, match="not finite"):
        point(table, direct).score(5)
    with pytest.raises(CheckError, match="not finite"):
        offgrid.worst([point(1 * NS, 1 * NS), point(table, direct)], "delay", 5)


def test_no_point_of_a_kind():
    with pytest.raises(CheckError, match="no slew point"):
        offgrid.worst([point(1 * NS, 1 * NS)], "slew", 5)
    with pytest.raises(CheckError, match="no delay point"):
        offgrid.worst([], "delay", 5)


# ---------------------------------------------------------------------------
# Table pairs of a Liberty
# ---------------------------------------------------------------------------

def pairs_of(text: str) -> list:
    return offgrid.table_pairs(libparse.parse(text, LIBRARY), Path(LIBRARY))


def test_table_pairs_in_seconds_and_farads():
    rise, fall = pairs_of(dummy_text())
    assert [(pair.library, pair.cell, pair.pin, pair.output, pair.edge, pair.when) for pair in (rise, fall)] == [
        (LIBRARY, SUBCKT, "A", "Y", "rise", None), (LIBRARY, SUBCKT, "A", "Y", "fall", None)]
    for pair, slews, loads in ((rise, RISE_SLEWS, RISE_LOADS), (fall, FALL_SLEWS, FALL_LOADS)):
        assert pair.slews == pytest.approx(slews, rel=1e-12, abs=0)
        assert pair.loads == pytest.approx(loads, rel=1e-12, abs=0)
        assert pair.delay.shape == pair.slew.shape == (4, 4)
        assert np.all(pair.delay == 0)
        for row, slew in zip(pair.slew, slews):
            assert row == pytest.approx([slew] * 4, rel=1e-12, abs=0)


def test_table_pairs_in_other_units():
    text = replace_once(dummy_text(), 'time_unit : "1ns";', 'time_unit : "1ps";')
    text = replace_once(text, "capacitive_load_unit (1, pf);", "capacitive_load_unit (1, ff);")
    rise, _ = pairs_of(text)
    assert rise.slews == pytest.approx([slew / 1000 for slew in RISE_SLEWS], rel=1e-12, abs=0)
    assert rise.loads == pytest.approx([load / 1000 for load in RISE_LOADS], rel=1e-12, abs=0)
    assert rise.slew[3][0] == pytest.approx(3 * PS, rel=1e-12, abs=0)


def test_when_is_carried():
    text = replace_once(dummy_text(), 'related_pin : "A";', 'related_pin : "A";\n        when : "!A";')
    assert [pair.when for pair in pairs_of(text)] == ["!A", "!A"]


RISE_TRANSITION = 'rise_transition ("delay_4x4") {'
FALL_TRANSITION = 'fall_transition ("delay_4x4") {'


def shorten_rows(text: str) -> str:
    text = replace_once(text, '"0.15, 0.15, 0.15, 0.15", "0.4, 0.4, 0.4, 0.4"', '"0.15, 0.15, 0.15", "0.4, 0.4, 0.4"')
    return replace_once(text, '"1, 1, 1, 1", "2.5, 2.5, 2.5, 2.5"', '"1, 1, 1", "2.5, 2.5, 2.5"')


@pytest.mark.parametrize("change, message", [
    pytest.param(lambda text: replace_once(text, RISE_TRANSITION,
                                           RISE_TRANSITION + '\n          index_1 ("0.2, 0.5, 1.2, 2.9");'),
                 "different indexes", id="own index_1"),
    pytest.param(lambda text: replace_once(text, 'index_2 ("0.0005, 0.002, 0.008, 0.025");\n          values ("0.15',
                                           'index_2 ("0.0005, 0.002, 0.008, 0.03");\n          values ("0.15'),
                 "different indexes", id="other index_2"),
    pytest.param(lambda text: remove_group(text, FALL_TRANSITION), "must come together", id="no fall_transition"),
    pytest.param(lambda text: remove_group(text, 'cell_rise ("delay_4x4") {'), "must come together", id="no cell_rise"),
    pytest.param(lambda text: replace_once(text, '"1.2, 1.2, 1.2, 1.2", "3, 3, 3, 3"', '"1.2, 1.2, 1.2, 1.2"'),
                 r"\(3, 4\) values", id="row missing"),
    pytest.param(shorten_rows, r"\(4, 3\) values", id="column missing"),
    pytest.param(lambda text: replace_once(text, '"3, 3, 3, 3"', '"3, 3, 3"'), "values", id="short row"),
    pytest.param(lambda text: remove_group(text, "timing () {"), "no timing table", id="no timing"),
    pytest.param(lambda text: replace_once(text, 'related_pin : "A";', ""), "no related_pin", id="no related_pin"),
])
def test_garbled_tables(change, message):
    with pytest.raises(CheckError, match=message):
        pairs_of(change(dummy_text()))


# ---------------------------------------------------------------------------
# Side states
# ---------------------------------------------------------------------------

def cell_group(function: str, inputs=("A", "B")):
    pins = "".join(f"pin ({pin}) {{ direction : input; }}\n" for pin in inputs)
    text = f'library (x) {{\ncell (c) {{\n{pins}pin (Y) {{ direction : output; function : "{function}"; }}\n}}\n}}\n'
    return libparse.parse(text).child("cell", "c")


def runs(function: str, pin: str, edge: str, when=None, inputs=("A", "B")) -> list:
    pair = TablePair("x.lib", "c", pin, "Y", edge, when, [], [], np.zeros((0, 0)), np.zeros((0, 0)))
    return offgrid.sensitising_runs(cell_group(function, inputs), pair)


@pytest.mark.parametrize("function, inputs, pin, edge, expected", [
    ("(!A)", ("A",), "A", "rise", [({}, "fall")]),
    ("(!A)", ("A",), "A", "fall", [({}, "rise")]),
    ("(!A) | (!B)", ("A", "B"), "A", "rise", [({"B": 1}, "fall")]),
    ("(!A) | (!B)", ("A", "B"), "B", "fall", [({"A": 1}, "rise")]),
    ("A ^ B", ("A", "B"), "A", "rise", [({"B": 0}, "rise"), ({"B": 1}, "fall")]),
    ("A ^ B", ("A", "B"), "A", "fall", [({"B": 0}, "fall"), ({"B": 1}, "rise")]),
    ("A ^ B", ("A", "B"), "B", "rise", [({"A": 0}, "rise"), ({"A": 1}, "fall")]),
    ("(A & B) | C", ("A", "B", "C"), "A", "rise", [({"B": 1, "C": 0}, "rise")]),
])
def test_sensitising_runs(function, inputs, pin, edge, expected):
    assert runs(function, pin, edge, inputs=inputs) == expected


@pytest.mark.parametrize("when, expected", [("B", [({"B": 1}, "fall")]), ("!B", [({"B": 0}, "rise")])])
def test_when_narrows_the_side_states(when, expected):
    assert runs("A ^ B", "A", "rise", when) == expected


def test_when_that_leaves_no_run():
    with pytest.raises(CheckError, match="no side state"):
        runs("(!A) | (!B)", "A", "rise", "!B")


# ---------------------------------------------------------------------------
# Measured values of one run
# ---------------------------------------------------------------------------

SETTLED = {"final0": 0.0, "delay0": 31 * PS, "edge0": 52 * PS,
           "final1": 0.003 * VDD, "delay1": 17 * PS, "edge1": 44 * PS}


def test_direct_values_read_back(tmp_path):
    path = tmp_path / "offgrid.txt"
    path.write_text("".join(f"{name} = {value:.12e}\n" for name, value in SETTLED.items()))
    results = checks.read_results(path)
    found = np.array(offgrid.direct_values(results, 2, 0.0, VDD, 1.0, "run"))
    assert found == pytest.approx(np.array([[31 * PS, 52 * PS], [17 * PS, 44 * PS]]), rel=1e-12, abs=0)
    found = np.array(offgrid.direct_values(results, 2, 0.0, VDD, 0.5, "run"))
    assert found == pytest.approx(np.array([[31 * PS, 104 * PS], [17 * PS, 88 * PS]]), rel=1e-12, abs=0)


@pytest.mark.parametrize("name", sorted(SETTLED))
def test_missing_measure(name):
    results = {key: value for key, value in SETTLED.items() if key != name}
    with pytest.raises(CheckError, match=f"measure {name} is missing"):
        offgrid.direct_values(results, 2, 0.0, VDD, 1.0, "run")


@pytest.mark.parametrize("final, settled", [(0.011 * VDD, False), (-0.011 * VDD, False), (0.009 * VDD, True),
                                            (0.5 * VDD, False)])
def test_unsettled_output_is_no_value(final, settled):
    found = offgrid.direct_values({**SETTLED, "final1": final}, 2, 0.0, VDD, 1.0, "run")
    assert (found is not None) == settled


def test_settling_to_the_high_rail():
    results = {**SETTLED, "final0": 0.995 * VDD, "final1": VDD}
    assert offgrid.direct_values(results, 2, VDD, VDD, 1.0, "run") is not None
    assert offgrid.direct_values(SETTLED, 2, VDD, VDD, 1.0, "run") is None


@pytest.mark.parametrize("edge", [0.0, -3 * PS])
def test_transition_that_is_not_positive(edge):
    with pytest.raises(CheckError, match="transition"):
        offgrid.direct_values({**SETTLED, "edge1": edge}, 2, 0.0, VDD, 1.0, "run")


# ---------------------------------------------------------------------------
# Whole check on the ideal dummy
# ---------------------------------------------------------------------------

@pytest.fixture
def library(dummy_environment):
    path = dummy_environment / "lib" / LIBRARY
    path.write_text(dummy_text())
    return path


def figures(output: str) -> dict:
    lines = output.splitlines()
    assert lines[-3].startswith("points = ")
    assert lines[-2].startswith("delay_worst_pct = ")
    assert lines[-1].startswith("slew_worst_pct = ")
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines[-3:]}


def test_dummy_direct_values(library):
    points = offgrid.compare(SETTING, offgrid.library_plans(SETTING, library), 2)
    assert len(points) == 48
    drawn = offgrid.draw_points(RISE_SLEWS, RISE_LOADS) + offgrid.draw_points(FALL_SLEWS, FALL_LOADS)
    assert [(item.slew, item.load) for item in points[::2]] == drawn
    for item in points:
        if item.kind == "delay":
            assert item.table == 0 and abs(item.direct) < 1e-3 * PS
        else:
            assert item.table == pytest.approx(item.slew, rel=1e-12, abs=0)
            assert item.direct == pytest.approx(item.slew, rel=1e-5, abs=0)


def test_dummy_passes(library, capsys):
    assert offgrid.main(Arguments()) == 0
    found = figures(capsys.readouterr().out)
    assert found["points"] == 24
    assert 0 <= found["delay_worst_pct"] < 0.01
    assert 0 <= found["slew_worst_pct"] < 0.01

    folder = library.parent.parent / "reports" / "offgrid"
    with open(folder / f"{CORNER}.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 48
    assert sorted({row["kind"] for row in rows}) == ["delay", "slew"]
    assert (folder / f"{CORNER}.png").stat().st_size > 0


def test_doubled_entry_goes_over_the_limit(library, capsys):
    text = replace_once(library.read_text(), '"1.2, 1.2, 1.2, 1.2", "3, 3, 3, 3"', '"1.2, 1.2, 1.2, 1.2", "3, 3, 3, 6"')
    library.write_text(text)
    assert offgrid.main(Arguments()) == 0
    found = figures(capsys.readouterr().out)

    # Only points in the last cell of the rise tables see the extra 3 ns, by the
    # product of their linear shares of that cell.
    expected = 0.0
    for slew, load in offgrid.draw_points(RISE_SLEWS, RISE_LOADS):
        if slew > RISE_SLEWS[2] and load > RISE_LOADS[2]:
            u = (slew - RISE_SLEWS[2]) / (RISE_SLEWS[3] - RISE_SLEWS[2])
            v = (load - RISE_LOADS[2]) / (RISE_LOADS[3] - RISE_LOADS[2])
            expected = max(expected, 100 * u * v * 3 * NS / max(slew, 40 * PS))
    assert expected > 5
    assert found["slew_worst_pct"] == pytest.approx(expected, rel=0, abs=1e-3)
    assert found["delay_worst_pct"] < 0.01


def test_missing_library(library, capsys):
    library.unlink()
    assert offgrid.main(Arguments()) == 1
    captured = capsys.readouterr()
    assert "no delivered Liberty" in captured.err
    assert "worst_pct" not in captured.out


@pytest.mark.parametrize("change", [
    pytest.param(lambda text: remove_group(text, FALL_TRANSITION), id="no fall_transition"),
    pytest.param(lambda text: replace_once(text, RISE_TRANSITION,
                                           RISE_TRANSITION + '\n          index_2 ("0.001, 0.003, 0.01, 0.02");'),
                 id="own index_2"),
    pytest.param(lambda text: replace_once(text, '"1.2, 1.2, 1.2, 1.2", "3, 3, 3, 3"', '"1.2, 1.2, 1.2, 1.2"'),
                 id="row missing"),
    pytest.param(lambda text: replace_once(text, '"3, 3, 3, 3"', '"3, 3, 3"'), id="short row"),
    pytest.param(lambda text: replace_once(text, '"3, 3, 3, 3"', '"3, 3, 3, x"'), id="not a number"),
    pytest.param(lambda text: replace_once(text, '"3, 3, 3, 3"', '"3, 3, 3, nan"'), id="not finite"),
    pytest.param(lambda text: replace_once(text, 'index_1 ("0.2, 0.5, 1.2, 3");', 'index_1 ("0.2, 0.5, 0.5, 3");'),
                 id="index not increasing"),
    pytest.param(lambda text: replace_once(text, 'index_1 ("0.2, 0.5, 1.2, 3");', 'index_1 ("0.2");'),
                 id="one index point"),
    pytest.param(lambda text: remove_group(text, "timing () {"), id="no timing"),
    pytest.param(lambda text: replace_once(text, 'related_pin : "A";', ""), id="no related_pin"),
    pytest.param(lambda text: replace_once(text, 'function : "(!A)";', ""), id="no function"),
    pytest.param(lambda text: replace_once(text, 'related_pin : "A";', 'related_pin : "A";\n        when : "B";'),
                 id="when on an unknown pin"),
    pytest.param(lambda text: replace_once(text, "nom_voltage : 0.4;", "nom_voltage : 1.8;"), id="other voltage"),
    pytest.param(lambda text: replace_once(text, 'time_unit : "1ns";', 'time_unit : "1 fortnight";'),
                 id="unknown time unit"),
    pytest.param(lambda text: replace_once(text, "capacitive_load_unit (1, pf);", ""), id="no load unit"),
    pytest.param(lambda text: replace_once(text, "output_threshold_pct_rise : 50;", "output_threshold_pct_rise : 100;"),
                 id="threshold at the rail"),
    pytest.param(lambda text: replace_once(text, "slew_derate_from_library : 1;", "slew_derate_from_library : 0;"),
                 id="no derate"),
    pytest.param(lambda text: text[:text.rindex("}")], id="cut short"),
])
def test_garbled_library_fails(library, capsys, change):
    library.write_text(change(library.read_text()))
    assert offgrid.main(Arguments()) == 1
    captured = capsys.readouterr()
    assert captured.err.splitlines()[-1].startswith("rockbottom check offgrid: ")
    assert "worst_pct" not in captured.out


def test_missing_netlist(library, tmp_path, monkeypatch, capsys):
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / LIBRARY).write_text(library.read_text())
    monkeypatch.setenv("ROCKBOTTOM_BUILD", str(tmp_path))
    assert offgrid.main(Arguments()) == 1
    assert "netlist" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# One point of inv_1 against a hand deck
# ---------------------------------------------------------------------------

INV       = "sky130_fd_sc_hd__inv_1"
INV_VDD   = 1.8
INV_SLEW  = 0.2 * NS
INV_LOAD  = 10 * FF
START     = 0.1 * NS
STOP      = 2 * NS
HAND_STEP = 0.2 * PS

HAND_DECK = """\
* inv_1 at one transition and load, both input edges
{models}
.temp 25
.option gmin=1e-18 reltol=1e-5
{netlist}
vdd vdd 0 {vdd}
vss vss 0 0
vrise in_rise 0 pwl(0 0 {start} 0 {end} {vdd})
vfall in_fall 0 pwl(0 {vdd} {start} {vdd} {end} 0)
crise out_fall 0 {load}
cfall out_rise 0 {load}
xrise in_rise vss vss vdd vdd out_fall {cell}
xfall in_fall vss vss vdd vdd out_rise {cell}
.control
tran {step} {stop} 0 {step}
write hand.raw v(in_rise) v(out_fall) v(in_fall) v(out_rise)
.endc
.end
"""


def crossing(time: np.ndarray, wave: np.ndarray, level: float, rising: bool) -> float:
    """First time the wave passes level in the given direction, linear between samples."""
    above = wave - level if rising else level - wave
    found = np.flatnonzero((above[:-1] < 0) & (above[1:] >= 0))
    if found.size == 0:
        pytest.fail(f"wave never passes {level:.4g} V {'rising' if rising else 'falling'}")
    k = found[0]
    return float(time[k] + (time[k + 1] - time[k]) * -above[k] / (above[k + 1] - above[k]))


def direct_inverter_values(build: Path, top: libparse.Group) -> dict:
    """Delay and transition of each output edge from the check's own runs."""
    # The transition table only sets the step limit of the check's deck; it
    # holds the input transition, as the dummy's does.
    setting = checks.Setting("tt_025C_1v80", INV_VDD, 25.0, kit.model_lines())
    slews, loads = [INV_SLEW / 2, INV_SLEW * 2], [INV_LOAD / 2, INV_LOAD * 2]
    direct = {}
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("ROCKBOTTOM_BUILD", str(build))
        ports = checks.subckt_ports(INV, checks.variant_netlist(INV))
        jobs = []
        for edge, in_edge in (("fall", "rise"), ("rise", "fall")):
            pair = TablePair("kit", INV, "A", "Y", edge, None, slews, loads, np.zeros((2, 2)),
                             np.array([[slews[0]] * 2, [slews[1]] * 2]))
            jobs.append(offgrid.direct_job(setting, top, pair, {}, in_edge, [(INV_SLEW, INV_LOAD)], ports, STOP))
        for edge, result in zip(("fall", "rise"), ngspice.run_all(jobs, 2, label="inv_1 check")):
            found = offgrid.direct_values(checks.read_results(result.files["offgrid.txt"]), 1,
                                          result.job.tag["rail"], INV_VDD, result.job.tag["derate"], result.job.name)
            assert found is not None, f"{edge} output of {result.job.name} did not settle"
            direct[edge] = found[0]
    return direct


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    folder = tmp_path_factory.mktemp("inverter")
    build = folder / "build"
    (build / "netlists").mkdir(parents=True)
    netlist = netlists.netlist("inv_1", 0.15, INV)
    (build / "netlists" / f"{INV}.spice").write_text(netlist)
    header = kit.read_liberty_header(kit.kit_liberty())
    top = libparse.Group("library", ["kit_header"], dict(header.attributes))
    share = {edge: (header.number(f"slew_upper_threshold_pct_{edge}")
                    - header.number(f"slew_lower_threshold_pct_{edge}")) / 100 for edge in ("rise", "fall")}
    derate = header.number("slew_derate_from_library")
    assert share["rise"] == share["fall"]

    # Hand deck, started first so it runs beside the check's own runs
    hand = folder / "hand"
    hand.mkdir()
    (hand / ".spiceinit").write_text(ngspice.SPICEINIT)
    ramp = INV_SLEW * derate / share["rise"]
    (hand / "hand.sp").write_text(HAND_DECK.format(
        models=kit.model_lines(), netlist=netlist.strip(), vdd=INV_VDD, start=START, end=START + ramp,
        load=INV_LOAD, cell=INV, step=HAND_STEP, stop=STOP))
    process = subprocess.Popen(["ngspice", "-b", "hand.sp"], cwd=hand, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    try:
        direct = direct_inverter_values(build, top)
        log, _ = process.communicate(timeout=600)
    finally:
        if process.poll() is None:
            process.kill()
            process.communicate()
    assert process.returncode == 0, log

    plot = raw.read(hand / "hand.raw")[0]
    time = np.real(plot.scale)
    measured = {}
    for edge, source, out in (("fall", "in_rise", "out_fall"), ("rise", "in_fall", "out_rise")):
        rising_in, rising_out = edge == "fall", edge == "rise"
        wave_in, wave_out = np.real(plot[f"v({source})"]), np.real(plot[f"v({out})"])
        rail = INV_VDD if rising_out else 0.0
        assert abs(wave_out[-1] - rail) < 0.01 * INV_VDD
        level_in = header.number(f"input_threshold_pct_{'rise' if rising_in else 'fall'}") / 100 * INV_VDD
        level_out = header.number(f"output_threshold_pct_{edge}") / 100 * INV_VDD
        lower = header.number(f"slew_lower_threshold_pct_{edge}") / 100 * INV_VDD
        upper = header.number(f"slew_upper_threshold_pct_{edge}") / 100 * INV_VDD
        delay = crossing(time, wave_out, level_out, rising_out) - crossing(time, wave_in, level_in, rising_in)
        first, second = (lower, upper) if rising_out else (upper, lower)
        slew = (crossing(time, wave_out, second, rising_out) - crossing(time, wave_out, first, rising_out)) / derate
        measured[edge] = (delay, slew)
    return direct, measured


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_inverter_matches_the_hand_deck(inverter, edge):
    direct, measured = inverter
    assert direct[edge][0] == pytest.approx(measured[edge][0], rel=0.01, abs=0)
    assert direct[edge][1] == pytest.approx(measured[edge][1], rel=0.01, abs=0)


def test_inverter_edges_differ(inverter):
    # Rise and fall stay far apart, so a swapped edge cannot meet the 1% match
    for values in inverter:
        for column in (0, 1):
            assert abs(values["rise"][column] / values["fall"][column] - 1) > 0.1
