# ---------------------------------------------------------------------------
# noisecheck.py  noise tables against direct .noise runs off the grid
# ---------------------------------------------------------------------------

import csv
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import config, interp, kit, ngspice, raw
from ..liberty import checks
from ..liberty.checks import CheckError
from . import noise, tablecheck, tables

NAMES     = ("L", "VGS", "VDS")
SPEC_FILE = tablecheck.SPEC_FILE
COMPARED  = noise.QUANTITIES
ROWS      = {"sid_thermal": "offgrid_sid_thermal", "sid_flicker": "offgrid_sid_flicker"}
CASES_FILE = ngspice.ROOT / "tests" / "cases" / "noise_cases.toml"
CASE_KEYS  = ("name", "flavour", "L", "W", "VGS", "VDS", "why")

# Second route: the table's gate-referred thermal density against ngspice's
# own inoise, at one flat grid point of every flavour
ROUTE_HZ  = 1e4
REFERENCE = {"L": 0.18, "width": 1, "VDS": 0.9}
REFERENCE_VGS = {"nfet_01v8": 0.2, "pfet_01v8": 0.3, "nfet_01v8_lvt": 0.2, "pfet_01v8_hvt": 0.35}


# ---------------------------------------------------------------------------
# Points
# ---------------------------------------------------------------------------

def grid_axes(flavour: tables.Flavour) -> dict:
    """The noise grid inside the query range, without the margin swept beyond it."""
    grid = noise.grid_of(flavour)
    low, high = noise.NOMINAL_VGS
    vgs = np.array([value for value in grid.vgs if low <= value <= high])
    return {"L": np.array(grid.lengths_of(flavour)), "VGS": vgs, "VDS": np.array(grid.vds)}


def stream_of(flavour: tables.Flavour) -> int:
    """A stream of its own for each flavour, apart from those of the device check."""
    return len(tables.FLAVOURS) + list(tables.FLAVOURS).index(flavour.name)


def draw(flavour: tables.Flavour) -> list:
    axes = grid_axes(flavour)
    points = tablecheck.draw_points(axes, stream=stream_of(flavour), names=NAMES)
    tablecheck.check_points(points, axes, names=NAMES)
    return points


def read_cases(path: Path = CASES_FILE) -> dict:
    """Named points per flavour, each inside its noise grid and off no axis."""
    try:
        with open(path, "rb") as handle:
            document = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: {error}") from error
    cases = document.get("case")
    if not isinstance(cases, list) or not cases or set(document) != {"case"}:
        raise CheckError(f"{path}: the file must hold [[case]] tables and nothing else")
    found = {}
    for case in cases:
        where = f"{path}: case {case.get('name', '(no name)')}"
        if not isinstance(case, dict) or set(case) != set(CASE_KEYS):
            raise CheckError(f"{where} must hold exactly {', '.join(CASE_KEYS)}")
        if case["flavour"] not in tables.FLAVOURS:
            raise CheckError(f"{where}: no device flavour {case['flavour']!r}")
        flavour = tables.flavour(case["flavour"])
        if not all(isinstance(case[name], (int, float)) and not isinstance(case[name], bool)
                   for name in ("L", "W", "VGS", "VDS")):
            raise CheckError(f"{where}: L, W, VGS and VDS must be numbers")
        try:
            width = flavour.widths.index(flavour.width(float(case["W"])))
        except tables.QueryError as error:
            raise CheckError(f"{where}: {error}") from error
        axes = grid_axes(flavour)
        for name in ("L", "VGS", "VDS"):
            if not axes[name][0] < case[name] < axes[name][-1]:
                raise CheckError(f"{where}: {name} {case[name]:g} lies outside {axes[name][0]:g} to {axes[name][-1]:g}")
        bias = tablecheck.Bias(float(case["L"]), width, float(case["VGS"]), float(case["VDS"]), 0.0)
        found.setdefault(flavour.name, []).append((case["name"], bias))
    return found


def reference_bias(flavour: tables.Flavour) -> tablecheck.Bias:
    return tablecheck.Bias(REFERENCE["L"], REFERENCE["width"], REFERENCE_VGS[flavour.name], REFERENCE["VDS"], 0.0)


# ---------------------------------------------------------------------------
# Direct session
# ---------------------------------------------------------------------------

def _number(value: float) -> str:
    return f"{value:.9g}"


def _instance(flavour: tables.Flavour, tag: str, bias: tablecheck.Bias) -> list:
    """Gate, drain and sense of one point on its own nodes; a pMOS sits below its grounded source."""
    width = flavour.widths[bias.width]
    geometry = " ".join(f"{key}={_number(value)}" for key, value in tables.diffusion(width).items())
    if flavour.polarity == "n":
        sources = [f"vg{tag} g{tag} 0 dc {_number(bias.VGS)} ac 1", f"vd{tag} d{tag} 0 {_number(bias.VDS)}",
                   f"vs{tag} d{tag} dm{tag} 0"]
    else:
        sources = [f"vg{tag} 0 g{tag} dc {_number(bias.VGS)} ac 1", f"vd{tag} 0 d{tag} {_number(bias.VDS)}",
                   f"vs{tag} dm{tag} d{tag} 0"]
    return sources + [f"x{tag} dm{tag} g{tag} 0 0 {flavour.device} l={_number(bias.L)} w={_number(width)} nf=1 "
                      f"{geometry}", f"h{tag} o{tag} 0 vs{tag} 1"]


def _run(flavour: tables.Flavour, tag: str) -> list:
    """One .noise run with this point's output alone."""
    return [f"noise v(o{tag}) vg{tag} dec 1 {_number(noise.START_HZ)} {_number(noise.STOP_HZ)} 1",
            "setplot noise1",
            f"write direct.raw onoise_spectrum inoise_spectrum {_flicker(flavour, tag)}",
            "set appendwrite",
            "destroy all"]


def direct_job(flavour: tables.Flavour, points: list) -> ngspice.Job:
    lines, runs = [], []
    for number, bias in enumerate(points + [reference_bias(flavour)]):
        tag = f"{number:03d}"
        lines += _instance(flavour, tag, bias)
        runs += _run(flavour, tag)
    values = {"title": f"noise off-grid check {flavour.name} tt {tables.TEMP_C} C", "models": kit.model_lines(),
              "temp": tables.TEMP_C, "instances": "\n".join(lines), "runs": "\n".join(runs)}
    deck = ngspice.render_deck("noise_direct.sp", values)
    return ngspice.Job(f"noise-check-{flavour.name}", deck, ["direct.raw"], {"flavour": flavour.name})


def direct_plots(path: Path, count: int) -> list:
    plots = raw.read(path)
    if len(plots) != count:
        raise CheckError(f"{path} holds {len(plots)} noise runs, not {count}")
    return plots


def _at(frequency: np.ndarray, wanted: float, where: str) -> int:
    found = np.nonzero(np.abs(frequency / wanted - 1) < 1e-6)[0]
    if found.size != 1:
        raise CheckError(f"{where}: the spectrum holds no point at {wanted:g} Hz")
    return int(found[0])


def _flicker(flavour: tables.Flavour, tag: str) -> str:
    """The flicker generator of one point's device, as ngspice names it in the noise summary."""
    return f"onoise.m.x{tag}.m{flavour.device}.1overf"


def direct_values(flavour: tables.Flavour, plot, number: int, path: Path) -> tuple:
    """Thermal and flicker density in A^2/Hz and the flatness flag of one point's own run.

    Squared here from ngspice's V/sqrt(Hz) on their own, apart from the
    table's derivation.
    """
    frequency = np.real(plot.scale)
    where = f"{path} run {number}"
    try:
        total = np.asarray(plot["onoise_spectrum"], dtype=float) ** 2
        flicker = np.asarray(plot[_flicker(flavour, f"{number:03d}")], dtype=float) ** 2
    except KeyError as error:
        raise CheckError(f"{where}: {error}") from error
    thermal = total[_at(frequency, noise.THERMAL_HZ, where)]
    low = flicker[_at(frequency, noise.FLICKER_HZ, where)]
    band = total[_at(frequency, noise.FLAT_FROM_HZ, where):_at(frequency, noise.THERMAL_HZ, where) + 1]
    if not (np.all(np.isfinite(band)) and band.min() > 0 and np.isfinite(low) and low > 0):
        raise CheckError(f"{where}: a direct density is not positive")
    return float(thermal), float(low), bool(band.max() / band.min() - 1 > noise.FLAT_LIMIT)


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

@dataclass
class Point:
    flavour: str
    quantity: str
    bias: tablecheck.Bias
    width: float
    table: float
    direct: float
    flat: bool

    @property
    def error_pct(self) -> float:
        for name, value in (("direct", self.direct), ("table", self.table)):
            if not math.isfinite(value):
                raise CheckError(f"{self.where}: {name} value {value} is not finite")
        if not self.direct > 0:
            raise CheckError(f"{self.where}: direct density {self.direct:.3e} A^2/Hz cannot serve as a reference")
        return abs(self.table - self.direct) / self.direct * 100

    @property
    def where(self) -> str:
        gate, drain, _ = tables.flavour(self.flavour).bias_names
        bias = self.bias
        return (f"{self.flavour} {self.quantity} at L {bias.L:.4f} W {self.width:g} {gate} {bias.VGS:.4f} "
                f"{drain} {bias.VDS:.4f}")


@dataclass
class Route:
    flavour: str
    bias: tablecheck.Bias
    table: float            # V^2/Hz, sid_thermal W / gm^2 from the tables
    second: float           # V^2/Hz, inoise^2 at ROUTE_HZ less its flicker share
    inoise: float           # V^2/Hz, inoise^2 at ROUTE_HZ as ngspice gives it
    flicker_share: float    # flicker part of the output density at ROUTE_HZ

    @property
    def error_pct(self) -> float:
        if not (math.isfinite(self.table) and math.isfinite(self.second) and self.second > 0):
            raise CheckError(f"{self.flavour}: second noise route gives {self.table} and {self.second}")
        return abs(self.table - self.second) / self.second * 100


def compare_flavour(table: noise.NoiseTable, points: list, path: Path) -> list:
    flavour = table.flavour
    plots = direct_plots(path, len(points) + 1)
    compared = []
    for number, bias in enumerate(points):
        thermal, flicker, flagged = direct_values(flavour, plots[number], number, path)
        width = flavour.widths[bias.width]
        biases = dict(zip(flavour.bias_names[:2], (bias.VGS, bias.VDS)))
        for quantity, direct in (("sid_thermal", thermal), ("sid_flicker", flicker)):
            value = table.lookup(quantity, bias.L, width, **biases) * width
            compared.append(Point(flavour.name, quantity, bias, width, value, direct, not flagged))
    return compared


def second_route(noise_table: noise.NoiseTable, table: tables.Table, path: Path, count: int) -> Route:
    """Table sid_thermal / gm^2 against inoise^2 of the reference run at ROUTE_HZ, its flicker part removed."""
    flavour = noise_table.flavour
    plot = direct_plots(path, count + 1)[count]
    bias = reference_bias(flavour)
    _, _, flagged = direct_values(flavour, plot, count, path)
    if flagged:
        raise CheckError(f"{flavour.name}: the 10 MHz density of the second route's point "
                         f"(L {bias.L:g}, {flavour.bias_names[0]} {bias.VGS:g} V) is not flat")
    frequency = np.real(plot.scale)
    index = _at(frequency, ROUTE_HZ, f"{path} run {count}")
    output = plot["onoise_spectrum"][index] ** 2
    flicker = plot[_flicker(flavour, f"{count:03d}")][index] ** 2
    inoise = plot["inoise_spectrum"][index] ** 2
    share = flicker / output
    width = flavour.widths[bias.width]
    gate, drain, _ = flavour.bias_names
    value = noise.gate_referred(noise_table, table, "svg_thermal", bias.L, width, **{gate: bias.VGS, drain: bias.VDS})
    return Route(flavour.name, bias, value, inoise * (1 - share), inoise, share)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

TITLE   = "Noise tables against direct .noise runs off the grid"
COMMAND = "python3 -m rockbottom check noise --jobs 2 --summary reports/device_noise.md"


def summary_text(outcome, limits: dict) -> str:
    flavours = list(outcome.flagged)
    if not flavours:
        raise CheckError("no flavour was checked")
    for quantity in COMPARED:
        if quantity not in limits:
            raise CheckError(f"no limit was given for {quantity}")
    for point in outcome.points:
        point.error_pct

    quantity_rows = []
    for quantity in COMPARED:
        point = tablecheck.worst(outcome.points, quantity)
        errors = [item.error_pct for item in outcome.points if item.quantity == quantity]
        bias = point.bias
        quantity_rows.append([quantity, len(errors), tablecheck._pct(float(np.median(errors))),
                              tablecheck._pct(point.error_pct), f"{limits[quantity]:g}", point.flavour,
                              f"{bias.L:.4f}", f"{point.width:g}", f"{bias.VGS:.4f}", f"{bias.VDS:.4f}"])
    counts = {quantity: tablecheck.bin_counts(outcome.points, quantity) for quantity in COMPARED}
    bin_rows = [[label] + [counts[quantity][number] for quantity in COMPARED]
                for number, label in enumerate(tablecheck.bin_labels())]
    flavour_rows = []
    for flavour in flavours:
        compared = [point for point in outcome.points if point.flavour == flavour and point.quantity == "sid_thermal"]
        flavour_rows.append([flavour, len(compared), sum(1 for point in compared if not point.flat),
                             outcome.flagged[flavour][0], outcome.flagged[flavour][1]]
                            + [tablecheck._pct(tablecheck.worst(outcome.points, quantity, flavour).error_pct)
                               for quantity in COMPARED])
    route_rows = []
    for route in outcome.routes:
        gate = tables.flavour(route.flavour).bias_names[0]
        route_rows.append([route.flavour, f"{route.bias.L:g}", f"{tables.flavour(route.flavour).widths[route.bias.width]:g}",
                           f"{gate} {route.bias.VGS:g}", f"{route.table:.5g}", f"{route.inoise:.5g}",
                           f"{route.flicker_share * 100:.3f}", f"{route.second:.5g}", tablecheck._pct(route.error_pct)])

    lines = [
        f"# {TITLE}",
        "",
        f"This file is generated by `{COMMAND}` and is not edited by hand.",
        "",
        f"The noise table of each flavour is looked up at {tablecheck.POINTS} fixed points drawn off its grid in L, "
        f"VGS and VDS at VSB = 0 (seed {tablecheck.SEED}) and at the named cases of tests/cases/noise_cases.toml, "
        "and each density is compared with a direct `.noise` run "
        "of the same device at the same bias, which senses that device alone. sid_thermal is the drain-current "
        f"density at {noise.THERMAL_HZ / 1e6:g} MHz and sid_flicker the flicker density at {noise.FLICKER_HZ:g} Hz, "
        "both device totals in A^2/Hz, sid_flicker read from the device's flicker generator. The error is taken "
        "over the direct value.",
        "",
        "## 1. Errors per quantity",
        "",
        "Every quantity is summarised below against its limit from the signoff spec, with the bias of its worst "
        "point. pMOS biases are magnitudes (VSG, VSD).",
        "",
        *tablecheck._markdown(["Quantity", "Points", "Median (%)", "Worst (%)", "Limit (%)", "Flavour", "L (um)",
                               "W (um)", "VGS (V)", "VDS (V)"], quantity_rows),
        "",
        "## 2. Error distribution",
        "",
        "The points of each quantity are counted below in bins of error. A bin holds the errors above its lower "
        "edge up to and including its upper edge.",
        "",
        *tablecheck._markdown(["Error (%)", *COMPARED], bin_rows),
        "",
        "## 3. Worst error and flat points per flavour",
        "",
        f"A density is flat where it moves by at most {noise.FLAT_LIMIT * 100:g}% from {noise.FLAT_FROM_HZ / 1e6:g} "
        f"to {noise.THERMAL_HZ / 1e6:g} MHz. Elsewhere the 10 MHz density holds body-resistor noise coupled "
        "through the junction (below threshold) or flicker noise (above it), and the table flags the grid point. "
        "The counts below give the direct points that are not flat and the flagged grid points of each table, "
        "with the worst error in percent.",
        "",
        *tablecheck._markdown(["Flavour", "Points", "Not flat", "Flagged grid points", "Grid points",
                               *[f"{quantity} worst (%)" for quantity in COMPARED]], flavour_rows),
        "",
        "## 4. Second route",
        "",
        f"At one flat grid point of every flavour (L {REFERENCE['L']:g} um, VDS {REFERENCE['VDS']:g} V) the "
        f"table's gate-referred thermal density sid_thermal W / gm^2, with gm from the device table, is compared "
        f"with ngspice's own inoise_spectrum squared at {ROUTE_HZ / 1e3:g} kHz less its flicker share, which the "
        "same run gives through the device's flicker generator. Densities are in V^2/Hz.",
        "",
        *tablecheck._markdown(["Flavour", "L (um)", "W (um)", "Gate (V)", "Table", "inoise^2", "Flicker (%)",
                               "inoise^2 thermal", "Error (%)"], route_rows),
        "",
    ]
    return "\n".join(lines)


def write_report(outcome, limits: dict, folder: Path, summary: Path | None = None) -> list:
    """Points, one error histogram per quantity and the summary, which is also written to summary if given."""
    text = summary_text(outcome, limits)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    points = folder / "points.csv"
    with open(points, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["flavour", "quantity", "L", "W", "VGS", "VDS", "table", "direct", "error_pct", "flat"])
        for point in outcome.points:
            bias = point.bias
            writer.writerow([point.flavour, point.quantity, *(repr(float(value)) for value in (
                bias.L, point.width, bias.VGS, bias.VDS, point.table, point.direct, point.error_pct)), point.flat])

    from .. import plots
    written = [points]
    for quantity in COMPARED:
        heaviest = tablecheck.worst(outcome.points, quantity)
        compared = sum(1 for point in outcome.points if point.quantity == quantity)
        counts = {flavour: tablecheck.bin_counts(outcome.points, quantity, flavour) for flavour in outcome.flagged}
        title = (f"{quantity}: {compared} off-grid points against direct .noise runs\n"
                 f"worst {heaviest.error_pct:.3f}% in {heaviest.where}")
        written.append(plots.device_errors(counts, tablecheck.EDGES_PCT, limits[quantity], title,
                                           folder / f"{quantity}.png"))
    written.append(tablecheck.write_summary(text, folder / "summary.md"))
    if summary is not None:
        written.append(tablecheck.write_summary(text, summary))
    return written


# ---------------------------------------------------------------------------
# Bench command
# ---------------------------------------------------------------------------

@dataclass
class Outcome:
    points: list
    routes: list
    flagged: dict           # flavour -> (flagged grid points, grid points)


def run_check(names=None, workers: int = 1) -> Outcome:
    chosen = [tables.flavour(name) for name in (names or tables.FLAVOURS)]
    cases = read_cases()
    drawn = {item.name: draw(item) + [bias for _, bias in cases.get(item.name, [])] for item in chosen}
    groups = [noise.session_jobs(item, noise.grid_of(item)) for item in chosen]
    found = ngspice.run_all([job for group in groups for job in group], workers, label="noise")
    sessions, start = [], 0
    for group in groups:
        sessions.append([result.files for result in found[start:start + len(group)]])
        start += len(group)
    directs = ngspice.run_all([direct_job(item, drawn[item.name]) for item in chosen], workers, label="noise check")
    sweeps = ngspice.run_all([tables.sweep_job(item) for item in chosen], workers, label="tables")

    outcome = Outcome([], [], {})
    for item, session, direct, sweep in zip(chosen, sessions, directs, sweeps):
        table = tables.derive(item, sweep.files)
        noise_table = noise.derive(item, session, noise.grid_of(item), table)
        path = direct.files["direct.raw"]
        outcome.points += compare_flavour(noise_table, drawn[item.name], path)
        outcome.flagged[item.name] = (int(np.count_nonzero(noise_table.flagged)), int(noise_table.flagged.size))
        outcome.routes.append(second_route(noise_table, table, path, len(drawn[item.name])))
        del table, noise_table
    return outcome


def main(args) -> int:
    try:
        flavours = tablecheck.chosen_flavours(args)
        limits = tablecheck.spec_limits(ROWS, flavours, SPEC_FILE)
        outcome = run_check(names=flavours, workers=args.jobs or 1)
        if sorted(outcome.flagged) != sorted(flavours):
            raise CheckError(f"the check compared {', '.join(outcome.flagged) or 'no flavour'}, "
                             f"not {', '.join(flavours)}")
        lines = []
        for flavour in outcome.flagged:
            for quantity in COMPARED:
                point = tablecheck.worst(outcome.points, quantity, flavour)
                lines.append(f"* {flavour} {quantity}: worst {point.error_pct:.3f}% at {point.where} "
                             f"(table {point.table:.6g}, direct {point.direct:.6g} A^2/Hz)")
        for flavour, named in read_cases().items():
            if flavour not in flavours:
                continue
            for name, bias in named:
                for point in outcome.points:
                    if point.flavour == flavour and point.bias == bias:
                        lines.append(f"* case {name}: {point.quantity} {point.error_pct:.3f}%")
        for route in outcome.routes:
            lines.append(f"* {route.flavour} inoise route: table {route.table:.6g}, inoise^2 {route.inoise:.6g} "
                         f"with {route.flicker_share * 100:.3f}% flicker, thermal part {route.second:.6g} V^2/Hz, "
                         f"{route.error_pct:.3f}%")

        counts = [sum(1 for point in outcome.points if point.flavour == flavour and point.quantity == "sid_thermal")
                  for flavour in flavours]
        if len(outcome.routes) != len(flavours):
            raise CheckError(f"the second route ran for {len(outcome.routes)} of {len(flavours)} flavours")
        figures = {"points": min(counts)}
        for quantity in COMPARED:
            figures[f"{quantity}_worst_pct"] = f"{tablecheck.worst(outcome.points, quantity).error_pct:.4f}"
        figures["inoise_route_worst_pct"] = f"{max(route.error_pct for route in outcome.routes):.4f}"
        written = write_report(outcome, limits, tablecheck.report_folder("noise", flavours),
                               getattr(args, "summary", None))
    except (CheckError, tables.TableError, interp.InterpolationError, kit.KitError, config.ConfigError,
            ngspice.NgspiceError, ngspice.DeckError, raw.RawError) as error:
        print(f"rockbottom check noise: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    print(f"* report in {', '.join(str(path) for path in written)}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0
