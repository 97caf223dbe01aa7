# ---------------------------------------------------------------------------
# raw.py  ngspice raw-file reader
# ---------------------------------------------------------------------------
"""Reader for ngspice raw files, binary and ASCII, real and complex."""

from __future__ import annotations

import functools
import math
import os
from dataclasses import dataclass, field

import numpy as np

__all__ = ["Plot", "RawError", "read", "stack"]

# ---------------------------------------------------------------------------
# Format vocabulary
# ---------------------------------------------------------------------------

# ngspice 45 writes "unpadded" next to real or complex after "set nopadding".
FLAGS               = frozenset({"real", "complex", "unpadded"})

REQUIRED_KEYS       = ("title", "date", "plotname", "flags", "no. variables",
                       "no. points")
SINGLE_KEYS         = REQUIRED_KEYS + ("dimensions",)
LIST_KEYS           = ("command", "option")
MARKERS             = {"binary": "binary", "values": "ascii"}
VARIABLE_PARAMETERS = frozenset({"min", "max", "color", "grid", "plot",
                                 "dims"})
PLOT_START          = b"Title:"

# Smallest possible variable line ("0 v t\n") and ASCII tokens, used to
# reject header counts the file cannot hold before anything is allocated.
VARIABLE_LINE_BYTES = 6
ASCII_REAL_BYTES    = 1
ASCII_COMPLEX_BYTES = 3
ASCII_INDEX_BYTES   = 1

# ngspice writes doubles in host byte order, and every supported host is
# little-endian.
REAL_TYPE           = np.dtype("<f8")
COMPLEX_TYPE        = np.dtype("<c16")

# Points per block when the point-major file data is turned into one row per
# variable; a block of a large sweep then stays in the cache.
TRANSPOSE_POINTS    = 512


class RawError(Exception):
    """A raw file is missing, malformed or disagrees with its own header."""


# ---------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------

@dataclass(eq=False)
class Plot:
    """One plot of a raw file.

    Vectors are looked up with ``plot[name]``, ignoring case and accepting
    the usual ngspice spellings, so ``v(out)``, ``V(OUT)`` and ``out`` give
    the same node voltage and ``i(vdd)`` and ``vdd#branch`` the same branch
    current.
    """

    title: str
    date: str
    plotname: str
    flags: set[str]
    variables: list[tuple[str, str]]
    npoints: int
    data: dict[str, np.ndarray] = field(repr=False)
    commands: list[str] = field(default_factory=list, repr=False)
    options: list[str] = field(default_factory=list, repr=False)
    dimensions: tuple[int, ...] | None = field(default=None, repr=False)
    _block: np.ndarray | None = field(default=None, repr=False)
    _index: dict[str, str] = field(init=False, repr=False)

    def __post_init__(self):
        self._index = _lookup_index(tuple(self.data))

    # Batch files (ngspice -r) leave the imaginary part of a complex scale
    # uninitialised, so take scale.real for frequency.
    @property
    def scale(self) -> np.ndarray:
        return self.data[self.variables[0][0]]

    def __getitem__(self, name: str) -> np.ndarray:
        return self.data[self._key(name)]

    def _key(self, name: str) -> str:
        key = self._index.get(name.strip().lower())
        if key is None:
            names = [variable for variable, _ in self.variables]
            shown = ", ".join(names[:8])
            if len(names) > 8:
                shown += f", ... ({len(names) - 8} more)"
            raise KeyError(f"plot '{self.plotname}' has no vector '{name}'; "
                           f"available: {shown}")
        return key

    def __contains__(self, name: object) -> bool:
        return isinstance(name, str) and name.strip().lower() in self._index


# Plots of one variable list share one index, which is never changed.
@functools.lru_cache(maxsize=16)
def _lookup_index(names: tuple[str, ...]) -> dict[str, str]:
    index = {}
    for name in names:
        index.setdefault(name.lower(), name)
    for name in names:
        for alias in _aliases(name.lower()):
            index.setdefault(alias, name)
    return index


def _aliases(name: str) -> list[str]:
    if name.startswith("v(") and name.endswith(")"):
        return [name[2:-1]]
    if name.startswith("i(") and name.endswith(")"):
        return [name[2:-1] + "#branch"]
    if name.endswith("#branch"):
        return [f"i({name[:-len('#branch')]})"]
    return [f"v({name})"]


# ---------------------------------------------------------------------------
# Entry point
# ---------------------------------------------------------------------------

def read(path: str | os.PathLike) -> list[Plot]:
    """Return every plot in the raw file at ``path``, in file order."""
    path = os.fspath(path)
    try:
        with open(path, "rb") as stream:
            buffer = stream.read()
    except OSError as error:
        raise RawError(f"{path}: cannot read raw file "
                       f"({error.strerror})") from error

    source = _Source(path, buffer)
    if not buffer:
        raise source.at_byte(0, "file is empty, no plot found")

    plots = []
    offset = 0
    template = None
    while offset < len(buffer):
        plot, offset, template = _read_plot(source, offset, template)
        plots.append(plot)
    return plots


def stack(plots: list[Plot], names: list[str]) -> np.ndarray:
    """The named vectors of every plot, as one array over (plot, name, point).

    The plots must hold one point count, and every vector taken must hold
    all of its plot's points, because a shorter one could only be stacked
    padded.  Names are looked up once for each run of plots that repeat a
    variable list.
    """
    if not plots:
        raise ValueError("no plots to stack")
    blocks = []
    variables = None
    for number, plot in enumerate(plots):
        if plot.npoints != plots[0].npoints:
            raise ValueError(f"plot {number} ('{plot.plotname}') holds "
                             f"{plot.npoints} points, plot 0 "
                             f"{plots[0].npoints}")
        if plot.variables != variables:
            variables = plot.variables
            keys = [plot._key(name) for name in names]
            columns = {}
            for column, (name, _) in enumerate(variables):
                columns.setdefault(name, column)
            rows = [columns[key] for key in keys]
        if plot._block is not None:
            blocks.append(plot._block[rows])
            continue

        # Plots with short vectors keep no block
        for key in keys:
            if plot.data[key].size != plot.npoints:
                raise ValueError(f"plot {number} ('{plot.plotname}'): vector "
                                 f"'{key}' holds {plot.data[key].size} of "
                                 f"its {plot.npoints} points")
        vectors = np.array([plot.data[key] for key in keys],
                           dtype=plot.scale.dtype)
        blocks.append(vectors.reshape(len(keys), plot.npoints))
    return np.stack(blocks)


# ---------------------------------------------------------------------------
# Error locations
# ---------------------------------------------------------------------------

@dataclass
class _Source:
    path: str
    buffer: bytes

    def line_number(self, offset: int) -> int:
        return self.buffer.count(b"\n", 0, offset) + 1

    def at_line(self, offset: int, message: str) -> RawError:
        return RawError(f"{self.path}: line {self.line_number(offset)} "
                        f"(byte {offset}): {message}")

    def at_byte(self, offset: int, message: str) -> RawError:
        return RawError(f"{self.path}: byte {offset}: {message}")


# ---------------------------------------------------------------------------
# Header
# ---------------------------------------------------------------------------

@dataclass
class _Header:
    fields: dict[str, str] = field(default_factory=dict)
    field_offsets: dict[str, int] = field(default_factory=dict)
    commands: list[str] = field(default_factory=list)
    options: list[str] = field(default_factory=list)
    flags: set[str] = field(default_factory=set)
    nvars: int = 0
    npoints: int = 0
    dimensions: tuple[int, ...] | None = None
    variables: list[tuple[str, str]] = field(default_factory=list)
    lengths: list[int] = field(default_factory=list)
    encoding: str = ""


def _next_line(source: _Source, offset: int) -> tuple[str, int]:
    end = source.buffer.find(b"\n", offset)
    if end < 0:
        raise source.at_line(offset, "file ends inside the plot header")
    text = source.buffer[offset:end].decode("utf-8", "replace").rstrip("\r")
    return text, end + 1


def _whole_number(source: _Source, offset: int, label: str, text: str) -> int:
    text = text.strip()
    if not text.isascii() or not text.isdigit():
        raise source.at_line(offset, f"{label} '{text}' is not a whole number")
    return int(text)


def _dimension_list(source: _Source, offset: int, label: str,
                    text: str) -> tuple[int, ...]:
    return tuple(_whole_number(source, offset, label, part)
                 for part in text.strip().split(","))


def _parse_flags(source: _Source, offset: int, text: str) -> set[str]:
    words = {word.lower() for word in text.split()}
    unknown = sorted(words - FLAGS)
    if unknown:
        raise source.at_line(offset, f"unknown flag(s) {', '.join(unknown)} "
                             f"in 'Flags: {text.strip()}'")
    if len(words & {"real", "complex"}) != 1:
        raise source.at_line(offset, "flags must hold exactly one of real or "
                             f"complex, found 'Flags: {text.strip()}'")
    return words


def _parse_variable(source: _Source, offset: int, text: str, position: int,
                    npoints: int) -> tuple[str, str, int]:
    words = text.split()
    if len(words) < 3:
        raise source.at_line(offset, "variable line needs an index, a name "
                             f"and a type, found '{text.strip()}'")
    index, name, kind, *parameters = words
    if _whole_number(source, offset, "variable index", index) != position:
        raise source.at_line(offset, f"variable index {index} out of order, "
                             f"expected {position}")

    length = npoints
    for parameter in parameters:
        key, equals, value = parameter.partition("=")
        if not equals or key.lower() not in VARIABLE_PARAMETERS:
            raise source.at_line(offset, f"unknown parameter '{parameter}' "
                                 f"on variable '{name}'")
        if key.lower() == "dims":
            length = math.prod(_dimension_list(source, offset, "dims", value))
    if length > npoints:
        raise source.at_line(offset, f"variable '{name}' holds {length} "
                             f"points, more than No. Points {npoints}")
    return name, kind, length


def _read_header(source: _Source, offset: int) -> tuple[_Header, int]:
    header = _Header()
    while True:
        line_offset = offset
        text, offset = _next_line(source, offset)
        key, colon, value = text.partition(":")
        key = key.strip().lower()
        if not colon:
            raise source.at_line(line_offset, f"not a header line: '{text}'")

        if key in SINGLE_KEYS:
            if key in header.fields:
                raise source.at_line(line_offset, f"repeated header line "
                                     f"'{text}'")
            header.fields[key] = value.strip()
            header.field_offsets[key] = line_offset
            if key == "flags":
                header.flags = _parse_flags(source, line_offset, value)
            elif key == "no. variables":
                header.nvars = _whole_number(source, line_offset,
                                             "No. Variables", value)
                if header.nvars == 0:
                    raise source.at_line(line_offset, "plot has no variables")
            elif key == "no. points":
                header.npoints = _whole_number(source, line_offset,
                                               "No. Points", value)
            elif key == "dimensions":
                header.dimensions = _dimension_list(source, line_offset,
                                                    "Dimensions", value)
            continue

        if key in LIST_KEYS:
            target = header.commands if key == "command" else header.options
            target.append(value.strip())
            continue

        if key in MARKERS:
            raise source.at_line(line_offset, f"'{text}' comes before the "
                                 "variable list")
        if key != "variables":
            raise source.at_line(line_offset, f"unknown header line '{text}'")
        break

    # Checks before the variable list
    missing = [key for key in REQUIRED_KEYS if key not in header.fields]
    if missing:
        names = ", ".join(_title_case(key) for key in missing)
        raise source.at_line(line_offset, f"incomplete header, {names} "
                             "missing before the variable list")
    if header.dimensions is not None:
        if math.prod(header.dimensions) != header.npoints:
            raise source.at_line(line_offset, f"Dimensions "
                                 f"{header.fields['dimensions']} disagree "
                                 f"with No. Points {header.npoints}")

    available = len(source.buffer) - offset
    needed = header.nvars * VARIABLE_LINE_BYTES
    if needed > available:
        raise source.at_line(header.field_offsets["no. variables"],
                             f"No. Variables {header.nvars} asks for at "
                             f"least {needed} bytes of variable lines, but "
                             f"the file holds only {available} bytes after "
                             "'Variables:'")

    # Variable list
    for position in range(header.nvars):
        line_offset = offset
        text, offset = _next_line(source, offset)
        name, kind, length = _parse_variable(source, line_offset, text,
                                             position, header.npoints)
        header.variables.append((name, kind))
        header.lengths.append(length)

    # Data marker
    line_offset = offset
    text, offset = _next_line(source, offset)
    key, colon, value = text.partition(":")
    encoding = MARKERS.get(key.strip().lower()) if colon else None
    if encoding is None or value.strip():
        raise source.at_line(line_offset, "expected 'Binary:' or 'Values:' "
                             f"after {header.nvars} variables, found '{text}'")
    header.encoding = encoding
    return header, offset


def _title_case(key: str) -> str:
    return " ".join(word.capitalize() for word in key.split())


# ---------------------------------------------------------------------------
# Repeated headers
# ---------------------------------------------------------------------------

@dataclass
class _Template:
    """A header that parsed, its bytes around the date, and its vectors."""
    header: _Header
    start: int
    before: bytes                        # up to the colon of the Date line
    after_start: int
    after: bytes                         # past the Date line, to the data
    kept: list                           # (name, column, length)
    repeats: list                        # (name, first name, column, length)
    whole: bool                          # every vector holds No. Points
    rows: list | None                    # names, when each row is a vector


def _template(source: _Source, header: _Header, start: int,
              end: int) -> _Template:
    buffer = source.buffer
    colon = buffer.index(b":", header.field_offsets["date"])
    after_start = buffer.index(b"\n", colon) + 1

    # Padded vectors shorter than the plot keep only their declared length.
    kept, repeats, seen = [], [], {}
    for column, ((name, _), length) in enumerate(zip(header.variables,
                                                     header.lengths)):
        if name.lower() in seen:
            repeats.append((name, seen[name.lower()], column, length))
        else:
            seen[name.lower()] = name
            kept.append((name, column, length))
    whole = all(length == header.npoints for length in header.lengths)
    rows = [name for name, _, _ in kept] if whole and not repeats else None
    return _Template(header, start, buffer[start:colon + 1], after_start,
                     buffer[after_start:end], kept, repeats, whole, rows)


def _repeated_header(source: _Source, template: _Template | None,
                     offset: int) -> tuple[_Header, int] | None:
    """The header at offset if it repeats the template's but for its date.

    ngspice writes every run of a session with the same header, so most
    plots of a large file are matched here instead of parsed.  Any other
    byte sends the header to the parser, which accepts or refuses it.
    """
    buffer = source.buffer
    if template is None or not buffer.startswith(template.before, offset):
        return None
    date_end = buffer.find(b"\n", offset + len(template.before))
    if date_end < 0 or not buffer.startswith(template.after, date_end + 1):
        return None

    known = template.header
    date = buffer[offset + len(template.before):date_end]
    date_line = known.field_offsets["date"]
    before_shift = offset - template.start
    after_shift = date_end + 1 - template.after_start
    header = _Header(
        fields={**known.fields,
                "date": date.decode("utf-8", "replace").strip()},
        field_offsets={key: place + (after_shift if place > date_line
                                     else before_shift)
                       for key, place in known.field_offsets.items()},
        commands=list(known.commands), options=list(known.options),
        flags=set(known.flags), nvars=known.nvars, npoints=known.npoints,
        dimensions=known.dimensions, variables=list(known.variables),
        lengths=list(known.lengths), encoding=known.encoding)
    return header, date_end + 1 + len(template.after)


# ---------------------------------------------------------------------------
# Data
# ---------------------------------------------------------------------------

def _check_size(source: _Source, header: _Header, offset: int) -> None:
    """Reject a No. Points that the bytes after the data marker cannot hold."""
    if "unpadded" in header.flags:
        # ngspice sets No. Points to its longest vector, so any other value is garbled.
        longest = max(header.lengths)
        if longest != header.npoints:
            raise source.at_line(header.field_offsets["no. points"],
                                 f"No. Points {header.npoints} of an unpadded "
                                 f"plot differs from its longest vector, "
                                 f"which holds {longest}")
    count = _count(header)
    is_complex = "complex" in header.flags

    if header.encoding == "binary":
        dtype = COMPLEX_TYPE if is_complex else REAL_TYPE
        needed = count * dtype.itemsize
        amount = f"{needed}"
    else:
        # Tokens are separated by at least one byte of white space.
        width = ASCII_COMPLEX_BYTES if is_complex else ASCII_REAL_BYTES
        tokens = header.npoints + count
        needed = (header.npoints * ASCII_INDEX_BYTES + count * width
                  + max(tokens - 1, 0))
        amount = f"at least {needed}"

    available = len(source.buffer) - offset
    if needed > available:
        marker = "Binary:" if header.encoding == "binary" else "Values:"
        raise source.at_line(header.field_offsets["no. points"],
                             f"No. Points {header.npoints} asks for {amount} "
                             f"data bytes, but the file holds only "
                             f"{available} bytes after '{marker}' "
                             f"({needed - available} bytes short)")


def _count(header: _Header) -> int:
    """Values stored in the file, less the tails of short unpadded vectors."""
    if "unpadded" in header.flags:
        return sum(header.lengths)
    return header.npoints * header.nvars


def _present(header: _Header) -> np.ndarray:
    """Mask of the (point, variable) values actually stored in the file."""
    shape = (header.npoints, header.nvars)
    if "unpadded" not in header.flags:
        return np.ones(shape, dtype=bool)
    points = np.arange(header.npoints)[:, None]
    return points < np.asarray(header.lengths)[None, :]


def _read_binary(source: _Source, header: _Header,
                 offset: int) -> tuple[np.ndarray, int]:
    dtype = COMPLEX_TYPE if "complex" in header.flags else REAL_TYPE
    count = _count(header)
    size = count * dtype.itemsize
    values = np.frombuffer(source.buffer, dtype=dtype, count=count,
                           offset=offset)
    end = offset + size
    if end < len(source.buffer) and not source.buffer.startswith(PLOT_START,
                                                                 end):
        raise source.at_byte(end, f"data for No. Points {header.npoints} ends "
                             f"here, but the {len(source.buffer) - end} bytes "
                             "that follow do not start a new plot")
    return values, end


def _read_ascii(source: _Source, header: _Header, mask: np.ndarray,
                offset: int) -> tuple[np.ndarray, int]:
    buffer = source.buffer
    next_plot = buffer.find(b"\n" + PLOT_START, offset - 1)
    end = len(buffer) if next_plot < 0 else next_plot + 1

    # Non-blank lines with their offsets
    lines = []
    for line in buffer[offset:end].splitlines(keepends=True):
        if line.strip():
            lines.append((offset, line))
        offset += len(line)
    remaining = iter(lines)

    def take(point: int, expected: int, content: str) -> tuple[int, list]:
        found = next(remaining, None)
        if found is None:
            raise source.at_line(end, f"values end inside point {point}, but "
                                 f"No. Points is {header.npoints}")
        line_offset, line = found
        words = line.split()
        if len(words) != expected:
            raise source.at_line(line_offset, f"expected {content} on this "
                                 f"line, found {len(words)} entries in "
                                 f"'{_shown(line.strip())}'")
        return line_offset, words

    # One line per value, the first behind the point index
    is_complex = "complex" in header.flags
    row_counts = mask.sum(axis=1)
    values = np.empty(int(row_counts.sum()),
                      dtype=COMPLEX_TYPE if is_complex else REAL_TYPE)
    filled = 0
    for point, row_count in enumerate(row_counts):
        if row_count:
            line_offset, words = take(point, 2, "a point index and a value")
        else:
            line_offset, words = take(point, 1, "a point index alone")
        index, *first = words
        if index != b"%d" % point:
            raise source.at_line(line_offset, f"expected point index "
                                 f"{point}, found '{_shown(index)}'")
        for word in first:
            values[filled] = _ascii_value(source, line_offset, word,
                                          is_complex)
            filled += 1
        for _ in range(row_count - 1):
            line_offset, [word] = take(point, 1, "one value")
            values[filled] = _ascii_value(source, line_offset, word,
                                          is_complex)
            filled += 1

    extra = next(remaining, None)
    if extra is not None:
        line_offset, line = extra
        raise source.at_line(line_offset, f"entries continue past the "
                             f"{header.npoints} points in No. Points, found "
                             f"'{_shown(line.strip())}'")
    return values, end


def _ascii_value(source: _Source, offset: int, token: bytes,
                 is_complex: bool) -> float | complex:
    try:
        if not is_complex:
            return float(token)
        real, comma, imaginary = token.partition(b",")
        if comma:
            return complex(float(real), float(imaginary))
    except ValueError:
        pass
    kind = "complex 're,im' pair" if is_complex else "real number"
    raise source.at_line(offset, f"'{_shown(token)}' is not a {kind}")


def _shown(token: bytes) -> str:
    return token.decode("utf-8", "replace")


# ---------------------------------------------------------------------------
# Plot assembly
# ---------------------------------------------------------------------------

def _read_plot(source: _Source, offset: int,
               template: _Template | None) -> tuple[Plot, int, _Template]:
    start = offset
    repeated = _repeated_header(source, template, offset)
    if repeated is None:
        header, offset = _read_header(source, offset)
        template = _template(source, header, start, offset)
    else:
        header, offset = repeated
    _check_size(source, header, offset)
    if header.encoding == "binary":
        values, offset = _read_binary(source, header, offset)
    else:
        values, offset = _read_ascii(source, header, _present(header), offset)

    # One row per variable, so every vector is a contiguous view
    shape = (header.npoints, header.nvars)
    if values.size == shape[0] * shape[1]:
        table = values.reshape(shape)
    else:
        table = np.zeros(shape, dtype=values.dtype)
        table[_present(header)] = values
    block = np.empty(shape[::-1], dtype=values.dtype)
    for first in range(0, header.npoints, TRANSPOSE_POINTS):
        block[:, first:first + TRANSPOSE_POINTS] = \
            table[first:first + TRANSPOSE_POINTS].T

    if template.rows is not None:
        data = dict(zip(template.rows, block))
    else:
        data = {name: block[column, :length]
                for name, column, length in template.kept}
    for name, first, column, length in template.repeats:
        # ngspice writes a vector once per mention in "write"
        if not np.array_equal(data[first], block[column, :length],
                              equal_nan=True):
            raise source.at_line(start, f"variable '{name}' appears twice in "
                                 "this plot with different data")

    plot = Plot(title=header.fields["title"],
                date=header.fields["date"],
                plotname=header.fields["plotname"],
                flags=header.flags,
                variables=header.variables,
                npoints=header.npoints,
                data=data,
                commands=header.commands,
                options=header.options,
                dimensions=header.dimensions,
                _block=block if template.whole else None)
    return plot, offset, template
