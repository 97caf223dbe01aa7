# ---------------------------------------------------------------------------
# test_interp.py  table look-up against hand values and OpenSTA
# ---------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rockbottom import libparse
from rockbottom.interp import InterpolationError, bilinear, brackets, interval, multilinear

CASES = Path(__file__).parent / "cases"

# Non-uniform index, three by four so a transposed table cannot pass
INDEX_1 = [1.0, 2.0, 5.0]
INDEX_2 = [10.0, 30.0, 40.0, 80.0]
VALUES  = [[1.0, 2.0,  4.0,  5.0],
           [3.0, 7.0,  8.0, 11.0],
           [6.0, 9.0, 15.0, 20.0]]


# ---------------------------------------------------------------------------
# Hand values
# ---------------------------------------------------------------------------

# Each value is (1-u)(1-v) a + u(1-v) b + (1-u) v c + u v d over the corners of
# its interval, with the shares u and v and the corners given alongside.
@pytest.mark.parametrize("x, y, expected", [
    (1.5,  15.0,  2.625),    # first interval of both, u 0.5, v 0.25, corners 1 3 2 7
    (4.25, 50.0, 14.375),    # last interval of both, u 0.75, v 0.25, corners 8 15 11 20
    (1.25, 70.0,  6.125),    # first by last, u 0.25, v 0.75, corners 4 8 5 11
    (3.5,  20.0,  6.25),     # last by first, u 0.5, v 0.5, corners 3 6 7 9
    (5.0,  35.0, 12.0),      # top of index_1, half-way from 9 to 15
    (3.5,  80.0, 15.5),      # top of index_2, half-way from 11 to 20
    (5.0,  80.0, 20.0),      # top corner
    (1.0,  10.0,  1.0),      # bottom corner
])
def test_hand_values(x, y, expected):
    assert bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(expected, rel=1e-12, abs=0)


def test_every_grid_point_gives_its_entry():
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(VALUES[i][j], rel=1e-12, abs=0)


def test_intervals():
    assert [interval(INDEX_1, x) for x in (1.0, 1.5, 2.0, 4.9, 5.0)] == [0, 0, 1, 1, 1]
    assert [interval(INDEX_2, y) for y in (10.0, 30.0, 39.0, 40.0, 80.0)] == [0, 1, 1, 2, 2]


@pytest.mark.parametrize("x, y", [
    (INDEX_1[0] * (1 - 1e-12), 20.0),
    (INDEX_1[-1] * (1 + 1e-12), 20.0),
    (1.5, INDEX_2[0] * (1 - 1e-12)),
    (1.5, INDEX_2[-1] * (1 + 1e-12)),
    (math.nan, 20.0),
    (1.5, math.inf),
])
def test_query_outside_the_index(x, y):
    with pytest.raises(InterpolationError):
        bilinear(INDEX_1, INDEX_2, VALUES, x, y)


@pytest.mark.parametrize("index_1, index_2, values", [
    ([1.0], INDEX_2, [VALUES[0]]),
    (INDEX_1, [10.0], [[1.0], [3.0], [6.0]]),
    ([1.0, 2.0, 2.0], INDEX_2, VALUES),
    ([1.0, 5.0, 2.0], INDEX_2, VALUES),
    (INDEX_1, [80.0, 40.0, 30.0, 10.0], VALUES),
    ([1.0, 2.0, math.nan], INDEX_2, VALUES),
    (INDEX_1, [10.0, 30.0, 40.0, math.inf], VALUES),
    ([[1.0, 2.0, 5.0]], INDEX_2, VALUES),
    (INDEX_1, INDEX_2, [list(row) for row in zip(*VALUES)]),
    (INDEX_1, INDEX_2, VALUES[:2]),
    (INDEX_1, INDEX_2, [row[:3] for row in VALUES]),
    (INDEX_1, INDEX_2, [VALUES[0], VALUES[1], [6.0, 9.0, math.nan, 20.0]]),
    (INDEX_1, INDEX_2, [VALUES[0], VALUES[1], [6.0, 9.0, 15.0, -math.inf]]),
])
def test_garbled_input(index_1, index_2, values):
    with pytest.raises(InterpolationError):
        bilinear(index_1, index_2, values, 1.5, 15.0)


# ---------------------------------------------------------------------------
# OpenSTA
# ---------------------------------------------------------------------------

# The point lies in the last interval of both axes of every table.
STA_SLEW = 2.3               # ns
STA_LOAD = 0.021             # pF
DIGITS   = 6

# OpenSTA holds tables, indexes and its sums as 32-bit floats in seconds and
# farads, so its value is off by up to a few parts in 1e7 before printing.
STA_FLOAT_RTOL = 1e-6

NETLIST = """\
module top (a, y);
  input a;
  output y;
  inv u1 (.A(a), .Y(y));
endmodule
"""

SCRIPT = f"""\
read_liberty {{library}}
read_verilog top.v
link_design top
set_input_transition {STA_SLEW} [get_ports a]
set_load {STA_LOAD} [get_ports y]
report_dcalc -from u1/A -to u1/Y -digits {DIGITS}
"""

ARC = re.compile(r"^A ([v^]) -> Y ([v^])$")
TABLE_VALUE = re.compile(r"^Table value = (\S+)$")
RESULT = re.compile(r"^(Delay|Slew) = \S+$")


def sta_values(text: str) -> dict:
    """Table value of each (output edge, delay or slew) from report_dcalc."""
    found = {}
    edge = pending = None
    for line in (line.strip() for line in text.splitlines()):
        arc = ARC.match(line)
        if arc:
            edge = {"^": "rise", "v": "fall"}[arc.group(2)]
            continue
        table = TABLE_VALUE.match(line)
        if table:
            assert edge is not None and pending is None, f"table value outside an arc: {line!r}"
            pending = float(table.group(1))
            continue
        result = RESULT.match(line)
        if result and pending is not None:
            key = (edge, "delay" if result.group(1) == "Delay" else "slew")
            assert key not in found, f"{key} reported twice"
            found[key] = pending
            pending = None
    return found


def library_tables(path: Path) -> dict:
    """Index and values of each table of the case's inverter, in library units."""
    cell = libparse.read(path).child("cell", "inv")
    (timing,) = cell.child("pin", "Y").children("timing")
    tables = {}
    for table in timing.groups:
        tables[table.kind] = (libparse.floats(table.complex["index_1"][0][0]),
                              libparse.floats(table.complex["index_2"][0][0]),
                              [libparse.floats(row) for row in table.complex["values"][0]])
    return tables


def test_opensta_table_values(tmp_path):
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("sta is not on PATH, so the table look-up cannot be checked against OpenSTA")
    library = CASES / "offgrid_interp.lib"
    (tmp_path / "top.v").write_text(NETLIST)
    (tmp_path / "dcalc.tcl").write_text(SCRIPT.format(library=library))
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", "dcalc.tcl"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    reported = sta_values(result.stdout)
    assert sorted(reported) == [("fall", "delay"), ("fall", "slew"), ("rise", "delay"), ("rise", "slew")], \
        result.stdout

    tables = library_tables(library)
    names = {("rise", "delay"): "cell_rise", ("rise", "slew"): "rise_transition",
             ("fall", "delay"): "cell_fall", ("fall", "slew"): "fall_transition"}
    for key, name in names.items():
        index_1, index_2, values = tables[name]
        assert interval(index_1, STA_SLEW) == len(index_1) - 2
        assert interval(index_2, STA_LOAD) == len(index_2) - 2
        expected = bilinear(index_1, index_2, values, STA_SLEW, STA_LOAD)
        rounding = 0.5 * 10 ** -DIGITS + STA_FLOAT_RTOL * abs(expected)
        assert reported[key] == pytest.approx(expected, rel=0, abs=rounding), name


# ---------------------------------------------------------------------------
# Device tables: brackets and multilinear look-up
# ---------------------------------------------------------------------------

AXIS = [0.15, 0.18, 0.25, 0.40]

# Corners t[i, j, k] of one cell, distinct primes
CELL = np.array([[[1.0, 2.0], [3.0, 5.0]], [[7.0, 11.0], [13.0, 17.0]]])
CELL_AXES = [[0.0, 4.0], [10.0, 20.0], [-1.0, 1.0]]


def test_brackets_hand_values():
    lower, share = brackets(AXIS, [0.15, 0.165, 0.18, 0.2325, 0.25, 0.3625, 0.40], "L")
    assert list(lower) == [0, 0, 1, 1, 2, 2, 2]
    assert share == pytest.approx([0.0, 0.5, 0.0, 0.75, 0.0, 0.75, 1.0], rel=1e-12, abs=1e-15)


def test_brackets_keep_the_query_shape():
    lower, share = brackets(AXIS, [[0.165], [0.3625]], "L")
    assert lower.shape == share.shape == (2, 1)
    assert lower[:, 0].tolist() == [0, 2]


@pytest.mark.parametrize("value", [0.15 - 1e-12, 0.40 + 1e-12, -math.inf, math.inf])
def test_brackets_outside_the_axis(value):
    with pytest.raises(InterpolationError, match="^L: "):
        brackets(AXIS, [0.2, value], "L")


@pytest.mark.parametrize("value, edges, message", [
    (0.15 - 1e-9, (), "lies outside 0.15 to 0.4;"),
    (0.40 + 1e-9, (), "lies outside 0.15 to 0.4;"),
    (0.18 + 1e-9, (0.2,), "lies between 0.18 and 0.25,"),
])
def test_brackets_show_a_query_just_past_a_limit_whole(value, edges, message):
    with pytest.raises(InterpolationError, match=rf"^L: {re.escape(repr(value))} {message}"):
        brackets(AXIS, [0.16, value], "L", edges)
    assert repr(value) not in ("0.15", "0.4", "0.18")


def test_brackets_query_not_finite():
    with pytest.raises(InterpolationError, match="L: a query is not finite"):
        brackets(AXIS, [0.2, math.nan], "L")


def test_edge_on_a_grid_point_closes_both_brackets():
    edges = (0.18, 0.25)
    lower, share = brackets(AXIS, [0.179, 0.18, 0.181, 0.249, 0.25, 0.251], "L", edges)
    assert list(lower) == [0, 1, 1, 1, 2, 2]
    assert share[1] == share[4] == 0.0


@pytest.mark.parametrize("value", [0.18 + 1e-9, 0.2, 0.25 - 1e-9])
def test_edge_inside_a_bracket_is_refused(value):
    with pytest.raises(InterpolationError, match="across the model bin edge at 0.2"):
        brackets(AXIS, [0.16, value], "L", (0.2,))


def test_edge_inside_a_bracket_leaves_its_grid_points():
    lower, share = brackets(AXIS, [0.18, 0.25, 0.16, 0.3], "L", (0.2,))
    assert list(lower) == [1, 2, 0, 2]
    assert share[0] == share[1] == 0.0


def test_edge_inside_the_last_bracket_leaves_the_top_point():
    lower, share = brackets(AXIS, [0.25, 0.40], "L", (0.3,))
    assert list(lower) == [2, 2]
    assert list(share) == [0.0, 1.0]


def test_edges_beyond_the_axis_are_ignored():
    lower, share = brackets(AXIS, [0.16, 0.39], "L", (0.1, 0.5))
    assert list(lower) == [0, 2]


def test_multilinear_hand_value():
    # Shares 0.25, 0.5 and 0.75: along k 1.75 4.5 10 16, along j 3.125 13, along i 5.59375
    assert multilinear(CELL, CELL_AXES, [1.0, 15.0, 0.5], ["i", "j", "k"]) == pytest.approx(5.59375, rel=1e-12)


@pytest.mark.parametrize("x, y", [(1.5, 15.0), (4.25, 50.0), (1.25, 70.0), (3.5, 20.0), (5.0, 80.0)])
def test_multilinear_in_two_axes_is_bilinear(x, y):
    expected = bilinear(INDEX_1, INDEX_2, VALUES, x, y)
    found = multilinear(VALUES, [INDEX_1, INDEX_2], [x, y], ["index_1", "index_2"])
    assert found == pytest.approx(expected, rel=1e-12, abs=0)


def test_multilinear_broadcasts():
    x = np.array([[1.5], [4.25], [5.0]])
    y = np.array([15.0, 80.0])
    found = multilinear(VALUES, [INDEX_1, INDEX_2], [x, y], ["index_1", "index_2"])
    assert found.shape == (3, 2)
    for i in range(3):
        for j in range(2):
            assert found[i, j] == pytest.approx(bilinear(INDEX_1, INDEX_2, VALUES, x[i, 0], y[j]), rel=1e-12)


def test_multilinear_edges_per_axis():
    with pytest.raises(InterpolationError, match="j: .*bin edge"):
        multilinear(CELL, CELL_AXES, [1.0, 15.0, 0.5], ["i", "j", "k"], [(), (12.0,), ()])
    assert multilinear(CELL, CELL_AXES, [1.0, 10.0, 0.5], ["i", "j", "k"], [(), (12.0,), ()]) \
        == pytest.approx(0.75 * 1.75 + 0.25 * 10.0, rel=1e-12)


@pytest.mark.parametrize("table, axes", [
    (CELL[:, :, :1], CELL_AXES),
    (CELL, [[0.0, 4.0], [10.0, 20.0], [-1.0, 0.0, 1.0]]),
    (CELL[0], CELL_AXES),
    (CELL, CELL_AXES[:2]),
    (np.where(CELL == 13.0, math.nan, CELL), CELL_AXES),
    (np.where(CELL == 17.0, math.inf, CELL), CELL_AXES),
    (CELL, [[0.0, 4.0], [20.0, 10.0], [-1.0, 1.0]]),
    (CELL, [[0.0, 4.0], [10.0, 10.0], [-1.0, 1.0]]),
    (CELL, [[0.0, 4.0], [10.0, 20.0], [-1.0, math.nan]]),
])
def test_multilinear_garbled_input(table, axes):
    with pytest.raises(InterpolationError):
        multilinear(table, axes, [1.0, 15.0, 0.5], ["i", "j", "k"])
