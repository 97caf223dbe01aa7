# ---------------------------------------------------------------------------
# checks.py  pin capacitance and state leakage against direct runs
# ---------------------------------------------------------------------------

import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cells, kit, libparse, liberty, measure, ngspice, raw
from .measure import FALL, RISE

ROOT = ngspice.ROOT
SPEC_FILE = ROOT / "signoff" / "subvt.common.toml"
STOP_TRIES = 3


class CheckError(Exception):
    pass


# ---------------------------------------------------------------------------
# Limits and comparison
# ---------------------------------------------------------------------------

def spec_limit(row: str, path: Path = SPEC_FILE) -> float:
    """The max of a [[spec]] row, so the limit is written once."""
    if not Path(path).is_file():
        raise CheckError(f"{path} is missing")
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    for spec in config.get("spec", []):
        if spec.get("name") == row:
            if "max" not in spec:
                raise CheckError(f"{path}: spec row {row} has no max")
            return float(spec["max"])
    raise CheckError(f"{path}: no spec row {row}")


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
    match = re.fullmatch(r"tt_(\d{3})C_(\d)v(\d\d)", corner)
    if not match:
        raise CheckError(f"corner {corner!r} is not tt_TTTC_VvVV")
    vdd = float(os.environ.get("SIGNOFF_VDD", f"{match.group(2)}.{match.group(3)}"))
    temp = float(os.environ.get("SIGNOFF_TEMP", match.group(1)))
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


def parse_when(when: str, cell: cells.Cell) -> dict:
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
        cell = cells.cell(cell_of(group.name))
        states = {}
        for leak in group.children("leakage_power"):
            if "when" not in leak.attributes:
                raise CheckError(f"{path}: {group.name} has a leakage_power group without when")
            state = parse_when(leak.attributes["when"], cell)
            states[liberty.when_string(state)] = leak.number("value") * power_unit
        wanted = {liberty.when_string(state) for state in cell.states()}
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


def _ports_for(cell: cells.Cell, tag: str) -> dict:
    return {port: f"{port.lower()}_{tag}" for port in ("VPWR", "VPB", "VGND", "VNB", *cell.inputs, cell.output)}


def leakage_job(setting: Setting, subckt: str, cell: cells.Cell) -> ngspice.Job:
    order = cells.ports(cell.name)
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


def measure_direct_leakage(path: Path, cell: cells.Cell, vdd: float) -> dict:
    """Power delivered by every source of each instance (W), by when string."""
    plot = raw.read(path)[0]
    power = {}
    for k, state in enumerate(cell.states()):
        nodes = _ports_for(cell, str(k))
        levels = {"VPWR": vdd, "VPB": vdd, "VGND": 0.0, "VNB": 0.0}
        levels.update({pin: vdd if value else 0.0 for pin, value in state.items()})
        power[liberty.when_string(state)] = -sum(
            level * float(np.real(plot[f"i(v{nodes[port]})"][0])) for port, level in levels.items())
    return power


# ---------------------------------------------------------------------------
# Pin capacitance
# ---------------------------------------------------------------------------

@dataclass
class PinCase:
    pin: str
    edge: str
    side: dict
    slew: float
    load: float
    stop_hint: float


def pincap_cases(group: libparse.Group, cell: cells.Cell, time_unit: float, cap_unit: float) -> list:
    """One case per input pin, input edge and sensitising side state, at the capacitance point."""
    output = group.child("pin", cell.output)
    cases = []
    for timing in output.children("timing"):
        pin = timing.attributes.get("related_pin")
        tables = {table.kind: table for table in timing.groups}
        for arc in (item for item in liberty.arcs(cell) if item.pin == pin):
            out_edge = "rise" if arc.out_direction == RISE else "fall"
            delay_table = tables.get(f"cell_{out_edge}")
            slew_table = tables.get(f"{out_edge}_transition")
            if delay_table is None or slew_table is None:
                raise CheckError(f"{group.name}: arc {pin} has no cell_{out_edge} or {out_edge}_transition")
            slews = libparse.floats(delay_table.complex["index_1"][0][0])
            loads = libparse.floats(delay_table.complex["index_2"][0][0])
            row, column = liberty.CAP_POINT
            delay = libparse.floats(delay_table.complex["values"][0][row])[column] * time_unit
            transition = libparse.floats(slew_table.complex["values"][0][row])[column] * time_unit
            cases.append(PinCase(pin, "rise" if arc.in_direction == RISE else "fall", dict(arc.side),
                                 slews[row] * time_unit, loads[column] * cap_unit, abs(delay) + 4 * transition))
    pins = {case.pin for case in cases}
    if pins != set(cell.inputs):
        raise CheckError(f"{group.name}: timing arcs cover pins {sorted(pins)}, not {sorted(cell.inputs)}")
    return cases


def pincap_job(setting: Setting, subckt: str, cell: cells.Cell, cases: list, limits: dict, factor: float) -> ngspice.Job:
    order = cells.ports(cell.name)
    ramps = [measure.ramp_duration(case.slew, setting.vdd, limits, case.edge) for case in cases]
    start = min(ramps)
    tstop = start + max(ramp + case.stop_hint for ramp, case in zip(ramps, cases)) * factor
    tmax = min(min(ramps), min(case.stop_hint for case in cases)) / 50
    lines, saves = [], []
    for k, (case, ramp) in enumerate(zip(cases, ramps)):
        nodes = _ports_for(cell, str(k))
        lines += [f"v{nodes['VPWR']} {nodes['VPWR']} 0 {_number(setting.vdd)}",
                  f"v{nodes['VPB']} {nodes['VPB']} 0 {_number(setting.vdd)}",
                  f"v{nodes['VGND']} {nodes['VGND']} 0 0", f"v{nodes['VNB']} {nodes['VNB']} 0 0"]
        v0, v1 = (0.0, setting.vdd) if case.edge == "rise" else (setting.vdd, 0.0)
        lines.append(f"v{nodes[case.pin]} {nodes[case.pin]} 0 pwl(0 {_number(v0)} {_number(start)} {_number(v0)} "
                     f"{_number(start + ramp)} {_number(v1)})")
        for pin, value in case.side.items():
            lines.append(f"v{nodes[pin]} {nodes[pin]} 0 {_number(setting.vdd if value else 0.0)}")
        lines.append(f"c{k} {nodes[cell.output]} 0 {_number(case.load)}")
        lines.append(f"x{k} " + " ".join(nodes[port] for port in order) + f" {subckt}")
        saves += [f"i(v{nodes[case.pin]})", f"v({nodes[cell.output]})"]
    values = {"title": f"pin capacitance check {subckt} at {setting.corner}", "header": setting.header,
              "temp": _number(setting.temp), "netlist": variant_netlist(subckt).strip(),
              "instances": "\n".join(lines), "saves": " ".join(saves),
              "tstop": _number(tstop), "tmax": _number(tmax)}
    deck = ngspice.render_deck("check_pincap.sp", values)
    job = ngspice.Job(f"check-pincap-{subckt}-{setting.corner}", deck, ["pincap.raw"])
    job.tag = {"start": start, "ramps": ramps}
    return job


def measure_pin_charge(path: Path, cell: cells.Cell, cases: list, vdd: float, start: float, ramps: list):
    """Charge over swing (F) of each case, or None when an output has not settled."""
    plot = raw.read(path)[0]
    time = plot.scale
    values = []
    for k, case in enumerate(cases):
        nodes = _ports_for(cell, str(k))
        state = {**case.side, case.pin: 1 if case.edge == "rise" else 0}
        rail = vdd if cell.evaluate(state) else 0.0
        v_out = plot[f"v({nodes[cell.output]})"]
        if not measure.settled(v_out, rail, vdd):
            return None
        delivered = liberty.charge_over_edge(time, plot[f"i(v{nodes[case.pin]})"], v_out, rail, vdd, start,
                                             start + ramps[k], f"{cell.name} case {k}")
        values.append(delivered / vdd * (1 if case.edge == "rise" else -1))
    return values


def pincap_points(setting: Setting, path: Path, workers: int) -> list:
    top = libparse.read(path)
    header = library_header(top)
    limits = liberty.thresholds(header)
    time_unit, cap_unit = header.unit("time_unit"), header.capacitance_unit()

    work = []
    for group in top.children("cell"):
        cell = cells.cell(cell_of(group.name))
        work.append((group, cell, pincap_cases(group, cell, time_unit, cap_unit)))

    points = []
    factor = 1.0
    pending = work
    for _ in range(STOP_TRIES + 1):
        jobs = [pincap_job(setting, group.name, cell, cases, limits, factor) for group, cell, cases in pending]
        unsettled = []
        for (group, cell, cases), result in zip(pending, ngspice.run_all(jobs, workers, label="pin capacitance check")):
            charges = measure_pin_charge(result.files["pincap.raw"], cell, cases, setting.vdd, result.job.tag["start"],
                                         result.job.tag["ramps"])
            if charges is None:
                unsettled.append((group, cell, cases))
                continue
            for pin in cell.inputs:
                pin_group = group.child("pin", pin)
                for edge in ("rise", "fall"):
                    direct = max(charge for charge, case in zip(charges, cases) if case.pin == pin and case.edge == edge)
                    points.append(Point(f"{path.name} {group.name} {pin} {edge}",
                                        pin_group.number(f"{edge}_capacitance") * cap_unit, direct))
        if not unsettled:
            return points
        pending = unsettled
        factor *= 2
    raise CheckError(f"{path}: outputs of {', '.join(group.name for group, _, _ in pending)} did not settle")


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
    except (CheckError, libparse.LibertyParseError, cells.CellError, kit.KitError, ngspice.NgspiceError,
            ngspice.DeckError, raw.RawError, measure.MeasureError, KeyError) as error:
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
