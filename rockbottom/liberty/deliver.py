# ---------------------------------------------------------------------------
# deliver.py  delivered Liberty without listed misses
# ---------------------------------------------------------------------------

import fnmatch
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from ..cells import netlists
from . import refine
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
