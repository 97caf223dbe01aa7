# ---------------------------------------------------------------------------
# test_offgrid.py  off-grid check against hand values and own decks
# ---------------------------------------------------------------------------

import ast
import csv
import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rockbottom import kit, libparse, measure, ngspice, raw
from rockbottom.cells import netlists
from rockbottom.liberty import checks, offgrid
from rockbottom.liberty.checks import CheckError
from rockbottom.liberty.offgrid import Point, TablePair
from conftest import remove_group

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


# ---------------------------------------------------------------------------
# Points
# ---------------------------------------------------------------------------

def place(axis: list, value: float) -> tuple:
    """Interval holding value strictly inside, and its log share of that interval."""
    for k, (low, high) in enumerate(zip(axis[:-1], axis[1:])):
        if low < value < high:
            return k, math.log(value / low) / math.log(high / low)
    pytest.fail(f"{value:.6g} is not strictly inside an interval of {axis}")


def last_intervals(points: list, slews: list, loads: list) -> dict:
    """Intervals of the other axis used by the points in the last interval of each axis."""
    places = [(place(slews, slew)[0], place(loads, load)[0]) for slew, load in points]
    return {"slew": [j for i, j in places if i == len(slews) - 2],
            "load": [i for i, j in places if j == len(loads) - 2]}


def check_points(points: list, slews: list, loads: list) -> None:
    assert len(points) == 12
    for slew, load in points:
        for share in (place(slews, slew)[1], place(loads, load)[1]):
            assert offgrid.MARGIN <= share <= 1 - offgrid.MARGIN
    spread = last_intervals(points, slews, loads)
    for axis, others in (("slew", len(loads) - 1), ("load", len(slews) - 1)):
        assert len(spread[axis]) >= 3
        assert len(set(spread[axis])) >= min(3, others)


RISE_STREAM = f"{SUBCKT} A Y rise"
FALL_STREAM = f"{SUBCKT} A Y fall"


def test_twelve_points_inside_the_intervals():
    check_points(offgrid.draw_points(RISE_SLEWS, RISE_LOADS, RISE_STREAM), RISE_SLEWS, RISE_LOADS)


def test_same_points_on_a_second_call():
    assert (offgrid.draw_points(RISE_SLEWS, RISE_LOADS, RISE_STREAM)
            == offgrid.draw_points(RISE_SLEWS, RISE_LOADS, RISE_STREAM))


def test_points_follow_the_index():
    slews = [10 * NS, 40 * NS, 90 * NS]
    loads = [0.02 * PF, 0.05 * PF, 0.2 * PF, 0.7 * PF, 1 * PF]
    points = offgrid.draw_points(slews, loads, RISE_STREAM)
    check_points(points, slews, loads)
    assert points != offgrid.draw_points(RISE_SLEWS, RISE_LOADS, RISE_STREAM)


SEVEN = [1 * NS * 2 ** k for k in range(7)]
SEVEN_LOADS = [1 * FF * 2.5 ** k for k in range(7)]


@pytest.mark.parametrize("seed", range(1, 21))
def test_last_row_and_column_on_seven_points(seed):
    points = offgrid.draw_points(SEVEN, SEVEN_LOADS, RISE_STREAM, seed)
    check_points(points, SEVEN, SEVEN_LOADS)
    spread = last_intervals(points, SEVEN, SEVEN_LOADS)
    assert len(set(spread["slew"])) >= 3 and len(set(spread["load"])) >= 3


@pytest.mark.parametrize("seed", range(1, 6))
def test_last_row_and_column_on_two_points(seed):
    slews, loads = [2 * NS, 5 * NS], [1 * FF, 4 * FF]
    points = offgrid.draw_points(slews, loads, RISE_STREAM, seed)
    check_points(points, slews, loads)
    spread = last_intervals(points, slews, loads)
    assert len(spread["slew"]) == len(spread["load"]) == 12
    assert set(spread["slew"]) == set(spread["load"]) == {0}


def test_last_points_that_do_not_fit():
    with pytest.raises(CheckError, match="do not fit"):
        offgrid.draw_points(RISE_SLEWS, RISE_LOADS, RISE_STREAM, count=5, last=3)
    assert len(offgrid.draw_points(RISE_SLEWS, RISE_LOADS, RISE_STREAM, count=6, last=3)) == 6


def shares(points: list, slews: list, loads: list) -> list:
    return [(place(slews, slew), place(loads, load)) for slew, load in points]


def test_each_pair_has_its_own_stream():
    # Same index, so only the stream can move the points
    rise = offgrid.draw_points(SEVEN, SEVEN_LOADS, RISE_STREAM)
    fall = offgrid.draw_points(SEVEN, SEVEN_LOADS, FALL_STREAM)
    other_pin = offgrid.draw_points(SEVEN, SEVEN_LOADS, f"{SUBCKT} B Y rise")
    other_cell = offgrid.draw_points(SEVEN, SEVEN_LOADS, "rb_hd__dummy_1_ln180 A Y rise")
    drawn = [shares(points, SEVEN, SEVEN_LOADS) for points in (rise, fall, other_pin, other_cell)]
    assert all(first != second for k, first in enumerate(drawn) for second in drawn[k + 1:])


def test_stream_name_of_a_pair():
    rise, fall = pairs_of(dummy_text())
    assert (rise.stream, fall.stream) == (RISE_STREAM, FALL_STREAM)


def test_side_states_of_one_arc_have_their_own_streams():
    rise, _ = pairs_of(dummy_text())
    first = dataclasses.replace(rise, when="B")
    second = dataclasses.replace(rise, when="!B")
    assert first.stream == f"{RISE_STREAM} when B"
    points = [offgrid.draw_points(SEVEN, SEVEN_LOADS, pair.stream) for pair in (first, second)]
    assert shares(points[0], SEVEN, SEVEN_LOADS) != shares(points[1], SEVEN, SEVEN_LOADS)


DRAW_IN_A_PROCESS = (
    "from rockbottom.liberty import offgrid\n"
    "print(repr([tuple(float(value) for value in point) for point in offgrid.draw_points({slews}, {loads}, {name!r})]))"
)


@pytest.mark.parametrize("hash_seed", ["0", "1", "random"])
def test_same_points_in_another_process(hash_seed):
    # Python's own string hash changes with PYTHONHASHSEED, so a stream keyed on it would move here
    script = DRAW_IN_A_PROCESS.format(slews=SEVEN, loads=SEVEN_LOADS, name=RISE_STREAM)
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, timeout=120,
                            env={**os.environ, "PYTHONHASHSEED": hash_seed})
    assert result.returncode == 0, result.stderr
    here = [tuple(float(value) for value in point) for point in offgrid.draw_points(SEVEN, SEVEN_LOADS, RISE_STREAM)]
    assert ast.literal_eval(result.stdout.strip()) == here


def test_seed_moves_the_points():
    first = offgrid.draw_points(SEVEN, SEVEN_LOADS, RISE_STREAM)
    assert offgrid.SEED == 1
    assert first == offgrid.draw_points(SEVEN, SEVEN_LOADS, RISE_STREAM, 1)
    assert shares(first, SEVEN, SEVEN_LOADS) != shares(offgrid.draw_points(SEVEN, SEVEN_LOADS, RISE_STREAM, 2),
                                                       SEVEN, SEVEN_LOADS)


@pytest.mark.parametrize("seed", [-1, 1.0, "1", True, None])
def test_seed_that_is_not_a_whole_number(seed):
    with pytest.raises(CheckError, match="seed"):
        offgrid.draw_points(SEVEN, SEVEN_LOADS, RISE_STREAM, seed)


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
        offgrid.draw_points(slews, loads, RISE_STREAM)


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
    assert lines[-4].startswith("points = ")
    assert lines[-3].startswith("delay_worst_pct = ")
    assert lines[-2].startswith("slew_worst_pct = ")
    assert lines[-1].startswith("rerun_copies = ")
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines[-4:]}


def test_dummy_direct_values(library):
    points, reruns = offgrid.compare(SETTING, offgrid.library_plans(SETTING, library), 2)
    assert len(points) == 48
    assert reruns == []
    assert min(item.edge_points for item in points) >= measure.EDGE_POINTS
    drawn = (offgrid.draw_points(RISE_SLEWS, RISE_LOADS, RISE_STREAM)
             + offgrid.draw_points(FALL_SLEWS, FALL_LOADS, FALL_STREAM))
    assert [(item.slew, item.load) for item in points[::2]] == drawn
    for item in points:
        if item.kind == "delay":
            assert item.table == 0 and abs(item.direct) < 1e-3 * PS
        else:
            assert item.table == pytest.approx(item.slew, rel=1e-12, abs=0)
            assert item.direct == pytest.approx(item.slew, rel=1e-5, abs=0)


def test_dummy_passes(library, capsys):
    assert offgrid.main(Arguments()) == 0
    output = capsys.readouterr().out
    found = figures(output)
    assert found["points"] == 24
    assert f"* case r5_inv_1_ln150_fall matches no table pair at {CORNER}" in output.splitlines()
    assert "* re-run for too few edge points: 0 copies" in output.splitlines()
    assert 0 <= found["delay_worst_pct"] < 0.01
    assert 0 <= found["slew_worst_pct"] < 0.01
    assert found["rerun_copies"] == 0

    folder = library.parent.parent / "reports" / "offgrid"
    with open(folder / f"{CORNER}.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 48
    assert sorted({row["kind"] for row in rows}) == ["delay", "slew"]
    assert min(int(row["edge_points"]) for row in rows) >= measure.EDGE_POINTS
    assert (folder / f"{CORNER}.png").stat().st_size > 0


def test_doubled_entry_goes_over_the_limit(library, capsys):
    text = replace_once(library.read_text(), '"1.2, 1.2, 1.2, 1.2", "3, 3, 3, 3"', '"1.2, 1.2, 1.2, 1.2", "3, 3, 3, 6"')
    library.write_text(text)
    assert offgrid.main(Arguments()) == 0
    found = figures(capsys.readouterr().out)

    # Only points in the last cell of the rise tables see the extra 3 ns, by the
    # product of their linear shares of that cell. The last row's points use all
    # three load intervals, so one of them lies in that cell.
    expected = 0.0
    for slew, load in offgrid.draw_points(RISE_SLEWS, RISE_LOADS, RISE_STREAM):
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
# Stop time between maximum steps
# ---------------------------------------------------------------------------

# ngspice 45 ended these runs a rounding step short of the stop time when the
# deck stopped at its measuring time, so final0 to final2 failed.
ODD_STOPS = [10.173e-9, 11.384e-9, 14.325e-9]
HAND_POINTS = [(0.3 * NS, 2 * FF), (1 * NS, 5 * FF), (2.5 * NS, 20 * FF)]
TRAN_LINE = re.compile(r"^tran (\S+) (\S+) 0 (\S+)$", re.M)


def deck_times(deck: str) -> tuple:
    """Maximum step, stop time and every at= time of a rendered check deck."""
    [(step, stop, limit)] = TRAN_LINE.findall(deck)
    assert step == limit
    return float(step), float(stop), [float(value) for value in re.findall(r"\bat=(\S+)", deck)]


def hand_job(tstop: float) -> ngspice.Job:
    top = libparse.parse(dummy_text(), LIBRARY)
    rise, _ = offgrid.table_pairs(top, Path(LIBRARY))
    ports = checks.subckt_ports(SUBCKT, checks.variant_netlist(SUBCKT))
    return offgrid.direct_job(SETTING, top, rise, {}, "fall", HAND_POINTS, ports, tstop)


def test_deck_runs_past_its_measures(dummy_environment):
    step, stop, measured = deck_times(hand_job(ODD_STOPS[0]).deck)
    assert measured == [ODD_STOPS[0]] * len(HAND_POINTS)
    assert stop == pytest.approx(ODD_STOPS[0] + checks.RUN_PAST_STEPS * step, rel=1e-6, abs=0)
    assert stop - max(measured) >= step


@pytest.mark.parametrize("tstop", ODD_STOPS)
def test_stop_time_between_maximum_steps(dummy_environment, tstop):
    job = hand_job(tstop)
    step, _, _ = deck_times(job.deck)
    assert abs(tstop / step - round(tstop / step)) > 0.01
    [result] = ngspice.run_all([job], 1)
    found = offgrid.direct_values(checks.read_results(result.files["offgrid.txt"]), len(HAND_POINTS),
                                  job.tag["rail"], VDD, job.tag["derate"], job.name)
    assert found is not None
    for (slew, _), (delay, edge) in zip(HAND_POINTS, found):
        assert abs(delay) < 1e-3 * PS
        assert edge == pytest.approx(slew, rel=1e-5, abs=0)


# ---------------------------------------------------------------------------
# Time points across each edge
# ---------------------------------------------------------------------------

def write_raw(path: Path, time, vectors: dict) -> Path:
    """A binary transient raw file in ngspice's layout."""
    names = ["time", *vectors]
    header = (f"Title: synthetic\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
              f"No. Variables: {len(names)}\nNo. Points: {len(time)}\nVariables:\n"
              + "".join(f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}\n" for k, name in enumerate(names))
              + "Binary:\n")
    data = np.column_stack([np.asarray(time, dtype=float)] + [np.asarray(wave, dtype=float)
                                                              for wave in vectors.values()])
    path.write_bytes(header.encode() + data.astype("<f8").tobytes())
    return path


def ideal_ramps(spans: list, insides: list, rising: bool, top: float = 1.0) -> tuple:
    """One straight output edge per copy, one after the other, with insides[k] samples between 20% and 80%.

    Each edge swings to top of VDD over spans[k] / 0.6, so spans[k] lies between its slew crossings.
    """
    time, edges, start = [0.0], [], 1 * NS
    for span, inside in zip(spans, insides):
        ramp = span / 0.6
        time += [start, *np.linspace(start + 0.2 * ramp, start + 0.8 * ramp, inside + 2)[1:-1], start + ramp]
        edges.append((start, start + ramp))
        start += 2 * ramp
    time.append(start)
    time = np.array(time)
    waves = []
    for first, last in edges:
        wave = np.interp(time, [first, last], [0.0, top * VDD])
        waves.append(wave if rising else VDD - wave)
    return time, waves


THRESHOLDS = {"slew_lower": {"rise": 0.2, "fall": 0.2}, "slew_upper": {"rise": 0.8, "fall": 0.8}}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_edge_counts_of_each_copy(edge):
    spans = [0.5 * NS, 2 * NS, 1 * NS]
    time, waves = ideal_ramps(spans, [49, 50, 51], edge == "rise")
    found = offgrid.edge_counts(time, waves, VDD, edge, THRESHOLDS, "run")
    assert [inside for inside, _ in found] == [49, 50, 51]
    assert [span for _, span in found] == pytest.approx(spans, rel=1e-9, abs=0)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_edge_without_its_first_crossing(edge):
    # The second copy stops short of the 20% level, at 15% of VDD on a rise and at 50% on a fall
    top = 0.15 if edge == "rise" else 0.5
    time, waves = ideal_ramps([1 * NS, 1 * NS], [60, 60], edge == "rise")
    _, partial = ideal_ramps([1 * NS, 1 * NS], [60, 60], edge == "rise", top)
    with pytest.raises(CheckError, match="run copy 1 output: never crosses"):
        offgrid.edge_counts(time, [waves[0], partial[1]], VDD, edge, THRESHOLDS, "run")


def test_garbled_edge():
    time, waves = ideal_ramps([1 * NS], [60], True)
    waves[0][5] = math.nan
    with pytest.raises(CheckError, match="not finite"):
        offgrid.edge_counts(time, waves, VDD, "rise", THRESHOLDS, "run")
    with pytest.raises(CheckError, match="shape"):
        offgrid.edge_counts(time[:-1], [waves[0]], VDD, "rise", THRESHOLDS, "run")


def test_slew_thresholds_come_from_the_library():
    text = replace_once(dummy_text(), "slew_lower_threshold_pct_fall : 20;", "slew_lower_threshold_pct_fall : 10;")
    text = replace_once(text, "slew_upper_threshold_pct_rise : 80;", "slew_upper_threshold_pct_rise : 70;")
    assert offgrid.slew_thresholds(libparse.parse(text, LIBRARY)) == {
        "slew_lower": {"rise": 0.2, "fall": 0.1}, "slew_upper": {"rise": 0.7, "fall": 0.8}}


@pytest.mark.parametrize("value", ["0", "100", "-5"])
def test_slew_threshold_outside_the_swing(value):
    text = replace_once(dummy_text(), "slew_upper_threshold_pct_fall : 80;", f"slew_upper_threshold_pct_fall : {value};")
    with pytest.raises(CheckError, match="slew_upper_threshold_pct_fall"):
        offgrid.slew_thresholds(libparse.parse(text, LIBRARY))


def test_raw_edge_counts_read_back(tmp_path):
    time, waves = ideal_ramps([1 * NS, 0.4 * NS], [49, 50], False)
    path = write_raw(tmp_path / "offgrid.raw", time, {"v(y_0)": waves[0], "v(y_1)": waves[1], "v(a_0)": waves[1]})
    found = offgrid.raw_edge_counts(path, 2, "Y", VDD, "fall", THRESHOLDS, "run")
    assert [inside for inside, _ in found] == [49, 50]


def test_raw_file_that_is_missing(tmp_path):
    with pytest.raises(CheckError, match="cannot read raw file"):
        offgrid.raw_edge_counts(tmp_path / "offgrid.raw", 1, "Y", VDD, "fall", THRESHOLDS, "run")


def test_raw_file_without_a_copy(tmp_path):
    time, waves = ideal_ramps([1 * NS, 1 * NS], [60, 60], True)
    path = write_raw(tmp_path / "offgrid.raw", time, {"v(y_0)": waves[0], "v(a_1)": waves[1]})
    with pytest.raises(CheckError, match=r"no vector v\(y_1\)"):
        offgrid.raw_edge_counts(path, 2, "Y", VDD, "rise", THRESHOLDS, "run")


def test_raw_file_cut_short(tmp_path):
    time, waves = ideal_ramps([1 * NS], [60], True)
    path = write_raw(tmp_path / "offgrid.raw", time, {"v(y_0)": waves[0]})
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(CheckError, match="bytes short"):
        offgrid.raw_edge_counts(path, 1, "Y", VDD, "rise", THRESHOLDS, "run")


def test_raw_file_of_another_analysis(tmp_path):
    time, waves = ideal_ramps([1 * NS], [60], True)
    path = write_raw(tmp_path / "offgrid.raw", time, {"v(y_0)": waves[0]})
    path.write_bytes(path.read_bytes().replace(b"\t0\ttime\ttime", b"\t0\tv-sweep\tvoltage"))
    with pytest.raises(CheckError, match="not time"):
        offgrid.raw_edge_counts(path, 1, "Y", VDD, "rise", THRESHOLDS, "run")


def test_raw_file_of_two_plots(tmp_path):
    time, waves = ideal_ramps([1 * NS], [60], True)
    path = write_raw(tmp_path / "offgrid.raw", time, {"v(y_0)": waves[0]})
    path.write_bytes(path.read_bytes() * 2)
    with pytest.raises(CheckError, match="2 plots"):
        offgrid.raw_edge_counts(path, 1, "Y", VDD, "rise", THRESHOLDS, "run")


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_of_unequal_runs(order):
    entries = [(1.2 * NS, 55), (1.5 * NS, 70), (0.9 * NS, 50)][::order]
    assert offgrid.slowest(entries) == (1.5 * NS, 70)


def test_slowest_of_no_run():
    with pytest.raises(CheckError, match="no run"):
        offgrid.slowest([])


def test_deck_writes_the_outputs(dummy_environment):
    job = hand_job(ODD_STOPS[0])
    lines = job.deck.splitlines()
    [tran] = [k for k, line in enumerate(lines) if line.startswith("tran ")]
    assert lines.index("set filetype=binary") < tran
    assert lines[tran + 1] == "write offgrid.raw v(y_0) v(y_1) v(y_2)"
    assert job.outputs == ["offgrid.txt", "offgrid.raw"]


def test_deck_at_a_given_step(dummy_environment):
    default = hand_job(ODD_STOPS[0])
    top = libparse.parse(dummy_text(), LIBRARY)
    rise, _ = offgrid.table_pairs(top, Path(LIBRARY))
    ports = checks.subckt_ports(SUBCKT, checks.variant_netlist(SUBCKT))
    job = offgrid.direct_job(SETTING, top, rise, {}, "fall", HAND_POINTS[:1], ports, ODD_STOPS[0], 1.5 * PS)
    step, stop, measured = deck_times(job.deck)
    assert step == pytest.approx(1.5 * PS, rel=1e-6, abs=0) and job.tag["tmax"] == 1.5 * PS
    assert step < deck_times(default.deck)[0]
    assert stop == pytest.approx(ODD_STOPS[0] + checks.RUN_PAST_STEPS * step, rel=1e-6, abs=0)
    assert measured == [ODD_STOPS[0]]
    assert job.tag["points"] == HAND_POINTS[:1]


@pytest.mark.parametrize("step", [0.0, -1 * PS, math.nan, math.inf])
def test_deck_at_a_step_that_is_no_time(dummy_environment, step):
    top = libparse.parse(dummy_text(), LIBRARY)
    rise, _ = offgrid.table_pairs(top, Path(LIBRARY))
    ports = checks.subckt_ports(SUBCKT, checks.variant_netlist(SUBCKT))
    with pytest.raises(CheckError, match="maximum step"):
        offgrid.direct_job(SETTING, top, rise, {}, "fall", HAND_POINTS[:1], ports, ODD_STOPS[0], step)


class FakeSpice:
    """Stands in for ngspice.run_all with ideal edges, sampled as the test asks.

    Each copy's transition between its slew crossings is its input transition.
    A run reports its maximum step as the delay of every copy and adds it to the transition, so a
    value shows which run it came from.
    """

    def __init__(self, folder: Path, inside, settled=lambda job: True, vectors=True, raw_file=True):
        self.folder, self.inside, self.settled = folder, inside, settled
        self.vectors, self.raw_file = vectors, raw_file
        self.calls = []

    def __call__(self, jobs, workers, label="ngspice", use_cache=True):
        self.calls.append((label, list(jobs)))
        results = []
        for n, job in enumerate(jobs):
            folder = self.folder / f"call{len(self.calls)}-job{n}"
            folder.mkdir(parents=True)
            files = {name: folder / name for name in job.outputs}
            self.write(job, files)
            results.append(ngspice.Result(job, folder, files, 0.0, False))
        return results

    def write(self, job: ngspice.Job, files: dict) -> None:
        points, rail, step = job.tag["points"], job.tag["rail"], job.tag["tmax"]
        spans = [slew for slew, _ in points]
        final = rail if self.settled(job) else 0.5 * VDD
        files["offgrid.txt"].write_text("".join(f"final{k} = {final:.12e}\ndelay{k} = {step:.12e}\n"
                                                f"edge{k} = {span + step:.12e}\n" for k, span in enumerate(spans)))
        if self.raw_file:
            time, waves = ideal_ramps(spans, [self.inside(job, k) for k in range(len(points))], rail > 0)
            vectors = {f"v(y_{k})": wave for k, wave in enumerate(waves) if self.vectors or k}
            write_raw(files["offgrid.raw"], time, vectors)


def is_rerun(job: ngspice.Job) -> bool:
    return len(job.tag["points"]) == 1


def rise_copy(job: ngspice.Job, k: int, rise_points: list) -> int | None:
    """Index of the copy among the rise plan's points, or None for the fall plan."""
    if job.tag["rail"] == 0:
        return None
    return rise_points.index(job.tag["points"][k])


def short_first_copy(rerun_inside):
    """49 points on the rise plan's first copy, 50 on its second and 60 elsewhere, then rerun_inside(job)."""
    rise_points = offgrid.draw_points(RISE_SLEWS, RISE_LOADS, RISE_STREAM)

    def inside(job, k):
        if is_rerun(job):
            return rerun_inside(job)
        return {0: 49, 1: 50}.get(rise_copy(job, k, rise_points), 60)
    return inside


@pytest.fixture
def plans(library):
    return offgrid.library_plans(SETTING, library)


def run_fake(monkeypatch, tmp_path, plans, inside, **options) -> tuple:
    fake = FakeSpice(tmp_path / "runs", inside, **options)
    monkeypatch.setattr(ngspice, "run_all", fake)
    return fake, offgrid.compare(SETTING, plans, 2)


def test_copy_under_the_edge_points_is_run_again(monkeypatch, tmp_path, plans):
    fake, (points, reruns) = run_fake(monkeypatch, tmp_path, plans, short_first_copy(lambda job: 50))
    rise = plans[0]
    first, second = rise.points[:2]

    # One batch of first runs, then one of re-runs holding the short copy alone
    assert [label for label, _ in fake.calls] == ["off-grid check", "off-grid re-run"]
    [job] = fake.calls[1][1]
    assert job.tag["points"] == [first]
    assert job.tag["tmax"] == pytest.approx(first[0] / measure.EDGE_POINTS, rel=1e-9, abs=0)
    assert job.tag["tstop"] == pytest.approx(offgrid.stop_time(rise.top, rise.pair, [first]), rel=1e-12, abs=0)

    [rerun] = reruns
    assert (rerun.run.plan, rerun.index, rerun.before, rerun.after) == (rise, 0, 49, 50)
    assert rerun.step == job.tag["tmax"]

    # The re-run's values stand for the short copy and the copy at 50 keeps its own
    first_step = fake.calls[0][1][0].tag["tmax"]
    assert [points[0].direct, points[1].direct] == pytest.approx([job.tag["tmax"], first[0] + job.tag["tmax"]],
                                                                 rel=1e-9, abs=0)
    assert (points[0].edge_points, points[1].edge_points) == (50, 50)
    assert [points[2].direct, points[3].direct] == pytest.approx([first_step, second[0] + first_step],
                                                                 rel=1e-9, abs=0)
    assert (points[2].edge_points, points[3].edge_points) == (50, 50)
    assert {item.edge_points for item in points[4:]} == {60}


def test_short_copies_of_one_round_share_a_batch(monkeypatch, tmp_path, plans):
    rise_points = plans[0].points

    def inside(job, k):
        if is_rerun(job):
            return 50
        return 30 if rise_copy(job, k, rise_points) in (3, 7) or (job.tag["rail"] == 0 and k == 5) else 60
    fake, (_, reruns) = run_fake(monkeypatch, tmp_path, plans, inside)
    assert [label for label, _ in fake.calls] == ["off-grid check", "off-grid re-run"]
    assert sorted(job.tag["points"][0] for job in fake.calls[1][1]) == sorted(
        [rise_points[3], rise_points[7], plans[1].points[5]])
    assert [(rerun.run.plan.pair.edge, rerun.index, rerun.before) for rerun in reruns] == [
        ("rise", 3, 30), ("rise", 7, 30), ("fall", 5, 30)]


def test_rerun_halves_its_step_until_it_has_the_points(monkeypatch, tmp_path, plans):
    rise = plans[0]
    span = rise.points[0][0]

    def rerun_inside(job):
        return 99 if job.tag["tmax"] < 0.75 * span / measure.EDGE_POINTS else 49
    fake, (points, [rerun]) = run_fake(monkeypatch, tmp_path, plans, short_first_copy(rerun_inside))
    steps = [job.tag["tmax"] for _, jobs in fake.calls[1:] for job in jobs]
    assert steps == pytest.approx([span / 50, span / 100], rel=1e-9, abs=0)
    assert (rerun.before, rerun.after, rerun.step) == (49, 99, steps[1])
    assert points[0].direct == pytest.approx(steps[1], rel=1e-9, abs=0)
    assert points[0].edge_points == 99


def test_rerun_still_short_after_its_tries(monkeypatch, tmp_path, plans):
    fake = FakeSpice(tmp_path / "runs", short_first_copy(lambda job: 49))
    monkeypatch.setattr(ngspice, "run_all", fake)
    slew, load = plans[0].points[0]
    where = f"{LIBRARY} {SUBCKT} A-Y/rise input fall side none at {slew:.4g} s, {load:.4g} F: 49 edge points"
    with pytest.raises(CheckError, match=re.escape(where)):
        offgrid.compare(SETTING, plans, 2)
    steps = [job.tag["tmax"] for _, jobs in fake.calls[1:] for job in jobs]
    assert steps == pytest.approx([slew / 50 / 2 ** k for k in range(offgrid.EDGE_TRIES)], rel=1e-9, abs=0)


def test_rerun_that_has_not_settled_doubles_its_stop_time(monkeypatch, tmp_path, plans):
    def settled(job):
        return not is_rerun(job) or job.tag["tstop"] > 3 * offgrid.stop_time(plans[0].top, plans[0].pair,
                                                                             job.tag["points"])
    fake, (points, [rerun]) = run_fake(monkeypatch, tmp_path, plans, short_first_copy(lambda job: 50),
                                       settled=settled)
    stops = [job.tag["tstop"] for _, jobs in fake.calls[1:] for job in jobs]
    planned = offgrid.stop_time(plans[0].top, plans[0].pair, plans[0].points[:1])
    assert stops == pytest.approx([planned, 2 * planned, 4 * planned], rel=1e-12, abs=0)
    assert len({job.tag["tmax"] for _, jobs in fake.calls[1:] for job in jobs}) == 1
    assert rerun.after == 50 and points[0].edge_points == 50


def test_rerun_that_never_settles(monkeypatch, tmp_path, plans):
    fake = FakeSpice(tmp_path / "runs", short_first_copy(lambda job: 50), settled=lambda job: not is_rerun(job))
    monkeypatch.setattr(ngspice, "run_all", fake)
    with pytest.raises(CheckError, match=f"did not settle within {offgrid.STOP_TRIES} doublings.*A-Y/rise"):
        offgrid.compare(SETTING, plans, 2)
    assert len(fake.calls) == 2 + offgrid.STOP_TRIES


@pytest.mark.parametrize("options, message", [
    ({"raw_file": False}, "cannot read raw file"),
    ({"vectors": False}, r"no vector v\(y_0\)"),
])
def test_run_without_its_waveforms_fails(monkeypatch, tmp_path, plans, options, message):
    with pytest.raises(CheckError, match=message):
        run_fake(monkeypatch, tmp_path, plans, lambda job, k: 60, **options)


def test_rerun_report(library, monkeypatch, tmp_path, capsys):
    fake = FakeSpice(tmp_path / "runs", short_first_copy(lambda job: 50))
    monkeypatch.setattr(ngspice, "run_all", fake)
    assert offgrid.main(Arguments()) == 0
    output = capsys.readouterr().out
    assert figures(output)["rerun_copies"] == 1
    slew, load = offgrid.draw_points(RISE_SLEWS, RISE_LOADS, RISE_STREAM)[0]
    lines = output.splitlines()
    assert "* re-run for too few edge points: 1 copies" in lines
    assert (f"* re-run {LIBRARY} {SUBCKT} A-Y/rise input fall side none at {slew:.4g} s, {load:.4g} F: "
            f"49 edge points, then 50 at a step of {slew / 50:.4g} s") in lines

    with open(library.parent.parent / "reports" / "offgrid" / f"{CORNER}.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert [row["edge_points"] for row in rows[:4]] == ["50", "50", "50", "50"]
    assert {row["edge_points"] for row in rows[4:]} == {"60"}


def test_short_raw_stops_the_check(library, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(ngspice, "run_all", FakeSpice(tmp_path / "runs", lambda job, k: 60, raw_file=False))
    assert offgrid.main(Arguments()) == 1
    captured = capsys.readouterr()
    assert "cannot read raw file" in captured.err.splitlines()[-1]
    assert "worst_pct" not in captured.out and "rerun_copies" not in captured.out


def test_coarse_step_is_run_again(library, capsys):
    # A rise transition table ten times too slow gives the first run a step set by the ramps alone,
    # about 30 points across the fastest edge, so ngspice itself must run those copies again.
    library.write_text(replace_once(library.read_text(), '"0.2, 0.2, 0.2, 0.2", "0.5, 0.5, 0.5, 0.5"',
                                    '"2, 2, 2, 2", "5, 5, 5, 5"'))
    assert offgrid.main(Arguments()) == 0
    output = capsys.readouterr().out
    found = figures(output)
    assert found["rerun_copies"] > 0
    assert f"* re-run for too few edge points: {found['rerun_copies']:.0f} copies" in output.splitlines()
    with open(library.parent.parent / "reports" / "offgrid" / f"{CORNER}.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert min(int(row["edge_points"]) for row in rows) >= measure.EDGE_POINTS
    for row in rows:
        if row["kind"] == "slew":
            assert float(row["direct_s"]) == pytest.approx(float(row["slew_s"]), rel=1e-5, abs=0)
        else:
            assert abs(float(row["direct_s"])) < 1e-3 * PS


# ---------------------------------------------------------------------------
# Seed from the caller
# ---------------------------------------------------------------------------

class SeededArguments(Arguments):
    def __init__(self, seed):
        self.seed = seed


def drawn_rows(library: Path, arguments, capsys) -> tuple:
    assert offgrid.main(arguments) == 0
    output = capsys.readouterr().out
    with open(library.parent.parent / "reports" / "offgrid" / f"{CORNER}.csv", newline="") as handle:
        rows = [(row["where"].split(" at ")[0], row["slew_s"], row["load_f"]) for row in csv.DictReader(handle)]
    return output, rows


def test_seed_comes_from_the_arguments(library, capsys):
    output, default = drawn_rows(library, Arguments(), capsys)
    assert "* seed 1" in output.splitlines()
    assert drawn_rows(library, SeededArguments(1), capsys)[1] == default
    output, other = drawn_rows(library, SeededArguments(2), capsys)
    assert "* seed 2" in output.splitlines()
    assert len(other) == len(default) == 48
    assert [row[0] for row in other] == [row[0] for row in default]
    assert all(first[1:] != second[1:] for first, second in zip(other[::2], default[::2]))


@pytest.mark.parametrize("seed", [-1, "one"])
def test_unusable_seed_fails(library, capsys, seed):
    assert offgrid.main(SeededArguments(seed)) == 1
    captured = capsys.readouterr()
    assert "seed" in captured.err.splitlines()[-1]
    assert "worst_pct" not in captured.out


# ---------------------------------------------------------------------------
# Named cases
# ---------------------------------------------------------------------------

DUMMY_CASE = {"name": "dummy_rise_middle", "cell": SUBCKT, "corner": CORNER, "related_pin": "A", "edge": "rise",
              "transition_s": 1.7e-9, "load_f": 5e-15, "origin": "hand case of the ideal dummy"}


def toml_value(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"').replace("\n", "\\n") + '"'
    return repr(value)


def cases_text(*entries) -> str:
    return "".join("[[case]]\n" + "".join(f"{key} = {toml_value(value)}\n" for key, value in entry.items()) + "\n"
                   for entry in entries)


def write_cases(path: Path, *entries) -> Path:
    path.write_text(cases_text(*entries))
    return path


def test_repository_cases_hold_the_review_point():
    cases = offgrid.read_cases()
    assert cases[0] == offgrid.Case("r5_inv_1_ln150_fall", "rb_hd__inv_1_ln150", "tt_025C_0v40", "A", "fall",
                                    134e-6, 97e-15, cases[0].origin)
    assert cases[0].origin.strip()


def test_case_joins_its_pair(dummy_environment, tmp_path):
    cases = offgrid.read_cases(write_cases(tmp_path / "cases.toml", DUMMY_CASE))
    top = libparse.parse(dummy_text(), LIBRARY)
    rise, fall = offgrid.table_pairs(top, Path(LIBRARY))
    assert offgrid.matching_cases(cases, CORNER, rise) == cases
    assert offgrid.matching_cases(cases, CORNER, fall) == []
    plan = offgrid.plan_pair(top, rise, cases=cases)
    assert plan.points[:12] == offgrid.draw_points(RISE_SLEWS, RISE_LOADS, RISE_STREAM)
    assert plan.points[12:] == [(1.7e-9, 5e-15)]
    assert plan.names == [None] * 12 + ["dummy_rise_middle"]


@pytest.mark.parametrize("key, value", [("cell", "rb_hd__dummy_1_ln180"), ("corner", "tt_025C_0v50"),
                                        ("related_pin", "B"), ("edge", "fall")])
def test_case_of_another_pair(tmp_path, key, value):
    cases = offgrid.read_cases(write_cases(tmp_path / "cases.toml", {**DUMMY_CASE, key: value}))
    rise, _ = pairs_of(dummy_text())
    assert offgrid.matching_cases(cases, CORNER, rise) == []


@pytest.mark.parametrize("slew, load, inside", [
    (RISE_SLEWS[0], RISE_LOADS[0], True),
    (RISE_SLEWS[-1], RISE_LOADS[-1], True),
    (RISE_SLEWS[0] * (1 - 1e-6), RISE_LOADS[1], False),
    (RISE_SLEWS[-1] * (1 + 1e-6), RISE_LOADS[1], False),
    (RISE_SLEWS[1], RISE_LOADS[0] * (1 - 1e-6), False),
    (RISE_SLEWS[1], RISE_LOADS[-1] * (1 + 1e-6), False),
])
def test_case_at_and_past_the_index_ends(tmp_path, slew, load, inside):
    cases = offgrid.read_cases(write_cases(tmp_path / "cases.toml",
                                           {**DUMMY_CASE, "transition_s": slew, "load_f": load}))
    rise, fall = pairs_of(dummy_text())
    assert offgrid.matching_cases(cases, CORNER, fall) == []
    if inside:
        assert offgrid.matching_cases(cases, CORNER, rise) == cases
    else:
        with pytest.raises(CheckError, match="dummy_rise_middle .* outside the index"):
            offgrid.matching_cases(cases, CORNER, rise)


def without(key: str) -> dict:
    return {name: value for name, value in DUMMY_CASE.items() if name != key}


GARBLED_CASES = [
    pytest.param("", "nothing else", id="empty"),
    pytest.param("[[case]\nname = 1\n", "cases.toml", id="not toml"),
    pytest.param(b"\xff\xfe", "cases.toml", id="not utf-8"),
    pytest.param(cases_text(DUMMY_CASE) + "[other]\nkey = 1\n", "nothing else", id="other table"),
    pytest.param("case = 3\n", "nothing else", id="case not a list"),
    pytest.param("case = [1]\n", "not a table", id="case not a table"),
    pytest.param(cases_text(without("load_f")), "missing", id="no load"),
    pytest.param(cases_text(without("origin")), "missing", id="no origin"),
    pytest.param(cases_text({**DUMMY_CASE, "output_pin": "Y"}), "unknown", id="unknown key"),
    pytest.param(cases_text({**DUMMY_CASE, "transition_s": "1.7e-9"}), "positive number", id="quoted number"),
    pytest.param(cases_text({**DUMMY_CASE, "transition_s": -1.7 * NS}), "positive number", id="negative"),
    pytest.param(cases_text({**DUMMY_CASE, "load_f": 0.0}), "positive number", id="zero load"),
    pytest.param(cases_text({**DUMMY_CASE, "load_f": True}), "positive number", id="boolean load"),
    pytest.param(cases_text(DUMMY_CASE).replace("load_f = 5e-15", "load_f = nan"), "positive number", id="nan"),
    pytest.param(cases_text(DUMMY_CASE).replace("load_f = 5e-15", "load_f = inf"), "positive number", id="inf"),
    pytest.param(cases_text({**DUMMY_CASE, "edge": "falling"}), "neither rise nor fall", id="edge"),
    pytest.param(cases_text({**DUMMY_CASE, "corner": "typical"}), "corner", id="corner"),
    pytest.param(cases_text({**DUMMY_CASE, "name": "two words"}), "not a word", id="name"),
    pytest.param(cases_text({**DUMMY_CASE, "origin": ""}), "one line", id="empty origin"),
    pytest.param(cases_text({**DUMMY_CASE, "origin": "first\nsecond"}), "one line", id="two-line origin"),
    pytest.param(cases_text({**DUMMY_CASE, "cell": 7}), "one line", id="cell not text"),
    pytest.param(cases_text(DUMMY_CASE, {**DUMMY_CASE, "edge": "fall"}), "twice", id="name twice"),
]


@pytest.mark.parametrize("text, message", GARBLED_CASES)
def test_garbled_cases_file(tmp_path, text, message):
    path = tmp_path / "cases.toml"
    path.write_bytes(text if isinstance(text, bytes) else text.encode())
    with pytest.raises(CheckError, match=message):
        offgrid.read_cases(path)


def test_missing_cases_file(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        offgrid.read_cases(tmp_path / "cases.toml")


def test_case_runs_with_the_check(library, tmp_path, monkeypatch, capsys):
    review = offgrid.read_cases()[0]
    review_entry = {"name": review.name, "cell": review.cell, "corner": review.corner, "related_pin": review.pin,
                    "edge": review.edge, "transition_s": review.slew, "load_f": review.load, "origin": review.origin}
    monkeypatch.setattr(offgrid, "CASES_FILE", write_cases(tmp_path / "cases.toml", DUMMY_CASE, review_entry))
    assert offgrid.main(Arguments()) == 0
    output = capsys.readouterr().out
    assert figures(output)["points"] == 25
    lines = output.splitlines()
    assert f"* case dummy_rise_middle added to {LIBRARY} {SUBCKT} A-Y/rise (hand case of the ideal dummy)" in lines
    assert f"* case r5_inv_1_ln150_fall matches no table pair at {CORNER}" in lines

    with open(library.parent.parent / "reports" / "offgrid" / f"{CORNER}.csv", newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if " case dummy_rise_middle at " in row["where"]]
    assert [row["kind"] for row in rows] == ["delay", "slew"]
    assert float(rows[1]["direct_s"]) == pytest.approx(1.7 * NS, rel=1e-5, abs=0)
    assert float(rows[0]["slew_s"]) == pytest.approx(1.7 * NS, rel=1e-6, abs=0)
    assert float(rows[0]["load_f"]) == pytest.approx(5 * FF, rel=1e-6, abs=0)


@pytest.mark.parametrize("entries, message", [
    ((DUMMY_CASE, {**DUMMY_CASE, "name": "past_the_top", "transition_s": 3.1 * NS}), "past_the_top .* outside"),
    (({**DUMMY_CASE, "edge": "sideways"},), "neither rise nor fall"),
    ((), "nothing else"),
])
def test_case_problem_stops_the_check(library, tmp_path, monkeypatch, capsys, entries, message):
    monkeypatch.setattr(offgrid, "CASES_FILE", write_cases(tmp_path / "cases.toml", *entries))
    assert offgrid.main(Arguments()) == 1
    captured = capsys.readouterr()
    assert re.search(message, captured.err.splitlines()[-1])
    assert "worst_pct" not in captured.out


def test_missing_cases_file_stops_the_check(library, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(offgrid, "CASES_FILE", tmp_path / "cases.toml")
    assert offgrid.main(Arguments()) == 1
    captured = capsys.readouterr()
    assert "named cases" in captured.err and "missing" in captured.err
    assert "worst_pct" not in captured.out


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
