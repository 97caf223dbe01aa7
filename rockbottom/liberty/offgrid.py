# ---------------------------------------------------------------------------
# offgrid.py  Liberty tables against direct runs between index points
# ---------------------------------------------------------------------------

import csv
import itertools
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import interp, kit, libparse, ngspice
from ..cells import netlists
from . import checks
from .checks import CheckError

SEED = 1
POINTS = 12                  # per table pair, the last cell's included
LAST_CELL_POINTS = 3         # in the last interval of both axes at once
MARGIN = 0.1                 # share of an interval, in log, kept clear of each index point
FLOOR_S = 2e-12              # absolute part of the arc limit, 5% or 2 ps
SETTLE_BAND = 0.01
FIRST_STOP = 4               # first stop time, in (delay + transition) of the slowest point
STOP_TRIES = 4
STEPS_PER_EDGE = 50
ROWS = {"delay": "liberty_offgrid_delay_worst", "slew": "liberty_offgrid_slew_worst"}


# ---------------------------------------------------------------------------
# Points
# ---------------------------------------------------------------------------

def draw_points(slews, loads, count: int = POINTS, last: int = LAST_CELL_POINTS, seed: int = SEED) -> list:
    """Fixed (transition, load) points off every index point, the first ones in the last cell."""
    for name, axis in (("transition", slews), ("load", loads)):
        if (len(axis) < 2 or not all(math.isfinite(value) for value in axis)
                or any(low <= 0 or high <= low for low, high in zip(axis[:-1], axis[1:]))):
            raise CheckError(f"{name} index {list(axis)} is not positive and strictly increasing")
    if not 0 <= last <= count:
        raise CheckError(f"{last} last-cell points do not fit in {count}")
    generator = np.random.default_rng(seed)
    points = []
    for number in range(count):
        if number < last:
            i, j = len(slews) - 2, len(loads) - 2
        else:
            i, j = int(generator.integers(len(slews) - 1)), int(generator.integers(len(loads) - 1))
        u, v = generator.uniform(MARGIN, 1 - MARGIN, 2)
        points.append((slews[i] * (slews[i + 1] / slews[i]) ** u, loads[j] * (loads[j + 1] / loads[j]) ** v))
    return points


# ---------------------------------------------------------------------------
# Tables of the written library
# ---------------------------------------------------------------------------

@dataclass
class TablePair:
    library: str
    cell: str
    pin: str
    output: str
    edge: str                # output edge
    when: str | None
    slews: list              # s
    loads: list              # F
    delay: np.ndarray        # s
    slew: np.ndarray         # s

    @property
    def label(self) -> str:
        return f"{self.library} {self.cell} {self.pin}-{self.output}/{self.edge}"


def _values(table: libparse.Group, rows: int, columns: int, where: str) -> np.ndarray:
    entries = table.complex.get("values")
    if not entries:
        raise CheckError(f"{where}: {table.kind} has no values")
    try:
        values = np.array([libparse.floats(row) for row in entries[0]], dtype=float)
    except ValueError as error:
        raise CheckError(f"{where}: {table.kind} values have rows of unequal length") from error
    if values.shape != (rows, columns):
        raise CheckError(f"{where}: {table.kind} holds {values.shape} values for a {rows} by {columns} index")
    return values


def table_pairs(top: libparse.Group, path: Path) -> list:
    """Every delay and transition table pair of every timing arc, in seconds and farads."""
    header = checks.library_header(top)
    time_unit, cap_unit = header.unit("time_unit"), header.capacitance_unit()
    pairs = []
    for group in top.children("cell"):
        _, output, _ = checks.pin_roles(group)
        for timing in group.child("pin", output).children("timing"):
            pin = timing.attributes.get("related_pin")
            if not pin:
                raise CheckError(f"{path.name} {group.name}: a timing group has no related_pin")
            tables = {table.kind: table for table in timing.groups}
            for edge in ("rise", "fall"):
                delay, slew = tables.get(f"cell_{edge}"), tables.get(f"{edge}_transition")
                if delay is None and slew is None:
                    continue
                where = f"{path.name} {group.name} {pin}-{output}/{edge}"
                if delay is None or slew is None:
                    raise CheckError(f"{where}: cell_{edge} and {edge}_transition must come together")
                index = [(checks.table_index(table, top, "index_1"), checks.table_index(table, top, "index_2"))
                         for table in (delay, slew)]
                if index[0] != index[1]:
                    raise CheckError(f"{where}: cell_{edge} and {edge}_transition have different indexes")
                slews, loads = index[0]
                pairs.append(TablePair(path.name, group.name, pin, output, edge, timing.attributes.get("when"),
                                       [value * time_unit for value in slews], [value * cap_unit for value in loads],
                                       _values(delay, len(slews), len(loads), where) * time_unit,
                                       _values(slew, len(slews), len(loads), where) * time_unit))
    if not pairs:
        raise CheckError(f"{path}: holds no timing table")
    return pairs


def sensitising_runs(group: libparse.Group, pair: TablePair) -> list:
    """(side state, input edge) of every run that gives the pair's output edge, within its when."""
    inputs, _, function = checks.pin_roles(group)
    others = [name for name in inputs if name != pair.pin]
    runs = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        if pair.when and not netlists.evaluate(pair.when, {**side, pair.pin: 0}):
            continue
        low = netlists.evaluate(function, {**side, pair.pin: 0})
        high = netlists.evaluate(function, {**side, pair.pin: 1})
        if low == high:
            continue
        rising_output = pair.edge == "rise"
        runs.append((side, "rise" if high == rising_output else "fall"))
    if not runs:
        raise CheckError(f"{pair.label}: no side state makes this edge")
    return runs


# ---------------------------------------------------------------------------
# Direct runs
# ---------------------------------------------------------------------------

def _number(value: float) -> str:
    return f"{value:.7g}"


def _threshold(top: libparse.Group, key: str) -> float:
    value = top.number(key)
    if not 0 < value < 100:
        raise CheckError(f"library {top.name}: {key} = {value} is not a share of the swing")
    return value / 100


def direct_job(setting: checks.Setting, top: libparse.Group, pair: TablePair, side: dict, in_edge: str,
               points: list, ports: list, tstop: float) -> ngspice.Job:
    vdd = setting.vdd
    ramps = [checks.ramp_length(top, slew, in_edge) for slew, _ in points]
    start = min(ramps)
    estimates = [interp.bilinear(pair.slews, pair.loads, pair.slew, slew, load) for slew, load in points]
    tmax = min(min(ramps), min(estimates)) / STEPS_PER_EDGE
    rail = vdd if pair.edge == "rise" else 0.0
    out_sense = "rise" if pair.edge == "rise" else "fall"
    first, second = (("lower", "upper") if pair.edge == "rise" else ("upper", "lower"))
    derate = top.number("slew_derate_from_library")
    if derate <= 0:
        raise CheckError(f"library {top.name}: slew_derate_from_library {derate} is not positive")
    level_in = _threshold(top, f"input_threshold_pct_{in_edge}") * vdd
    level_out = _threshold(top, f"output_threshold_pct_{pair.edge}") * vdd
    levels = {name: _threshold(top, f"slew_{name}_threshold_pct_{pair.edge}") * vdd for name in ("lower", "upper")}

    lines, measures = [], []
    for k, ((slew, load), ramp) in enumerate(zip(points, ramps)):
        nodes = {port: f"{port.lower()}_{k}" for port in ports}
        supplies = {"VPWR": vdd, "VPB": vdd, "VGND": 0.0, "VNB": 0.0}
        supplies.update({pin: vdd if value else 0.0 for pin, value in side.items()})
        for port, level in supplies.items():
            lines.append(f"v{nodes[port]} {nodes[port]} 0 {_number(level)}")
        v0, v1 = (0.0, vdd) if in_edge == "rise" else (vdd, 0.0)
        lines.append(f"v{nodes[pair.pin]} {nodes[pair.pin]} 0 pwl(0 {_number(v0)} {_number(start)} {_number(v0)} "
                     f"{_number(start + ramp)} {_number(v1)})")
        lines.append(f"c{k} {nodes[pair.output]} 0 {_number(load)}")
        lines.append(f"x{k} " + " ".join(nodes[port] for port in ports) + f" {pair.cell}")
        out, source = f"v({nodes[pair.output]})", f"v({nodes[pair.pin]})"
        measures += [
            f"meas tran final{k} find {out} at={_number(tstop)}",
            f"meas tran delay{k} trig {source} val={_number(level_in)} {in_edge}=1 "
            f"targ {out} val={_number(level_out)} {out_sense}=1",
            f"meas tran edge{k} trig {out} val={_number(levels[first])} {out_sense}=1 "
            f"targ {out} val={_number(levels[second])} {out_sense}=1",
            f"print final{k} delay{k} edge{k} >> offgrid.txt",
        ]
    side_text = "".join(f"{pin}{value}" for pin, value in side.items()) or "none"
    values = {"title": f"off-grid check {pair.label} input {in_edge} side {side_text}", "header": setting.header,
              "temp": _number(setting.temp), "netlist": checks.variant_netlist(pair.cell).strip(),
              "instances": "\n".join(lines), "measures": "\n".join(measures),
              "tstop": _number(tstop), "tmax": _number(tmax)}
    deck = ngspice.render_deck("check_offgrid.sp", values)
    job = ngspice.Job(f"check-offgrid-{pair.cell}-{setting.corner}-{pair.pin}{in_edge[0]}-{side_text}-{pair.edge}",
                      deck, ["offgrid.txt"])
    job.tag = {"rail": rail, "derate": derate}
    return job


def direct_values(results: dict, count: int, rail: float, vdd: float, derate: float, where: str):
    """Delay and transition of each copy, or None when an output has not settled by the stop time."""
    def value(name):
        if name not in results:
            raise CheckError(f"{where}: measure {name} is missing")
        return results[name]

    out = []
    for k in range(count):
        if abs(value(f"final{k}") - rail) > SETTLE_BAND * vdd:
            return None
        edge = value(f"edge{k}")
        if edge <= 0:
            raise CheckError(f"{where}: copy {k} gives a transition of {edge:.6g} s")
        out.append((value(f"delay{k}"), edge / derate))
    return out


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

@dataclass
class Point:
    where: str
    kind: str                # delay or slew
    slew: float
    load: float
    table: float
    direct: float

    @property
    def error(self) -> float:
        return self.table - self.direct

    def score(self, limit_pct: float) -> float:
        """Error in percent of the larger of the direct value and the floor's equivalent."""
        if not (math.isfinite(self.table) and math.isfinite(self.direct)):
            raise CheckError(f"{self.where}: {self.kind} value is not finite")
        return 100 * abs(self.error) / max(abs(self.direct), FLOOR_S / (limit_pct / 100))

    def signed_pct(self, limit_pct: float) -> float:
        """The score with the sign of the error, defined for a direct value of 0 as well."""
        return math.copysign(self.score(limit_pct), self.error)


def worst(points: list, kind: str, limit_pct: float) -> Point:
    chosen = [point for point in points if point.kind == kind]
    if not chosen:
        raise CheckError(f"no {kind} point was compared")
    return max(chosen, key=lambda point: point.score(limit_pct))


@dataclass
class Plan:
    top: libparse.Group
    pair: TablePair
    points: list
    ports: list
    runs: list
    tstop: float


def plan_pair(top: libparse.Group, pair: TablePair) -> Plan:
    group = top.child("cell", pair.cell)
    ports = checks.subckt_ports(pair.cell, checks.variant_netlist(pair.cell))
    inputs, output, _ = checks.pin_roles(group)
    if sorted(ports) != sorted([*checks.SUPPLY_PORTS, *inputs, output]):
        raise CheckError(f"{pair.cell}: netlist ports {ports} are not the Liberty pins and supplies")
    points = draw_points(pair.slews, pair.loads)
    slowest = max(interp.bilinear(pair.slews, pair.loads, pair.delay, *point)
                  + interp.bilinear(pair.slews, pair.loads, pair.slew, *point) for point in points)
    longest = max(checks.ramp_length(top, slew, edge) for slew, _ in points for edge in ("rise", "fall"))
    return Plan(top, pair, points, ports, sensitising_runs(group, pair), 2 * longest + FIRST_STOP * abs(slowest))


def compare(setting: checks.Setting, plans: list, workers: int) -> list:
    """Simulate every plan's runs together, then compare the slowest run at each point with the table."""
    direct = {id(plan): [] for plan in plans}
    pending = [(plan, side, in_edge) for plan in plans for side, in_edge in plan.runs]
    for attempt in range(STOP_TRIES + 1):
        jobs = [direct_job(setting, plan.top, plan.pair, side, in_edge, plan.points, plan.ports,
                           plan.tstop * 2 ** attempt) for plan, side, in_edge in pending]
        unsettled = []
        for run, result in zip(pending, ngspice.run_all(jobs, workers, label="off-grid check")):
            found = direct_values(checks.read_results(result.files["offgrid.txt"]), len(run[0].points),
                                  result.job.tag["rail"], setting.vdd, result.job.tag["derate"], result.job.name)
            if found is None:
                unsettled.append(run)
            else:
                direct[id(run[0])].append(found)
        if not unsettled:
            break
        pending = unsettled
    else:
        names = ", ".join(plan.pair.label for plan, _, _ in pending)
        raise CheckError(f"outputs did not settle within {STOP_TRIES} doublings of the stop time: {names}")

    compared = []
    for plan in plans:
        pair = plan.pair
        for k, (slew, load) in enumerate(plan.points):
            where = f"{pair.label} at {slew:.4g} s, {load:.4g} F"
            for kind, table, column in (("delay", pair.delay, 0), ("slew", pair.slew, 1)):
                slowest = max(found[k][column] for found in direct[id(plan)])
                compared.append(Point(where, kind, slew, load, interp.bilinear(pair.slews, pair.loads, table, slew, load),
                                      slowest))
    return compared


def library_plans(setting: checks.Setting, path: Path) -> list:
    top = checks.corner_library(setting, path)
    return [plan_pair(top, pair) for pair in table_pairs(top, path)]


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def write_report(points: list, corner: str, limits: dict, folder: Path) -> list:
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / f"{corner}.csv"
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["where", "kind", "slew_s", "load_f", "table_s", "direct_s", "error_s", "score_pct"])
        for point in points:
            writer.writerow([point.where, point.kind, f"{point.slew:.6g}", f"{point.load:.6g}", f"{point.table:.6g}",
                             f"{point.direct:.6g}", f"{point.error:.6g}", f"{point.signed_pct(limits[point.kind]):.4f}"])

    from .. import plots
    picture = plots.offgrid_errors(points, limits, f"off-grid points at {corner}", folder / f"{corner}.png")
    return [table, picture]


def main(args) -> int:
    try:
        setting = checks.setting_from_environment(args.corner)
        limits = {kind: checks.spec_limit(row) for kind, row in ROWS.items()}
        plans = [plan for path in checks.libraries(setting.corner) for plan in library_plans(setting, path)]
        points = compare(setting, plans, args.jobs or 1)
        heaviest = {kind: worst(points, kind, limits[kind]) for kind in ROWS}
        written = write_report(points, setting.corner, limits, ngspice.build_dir() / "reports" / "offgrid")
    except (CheckError, interp.InterpolationError, libparse.LibertyParseError, netlists.CellError, kit.KitError,
            ngspice.NgspiceError, ngspice.DeckError, KeyError) as error:
        print(f"rockbottom check offgrid: {error}", file=sys.stderr)
        return 1

    for point in sorted(points, key=lambda item: -item.score(limits[item.kind])):
        print(f"* {point.kind} {point.where}: table {point.table:.6g} s, direct {point.direct:.6g} s, "
              f"{point.signed_pct(limits[point.kind]):+.3f}%")
    for kind, point in heaviest.items():
        print(f"* worst {kind} at {point.where}: {point.signed_pct(limits[kind]):+.3f}% ({point.error:+.3g} s)")
    print(f"* report in {', '.join(str(path) for path in written)}")
    print(f"points = {len(points) // 2}")
    for kind, point in heaviest.items():
        print(f"{kind}_worst_pct = {point.score(limits[kind]):.4f}")
    return 0
