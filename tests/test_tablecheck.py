# ---------------------------------------------------------------------------
# test_tablecheck.py  device off-grid check against hand values
# ---------------------------------------------------------------------------

import csv
import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from rockbottom import cli, ngspice, plots
from rockbottom.devices import tablecheck, tables
from rockbottom.liberty import checks
from rockbottom.liberty.checks import CheckError
from rockbottom.devices.tablecheck import LAST, Bias, Outcome, Point, Probe, Route

LIMITS = {quantity: 5.0 for quantity in tablecheck.COMPARED}
BIAS   = Bias(0.175, 1, 0.31, 0.41, 0.15)


def point(table: float, direct: float, quantity: str = "gm_id", flavour: str = "nfet_01v8",
          bias: Bias = BIAS) -> Point:
    return Point(flavour, quantity, bias, 0.65, table, direct)


# ---------------------------------------------------------------------------
# Points
# ---------------------------------------------------------------------------

def flavour_axes(name: str) -> dict:
    return tablecheck.grid_axes(tables.flavour(name))


@pytest.mark.parametrize("name", list(tables.FLAVOURS))
def test_drawn_points(name):
    axes = flavour_axes(name)
    points = tablecheck.draw_points(axes)
    assert points == tablecheck.draw_points(axes)
    assert len(points) == tablecheck.POINTS
    tablecheck.check_points(points, axes)

    for axis_name in tablecheck.AXES:
        axis = axes[axis_name]
        values = np.array([getattr(item, axis_name) for item in points])
        assert np.all((values > axis[0]) & (values < axis[-1]))
        upper = np.searchsorted(axis, values)
        share = (values - axis[upper - 1]) / (axis[upper] - axis[upper - 1])
        assert np.all((share >= tablecheck.MARGIN - 1e-9) & (share <= 1 - tablecheck.MARGIN + 1e-9))
        assert np.count_nonzero(values > axis[-2]) >= LAST
    assert sum(item.VGS < tablecheck.SUBTHRESHOLD_VGS for item in points) >= len(points) / 2
    assert {item.width for item in points} == {0, 1, 2}


def test_other_seed_other_points():
    axes = flavour_axes("nfet_01v8")
    assert tablecheck.draw_points(axes, seed=2) != tablecheck.draw_points(axes)


def test_too_few_points():
    axes = flavour_axes("nfet_01v8")
    least = len(tablecheck.AXES) * LAST + tablecheck.SUBTHRESHOLD_EXTRA
    tablecheck.check_points(tablecheck.draw_points(axes, count=least), axes)
    with pytest.raises(CheckError, match="cannot hold"):
        tablecheck.draw_points(axes, count=least - 1)


def test_streams_of_one_seed():
    axes = flavour_axes("nfet_01v8")
    first = [item.VGS for item in tablecheck.draw_points(axes, stream=0)]
    second = [item.VGS for item in tablecheck.draw_points(axes, stream=1)]
    assert first != second
    assert first == [item.VGS for item in tablecheck.draw_points(axes, stream=0)]
    assert second == [item.VGS for item in tablecheck.draw_points(axes, stream=1)]
    assert tablecheck.draw_points(axes, seed=tablecheck.SEED) == tablecheck.draw_points(axes)
    tablecheck.check_points(tablecheck.draw_points(axes, stream=1), axes)


class Stopped(Exception):
    pass


def test_each_flavour_draws_its_own_stream(monkeypatch):
    streams = {"points": [], "probes": []}
    draw_points, draw_probes = tablecheck.draw_points, tablecheck.draw_probes

    def points(axes, **options):
        streams["points"].append(options["stream"])
        return draw_points(axes, **options)

    def probes(reverse, lengths, **options):
        streams["probes"].append(options["stream"])
        return draw_probes(reverse, lengths, **options)

    def stop(*_, **__):
        raise Stopped

    monkeypatch.setattr(tablecheck, "draw_points", points)
    monkeypatch.setattr(tablecheck, "draw_probes", probes)
    monkeypatch.setattr(tablecheck.ngspice, "run_all", stop)
    with pytest.raises(Stopped):
        tablecheck.run_check(["pfet_01v8_hvt", "nfet_01v8"])
    order = list(tables.FLAVOURS)
    assert streams == {"points": [order.index("pfet_01v8_hvt"), 0], "probes": [order.index("pfet_01v8_hvt"), 0]}


# ---------------------------------------------------------------------------
# Junction probes
# ---------------------------------------------------------------------------

def test_drawn_probes():
    flavour = tables.flavour("pfet_01v8")
    reverse = tables.GRID.vds
    probes = tablecheck.draw_probes(reverse, flavour.lengths)
    assert probes == tablecheck.draw_probes(reverse, flavour.lengths)
    assert len(probes) == tablecheck.JUNCTION_PROBES

    vdb = np.array([item.VDB for item in probes])
    upper = np.searchsorted(reverse, vdb)
    share = (vdb - reverse[upper - 1]) / (reverse[upper] - reverse[upper - 1])
    assert np.all((upper >= 1) & (upper < reverse.size))
    assert np.all((share >= tablecheck.MARGIN - 1e-9) & (share <= 1 - tablecheck.MARGIN + 1e-9))
    assert np.all(vdb[:tablecheck.JUNCTION_LAST] > reverse[-2])
    assert np.count_nonzero(vdb > reverse[-2]) >= tablecheck.JUNCTION_LAST

    for item in probes:
        assert tablecheck.PROBE_AREA_UM2[0] <= item.area <= tablecheck.PROBE_AREA_UM2[1]
        assert tablecheck.PROBE_SIDEWALL_UM[0] <= item.sidewall <= tablecheck.PROBE_SIDEWALL_UM[1]
        assert flavour.lengths[0] <= item.L <= flavour.lengths[-1]
    assert {item.width for item in probes} == {0, 1, 2}


def test_other_stream_other_probes():
    reverse, lengths = tables.GRID.vds, tables.LENGTHS
    probes = tablecheck.draw_probes(reverse, lengths)
    assert tablecheck.draw_probes(reverse, lengths, stream=1) != probes
    assert tablecheck.draw_probes(reverse, lengths, seed=2) != probes


@pytest.mark.parametrize("reverse, count, last", [
    ((0.0, 0.1, 0.2), 4, 5),            # one more than the probes
    ((0.0, 0.1, 0.2), 4, -1),
    ((0.0,), 4, 2),                     # no interval
])
def test_probes_that_cannot_be_drawn(reverse, count, last):
    with pytest.raises(CheckError, match="junction probes cannot lie"):
        tablecheck.draw_probes(reverse, (0.15, 0.3), count=count, last=last)


def test_probes_all_in_the_last_interval():
    probes = tablecheck.draw_probes((0.0, 0.1, 0.2), (0.15, 0.3), count=4, last=4)
    assert all(0.1 < item.VDB < 0.2 for item in probes)


def test_probe_geometry():
    found = tablecheck.probe_geometry(tables.flavour("nfet_01v8"), Probe(0.2, 1, 0.3, 0.8, 0.5))
    assert found == pytest.approx({"ad": 0.3, "as": 0.3, "pd": 1.45, "ps": 1.45}, rel=1e-12, abs=0)


def test_where_of_a_junction_point():
    found = Point("pfet_01v8", "junction", Bias(0.2, 1, 0.0, 0.35, 0.0), 0.64, 1e-16, 1e-16, "AD 0.3000 PD 1.4400")
    assert found.where == "pfet_01v8 junction at L 0.2000 W 0.64 VDB 0.3500 AD 0.3000 PD 1.4400"


SMALL = {"L": np.array([0.15, 0.2, 0.3]), "VGS": np.array([0.0, 0.5, 1.0]), "VDS": np.array([0.0, 0.4, 1.2]),
         "VSB": np.array([0.0, 0.1, 0.3])}


def placed(in_last: dict, count: int = 2 * LAST) -> list:
    """Points at the middle of the last interval of each axis for the first in_last[axis], else of the first."""
    points = []
    for number in range(count):
        values = {}
        for name, axis in SMALL.items():
            low = axis.size - 2 if number < in_last.get(name, LAST) else 0
            values[name] = float((axis[low] + axis[low + 1]) / 2)
        points.append(Bias(values["L"], 0, values["VGS"], values["VDS"], values["VSB"]))
    return points


@pytest.mark.parametrize("name", tablecheck.AXES)
def test_last_interval_count(name):
    tablecheck.check_points(placed({}), SMALL)
    with pytest.raises(CheckError, match=f"{LAST - 1} off-grid points lie in the last {name} interval"):
        tablecheck.check_points(placed({name: LAST - 1}), SMALL)


@pytest.mark.parametrize("name", tablecheck.AXES)
@pytest.mark.parametrize("value, message", [
    (lambda axis: axis[1], "on a"),
    (lambda axis: axis[1] + 1e-10, "on a"),
    (lambda axis: axis[0], "outside"),
    (lambda axis: axis[-1], "outside"),
    (lambda axis: axis[0] - 0.01, "outside"),
    (lambda axis: axis[-1] + 0.01, "outside"),
])
def test_point_on_or_outside_the_grid(name, value, message):
    points = placed({})
    points[-1] = dataclasses.replace(points[-1], **{name: float(value(SMALL[name]))})
    with pytest.raises(CheckError, match=f"{message} .*{name} grid"):
        tablecheck.check_points(points, SMALL)


# ---------------------------------------------------------------------------
# Error of a point
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("quantity, table, direct, expected", [
    ("id_w",     1.05e-9,   1e-9,      5.0),
    ("id_w",     -1.05e-9,  -1e-9,     5.0),
    ("id_w",     1.09e-17,  0.99e-17,  10.0),             # below the 0.01 fA floor
    ("id_w",     1.11e-17,  1.01e-17,  10 / 1.01),        # above it
    ("junction", 1.09e-17,  0.99e-17,  10.0),
    ("junction", 1.11e-17,  1.01e-17,  10 / 1.01),
    ("junction", 1e-18,     0.0,       10.0),
    ("cgg",      5.445e-17, 4.95e-17,  100 * 0.495 / 5),  # below the 0.05 fF floor
    ("cgd",      5.555e-17, 5.05e-17,  10.0),             # above it
    ("cgs",      -4.95e-17, 0.0,       99.0),
    ("cdd",      1.1e-15,   1e-15,     10.0),
    ("gm_id",    1.1e-20,   1e-20,     10.0),             # no floor
    ("gds",      0.9e-20,   1e-20,     10.0),
    ("gds",      2e-30,     1e-30,     100.0),
])
def test_error_against_hand_values(quantity, table, direct, expected):
    assert point(table, direct, quantity).error_pct == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("quantity", ["gm_id", "gds"])
def test_no_reference_without_a_floor(quantity):
    with pytest.raises(CheckError, match="cannot serve as a reference"):
        point(1e-20, 0.0, quantity).error_pct


@pytest.mark.parametrize("table, direct", [(math.nan, 1.0), (1.0, math.nan), (math.inf, 1.0), (1.0, -math.inf)])
def test_non_finite_value(table, direct):
    with pytest.raises(CheckError, match="not finite"):
        point(table, direct).error_pct


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_errors(order):
    points = [point(1.03, 1.0, "gm_id", "nfet_01v8"), point(0.96, 1.0, "gm_id", "nfet_01v8"),
              point(1.02, 1.0, "gm_id", "pfet_01v8"), point(1.5, 1.0, "gds", "nfet_01v8"),
              point(1.01, 1.0, "gds", "pfet_01v8")][::order]
    assert tablecheck.worst(points, "gm_id").error_pct == pytest.approx(4.0, rel=1e-9, abs=0)
    assert tablecheck.worst(points, "gm_id", "pfet_01v8").error_pct == pytest.approx(2.0, rel=1e-9, abs=0)
    assert tablecheck.worst(points, "gds").error_pct == pytest.approx(50.0, rel=1e-9, abs=0)
    assert tablecheck.worst(points, "gds", "pfet_01v8").error_pct == pytest.approx(1.0, rel=1e-9, abs=0)
    assert tablecheck.worst(points, flavour="pfet_01v8").quantity == "gm_id"
    assert tablecheck.worst(points).quantity == "gds"


def test_worst_of_nothing():
    points = [point(1.03, 1.0, "gm_id", "nfet_01v8")]
    with pytest.raises(CheckError, match="no cgg point"):
        tablecheck.worst(points, "cgg")
    with pytest.raises(CheckError, match="of pfet_01v8"):
        tablecheck.worst(points, "gm_id", "pfet_01v8")
    with pytest.raises(CheckError, match="was compared"):
        tablecheck.worst([])


def test_worst_of_a_non_finite_point():
    with pytest.raises(CheckError, match="not finite"):
        tablecheck.worst([point(1.03, 1.0), point(math.nan, 1.0)], "gm_id")


# ---------------------------------------------------------------------------
# Direct values
# ---------------------------------------------------------------------------

# Device values of one instance as ngspice reports them (A, S, F)
READ = {"id": 2e-9, "gm": 5e-8, "gds": 3e-10, "cgg": 4e-16, "cgs": -1e-16, "cgd": -5e-17, "cdd": 2e-16,
        "cgso": 2e-17, "cgdo": 3e-17, "cgbo": 1e-17, "capbd": 6e-17}
HAND = {"id_w": 2e-9, "gm_id": 25.0, "gds": 3e-10, "cgg": 4.6e-16, "cgs": 1.2e-16, "cgd": 8e-17, "cdd": 2.9e-16}


def raw_file(path: Path, flavour: tables.Flavour, left_out: str | None = None) -> Path:
    """ASCII raw file of one operating point holding instance x000, without one vector if asked."""
    names = []
    for name in tablecheck.SAVED:
        if name != left_out:
            vector = f"@m.x000.m{flavour.device}[{name}]"
            names.append((f"i({vector})" if name == "id" else vector, READ[name]))
    lines = ["Title: hand", "Date: none", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{number}\t{name}\tnotype" for number, (name, _) in enumerate(names)]
    lines += ["Values:", f" 0\t{names[0][1]:.15e}"] + [f"\t{value:.15e}" for _, value in names[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path




def direct_of(flavour, path, tag):
    return tablecheck.direct_values(flavour, tablecheck._single(path, "operating"), tag, path)


@pytest.mark.parametrize("name", ["nfet_01v8", "pfet_01v8_hvt"])
def test_direct_values_by_hand(tmp_path, name):
    flavour = tables.flavour(name)
    found = direct_of(flavour, raw_file(tmp_path / "direct.raw", flavour), "000")
    assert found == pytest.approx(HAND, rel=1e-12, abs=0)


@pytest.mark.parametrize("name", tablecheck.SAVED)
def test_direct_values_lacking_a_vector(tmp_path, name):
    flavour = tables.flavour("nfet_01v8")
    path = raw_file(tmp_path / "direct.raw", flavour, left_out=name)
    with pytest.raises(CheckError, match=rf"lacks .*\[{name}\]"):
        direct_of(flavour, path, "000")


def test_direct_values_of_another_instance(tmp_path):
    flavour = tables.flavour("nfet_01v8")
    with pytest.raises(CheckError, match="lacks"):
        direct_of(flavour, raw_file(tmp_path / "direct.raw", flavour), "001")


# ---------------------------------------------------------------------------
# Second routes
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("table, second, expected", [(1.05e-15, 1e-15, 5.0), (0.95e-9, 1e-9, 5.0),
                                                     (3e-9, 2e-9, 50.0), (2e-9, 3e-9, 100 / 3)])
def test_route_error(table, second, expected):
    assert Route("nfet_01v8", "cgg_ac", table, second).error_pct == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("table, second", [(1e-15, 0.0), (1e-15, -1e-15), (1e-15, math.nan), (math.inf, 1e-15)])
def test_route_without_a_value(table, second):
    with pytest.raises(CheckError, match="second route gave"):
        Route("pfet_01v8", "gm_difference", table, second).error_pct


@pytest.mark.parametrize("name, names", [("nfet_01v8", ("VGS", "VDS", "VSB")),
                                         ("pfet_01v8_hvt", ("VSG", "VSD", "VBS"))])
def test_points_named_as_the_device_sees_them(name, names):
    flavour = tables.flavour(name)
    bias = Bias(0.2, 1, 0.35, 0.4, 0.1)
    assert tablecheck.named(flavour, bias) == dict(zip(names, (0.35, 0.4, 0.1)))

    # The small table's current is exp(VGS / 50 mV) from 1 pA/um at every L, VDS and VSB
    width = flavour.widths[1]
    expected = 1e-12 * math.exp(0.35 / 0.05) * -math.expm1(-0.4 / tables.UT) * width
    assert tablecheck.table_value(small_table(name), "id_w", bias) == pytest.approx(expected, rel=1e-12, abs=0)


# ---------------------------------------------------------------------------
# Direct session on a small grid
# ---------------------------------------------------------------------------

# The grid holds the reference bias, so the second routes meet the table at a grid point
DIRECT_GRID     = tables.Grid((-0.2, 0.4, 0.1), ((0.0, 0.4, 0.1), (0.005, 0.015, 0.005)), (0.0, 0.1),
                              lengths=(0.15, 0.18))
DIRECT_FLAVOURS = ("nfet_01v8_lvt", "pfet_01v8_hvt")
GRID_POINTS     = [Bias(0.18, 1, 0.2, 0.1, 0.1), Bias(0.15, 2, 0.0, 0.01, 0.0)]
GRID_PROBES     = [Probe(0.18, 0, 0.3, 0.8, 0.3), Probe(0.15, 2, 0.05, 1.5, 0.1)]
DRAWN_PROBES    = 4
ON_GRID_PCT     = 1e-4


@dataclasses.dataclass
class Session:
    table: tables.Table
    probes: list
    files: dict
    sweep: dict
    compared: list


@pytest.fixture(scope="module")
def session(tmp_path_factory):
    chosen = [tables.flavour(name) for name in DIRECT_FLAVOURS]
    probes = {item.name: GRID_PROBES + tablecheck.draw_probes(
        DIRECT_GRID.vds, DIRECT_GRID.lengths, count=DRAWN_PROBES, last=DRAWN_PROBES // 2,
        stream=list(tables.FLAVOURS).index(item.name)) for item in chosen}
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("ROCKBOTTOM_BUILD", str(tmp_path_factory.mktemp("direct_build")))
        jobs = [tables.sweep_job(item, DIRECT_GRID) for item in chosen]
        jobs += [tablecheck.direct_job(item, GRID_POINTS, probes[item.name]) for item in chosen]
        results = ngspice.run_all(jobs, 2, label="test device check")
    found = {}
    for number, item in enumerate(chosen):
        table = tables.derive(item, results[number].files, DIRECT_GRID)
        files = results[len(chosen) + number].files
        compared = tablecheck.compare_flavour(table, GRID_POINTS, probes[item.name], files["direct.raw"])
        found[item.name] = Session(table, probes[item.name], files, results[number].files, compared)
    return found


def junction_points(found: Session) -> list:
    return [item for item in found.compared if item.quantity == "junction"]


@pytest.mark.parametrize("name", DIRECT_FLAVOURS)
def test_direct_session_at_grid_points(session, name):
    found = session[name]
    channel = len(GRID_POINTS) * len(tables.QUANTITIES)
    assert len(found.compared) == channel + len(found.probes)
    assert [item.quantity for item in found.compared[:channel]] == list(tables.QUANTITIES) * len(GRID_POINTS)
    for item in found.compared[:channel]:
        assert item.error_pct < ON_GRID_PCT, item.where
    direct = direct_of(tables.flavour(name), found.files["direct.raw"], "001")
    assert set(direct) == set(tables.QUANTITIES)


@pytest.mark.parametrize("name", DIRECT_FLAVOURS)
def test_junction_probes_on_the_grid(session, name):
    # Area, sidewall and per-drain terms are solved exactly, so any drain matches at a grid bias
    found = junction_points(session[name])
    for item, probe in zip(found, GRID_PROBES):
        assert item.direct > 0
        assert item.error_pct < ON_GRID_PCT, item.where
        assert item.bias.VDS == probe.VDB and item.width == tables.flavour(name).widths[probe.width]
        assert item.note == f"AD {probe.area:.4f} PD {probe.sidewall + item.width:.4f}"


@pytest.mark.parametrize("name", DIRECT_FLAVOURS)
def test_junction_probes_off_the_grid(session, name):
    limit = checks.spec_limit(tablecheck.spec_row("offgrid_junction", name), tablecheck.SPEC_FILE)
    found = junction_points(session[name])[len(GRID_PROBES):]
    assert len(found) == DRAWN_PROBES
    for item in found:
        assert item.direct > 0
        assert item.error_pct < limit, item.where


@pytest.mark.parametrize("name", DIRECT_FLAVOURS)
def test_second_routes_at_the_reference(session, name):
    routes = tablecheck.second_routes(session[name].table, session[name].files)
    assert [route.name for route in routes] == list(tablecheck.ROUTE_ROWS)
    for route in routes:
        assert route.flavour == name
        row = tablecheck.spec_row(tablecheck.ROUTE_ROWS[route.name], name)
        assert route.error_pct < checks.spec_limit(row, tablecheck.SPEC_FILE), route.name


def test_second_routes_from_wrong_files(session):
    found = session["nfet_01v8_lvt"]
    with pytest.raises(CheckError, match=f"holds {len(DIRECT_GRID.vds_sweeps)} plots, not one AC point"):
        tablecheck.second_routes(found.table, dict(found.files, **{"ac.raw": found.sweep["vsb000.raw"]}))

    # An operating point in place of the AC run
    with pytest.raises(CheckError, match="Operating Point plot, not an AC point"):
        tablecheck.second_routes(found.table, dict(found.files, **{"ac.raw": found.files["up.raw"]}))

    # Both operating points at one gate bias leave no difference
    routes = tablecheck.second_routes(found.table, dict(found.files, **{"down.raw": found.files["up.raw"]}))
    with pytest.raises(CheckError, match="gm_difference: second route gave 0"):
        routes[-1].error_pct


def test_probe_missing_from_the_session(session):
    found = session["pfet_01v8_hvt"]
    extra = found.probes + found.probes[:1]
    with pytest.raises(CheckError, match=rf"lacks .*xj{len(found.probes):03d}"):
        tablecheck.compare_flavour(found.table, GRID_POINTS, extra, found.files["direct.raw"])


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

# Errors in % of the hand-made points, one list per flavour, given to every
# quantity.  The direct value is 100 and the errors are exact binary
# fractions, so 5.0 and 100.0 land exactly on their bin edges.
ERRORS = {"nfet_01v8": [0.0, 0.0625, 0.09375, 0.125, 5.0, 6.25], "pfet_01v8": [0.75, 5.0, 100.0, 150.0]}
HAND_BINS = {"0 to 0.1": 3, "0.1 to 0.2": 1, "0.5 to 1": 1, "4 to 5": 2, "5 to 10": 1, "50 to 100": 1,
             "over 100": 1}

# Table and second-route values of each route, errors 1, 2, 3, 4 and 1/1.01 %
ROUTES = {"cgg_ac": (1.01e-15, 1e-15), "cgs_ac": (1.02e-16, 1e-16), "cgd_ac": (0.97e-16, 1e-16),
          "cdd_ac": (1.04e-15, 1e-15), "gm_difference": (2e-9, 2.02e-9)}

# Junction probes compared and points below 1 nA, unequal per flavour
PROBES    = {"nfet_01v8": 60, "pfet_01v8": 58, "nfet_01v8_lvt": 59, "pfet_01v8_hvt": 57}
BELOW_1NA = {"nfet_01v8": 3, "pfet_01v8": 2, "nfet_01v8_lvt": 1, "pfet_01v8_hvt": 5}


def outcome(errors: dict = ERRORS, quantities=tablecheck.COMPARED) -> Outcome:
    points, routes = [], []
    for flavour, values in errors.items():
        for number, error in enumerate(values):
            bias = Bias(0.16 + 0.01 * number, number % 3, 0.1 * number, 0.3, 0.05)
            for quantity in quantities:
                points.append(Point(flavour, quantity, bias, 0.42, 100.0 + error, 100.0))
        routes += [Route(flavour, name, table, second) for name, (table, second) in ROUTES.items()]
    return Outcome(points, routes, {flavour: PROBES[flavour] for flavour in errors},
                   {flavour: BELOW_1NA[flavour] for flavour in errors})


def test_hand_errors_as_meant():
    for item in outcome().points:
        assert item.error_pct == pytest.approx(ERRORS[item.flavour][int(round((item.bias.L - 0.16) / 0.01))],
                                               rel=1e-12, abs=0)
        if item.error_pct in (5.0, 100.0):
            assert tablecheck.bin_index(item.error_pct) in (7, 11)


@pytest.mark.parametrize("number", range(1, len(tablecheck.EDGES_PCT)))
def test_bin_edges(number):
    edge = tablecheck.EDGES_PCT[number]
    assert tablecheck.bin_index(edge) == number - 1
    assert tablecheck.bin_index(math.nextafter(edge, math.inf)) == number
    assert tablecheck.bin_index(math.nextafter(edge, -math.inf)) == number - 1


def test_bin_of_no_error():
    assert tablecheck.bin_index(0.0) == 0
    assert tablecheck.bin_index(1e300) == len(tablecheck.EDGES_PCT) - 1


def markdown_table(text: str, heading: str) -> list:
    lines = text.split(heading, 1)[1].splitlines()
    start = next(number for number, line in enumerate(lines) if line.startswith("|"))
    rows = []
    for line in lines[start:]:
        if not line.startswith("|"):
            break
        rows.append([cell.strip() for cell in line.strip("|").split("|")])
    return [rows[0]] + rows[2:]


def test_report_files(tmp_path):
    folder = tmp_path / "reports" / "devices"
    summary = tmp_path / "committed" / "device_tables.md"
    made = outcome()
    written = tablecheck.write_report(made, LIMITS, folder, summary)
    names = ["points.csv", *(f"{quantity}.png" for quantity in tablecheck.COMPARED), "summary.md"]
    assert written == [folder / name for name in names] + [summary]
    for path in written:
        assert path.stat().st_size > 0

    with open(folder / "points.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == len(made.points)
    assert list(rows[0]) == ["flavour", "quantity", "L", "W", "VGS", "VDS", "VSB", "table", "direct", "error_pct",
                            "note"]
    for row, item in zip(rows, made.points):
        assert float(row["table"]) == item.table and float(row["direct"]) == item.direct
        assert float(row["L"]) == item.bias.L and float(row["error_pct"]) == item.error_pct

    text = (folder / "summary.md").read_text()
    assert summary.read_text() == text
    lines = text.splitlines()
    assert lines[0].startswith("# ")
    assert tablecheck.COMMAND in lines[2] and "not edited by hand" in lines[2]

    bins = markdown_table(text, "Error distribution")
    assert bins[0] == ["Error (%)", *tablecheck.COMPARED]
    assert [row[0] for row in bins[1:]] == tablecheck.bin_labels()
    for row in bins[1:]:
        assert row[1:] == [str(HAND_BINS.get(row[0], 0))] * len(tablecheck.COMPARED)

    quantities = markdown_table(text, "Errors per quantity")
    assert quantities[1][:6] == ["id_w", "10", "2.8750", "150.0000", "5", "pfet_01v8"]
    flavours = markdown_table(text, "Worst error per flavour")
    assert flavours[1:] == [["nfet_01v8"] + ["6.2500"] * 8, ["pfet_01v8"] + ["150.0000"] * 8]
    routes = markdown_table(text, "Second routes")
    assert [row[:2] for row in routes[1:]] == [["nfet_01v8", "0.65"], ["pfet_01v8", "0.64"]]
    for row in routes[1:]:
        assert row[2:] == ["1.01", "1", "1.0000", "0.102", "0.1", "2.0000", "0.097", "0.1", "3.0000",
                           "1.04", "1", "4.0000", "2", "2.02", "0.9901"]
    assert routes[0][2:5] == ["Cgg table (fF)", "Cgg AC (fF)", "Error (%)"]
    assert routes[0][-3:] == ["gm table (nS)", "gm difference (nS)", "Error (%)"]
    counts = markdown_table(text, "Point counts")
    assert counts[0] == ["Flavour", "Points", "Below 1 nA", "Junction probes"]
    assert counts[1:] == [["nfet_01v8", "6", "3", "60"], ["pfet_01v8", "4", "2", "58"]]


def test_summary_holds_no_date(tmp_path):
    first = tablecheck.summary_text(outcome(), LIMITS)
    assert first == tablecheck.summary_text(outcome(), LIMITS)
    assert not any(word in first.lower() for word in ("date", "time", "/tmp", str(tmp_path)))


@pytest.mark.parametrize("made, message", [
    pytest.param(outcome(quantities=tablecheck.COMPARED[:-1]), "no junction point", id="no junction"),
    pytest.param(outcome({"nfet_01v8": [], "pfet_01v8": [1.0]}), "no id_w point of nfet_01v8",
                 id="flavour without points"),
    pytest.param(Outcome([], [], {}, {}), "no flavour", id="nothing"),
    pytest.param(Outcome(outcome().points, outcome().routes, {"nfet_01v8": 60}, {"nfet_01v8": 3}),
                 "points of pfet_01v8 have no count", id="flavour without counts"),
    pytest.param(Outcome(outcome().points, outcome().routes, {"nfet_01v8": 60, "pfet_01v8": 60},
                         {"nfet_01v8": 3, "pfet_01v8": 3, "nfet_01v8_lvt": 0}),
                 "nfet_01v8_lvt: no count of junction probes", id="flavour without the junction count"),
    pytest.param(outcome({"nfet_01v8": [1.0, math.inf]}), "not finite", id="infinite"),
    pytest.param(outcome({"nfet_01v8": [1.0, math.nan]}), "not finite", id="not a number"),
])
def test_report_that_cannot_be_made(tmp_path, made, message):
    with pytest.raises(CheckError, match=message):
        tablecheck.write_report(made, LIMITS, tmp_path / "devices", tmp_path / "summary.md")
    assert not (tmp_path / "devices").exists() and not (tmp_path / "summary.md").exists()


@pytest.mark.parametrize("name", list(tablecheck.ROUTE_ROWS))
def test_report_without_a_route(tmp_path, name):
    made = outcome()
    made.routes = [route for route in made.routes if (route.flavour, route.name) != ("pfet_01v8", name)]
    with pytest.raises(CheckError, match=f"pfet_01v8: 0 results of the second route {name}"):
        tablecheck.write_report(made, LIMITS, tmp_path)


def test_report_with_a_route_twice(tmp_path):
    made = outcome()
    made.routes.append(Route("nfet_01v8", "cdd_ac", 1e-15, 1e-15))
    with pytest.raises(CheckError, match="nfet_01v8: 2 results of the second route cdd_ac"):
        tablecheck.write_report(made, LIMITS, tmp_path)


def test_report_without_a_limit(tmp_path):
    limits = {quantity: limit for quantity, limit in LIMITS.items() if quantity != "cdd"}
    with pytest.raises(CheckError, match="no limit was given for cdd"):
        tablecheck.write_report(outcome(), limits, tmp_path)


# ---------------------------------------------------------------------------
# Device curves
# ---------------------------------------------------------------------------

def small_table(name: str) -> tables.Table:
    """Table of two lengths over a coarse grid, with a drain current exponential in VGS."""
    flavour = tables.flavour(name)
    lengths, vsb, vds = np.array([0.15, 0.3]), np.array([0.0, 0.1]), np.array([0.0, 0.4, 0.8])
    vgs = np.round(np.linspace(-0.2, 1.8, 21), 9)
    shape = (len(flavour.widths), lengths.size, vsb.size, vds.size, vgs.size)
    form = np.broadcast_to(np.log(1e-12) + vgs / 0.05, shape).copy()
    stored = {quantity: np.full(shape, 1e-16) for quantity in tables.QUANTITIES}
    stored.update(id_w=form, gds=form - 3, gm_id=np.full(shape, 20.0))
    junction = tables.Junction(name, vds, np.zeros(vds.size), np.zeros(vds.size), np.zeros(vds.size))
    return tables.Table(flavour, lengths, vsb, vds, vgs, stored, junction,
                        {width: () for width in flavour.widths})


@pytest.mark.parametrize("name", ["nfet_01v8", "pfet_01v8_hvt"])
def test_device_curves(tmp_path, name):
    path = plots.device_curves(small_table(name), tmp_path / f"{name}.png", vds=0.4, vsb=0.1)
    assert path.stat().st_size > 0


@pytest.mark.parametrize("vds, vsb, message", [(0.41, 0.0, "VDS 0.41 V"), (0.4, 0.05, "VSB 0.05 V"),
                                               (1.2, 0.0, "VDS 1.2 V")])
def test_device_curves_off_the_grid(tmp_path, vds, vsb, message):
    with pytest.raises(tables.QueryError, match=f"{message} is not a grid point"):
        plots.device_curves(small_table("nfet_01v8"), tmp_path / "curves.png", vds=vds, vsb=vsb)
    assert not (tmp_path / "curves.png").exists()


@pytest.mark.parametrize("vsd, vbs, message", [(0.41, 0.0, "VSD 0.41 V"), (0.4, 0.05, "VBS 0.05 V")])
def test_pmos_device_curves_off_the_grid(tmp_path, vsd, vbs, message):
    with pytest.raises(tables.QueryError, match=f"^pfet_01v8_hvt: {message} is not a grid point"):
        plots.device_curves(small_table("pfet_01v8_hvt"), tmp_path / "curves.png", vds=vsd, vsb=vbs)
    assert not (tmp_path / "curves.png").exists()


# ---------------------------------------------------------------------------
# Bench command on a hand-made outcome
# ---------------------------------------------------------------------------

class Arguments:
    what = "devices"
    jobs = 2

    def __init__(self, summary=None):
        self.summary = summary


def test_summary_argument():
    assert cli.parser().parse_args(["check", "devices"]).summary is None
    assert cli.parser().parse_args(["check", "devices", "--summary", "a.md"]).summary == Path("a.md")


# Errors per flavour, the least point count in pfet_01v8 and the worst error
# in nfet_01v8_lvt.  Each route has its worst error in another flavour.
MAIN_ERRORS = {"nfet_01v8": [0.5, 2.0, 1.0], "pfet_01v8": [0.5, 2.5], "nfet_01v8_lvt": [0.25, 3.0, 1.0],
               "pfet_01v8_hvt": [0.5, 2.0, 1.0, 1.5]}
WORST_ROUTE = {"cgg_ac": "pfet_01v8", "cgs_ac": "nfet_01v8_lvt", "cgd_ac": "pfet_01v8_hvt",
               "cdd_ac": "nfet_01v8", "gm_difference": "pfet_01v8"}


def main_outcome(order: int) -> Outcome:
    made = outcome({name: MAIN_ERRORS[name] for name in list(tables.FLAVOURS)[::order]})
    routes = []
    for route in made.routes:
        error = 5.0 if WORST_ROUTE[route.name] == route.flavour else 1.0
        routes.append(Route(route.flavour, route.name, 1.0 + error / 100, 1.0))
    made.routes = routes[::order]
    made.points = made.points[::order]
    return made


@pytest.mark.parametrize("order", [1, -1])
def test_main_writes_the_report(tmp_path, monkeypatch, capsys, order):
    monkeypatch.setenv("ROCKBOTTOM_BUILD", str(tmp_path / "build"))
    made = main_outcome(order)
    monkeypatch.setattr(tablecheck, "run_check", lambda **_: made)

    # Histograms are drawn in test_report_files; here they are left out to save time
    monkeypatch.setattr(plots, "device_errors", lambda counts, edges, limit, title, path: path)
    assert tablecheck.main(Arguments(tmp_path / "device_tables.md")) == 0
    output = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    expected = {"points": "2", "below_1na_least": "1", "junction_probes": "57"}
    expected.update({f"{quantity}_worst_pct": "3.0000" for quantity in tablecheck.COMPARED})
    expected.update({f"{name}_worst_pct": "5.0000" for name in tablecheck.ROUTE_ROWS})
    assert figures == expected
    compared = sum(1 for point in made.points if point.flavour == "pfet_01v8_hvt" and point.quantity == "id_w")
    assert f"* pfet_01v8_hvt: 5 of {compared} points below 1 nA, 57 junction probes" in output
    text = (tmp_path / "build" / "reports" / "devices" / "summary.md").read_text()
    assert (tmp_path / "device_tables.md").read_text() == text


def test_main_fails_without_a_report(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("ROCKBOTTOM_BUILD", str(tmp_path / "build"))
    made = outcome({name: [0.5, 2.0] for name in tables.FLAVOURS})
    made.routes = made.routes[1:]
    assert made.routes[0].name != "cgg_ac"
    monkeypatch.setattr(tablecheck, "run_check", lambda **_: made)
    assert tablecheck.main(Arguments(tmp_path / "device_tables.md")) == 1
    captured = capsys.readouterr()
    assert "second route cgg_ac" in captured.err
    assert "worst_pct" not in captured.out
    assert not (tmp_path / "device_tables.md").exists()


# ---------------------------------------------------------------------------
# One flavour per bench
# ---------------------------------------------------------------------------

class FlavourArguments(Arguments):
    def __init__(self, flavour, summary=None):
        super().__init__(summary)
        self.flavour = flavour


def test_chosen_flavours_keep_table_order():
    assert tablecheck.chosen_flavours(FlavourArguments([])) == list(tables.FLAVOURS)
    assert tablecheck.chosen_flavours(Arguments()) == list(tables.FLAVOURS)
    named = ["pfet_01v8_hvt", "nfet_01v8"]
    assert tablecheck.chosen_flavours(FlavourArguments(named)) == ["nfet_01v8", "pfet_01v8_hvt"]


def test_chosen_flavours_refused():
    with pytest.raises(tables.QueryError, match="no device flavour 'nokit'"):
        tablecheck.chosen_flavours(FlavourArguments(["nokit"]))
    with pytest.raises(CheckError, match="named twice"):
        tablecheck.chosen_flavours(FlavourArguments(["nfet_01v8", "nfet_01v8"]))


@pytest.mark.parametrize("order", [1, -1])
def test_spec_limits_take_the_tightest_row(tmp_path, order):
    rows = [("offgrid_gm_id_nfet_01v8", 5), ("offgrid_gm_id_pfet_01v8", 4)][::order]
    path = tmp_path / "rows.toml"
    path.write_text("".join(f'[[spec]]\nname = "{name}"\nfigure = "b.{name}"\nmax = {value}\n\n'
                            for name, value in rows))
    found = tablecheck.spec_limits({"gm_id": "offgrid_gm_id"}, ["nfet_01v8", "pfet_01v8"], path)
    assert found == {"gm_id": 4.0}
    assert tablecheck.spec_limits({"gm_id": "offgrid_gm_id"}, ["nfet_01v8"], path) == {"gm_id": 5.0}
    with pytest.raises(CheckError, match="no spec row offgrid_gm_id_nfet_01v8_lvt"):
        tablecheck.spec_limits({"gm_id": "offgrid_gm_id"}, ["nfet_01v8_lvt"], path)


def test_every_flavour_has_every_row():
    for flavour in tables.FLAVOURS:
        for stem in list(tablecheck.ROWS.values()) + list(tablecheck.ROUTE_ROWS.values()):
            assert checks.spec_limit(tablecheck.spec_row(stem, flavour), tablecheck.SPEC_FILE) == 5


@pytest.mark.parametrize("order", [1, -1])
def test_main_of_one_flavour(tmp_path, monkeypatch, capsys, order):
    monkeypatch.setenv("ROCKBOTTOM_BUILD", str(tmp_path / "build"))
    errors = {"nfet_01v8_lvt": [0.25, 3.0, 1.0][::order]}
    made = outcome(errors)
    asked = []
    monkeypatch.setattr(tablecheck, "run_check", lambda **given: asked.append(given["names"]) or made)
    monkeypatch.setattr(plots, "device_errors", lambda counts, edges, limit, title, path: path)
    assert tablecheck.main(FlavourArguments(["nfet_01v8_lvt"])) == 0
    assert asked == [["nfet_01v8_lvt"]]
    output = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    assert figures["points"] == "3" and figures["below_1na_least"] == "1" and figures["junction_probes"] == "59"
    assert figures["gm_id_worst_pct"] == "3.0000"
    assert "pfet_01v8" not in output
    assert (tmp_path / "build" / "reports" / "devices" / "nfet_01v8_lvt" / "summary.md").is_file()
    assert not (tmp_path / "build" / "reports" / "devices" / "summary.md").exists()


def test_main_fails_when_the_check_returns_other_flavours(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("ROCKBOTTOM_BUILD", str(tmp_path / "build"))
    made = outcome({"nfet_01v8": [0.5, 2.0]})
    monkeypatch.setattr(tablecheck, "run_check", lambda **_: made)
    assert tablecheck.main(FlavourArguments(["nfet_01v8_lvt"])) == 1
    captured = capsys.readouterr()
    assert "compared nfet_01v8, not nfet_01v8_lvt" in captured.err
    assert "worst_pct" not in captured.out
