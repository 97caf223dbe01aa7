# ---------------------------------------------------------------------------
# netlists.py  cell netlist templates, variants and logic
# ---------------------------------------------------------------------------

import itertools
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..ngspice import ROOT, render

CELLS_DIR = ROOT / "cells"
EXTRACT_CONFIG = "signoff/hd_reference.toml"
LNMOS_RANGE_UM = (0.15, 1.0)


class CellError(Exception):
    pass


# ---------------------------------------------------------------------------
# Cell set
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    output: str
    function: str

    @property
    def kit_name(self) -> str:
        return kit.KIT_PREFIX + self.name

    def evaluate(self, state: dict) -> bool:
        return evaluate(self.function, state)

    def states(self):
        """Every input state, as dicts, in binary order of the inputs."""
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, bits))


CELLS = {
    "inv_1": Cell("inv_1", ("A",), "Y", "(!A)"),
    "nand2_1": Cell("nand2_1", ("A", "B"), "Y", "(!A) | (!B)"),
    "buf_1":   Cell("buf_1", ("A",), "X", "A"),
}

PENDING_CELLS = ("nor2_1", "fa_1", "dlxtp_1")

# ABC maps nothing with a library that lacks an inverter or a buffer
MAPPING_CELLS = ("inv_1", "buf_1")


def cell(name: str) -> Cell:
    if name not in CELLS:
        known = ", ".join(CELLS)
        raise CellError(f"unknown cell {name!r}; built cells are {known}")
    return CELLS[name]


def variant_name(name: str, lnmos: float, kit_named: bool = False) -> str:
    if kit_named:
        return kit.KIT_PREFIX + name
    nanometres = round(lnmos * 1000)
    if abs(nanometres - lnmos * 1000) > 1e-6:
        raise CellError(f"lnmos {lnmos!r} um is not a whole number of nanometres, so no variant name keeps it")
    return f"rb_hd__{name}_ln{nanometres:d}"


# ---------------------------------------------------------------------------
# Liberty function strings
# ---------------------------------------------------------------------------

TOKEN = re.compile(r"\s*(?:(\w+)|(.))")


def evaluate(function: str, state: dict) -> bool:
    """Evaluate a Liberty function (! & | ^ and parentheses) for one state."""
    tokens = [match.group(1) or match.group(2) for match in TOKEN.finditer(function) if match.group(0).strip()]
    position = [0]

    def peek():
        return tokens[position[0]] if position[0] < len(tokens) else None

    def take(expected=None):
        token = peek()
        if token is None or (expected and token != expected):
            raise CellError(f"function {function!r}: expected {expected or 'a term'} at token {position[0]}")
        position[0] += 1
        return token

    def disjunction():
        value = conjunction()
        while peek() in ("|", "+"):
            take()
            value = conjunction() or value
        return value

    def conjunction():
        value = exclusive()
        while peek() in ("&", "*"):
            take()
            value = exclusive() and value
        return value

    def exclusive():
        value = unary()
        while peek() == "^":
            take()
            value = value != unary()
        return value

    def unary():
        token = take()
        if token == "!":
            return not unary()
        if token == "(":
            value = disjunction()
            take(")")
            return value
        if token not in state:
            raise CellError(f"function {function!r}: pin {token!r} has no value")
        return bool(state[token])

    value = disjunction()
    if peek() is not None:
        raise CellError(f"function {function!r}: unexpected {peek()!r}")
    return value


# ---------------------------------------------------------------------------
# Netlist templates
# ---------------------------------------------------------------------------

def template_path(name: str) -> Path:
    return CELLS_DIR / f"{name}.spice"


def template(name: str) -> str:
    path = template_path(name)
    if not path.is_file():
        raise CellError(f"netlist template {path} is missing; run `rockbottom cells --extract`")
    return path.read_text()


def ports(name: str) -> list:
    match = re.search(r"^\.subckt\s+\S+\s+(.*)$", template(name), re.M | re.I)
    if not match:
        raise CellError(f"{template_path(name)} has no .subckt line")
    return [word for word in match.group(1).split() if "=" not in word]


def length_devices(name: str) -> list:
    """(model, width in um) of every device drawn at lnmos."""
    found = [(model, width) for model, width, length in devices(name) if length is None]
    if not found:
        raise CellError(f"{template_path(name)} draws no device at l={{lnmos}}")
    return found


def devices(name: str) -> list:
    """(model, width in um, length in um or None where drawn at lnmos) of every device of the template."""
    found = []
    for line in template(name).splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        width = next((word[2:] for word in words if word.startswith("w=")), None)
        length = next((word[2:] for word in words if word.startswith("l=")), None)
        if model is None or width is None or length is None:
            raise CellError(f"{template_path(name)}: device line {line.strip()!r} has no model, w= or l=")
        try:
            found.append((model, float(width), None if length == "{lnmos}" else float(length)))
        except ValueError:
            raise CellError(f"{template_path(name)}: device line {line.strip()!r} has w={width} l={length}, "
                            "where each must be a plain number of um or l={lnmos}") from None
    if not found:
        raise CellError(f"{template_path(name)} draws no device")
    return found


def netlist(name: str, lnmos: float, subckt: str | None = None) -> str:
    """One variant's subcircuit, named subckt, with its nMOS at lnmos um."""
    low, high = LNMOS_RANGE_UM
    if not low <= lnmos <= high:
        raise CellError(f"lnmos {lnmos} um is outside {low} to {high} um")
    return render(template(name), {"cell": subckt or variant_name(name, lnmos), "lnmos": f"{lnmos:g}"},
                  str(template_path(name)))


def write_variant(name: str, lnmos: float, folder: Path, kit_named: bool = False) -> Path:
    subckt = variant_name(name, lnmos, kit_named)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{subckt}.spice"
    path.write_text(netlist(name, lnmos, subckt))
    return path


# ---------------------------------------------------------------------------
# Generator from signoff extract
# ---------------------------------------------------------------------------

BANNER = "* " + "-" * 75


def template_from_extraction(name: str, text: str) -> str:
    """Rename the subcircuit, parametrise every nMOS length as {lnmos}."""
    kit_name = kit.KIT_PREFIX + name
    lines = text.splitlines()
    out = []
    nmos = 0
    for line in lines:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if words[1] != kit_name:
                raise CellError(f"extraction of {kit_name} holds subckt {words[1]}")
            out.append(f".subckt {{{{cell}}}} {' '.join(words[2:])} lnmos={{{{lnmos}}}}")
            continue
        if words[0].lower() == ".ends":
            out.append(".ends")
            continue
        if words[0][0].upper() == "X" and "nfet" in line:
            line, count = re.subn(r"\bl=[0-9.]+", "l={lnmos}", line)
            if count != 1:
                raise CellError(f"extraction of {kit_name}: nMOS line without one l=: {line}")
            nmos += 1
        out.append(line)
    if nmos == 0:
        raise CellError(f"extraction of {kit_name} holds no nMOS")
    header = [
        BANNER,
        f"* {name}.spice  {name} netlist template, nMOS length lnmos",
        BANNER,
        f"* Generated by `rockbottom cells --extract` from `signoff extract` of {kit_name}",
        "* (Magic, C only). The cell name and lnmos are filled when a variant is written.",
    ]
    return "\n".join(header + out) + "\n"


def extract(names=None) -> list:
    names = list(names or CELLS)
    kit_names = [kit.KIT_PREFIX + name for name in names]
    folder = ROOT / "build" / "extracted"
    command = ["signoff", "extract", EXTRACT_CONFIG, *kit_names, "--to", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise CellError(f"{' '.join(command)} failed: {(result.stdout + result.stderr).strip()[-400:]}")
    written = []
    for name, kit_name in zip(names, kit_names):
        source = folder / f"{kit_name}.spice"
        if not source.is_file():
            raise CellError(f"signoff extract wrote no {source}")
        path = template_path(name)
        path.write_text(template_from_extraction(name, source.read_text()))
        written.append(path)
    return written
