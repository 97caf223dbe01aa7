# ---------------------------------------------------------------------------
# mapping.py  every delivered library maps and times adder4
# ---------------------------------------------------------------------------

import csv
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import config, kit, libparse, ngspice
from ..liberty import checks
from ..liberty.checks import CheckError

ROOT         = ngspice.ROOT
RTL          = ROOT / "synth" / "adder4.v"
YOSYS_SCRIPT = ROOT / "synth" / "mapping.tcl"
STA_SCRIPT   = ROOT / "tcl" / "mapping.tcl"
SDC          = ROOT / "tcl" / "mapping.sdc"
TOP          = "adder4"
TOOLS        = ("yosys", "sta")
TIMEOUT_S    = 300               # per tool run; only turns a hung run into a failure
PERIOD_SPAN  = 1000              # virtual clock period, in largest table delays
SCRATCH_MAX  = 30                # characters of the Yosys TMPDIR
MARKER       = "mapping report complete"

DELAY_TABLES  = ("cell_rise", "cell_fall")
TIMING_TABLES = (*DELAY_TABLES, "rise_transition", "fall_transition")
AXES          = {"input_net_transition": "transition", "total_output_net_capacitance": "load"}

PROBLEM     = re.compile(r"\b(warning|error)s?\b", re.I)
# Yosys echoes the library path, which may hold the word, so only its own
# error forms and ABC's count.
YOSYS_ERROR = re.compile(r"^\s*(?:ABC:\s*)?(?:ERROR\b|Error\b|\*\* cmd error\b)")
NUMBER      = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
UNITS_LINE  = re.compile(r"^\s*time\s+(\S+)\s*$")
POINT_LINE  = re.compile(r"^(Startpoint|Endpoint):\s+(\S+)(?:\s+\(.*\))?\s*$")
RULE_LINE   = re.compile(r"^-{20,}$")
STEP_LINE   = re.compile(rf"^\s*((?:{NUMBER}\s+)*)({NUMBER})\s+({NUMBER})\s+(?:([\^v])\s+)?(?![-\d.])(.*\S)\s*$")
ARRIVAL     = re.compile(rf"^\s*({NUMBER})\s+data arrival time\s*$")
PIN_CELL    = re.compile(r"^(\S+)\s+\((\S+)\)$")


class MappingError(Exception):
    pass


# ---------------------------------------------------------------------------
# Library facts
# ---------------------------------------------------------------------------

@dataclass
class Constraints:
    transition: float        # library time unit
    load: float              # library capacitance unit
    period: float            # library time unit


def unit_seconds(text: str) -> float:
    try:
        scale, base = kit.unit_value(text, "time unit")
    except kit.KitError as error:
        raise MappingError(str(error)) from error
    if base != "s":
        raise MappingError(f"time unit {text!r} is no time")
    return scale


def table_axes(top: libparse.Group, table: libparse.Group, where: str) -> dict:
    """Transition and load index of one table, inline or from its template."""
    try:
        template = top.child("lu_table_template", table.name)
    except libparse.LibertyParseError as error:
        raise MappingError(f"{where}: {table.kind} names no template of the library") from error
    axes = {}
    for number in (1, 2):
        variable = template.attributes.get(f"variable_{number}")
        if variable not in AXES:
            raise MappingError(f"{where}: template {template.name} indexes {variable!r}, "
                               "not input transition and output load")
        try:
            values = checks.table_index(table, top, f"index_{number}")
        except (CheckError, ValueError, IndexError) as error:
            raise MappingError(f"{where}: {table.kind} index_{number} is not a list of numbers") from error
        if not values or not all(math.isfinite(value) for value in values):
            raise MappingError(f"{where}: {table.kind} index_{number} is empty or not finite")
        axes[AXES[variable]] = values
    if len(axes) != 2:
        raise MappingError(f"{where}: template {template.name} indexes one quantity twice")
    return axes


def table_values(table: libparse.Group, where: str) -> list:
    entries = table.complex.get("values")
    if not entries or not entries[0]:
        raise MappingError(f"{where}: {table.kind} has no values")
    try:
        values = [value for row in entries[0] for value in libparse.floats(row)]
    except ValueError as error:
        raise MappingError(f"{where}: {table.kind} values are not numbers") from error
    if not values or not all(math.isfinite(value) for value in values):
        raise MappingError(f"{where}: {table.kind} values are empty or not finite")
    return values


def inside(ranges: list, name: str) -> float:
    """A value inside every table's index, the geometric middle of their common range."""
    low = max(first for first, _ in ranges)
    high = min(last for _, last in ranges)
    if low > high:
        raise MappingError(f"the tables share no {name} range ({low:g} above {high:g})")
    return math.sqrt(low * high) if low > 0 else (low + high) / 2


def constraints(top: libparse.Group) -> Constraints:
    ranges = {"transition": [], "load": []}
    largest = 0.0
    for cell in top.children("cell"):
        for pin in cell.children("pin"):
            for timing in pin.children("timing"):
                for table in timing.groups:
                    if table.kind not in TIMING_TABLES:
                        continue
                    where = f"{cell.name} {pin.name}"
                    for name, values in table_axes(top, table, where).items():
                        ranges[name].append((min(values), max(values)))
                    if table.kind in DELAY_TABLES:
                        largest = max(largest, *table_values(table, where))
    if not ranges["transition"]:
        raise MappingError("library holds no timing table")
    if largest <= 0:
        raise MappingError("library holds no positive delay")
    return Constraints(inside(ranges["transition"], "transition"), inside(ranges["load"], "load"),
                       PERIOD_SPAN * largest)


# ---------------------------------------------------------------------------
# Tool runs
# ---------------------------------------------------------------------------

def missing_tools() -> list:
    return [tool for tool in TOOLS if shutil.which(tool) is None]


def run_tool(argv: list, env: dict, log: Path, cwd: Path, timeout: float | None = None) -> tuple:
    """Exit status and merged output of one tool run, written to log."""
    timeout = TIMEOUT_S if timeout is None else timeout
    try:
        process = subprocess.Popen(argv, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                   text=True, errors="replace", env=env, cwd=cwd, start_new_session=True)
    except OSError as error:
        raise MappingError(f"{argv[0]} cannot be started: {error}") from error
    try:
        output, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        # The tool leads its own session, so its group holds any child it started.
        os.killpg(process.pid, signal.SIGKILL)
        output, _ = process.communicate()
        log.write_text(output or "")
        raise MappingError(f"{argv[0]} timed out after {timeout:g} s (log {log})")
    log.write_text(output)
    return process.returncode, output


def scratch_folder() -> str:
    """A private, short TMPDIR for one Yosys run.

    Yosys caches the library it converts for ABC under $TMPDIR, keyed by path and
    trusted while it is no older than the library to the second, so a library
    rewritten in place could be mapped from its stale copy. The name is kept
    short because ABC hangs on a long TMPDIR when TERM is unset (36 characters
    hung, 33 did not).
    """
    folder = tempfile.mkdtemp(prefix="rbmap", dir="/tmp")
    if len(folder) > SCRATCH_MAX:
        shutil.rmtree(folder, ignore_errors=True)
        raise MappingError(f"scratch folder {folder} is longer than {SCRATCH_MAX} characters")
    return folder


# ---------------------------------------------------------------------------
# Yosys
# ---------------------------------------------------------------------------

def yosys_failure(status: int, log: str) -> str | None:
    errors = [line.strip() for line in log.splitlines() if YOSYS_ERROR.match(line)]
    if status != 0:
        return f"Yosys exited with {status}" + (f": {'; '.join(dict.fromkeys(errors))}" if errors else "")
    if errors:
        return f"Yosys printed {errors[0]}"
    return None


def mapped_cells(path: Path, library_cells: set) -> Counter:
    """Cell count by type of the mapped top, which may hold cells of the library only."""
    try:
        modules = json.loads(Path(path).read_text())["modules"]
        top = modules[TOP]
        cells = top["cells"].values()
        types = [cell["type"] for cell in cells]
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise MappingError(f"mapped netlist {path} is missing or has no module {TOP} with cells") from error

    def blackbox(module) -> bool:
        value = str(module.get("attributes", {}).get("blackbox", "0"))
        return value.strip("0") != ""

    if blackbox(top):
        raise MappingError(f"mapped netlist {path}: {TOP} is a blackbox")
    others = sorted(name for name, module in modules.items()
                    if name != TOP and not (name in library_cells and blackbox(module)))
    if others:
        raise MappingError(f"mapped netlist {path} holds modules besides {TOP}: {', '.join(others)}")
    counts = Counter(types)
    if not counts:
        raise MappingError(f"mapped netlist {path}: {TOP} holds no cell")
    foreign = sorted(set(counts) - library_cells)
    if foreign:
        raise MappingError(f"mapped netlist holds cells that are not in the library: {', '.join(foreign)}")
    return counts


# ---------------------------------------------------------------------------
# OpenSTA report
# ---------------------------------------------------------------------------

@dataclass
class Step:
    pin: str
    edge: str                # rise or fall
    cell: str                # cell type, or in and out for ports
    delay: float
    time: float


@dataclass
class TimedPath:
    start: str
    end: str
    arrival: float
    steps: list = field(default_factory=list)


def report_time_unit(text: str) -> float:
    found = [UNITS_LINE.match(line) for line in text.splitlines()]
    found = [match.group(1) for match in found if match]
    if len(found) != 1:
        raise MappingError(f"OpenSTA report gives {len(found)} time units, not one")
    return unit_seconds(found[0])


def _path(lines: list, where: str) -> TimedPath:
    points = {}
    position = 0
    while position < len(lines) and not RULE_LINE.match(lines[position].strip()):
        match = POINT_LINE.match(lines[position].strip())
        if match:
            points[match.group(1)] = match.group(2)
        position += 1
    if set(points) != {"Startpoint", "Endpoint"}:
        raise MappingError(f"{where}: path has no start point or no end point")
    if position == len(lines):
        raise MappingError(f"{where}: path from {points['Startpoint']} has no table")

    steps = []
    for line in lines[position + 1:]:
        arrival = ARRIVAL.match(line)
        if arrival:
            value = float(arrival.group(1))
            if not steps or not math.isclose(steps[-1].time, value, rel_tol=1e-6, abs_tol=1e-9):
                raise MappingError(f"{where}: path to {points['Endpoint']} does not end at its arrival time")
            return TimedPath(points["Startpoint"], points["Endpoint"], value, steps)
        match = STEP_LINE.match(line)
        if not match:
            raise MappingError(f"{where}: cannot read path line {line.strip()!r}")
        _, delay, time, edge, description = match.groups()
        named = PIN_CELL.match(description)
        if edge and named:
            steps.append(Step(named.group(1), "rise" if edge == "^" else "fall", named.group(2),
                              float(delay), float(time)))
    raise MappingError(f"{where}: path from {points['Startpoint']} has no data arrival time")


def parse_report(text: str, where: str = "OpenSTA report") -> list:
    """Every max path of a report_checks listing, with its steps."""
    lines = text.splitlines()
    starts = [number for number, line in enumerate(lines) if line.startswith("Startpoint:")]
    if not starts:
        raise MappingError(f"{where} holds no path")
    ends = starts[1:] + [len(lines)]
    return [_path(lines[start:end], where) for start, end in zip(starts, ends)]


def worst_path(paths: list) -> TimedPath:
    if not paths:
        raise MappingError("no timed path to pick from")
    return max(paths, key=lambda path: path.arrival)


def judge_report(status: int, text: str, library_unit: float) -> TimedPath:
    """The worst path of an OpenSTA run that ended cleanly, else an error."""
    problems = [line.strip() for line in text.splitlines() if PROBLEM.search(line)]
    if status != 0:
        raise MappingError(f"OpenSTA exited with {status}" + (f": {problems[0]}" if problems else ""))
    if problems:
        raise MappingError(f"OpenSTA printed {problems[0]}")
    if MARKER not in (line.strip() for line in text.splitlines()):
        raise MappingError("OpenSTA report is cut short")
    unit = report_time_unit(text)
    if not math.isclose(unit, library_unit, rel_tol=1e-9):
        raise MappingError(f"OpenSTA reports time in {unit:g} s, the library's unit is {library_unit:g} s")
    return worst_path(parse_report(text))


# ---------------------------------------------------------------------------
# One library
# ---------------------------------------------------------------------------

@dataclass
class Result:
    library: Path
    time_unit: str = ""
    cells: Counter = field(default_factory=Counter)
    path: TimedPath | None = None
    limits: Constraints | None = None
    failure: str | None = None


def check_library(library: Path, folder: Path) -> Result:
    result = Result(Path(library))
    folder.mkdir(parents=True, exist_ok=True)
    netlist, listing = folder / f"{TOP}.v", folder / f"{TOP}.json"
    try:
        top = libparse.read(library)
        library_cells = {cell.name for cell in top.children("cell")}
        if not library_cells:
            raise MappingError("library holds no cell")
        result.time_unit = top.attributes.get("time_unit", "")
        unit = unit_seconds(result.time_unit)
        result.limits = constraints(top)

        env = dict(os.environ, MAPPING_LIBERTY=str(Path(library).resolve()), MAPPING_RTL=str(RTL),
                   MAPPING_NETLIST=str(netlist), MAPPING_JSON=str(listing))
        scratch = scratch_folder()
        try:
            env["TMPDIR"] = scratch
            status, log = run_tool(["yosys", "-c", str(YOSYS_SCRIPT)], env, folder / "yosys.log", folder)
        finally:
            shutil.rmtree(scratch, ignore_errors=True)
        failure = yosys_failure(status, log)
        if failure:
            raise MappingError(failure)
        result.cells = mapped_cells(listing, library_cells)

        env.update(MAPPING_SDC=str(SDC), MAPPING_PERIOD=f"{result.limits.period:.9g}",
                   MAPPING_TRANSITION=f"{result.limits.transition:.9g}", MAPPING_LOAD=f"{result.limits.load:.9g}")
        status, log = run_tool(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(STA_SCRIPT)],
                               env, folder / "sta.log", folder)
        result.path = judge_report(status, log, unit)
    except (MappingError, libparse.LibertyParseError) as error:
        result.failure = str(error)
    return result


# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------

COLUMNS = ["library", "status", "cells", "cell_types", "startpoint", "endpoint", "delay", "time_unit",
           "input_transition", "output_load", "reason"]


def summary_rows(results: list) -> list:
    rows = []
    for result in results:
        path, limits = result.path, result.limits
        rows.append({
            "library": result.library.name,
            "status": "failed" if result.failure else "passed",
            "cells": sum(result.cells.values()),
            "cell_types": " ".join(f"{name}:{count}" for name, count in sorted(result.cells.items())),
            "startpoint": path.start if path else "",
            "endpoint": path.end if path else "",
            "delay": f"{path.arrival:.6f}" if path else "",
            "time_unit": result.time_unit,
            "input_transition": f"{limits.transition:.6g}" if limits else "",
            "output_load": f"{limits.load:.6g}" if limits else "",
            "reason": result.failure or "",
        })
    return rows


def write_summary(results: list, path: Path) -> None:
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(summary_rows(results))


def note(result: Result) -> str:
    name = result.library.name
    if result.failure:
        return f"* {name}: failed, {result.failure}"
    counts = ", ".join(f"{count} {cell}" for cell, count in sorted(result.cells.items()))
    path = result.path
    return (f"* {name}: {sum(result.cells.values())} cells ({counts}); worst path {path.start} to {path.end}, "
            f"delay {path.arrival:.6f} (time unit {result.time_unit})")


# ---------------------------------------------------------------------------
# Bench command
# ---------------------------------------------------------------------------

def corner_of(corner: str | None) -> str:
    corner = corner or os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise MappingError("no corner: give --corner or run under signoff (SIGNOFF_CORNER)")
    try:
        config.parse_corner(corner)
    except config.ConfigError as error:
        raise MappingError(str(error)) from error
    return corner


def main(args) -> int:
    try:
        corner = corner_of(args.corner)
        missing = missing_tools()
        if missing:
            raise MappingError(f"{', '.join(missing)} not found on PATH")
        absent = [str(path) for path in (RTL, YOSYS_SCRIPT, STA_SCRIPT, SDC) if not path.is_file()]
        if absent:
            raise MappingError(f"missing {', '.join(absent)}")
        libraries = checks.libraries(corner)

        reports = ngspice.build_dir() / "reports" / "mapping"
        reports.mkdir(parents=True, exist_ok=True)
        for old in reports.glob(f"*__{corner}"):
            if old.is_dir():
                shutil.rmtree(old)
        with ThreadPoolExecutor(max_workers=max(1, args.jobs or 1)) as pool:
            results = list(pool.map(lambda path: check_library(path, reports / path.stem), libraries))
        summary = reports / f"summary_{corner}.csv"
        write_summary(results, summary)
    except (MappingError, CheckError, OSError) as error:
        print(f"rockbottom check mapping: {error}", file=sys.stderr)
        return 1

    for result in results:
        print(note(result))
    print(f"* logs and netlists under {reports}, summary in {summary}")
    print(f"libraries = {len(results)}")
    print(f"failed = {sum(1 for result in results if result.failure)}")
    return 0
