# ---------------------------------------------------------------------------
# check.py  the fitted law played back against direct runs, and K's delays
# ---------------------------------------------------------------------------

import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import config, interp, kit, ngspice, raw
from ..checks import CheckError, markdown_table, print_bench, spec_limit
from ..devices import tables
from ..devices.tables import UT
from . import delay, law, stage
from .law import FitError

SPEC_FILE = ngspice.ROOT / "signoff" / "subvt.fit.toml"
ROWS = {"law": "fit_law_worst", "n_route": "fit_n_second_route", "il_route": "fit_leakage_second_route"}

SEED = 1
POINTS_PER_FIT = 8             # play-back points of each flavour, width and length
INSIDE = (0.1, 0.9)            # a point lies this far into its grid interval, so it is off the grid
ROUTE_VDS_V = 0.40             # drain bias of the second routes
ROUTE_SHARES = (0.25, 0.75)    # the two gate biases of the n route, as shares of the fitted VGS range
ROUTE_LENGTH_UM = 0.18         # the nMOS length of the second routes, where the fits hold it


# ---------------------------------------------------------------------------
# Play-back points
# ---------------------------------------------------------------------------

def intervals(axis, low: float, high: float) -> list:
    """Grid intervals of an axis that lie inside [low, high]."""
    axis = np.asarray(axis, float)
    inside = axis[(axis >= low - 1e-12) & (axis <= high + 1e-12)]
    return list(zip(inside[:-1], inside[1:]))


def stream_of(fit: law.LawFit) -> list:
    flavour = list(tables.FLAVOURS).index(fit.flavour)
    width = tables.FLAVOURS[fit.flavour].widths.index(fit.width)
    return [SEED, flavour, width, round(fit.length * 10000)]


def draw_points(fit: law.LawFit, vgs_axis=None, vds_axis=None, count: int = POINTS_PER_FIT) -> list:
    """(VGS, VDS) inside the fit's written range and off the grid in both, corners of the range first.

    The first four points lie in the first and last interval of each axis,
    in every pairing, and the rest in intervals drawn from the fit's own
    stream of the seed.
    """
    vgs_axis = tables.GRID.vgs if vgs_axis is None else vgs_axis
    vds_axis = tables.GRID.vds if vds_axis is None else vds_axis
    gates = intervals(vgs_axis, *fit.vgs_range)
    drains = [pair for pair in intervals(vds_axis, *fit.vds_range) if pair[0] > 0]
    if not gates or not drains:
        raise CheckError(f"{fit.where}: its fitted range holds no grid interval to play back in")
    rng = np.random.default_rng(stream_of(fit))
    corners = [(len(gates) - 1, len(drains) - 1), (0, 0), (len(gates) - 1, 0), (0, len(drains) - 1)]
    points = []
    for number in range(count):
        if number < len(corners):
            g, d = corners[number]
        else:
            g, d = int(rng.integers(len(gates))), int(rng.integers(len(drains)))
        share_g, share_d = rng.uniform(*INSIDE, size=2)
        low, high = gates[g]
        vgs = float(low + share_g * (high - low))
        low, high = drains[d]
        vds = float(low + share_d * (high - low))
        points.append((vgs, vds))
    return points


# ---------------------------------------------------------------------------
# Direct session
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Probe:
    fit: law.LawFit
    vgs: float
    vds: float
    tag: str


def route_fits(fits: stage.Fits) -> list:
    """The devices of the second routes: the chain's nMOS at ROUTE_LENGTH_UM (or the first fitted length)
    and its pMOS at its own length."""
    devices = delay.chain_devices()
    n, p = devices["n"], devices["p"]
    lengths = [item.length for item in fits.laws if item.flavour == n.flavour and abs(item.width - n.width) < 1e-9]
    if not lengths:
        raise CheckError(f"no law of {n.flavour} at W {n.width:g} um was fitted")
    length = next((value for value in lengths if abs(value - ROUTE_LENGTH_UM) < 1e-9), lengths[0])
    return [fits.law_of(n.flavour, n.width, length), fits.law_of(p.flavour, p.width, p.length)]


def route_probes(fit: law.LawFit, prefix: str) -> list:
    if not fit.inside(0.0, ROUTE_VDS_V):
        raise CheckError(f"{fit.where}: VGS 0 V and VDS {ROUTE_VDS_V:g} V lie outside its fitted range, "
                         "so the second routes have no point there")
    low, high = fit.vgs_range
    gates = [low + share * (high - low) for share in ROUTE_SHARES]
    return [Probe(fit, gates[0], ROUTE_VDS_V, f"{prefix}a"), Probe(fit, gates[1], ROUTE_VDS_V, f"{prefix}b"),
            Probe(fit, 0.0, ROUTE_VDS_V, f"{prefix}l")]


def direct_job(flavour: tables.Flavour, probes: list) -> ngspice.Job:
    lines, saves = [], []
    for probe in probes:
        lines += tables.bias_sources(flavour, probe.tag, probe.vgs, probe.vds, 0.0)
        lines.append(tables.instance_line(flavour, probe.tag, probe.fit.length, probe.fit.width))
        saves.append(f"{tables.device_vector(flavour, 'x' + probe.tag)}[id]")
    values = {"title": f"fit play-back {flavour.name} tt {tables.TEMP_C} C", "models": kit.model_lines(),
              "temp": tables.TEMP_C, "instances": "\n".join(lines), "saves": ngspice.save_lines(saves)}
    deck = ngspice.render_deck("fit_direct.sp", values)
    return ngspice.Job(f"fit-direct-{flavour.name}", deck, ["fitop.raw"], {"flavour": flavour.name})


def direct_currents(flavour: tables.Flavour, probes: list, path: Path) -> dict:
    """Channel current in A of every probe, from the direct run's one operating point."""
    plots = raw.read(path)
    if len(plots) != 1 or plots[0].npoints != 1:
        raise CheckError(f"{path} holds {len(plots)} plots, not one operating point")
    plot = plots[0]
    found = {}
    for probe in probes:
        name = f"i({tables.device_vector(flavour, 'x' + probe.tag)}[id])"
        try:
            found[probe.tag] = float(plot[name][0])
        except KeyError as error:
            raise CheckError(f"{path} lacks {name}") from error
    return found


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    fit: law.LawFit
    vgs: float
    vds: float
    law: float                 # A
    direct: float              # A

    @property
    def error_pct(self) -> float:
        return relative_pct(self.law, self.direct, f"{self.fit.where} at {self.where}")

    @property
    def where(self) -> str:
        gate, drain, _ = tables.FLAVOURS[self.fit.flavour].bias_names
        return f"{gate} {self.vgs:.4f} V, {drain} {self.vds:.4f} V"


def relative_pct(value: float, reference: float, where: str) -> float:
    if not (math.isfinite(reference) and reference > 0):
        raise CheckError(f"{where}: the direct value {reference!r} cannot serve as a reference")
    if not math.isfinite(value):
        raise CheckError(f"{where}: the fitted value {value!r} is not finite")
    return abs(value - reference) / reference * 100


def worst(points: list):
    if not points:
        raise CheckError("no point was compared")
    return max(points, key=lambda point: point.error_pct)


@dataclass(frozen=True)
class Route:
    fit: law.LawFit
    name: str                  # n or i_l
    fitted: float
    second: float

    @property
    def error_pct(self) -> float:
        return relative_pct(self.fitted, self.second, f"{self.fit.where} {self.name} second route")


def routes_from(fit: law.LawFit, currents: dict, prefix: str) -> list:
    """n from the slope of log(I_D) between two direct points, and I_L from a direct point at VGS = 0."""
    low, high = fit.vgs_range
    gates = [low + share * (high - low) for share in ROUTE_SHARES]
    lower, upper = currents[f"{prefix}a"], currents[f"{prefix}b"]
    if not (lower > 0 and upper > lower):
        raise CheckError(f"{fit.where}: the direct currents of the n route ({lower!r}, {upper!r} A) do not rise "
                         "with the gate")
    slope_n = (gates[1] - gates[0]) / (UT * math.log(upper / lower))
    return [Route(fit, "n", fit.n, slope_n), Route(fit, "i_l", fit.leakage(ROUTE_VDS_V), currents[f"{prefix}l"])]


@dataclass
class Outcome:
    fits: stage.Fits
    points: list
    routes: list


def fits_path() -> Path:
    return ngspice.build_dir() / "fits" / "fits.json"


def _differs(written, refit, where: str) -> str | None:
    """Where the written record first differs from the refit, numbers to 1e-9 of their size."""
    if isinstance(refit, dict):
        if not isinstance(written, dict) or set(written) != set(refit):
            return f"{where} holds keys {sorted(written) if isinstance(written, dict) else written!r}"
        for key in refit:
            found = _differs(written[key], refit[key], f"{where}.{key}")
            if found:
                return found
        return None
    if isinstance(refit, list):
        if not isinstance(written, list) or len(written) != len(refit):
            return f"{where} holds {len(written) if isinstance(written, list) else written!r} entries, not {len(refit)}"
        for number, (left, right) in enumerate(zip(written, refit)):
            found = _differs(left, right, f"{where}[{number}]")
            if found:
                return found
        return None
    if isinstance(refit, float) and not isinstance(written, bool) and isinstance(written, (int, float)):
        if math.isclose(written, refit, rel_tol=1e-9, abs_tol=0) or (math.isnan(refit) and math.isnan(written)):
            return None
    elif written == refit:
        return None
    return f"{where} is {written!r} where a refit gives {refit!r}"


def check_written(fits: stage.Fits, path: Path) -> None:
    """The fits.json that the build wrote must be what a fit of the same runs gives."""
    import json
    if not path.is_file():
        raise CheckError(f"{path} is missing; `rockbottom fit` writes it")
    try:
        written = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"{path} is not JSON: {error}") from error
    if not isinstance(written, dict):
        raise CheckError(f"{path} holds no fit record")
    refit = stage.record(fits, written.get("configuration", ""))
    found = _differs(written, refit, path.name)
    if found:
        raise CheckError(f"{path}: {found}")


def run_check(lengths, workers: int = 1, written: Path | None = None) -> Outcome:
    fits = stage.fit_all(lengths, workers)
    check_written(fits, written or fits_path())
    routes = route_fits(fits)
    probes = {name: [] for name in tables.FLAVOURS}
    for fit in fits.laws:
        for vgs, vds in draw_points(fit):
            tag = f"{len(probes[fit.flavour]):04d}"
            probes[fit.flavour].append(Probe(fit, vgs, vds, tag))
    for number, fit in enumerate(routes):
        probes[fit.flavour] += route_probes(fit, f"r{number}")
    chosen = [tables.flavour(name) for name in tables.FLAVOURS if probes[name]]
    results = ngspice.run_all([direct_job(item, probes[item.name]) for item in chosen], workers, label="fit check")

    points, compared = [], []
    for item, result in zip(chosen, results):
        currents = direct_currents(item, probes[item.name], result.files["fitop.raw"])
        for probe in probes[item.name]:
            if probe.tag.startswith("r"):
                continue
            points.append(Point(probe.fit, probe.vgs, probe.vds, probe.fit.current(probe.vgs, probe.vds),
                                currents[probe.tag]))
        for number, fit in enumerate(routes):
            if fit.flavour == item.name:
                compared += routes_from(fit, currents, f"r{number}")
    checked = {(point.fit.flavour, point.fit.width, point.fit.length) for point in points}
    if len(checked) != len(fits.laws):
        raise CheckError(f"{len(checked)} of {len(fits.laws)} fits were played back")
    return Outcome(fits, points, compared)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def hd_rows(fits: stage.Fits) -> list:
    devices = delay.chain_devices()
    rows = []
    for device in (devices["n"], devices["p"]):
        for fit in fits.laws:
            if fit.flavour != device.flavour or abs(fit.width - device.width) > 1e-9:
                continue
            rows.append([fit.flavour, f"{fit.width:g}", f"{fit.length:g}", f"{fit.n:.4f}", f"{fit.n_stderr:.1e}",
                         f"{fit.eta:.4f}", f"{fit.eta_stderr:.1e}", f"{fit.eta2:+.4f}", f"{fit.i0:.4e}",
                         f"{fit.leakage(stage.IL_REPORTED_V):.4e}",
                         f"{fit.vgs_range[0]:g} to {fit.vgs_range[1]:g}", f"{fit.weak_vgs_range[1]:g}",
                         f"{fit.vds_range[0]:g} to {fit.vds_range[1]:g}",
                         str(fit.points), f"{fit.worst_residual_pct:.3f}"])
    return rows


def summary_text(outcome: Outcome, limits: dict, command: str) -> str:
    fits = outcome.fits
    heaviest = worst(outcome.points)
    errors = np.array([point.error_pct for point in outcome.points])
    flavour_rows = []
    for name in tables.FLAVOURS:
        chosen = [point for point in outcome.points if point.fit.flavour == name]
        if not chosen:
            continue
        item = worst(chosen)
        flavour_rows.append([name, str(len({(p.fit.width, p.fit.length) for p in chosen})), str(len(chosen)),
                             f"{np.median([p.error_pct for p in chosen]):.3f}", f"{item.error_pct:.3f}",
                             f"{item.fit.width:g}", f"{item.fit.length:g}", f"{item.vgs:.4f}", f"{item.vds:.4f}"])
    k_rows = [[f"{item.length:g}", item.edge, f"{item.k:.4f}", f"{item.k_stderr:.1e}",
               f"{item.vdd_range[0]:.3f} to {item.vdd_range[1]:.3f}", str(item.points),
               ", ".join(f"{vdd:.3f}" for vdd, _ in item.excluded) or "none", f"{item.worst_pct:.2f}"]
              for item in fits.k_fits]
    route_rows = [[route.fit.where, route.name, f"{route.fitted:.5g}", f"{route.second:.5g}",
                   f"{route.error_pct:.3f}", f"{limits[('n_route' if route.name == 'n' else 'il_route')]:g}"]
                  for route in outcome.routes]
    gate = "VGS (V)"
    lines = [
        "# Weak-inversion fits and the delay constant K",
        "",
        f"This file is generated by `{command}` and is not edited by hand.",
        "",
        "For each flavour, width and length the law I_D = I_0 exp((VGS + eta VDS + eta2 VDS^2) / (n U_T)) "
        "(1 - exp(-VDS / U_T)) is fitted with lmfit to the device table at VSB = 0, with VDS from "
        f"{law.VDS_RANGE_V[0]:g} to {law.VDS_RANGE_V[1]:g} V, over the rectangle of grid points whose every drain "
        f"row holds gm/ID at least {law.WEAK_FRACTION:g} of its peak, narrowed from its top in VGS until the law "
        f"holds every grid point of it within {law.FIT_TOLERANCE_PCT:g}%. pMOS biases are magnitudes (VSG, VSD). "
        f"Currents are device totals in A. U_T is {UT * 1000:.4f} mV at {tables.TEMP_C} C.",
        "",
        "## 1. Law against direct operating points",
        "",
        f"Each fit is played back at {POINTS_PER_FIT} points inside its written range and off the grid in VGS and "
        f"VDS (seed {SEED}, four in the first and last interval of each axis), against a direct `.op` of the same "
        f"device. {len(outcome.points)} points of {len(fits.laws)} fits: median {np.median(errors):.3f}%, "
        f"worst {heaviest.error_pct:.3f}% at {heaviest.fit.where}, {heaviest.where}; limit {limits['law']:g}%.",
        "",
        *markdown_table(["Flavour", "Fits", "Points", "Median (%)", "Worst (%)", "W (um)", "L (um)", gate, "VDS (V)"],
                   flavour_rows),
        "",
        "## 2. Fits of the characteristic inverter's devices",
        "",
        f"I_L is the fitted current at VGS = 0 and VDS = {stage.IL_REPORTED_V:g} V. The ranges are the fitted "
        "VGS (VSG) and VDS (VSD) rectangle in V, and the weak top is where the gate range ended before it "
        "narrowed; eta2 is in 1/V, and the residual is the worst of the fitted grid points.",
        "",
        *markdown_table(["Flavour", "W (um)", "L (um)", "n", "n s.e.", "eta", "eta s.e.", "eta2", "I_0 (A)",
                    f"I_L {stage.IL_REPORTED_V:g} V (A)", "VGS range", "Weak top", "VDS range", "Points",
                    "Residual (%)"],
                   hd_rows(fits)),
        "",
        "## 3. Delay constant K",
        "",
        f"K is fitted per length and edge from t_d = K C_g VDD / I_L exp(-VDD / (n U_T)) on the middle stage of a "
        f"three-stage inv_1 chain with fan-out one, over VDD {law.SUPPLIES_V[0]:.3f} to {law.SUPPLIES_V[-1]:.3f} V in "
        "25 mV steps. C_g is the driven node's capacitance from the tables (the driven gate and the driving drains, "
        "charge over swing); n and I_L are those of the nMOS for the fall and of the pMOS for the rise. Supplies "
        "at or below a non-positive 50%-to-50% delay lie outside K's range. The last column is the worst fitted "
        "delay against the transient over the range; no limit applies to it.",
        "",
        *markdown_table(["Ln (um)", "Edge", "K", "K s.e.", "VDD range (V)", "Points", "Excluded VDD (V)",
                    "Worst delay (%)"], k_rows),
        "",
        "## 4. Second computations",
        "",
        f"n is also taken from the slope of log(I_D) between two direct operating points at VDS {ROUTE_VDS_V:g} V, "
        f"at {ROUTE_SHARES[0]:g} and {ROUTE_SHARES[1]:g} of the fitted VGS range, and I_L from a direct operating "
        f"point at VGS 0 V and VDS {ROUTE_VDS_V:g} V. Errors are over the direct value.",
        "",
        *markdown_table(["Device", "Figure", "Fitted", "Direct", "Error (%)", "Limit (%)"], route_rows),
        "",
    ]
    return "\n".join(lines)


def write_report(outcome: Outcome, limits: dict, folder: Path, command: str, summary: Path | None = None) -> list:
    text = summary_text(outcome, limits, command)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    points = folder / "points.csv"
    with open(points, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["flavour", "width_um", "length_um", "vgs_v", "vds_v", "law_a", "direct_a", "error_pct"])
        for point in outcome.points:
            writer.writerow([point.fit.flavour, point.fit.width, point.fit.length, repr(point.vgs), repr(point.vds),
                             repr(point.law), repr(point.direct), repr(point.error_pct)])
    written = [points]
    for path in [folder / "summary.md"] + ([Path(summary)] if summary is not None else []):
        try:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
        except OSError as error:
            raise CheckError(f"the summary cannot be written to {path}: {error}") from error
        written.append(path)
    return written


# ---------------------------------------------------------------------------
# Bench command
# ---------------------------------------------------------------------------

def figures(outcome: Outcome) -> dict:
    fits = outcome.fits
    found = {
        "fits": len(fits.laws),
        "points": len(outcome.points),
        "law_worst_pct": f"{worst(outcome.points).error_pct:.4f}",
        "residual_worst_pct": f"{max(item.worst_residual_pct for item in fits.laws):.4f}",
    }
    for name in ("n", "i_l"):
        chosen = [route for route in outcome.routes if route.name == name]
        if len(chosen) != 2:
            raise CheckError(f"the {name} second route ran at {len(chosen)} devices, not 2")
        found[f"{'n' if name == 'n' else 'il'}_route_worst_pct"] = f"{max(r.error_pct for r in chosen):.4f}"
    if not fits.k_fits:
        raise CheckError("no K was fitted")
    found["k_fits"] = len(fits.k_fits)
    found["k_points_least"] = min(item.points for item in fits.k_fits)
    found["k_delay_worst_pct"] = f"{max(item.worst_pct for item in fits.k_fits):.4f}"
    return found


def main(args) -> int:
    command = f"python3 -m rockbottom check fit --config {args.config} --jobs {args.jobs or 1}"
    try:
        run = config.load(args.config)
        limits = {key: spec_limit(row, SPEC_FILE) for key, row in ROWS.items()}
        outcome = run_check(run.fit_lengths, workers=args.jobs or 1)
        found = figures(outcome)
        lines = []
        for name in tables.FLAVOURS:
            chosen = [point for point in outcome.points if point.fit.flavour == name]
            item = worst(chosen)
            lines.append(f"* {name}: law worst {item.error_pct:.3f}% at {item.fit.where}, {item.where} "
                         f"(law {item.law:.6g} A, direct {item.direct:.6g} A) over {len(chosen)} points")
        for route in outcome.routes:
            lines.append(f"* {route.fit.where} {route.name}: fitted {route.fitted:.6g}, second route "
                         f"{route.second:.6g}, {route.error_pct:.3f}%")
        for item in outcome.fits.k_fits:
            lines.append(f"* {item.where}: {item.k:.4f} over VDD {item.vdd_range[0]:.3f} to {item.vdd_range[1]:.3f} V "
                         f"({item.points} supplies), worst fitted delay {item.worst_pct:.2f}%")
        folder = ngspice.build_dir() / "reports" / "fit"
        written = write_report(outcome, limits, folder, command, getattr(args, "summary", None))
    except (CheckError, FitError, tables.TableError, interp.InterpolationError, kit.KitError, config.ConfigError,
            ngspice.NgspiceError, ngspice.DeckError, raw.RawError) as error:
        print(f"rockbottom check fit: {error}", file=sys.stderr)
        return 1
    print_bench(lines, written, found)
    return 0
