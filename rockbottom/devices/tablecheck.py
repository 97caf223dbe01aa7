# ---------------------------------------------------------------------------
# tablecheck.py  device tables against direct runs off the grid
# ---------------------------------------------------------------------------

import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import config, interp, kit, ngspice, raw
from ..liberty import checks
from ..checks import markdown_table as _markdown
from ..liberty.checks import CheckError
from . import tables

SEED = 1
SPEC_FILE = ngspice.ROOT / "signoff" / "subvt.devices.toml"
POINTS = 200
LAST = 20                   # points in the last interval of each axis
MARGIN = 0.1                # share of an interval kept clear of each grid point
SUBTHRESHOLD_VGS = 0.2      # V, top of the gate range drawn for the sub-threshold points
SUBTHRESHOLD_EXTRA = 80     # points after the forced ones drawn below SUBTHRESHOLD_VGS
ONE_NA = 1e-9

FLOOR_A = 1e-17             # 0.01 fA
FLOOR_F = 5e-17             # 0.05 fF
FLOORS = {"id_w": FLOOR_A, "junction": FLOOR_A, "cgg": FLOOR_F, "cgs": FLOOR_F, "cgd": FLOOR_F, "cdd": FLOOR_F,
          "gm_id": 0.0, "gds": 0.0}
COMPARED = tables.QUANTITIES + ("junction",)

# Junction probes: channel off, drain geometry of a cell's size
JUNCTION_PROBES = 60
JUNCTION_LAST = 20
PROBE_AREA_UM2 = (0.05, 0.6)
PROBE_SIDEWALL_UM = (0.1, 1.5)      # PD less W

# Second routes at one grid point of every flavour
REFERENCE = {"L": 0.18, "width": 1, "VGS": 0.3, "VDS": 0.4, "VSB": 0.1}
STEP_V = 1e-3
AC_HZ = 1e6
AC_DRIVES = {"gate": "acg", "drain": "acd", "source": "acs"}

# Spec rows are written per flavour as STEM_FLAVOUR (tools/devices_spec.py)
ROWS = {quantity: f"offgrid_{quantity}" for quantity in COMPARED}
ROUTE_ROWS = {"cgg_ac": "device_cgg_ac", "cgs_ac": "device_cgs_ac", "cgd_ac": "device_cgd_ac",
              "cdd_ac": "device_cdd_ac", "gm_difference": "device_gm_difference"}


def spec_row(stem: str, flavour: str) -> str:
    return f"{stem}_{flavour}"


def chosen_flavours(args) -> list:
    """The flavours a check command names, in table order; all of them when it names none."""
    named = list(getattr(args, "flavour", None) or [])
    for name in named:
        tables.flavour(name)
    if len(set(named)) != len(named):
        raise CheckError(f"a flavour is named twice: {', '.join(named)}")
    return [name for name in tables.FLAVOURS if not named or name in named]


def spec_limits(rows: dict, flavours: list, path: Path = None) -> dict:
    """The tightest max of each quantity's rows over the flavours checked."""
    return {quantity: min(checks.spec_limit(spec_row(stem, flavour), path or SPEC_FILE) for flavour in flavours)
            for quantity, stem in rows.items()}


def report_folder(kind: str, flavours: list) -> Path:
    """build/reports/KIND for all four flavours, else a folder of its own per subset, so benches run side by side."""
    folder = ngspice.build_dir() / "reports" / kind
    if list(flavours) == list(tables.FLAVOURS):
        return folder
    return folder / "-".join(flavours)


# ---------------------------------------------------------------------------
# Points
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Bias:
    L: float
    width: int              # index into the flavour's widths
    VGS: float
    VDS: float
    VSB: float


AXES = ("L", "VGS", "VDS", "VSB")


def grid_axes(flavour: tables.Flavour) -> dict:
    return {"L": np.array(flavour.lengths), "VGS": tables.VGS, "VDS": tables.VDS, "VSB": np.array(tables.VSB)}


def draw_points(axes: dict, count: int = POINTS, last: int = LAST, seed: int | None = None, stream: int = 0,
                names: tuple = AXES) -> list:
    """Fixed points off the grid in every axis.

    The first LAST points sit in the last interval of L, the next LAST in
    that of VGS, then VDS and VSB (or the axes named).  A point holds VSB =
    0 when VSB is not named.  Odd points outside the VGS group and the
    next SUBTHRESHOLD_EXTRA points keep VGS below SUBTHRESHOLD_VGS, so that
    at least half the points lie below 1 nA.  Each flavour draws from its
    own stream of the seed, so the flavours meet different biases.
    """
    if count < len(names) * last + SUBTHRESHOLD_EXTRA:
        raise CheckError(f"{count} points cannot hold {last} in the last interval of {len(names)} axes "
                         f"and {SUBTHRESHOLD_EXTRA} more below {SUBTHRESHOLD_VGS} V")
    low_vgs = int(np.searchsorted(axes["VGS"], SUBTHRESHOLD_VGS))
    generator = np.random.default_rng([SEED if seed is None else seed, stream])
    points = []
    for number in range(count):
        forced = names[number // last] if number < len(names) * last else None
        subthreshold = forced != "VGS" and (number % 2 == 1 or
                                            len(names) * last <= number < len(names) * last + SUBTHRESHOLD_EXTRA)
        values = {"VSB": 0.0}
        for name in names:
            axis = axes[name]
            if name == forced:
                interval = axis.size - 2
            elif name == "VGS" and subthreshold:
                interval = int(generator.integers(low_vgs))
            else:
                interval = int(generator.integers(axis.size - 1))
            share = generator.uniform(MARGIN, 1 - MARGIN)
            values[name] = float(axis[interval] + share * (axis[interval + 1] - axis[interval]))
        width = int(generator.integers(3))
        points.append(Bias(values["L"], width, values["VGS"], values["VDS"], values["VSB"]))
    return points


def check_points(points: list, axes: dict, last: int = LAST, names: tuple = AXES) -> None:
    """Every point off every grid point, and LAST of them in the last interval of each axis named."""
    for name in names:
        axis = axes[name]
        values = np.array([getattr(point, name) for point in points])
        if np.any((values <= axis[0]) | (values >= axis[-1])):
            raise CheckError(f"an off-grid point lies outside the {name} grid")
        if np.any(np.min(np.abs(values[:, None] - axis[None, :]), axis=1) < 1e-9):
            raise CheckError(f"an off-grid point lies on a {name} grid point")
        in_last = int(np.count_nonzero(values > axis[-2]))
        if in_last < last:
            raise CheckError(f"{in_last} off-grid points lie in the last {name} interval, fewer than {last}")


@dataclass(frozen=True)
class Probe:
    L: float
    width: int
    area: float             # um^2
    sidewall: float         # um, PD less W
    VDB: float


def draw_probes(reverse, lengths, count: int = JUNCTION_PROBES, last: int = JUNCTION_LAST, seed: int | None = None,
                stream: int = 0) -> list:
    """Fixed junction probes off the reverse-bias grid, the first ones in its last interval."""
    reverse = np.asarray(reverse, dtype=float)
    if not 0 <= last <= count or reverse.size < 2:
        raise CheckError(f"{last} of {count} junction probes cannot lie in the last of {reverse.size - 1} intervals")
    generator = np.random.default_rng([SEED if seed is None else seed, stream, 1])
    probes = []
    for number in range(count):
        interval = reverse.size - 2 if number < last else int(generator.integers(reverse.size - 1))
        share = generator.uniform(MARGIN, 1 - MARGIN)
        vdb = float(reverse[interval] + share * (reverse[interval + 1] - reverse[interval]))
        width = int(generator.integers(3))
        area = float(generator.uniform(*PROBE_AREA_UM2))
        sidewall = float(generator.uniform(*PROBE_SIDEWALL_UM))
        length = float(generator.uniform(lengths[0], lengths[-1]))
        probes.append(Probe(length, width, area, sidewall, vdb))
    return probes


def probe_geometry(flavour: tables.Flavour, probe: Probe) -> dict:
    width = flavour.widths[probe.width]
    return {"ad": probe.area, "as": probe.area, "pd": probe.sidewall + width, "ps": probe.sidewall + width}


# ---------------------------------------------------------------------------
# Direct session
# ---------------------------------------------------------------------------

SAVED = ("id", "gm", "gds", "cgg", "cgs", "cgd", "cdd", "cgso", "cgdo", "cgbo", "capbd")


def _number(value: float) -> str:
    return f"{value:.9g}"


def _device(flavour: tables.Flavour, name: str) -> str:
    return tables.device_vector(flavour, name)


def _biasing(flavour: tables.Flavour, tag: str, bias: Bias) -> list:
    """Sources of one point on its own nodes, bulk at ground; pMOS biases are magnitudes."""
    return tables.bias_sources(flavour, tag, bias.VGS, bias.VDS, bias.VSB)


def _instance(flavour: tables.Flavour, tag: str, bias: Bias) -> str:
    return tables.instance_line(flavour, tag, bias.L, flavour.widths[bias.width])


def reference_bias() -> Bias:
    return Bias(REFERENCE["L"], REFERENCE["width"], REFERENCE["VGS"], REFERENCE["VDS"], REFERENCE["VSB"])


def node_voltages(flavour: tables.Flavour, bias: Bias) -> dict:
    """Gate, drain and source against the grounded bulk; a pMOS sits below it."""
    sign = 1 if flavour.polarity == "n" else -1
    return {"gate": sign * (bias.VSB + bias.VGS), "drain": sign * (bias.VSB + bias.VDS), "source": sign * bias.VSB}


def _driven(flavour: tables.Flavour, tag: str, bias: Bias, drive: str) -> list:
    """An instance on sources to ground, one of which carries the AC drive."""
    nodes = {"gate": f"g{tag}", "drain": f"d{tag}", "source": f"s{tag}"}
    lines = [f"v{nodes[name]} {nodes[name]} 0 dc {_number(value)}" + (" ac 1" if name == drive else "")
             for name, value in node_voltages(flavour, bias).items()]
    return lines + [_instance(flavour, tag, bias)]


def _probe(flavour: tables.Flavour, tag: str, probe: Probe) -> list:
    """A drain junction at reverse bias with gate, source and bulk grounded, so the channel is off."""
    width = flavour.widths[probe.width]
    geometry = " ".join(f"{key}={_number(value)}" for key, value in probe_geometry(flavour, probe).items())
    drain = f"vj{tag} dj{tag} 0 {_number(probe.VDB)}" if flavour.polarity == "n" else \
        f"vj{tag} 0 dj{tag} {_number(probe.VDB)}"
    return [drain, f"xj{tag} dj{tag} 0 0 0 {flavour.device} l={_number(probe.L)} w={_number(width)} nf=1 {geometry}"]


def direct_job(flavour: tables.Flavour, points: list, probes: list) -> ngspice.Job:
    lines, saves = [], []
    for number, bias in enumerate(points):
        tag = f"{number:03d}"
        lines += _biasing(flavour, tag, bias) + [_instance(flavour, tag, bias)]
        saves += [f"{_device(flavour, 'x' + tag)}[{name}]" for name in SAVED]
    for number, probe in enumerate(probes):
        lines += _probe(flavour, f"{number:03d}", probe)
        saves.append(f"{_device(flavour, f'xj{number:03d}')}[ibd]")

    reference = reference_bias()
    lines += _biasing(flavour, "ref", reference) + [_instance(flavour, "ref", reference)]
    saves += [f"{_device(flavour, 'xref')}[{name}]" for name in SAVED]
    for drive, tag in AC_DRIVES.items():
        lines += _driven(flavour, tag, reference, drive)
        saves += [f"vg{tag}#branch", f"vd{tag}#branch"]
    routes = [f"alter vgref dc = {_number(reference.VGS + STEP_V)}", "op", "write up.raw",
              f"alter vgref dc = {_number(reference.VGS - STEP_V)}", "op", "write down.raw",
              f"alter vgref dc = {_number(reference.VGS)}", f"ac lin 1 {_number(AC_HZ)} {_number(AC_HZ)}",
              "write ac.raw"]

    values = {"title": f"device off-grid check {flavour.name} tt {tables.TEMP_C} C", "models": kit.model_lines(),
              "temp": tables.TEMP_C, "instances": "\n".join(lines), "saves": ngspice.save_lines(saves),
              "routes": "\n".join(routes)}
    deck = ngspice.render_deck("device_direct.sp", values)
    return ngspice.Job(f"devices-{flavour.name}", deck, ["direct.raw", "up.raw", "down.raw", "ac.raw"],
                       {"flavour": flavour.name})


def _single(path: Path, kind: str):
    plots = raw.read(path)
    if len(plots) != 1 or plots[0].npoints != 1:
        raise CheckError(f"{path} holds {len(plots)} plots, not one {kind} point")
    if ("complex" in plots[0].flags) != (kind == "AC"):
        raise CheckError(f"{path} holds a {plots[0].plotname} plot, not an {kind} point")
    return plots[0]


def _vector(plot, name: str, path: Path) -> float:
    try:
        return plot[name][0]
    except KeyError as error:
        raise CheckError(f"{path} lacks {name}") from error


def direct_values(flavour: tables.Flavour, plot, tag: str, path: Path) -> dict:
    """Device totals of one instance in the direct run's plot, in A, 1/V, S and F."""
    read = {}
    for name in SAVED:
        vector = f"{_device(flavour, 'x' + tag)}[{name}]"
        read[name] = _vector(plot, f"i({vector})" if name == "id" else vector, path)
    return {
        "id_w": read["id"],
        "gm_id": read["gm"] / read["id"],
        "gds": read["gds"],
        "cgg": read["cgg"] + read["cgso"] + read["cgdo"] + read["cgbo"],
        "cgs": -read["cgs"] + read["cgso"],
        "cgd": -read["cgd"] + read["cgdo"],
        "cdd": read["cdd"] + read["cgdo"] + read["capbd"],
    }


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

@dataclass
class Point:
    flavour: str
    quantity: str
    bias: Bias
    width: float
    table: float
    direct: float
    note: str = ""

    @property
    def error_pct(self) -> float:
        for name, value in (("direct", self.direct), ("table", self.table)):
            if not math.isfinite(value):
                raise CheckError(f"{self.where}: {name} value {value} is not finite")
        reference = max(abs(self.direct), FLOORS[self.quantity])
        if reference == 0:
            raise CheckError(f"{self.where}: direct value 0 cannot serve as a reference")
        return abs(self.table - self.direct) / reference * 100

    @property
    def where(self) -> str:
        bias = self.bias
        if self.quantity == "junction":
            return f"{self.flavour} junction at L {bias.L:.4f} W {self.width:g} VDB {bias.VDS:.4f} {self.note}".strip()
        return (f"{self.flavour} {self.quantity} at L {bias.L:.4f} W {self.width:g} VGS {bias.VGS:.4f} "
                f"VDS {bias.VDS:.4f} VSB {bias.VSB:.4f}")


def worst(points: list, quantity: str | None = None, flavour: str | None = None) -> Point:
    chosen = [point for point in points if (quantity is None or point.quantity == quantity)
              and (flavour is None or point.flavour == flavour)]
    if not chosen:
        raise CheckError(f"no {quantity or ''} point of {flavour or 'any flavour'} was compared")
    return max(chosen, key=lambda point: point.error_pct)


def named(flavour: tables.Flavour, bias: Bias) -> dict:
    """A point's biases under the names that the look-up takes; a pMOS point holds magnitudes."""
    return dict(zip(flavour.bias_names, (bias.VGS, bias.VDS, bias.VSB)))


def table_value(table: tables.Table, quantity: str, bias: Bias) -> float:
    """Table value of one point as a device total in A, 1/V, S or F."""
    width = table.flavour.widths[bias.width]
    value = table.lookup(quantity, bias.L, width, **named(table.flavour, bias))
    return value if quantity == "gm_id" else value * width


def compare_flavour(table: tables.Table, points: list, probes: list, path: Path) -> list:
    """Every table quantity at every point, and the junction table at every probe."""
    compared = []
    plot = _single(path, "operating")
    for number, bias in enumerate(points):
        direct = direct_values(table.flavour, plot, f"{number:03d}", path)
        width = table.flavour.widths[bias.width]
        for quantity in tables.QUANTITIES:
            compared.append(Point(table.flavour.name, quantity, bias, width, table_value(table, quantity, bias),
                                  direct[quantity]))

    for number, probe in enumerate(probes):
        width = table.flavour.widths[probe.width]
        geometry = probe_geometry(table.flavour, probe)
        junction = float(table.junction.current(probe.VDB, geometry["ad"], geometry["pd"], width))
        direct = -_vector(plot, f"i({_device(table.flavour, f'xj{number:03d}')}[ibd])", path)
        where = Bias(probe.L, probe.width, 0.0, probe.VDB, 0.0)
        compared.append(Point(table.flavour.name, "junction", where, width, junction, direct,
                              f"AD {probe.area:.4f} PD {geometry['pd']:.4f}"))
    return compared


@dataclass
class Route:
    flavour: str
    name: str
    table: float
    second: float

    @property
    def error_pct(self) -> float:
        if not (math.isfinite(self.second) and self.second > 0 and math.isfinite(self.table)):
            raise CheckError(f"{self.flavour} {self.name}: second route gave {self.second}, table {self.table}")
        return abs(self.table - self.second) / self.second * 100


def second_routes(table: tables.Table, files: dict) -> list:
    """Table Cgg against an AC admittance and table gm against a finite difference, at the reference point."""
    flavour = table.flavour
    reference = reference_bias()
    current = f"i({_device(flavour, 'xref')}[id])"
    up = _vector(_single(files["up.raw"], "operating"), current, files["up.raw"])
    down = _vector(_single(files["down.raw"], "operating"), current, files["down.raw"])
    difference = (up - down) / (2 * STEP_V)

    # A source's branch current is -j w dQ/dV of the node it drives, so a
    # charge that rises with the driven node draws it negative.
    plot = _single(files["ac.raw"], "AC")
    omega = 2 * math.pi * AC_HZ

    def susceptance(terminal: str, drive: str) -> float:
        name = f"i(v{terminal[0]}{AC_DRIVES[drive]})"
        return complex(_vector(plot, name, files["ac.raw"])).imag / omega

    second = {"cgg": -susceptance("gate", "gate"), "cgd": susceptance("gate", "drain"),
              "cdd": -susceptance("drain", "drain"), "cgs": susceptance("gate", "source")}

    width = flavour.widths[reference.width]
    biases = named(flavour, reference)
    gm = (table.lookup("gm_id", reference.L, width, **biases)
          * table.lookup("id_w", reference.L, width, **biases) * width)
    routes = [Route(flavour.name, f"{quantity}_ac", table_value(table, quantity, reference), second[quantity])
              for quantity in ("cgg", "cgs", "cgd", "cdd")]
    return routes + [Route(flavour.name, "gm_difference", gm, difference)]


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

# A bin holds the errors above its lower edge up to and including its upper
# edge, so an error of exactly the limit is counted with the passing points.
EDGES_PCT = (0, 0.1, 0.2, 0.5, 1, 2, 3, 4, 5, 10, 20, 50, 100)

TITLE         = "Device tables against direct runs off the grid"
COMMAND       = "python3 -m rockbottom check devices --jobs 2 --summary reports/device_tables.md"
ROUTE_COLUMNS = {"cgg_ac": ("Cgg table", "Cgg AC", "fF", 1e15),
                 "cgs_ac": ("Cgs table", "Cgs AC", "fF", 1e15),
                 "cgd_ac": ("Cgd table", "Cgd AC", "fF", 1e15),
                 "cdd_ac": ("Cdd table", "Cdd AC", "fF", 1e15),
                 "gm_difference": ("gm table", "gm difference", "nS", 1e9)}


def bin_index(error_pct: float) -> int:
    return int(np.searchsorted(EDGES_PCT[1:], error_pct, side="left"))


def bin_labels() -> list:
    labels = [f"{low:g} to {high:g}" for low, high in zip(EDGES_PCT[:-1], EDGES_PCT[1:])]
    return labels + [f"over {EDGES_PCT[-1]:g}"]


def bin_counts(points: list, quantity: str, flavour: str | None = None) -> list:
    counts = [0] * len(EDGES_PCT)
    for point in points:
        if point.quantity == quantity and (flavour is None or point.flavour == flavour):
            counts[bin_index(point.error_pct)] += 1
    return counts


def _errors(points: list) -> None:
    for point in points:
        if not math.isfinite(point.error_pct):
            raise CheckError(f"{point.where}: error {point.error_pct} % is not finite")


def _flavours(outcome) -> list:
    flavours = list(outcome.below_1na)
    if not flavours:
        raise CheckError("no flavour was checked")
    for flavour in flavours:
        if flavour not in outcome.probes:
            raise CheckError(f"{flavour}: no count of junction probes")
    stray = sorted({point.flavour for point in outcome.points} - set(flavours))
    if stray:
        raise CheckError(f"points of {', '.join(stray)} have no count of points below 1 nA")
    return flavours


def _route(outcome, flavour: str, name: str) -> Route:
    found = [route for route in outcome.routes if route.flavour == flavour and route.name == name]
    if len(found) != 1:
        raise CheckError(f"{flavour}: {len(found)} results of the second route {name}, not one")
    return found[0]




def _pct(value: float) -> str:
    return f"{value:.4f}"


def summary_text(outcome, limits: dict) -> str:
    flavours = _flavours(outcome)
    _errors(outcome.points)
    for quantity in COMPARED:
        if quantity not in limits:
            raise CheckError(f"no limit was given for {quantity}")

    # Per quantity
    quantity_rows = []
    for quantity in COMPARED:
        point = worst(outcome.points, quantity)
        errors = [item.error_pct for item in outcome.points if item.quantity == quantity]
        bias = point.bias
        quantity_rows.append([quantity, len(errors), _pct(float(np.median(errors))), _pct(point.error_pct),
                              f"{limits[quantity]:g}", point.flavour, f"{bias.L:.4f}", f"{point.width:g}",
                              f"{bias.VGS:.4f}", f"{bias.VDS:.4f}", f"{bias.VSB:.4f}"])
    counts = {quantity: bin_counts(outcome.points, quantity) for quantity in COMPARED}
    bin_rows = [[label] + [counts[quantity][number] for quantity in COMPARED]
                for number, label in enumerate(bin_labels())]
    flavour_rows = [[flavour] + [_pct(worst(outcome.points, quantity, flavour).error_pct) for quantity in COMPARED]
                    for flavour in flavours]

    # Second routes and counts per flavour
    route_header = ["Flavour", "W (um)"]
    for table_name, second_name, unit, _ in ROUTE_COLUMNS.values():
        route_header += [f"{table_name} ({unit})", f"{second_name} ({unit})", "Error (%)"]
    route_rows, count_rows = [], []
    for flavour in flavours:
        row = [flavour, f"{tables.flavour(flavour).widths[REFERENCE['width']]:g}"]
        for name, (_, _, _, scale) in ROUTE_COLUMNS.items():
            route = _route(outcome, flavour, name)
            row += [f"{route.table * scale:.6g}", f"{route.second * scale:.6g}", _pct(route.error_pct)]
        route_rows.append(row)
        compared = sum(1 for point in outcome.points if point.flavour == flavour and point.quantity == "id_w")
        count_rows.append([flavour, compared, outcome.below_1na[flavour], outcome.probes[flavour]])

    reference = ", ".join(f"{name} {REFERENCE[name]:g} V" for name in ("VGS", "VDS", "VSB"))
    lines = [
        f"# {TITLE}",
        "",
        f"This file is generated by `{COMMAND}` and is not edited by hand.",
        "",
        f"The table of each flavour is looked up at {POINTS} fixed points drawn off the grid in L, VGS, VDS and VSB "
        f"(seed {SEED}), and each quantity is compared with a direct ngspice operating point of the same device "
        "at the same bias. The error is the difference over the direct value, with a floor of "
        f"{FLOOR_A * 1e15:g} fA on currents and {FLOOR_F * 1e15:g} fF on capacitances.",
        "",
        "## 1. Errors per quantity",
        "",
        "Every quantity is summarised below against its limit from the signoff spec, with the bias of its worst "
        "point. Currents and capacitances are device totals, and pMOS biases are magnitudes (VSG, VSD, VBS).",
        "",
        *_markdown(["Quantity", "Points", "Median (%)", "Worst (%)", "Limit (%)", "Flavour", "L (um)", "W (um)",
                    "VGS (V)", "VDS (V)", "VSB (V)"], quantity_rows),
        "",
        "## 2. Error distribution",
        "",
        "The points of each quantity are counted below in bins of error. A bin holds the errors above its lower "
        "edge up to and including its upper edge.",
        "",
        *_markdown(["Error (%)", *COMPARED], bin_rows),
        "",
        "## 3. Worst error per flavour",
        "",
        "The worst error of every flavour and quantity is given below in percent.",
        "",
        *_markdown(["Flavour", *COMPARED], flavour_rows),
        "",
        "## 4. Second routes",
        "",
        f"At one grid point of every flavour (L {REFERENCE['L']:g} um, {reference}) the table capacitances are "
        f"compared with the admittances of an AC run at {AC_HZ / 1e6:g} MHz, driving gate, drain or source of "
        f"its own instance, and the table gm with a central difference of two operating points "
        f"{STEP_V * 1e3:g} mV either side of VGS. Each error is taken over the value of the second route.",
        "",
        *_markdown(route_header, route_rows),
        "",
        "## 5. Point counts",
        "",
        f"The points of each flavour whose direct drain current is below {ONE_NA * 1e9:g} nA are counted below, "
        f"with the junction probes. A probe is a drain junction of its own area and sidewall, drawn like a cell's "
        f"({PROBE_AREA_UM2[0]:g} to {PROBE_AREA_UM2[1]:g} um2, sidewall {PROBE_SIDEWALL_UM[0]:g} to "
        f"{PROBE_SIDEWALL_UM[1]:g} um), at a reverse bias off the grid with its gate off, and "
        f"{JUNCTION_LAST} probes lie in the last interval.",
        "",
        *_markdown(["Flavour", "Points", f"Below {ONE_NA * 1e9:g} nA", "Junction probes"], count_rows),
        "",
    ]
    return "\n".join(lines)


def write_summary(text: str, path: Path) -> Path:
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    except OSError as error:
        raise CheckError(f"the summary cannot be written to {path}: {error}") from error
    return path


def write_report(outcome, limits: dict, folder: Path, summary: Path | None = None) -> list:
    """Points, one error histogram per quantity and the summary, which is also written to summary if given.

    The summary is composed first, so a report that cannot be made writes no file.
    """
    text = summary_text(outcome, limits)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    points = folder / "points.csv"
    with open(points, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["flavour", "quantity", "L", "W", "VGS", "VDS", "VSB", "table", "direct", "error_pct",
                         "note"])
        for point in outcome.points:
            bias = point.bias
            writer.writerow([point.flavour, point.quantity, *(repr(float(value)) for value in (
                bias.L, point.width, bias.VGS, bias.VDS, bias.VSB, point.table, point.direct, point.error_pct)),
                point.note])

    from .. import plots
    written = [points]
    flavours = _flavours(outcome)
    for quantity in COMPARED:
        heaviest = worst(outcome.points, quantity)
        compared = sum(1 for point in outcome.points if point.quantity == quantity)
        counts = {flavour: bin_counts(outcome.points, quantity, flavour) for flavour in flavours}
        title = (f"{quantity}: {compared} off-grid points against direct runs\n"
                 f"worst {heaviest.error_pct:.3f}% in {heaviest.where}")
        written.append(plots.device_errors(counts, EDGES_PCT, limits[quantity], title, folder / f"{quantity}.png"))

    written.append(write_summary(text, folder / "summary.md"))
    if summary is not None:
        written.append(write_summary(text, summary))
    return written


# ---------------------------------------------------------------------------
# Bench command
# ---------------------------------------------------------------------------

@dataclass
class Outcome:
    points: list
    routes: list
    probes: dict            # flavour -> junction probes compared
    below_1na: dict         # flavour -> points whose direct current is below 1 nA


def run_check(names=None, workers: int = 1) -> Outcome:
    chosen = [tables.flavour(name) for name in (names or tables.FLAVOURS)]
    drawn, probes = {}, {}
    for item in chosen:
        stream = list(tables.FLAVOURS).index(item.name)
        drawn[item.name] = draw_points(grid_axes(item), stream=stream)
        check_points(drawn[item.name], grid_axes(item))
        probes[item.name] = draw_probes(tables.GRID.vds, item.lengths, stream=stream)
    sweeps = ngspice.run_all([tables.sweep_job(item) for item in chosen], workers, label="tables")
    directs = ngspice.run_all([direct_job(item, drawn[item.name], probes[item.name]) for item in chosen], workers,
                              label="device check")

    outcome = Outcome([], [], {}, {})
    for item, sweep, direct in zip(chosen, sweeps, directs):
        points = drawn[item.name]
        table = tables.derive(item, sweep.files)
        compared = compare_flavour(table, points, probes[item.name], direct.files["direct.raw"])
        outcome.points += compared
        outcome.probes[item.name] = sum(1 for point in compared if point.quantity == "junction")
        outcome.below_1na[item.name] = sum(1 for point in compared
                                           if point.quantity == "id_w" and point.direct < ONE_NA)
        outcome.routes += second_routes(table, direct.files)
        del table
    return outcome


def main(args) -> int:
    try:
        flavours = chosen_flavours(args)
        limits = spec_limits(ROWS, flavours)
        outcome = run_check(names=flavours, workers=args.jobs or 1)
        if sorted(_flavours(outcome)) != sorted(flavours):
            raise CheckError(f"the check compared {', '.join(_flavours(outcome))}, not {', '.join(flavours)}")
        lines = []
        for flavour in flavours:
            for quantity in COMPARED:
                point = worst(outcome.points, quantity, flavour)
                lines.append(f"* {flavour} {quantity}: worst {point.error_pct:.3f}% at {point.where} "
                             f"(table {point.table:.6g}, direct {point.direct:.6g})")
            count = sum(1 for point in outcome.points if point.flavour == flavour and point.quantity == "id_w")
            lines.append(f"* {flavour}: {outcome.below_1na[flavour]} of {count} points below 1 nA, "
                         f"{outcome.probes[flavour]} junction probes")
        for route in outcome.routes:
            lines.append(f"* {route.flavour} {route.name}: table {route.table:.6g}, second route "
                         f"{route.second:.6g}, {route.error_pct:.3f}%")

        compared = min(sum(1 for point in outcome.points if point.flavour == flavour and point.quantity == "id_w")
                       for flavour in flavours)
        figures = {"points": compared, "below_1na_least": min(outcome.below_1na.values()),
                   "junction_probes": min(outcome.probes.values())}
        for quantity in COMPARED:
            figures[f"{quantity}_worst_pct"] = f"{worst(outcome.points, quantity).error_pct:.4f}"
        for name in ROUTE_ROWS:
            chosen = [route.error_pct for route in outcome.routes if route.name == name]
            if len(chosen) != len(flavours):
                raise CheckError(f"second route {name} ran for {len(chosen)} of {len(flavours)} flavours")
            figures[f"{name}_worst_pct"] = f"{max(chosen):.4f}"

        written = write_report(outcome, limits, report_folder("devices", flavours), getattr(args, "summary", None))
    except (CheckError, tables.TableError, interp.InterpolationError, kit.KitError, config.ConfigError,
            ngspice.NgspiceError, ngspice.DeckError, raw.RawError) as error:
        print(f"rockbottom check devices: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    print(f"* report in {', '.join(str(path) for path in written)}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0
