# ---------------------------------------------------------------------------
# offgrid.py  Liberty tables against direct runs between index points
# ---------------------------------------------------------------------------

import csv
import itertools
import math
import re
import sys
import tomllib
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import config, interp, kit, libparse, measure, ngspice, raw
from ..cells import netlists
from . import checks
from .checks import CheckError

SEED = 1
POINTS = 12                  # drawn per table pair
LAST_POINTS = 3              # in the last interval of each axis, spread over the other axis
MARGIN = 0.1                 # share of an interval, in log, kept clear of each index point
FLOOR_S = 2e-12              # absolute part of the arc limit, 5% or 2 ps
SETTLE_BAND = 0.01
FIRST_STOP = 4               # first stop time, in (delay + transition) of the slowest point
STOP_TRIES = 4
STEPS_PER_EDGE = 50
EDGE_TRIES = 4               # re-runs of a copy short of edge points, each at half the step of the last
ROWS = {"delay": "liberty_offgrid_delay_worst", "slew": "liberty_offgrid_slew_worst"}
CASES_FILE = ngspice.ROOT / "tests" / "cases" / "offgrid_cases.toml"


# ---------------------------------------------------------------------------
# Points
# ---------------------------------------------------------------------------

def stream(seed: int, name: str) -> np.random.Generator:
    """The seed's own generator for one table pair, the same in every process."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise CheckError(f"seed {seed!r} is not a whole number of 0 or more")
    return np.random.default_rng(np.random.SeedSequence(seed, spawn_key=(zlib.crc32(name.encode()),)))


def draw_points(slews, loads, name: str, seed: int = SEED, count: int = POINTS, last: int = LAST_POINTS) -> list:
    """Fixed (transition, load) points off every index point, the first ones along the last row and column."""
    for axis_name, axis in (("transition", slews), ("load", loads)):
        if (len(axis) < 2 or not all(math.isfinite(value) for value in axis)
                or any(low <= 0 or high <= low for low, high in zip(axis[:-1], axis[1:]))):
            raise CheckError(f"{axis_name} index {list(axis)} is not positive and strictly increasing")
    if not 0 <= 2 * last <= count:
        raise CheckError(f"{last} points in the last interval of each axis do not fit in {count}")
    generator = stream(seed, name)
    rows, columns = len(slews) - 1, len(loads) - 1

    # Last row and column
    def spread(intervals: int) -> list:
        order = generator.permutation(intervals)
        return [int(order[k % intervals]) for k in range(last)]

    cells = [(rows - 1, j) for j in spread(columns)] + [(i, columns - 1) for i in spread(rows)]

    # Anywhere in the table
    cells += [(int(generator.integers(rows)), int(generator.integers(columns))) for _ in range(count - len(cells))]

    points = []
    for i, j in cells:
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

    @property
    def stream(self) -> str:
        name = f"{self.cell} {self.pin} {self.output} {self.edge}"
        return f"{name} when {self.when}" if self.when else name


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
# Named cases
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Case:
    name: str
    cell: str                # subcircuit name
    corner: str
    pin: str                 # related pin
    edge: str                # output edge
    slew: float              # s
    load: float              # F
    origin: str


CASE_TEXT = ("name", "cell", "corner", "related_pin", "edge", "origin")
CASE_NUMBERS = ("transition_s", "load_f")
CASE_NAME = re.compile(r"[A-Za-z]\w*")


def read_cases(path: Path | None = None) -> list:
    """Points that once failed, in absolute transition and load, from the cases file."""
    path = Path(path or CASES_FILE)
    if not path.is_file():
        raise CheckError(f"named cases {path} are missing")
    try:
        with open(path, "rb") as handle:
            document = tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: {error}") from error
    if set(document) != {"case"} or not isinstance(document["case"], list) or not document["case"]:
        raise CheckError(f"{path} must hold [[case]] tables and nothing else")

    cases = []
    for number, entry in enumerate(document["case"], 1):
        where = f"{path} case {number}"
        if not isinstance(entry, dict):
            raise CheckError(f"{where} is not a table")
        keys = set(CASE_TEXT + CASE_NUMBERS)
        if set(entry) != keys:
            missing, unknown = sorted(keys - set(entry)), sorted(set(entry) - keys)
            raise CheckError(f"{where}: missing {missing or 'nothing'}, unknown {unknown or 'nothing'}")
        for key in CASE_TEXT:
            value = entry[key]
            if not isinstance(value, str) or not value.strip() or "\n" in value:
                raise CheckError(f"{where}: {key} must be one line of text")
        for key in CASE_NUMBERS:
            value = entry[key]
            numeric = isinstance(value, (int, float)) and not isinstance(value, bool)
            if not (numeric and math.isfinite(value) and value > 0):
                raise CheckError(f"{where}: {key} = {value!r} is not a positive number")
        if not CASE_NAME.fullmatch(entry["name"]):
            raise CheckError(f"{where}: name {entry['name']!r} is not a word")
        if entry["edge"] not in ("rise", "fall"):
            raise CheckError(f"{where}: edge {entry['edge']!r} is neither rise nor fall")
        try:
            config.parse_corner(entry["corner"])
        except config.ConfigError as error:
            raise CheckError(f"{where}: {error}") from error
        if entry["name"] in (case.name for case in cases):
            raise CheckError(f"{where}: name {entry['name']} is given twice")
        cases.append(Case(entry["name"], entry["cell"], entry["corner"], entry["related_pin"], entry["edge"],
                          float(entry["transition_s"]), float(entry["load_f"]), entry["origin"]))
    return cases


def matching_cases(cases: list, corner: str, pair: TablePair) -> list:
    """Cases of one table pair, each of which must lie within its index."""
    found = [case for case in cases
             if (case.cell, case.corner, case.pin, case.edge) == (pair.cell, corner, pair.pin, pair.edge)]
    for case in found:
        if not (pair.slews[0] <= case.slew <= pair.slews[-1] and pair.loads[0] <= case.load <= pair.loads[-1]):
            raise CheckError(f"case {case.name} at {case.slew:.6g} s, {case.load:.6g} F lies outside the index of "
                             f"{pair.label} ({pair.slews[0]:.6g} to {pair.slews[-1]:.6g} s, "
                             f"{pair.loads[0]:.6g} to {pair.loads[-1]:.6g} F)")
    return found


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


def slew_thresholds(top: libparse.Group) -> dict:
    """Slew thresholds of the library as shares of the swing, keyed as measure takes them."""
    return {f"slew_{name}": {edge: _threshold(top, f"slew_{name}_threshold_pct_{edge}") for edge in ("rise", "fall")}
            for name in ("lower", "upper")}


def _node(port: str, k: int) -> str:
    return f"{port.lower()}_{k}"


def _side_text(side: dict) -> str:
    return "".join(f"{pin}{value}" for pin, value in side.items()) or "none"


def direct_job(setting: checks.Setting, top: libparse.Group, pair: TablePair, side: dict, in_edge: str,
               points: list, ports: list, tstop: float, step: float | None = None) -> ngspice.Job:
    """One transient with a copy of the cell at every point, measured at tstop.

    The maximum step follows the fastest ramp and table transition unless a step is given.
    """
    vdd = setting.vdd
    ramps = [checks.ramp_length(top, slew, in_edge) for slew, _ in points]
    start = min(ramps)
    if step is None:
        estimates = [interp.bilinear(pair.slews, pair.loads, pair.slew, slew, load) for slew, load in points]
        tmax = min(min(ramps), min(estimates)) / STEPS_PER_EDGE
    elif math.isfinite(step) and step > 0:
        tmax = step
    else:
        raise CheckError(f"{pair.label}: maximum step {step!r} is not a positive time")
    rail = vdd if pair.edge == "rise" else 0.0
    out_sense = "rise" if pair.edge == "rise" else "fall"
    first, second = (("lower", "upper") if pair.edge == "rise" else ("upper", "lower"))
    derate = top.number("slew_derate_from_library")
    if derate <= 0:
        raise CheckError(f"library {top.name}: slew_derate_from_library {derate} is not positive")
    level_in = _threshold(top, f"input_threshold_pct_{in_edge}") * vdd
    level_out = _threshold(top, f"output_threshold_pct_{pair.edge}") * vdd
    levels = {name: _threshold(top, f"slew_{name}_threshold_pct_{pair.edge}") * vdd for name in ("lower", "upper")}

    lines, measures, outputs = [], [], []
    for k, ((slew, load), ramp) in enumerate(zip(points, ramps)):
        nodes = {port: _node(port, k) for port in ports}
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
        outputs.append(out)
        measures += [
            f"meas tran final{k} find {out} at={_number(tstop)}",
            f"meas tran delay{k} trig {source} val={_number(level_in)} {in_edge}=1 "
            f"targ {out} val={_number(level_out)} {out_sense}=1",
            f"meas tran edge{k} trig {out} val={_number(levels[first])} {out_sense}=1 "
            f"targ {out} val={_number(levels[second])} {out_sense}=1",
            f"print final{k} delay{k} edge{k} >> offgrid.txt",
        ]
    side_text = _side_text(side)
    values = {"title": f"off-grid check {pair.label} input {in_edge} side {side_text}", "header": setting.header,
              "temp": _number(setting.temp), "netlist": checks.variant_netlist(pair.cell).strip(),
              "instances": "\n".join(lines), "measures": "\n".join(measures), "outputs": " ".join(outputs),
              "tend": _number(tstop + checks.RUN_PAST_STEPS * tmax), "tmax": _number(tmax)}
    deck = ngspice.render_deck("check_offgrid.sp", values)
    job = ngspice.Job(f"check-offgrid-{pair.cell}-{setting.corner}-{pair.pin}{in_edge[0]}-{side_text}-{pair.edge}",
                      deck, ["offgrid.txt", "offgrid.raw"])
    job.tag = {"rail": rail, "derate": derate, "tmax": tmax, "tstop": tstop, "points": list(points)}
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


def edge_counts(time, outputs: list, vdd: float, edge: str, thresholds: dict, where: str) -> list:
    """(time points strictly between the slew crossings, time between them) of each copy's output."""
    direction = measure.RISE if edge == "rise" else measure.FALL
    counts = []
    for k, wave in enumerate(outputs):
        try:
            inside = measure.edge_points(time, wave, vdd, direction, thresholds, f"{where} copy {k}")
            first, last = measure.slew_crossings(time, wave, vdd, direction, thresholds, f"{where} copy {k}")
        except measure.MeasureError as error:
            raise CheckError(str(error)) from error
        counts.append((inside, last - first))
    return counts


def raw_edge_counts(path: Path, count: int, output: str, vdd: float, edge: str, thresholds: dict,
                    where: str) -> list:
    """Edge points of copies 0 to count - 1, on the time points of the run's own raw file."""
    try:
        plots = raw.read(path)
    except raw.RawError as error:
        raise CheckError(f"{where}: {error}") from error
    if len(plots) != 1:
        raise CheckError(f"{where}: {Path(path).name} holds {len(plots)} plots, not one transient")
    plot = plots[0]
    if plot.variables[0][1].lower() != "time":
        raise CheckError(f"{where}: {Path(path).name} has {plot.variables[0][0]} for its scale, not time")
    outputs = []
    for k in range(count):
        name = f"v({_node(output, k)})"
        if name not in plot:
            raise CheckError(f"{where}: {Path(path).name} has no vector {name}")
        outputs.append(np.real(plot[name]))
    return edge_counts(np.real(plot.scale), outputs, vdd, edge, thresholds, where)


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
    edge_points: int | None = None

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
    names: list              # case name of each point, None where drawn
    ports: list
    runs: list
    tstop: float


def stop_time(top: libparse.Group, pair: TablePair, points: list) -> float:
    """First stop time of a transient that holds the given points."""
    slowest = max(interp.bilinear(pair.slews, pair.loads, pair.delay, *point)
                  + interp.bilinear(pair.slews, pair.loads, pair.slew, *point) for point in points)
    longest = max(checks.ramp_length(top, slew, edge) for slew, _ in points for edge in ("rise", "fall"))
    return 2 * longest + FIRST_STOP * abs(slowest)


def plan_pair(top: libparse.Group, pair: TablePair, seed: int = SEED, cases: list = ()) -> Plan:
    group = top.child("cell", pair.cell)
    ports = checks.subckt_ports(pair.cell, checks.variant_netlist(pair.cell))
    inputs, output, _ = checks.pin_roles(group)
    if sorted(ports) != sorted([*checks.SUPPLY_PORTS, *inputs, output]):
        raise CheckError(f"{pair.cell}: netlist ports {ports} are not the Liberty pins and supplies")
    drawn = draw_points(pair.slews, pair.loads, pair.stream, seed)
    points = drawn + [(case.slew, case.load) for case in cases]
    names = [None] * len(drawn) + [case.name for case in cases]
    return Plan(top, pair, points, names, ports, sensitising_runs(group, pair), stop_time(top, pair, points))


@dataclass
class Run:
    plan: Plan
    side: dict
    in_edge: str
    points: list
    tstop: float
    step: float | None = None        # s, None for the step rule of direct_job
    values: list | None = None       # (delay, transition) of each point
    edges: list | None = None        # (edge points, time between the slew crossings) of each point

    @property
    def label(self) -> str:
        return f"{self.plan.pair.label} input {self.in_edge} side {_side_text(self.side)}"


@dataclass
class Rerun:
    run: Run                         # the run whose copy fell short
    index: int                       # of the point in that run
    before: int
    step: float                      # s, of the latest re-run
    tstop: float
    after: int | None = None

    @property
    def where(self) -> str:
        slew, load = self.run.points[self.index]
        return f"{self.run.label} at {slew:.4g} s, {load:.4g} F"


def settle(setting: checks.Setting, runs: list, workers: int, label: str) -> None:
    """Simulate the runs together, doubling the stop time of any whose outputs have not settled."""
    pending = list(runs)
    for _ in range(STOP_TRIES + 1):
        jobs = [direct_job(setting, run.plan.top, run.plan.pair, run.side, run.in_edge, run.points, run.plan.ports,
                           run.tstop, run.step) for run in pending]
        unsettled = []
        for run, result in zip(pending, ngspice.run_all(jobs, workers, label=label)):
            found = direct_values(checks.read_results(result.files["offgrid.txt"]), len(run.points),
                                  result.job.tag["rail"], setting.vdd, result.job.tag["derate"], result.job.name)
            if found is None:
                run.tstop *= 2
                unsettled.append(run)
                continue
            run.values = found
            run.edges = raw_edge_counts(result.files["offgrid.raw"], len(run.points), run.plan.pair.output,
                                        setting.vdd, run.plan.pair.edge, slew_thresholds(run.plan.top),
                                        result.job.name)
        if not unsettled:
            return
        pending = unsettled
    names = ", ".join(run.label for run in pending)
    raise CheckError(f"outputs did not settle within {STOP_TRIES} doublings of the stop time: {names}")


def direct_runs(setting: checks.Setting, plans: list, workers: int) -> tuple:
    """Every plan's runs, with each copy short of edge points replaced by a run of its own."""
    runs = [Run(plan, side, in_edge, plan.points, plan.tstop) for plan in plans for side, in_edge in plan.runs]
    settle(setting, runs, workers, "off-grid check")

    reruns = []
    for run in runs:
        for k, (inside, span) in enumerate(run.edges):
            if inside < measure.EDGE_POINTS:
                point = run.points[k]
                reruns.append(Rerun(run, k, inside, span / measure.EDGE_POINTS,
                                    stop_time(run.plan.top, run.plan.pair, [point])))

    # Re-runs, one batch a round
    pending = list(reruns)
    for attempt in range(EDGE_TRIES):
        if not pending:
            break
        if attempt:
            for rerun in pending:
                rerun.step /= 2
        trials = [Run(rerun.run.plan, rerun.run.side, rerun.run.in_edge, [rerun.run.points[rerun.index]],
                      rerun.tstop, rerun.step) for rerun in pending]
        settle(setting, trials, workers, "off-grid re-run")
        short = []
        for rerun, trial in zip(pending, trials):
            rerun.after, rerun.tstop = trial.edges[0][0], trial.tstop
            if rerun.after >= measure.EDGE_POINTS:
                rerun.run.values[rerun.index] = trial.values[0]
                rerun.run.edges[rerun.index] = trial.edges[0]
            else:
                short.append(rerun)
        pending = short
    if pending:
        lines = "; ".join(f"{rerun.where}: {rerun.after} edge points at a step of {rerun.step:.4g} s"
                          for rerun in pending)
        raise CheckError(f"fewer than {measure.EDGE_POINTS} edge points after {EDGE_TRIES} re-runs: {lines}")
    return runs, reruns


def slowest(entries: list) -> tuple:
    """The (value, edge points) entry of the greatest value, the first of equal ones."""
    if not entries:
        raise CheckError("no run gave a value")
    return max(entries, key=lambda entry: entry[0])


def compare(setting: checks.Setting, plans: list, workers: int) -> tuple:
    """The slowest run at each point against the table, and the copies that were run again."""
    runs, reruns = direct_runs(setting, plans, workers)
    compared = []
    for plan in plans:
        pair = plan.pair
        own = [run for run in runs if run.plan is plan]
        for k, ((slew, load), name) in enumerate(zip(plan.points, plan.names)):
            tag = f" case {name}" if name else ""
            where = f"{pair.label}{tag} at {slew:.4g} s, {load:.4g} F"
            for kind, table, column in (("delay", pair.delay, 0), ("slew", pair.slew, 1)):
                direct, inside = slowest([(run.values[k][column], run.edges[k][0]) for run in own])
                compared.append(Point(where, kind, slew, load, interp.bilinear(pair.slews, pair.loads, table, slew, load),
                                      direct, inside))
    return compared, reruns


def library_plans(setting: checks.Setting, path: Path, seed: int = SEED, cases: list = ()) -> list:
    top = checks.corner_library(setting, path)
    return [plan_pair(top, pair, seed, matching_cases(cases, setting.corner, pair))
            for pair in table_pairs(top, path)]


def case_lines(cases: list, plans: list, corner: str) -> list:
    """Which table pairs each named case joined, or that it joined none."""
    lines = []
    for case in cases:
        labels = [plan.pair.label for plan in plans if case.name in plan.names]
        if labels:
            lines.append(f"* case {case.name} added to {', '.join(labels)} ({case.origin})")
        else:
            lines.append(f"* case {case.name} matches no table pair at {corner}")
    return lines


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def write_report(points: list, corner: str, limits: dict, folder: Path) -> list:
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / f"{corner}.csv"
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["where", "kind", "slew_s", "load_f", "table_s", "direct_s", "error_s", "score_pct",
                         "edge_points"])
        for point in points:
            writer.writerow([point.where, point.kind, f"{point.slew:.6g}", f"{point.load:.6g}", f"{point.table:.6g}",
                             f"{point.direct:.6g}", f"{point.error:.6g}", f"{point.signed_pct(limits[point.kind]):.4f}",
                             point.edge_points])

    from .. import plots
    picture = plots.offgrid_errors(points, limits, f"off-grid points at {corner}", folder / f"{corner}.png")
    return [table, picture]


def main(args) -> int:
    try:
        setting = checks.setting_from_environment(args.corner)
        limits = {kind: checks.spec_limit(row) for kind, row in ROWS.items()}
        seed = getattr(args, "seed", SEED)
        cases = read_cases()
        plans = [plan for path in checks.libraries(setting.corner)
                 for plan in library_plans(setting, path, seed, cases)]
        points, reruns = compare(setting, plans, args.jobs or 1)
        heaviest = {kind: worst(points, kind, limits[kind]) for kind in ROWS}
        written = write_report(points, setting.corner, limits, ngspice.build_dir() / "reports" / "offgrid")
    except (CheckError, interp.InterpolationError, libparse.LibertyParseError, netlists.CellError, kit.KitError,
            ngspice.NgspiceError, ngspice.DeckError, KeyError) as error:
        print(f"rockbottom check offgrid: {error}", file=sys.stderr)
        return 1

    print(f"* seed {seed}")
    for line in case_lines(cases, plans, setting.corner):
        print(line)
    print(f"* re-run for too few edge points: {len(reruns)} copies")
    for rerun in reruns:
        print(f"* re-run {rerun.where}: {rerun.before} edge points, then {rerun.after} at a step of {rerun.step:.4g} s")
    for point in sorted(points, key=lambda item: -item.score(limits[item.kind])):
        print(f"* {point.kind} {point.where}: table {point.table:.6g} s, direct {point.direct:.6g} s, "
              f"{point.signed_pct(limits[point.kind]):+.3f}%")
    for kind, point in heaviest.items():
        print(f"* worst {kind} at {point.where}: {point.signed_pct(limits[kind]):+.3f}% ({point.error:+.3g} s)")
    print(f"* report in {', '.join(str(path) for path in written)}")
    print(f"points = {len(points) // 2}")
    for kind, point in heaviest.items():
        print(f"{kind}_worst_pct = {point.score(limits[kind]):.4f}")
    print(f"rerun_copies = {len(reruns)}")
    return 0
