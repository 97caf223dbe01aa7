# ---------------------------------------------------------------------------
# deliver.py  delivered Liberty without listed misses
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import libparse


class DeliverError(Exception):
    pass


# Rows that leave a part out, as signoff names them: NAME:liberty:CELL/CORNER/present
# for a cell and NAME:liberty:CORNER/present for a whole corner. An arc's output edge
# is the project's own row, rb:liberty:CELL/PIN-OUTPUT/EDGE/CORNER/present.
PRESENT = re.compile(r"^[\w*.-]+:liberty:(?:(?P<cell>\w+)/(?:(?P<pin>\w+)-(?P<output>\w+)/(?P<edge>rise|fall)/)?)?"
                     r"(?P<corner>\w+)/present$")


@dataclass
class Omissions:
    cells: set = field(default_factory=set)      # (cell, corner)
    corners: set = field(default_factory=set)
    arcs: set = field(default_factory=set)       # (cell, pin, output, edge, corner)


def arc_key(cell: str, pin: str, output: str, edge: str, corner: str) -> str:
    return f"rb:liberty:{cell}/{pin}-{output}/{edge}/{corner}/present"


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
        if match.group("edge"):
            omissions.arcs.add(match.group("cell", "pin", "output", "edge", "corner"))
        elif match.group("cell"):
            omissions.cells.add((match.group("cell"), match.group("corner")))
        else:
            omissions.corners.add(match.group("corner"))
    return omissions


# ---------------------------------------------------------------------------
# Cell groups
# ---------------------------------------------------------------------------

CELL_HEAD = re.compile(r'^[ \t]*cell\s*\(\s*"?(\w+)"?\s*\)\s*\{', re.M)
TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _closing(text: str, brace: int, what: str, end: int | None = None) -> int:
    """Offset just past the line that closes the group opened at brace."""
    depth = 0
    for position in range(brace, len(text) if end is None else end):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                stop = text.find("\n", position)
                return len(text) if stop < 0 else stop + 1
    raise DeliverError(f"{what} has no closing brace")


def _spans(text: str, head: re.Pattern, what: str, start: int = 0, end: int | None = None) -> list:
    """(name, start, end) of every group that head finds between start and end."""
    end = len(text) if end is None else end
    found = []
    for match in head.finditer(text, start, end):
        found.append((match.group(1), match.start(), _closing(text, match.end() - 1, f"{what} {match.group(1)}", end)))
    for (name, _, stop), (following, begin, _) in zip(found, found[1:]):
        if begin < stop:
            raise DeliverError(f"{what} {following} starts inside {what} {name}, so a closing brace is missing")
    return found


def cell_spans(text: str) -> dict:
    """Start and end offsets of every cell group, by cell name."""
    return {name: (start, end) for name, start, end in _spans(text, CELL_HEAD, "cell")}


def _arc_tables(text: str, cell: str, pin: str, output: str, edge: str) -> list:
    """Spans of the timing groups and of the tables of one arc's output edge inside a cell."""
    cell_span = cell_spans(text).get(cell)
    if cell_span is None:
        return []
    pin_head = re.compile(rf'^[ \t]*pin\s*\(\s*"?({re.escape(output)})"?\s*\)\s*\{{', re.M)
    timing_head = re.compile(r'^[ \t]*(timing)\s*\(\s*\)\s*\{', re.M)
    table_head = re.compile(rf'^[ \t]*({"|".join(TABLE_KINDS)})\s*\(', re.M)
    related = re.compile(rf'^\s*related_pin\s*:\s*"?{re.escape(pin)}"?\s*;', re.M)
    found = []
    for _, pin_start, pin_end in _spans(text, pin_head, "pin", *cell_span):
        for _, timing_start, timing_end in _spans(text, timing_head, "timing", pin_start + 1, pin_end):
            tables = _spans(text, table_head, "table", timing_start + 1, timing_end)
            own = [span for span in tables if span[0] in (f"cell_{edge}", f"{edge}_transition")]
            if own and related.search(text, timing_start, timing_end):
                found.append(((timing_start, timing_end), own, len(tables)))
    return found


def _drop_arc(text: str, cell: str, pin: str, output: str, edge: str) -> str:
    for (timing_start, timing_end), own, count in reversed(_arc_tables(text, cell, pin, output, edge)):
        if len(own) == count:
            text = text[:timing_start] + text[timing_end:]
            continue
        for _, start, end in reversed(own):
            text = text[:start] + text[end:]
    return text


def delivered_text(candidate: str, corner: str, omissions: Omissions):
    """The candidate library less every cell and arc listed as missed at corner.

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

    for cell, pin, output, edge, arc_corner in sorted(omissions.arcs):
        if arc_corner == corner and cell in remaining and _arc_tables(text, cell, pin, output, edge):
            text = _drop_arc(text, cell, pin, output, edge)
            left_out.append(f"{cell} {pin}-{output}/{edge}")
    return text, left_out


def check_delivered(path: Path, corner: str, omissions: Omissions) -> None:
    """A delivered library holds no cell or arc that the pending list leaves out."""
    if corner in omissions.corners:
        if Path(path).exists():
            raise DeliverError(f"{path}: corner {corner} is listed as left out, yet the file exists")
        return
    if not Path(path).is_file():
        raise DeliverError(f"{path} is missing")
    text = Path(path).read_text()
    present = set(cell_spans(text))
    listed = {name for name, listed_corner in omissions.cells if listed_corner == corner}
    if present & listed:
        raise DeliverError(f"{path}: holds {', '.join(sorted(present & listed))}, which signoff/pending leaves out")
    listed_arcs = [arc for arc in sorted(omissions.arcs) if arc[4] == corner]
    if not listed_arcs:
        return
    try:
        top = libparse.parse(text, str(path))
    except libparse.LibertyParseError as error:
        raise DeliverError(str(error)) from error
    for cell, pin, output, edge, _ in listed_arcs:
        for group in (item for item in top.children("cell") if item.name == cell):
            for timing in (item for pin_group in group.children("pin") if pin_group.name == output
                           for item in pin_group.children("timing")):
                kinds = {table.kind for table in timing.groups}
                if timing.attributes.get("related_pin") == pin and kinds & {f"cell_{edge}", f"{edge}_transition"}:
                    raise DeliverError(f"{path}: holds {cell} {pin}-{output}/{edge}, which signoff/pending leaves out")
