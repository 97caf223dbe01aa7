# ---------------------------------------------------------------------------
# test_tables.py  device tables against hand values and direct runs
# ---------------------------------------------------------------------------

import csv
import json
import math
import re
from dataclasses import dataclass
from types import SimpleNamespace

import numpy as np
import pytest

from rockbottom import kit, ngspice, raw
from rockbottom.devices import tables
from rockbottom.interp import InterpolationError
from rockbottom.devices.tables import Junction, QueryError, Table, TableError, UT

NFET = tables.flavour("nfet_01v8")
PFET = tables.flavour("pfet_01v8")

# Hand-built table over the widths of nfet_01v8, whose kit bin edges at
# 0.15, 0.18 and 0.25 um are its L grid points
LENGTHS = (0.15, 0.18, 0.25)
VSB     = (0.0, 0.1, 0.3)
VDS     = (0.0, 0.005, 0.01, 0.015, 0.2)
VGS     = (-0.2, 0.1, 0.5)
SHAPE   = (len(NFET.widths), len(LENGTHS), len(VSB), len(VDS), len(VGS))

# Stored form of each quantity drawn about its own level, so every corner
# differs and no quantity can stand in for another
LEVELS = {"id_w": (-30.0, 6.0), "gm_id": (8.0, 20.0), "gds": (-24.0, 5.0), "cgg": (1e-15, 1e-15),
          "cgs": (-4e-16, 3e-16), "cgd": (-2e-16, 1e-16), "cdd": (6e-16, 4e-16)}

# Grid point the single-axis moves start from (W, L, VSB, VDS, VGS indices)
BASE = (1, 1, 1, 2, 1)

RTOL = 1e-12


def stored_forms(seed: int = 7) -> dict:
    generator = np.random.default_rng(seed)
    return {quantity: low + span * generator.permutation(math.prod(SHAPE)).reshape(SHAPE) / math.prod(SHAPE)
            for quantity, (low, span) in LEVELS.items()}


def flat_junction(flavour: tables.Flavour = NFET) -> Junction:
    reverse = np.array(VDS)
    return Junction(flavour.name, reverse, np.r_[0.0, np.full(reverse.size - 1, 1e-17)],
                    np.r_[0.0, np.full(reverse.size - 1, 1e-18)], np.r_[0.0, np.full(reverse.size - 1, 1e-20)])


def hand_table(stored: dict | None = None, edges: dict | None = None, lengths=LENGTHS) -> Table:
    edges = {width: (0.15, 0.18, 0.25) for width in NFET.widths} if edges is None else edges
    return Table(NFET, np.array(lengths), np.array(VSB), np.array(VDS), np.array(VGS),
                 stored or stored_forms(), flat_junction(), edges)


def hand_pmos(stored: dict | None = None) -> Table:
    """The hand table under pfet_01v8, whose axes then hold VBS, VSD and VSG."""
    return Table(PFET, np.array(LENGTHS), np.array(VSB), np.array(VDS), np.array(VGS), stored or stored_forms(),
                 flat_junction(PFET), {width: (0.15, 0.18, 0.25) for width in PFET.widths})


def unformed(quantity: str, form: float, vds: float) -> float:
    """Quantity from its stored form, as the table defines the forms."""
    if quantity == "id_w":
        return math.exp(form) * -math.expm1(-vds / UT)
    if quantity == "gds":
        return math.exp(form)
    return form


def blend(stored: np.ndarray, axis: int, lower: int, share: float, base=BASE) -> float:
    """Stored form a share of the way from one grid point to the next along one axis."""
    low, high = list(base), list(base)
    low[axis], high[axis] = lower, lower + 1
    return (1 - share) * stored[tuple(low)] + share * stored[tuple(high)]


def query(base=BASE, **moved) -> dict:
    point = {"L": LENGTHS[base[1]], "W": NFET.widths[base[0]], "VSB": VSB[base[2]], "VDS": VDS[base[3]],
             "VGS": VGS[base[4]]}
    point.update(moved)
    return point


def pmos_query(base=BASE, **moved) -> dict:
    point = {"L": LENGTHS[base[1]], "W": PFET.widths[base[0]], "VBS": VSB[base[2]], "VSD": VDS[base[3]],
             "VSG": VGS[base[4]]}
    point.update(moved)
    return point


MAGNITUDES = {"VGS": "VSG", "VDS": "VSD", "VSB": "VBS"}


# ---------------------------------------------------------------------------
# Hand values off the grid
# ---------------------------------------------------------------------------

# (axis, stored-array axis, lower index, share, query value)
OFF_GRID = [
    ("L",   1, 0, 0.25, 0.1575),       # first interval
    ("L",   1, 1, 0.75, 0.2325),       # last interval
    ("VSB", 2, 0, 0.25, 0.025),
    ("VSB", 2, 1, 0.75, 0.25),
    ("VDS", 3, 2, 0.5,  0.0125),
    ("VDS", 3, 3, 0.5,  0.1075),       # last interval
    ("VGS", 4, 0, 0.25, -0.125),
    ("VGS", 4, 1, 0.75, 0.4),          # last interval
]


@pytest.mark.parametrize("quantity", tables.QUANTITIES)
@pytest.mark.parametrize("name, axis, lower, share, value", OFF_GRID)
def test_off_grid_in_one_axis(quantity, name, axis, lower, share, value):
    stored = stored_forms()
    table = hand_table(stored)
    point = query(**{name: value})
    expected = unformed(quantity, blend(stored[quantity], axis, lower, share), point["VDS"])
    assert table.lookup(quantity, **point) == pytest.approx(expected, rel=RTOL, abs=0)


@pytest.mark.parametrize("quantity", tables.QUANTITIES)
def test_every_grid_point_of_every_width(quantity):
    stored = stored_forms()
    table = hand_table(stored)
    for index in np.ndindex(*SHAPE):
        w, l, s, d, g = index
        found = table.lookup(quantity, LENGTHS[l], NFET.widths[w], VGS[g], VDS[d], VSB[s])
        assert found == pytest.approx(unformed(quantity, stored[quantity][index], VDS[d]), rel=RTOL, abs=0)


def test_array_queries_over_mixed_widths():
    stored = stored_forms()
    table = hand_table(stored)
    widths = np.array([[0.42], [1.00]])
    vgs = np.array([-0.2, -0.125, 0.4])
    found = table.lookup("cgg", 0.18, widths, vgs, 0.01, 0.1)
    assert found.shape == (2, 3)
    for row, w in enumerate((0, 2)):
        base = (w, 1, 1, 2, 1)
        expected = [stored["cgg"][w, 1, 1, 2, 0], blend(stored["cgg"], 4, 0, 0.25, base),
                    blend(stored["cgg"], 4, 1, 0.75, base)]
        assert found[row] == pytest.approx(expected, rel=RTOL, abs=0)


def test_width_within_a_micron_millionth_is_the_table_width():
    stored = stored_forms()
    table = hand_table(stored)
    found = table.lookup("gm_id", **query(W=0.65 + 5e-7))
    assert found == pytest.approx(stored["gm_id"][BASE], rel=RTOL, abs=0)


# ---------------------------------------------------------------------------
# Model bin edges in L
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("quantity", tables.QUANTITIES)
@pytest.mark.parametrize("length, lower, share", [
    (0.179, 0, (0.179 - 0.15) / 0.03),     # just below the edge at 0.18
    (0.18,  1, 0.0),                       # on it
    (0.181, 1, (0.181 - 0.18) / 0.07),     # just above it
    (0.25,  1, 1.0),                       # on the top edge
])
def test_edge_on_a_grid_point(quantity, length, lower, share):
    stored = stored_forms()
    table = hand_table(stored)
    expected = unformed(quantity, blend(stored[quantity], 1, lower, share), VDS[BASE[3]])
    assert table.lookup(quantity, **query(L=length)) == pytest.approx(expected, rel=RTOL, abs=0)


@pytest.mark.parametrize("quantity", ("id_w", "gds", "cgd"))
def test_edge_inside_a_bracket(quantity):
    stored = stored_forms()
    edges = {0.42: (0.165,), 0.65: (0.165,), 1.00: ()}
    table = hand_table(stored, edges)
    with pytest.raises(QueryError, match="nfet_01v8 L: .*bin edge at 0.165"):
        table.lookup(quantity, **query(L=0.16))
    with pytest.raises(QueryError, match="bin edge"):
        table.lookup(quantity, **query(L=0.15 + 1e-9))
    with pytest.raises(QueryError, match="bin edge"):
        table.lookup(quantity, **query(L=0.18 - 1e-9))

    # The grid points around the edge, the next bracket and a width without the edge
    for length, l in ((0.15, 0), (0.18, 1)):
        expected = unformed(quantity, stored[quantity][1, l, 1, 2, 1], VDS[2])
        assert table.lookup(quantity, **query(L=length)) == pytest.approx(expected, rel=RTOL, abs=0)
    expected = unformed(quantity, blend(stored[quantity], 1, 1, 0.5), VDS[2])
    assert table.lookup(quantity, **query(L=0.215)) == pytest.approx(expected, rel=RTOL, abs=0)
    expected = unformed(quantity, blend(stored[quantity], 1, 0, 1 / 3, (2, 1, 1, 2, 1)), VDS[2])
    assert table.lookup(quantity, **query(L=0.16, W=1.00)) == pytest.approx(expected, rel=RTOL, abs=0)


@pytest.mark.parametrize("quantity", ("id_w", "gds", "cgd"))
def test_grid_points_of_a_bracket_holding_an_edge(quantity):
    # Both ends of the bracket holding the edge are simulated lengths, so
    # each gives its grid value, the top end of the axis included.
    stored = stored_forms()
    table = hand_table(stored, {width: (0.2,) for width in NFET.widths})
    for length, l in ((0.15, 0), (0.18, 1), (0.25, 2)):
        expected = unformed(quantity, stored[quantity][1, l, 1, 2, 1], VDS[2])
        assert table.lookup(quantity, **query(L=length)) == pytest.approx(expected, rel=RTOL, abs=0), length


def test_kit_edges_by_default():
    table = Table(NFET, np.array((0.15, 0.20, 0.25)), np.array(VSB), np.array(VDS), np.array(VGS),
                  stored_forms(), flat_junction())
    for width in NFET.widths:
        assert {0.15, 0.18, 0.25, 0.5} <= set(table.edges[width])
    with pytest.raises(QueryError, match="bin edge at 0.18"):
        table.lookup("cgg", **query(L=0.17))
    with pytest.raises(QueryError, match="bin edge at 0.18"):
        table.lookup("cgg", **query(L=0.19))
    table.lookup("cgg", **query(L=0.225))


# ---------------------------------------------------------------------------
# Queries outside the grid and garbled input
# ---------------------------------------------------------------------------

OUTSIDE = [("L", 0.15 - 1e-9), ("L", 0.25 + 1e-9), ("VSB", -1e-9), ("VSB", 0.3 + 1e-9),
           ("VDS", -1e-9), ("VDS", 0.2 + 1e-9), ("VGS", -0.2 - 1e-9), ("VGS", 0.5 + 1e-9)]


@pytest.mark.parametrize("quantity", ("id_w", "gds", "cgs"))
@pytest.mark.parametrize("name, value", OUTSIDE)
def test_outside_the_grid(quantity, name, value):
    with pytest.raises(QueryError, match=f"nfet_01v8 {name}: .* lies outside"):
        hand_table().lookup(quantity, **query(**{name: value}))


@pytest.mark.parametrize("name", ("L", "VSB", "VDS", "VGS"))
def test_query_not_finite(name):
    table = hand_table()
    for value in (math.nan, math.inf):
        with pytest.raises(QueryError, match=f"nfet_01v8 {name}: a query is not finite"):
            table.lookup("id_w", **query(**{name: value}))


@pytest.mark.parametrize("quantity", ("id_w", "gds", "cdd"))
@pytest.mark.parametrize("value", (math.nan, math.inf, -math.inf))
def test_table_entry_not_finite(quantity, value):
    stored = stored_forms()
    stored[quantity][1, 2, 2, 4, 2] = value
    with pytest.raises(QueryError, match="not finite"):
        hand_table(stored).lookup(quantity, **query())


@pytest.mark.parametrize("cut", [np.s_[..., :-1], np.s_[..., :-1, :], np.s_[:, :-1]])
def test_table_of_wrong_shape(cut):
    stored = stored_forms()
    stored["cgg"] = stored["cgg"][cut]
    with pytest.raises(QueryError, match="values are"):
        hand_table(stored).lookup("cgg", **query())


@pytest.mark.parametrize("width", (0.5, 0.65 + 2e-6, 0.65 - 2e-6, 0.64, 1.0 + 1e-3, math.nan))
def test_width_not_in_the_table(width):
    with pytest.raises(QueryError, match="not a table width"):
        hand_table().lookup("id_w", **query(W=width))


def test_unknown_quantity():
    with pytest.raises(QueryError, match="no table quantity"):
        hand_table().lookup("gm", **query())


@pytest.mark.parametrize("name, value, message", [
    ("VGS", "0.1", "VGS '0.1' is not a number"),
    ("VDS", True, "VDS True is not a number"),
    ("L", None, "L None is not a number"),
    ("W", [0.65, "a"], "is not a number"),
    ("VSB", [0.1, 0.2, 0.25], "shapes do not broadcast"),
])
def test_garbled_query(name, value, message):
    point = dict(query(VGS=[0.1, 0.2]), **{name: value})
    with pytest.raises(QueryError, match=message):
        hand_table().lookup("cgg", **point)


# ---------------------------------------------------------------------------
# Biases as the device sees them
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("quantity", tables.QUANTITIES)
@pytest.mark.parametrize("name, axis, lower, share, value", OFF_GRID)
def test_pmos_off_grid_by_magnitudes(quantity, name, axis, lower, share, value):
    stored = stored_forms()
    point = pmos_query(**{MAGNITUDES.get(name, name): value})
    expected = unformed(quantity, blend(stored[quantity], axis, lower, share), point["VSD"])
    assert hand_pmos(stored).lookup(quantity, **point) == pytest.approx(expected, rel=RTOL, abs=0)


def test_pmos_signed_gate_bias_is_refused():
    # VSG -0.1 V lies inside the grid, so a signed VGS taken as VSG would be answered without a word
    table = hand_pmos()
    table.lookup("id_w", **pmos_query(VSG=-0.1))
    with pytest.raises(QueryError, match=r"^pfet_01v8: a pMOS query takes the magnitudes VSG, VSD and VBS, "
                                         r"not VGS \(VSG = -VGS\)$"):
        table.lookup("id_w", L=0.18, W=0.64, VGS=-0.1, VSD=0.01, VBS=0.1)


@pytest.mark.parametrize("signed", ("VGS", "VDS", "VSB"))
def test_pmos_refuses_each_nmos_name(signed):
    point = pmos_query()
    point[signed] = point.pop(MAGNITUDES[signed])
    with pytest.raises(QueryError, match=rf"VSG, VSD and VBS, not {signed} \({MAGNITUDES[signed]} = -{signed}\)"):
        hand_pmos().lookup("cgg", **point)

    # Beside the right name as well
    with pytest.raises(QueryError, match=f"not {signed} "):
        hand_pmos().lookup("cgg", **pmos_query(**{signed: 0.1}))


@pytest.mark.parametrize("magnitude", ("VSG", "VSD", "VBS"))
def test_nmos_refuses_each_pmos_name(magnitude):
    signed = {value: key for key, value in MAGNITUDES.items()}[magnitude]
    point = query()
    point[magnitude] = point.pop(signed)
    with pytest.raises(QueryError, match=f"^nfet_01v8: an nMOS query takes VGS, VDS and VSB, not {magnitude}$"):
        hand_table().lookup("cgg", **point)


@pytest.mark.parametrize("pmos", (False, True), ids=("nmos", "pmos"))
@pytest.mark.parametrize("number", (0, 1, 2))
def test_missing_bias(pmos, number):
    table, point = (hand_pmos(), pmos_query()) if pmos else (hand_table(), query())
    name = table.flavour.bias_names[number]
    del point[name]
    with pytest.raises(QueryError, match=f"gives no {name};"):
        table.lookup("gm_id", **point)
    with pytest.raises(QueryError, match=f"gives no {name};"):
        table.lookup("gm_id", **dict(point, **{name: None}))


def test_unknown_bias_name():
    with pytest.raises(QueryError, match="Vgs is no bias of a query, which takes VGS, VDS and VSB"):
        hand_table().lookup("cgg", **query(Vgs=0.1))
    with pytest.raises(QueryError, match="VBD is no bias of a query, which takes VSG, VSD and VBS"):
        hand_pmos().lookup("cgg", **pmos_query(VBD=0.1))


def test_biases_by_position():
    stored = stored_forms()
    expected = unformed("cgd", stored["cgd"][BASE], VDS[BASE[3]])
    point = query()
    assert hand_table(stored).lookup("cgd", point["L"], point["W"], point["VGS"], point["VDS"], point["VSB"]) == \
        pytest.approx(expected, rel=RTOL, abs=0)
    assert hand_table(stored).lookup("cgd", point["L"], point["W"], point["VGS"], point["VDS"], VSB=point["VSB"]) == \
        pytest.approx(expected, rel=RTOL, abs=0)

    with pytest.raises(QueryError, match="never by position"):
        hand_pmos().lookup("cgd", 0.18, 0.64, 0.1, 0.01, 0.1)
    with pytest.raises(QueryError, match="takes 3 biases .* not 4"):
        hand_table().lookup("cgd", 0.18, 0.65, 0.1, 0.01, 0.1, 0.1)
    with pytest.raises(QueryError, match="VGS is given by position and by name"):
        hand_table().lookup("cgd", 0.18, 0.65, 0.1, VGS=0.1, VDS=0.01, VSB=0.1)


PMOS_OUTSIDE = [("VSG", -0.2 - 1e-9), ("VSG", 0.5 + 1e-9), ("VSD", -1e-9), ("VSD", 0.2 + 1e-9),
                ("VBS", -1e-9), ("VBS", 0.3 + 1e-9), ("L", 0.25 + 1e-9)]


@pytest.mark.parametrize("name, value", PMOS_OUTSIDE)
def test_pmos_outside_the_grid(name, value):
    with pytest.raises(QueryError, match=f"^pfet_01v8 {name}: {re.escape(repr(value))} lies outside"):
        hand_pmos().lookup("id_w", **pmos_query(**{name: value}))


@pytest.mark.parametrize("name, value, index", [("VSG", -0.2, 0), ("VSG", 0.5, 2), ("VSD", 0.2, 4), ("VBS", 0.3, 2)])
def test_pmos_grid_ends_themselves(name, value, index):
    stored = stored_forms()
    point = pmos_query(**{name: value})
    where = list(BASE)
    where[{"VBS": 2, "VSD": 3, "VSG": 4}[name]] = index
    expected = unformed("id_w", stored["id_w"][tuple(where)], point["VSD"])
    assert hand_pmos(stored).lookup("id_w", **point) == pytest.approx(expected, rel=RTOL, abs=0)


# ---------------------------------------------------------------------------
# Current form at VDS = 0
# ---------------------------------------------------------------------------

def parabola(vds):
    return 2 - 300 * vds + 5e4 * vds ** 2


@pytest.mark.parametrize("vds", [
    (0.0, 0.005, 0.01, 0.015, 0.2),
    (0.0, 0.004, 0.01, 0.025, 0.1),
    tuple(tables.VDS),
], ids=["even", "uneven", "default"])
def test_limit_at_zero_of_a_parabola(vds):
    # Rows other than the three smallest positive VDS are NaN, so reading one spoils the limit
    vds = np.array(vds)
    rows = np.full(vds.size, math.nan)
    rows[1:4] = parabola(vds[1:4])
    assert float(tables.limit_at_zero(rows, vds)) == pytest.approx(2.0, rel=RTOL, abs=0)

    # Beside a constant column
    columns = np.column_stack([rows, np.where(np.isnan(rows), math.nan, -1.0)])
    assert tables.limit_at_zero(columns, vds) == pytest.approx([2.0, -1.0], rel=RTOL, abs=0)


def test_limit_at_zero_weights_by_hand():
    # Lagrange weights at 0 for 4, 10 and 25 mV: 10*25/(6*21), 4*25/(-6*15), 4*10/(21*15)
    vds = np.array((0.0, 0.004, 0.01, 0.025, 0.1))
    unit = np.vstack([np.full(3, math.nan), np.eye(3), np.full(3, math.nan)])
    expected = (125 / 63, -10 / 9, 8 / 63)
    assert tables.limit_at_zero(unit, vds) == pytest.approx(expected, rel=RTOL, abs=0)
    assert float(tables.limit_at_zero(np.array([math.nan, 1.6, 4.0, 25.75, math.nan]), vds)) == \
        pytest.approx(2.0, rel=RTOL, abs=0)


# ---------------------------------------------------------------------------
# Grid checks
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("vds_sweeps", [
    ((0.0, 0.1, 0.05), (0.005, 0.005, 0.005)),      # exactly three points above 0
    ((0.0, 0.015, 0.005),),
])
def test_grid_with_enough_limit_rows(vds_sweeps):
    grid = tables.Grid((-0.2, 0.2, 0.1), vds_sweeps, (0.0, 0.1))
    assert grid.vds[0] == 0 and grid.vds.size == tables.LIMIT_ROWS + 1


@pytest.mark.parametrize("vds_sweeps, vsb, message", [
    (((0.0, 0.1, 0.05),), (0.0, 0.1), "hold 3 more points"),
    (((0.005, 0.02, 0.005),), (0.0, 0.1), "start at 0"),
    (((0.0, 0.1, 0.05), (0.05, 0.07, 0.01)), (0.0, 0.1), "repeated or falling"),
    (((0.0, 0.1, 0.025),), (0.0, 0.1, 0.1), "repeated or falling"),
])
def test_grid_refused(vds_sweeps, vsb, message):
    with pytest.raises(TableError, match=message):
        tables.Grid((-0.2, 0.2, 0.1), vds_sweeps, vsb)


def test_default_grid():
    assert tuple(tables.VDS[1:4]) == (0.0025, 0.005, 0.0075)
    assert {0.015, 0.02, 0.0375, 0.0875, 0.1125} <= set(tables.VDS) and tables.VDS[-1] == 1.8
    assert tables.VDS.size == 83
    assert tables.VSB == (0.0, 0.025, 0.05, 0.1, 0.2, 0.4, 0.6)


@pytest.mark.parametrize("vds", [tuple(VDS), (0.0, 0.004, 0.01, 0.025, 0.1)], ids=["even", "uneven"])
def test_current_form_of_a_known_current(vds):
    # i = I0 (1 - exp(-v/U_T)) exp(a v + b v^2), whose form is the parabola log I0 + a v + b v^2
    vds = np.array(vds)
    start, slope, bend = 1e-12, 3.0, -40.0
    current = start * -np.expm1(-vds / UT) * np.exp(slope * vds + bend * vds ** 2)
    form = tables.current_form(np.column_stack([current, 2 * current]), vds)
    assert np.all(np.isfinite(form))
    expected = math.log(start) + slope * vds + bend * vds ** 2
    assert form[:, 0] == pytest.approx(expected, rel=RTOL, abs=0)
    assert form[:, 1] == pytest.approx(expected + math.log(2), rel=RTOL, abs=0)


def test_current_at_zero_drain_bias():
    stored = stored_forms()
    table = hand_table(stored)
    assert np.all(np.isfinite(stored["id_w"][:, :, :, 0]))
    assert table.lookup("id_w", **query(VDS=0.0)) == 0.0

    vds = 0.002
    found = table.lookup("id_w", **query(VDS=vds))
    form = math.log(found / -math.expm1(-vds / UT))
    low, high = stored["id_w"][1, 1, 1, 0, 1], stored["id_w"][1, 1, 1, 1, 1]
    assert min(low, high) < form < max(low, high)
    assert form == pytest.approx(0.6 * low + 0.4 * high, rel=RTOL, abs=0)


# ---------------------------------------------------------------------------
# Gate bias for a wanted gm/ID
# ---------------------------------------------------------------------------

CURVE_VGS = (-0.2, -0.1, 0.0, 0.1, 0.2, 0.3)
CURVE     = (20.0, 25.0, 28.0, 22.0, 15.0, 9.0)


def curve_table(curve=CURVE, flavour: tables.Flavour = NFET) -> Table:
    """gm/ID of the curve at VDS 10 mV, rising by a tenth per VDS row, and equal over W, L and VSB."""
    shape = (len(flavour.widths), 2, 2, len(VDS), len(CURVE_VGS))
    rows = 1 + 0.1 * (np.arange(len(VDS)) - 2)
    gm_id = np.broadcast_to(rows[:, None] * np.array(curve), shape).copy()
    stored = {quantity: np.ones(shape) for quantity in tables.QUANTITIES}
    stored["gm_id"] = gm_id
    return Table(flavour, np.array((0.15, 0.18)), np.array((0.0, 0.1)), np.array(VDS), np.array(CURVE_VGS),
                 stored, flat_junction(flavour), {width: () for width in flavour.widths})


@pytest.mark.parametrize("curve, wanted, expected", [
    (CURVE, 21.0,  0.1 + 0.1 / 7),        # falling 22 to 15, near the upper gm/ID
    (CURVE, 16.0,  0.1 + 0.6 / 7),        # same interval, near the lower
    (CURVE, 10.0,  0.2 + 0.5 / 6),        # last interval
    (CURVE, 24.0,  0.0 + 0.4 / 6),        # also crossed on the rising branch
    (CURVE, 22.0,  0.1),                  # on a grid point
    (CURVE, 28.0,  0.0),                  # at the peak
    (CURVE, 9.0,   0.3),                  # at the last point
    ((20.0, 27.0, 28.0, 22.0, 15.0, 9.0), 27.5, 0.0 + 0.05 / 6),    # higher neighbour before the peak
    ((20.0, 22.0, 28.0, 27.0, 15.0, 9.0), 27.5, 0.05),              # higher neighbour after it
    ((28.0, 25.0, 22.0, 18.0, 15.0, 9.0), 27.0, -0.2 + 0.1 / 3),    # peak at the first point
])
def test_gate_bias_for_gm_id(curve, wanted, expected):
    table = curve_table(curve)
    found = table.vgs_for_gm_id(wanted, 0.18, 0.65, 0.01, 0.1)
    assert found == pytest.approx(expected, rel=RTOL, abs=1e-15)
    assert table.lookup("gm_id", 0.18, 0.65, found, 0.01, 0.1) == pytest.approx(wanted, rel=RTOL, abs=0)


def test_gate_bias_off_the_grid():
    # At VDS 12.5 mV and mid L and VSB the curve is 1.05 times CURVE
    table = curve_table()
    found = table.vgs_for_gm_id(18.0, 0.165, 0.42, 0.0125, 0.05)
    assert found == pytest.approx(0.1 + 0.1 * (23.1 - 18.0) / (23.1 - 15.75), rel=RTOL, abs=0)
    assert table.lookup("gm_id", 0.165, 0.42, found, 0.0125, 0.05) == pytest.approx(18.0, rel=RTOL, abs=0)


@pytest.mark.parametrize("curve, wanted, message", [
    (CURVE, 28.0 * (1 + 1e-9), "above the peak"),
    (CURVE, 9.0 * (1 - 1e-9), "stays above"),
    (CURVE, math.nan, "above the peak"),
    ((9.0, 15.0, 20.0, 22.0, 25.0, 28.0), 27.0, "stays above"),     # peak at the last point
])
def test_gate_bias_for_gm_id_refused(curve, wanted, message):
    with pytest.raises(QueryError, match=message):
        curve_table(curve).vgs_for_gm_id(wanted, 0.18, 0.65, 0.01, 0.1)


def test_pmos_gate_bias_for_gm_id():
    # Halved at VBS 0.1 V, so the body bias taken when none is given shows
    table = curve_table(flavour=PFET)
    table.stored["gm_id"][:, :, 1] *= 0.5
    found = table.vgs_for_gm_id(21.0, 0.18, 0.64, VSD=0.01)
    assert found == pytest.approx(0.1 + 0.1 / 7, rel=RTOL, abs=0)
    assert table.vgs_for_gm_id(21.0, 0.18, 0.64, VSD=0.01, VBS=0.0) == found
    assert table.vgs_for_gm_id(10.5, 0.18, 0.64, VSD=0.01, VBS=0.1) == pytest.approx(found, rel=RTOL, abs=0)
    assert table.lookup("gm_id", 0.18, 0.64, VSG=found, VSD=0.01, VBS=0.0) == pytest.approx(21.0, rel=RTOL, abs=0)


def test_nmos_gate_bias_by_name():
    table = curve_table()
    assert table.vgs_for_gm_id(21.0, L=0.18, W=0.65, VDS=0.01) == table.vgs_for_gm_id(21.0, 0.18, 0.65, 0.01, 0.0)
    assert table.vgs_for_gm_id(21.0, 0.18, 0.65, VDS=0.01, VSB=0.1) == pytest.approx(0.1 + 0.1 / 7, rel=RTOL, abs=0)


@pytest.mark.parametrize("pmos, positional, named, message", [
    (True,  (),            {"VDS": 0.01},                "VSD and VBS, not VDS \\(VSD = -VDS\\)"),
    (True,  (),            {"VSD": 0.01, "VSB": 0.1},    "VSD and VBS, not VSB \\(VBS = -VSB\\)"),
    (True,  (),            {"VSD": 0.01, "VSG": 0.1},    "VSG is the answer of this query"),
    (True,  (0.01,),       {},                           "never by position"),
    (True,  (),            {"VBS": 0.1},                 "gives no VSD"),
    (False, (),            {"VSD": 0.01},                "an nMOS query takes VDS and VSB, not VSD$"),
    (False, (),            {"VDS": 0.01, "VGS": 0.1},    "VGS is the answer of this query"),
    (False, (0.01, 0.1),   {"VSB": 0.1},                 "VSB is given by position and by name"),
    (False, (),            {},                           "gives no VDS"),
    (False, (),            {"VDS": [0.01, 0.015]},       "must be single values"),
    (False, (),            {"VDS": "0.01"},              "is not a number"),
])
def test_gate_bias_names_refused(pmos, positional, named, message):
    table = curve_table(flavour=PFET if pmos else NFET)
    width = table.flavour.widths[1]
    with pytest.raises(QueryError, match=message):
        table.vgs_for_gm_id(21.0, 0.18, width, *positional, **named)


def test_gate_bias_for_a_garbled_gm_id():
    with pytest.raises(QueryError, match="gm/ID '21' is not a number"):
        curve_table().vgs_for_gm_id("21", 0.18, 0.65, 0.01)


# ---------------------------------------------------------------------------
# Junction current
# ---------------------------------------------------------------------------

REVERSE   = (0.0, 0.004, 0.01, 0.025, 0.1, 0.4)
AREA_J    = (0.0, 2e-18, 3.5e-18, 4.5e-18, 8e-18, 1.6e-17)     # A/um^2
SIDEWALL  = (0.0, 7e-19, 1.3e-18, 1.8e-18, 3e-18, 9e-18)       # A/um
DRAIN_J   = (0.0, 4e-21, 1e-20, 2.5e-20, 3e-19, 7e-19)         # A
DRAIN     = {"area": 0.42 * 0.29, "perimeter": 2 * (0.42 + 0.29), "width": 0.42}

# Parabola weights at 0 V of the 4, 10 and 25 mV rows
LIMIT_WEIGHTS = (125 / 63, -10 / 9, 8 / 63)


def junction(sign: float = 1.0) -> Junction:
    return Junction("nfet_01v8", np.array(REVERSE), np.array(AREA_J), np.array(SIDEWALL), sign * np.array(DRAIN_J))


def junction_form(density, index: int) -> float:
    if index == 0:
        return sum(weight * junction_form(density, row) for weight, row in zip(LIMIT_WEIGHTS, (1, 2, 3)))
    return math.log(density[index] / -math.expm1(-REVERSE[index] / UT))


def junction_hand(vdb: float, lower: int, share: float, sign: float = 1.0, drain=DRAIN) -> float:
    factor = -math.expm1(-vdb / UT)
    densities = [math.exp((1 - share) * junction_form(density, lower) + share * junction_form(density, lower + 1))
                 * factor for density in (AREA_J, SIDEWALL)]
    per_drain = sign * ((1 - share) * DRAIN_J[lower] + share * DRAIN_J[lower + 1])
    return densities[0] * drain["area"] + densities[1] * (drain["perimeter"] - drain["width"]) + per_drain


@pytest.mark.parametrize("sign", (1.0, -1.0))
@pytest.mark.parametrize("vdb, lower, share", [
    (0.1,    4, 0.0),              # grid voltage
    (0.4,    4, 1.0),              # top grid voltage
    (0.01,   2, 0.0),
    (0.175,  4, 0.25),             # between grid voltages
    (0.0175, 2, 0.5),
    (0.002,  0, 0.5),              # below 4 mV, from the limit at zero
])
def test_junction_current(vdb, lower, share, sign):
    found = junction(sign).current(vdb, DRAIN["area"], DRAIN["perimeter"], DRAIN["width"])
    assert found == pytest.approx(junction_hand(vdb, lower, share, sign), rel=RTOL, abs=0)


def test_junction_current_at_grid_voltage_is_the_densities():
    found = junction().current(0.1, DRAIN["area"], DRAIN["perimeter"], DRAIN["width"])
    expected = 8e-18 * DRAIN["area"] + 3e-18 * (DRAIN["perimeter"] - DRAIN["width"]) + 3e-19
    assert found == pytest.approx(expected, rel=RTOL, abs=0)
    assert junction().current(0.0, DRAIN["area"], DRAIN["perimeter"], DRAIN["width"]) == 0.0


@pytest.mark.parametrize("sign", (1.0, -1.0))
def test_junction_per_drain_term(sign):
    # No area and no sidewall leave the per-drain current, interpolated linearly
    found = junction(sign).current(0.175, 0.0, 0.65, 0.65)
    assert found == pytest.approx(sign * (0.75 * 3e-19 + 0.25 * 7e-19), rel=RTOL, abs=0)

    # Added to the densities, by the same amount for any drain
    for area, perimeter, width in ((DRAIN["area"], DRAIN["perimeter"], DRAIN["width"]), (0.5, 2.2, 1.0)):
        with_drain = junction(sign).current(0.175, area, perimeter, width)
        without = junction(0.0).current(0.175, area, perimeter, width)
        assert with_drain - without == pytest.approx(found, rel=RTOL, abs=0)
    assert junction(-1.0).current(0.175, 0.0, 1.0, 1.0) < 0 < junction().current(0.175, 0.0, 1.0, 1.0)


@pytest.mark.parametrize("vdb", (-1e-9, 0.4 + 1e-9, math.nan))
def test_junction_outside_its_table(vdb):
    with pytest.raises(QueryError, match="nfet_01v8 reverse bias"):
        junction().current(vdb, DRAIN["area"], DRAIN["perimeter"], DRAIN["width"])


# ---------------------------------------------------------------------------
# One refusal class
# ---------------------------------------------------------------------------

REFUSALS = {
    "unknown flavour":   lambda: tables.flavour("nokit"),
    "unknown quantity":  lambda: hand_table().lookup("gm", **query()),
    "width":             lambda: hand_table().lookup("id_w", **query(W=0.65 + 2e-6)),
    "outside":           lambda: hand_pmos().lookup("id_w", **pmos_query(VSG=-0.2 - 1e-9)),
    "bin edge":          lambda: hand_table(edges={width: (0.165,) for width in NFET.widths}).lookup(
                                     "id_w", **query(L=0.16)),
    "not finite":        lambda: hand_table().lookup("id_w", **query(VDS=math.nan)),
    "nmos names":        lambda: hand_pmos().lookup("id_w", **query(W=0.64)),
    "pmos names":        lambda: hand_table().lookup("id_w", **pmos_query(W=0.65)),
    "missing bias":      lambda: hand_table().lookup("id_w", L=0.18, W=0.65, VGS=0.1, VDS=0.01),
    "garbled bias":      lambda: hand_table().lookup("id_w", **query(VSB="x")),
    "above the peak":    lambda: curve_table().vgs_for_gm_id(28.0 * (1 + 1e-9), 0.18, 0.65, 0.01, 0.1),
    "junction outside":  lambda: junction().current(0.4 + 1e-9, DRAIN["area"], DRAIN["perimeter"], DRAIN["width"]),
}


@pytest.mark.parametrize("refusal", REFUSALS.values(), ids=REFUSALS.keys())
def test_every_refusal_is_one_class(refusal):
    with pytest.raises(ValueError) as raised:
        refusal()
    assert type(raised.value) is QueryError
    assert isinstance(raised.value, TableError)


@pytest.mark.parametrize("refusal", ("outside", "bin edge", "not finite", "junction outside"))
def test_interpolator_refusal_keeps_its_cause(refusal):
    with pytest.raises(QueryError) as raised:
        REFUSALS[refusal]()
    assert isinstance(raised.value.__cause__, InterpolationError)
    assert str(raised.value) == str(raised.value.__cause__)


def test_faults_of_a_sweep_are_no_refusal():
    with pytest.raises(TableError) as raised:
        tables.Grid((-0.2, 0.2, 0.1), ((0.0, 0.1, 0.05),), (0.0, 0.1))
    assert not isinstance(raised.value, QueryError)
    with pytest.raises(TableError) as raised:
        tables.limit_at_zero(np.zeros(3), [0.0, 0.001, 0.002])
    assert not isinstance(raised.value, ValueError)


# ---------------------------------------------------------------------------
# Look-up by flavour name
# ---------------------------------------------------------------------------

@pytest.fixture
def no_table(monkeypatch):
    def derived(name, workers=1):
        raise AssertionError(f"{name} was derived for a query that is refused")

    monkeypatch.setattr(tables, "derived", derived)


@pytest.mark.parametrize("call, message", [
    (lambda: tables.lookup("nokit", "id_w", L=0.18, W=0.65, VGS=0.1, VDS=0.4, VSB=0),
     "no device flavour 'nokit'"),
    (lambda: tables.lookup("pfet_01v8", "id_w", L=0.18, W=0.64, VGS=-0.15, VDS=-0.4, VSB=0),
     "takes the magnitudes VSG, VSD and VBS, not VGS"),
    (lambda: tables.lookup("pfet_01v8", "id_w", 0.18, 0.64, 0.15, 0.4, 0), "never by position"),
    (lambda: tables.lookup("nfet_01v8", "id_w", L=0.18, W=0.65, VSG=0.15, VSD=0.4, VBS=0),
     "takes VGS, VDS and VSB, not VSG"),
    (lambda: tables.lookup("nfet_01v8", "gm", L=0.18, W=0.65, VGS=0.1, VDS=0.4, VSB=0), "no table quantity"),
    (lambda: tables.lookup("nfet_01v8", "id_w", L=0.18, W=0.65, VGS=0.1, VDS=0.4), "gives no VSB"),
    (lambda: tables.vgs_for_gm_id("nokit", 15.0, L=0.18, W=0.65, VDS=0.4), "no device flavour 'nokit'"),
    (lambda: tables.vgs_for_gm_id("pfet_01v8_hvt", 20.0, L=0.15, W=1.0, VDS=0.4), "VSD and VBS, not VDS"),
    (lambda: tables.vgs_for_gm_id("nfet_01v8", 15.0, L=0.18, W=0.65, VSD=0.4), "VDS and VSB, not VSD"),
    (lambda: tables.vgs_for_gm_id("nfet_01v8", 15.0, L=0.18, W=0.65), "gives no VDS"),
], ids=["flavour", "pmos signed", "pmos by position", "nmos magnitudes", "quantity", "missing", "gm flavour",
        "gm pmos signed", "gm nmos magnitudes", "gm missing"])
def test_refused_before_a_table_is_derived(no_table, call, message):
    with pytest.raises(QueryError, match=message):
        call()


def test_names_reach_the_table(monkeypatch):
    stored = stored_forms()
    held = {"pfet_01v8": hand_pmos(stored), "nfet_01v8": curve_table(), "pfet_01v8_hvt": curve_table(flavour=PFET)}
    monkeypatch.setattr(tables, "derived", lambda name, workers=1: held[name])

    expected = unformed("cgg", blend(stored["cgg"], 4, 1, 0.75), VDS[BASE[3]])
    assert tables.lookup("pfet_01v8", "cgg", L=0.18, W=0.64, VSG=0.4, VSD=0.01, VBS=0.1) == \
        pytest.approx(expected, rel=RTOL, abs=0)
    wanted = 0.1 + 0.1 / 7
    assert tables.vgs_for_gm_id("pfet_01v8_hvt", 21.0, L=0.18, W=0.64, VSD=0.01) == pytest.approx(wanted, rel=RTOL)
    assert tables.vgs_for_gm_id("nfet_01v8", 21.0, L=0.18, W=0.65, VDS=0.01) == pytest.approx(wanted, rel=RTOL)
    assert tables.vgs_for_gm_id("nfet_01v8", 21.0, 0.18, 0.65, 0.01, 0.1) == pytest.approx(wanted, rel=RTOL)


# ---------------------------------------------------------------------------
# Written junction table and the kept table
# ---------------------------------------------------------------------------

def test_written_junction_columns(tmp_path):
    table = hand_table()
    table.junction = Junction(NFET.name, np.array(REVERSE), np.array(AREA_J), np.array(SIDEWALL),
                              -np.array(DRAIN_J))
    described, written = tables.write(table, "key", tmp_path)
    with open(written, newline="") as handle:
        rows = list(csv.reader(handle))
    assert rows[0] == ["reverse_v", "area_a_per_um2", "sidewall_a_per_um", "drain_a"]
    found = np.array(rows[1:], dtype=float)
    assert found.shape == (len(REVERSE), 4)
    for column, expected in enumerate((REVERSE, AREA_J, SIDEWALL, -np.array(DRAIN_J))):
        assert found[:, column] == pytest.approx(expected, rel=1e-9, abs=0)
    assert json.loads(described.read_text())["vds_v"] == list(VDS)


def test_only_the_last_table_is_kept(monkeypatch):
    runs = []

    def run_all(jobs, workers, label=""):
        runs.extend(job.tag["flavour"] for job in jobs)
        return [SimpleNamespace(files={}) for _ in jobs]

    monkeypatch.setattr(tables, "_derived", {})
    monkeypatch.setattr(tables.ngspice, "run_all", run_all)
    monkeypatch.setattr(tables, "derive", lambda item, files, grid: SimpleNamespace(name=item.name))

    first = tables.derived("nfet_01v8")
    assert tables.derived("nfet_01v8") is first
    assert tables.derived("pfet_01v8").name == "pfet_01v8"
    assert list(tables._derived) == ["pfet_01v8"]
    assert tables.derived("nfet_01v8") is not first
    assert list(tables._derived) == ["nfet_01v8"]
    assert runs == ["nfet_01v8", "pfet_01v8", "nfet_01v8"]


# ---------------------------------------------------------------------------
# Small sweeps against direct operating points
# ---------------------------------------------------------------------------

SMALL_GRID = tables.Grid((-0.2, 0.2, 0.1), ((0, 0.1, 0.05), (0.005, 0.015, 0.005)), (0, 0.1),
                         lengths=(0.15, 0.18))

# Grid points of the small sweep, the second one taken from the second VDS sweep
POINTS = {
    "nfet_01v8": ({"L": 0.18, "W": 0.65, "VGS": 0.1, "VDS": 0.05, "VSB": 0.1},
                  {"L": 0.15, "W": 1.00, "VGS": 0.2, "VDS": 0.01, "VSB": 0.0}),
    "pfet_01v8": ({"L": 0.18, "W": 0.64, "VSG": 0.1, "VSD": 0.05, "VBS": 0.1},
                  {"L": 0.15, "W": 0.42, "VSG": 0.2, "VSD": 0.01, "VBS": 0.0}),
}
DIRECT_SAVED = ("id", "gm", "cgg", "cgso", "cgdo", "cgbo")
DIRECT_RTOL = {"id_w": 1e-6, "gm_id": 1e-4, "cgg": 1e-4}

DIRECT_DECK = """\
* direct operating point of {name} at table grid points
{models}
.temp 25
.option gmin=1e-18

{lines}

.control
set filetype=binary
save {saves}
op
write direct.raw
.endc
.end
"""


def direct_lines(flavour: tables.Flavour, number: int, point: dict) -> list:
    """Sources and instance of one point, bulk at ground; pMOS biases are magnitudes."""
    tag = f"{number}"
    gate, drain, body = (point[name] for name in flavour.bias_names)
    if flavour.polarity == "n":
        sources = [f"vs{tag} s{tag} 0 {body}", f"vg{tag} g{tag} s{tag} {gate}", f"vd{tag} d{tag} s{tag} {drain}"]
    else:
        sources = [f"vs{tag} 0 s{tag} {body}", f"vg{tag} s{tag} g{tag} {gate}", f"vd{tag} s{tag} d{tag} {drain}"]
    geometry = " ".join(f"{key}={value:.9g}" for key, value in tables.diffusion(point["W"]).items())
    return sources + [f"x{tag} d{tag} g{tag} s{tag} 0 {flavour.device} l={point['L']} w={point['W']} nf=1 "
                      f"{geometry}"]


def device_vector(flavour: tables.Flavour, number: int, name: str) -> str:
    vector = f"@m.x{number}.m{flavour.device}[{name}]"
    return f"i({vector})" if name == "id" else vector


def direct_job(flavour: tables.Flavour) -> ngspice.Job:
    lines, saves = [], []
    for number, point in enumerate(POINTS[flavour.name]):
        lines += direct_lines(flavour, number, point)
        saves += [f"@m.x{number}.m{flavour.device}[{name}]" for name in DIRECT_SAVED]
    deck = DIRECT_DECK.format(name=flavour.name, models=kit.model_lines(), lines="\n".join(lines),
                              saves=" ".join(saves))
    return ngspice.Job(f"direct-{flavour.name}", deck, ["direct.raw"])


@dataclass
class Swept:
    table: Table
    files: dict
    direct: raw.Plot


@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    flavours = (NFET, PFET)
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("ROCKBOTTOM_BUILD", str(tmp_path_factory.mktemp("tables_build")))
        jobs = [tables.sweep_job(item, SMALL_GRID) for item in flavours] + [direct_job(item) for item in flavours]
        results = ngspice.run_all(jobs, 2, label="test tables")
        built = tables.build([item.name for item in flavours], 1, SMALL_GRID)
    found = {}
    for number, item in enumerate(flavours):
        (direct,) = raw.read(results[len(flavours) + number].files["direct.raw"])
        found[item.name] = Swept(built[item.name], results[number].files, direct)
    return found


@pytest.mark.parametrize("name", ("nfet_01v8", "pfet_01v8"))
@pytest.mark.parametrize("number", (0, 1))
def test_table_against_direct_run(swept, name, number):
    flavour = tables.flavour(name)
    point = POINTS[name][number]
    table, direct = swept[name].table, swept[name].direct
    read = {quantity: float(direct[device_vector(flavour, number, quantity)][0]) for quantity in DIRECT_SAVED}
    expected = {"id_w": read["id"] / point["W"], "gm_id": read["gm"] / read["id"],
                "cgg": (read["cgg"] + read["cgso"] + read["cgdo"] + read["cgbo"]) / point["W"]}
    assert expected["id_w"] > 0 and expected["gm_id"] > 0 and expected["cgg"] > 0
    for quantity, value in expected.items():
        found = table.lookup(quantity, **point)
        assert found == pytest.approx(value, rel=DIRECT_RTOL[quantity], abs=0), quantity


@pytest.mark.parametrize("name", ("nfet_01v8", "pfet_01v8"))
def test_swept_current_at_zero_drain_bias(swept, name):
    table = swept[name].table
    assert np.all(np.isfinite(table.stored["id_w"]))
    point = dict(POINTS[name][0], **{table.flavour.bias_names[1]: 0.0})
    assert table.lookup("id_w", **point) == 0.0


def write_raw(path, plots: list, short: dict, changed: dict | None = None) -> None:
    """Binary raw file of the plots, each short of the given number of points.

    changed maps (plot number, vector, point) to a value written in place of the swept one.
    """
    chunks = []
    for number, plot in enumerate(plots):
        count = plot.npoints - short.get(number, 0)
        header = [f"Title: {plot.title}", f"Date: {plot.date}", f"Plotname: {plot.plotname}", "Flags: real",
                  f"No. Variables: {len(plot.variables)}", f"No. Points: {count}", "Variables:"]
        header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(plot.variables)]
        header.append("Binary:")
        values = np.column_stack([plot[name][:count] for name, _ in plot.variables]).astype("<f8")
        for (at, name, point), value in (changed or {}).items():
            if at == number:
                values[point, [variable for variable, _ in plot.variables].index(name)] = value
        chunks.append(("\n".join(header) + "\n").encode() + values.tobytes())
    path.write_bytes(b"".join(chunks))


def test_derive_without_a_vsb_file(swept):
    files = dict(swept["nfet_01v8"].files)
    del files["vsb100.raw"]
    with pytest.raises(TableError, match="wrote no vsb100.raw") as raised:
        tables.derive(NFET, files, SMALL_GRID)
    assert not isinstance(raised.value, QueryError)


@pytest.mark.parametrize("short", ({0: 1}, {1: 1}, {0: 5}))
def test_derive_with_a_wrong_point_count(swept, tmp_path, short):
    files = dict(swept["pfet_01v8"].files)
    plots = raw.read(files["vsb100.raw"])

    # The rewrite with every point derives the same table, so only the count differs
    whole = tmp_path / "whole.raw"
    write_raw(whole, plots, {})
    table = tables.derive(PFET, dict(files, **{"vsb100.raw": whole}), SMALL_GRID)
    assert np.array_equal(table.stored["id_w"], swept["pfet_01v8"].table.stored["id_w"])

    damaged = tmp_path / "damaged.raw"
    write_raw(damaged, plots, short)
    with pytest.raises(TableError, match="points in a sweep of"):
        tables.derive(PFET, dict(files, **{"vsb100.raw": damaged}), SMALL_GRID)


# Instances 1 and 4 of the small pMOS sweep are (L 0.15, W 0.64) and (L 0.18, W 0.64); point 7 of the first
# VDS sweep lies at VSD 0.05 V, VSG 0 V.
@pytest.mark.parametrize("damaged, message", [
    ({"i(id4)": 0.0, "gds1": -1e-9}, "L 0.15 W 0.64: gds is -1.000e-09 at VGS 0, VDS 0.05, VSB 0.1 V"),
    ({"i(id1)": -1e-9, "gds4": 0.0}, "L 0.15 W 0.64: drain current is -1.000e-09 at VGS 0, VDS 0.05, VSB 0.1 V"),
    ({"i(id1)": math.nan, "gds1": 0.0}, "L 0.15 W 0.64: drain current is nan"),
])
def test_derive_names_the_first_instance_not_positive(swept, tmp_path, damaged, message):
    files = dict(swept["pfet_01v8"].files)
    plots = raw.read(files["vsb100.raw"])
    assert all(name in plots[0] for name in damaged)
    target = tmp_path / "damaged.raw"
    write_raw(target, plots, {}, {(0, name, 7): value for name, value in damaged.items()})
    with pytest.raises(TableError) as raised:
        tables.derive(PFET, dict(files, **{"vsb100.raw": target}), SMALL_GRID)
    assert f"pfet_01v8 {message}" in str(raised.value)
    assert "must be positive" in str(raised.value)


def test_derive_without_a_vector(swept, tmp_path):
    files = dict(swept["pfet_01v8"].files)
    plots = raw.read(files["vsb100.raw"])
    target = tmp_path / "renamed.raw"
    write_raw(target, plots, {})
    target.write_bytes(target.read_bytes().replace(b"\tcgd5\t", b"\tcgx5\t", 1))
    with pytest.raises(TableError, match="sweep raw file lacks cgd5"):
        tables.derive(PFET, dict(files, **{"vsb100.raw": target}), SMALL_GRID)


def test_limit_at_zero_needs_three_rows_above_zero():
    rows = np.array([0.0, 1.0, 2.0, 3.0])
    assert float(tables.limit_at_zero(rows, [0.0, 0.001, 0.002, 0.003])) == pytest.approx(0.0, abs=1e-12)
    for vds in ([0.0, 0.001, 0.002], [0.001, 0.002, 0.003, 0.004], [0.0, 0.0, 0.001, 0.002]):
        with pytest.raises(TableError):
            tables.limit_at_zero(rows[:len(vds)], vds)
