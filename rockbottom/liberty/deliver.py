# ---------------------------------------------------------------------------
# deliver.py  delivered Liberty without listed misses
# ---------------------------------------------------------------------------

import fnmatch
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import kit, libparse
from ..cells import netlists
from . import checks, offgrid, refine
from .characterise import LibertyError, LibraryData


class DeliverError(Exception):
    pass


# Rows that leave a part out, as signoff names them: NAME:liberty:CELL/CORNER/present
# for a cell and NAME:liberty:CORNER/present for a whole corner. NAME is the stem of
# a signoff configuration and may hold *.
PRESENT = re.compile(r"^(?P<config>[\w*.-]+):liberty:(?:(?P<cell>[\w]+)/)?(?P<corner>\w+)/present$")


@dataclass
class Omissions:
    cells: set = field(default_factory=set)      # (cell, corner)
    corners: set = field(default_factory=set)
    rows: list = field(default_factory=list)     # (configuration pattern, cell or None, corner)

    def of(self, config: str) -> "Omissions":
        """The rows whose configuration pattern matches one signoff configuration."""
        if not config:
            raise DeliverError("a library names no signoff configuration, so its pending rows cannot be chosen")
        chosen = Omissions()
        for pattern, cell, corner in self.rows:
            if not fnmatch.fnmatchcase(config, pattern):
                continue
            chosen.rows.append((pattern, cell, corner))
            if cell:
                chosen.cells.add((cell, corner))
            else:
                chosen.corners.add(corner)
        return chosen


def read_omissions(path: Path) -> Omissions:
    if not Path(path).is_file():
        raise DeliverError(f"{path} is missing; the pending list must exist, even empty")
    omissions = Omissions()
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        key = stripped.split()[0]
        if ":liberty:" not in key or not key.endswith("/present"):
            continue
        match = PRESENT.match(key)
        if not match:
            raise DeliverError(f"{path}:{number}: {key} is not CONFIG:liberty:[CELL/]CORNER/present")
        omissions.rows.append((match.group("config"), match.group("cell"), match.group("corner")))
        if match.group("cell"):
            omissions.cells.add((match.group("cell"), match.group("corner")))
        else:
            omissions.corners.add(match.group("corner"))
    return omissions


# ---------------------------------------------------------------------------
# Cell groups
# ---------------------------------------------------------------------------

CELL_HEAD = re.compile(r'^[ \t]*cell\s*\(\s*"?(\w+)"?\s*\)\s*\{', re.M)


def cell_spans(text: str) -> dict:
    """Start and end offsets of every cell group, by cell name."""
    spans = {}
    for match in CELL_HEAD.finditer(text):
        depth = 0
        for position in range(match.end() - 1, len(text)):
            if text[position] == "{":
                depth += 1
            elif text[position] == "}":
                depth -= 1
                if depth == 0:
                    end = text.find("\n", position)
                    spans[match.group(1)] = (match.start(), len(text) if end < 0 else end + 1)
                    break
        else:
            raise DeliverError(f"cell {match.group(1)} has no closing brace")
    ordered = sorted(spans.items(), key=lambda item: item[1][0])
    for (name, (_, end)), (following, (start, _)) in zip(ordered, ordered[1:]):
        if start < end:
            raise DeliverError(f"cell {following} starts inside cell {name}, so a closing brace is missing")
    return spans


def delivered_text(candidate: str, corner: str, omissions: Omissions):
    """The candidate library less every cell listed as missed at corner.

    Returns (None, []) when the whole corner is listed.
    """
    if corner in omissions.corners:
        return None, []
    spans = cell_spans(candidate)
    left_out = sorted(name for name in spans if (name, corner) in omissions.cells)
    text = candidate
    for name in sorted(left_out, key=lambda item: spans[item][0], reverse=True):
        start, end = spans[name]
        text = text[:start] + text[end:]
    remaining = set(cell_spans(text))
    if remaining & set(left_out):
        raise DeliverError(f"cells {sorted(remaining & set(left_out))} are still in the delivered library")
    return text, left_out


def check_delivered(path: Path, corner: str, omissions: Omissions) -> None:
    """A delivered library holds no cell that the pending list leaves out."""
    if corner in omissions.corners:
        if Path(path).exists():
            raise DeliverError(f"{path}: corner {corner} is listed as left out, yet the file exists")
        return
    if not Path(path).is_file():
        raise DeliverError(f"{path} is missing")
    present = set(cell_spans(Path(path).read_text()))
    listed = {name for name, listed_corner in omissions.cells if listed_corner == corner}
    if present & listed:
        raise DeliverError(f"{path}: holds {', '.join(sorted(present & listed))}, which signoff/pending leaves out")


def check_abc_reads(path: Path) -> None:
    """ABC, which Yosys maps with, parses the library without an assertion or error."""
    abc = shutil.which("yosys-abc")
    if abc is None:
        raise DeliverError("yosys-abc is not on PATH, so the delivered library cannot be read back")
    try:
        result = subprocess.run([abc, "-c", f"read_lib -w {path}"], capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired as error:
        raise DeliverError(f"yosys-abc did not finish reading {path}") from error
    output = result.stdout + result.stderr
    if result.returncode != 0 or "Parsing finished successfully" not in output or "Assertion" in output:
        last = output.strip().splitlines()[-1:] or ["no output"]
        raise DeliverError(f"yosys-abc cannot read {path} (exit {result.returncode}): {last[0][:200]}")


# ---------------------------------------------------------------------------
# Index misses
# ---------------------------------------------------------------------------

def _row_text(row: str, group) -> str:
    miss = group.missed
    return (f"{row} ({group.label} {miss.table} {miss.error_pct:+.2f}% at {miss.at[0]:.4g} s, "
            f"{miss.at[1]:.4g} F)")


def index_misses(data: LibraryData, omissions: Omissions) -> list:
    """Fails on a missed table that signoff/pending does not cover; returns listed cells that met.

    A cell with a missed table leaves the library whole, so no path through it
    loses one edge without a warning. An inverter or buffer that misses takes
    the whole corner with it, because ABC maps nothing with a library that
    lacks either, and only a corner row covers that.
    """
    spec = data.spec
    corner = spec.corner.name
    missed = {}
    for group in data.misses():
        missed.setdefault(group.variant.subckt, group)

    essential = {name: group for name, group in missed.items() if group.variant.cell in netlists.MAPPING_CELLS}
    if essential and corner not in omissions.corners:
        rows = "; ".join(_row_text(f"{spec.signoff}:liberty:{corner}/present", group) for group in essential.values())
        raise LibertyError(f"{spec.name}: {', '.join(sorted(essential))} miss bilinear interpolation at "
                           f"{refine.MAX_POINTS} index points, and a library without "
                           f"{' and '.join(netlists.MAPPING_CELLS)} cannot be mapped, so the whole corner must be "
                           f"withheld by its row: {rows}")

    unlisted = {name: group for name, group in missed.items()
                if corner not in omissions.corners and (name, corner) not in omissions.cells}
    if unlisted:
        rows = "; ".join(_row_text(f"{spec.signoff}:liberty:{name}/{corner}/present", group)
                         for name, group in unlisted.items())
        raise LibertyError(f"{spec.name}: tables of {len(unlisted)} cells miss bilinear interpolation "
                           f"at {refine.MAX_POINTS} index points and signoff/pending does not list them: {rows}")

    listed = {name for name, listed_corner in omissions.cells if listed_corner == corner}
    met = sorted(name for name in listed & {variant.subckt for variant in spec.variants} if name not in missed)
    if corner in omissions.corners and not missed:
        met.append(corner)
    return met


# ---------------------------------------------------------------------------
# Transition coverage
# ---------------------------------------------------------------------------

ARC_TABLES         = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TEMPLATE_VARIABLES = {"variable_1": "input_net_transition", "variable_2": "total_output_net_capacitance"}


class CoverageError(DeliverError):
    """A library whose limits or index miss what its cells drive, with the figures found."""

    def __init__(self, message: str, figures: dict):
        super().__init__(message)
        self.figures = figures


@dataclass
class _Units:
    time: float              # s per library time unit
    time_label: str
    load: float              # F per library capacitance unit
    load_label: str

    def seconds(self, value: float) -> str:
        return f"{value / self.time:.6g} {self.time_label} ({value:.6g} s)"

    def farads(self, value: float) -> str:
        return f"{value / self.load:.6g} {self.load_label} ({value:.6g} F)"

    def point(self, slew: float, load: float) -> str:
        return f"{slew / self.time:.6g} {self.time_label}, {load / self.load:.6g} {self.load_label}"


def _units(top: libparse.Group) -> _Units:
    header = checks.library_header(top)
    text = header.text("time_unit").strip()
    match = re.fullmatch(r"1\s*([a-zA-Z]+)", text)
    amount, name = header.capacitive_load_unit
    return _Units(header.unit("time_unit"), match.group(1) if match else f"x {text}",
                  header.capacitance_unit(), name if amount == 1 else f"x {amount:g} {name}")


def _axis(table: libparse.Group, top: libparse.Group, key: str, where: str) -> list:
    axis = checks.table_index(table, top, key)
    if not axis or not all(np.isfinite(axis)) or any(b <= a for a, b in zip(axis, axis[1:])):
        raise DeliverError(f"{where}: {table.kind} {key} {axis} is not a rising list of numbers")
    return axis


def _arc_layout(top: libparse.Group) -> None:
    """Refuses timing groups and tables that the coverage figures would leave out."""
    for group in top.children("cell"):
        inputs, output, _ = checks.pin_roles(group)
        for pin in group.children("pin"):
            for timing in pin.children("timing"):
                where = f"{group.name} pin {pin.name}"
                if pin.name != output:
                    raise DeliverError(f"{where}: holds a timing group, and constraint arcs are not checked "
                                       f"for transition coverage")
                related = timing.attributes.get("related_pin")
                if related not in inputs:
                    raise DeliverError(f"{where}: related_pin {related!r} is not one input pin of the cell")
                kinds = [table.kind for table in timing.groups]
                if not kinds:
                    raise DeliverError(f"{where}: a timing group of {related} holds no table")
                unknown = sorted(set(kinds) - set(ARC_TABLES))
                twice = sorted({kind for kind in kinds if kinds.count(kind) > 1})
                if unknown or twice:
                    raise DeliverError(f"{where}: timing tables {unknown + twice} are not one each of "
                                       f"{', '.join(ARC_TABLES)}")
                for table in timing.groups:
                    template = top.child("lu_table_template", table.name)
                    for key, wanted in TEMPLATE_VARIABLES.items():
                        if template.attributes.get(key) != wanted:
                            raise DeliverError(f"{where}: {table.kind} template {table.name} has {key} "
                                               f"{template.attributes.get(key)!r}, not {wanted}")
                    for key in ("index_1", "index_2"):
                        _axis(table, top, key, where)


def _arc(pair: offgrid.TablePair) -> str:
    arc = f"{pair.cell} {pair.pin}-{pair.output}"
    return f"{arc} when {pair.when}" if pair.when else arc


def _limit(pin: libparse.Group, key: str, cell: str) -> float | None:
    """A pin's max_transition or max_capacitance in library units, None when absent."""
    if key not in pin.attributes:
        return None
    try:
        value = float(pin.attributes[key])
    except ValueError as error:
        raise DeliverError(f"{cell} pin {pin.name}: {key} {pin.attributes[key]!r} is no number") from error
    if not (np.isfinite(value) and value > 0):
        raise DeliverError(f"{cell} pin {pin.name}: {key} {value} is not a positive number")
    return value


@dataclass
class _Pin:
    cell: str
    name: str
    direction: str
    limit: float | None      # s or F, None when the attribute is absent
    pairs: list              # input: arcs related to it, output: every arc of the cell


def _read_covers(path: Path) -> tuple:
    top = libparse.read(path)
    units = _units(top)
    _arc_layout(top)
    pairs = offgrid.table_pairs(top, path)
    for pair in pairs:
        if not (np.isfinite(pair.delay).all() and np.isfinite(pair.slew).all()):
            raise DeliverError(f"{_arc(pair)} {pair.edge}: a table value is not finite")
        if (pair.slew <= 0).any():
            raise DeliverError(f"{_arc(pair)} {pair.edge}_transition holds a value that is not positive")

    pins = []
    for group in top.children("cell"):
        inputs, output, _ = checks.pin_roles(group)
        for name in inputs:
            limit = _limit(group.child("pin", name), "max_transition", group.name)
            pins.append(_Pin(group.name, name, "input", None if limit is None else limit * units.time,
                             [pair for pair in pairs if pair.cell == group.name and pair.pin == name]))
        limit = _limit(group.child("pin", output), "max_capacitance", group.name)
        pins.append(_Pin(group.name, output, "output", None if limit is None else limit * units.load,
                         [pair for pair in pairs if pair.cell == group.name]))
    return units, pairs, pins


def _pin_refusals(pin: _Pin, units: _Units) -> list:
    key, axis = (("max_transition", "slews") if pin.direction == "input" else ("max_capacitance", "loads"))
    label = f"{pin.cell} pin {pin.name}"
    if not pin.pairs:
        return [f"{label} belongs to no timing arc, so its {key} has no table to stay within"]
    if pin.limit is None:
        return [f"{label} has no {key}"]
    lowest = min(pin.pairs, key=lambda pair: getattr(pair, axis)[-1])
    index_top = getattr(lowest, axis)[-1]
    if pin.limit <= index_top:
        return []
    if pin.direction == "input":
        return [f"{label} max_transition {units.seconds(pin.limit)} exceeds the transition index top "
                f"{units.seconds(index_top)} of {_arc(lowest)} cell_{lowest.edge}"]
    return [f"{label} max_capacitance {units.farads(pin.limit)} exceeds the load index top "
            f"{units.farads(index_top)} of {_arc(lowest)} cell_{lowest.edge}"]


def check_covers(path: Path) -> dict:
    """Every output transition of the library lies within every transition index and input limit.

    Returns the largest output transition and the smallest transition index
    top, each in seconds with where it stands, and their ratio. A refusal
    raises CoverageError, which carries the same figures.
    """
    path = Path(path)
    try:
        units, pairs, pins = _read_covers(path)
    except (DeliverError, checks.CheckError, libparse.LibertyParseError, kit.KitError, ValueError, OSError) as error:
        raise DeliverError(f"{path}: cannot be checked for transition coverage: {error}") from error

    # Worst values, the first of equals kept
    largest = smallest = None
    for pair in pairs:
        peak = float(pair.slew.max())
        if largest is None or peak > largest[0]:
            row, column = np.unravel_index(int(np.argmax(pair.slew)), pair.slew.shape)
            largest = (peak, pair, pair.slews[row], pair.loads[column])
        if smallest is None or pair.slews[-1] < smallest[0]:
            smallest = (pair.slews[-1], pair)

    peak, peak_pair, peak_slew, peak_load = largest
    index_top, top_pair = smallest
    peak_where = f"{_arc(peak_pair)} {peak_pair.edge}_transition at {units.point(peak_slew, peak_load)}"
    top_where = f"{_arc(top_pair)} cell_{top_pair.edge} and {top_pair.edge}_transition"
    figures = {
        "largest_transition_s":  peak,
        "largest_transition_at": peak_where,
        "smallest_index_top_s":  index_top,
        "smallest_index_top_at": top_where,
        "ratio":                 peak / index_top,
    }

    # Output transitions against every index
    refusals = []
    if peak > index_top:
        above = sum(1 for pair in pairs if pair.slew.max() > index_top)
        refusals.append(f"{peak_where} reaches {units.seconds(peak)}, above the transition index top "
                        f"{units.seconds(index_top)} of {top_where} ({above} of {len(pairs)} transition tables "
                        f"exceed it)")

    # Pin limits
    for pin in pins:
        refusals += _pin_refusals(pin, units)
    exceeded = [f"{pin.cell} pin {pin.name} at {units.seconds(pin.limit)}" for pin in pins
                if pin.direction == "input" and pin.limit is not None and peak > pin.limit]
    if exceeded:
        refusals.append(f"{peak_where} reaches {units.seconds(peak)}, above max_transition of "
                        f"{', '.join(exceeded)}")

    if refusals:
        raise CoverageError(f"{path.name}: " + "; ".join(refusals), figures)
    return figures
