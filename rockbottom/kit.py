# ---------------------------------------------------------------------------
# kit.py  sky130 paths, model files and kit Liberty header
# ---------------------------------------------------------------------------

import hashlib
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path


class KitError(Exception):
    pass


KIT_PREFIX = "sky130_fd_sc_hd__"
REFERENCE_CORNER = "tt_025C_1v80"
MODEL_SECTION = "tt"


# ---------------------------------------------------------------------------
# Paths
# ---------------------------------------------------------------------------

def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must point at the folder holding sky130A")
    path = Path(root) / "sky130A"
    if not path.is_dir():
        raise KitError(f"{path} does not exist; PDK_ROOT must hold sky130A")
    return path


def model_library() -> Path:
    path = pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"model library {path} is missing")
    return path


def kit_liberty(corner: str = REFERENCE_CORNER) -> Path:
    path = pdk_root() / "libs.ref" / "sky130_fd_sc_hd" / "lib" / f"sky130_fd_sc_hd__{corner}.lib"
    if not path.is_file():
        raise KitError(f"kit Liberty {path} is missing")
    return path


def kit_lef() -> Path:
    path = pdk_root() / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
    if not path.is_file():
        raise KitError(f"kit LEF {path} is missing")
    return path


# ---------------------------------------------------------------------------
# Model files reached from one section
# ---------------------------------------------------------------------------

DIRECTIVE = re.compile(r"^\s*(\.include|\.inc|\.lib|\.endl)\b(.*)$", re.I)
WORD      = re.compile(r"\"([^\"]*)\"|'([^']*)'|(\S+)")


@dataclass(frozen=True)
class Reference:
    number: int
    line: str
    file: str
    section: str | None


# Parses and digests are cached by size, mtime and inode, so an edited file is read again.
def _stamp(path: Path) -> tuple:
    status = path.stat()
    return status.st_size, status.st_mtime_ns, status.st_ino


@lru_cache(maxsize=None)
def _references(path: str, stamp: tuple) -> tuple:
    """(references outside any section, {section: references}) of one file."""
    outside, sections, current = [], {}, None
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            match = DIRECTIVE.match(line)
            if not match:
                continue
            name = match.group(1).lower()
            words = ["".join(found) for found in WORD.findall(match.group(2))]
            if name == ".endl":
                if current is None:
                    raise KitError(f"{path} line {number}: .endl outside a section")
                current = None
            elif name == ".lib" and len(words) == 1:
                if current is not None:
                    raise KitError(f"{path} line {number}: section {words[0]} opens inside section {current}")
                current = words[0].lower()
                if current in sections:
                    raise KitError(f"{path} line {number}: section {words[0]} is defined twice")
                sections[current] = []
            elif not words:
                raise KitError(f"{path} line {number}: {match.group(1)} names no file")
            else:
                section = words[1].lower() if name == ".lib" else None
                reference = Reference(number, line.strip(), words[0], section)
                (outside if current is None else sections[current]).append(reference)
    if current is not None:
        raise KitError(f"{path}: section {current} has no .endl")
    return tuple(outside), sections


def _parsed(path: Path) -> tuple:
    return _references(str(path), _stamp(path))


@lru_cache(maxsize=None)
def _resolved(path: str) -> Path:
    return Path(os.path.realpath(path))


def _reach(path: Path, section: str | None, reached: dict) -> None:
    if (path, section) in reached:
        return
    reached[path, section] = path
    outside, sections = _parsed(path)
    for reference in outside if section is None else sections[section]:
        target = _resolved(str(path.parent / reference.file))
        where = f"{path} line {reference.number}"
        if not target.is_file():
            raise KitError(f"{where}: {reference.line} reaches {target}, which is missing")
        if reference.section is not None and reference.section not in _parsed(target)[1]:
            raise KitError(f"{where}: {target} has no section '{reference.section}'")
        _reach(target, reference.section, reached)


def model_files(section: str = MODEL_SECTION) -> list[Path]:
    """The library and every file its section reaches, each once, in the order reached.

    An .include reaches the whole file and a .lib FILE SECTION only that
    section, as ngspice reads them.
    """
    library = _resolved(str(model_library()))
    if section.lower() not in _parsed(library)[1]:
        raise KitError(f"{library} has no section '{section}'")
    reached = {}
    _reach(library, section.lower(), reached)
    return list(dict.fromkeys(reached.values()))


@lru_cache(maxsize=None)
def _file_digest(path: str, stamp: tuple) -> str:
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def models_digest(section: str = MODEL_SECTION) -> str:
    """Hash of the model files' contents in the order reached, free of their paths."""
    digest = hashlib.sha256()
    for path in model_files(section):
        digest.update(_file_digest(str(path), _stamp(path)).encode())
    return digest.hexdigest()


def model_lines(section: str = MODEL_SECTION) -> str:
    return f".lib {model_library()} {section}"


# ---------------------------------------------------------------------------
# Kit Liberty header
# ---------------------------------------------------------------------------

HEADER_KEYS = (
    "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
    "pulling_resistance_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)

UNIT_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def unit_value(text: str, key: str = "unit") -> tuple:
    """Scale and base unit (s, v, a, w or ohm) of a Liberty unit such as 1ns."""
    match = re.fullmatch(r"([0-9.]+)\s*([fpnumk]?)(s|v|a|w|ohm)", (text or "").strip().lower())
    if not match:
        raise KitError(f"{key} = {text!r} is not understood")
    return float(match.group(1)) * UNIT_SCALE[match.group(2)], match.group(3)


@dataclass(frozen=True)
class LibertyHeader:
    attributes: dict
    capacitive_load_unit: tuple

    def text(self, key: str) -> str:
        return self.attributes[key]

    def number(self, key: str) -> float:
        return float(self.attributes[key])

    def unit(self, key: str) -> float:
        """Seconds, volts, amperes, watts or ohms of one Liberty unit."""
        return unit_value(self.attributes[key], key)[0]

    def capacitance_unit(self) -> float:
        amount, name = self.capacitive_load_unit
        scale = {"ff": 1e-15, "pf": 1e-12}.get(name.lower())
        if scale is None:
            raise KitError(f"capacitive_load_unit {name!r} is not understood")
        return amount * scale


def read_liberty_header(path: Path) -> LibertyHeader:
    """Units, thresholds and slew derate from a Liberty library's top level."""
    if not Path(path).is_file():
        raise KitError(f"Liberty file {path} is missing")
    attributes = {}
    load_unit = None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            stripped = line.strip()
            if stripped.startswith("cell ("):
                break
            match = re.match(r"(\w+)\s*:\s*(.*?)\s*;", stripped)
            if match and match.group(1) in HEADER_KEYS:
                attributes[match.group(1)] = match.group(2).strip('"')
            match = re.match(r"capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*\"?(\w+)\"?\s*\)", stripped)
            if match:
                load_unit = (float(match.group(1)), match.group(2))
    missing = [key for key in HEADER_KEYS if key not in attributes]
    if missing or load_unit is None:
        missing += [] if load_unit else ["capacitive_load_unit"]
        raise KitError(f"{path}: header lacks {', '.join(missing)}")
    return LibertyHeader(attributes, load_unit)


# ---------------------------------------------------------------------------
# Cell area from the kit LEF
# ---------------------------------------------------------------------------

def cell_area(kit_cell: str, lef: Path | None = None) -> float:
    lef = lef or kit_lef()
    text = Path(lef).read_text()
    match = re.search(rf"^MACRO {re.escape(kit_cell)}\s*$(.*?)^END {re.escape(kit_cell)}", text, re.M | re.S)
    if not match:
        raise KitError(f"{lef} has no macro {kit_cell}")
    size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", match.group(1))
    if not size:
        raise KitError(f"{lef}: macro {kit_cell} has no SIZE")
    return float(size.group(1)) * float(size.group(2))
