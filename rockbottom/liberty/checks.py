# ---------------------------------------------------------------------------
# checks.py  pin capacitance and state leakage against direct runs
# ---------------------------------------------------------------------------

import itertools
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import config, kit, libparse, ngspice, raw
from ..checks import CheckError, _spec_rows, spec_limit  # noqa: F401
from ..cells import netlists
from . import characterise

ROOT = ngspice.ROOT
SPEC_FILE = ROOT / "signoff" / "subvt.common.toml"


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

@dataclass
class Point:
    where: str
    liberty: float
    direct: float

    @property
    def error_pct(self) -> float:
        if not np.isfinite(self.direct) or self.direct == 0:
            raise CheckError(f"{self.where}: direct value {self.direct} cannot serve as a reference")
        if not np.isfinite(self.liberty):
            raise CheckError(f"{self.where}: Liberty value {self.liberty} is not finite")
        return abs(self.liberty - self.direct) / abs(self.direct) * 100


def worst(points: list) -> Point:
    if not points:
        raise CheckError("no point was compared")
    return max(points, key=lambda point: point.error_pct)


def over(points: list, limit: float) -> list:
    return [point for point in points if point.error_pct > limit]


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

@dataclass
class Setting:
    corner: str
    vdd: float
    temp: float
    header: str          # model lines, inlined so no project path enters a deck


def setting_from_environment(corner: str | None) -> Setting:
    corner = corner or os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise CheckError("no corner: give --corner or run under signoff (SIGNOFF_CORNER)")
    try:
        process, named_temp, named_vdd = config.parse_corner(corner)
    except config.ConfigError as error:
        raise CheckError(str(error)) from error
    if process != kit.MODEL_SECTION:
        raise CheckError(f"corner {corner!r} is not of the {kit.MODEL_SECTION} models")
    vdd = float(os.environ.get("SIGNOFF_VDD", named_vdd))
    temp = float(os.environ.get("SIGNOFF_TEMP", named_temp))
    header_path = os.environ.get("SIGNOFF_HEADER")
    if header_path:
        path = Path(header_path)
        if not path.is_file():
            raise CheckError(f"SIGNOFF_HEADER {path} is missing")
        header = path.read_text()
    else:
        header = kit.model_lines()
    return Setting(corner, vdd, temp, header)


def libraries(corner: str, folder: Path | None = None) -> list:
    folder = folder or ngspice.build_dir() / "lib"
    paths = sorted(Path(folder).glob(f"*__{corner}.lib"))
    if not paths:
        raise CheckError(f"no delivered Liberty for {corner} under {folder}")
    return paths


def cell_of(subckt: str) -> str:
    if subckt.startswith(kit.KIT_PREFIX):
        return subckt[len(kit.KIT_PREFIX):]
    match = re.fullmatch(r"rb_hd__(\w+)_ln\d+", subckt)
    if not match:
        raise CheckError(f"cell {subckt} follows no variant naming")
    return match.group(1)


def variant_netlist(subckt: str) -> str:
    path = ngspice.build_dir() / "netlists" / f"{subckt}.spice"
    if not path.is_file():
        raise CheckError(f"netlist {path} is missing")
    return path.read_text()


def parse_when(when: str, cell: netlists.Cell) -> dict:
    state = {}
    for term in when.split("&"):
        term = term.strip()
        pin = term.lstrip("!")
        if pin not in cell.inputs or pin in state:
            raise CheckError(f"when {when!r} of {cell.name} is not one state of its inputs")
        state[pin] = 0 if term.startswith("!") else 1
    if set(state) != set(cell.inputs):
        raise CheckError(f"when {when!r} of {cell.name} leaves inputs out")
    return state


def _number(value: float) -> str:
    return f"{value:.7g}"


# ---------------------------------------------------------------------------
# Leakage
# ---------------------------------------------------------------------------

def leakage_points(setting: Setting, path: Path, workers: int) -> list:
    top = libparse.read(path)
    power_unit = library_header(top).unit("leakage_power_unit")
    jobs, expected = [], []
    for group in top.children("cell"):
        cell = netlists.cell(cell_of(group.name))
        states = {}
        for leak in group.children("leakage_power"):
            if "when" not in leak.attributes:
                raise CheckError(f"{path}: {group.name} has a leakage_power group without when")
            state = parse_when(leak.attributes["when"], cell)
            states[characterise.when_string(state)] = leak.number("value") * power_unit
        wanted = {characterise.when_string(state) for state in cell.states()}
        if set(states) != wanted:
            raise CheckError(f"{path}: {group.name} has leakage states {sorted(states)}, not {sorted(wanted)}")
        jobs.append(leakage_job(setting, group.name, cell))
        expected.append((group.name, cell, states))

    points = []
    for (subckt, cell, states), result in zip(expected, ngspice.run_all(jobs, workers, label="leakage check")):
        direct = measure_direct_leakage(result.files["leakage.raw"], cell, setting.vdd)
        for when, value in states.items():
            points.append(Point(f"{path.name} {subckt} {when}", value, direct[when]))
    return points


def _ports_for(cell: netlists.Cell, tag: str) -> dict:
    return {port: f"{port.lower()}_{tag}" for port in ("VPWR", "VPB", "VGND", "VNB", *cell.inputs, cell.output)}


def leakage_job(setting: Setting, subckt: str, cell: netlists.Cell) -> ngspice.Job:
    order = netlists.ports(cell.name)
    lines, saves = [], []
    for k, state in enumerate(cell.states()):
        nodes = _ports_for(cell, str(k))
        levels = {"VPWR": setting.vdd, "VPB": setting.vdd, "VGND": 0.0, "VNB": 0.0}
        levels.update({pin: setting.vdd if value else 0.0 for pin, value in state.items()})
        for port, level in levels.items():
            lines.append(f"v{nodes[port]} {nodes[port]} 0 {_number(level)}")
            saves.append(f"i(v{nodes[port]})")
        lines.append(f"x{k} " + " ".join(nodes[port] for port in order) + f" {subckt}")
    values = {"title": f"leakage check {subckt} at {setting.corner}", "header": setting.header,
              "temp": _number(setting.temp), "netlist": variant_netlist(subckt).strip(),
              "instances": "\n".join(lines), "saves": " ".join(saves)}
    deck = ngspice.render_deck("check_leakage.sp", values)
    return ngspice.Job(f"check-leakage-{subckt}-{setting.corner}", deck, ["leakage.raw"])


def measure_direct_leakage(path: Path, cell: netlists.Cell, vdd: float) -> dict:
    """Power delivered by every source of each instance (W), by when string."""
    plot = raw.read(path)[0]
    power = {}
    for k, state in enumerate(cell.states()):
        nodes = _ports_for(cell, str(k))
        levels = {"VPWR": vdd, "VPB": vdd, "VGND": 0.0, "VNB": 0.0}
        levels.update({pin: vdd if value else 0.0 for pin, value in state.items()})
        power[characterise.when_string(state)] = -sum(
            level * float(np.real(plot[f"i(v{nodes[port]})"][0])) for port, level in levels.items())
    return power


# ---------------------------------------------------------------------------
# Pin capacitance
# ---------------------------------------------------------------------------

SETTLE_BAND = 0.01                   # output settled within 1% of VDD of its rail
FIRST_STOP_RAMPS = 4                 # first stop time, in input ramps after the edge starts
PINCAP_TRIES = 6                     # a run may double its stop time this often
# The pin current is a few tens of picoamperes, far below abstol, so the step
# limit rather than the error control sets the accuracy of the charge.
STEPS_PER_RAMP = 1000
# Check decks run this many maximum steps past the time at which they measure,
# because ngspice's last point can fall a rounding step short of the stop time.
RUN_PAST_STEPS = 2
SUPPLY_PORTS = ("VPWR", "VPB", "VGND", "VNB")
RESULT_LINE = re.compile(r"(\w+)\s*=\s*(\S+)")


@dataclass
class PinCase:
    pin: str
    edge: str
    side: dict
    out_high: bool


@dataclass
class CapPoint:
    transition: float                # s
    load: float                      # F


def subckt_ports(subckt: str, netlist: str) -> list:
    match = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s+(.*)$", netlist, re.M | re.I)
    if not match:
        raise CheckError(f"netlist of {subckt} has no .subckt line for it")
    return [word for word in match.group(1).split() if "=" not in word]


def pin_roles(group: libparse.Group) -> tuple:
    """Input pins and the one output pin with its function, as the Liberty states them."""
    inputs, outputs = [], []
    for pin in group.children("pin"):
        direction = pin.attributes.get("direction")
        if direction == "input":
            inputs.append(pin.name)
        elif direction == "output":
            outputs.append(pin)
        else:
            raise CheckError(f"{group.name}: pin {pin.name} has direction {direction!r}")
    if not inputs or len(outputs) != 1:
        raise CheckError(f"{group.name}: {len(inputs)} inputs and {len(outputs)} outputs, not one output and some inputs")
    function = outputs[0].attributes.get("function")
    if not function:
        raise CheckError(f"{group.name}: output {outputs[0].name} has no function")
    return inputs, outputs[0].name, function


def sensitising_cases(group: libparse.Group) -> list:
    """Every input pin, edge and side state that switches the output, from the pin function."""
    inputs, _, function = pin_roles(group)
    cases = []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        found = False
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            low = netlists.evaluate(function, {**side, pin: 0})
            high = netlists.evaluate(function, {**side, pin: 1})
            if low == high:
                continue
            found = True
            cases.append(PinCase(pin, "rise", side, high))
            cases.append(PinCase(pin, "fall", side, low))
        if not found:
            raise CheckError(f"{group.name}: no side state lets {pin} switch {function!r}")
    return cases


def table_index(table: libparse.Group, top: libparse.Group, key: str) -> list:
    """A table's own index_1 or index_2, else its template's."""
    if key in table.complex:
        return libparse.floats(table.complex[key][0][0])
    template = top.child("lu_table_template", table.name)
    if key not in template.complex:
        raise CheckError(f"table {table.kind} and its template {table.name} give no {key}")
    return libparse.floats(template.complex[key][0][0])


def cap_point(top: libparse.Group, group: libparse.Group, time_unit: float, cap_unit: float) -> CapPoint:
    """Third transition and third load of the base index, which every table of the cell contains.

    Tables that gained index points name templates of their own size, so the base
    is the smallest template whose points all stand in every table's index.
    """
    _, output, _ = pin_roles(group)
    tables = [table for timing in group.child("pin", output).children("timing") for table in timing.groups]
    if not tables:
        raise CheckError(f"{group.name}: output {output} has no timing table")
    for table in tables:
        named = top.child("lu_table_template", table.name)
        for key in ("index_1", "index_2"):
            if key not in named.complex:
                raise CheckError(f"template {named.name} lacks {key}")
            if len(table_index(table, top, key)) != len(libparse.floats(named.complex[key][0][0])):
                raise CheckError(f"{group.name}: {table.kind} has another {key} length than its template {named.name}")

    def within(values, index):
        return all(any(abs(value - entry) <= 1e-6 * abs(entry) for entry in index) for value in values)

    found = []
    for template in top.children("lu_table_template"):
        variables = (template.attributes.get("variable_1"), template.attributes.get("variable_2"))
        if variables != ("input_net_transition", "total_output_net_capacitance"):
            raise CheckError(f"template {template.name} indexes {variables}, not input transition and output load")
        try:
            transitions = libparse.floats(template.complex["index_1"][0][0])
            loads = libparse.floats(template.complex["index_2"][0][0])
            indexes = [(table_index(table, top, "index_1"), table_index(table, top, "index_2")) for table in tables]
        except (KeyError, IndexError) as error:
            raise CheckError(f"{group.name}: template {template.name} or a table lacks index_1 or index_2") from error
        if all(within(transitions, first) and within(loads, second) for first, second in indexes):
            found.append((len(transitions) * len(loads), template.name, transitions, loads))
    if not found:
        raise CheckError(f"{group.name}: no lu_table_template has its points in every table's index")
    _, name, transitions, loads = min(found)
    if len(transitions) < 3 or len(loads) < 3:
        raise CheckError(f"template {name} has fewer than three index points")
    return CapPoint(transitions[2] * time_unit, loads[2] * cap_unit)


def ramp_length(top: libparse.Group, transition: float, edge: str) -> float:
    """Full-swing duration of a straight input ramp with the given Liberty transition."""
    lower = top.number(f"slew_lower_threshold_pct_{edge}")
    upper = top.number(f"slew_upper_threshold_pct_{edge}")
    derate = top.number("slew_derate_from_library")
    if not 0 <= lower < upper <= 100 or derate <= 0:
        raise CheckError(f"library {top.name}: slew thresholds {lower}/{upper}% with derate {derate} are unusable")
    return transition * derate / ((upper - lower) / 100)


def pincap_job(setting: Setting, subckt: str, ports: list, output: str, cases: list, point: CapPoint,
               ramps: list, tstop: float) -> ngspice.Job:
    vdd = setting.vdd
    start = min(ramps)
    tmax = min(ramps) / STEPS_PER_RAMP
    band = SETTLE_BAND * vdd
    lines, saves, measures = [], [], []
    for k, (case, ramp) in enumerate(zip(cases, ramps)):
        nodes = {port: f"{port.lower()}_{k}" for port in ports}
        source = f"v{nodes[case.pin]}"
        out = f"v({nodes[output]})"
        levels = {"VPWR": vdd, "VPB": vdd, "VGND": 0.0, "VNB": 0.0}
        levels.update({pin: vdd if value else 0.0 for pin, value in case.side.items()})
        for port, level in levels.items():
            lines.append(f"v{nodes[port]} {nodes[port]} 0 {_number(level)}")
        v0, v1 = (0.0, vdd) if case.edge == "rise" else (vdd, 0.0)
        lines.append(f"{source} {nodes[case.pin]} 0 pwl(0 {_number(v0)} {_number(start)} {_number(v0)} "
                     f"{_number(start + ramp)} {_number(v1)})")
        lines.append(f"c{k} {nodes[output]} 0 {_number(point.load)}")
        lines.append(f"x{k} " + " ".join(nodes[port] for port in ports) + f" {subckt}")
        saves += [f"i({source})", out]

        rail = vdd if case.out_high else 0.0
        inner = rail - band if case.out_high else rail + band
        far = f"max {out}" if case.out_high else f"min {out}"
        # The window ends at the ramp's end or at settling, whichever is later.
        measures += [
            f"meas tran final{k} find {out} at={_number(tstop)}",
            f"if abs(final{k} - {_number(rail)}) <= {_number(band)}",
            f"  meas tran settle{k} when {out}={_number(inner)} cross=last",
            f"  meas tran far{k} {far} from=$&settle{k} to={_number(tstop)}",
            f"  if settle{k} > {_number(start + ramp)}",
            f"    meas tran charge{k} integ i({source}) from={_number(start)} to=$&settle{k}",
            "  else",
            f"    meas tran charge{k} integ i({source}) from={_number(start)} to={_number(start + ramp)}",
            "  end",
            f"  print settle{k} far{k} charge{k} >> pincap.txt",
            "end",
            f"print final{k} >> pincap.txt",
        ]
    values = {"title": f"pin capacitance check {subckt} at {setting.corner}", "header": setting.header,
              "temp": _number(setting.temp), "netlist": variant_netlist(subckt).strip(),
              "instances": "\n".join(lines), "saves": " ".join(saves), "measures": "\n".join(measures),
              "tend": _number(tstop + RUN_PAST_STEPS * tmax), "tmax": _number(tmax)}
    deck = ngspice.render_deck("check_pincap.sp", values)
    return ngspice.Job(f"check-pincap-{subckt}-{setting.corner}", deck, ["pincap.txt"])


def read_results(path: Path) -> dict:
    """Every "name = number" line that the deck printed; anything else is an error."""
    if not Path(path).is_file():
        raise CheckError(f"measurement file {path} is missing")
    results = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = RESULT_LINE.fullmatch(line.strip())
        if not match:
            raise CheckError(f"{path}:{number}: cannot read {line.strip()!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError as error:
            raise CheckError(f"{path}:{number}: {name} = {text!r} is no number") from error
        if not np.isfinite(value):
            raise CheckError(f"{path}:{number}: {name} = {text} is not finite")
        if name in results:
            raise CheckError(f"{path}:{number}: {name} is given twice")
        results[name] = value
    return results


def pin_capacitances(results: dict, cases: list, vdd: float, where: str):
    """Charge over swing (F) of each case, or None when an output has not settled by the stop time."""
    band = SETTLE_BAND * vdd

    def value(name):
        if name not in results:
            raise CheckError(f"{where}: measure {name} is missing")
        return results[name]

    capacitances = []
    for k, case in enumerate(cases):
        rail = vdd if case.out_high else 0.0
        if abs(value(f"final{k}") - rail) > band:
            return None
        settle, far, charge = (value(f"{name}{k}") for name in ("settle", "far", "charge"))
        if abs(far - rail) > band:
            raise CheckError(f"{where}: case {k} output reaches {far:.6g} V after settling at {settle:.6g} s, "
                             f"outside 1% of {rail:g} V")
        capacitances.append(-charge / vdd * (1 if case.edge == "rise" else -1))
    return capacitances


def corner_library(setting: Setting, path: Path) -> libparse.Group:
    """A delivered library, which must be written for the corner's supply."""
    top = libparse.read(path)
    voltage = top.number("nom_voltage")
    if abs(voltage - setting.vdd) > 1e-6 * setting.vdd:
        raise CheckError(f"{path}: nom_voltage {voltage:g} V is not the corner's {setting.vdd:g} V")
    return top


def pincap_points(setting: Setting, path: Path, workers: int) -> list:
    top = corner_library(setting, path)
    header = library_header(top)
    time_unit, cap_unit = header.unit("time_unit"), header.capacitance_unit()

    work = []
    for group in top.children("cell"):
        netlist = variant_netlist(group.name)
        ports = subckt_ports(group.name, netlist)
        inputs, output, _ = pin_roles(group)
        if sorted(ports) != sorted([*SUPPLY_PORTS, *inputs, output]):
            raise CheckError(f"{group.name}: netlist ports {ports} are not the Liberty pins and supplies")
        cases = sensitising_cases(group)
        point = cap_point(top, group, time_unit, cap_unit)
        ramps = [ramp_length(top, point.transition, case.edge) for case in cases]
        written = {(pin, edge): group.child("pin", pin).number(f"{edge}_capacitance") * cap_unit
                   for pin in inputs for edge in ("rise", "fall")}
        work.append((group, ports, output, cases, point, ramps, written))
    if not work:
        raise CheckError(f"{path}: holds no cell")

    points = []
    pending = work
    for attempt in range(PINCAP_TRIES + 1):
        jobs = []
        for group, ports, output, cases, point, ramps, _ in pending:
            tstop = min(ramps) + max(ramps) * FIRST_STOP_RAMPS * 2 ** attempt
            jobs.append(pincap_job(setting, group.name, ports, output, cases, point, ramps, tstop))
        unsettled = []
        for item, result in zip(pending, ngspice.run_all(jobs, workers, label="pin capacitance check")):
            group, _, _, cases, _, _, written = item
            charges = pin_capacitances(read_results(result.files["pincap.txt"]), cases, setting.vdd, result.job.name)
            if charges is None:
                unsettled.append(item)
                continue
            for (pin, edge), value in written.items():
                direct = max(charge for charge, case in zip(charges, cases) if case.pin == pin and case.edge == edge)
                points.append(Point(f"{path.name} {group.name} {pin} {edge}", value, direct))
        if not unsettled:
            return points
        pending = unsettled
    names = ", ".join(item[0].name for item in pending)
    raise CheckError(f"{path}: outputs of {names} did not settle within {PINCAP_TRIES} doublings of the stop time")


def library_header(top: libparse.Group) -> kit.LibertyHeader:
    entries = top.complex.get("capacitive_load_unit")
    if not entries or len(entries[0]) != 2:
        raise CheckError(f"library {top.name} has no capacitive_load_unit")
    amount, name = entries[0]
    missing = [key for key in kit.HEADER_KEYS if key not in top.attributes]
    if missing:
        raise CheckError(f"library {top.name} lacks {', '.join(missing)}")
    return kit.LibertyHeader(dict(top.attributes), (float(amount), name))


# ---------------------------------------------------------------------------
# Bench command
# ---------------------------------------------------------------------------

ROWS = {"pincap": "pincap_worst", "leakage": "leakage_worst"}


def main(args) -> int:
    try:
        setting = setting_from_environment(args.corner)
        workers = args.jobs or 1
        limit = spec_limit(ROWS[args.what])
        measure_points = pincap_points if args.what == "pincap" else leakage_points
        points = []
        for path in libraries(setting.corner):
            points += measure_points(setting, path, workers)
        heaviest = worst(points)
    except (CheckError, libparse.LibertyParseError, netlists.CellError, kit.KitError, ngspice.NgspiceError,
            ngspice.DeckError, raw.RawError, KeyError) as error:
        print(f"rockbottom check {args.what}: {error}", file=sys.stderr)
        return 1

    for point in sorted(points, key=lambda item: -item.error_pct):
        print(f"* {point.where}: Liberty {point.liberty:.6g}, direct {point.direct:.6g}, {point.error_pct:.3f}%")
    for point in over(points, limit):
        print(f"* over {limit:g}%: {point.where}")
    print(f"* worst at {heaviest.where}")
    print(f"points = {len(points)}")
    print(f"worst_pct = {heaviest.error_pct:.4f}")
    return 0
