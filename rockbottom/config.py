# ---------------------------------------------------------------------------
# config.py  run configuration, read strictly before any run
# ---------------------------------------------------------------------------

import math
import re
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from . import kit
from .cells import netlists

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF_DIR = ROOT / "signoff"

SUPPLY_RANGE_V      = (0.0, 1.95)       # open below, closed above
TEMPERATURE_RANGE_C = (-40.0, 125.0)

LIBERTY_KEYS   = {"signoff", "cells", "lengths_um", "supplies_v", "temperature_c", "reference"}
REFERENCE_KEYS = {"signoff", "corner", "vdd_v", "length_um"}
FIT_KEYS       = {"lengths_um"}
TOP_KEYS       = {"liberty", "fit"}

# The fit's lengths_um may name every length of each flavour's table
EVERY_TABLE_LENGTH = "tables"


class ConfigError(Exception):
    pass


@dataclass(frozen=True)
class Reference:
    signoff: str
    corner: str
    vdd: float
    length: float


@dataclass(frozen=True)
class RunConfig:
    source: str
    signoff: str
    cells: tuple
    lengths: tuple
    supplies: tuple
    temperature: float
    reference: Reference | None
    fit_lengths: tuple | None = None     # um; None fits every length of each flavour's table


# ---------------------------------------------------------------------------
# Names that keep the value exact
# ---------------------------------------------------------------------------

def millivolts(vdd: float) -> int:
    value = round(vdd * 1000)
    if not math.isclose(value, vdd * 1000, rel_tol=0, abs_tol=1e-6):
        raise ConfigError(f"supply {vdd!r} V is not a whole number of millivolts")
    return value


def nanometres(length_um: float) -> int:
    value = round(length_um * 1000)
    if not math.isclose(value, length_um * 1000, rel_tol=0, abs_tol=1e-6):
        raise ConfigError(f"length {length_um!r} um is not a whole number of nanometres")
    return value


def supply_name(vdd: float) -> str:
    """0v40 for 0.40 V, 0v404 for 0.404 V, 1v80 for 1.80 V."""
    mv = millivolts(vdd)
    if mv % 10 == 0:
        return f"{mv // 1000}v{(mv % 1000) // 10:02d}"
    return f"{mv // 1000}v{mv % 1000:03d}"


def temperature_name(temp: float) -> str:
    """025C for 25 C and n40C for -40 C, as the kit names its corners."""
    if temp != round(temp):
        raise ConfigError(f"temperature {temp!r} C is not a whole number of degrees")
    degrees = round(temp)
    return f"n{-degrees:02d}C" if degrees < 0 else f"{degrees:03d}C"


CORNER_NAME = re.compile(r"(?P<process>[a-z]+)_(?P<temp>n\d{2}|\d{3})C_(?P<volts>\d)v(?P<fraction>\d{2,3})")


def parse_corner(name: str) -> tuple:
    """(process, temperature in C, supply in V) of a corner name."""
    match = CORNER_NAME.fullmatch(name)
    if not match:
        raise ConfigError(f"corner {name!r} is not PROCESS_TTTC_VvVV (for example tt_025C_0v40 or tt_n40C_0v404)")
    temp = match.group("temp")
    degrees = -int(temp[1:]) if temp.startswith("n") else int(temp)
    fraction = match.group("fraction")
    vdd = int(match.group("volts")) + int(fraction) / (100 if len(fraction) == 2 else 1000)
    if len(fraction) == 3 and fraction.endswith("0"):
        raise ConfigError(f"corner {name!r}: a supply of whole 10 mV is named with two digits")
    return match.group("process"), float(degrees), vdd


# ---------------------------------------------------------------------------
# Kit length range
# ---------------------------------------------------------------------------

MODEL_LINE = re.compile(r"^\.model\s+\S+\s+[np]mos\b(.*)$", re.I)
BIN_KEY = re.compile(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([0-9.eE+-]+)")


@lru_cache(maxsize=None)
def length_bins(device: str) -> tuple:
    """(lmin, lmax, wmin, wmax) in um of every model bin of a kit device."""
    for path in kit.model_files():
        lines = _joined_lines(path)
        head = re.compile(rf"^\.subckt\s+{re.escape(device)}\s", re.I)
        start = next((number for number, line in enumerate(lines) if head.match(line)), None)
        if start is None:
            continue
        bins = []
        for line in lines[start + 1:]:
            if line.lower().startswith(".ends"):
                break
            if MODEL_LINE.match(line):
                found = {key.lower(): float(value) * 1e6 for key, value in BIN_KEY.findall(line)}
                if set(found) != {"lmin", "lmax", "wmin", "wmax"}:
                    raise kit.KitError(f"{path}: a model bin of {device} lacks lmin, lmax, wmin or wmax")
                bins.append((found["lmin"], found["lmax"], found["wmin"], found["wmax"]))
        if not bins:
            raise kit.KitError(f"{path}: {device} has no model bins")
        return tuple(bins)
    raise kit.KitError(f"no model file of the {kit.MODEL_SECTION} section defines {device}")


def _joined_lines(path: Path) -> list:
    lines = []
    for line in Path(path).read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def length_covered(device: str, width: float, length: float) -> bool:
    slack = 1e-6
    return any(lmin - slack <= length <= lmax + slack and wmin - slack <= width <= wmax + slack
               for lmin, lmax, wmin, wmax in length_bins(device))


def check_length(cell: str, length: float, where: str) -> None:
    """Every device drawn at lnmos in the cell has a model bin at this length."""
    if not length > 0:
        raise ConfigError(f"{where}: length {length!r} um must be positive")
    low, high = netlists.LNMOS_RANGE_UM
    if not low <= length <= high:
        raise ConfigError(f"{where}: length {length!r} um is outside the {low:g} to {high:g} um that cell "
                          "variants are drawn at")
    for device, width in netlists.length_devices(cell):
        if not length_covered(device, width, length):
            bins = length_bins(device)
            low, high = min(item[0] for item in bins), max(item[1] for item in bins)
            raise ConfigError(f"{where}: length {length!r} um of {cell} is outside the kit's range for "
                              f"{device} at W {width:g} um ({low:g} to {high:g} um)")
        low, high = table_range(device, f"{where}: {cell}")
        if not low - 1e-6 <= length <= high + 1e-6:
            raise ConfigError(f"{where}: length {length!r} um of {cell} is outside the device tables' L range "
                              f"for {device} ({low:g} to {high:g} um)")


def table_range(device: str, where: str) -> tuple:
    """Least and greatest L in um of the device table of a kit device, from the grid definition."""
    # Imported here because the tables read this module's kit bins
    from .devices import tables

    found = [item for item in tables.FLAVOURS.values() if item.device == device]
    if not found:
        raise ConfigError(f"{where} draws {device} at lnmos, which no device table holds "
                          f"(the tables hold {', '.join(tables.FLAVOURS)})")
    lengths = tables.GRID.lengths_of(found[0])
    return min(lengths), max(lengths)


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def load(path: Path) -> RunConfig:
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"configuration {path} is missing")
    with open(path, "rb") as handle:
        try:
            data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise ConfigError(f"{path}: {error}") from error
    return check(data, str(path))


def check(data: dict, source: str = "configuration") -> RunConfig:
    _known(data, TOP_KEYS, source, "")
    section = data.get("liberty")
    if not isinstance(section, dict):
        raise ConfigError(f"{source}: no [liberty] table")
    _known(section, LIBERTY_KEYS, source, "liberty")
    where = f"{source}: [liberty]"

    signoff = _signoff(section, where)
    names = _list(section, "cells", str, where)
    for name in names:
        try:
            netlists.cell(name)
        except netlists.CellError as error:
            raise ConfigError(f"{where} cells: {error}") from error
    _distinct(names, lambda name: name, f"{where} cells")
    lacking = [name for name in netlists.MAPPING_CELLS if name not in names]
    if lacking:
        raise ConfigError(f"{where} cells: {', '.join(lacking)} missing; a library without "
                          f"{' and '.join(netlists.MAPPING_CELLS)} cannot be mapped by abc -liberty")

    lengths = [float(value) for value in _list(section, "lengths_um", (int, float), where)]
    supplies = [float(value) for value in _list(section, "supplies_v", (int, float), where)]
    temperature = float(_number(section, "temperature_c", where))

    if not TEMPERATURE_RANGE_C[0] <= temperature <= TEMPERATURE_RANGE_C[1]:
        raise ConfigError(f"{where} temperature_c: {temperature:g} C is outside "
                          f"{TEMPERATURE_RANGE_C[0]:g} to {TEMPERATURE_RANGE_C[1]:g} C")
    _named(temperature_name, temperature, f"{where} temperature_c")
    for vdd in supplies:
        _check_supply(vdd, f"{where} supplies_v")
    _distinct(supplies, supply_name, f"{where} supplies_v")
    for length in lengths:
        _named(nanometres, length, f"{where} lengths_um")
        for name in names:
            check_length(name, length, f"{where} lengths_um")
    _distinct(lengths, nanometres, f"{where} lengths_um")

    reference = None
    if "reference" in section:
        reference = _reference(section["reference"], names, temperature, source)
        if reference.signoff == signoff:
            raise ConfigError(f"{source}: [liberty.reference] signoff must name another configuration than [liberty]")
    fit_lengths = _fit(data.get("fit"), source)
    return RunConfig(source, signoff, tuple(names), tuple(lengths), tuple(supplies), temperature, reference,
                     fit_lengths)


def _fit(section, source: str) -> tuple | None:
    """The lengths of the weak-inversion fits and of K: a list of table lengths, or every one."""
    where = f"{source}: [fit]"
    if section is None:
        raise ConfigError(f"{source}: no [fit] table; its lengths_um is a list of table lengths in um, "
                          f"or {EVERY_TABLE_LENGTH!r} for every length of each flavour's table")
    if not isinstance(section, dict):
        raise ConfigError(f"{where} must be a table")
    _known(section, FIT_KEYS, source, "fit")
    if section.get("lengths_um") == EVERY_TABLE_LENGTH:
        return None
    lengths = [float(value) for value in _list(section, "lengths_um", (int, float), where)]
    for length in lengths:
        _named(nanometres, length, f"{where} lengths_um")
    _distinct(lengths, nanometres, f"{where} lengths_um")
    from .devices import tables
    for item in tables.FLAVOURS.values():
        held = tables.GRID.lengths_of(item)
        for length in lengths:
            if not any(abs(length - value) < 1e-9 for value in held):
                raise ConfigError(f"{where} lengths_um: {length:g} um is not a length of the {item.name} table, "
                                  "and a fit is made at table lengths only")
    return tuple(sorted(lengths))


def _reference(section, names, temperature, source) -> Reference:
    where = f"{source}: [liberty.reference]"
    if not isinstance(section, dict):
        raise ConfigError(f"{where} must be a table")
    _known(section, REFERENCE_KEYS, source, "liberty.reference")
    signoff = _signoff(section, where)
    corner = section.get("corner")
    if not isinstance(corner, str):
        raise ConfigError(f"{where} corner must be a string such as tt_025C_1v80")
    vdd = float(_number(section, "vdd_v", where))
    length = float(_number(section, "length_um", where))
    _check_supply(vdd, f"{where} vdd_v")
    _named(nanometres, length, f"{where} length_um")
    for name in names:
        check_length(name, length, f"{where} length_um")
    expected = f"{kit.MODEL_SECTION}_{temperature_name(temperature)}_{supply_name(vdd)}"
    if corner != expected:
        raise ConfigError(f"{where} corner {corner} does not match its supply and temperature ({expected})")
    return Reference(signoff, corner, vdd, length)


# ---------------------------------------------------------------------------
# Field checks
# ---------------------------------------------------------------------------

def _known(table: dict, allowed: set, source: str, name: str) -> None:
    unknown = sorted(set(table) - allowed)
    if unknown:
        kinds = ["sub-table" if isinstance(table[key], dict) else "key" for key in unknown]
        shown = ", ".join(f"{kind} {(name + '.') if name else ''}{key}" for kind, key in zip(kinds, unknown))
        raise ConfigError(f"{source}: unknown {shown}; [{name or 'top level'}] takes "
                          f"{', '.join(sorted(allowed))}")


def _signoff(section: dict, where: str) -> str:
    name = section.get("signoff")
    if not isinstance(name, str) or not re.fullmatch(r"[\w.-]+", name):
        raise ConfigError(f"{where} signoff must name the signoff configuration that judges these libraries "
                          "(a file stem under signoff/)")
    if not (SIGNOFF_DIR / f"{name}.toml").is_file():
        raise ConfigError(f"{where} signoff = {name!r}, but signoff/{name}.toml does not exist")
    return name


def _list(section: dict, key: str, kind, where: str) -> list:
    if key not in section:
        raise ConfigError(f"{where} has no {key}")
    values = section[key]
    if not isinstance(values, list):
        raise ConfigError(f"{where} {key} must be a list")
    if not values:
        raise ConfigError(f"{where} {key} is empty")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, kind):
            raise ConfigError(f"{where} {key}: {value!r} is not a {_kind_name(kind)}")
        if isinstance(value, float) and not math.isfinite(value):
            raise ConfigError(f"{where} {key}: {value!r} is not finite")
    return values


def _kind_name(kind) -> str:
    return "string" if kind is str else "number"


def _number(section: dict, key: str, where: str):
    if key not in section:
        raise ConfigError(f"{where} has no {key}")
    value = section[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ConfigError(f"{where} {key}: {value!r} is not a finite number")
    return value


def _check_supply(vdd: float, where: str) -> None:
    low, high = SUPPLY_RANGE_V
    if not low < vdd <= high:
        raise ConfigError(f"{where}: {vdd:g} V is outside ({low:g}, {high:g}] V")
    _named(supply_name, vdd, where)


def _named(namer, value, where: str):
    try:
        return namer(value)
    except ConfigError as error:
        raise ConfigError(f"{where}: {error}") from error


def _distinct(values, namer, where: str) -> None:
    seen = {}
    for value in values:
        name = namer(value)
        if name in seen:
            raise ConfigError(f"{where}: {seen[name]!r} and {value!r} give the same name ({name})")
        seen[name] = value
