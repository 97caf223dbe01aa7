# ---------------------------------------------------------------------------
# characterise.py  cell characterisation and Liberty writer
# ---------------------------------------------------------------------------

import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import config, kit, measure, ngspice, raw
from ..cells import netlists
from ..measure import FALL, RISE
from . import refine


class LibertyError(Exception):
    pass


# ---------------------------------------------------------------------------
# Grid and run limits
# ---------------------------------------------------------------------------

TABLE_SIZE = 7
LOAD_INDEX_F = tuple(0.5e-15 * (160 / 0.5) ** (k / 6) for k in range(TABLE_SIZE))
SLEW_LOW = 0.25                      # transition index bottom, in inv_1-on-inv_1 slews
TOP_GUESS = 40.0                     # first input transition of the drive run, in the same slews
TOP_MARGIN = 1.10                    # index top over the largest output transition at the load top
TOP_TOLERANCE = 0.01                 # drive runs end when the top moves by less than this share
TOP_TRIES = 6
CAP_POINT = (2, 2)                   # table point whose input charge gives pin capacitance
CALIBRATION_STAGES = 5
CALIBRATION_TSTOP = 1e-9             # first try; grows by CALIBRATION_GROWTH
CALIBRATION_GROWTH = 8
CALIBRATION_TRIES = 8
STEPS_PER_DELAY = 50                 # base step is a fiftieth of the stage delay
STEP_MARGIN = 1.2                    # expected edge over the edge that a step is chosen for
STOP_TRIES = 4                       # a table run may double its stop time this often
MAX_COPIES = 340                     # copies in one table transient: four arcs' base grids and centres
SESSION_STEPS = 250_000              # copy-steps worth one session's model load (see datasheet 3.3)
CROWDING = 130                       # copies in a transient at which a copy-step costs twice as much
STOP_MARGIN = 1.25                   # later stop estimates of an arc stay this far past a settling seen
RERUN_TRIES = 6                      # a lone re-run may halve its step or double its stop this often
CUT_WORKERS = 2                      # workers the cut is balanced for, whatever --jobs is
FO1_LOAD_F = 4e-15                   # rough inv_1 fan-out-of-one node, for the first stop time


# ---------------------------------------------------------------------------
# Corners and libraries
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    vdd: float
    temp: float = 25.0
    process: str = "tt"

    @property
    def name(self) -> str:
        return f"{self.process}_{config.temperature_name(self.temp)}_{config.supply_name(self.vdd)}"


@dataclass(frozen=True)
class Variant:
    cell: str
    lnmos: float
    subckt: str


@dataclass
class LibrarySpec:
    name: str
    corner: Corner
    variants: list
    reference_lnmos: float = 0.15
    signoff: str = ""

    @property
    def file_name(self) -> str:
        return f"{self.name}.lib"


def library_specs(run: config.RunConfig) -> list:
    """Libraries named by a checked run configuration."""
    specs = []
    for vdd in run.supplies:
        for lnmos in run.lengths:
            corner = Corner(vdd, run.temperature)
            variants = [Variant(name, lnmos, netlists.variant_name(name, lnmos)) for name in run.cells]
            specs.append(LibrarySpec(f"rb_hd_ln{config.nanometres(lnmos)}__{corner.name}", corner, variants,
                                     signoff=run.signoff))

    reference = run.reference
    if reference:
        corner = Corner(reference.vdd, run.temperature)
        if corner.name != reference.corner:
            raise LibertyError(f"reference corner {reference.corner} does not match {corner.name}")
        variants = [Variant(name, reference.length, netlists.variant_name(name, reference.length, kit_named=True))
                    for name in run.cells]
        specs.append(LibrarySpec(f"rb_hd_ref__{corner.name}", corner, variants, signoff=reference.signoff))

    names = [spec.file_name for spec in specs]
    if len(set(names)) != len(names):
        raise LibertyError(f"{run.source}: two libraries would share one file name: {sorted(names)}")
    return specs


# ---------------------------------------------------------------------------
# Header
# ---------------------------------------------------------------------------

def thresholds(header: kit.LibertyHeader) -> dict:
    pct = header.number
    return {
        "input": {edge: pct(f"input_threshold_pct_{edge}") / 100 for edge in ("rise", "fall")},
        "output": {edge: pct(f"output_threshold_pct_{edge}") / 100 for edge in ("rise", "fall")},
        "slew_lower": {edge: pct(f"slew_lower_threshold_pct_{edge}") / 100 for edge in ("rise", "fall")},
        "slew_upper": {edge: pct(f"slew_upper_threshold_pct_{edge}") / 100 for edge in ("rise", "fall")},
        "derate": pct("slew_derate_from_library"),
    }


# ---------------------------------------------------------------------------
# Deck helpers
# ---------------------------------------------------------------------------

def _number(value: float) -> str:
    return f"{value:.7g}"


def _deck_values(corner: Corner, netlist: str, title: str) -> dict:
    return {"title": title, "models": kit.model_lines(), "temp": _number(corner.temp),
            "vdd": _number(corner.vdd), "netlist": netlist.strip()}


def _instance(name: str, subckt: str, port_nodes: dict, order: list) -> str:
    return f"x{name} " + " ".join(port_nodes[port] for port in order) + f" {subckt}"


def _supply_nodes(cell: netlists.Cell, supply: str) -> dict:
    return {"VGND": "0", "VNB": "0", "VPB": supply, "VPWR": supply}


# ---------------------------------------------------------------------------
# Calibration: inv_1 driving inv_1
# ---------------------------------------------------------------------------

@dataclass
class Calibration:
    slew: float
    delay: float
    slews: dict
    delays: dict


def calibration_job(corner: Corner, lnmos: float) -> ngspice.Job:
    """One session, one transient per stop time, each written to its own raw file."""
    subckt = netlists.variant_name("inv_1", lnmos)
    order = netlists.ports("inv_1")
    lines, saves = [], []
    for tag in ("r", "f"):
        for stage in range(CALIBRATION_STAGES):
            nodes = {**_supply_nodes(netlists.cell("inv_1"), "vpwr"), "A": f"n{stage}{tag}", "Y": f"n{stage + 1}{tag}"}
            lines.append(_instance(f"{tag}{stage}", subckt, nodes, order))
        saves += [f"v(n{stage}{tag})" for stage in range(CALIBRATION_STAGES + 1)]
    runs, outputs = [], []
    for attempt in range(CALIBRATION_TRIES):
        tstop = CALIBRATION_TSTOP * CALIBRATION_GROWTH ** attempt
        # the input edge scales with each stop time, so every run sees the same shape
        runs += [f"alter @vrise[pwl] = [ 0 0 {_number(tstop / 100)} 0 {_number(tstop / 100 * 1.5)} {_number(corner.vdd)} ]",
                 f"alter @vfall[pwl] = [ 0 {_number(corner.vdd)} {_number(tstop / 100)} {_number(corner.vdd)} "
                 f"{_number(tstop / 100 * 1.5)} 0 ]",
                 f"tran {_number(tstop / 4000)} {_number(tstop)} 0 {_number(tstop / 4000)}",
                 f"write calib{attempt}.raw {' '.join(saves)}",
                 "destroy all"]
        outputs.append(f"calib{attempt}.raw")
    values = _deck_values(corner, netlists.netlist("inv_1", lnmos, subckt), f"calibration {corner.name} ln{lnmos}")
    values.update(chain="\n".join(lines), saves=" ".join(saves), runs="\n".join(runs),
                  start=_number(CALIBRATION_TSTOP / 100), ramp_end=_number(CALIBRATION_TSTOP / 100 * 1.5))
    deck = ngspice.render_deck("liberty_calib.sp", values)
    return ngspice.Job(f"calib-{corner.name}-ln{round(lnmos * 1000)}", deck, outputs)


def calibrate(corner: Corner, lnmos: float, limits: dict, result: ngspice.Result | None = None) -> Calibration:
    """Slew and delay of the middle stage of an inv_1 chain, from the first settled run of its session."""
    result = result or ngspice.run(calibration_job(corner, lnmos))
    middle = CALIBRATION_STAGES // 2
    for attempt in range(CALIBRATION_TRIES):
        plot = raw.read(result.files[f"calib{attempt}.raw"])[0]
        time = plot.scale
        nodes_settled = True
        for tag in ("r", "f"):
            for stage in range(CALIBRATION_STAGES + 1):
                high = (stage % 2 == 0) == (tag == "r")
                rail = corner.vdd if high else 0.0
                nodes_settled &= measure.settled(plot[f"v(n{stage}{tag})"], rail, corner.vdd)
        if not nodes_settled:
            continue
        slews, delays = {}, {}
        for tag in ("r", "f"):
            v_in = plot[f"v(n{middle}{tag})"]
            v_out = plot[f"v(n{middle + 1}{tag})"]
            in_direction = RISE if (middle % 2 == 0) == (tag == "r") else FALL
            delay, slew = measure.edge(time, v_in, v_out, corner.vdd, in_direction, -in_direction,
                                       limits, name=f"calibration {corner.name}")
            edge = "rise" if -in_direction == RISE else "fall"
            slews[edge], delays[edge] = slew, delay
        return Calibration(math.sqrt(slews["rise"] * slews["fall"]), min(delays.values()), slews, delays)
    raise LibertyError(f"calibration chain at {corner.name}, Ln {lnmos} um did not settle in "
                       f"{CALIBRATION_TRIES} runs up to {CALIBRATION_TSTOP * CALIBRATION_GROWTH ** (CALIBRATION_TRIES - 1):.3g} s")


def transition_index(calibration: Calibration, top: float) -> list:
    """Geometric index from SLEW_LOW inv_1 slews up to top."""
    low = calibration.slew * SLEW_LOW
    if not (math.isfinite(top) and top > low):
        raise LibertyError(f"transition index top {top:.6g} s is not above its bottom {low:.6g} s")
    return [low * (top / low) ** (k / (TABLE_SIZE - 1)) for k in range(TABLE_SIZE)]


# ---------------------------------------------------------------------------
# Arcs and side states
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Arc:
    pin: str
    in_direction: int
    side: tuple                   # ((pin, value), ...)
    out_direction: int

    @property
    def label(self) -> str:
        side = "".join(f"{pin}{value}" for pin, value in self.side) or "none"
        return f"{self.pin}{'r' if self.in_direction == RISE else 'f'}-{side}"


def arcs(cell: netlists.Cell) -> list:
    """Every (pin, input edge, side state) that makes the output switch."""
    found = []
    for pin in cell.inputs:
        others = [name for name in cell.inputs if name != pin]
        for side_state in netlists.Cell(cell.name, tuple(others), cell.output, "0").states() if others else [{}]:
            low = cell.evaluate({**side_state, pin: 0})
            high = cell.evaluate({**side_state, pin: 1})
            if low == high:
                continue
            side = tuple(sorted(side_state.items()))
            for direction in (RISE, FALL):
                out_high_after = high if direction == RISE else low
                found.append(Arc(pin, direction, side, RISE if out_high_after else FALL))
    return found


def timing_sense(cell: netlists.Cell, pin: str) -> str:
    senses = {arc.in_direction == arc.out_direction for arc in arcs(cell) if arc.pin == pin}
    if senses == {True}:
        return "positive_unate"
    if senses == {False}:
        return "negative_unate"
    return "non_unate"


# ---------------------------------------------------------------------------
# Table transients
# ---------------------------------------------------------------------------

def points_job(spec: LibrarySpec, variant: Variant, arc: Arc, points: list, tstop: float, tmax: float,
               start: float, limits: dict, tag: str = "grid", charge_point: int | None = None) -> ngspice.Job:
    """One transient of one arc, one copy of the cell per (transition, load) point."""
    return copies_job(spec, [(variant, arc, point) for point in points], tstop, tmax, start, limits,
                      f"{arc.label}-{tag}", () if charge_point is None else (charge_point,))


def copies_job(spec: LibrarySpec, copies: list, tstop: float, tmax: float, start: float, limits: dict, tag: str,
               charges=(), tstep: float | None = None) -> ngspice.Job:
    """One transient holding one copy of a cell per (variant, arc, (transition, load)).

    Only the outputs are saved, and the input currents of the copies listed in
    charges, because the raw files of a refined table otherwise fill the cache
    that every signoff fault copy carries. The print step tstep, the maximum
    step unless given, sets ngspice's first step.
    """
    if not copies:
        raise LibertyError(f"{spec.name} {tag}: a transient needs at least one copy")
    variants = list(dict.fromkeys(variant for variant, _, _ in copies))
    name = "+".join(variant.subckt for variant in variants)
    outside = [k for k in charges if not 0 <= k < len(copies)]
    if outside:
        raise LibertyError(f"{name} {tag}: charge copies {outside} lie outside {len(copies)} copies")
    if not (tstop > start and tmax > 0):
        raise LibertyError(f"{name} {tag}: stop time {tstop:.4g} s and step {tmax:.4g} s do not make a run past "
                           f"the input edge at {start:.4g} s")
    vdd = spec.corner.vdd
    lines, saves, corners = [], [], [start]
    for k, (variant, arc, (slew, load)) in enumerate(copies):
        cell = netlists.cell(variant.cell)
        edge_name = "rise" if arc.in_direction == RISE else "fall"
        v_from, v_to = (0.0, vdd) if arc.in_direction == RISE else (vdd, 0.0)
        ramp = measure.ramp_duration(slew, vdd, limits, edge_name)
        corners.append(start + ramp)
        supply = f"vpwr{k}"
        nodes = {**_supply_nodes(cell, supply), arc.pin: f"in{k}", cell.output: f"out{k}"}
        for pin, value in arc.side:
            nodes[pin] = supply if value else "0"
        lines += [
            f"v{supply} {supply} 0 {_number(vdd)}",
            f"vin{k} in{k} 0 pwl(0 {_number(v_from)} {_number(start)} {_number(v_from)} "
            f"{_number(start + ramp)} {_number(v_to)})",
            _instance(str(k), variant.subckt, nodes, netlists.ports(variant.cell)),
            f"cl{k} out{k} 0 {_number(load)}",
        ]
        saves += [f"v(out{k})"] + ([f"i(vin{k})"] if k in charges else [])
    labels = ", ".join(dict.fromkeys(f"{variant.cell} {arc.label}" for variant, arc, _ in copies))
    text = "\n\n".join(netlists.netlist(variant.cell, variant.lnmos, variant.subckt).strip() for variant in variants)
    values = _deck_values(spec.corner, text, f"{labels} at {spec.corner.name}, {len(copies)} copies")
    values.update(copies="\n".join(lines), saves=ngspice.save_lines(saves),
                  tstop=_number(final_time(tstop, tmax, max(corner for corner in corners if corner < tstop))),
                  tmax=_number(tmax), tstep=_number(max(tmax, tstep or tmax)))
    deck = ngspice.render_deck("liberty_table.sp", values)
    return ngspice.Job(f"table-{name}-{spec.corner.name}-{tag}", deck, ["table.raw"])


def final_time(tstop: float, tmax: float, corner: float) -> float:
    """Stop time moved up to a quarter step past a whole number of maximum steps from the last input corner.

    Once past its last breakpoint ngspice steps at tmax from half a step off
    that lattice, so a stop time that falls just past a time point leaves a
    last step of a femtosecond or less, which did not converge at 1 fA.
    """
    return corner + (math.ceil((tstop - corner) / tmax) + 0.25) * tmax


@dataclass
class Measured:
    delay: list
    transition: list
    pin_charge: float | None
    edge_points: list = field(default_factory=list)     # time points between the slew crossings
    settled_at: list = field(default_factory=list)      # s, output within 1% of its rail from here


@dataclass
class CopyResult:
    delay: float
    transition: float
    edge_points: int                 # time points between the slew crossings
    settled_at: float                # s, output within 1% of its rail from here
    pin_charge: float | None = None


def measure_copy(time, v_out, spec: LibrarySpec, arc: Arc, slew: float, limits: dict, start: float, name: str):
    """(delay, transition, edge points, settling time) of one copy, or None when its output has not settled."""
    vdd = spec.corner.vdd
    rail = vdd if arc.out_direction == RISE else 0.0
    if not measure.settled(v_out, rail, vdd):
        return None
    edge_name = "rise" if arc.in_direction == RISE else "fall"
    v_from, v_to = (0.0, vdd) if arc.in_direction == RISE else (vdd, 0.0)
    ramp = measure.ramp_duration(slew, vdd, limits, edge_name)
    v_in = np.interp(time, [0.0, start, start + ramp], [v_from, v_from, v_to])
    delay, transition = measure.edge(time, v_in, v_out, vdd, arc.in_direction, arc.out_direction, limits, name=name)
    points = measure.edge_points(time, v_out, vdd, arc.out_direction, limits, name=name)
    return delay, transition, points, measure.settle_time(time, v_out, rail, vdd, name=name)


def measure_points(path: Path, spec: LibrarySpec, arc: Arc, points: list, limits: dict, start: float, name: str,
                   charge_point: int | None = None):
    """Delay, transition and edge points of every copy of one arc, and one copy's input charge; None when unsettled."""
    charges = () if charge_point is None else (charge_point,)
    found = measure_copies(raw.read(path)[0], spec, [(arc, point) for point in points], limits, start, name, charges)
    if any(item is None for item in found):
        return None
    return Measured([item.delay for item in found], [item.transition for item in found],
                    found[charge_point].pin_charge if charge_point is not None else None,
                    [item.edge_points for item in found], [item.settled_at for item in found])


def measure_copies(plot, spec: LibrarySpec, copies: list, limits: dict, start: float, name: str,
                   charges=()) -> list:
    """CopyResult of every (arc, point) copy of a plot, None for a copy that has not settled.

    Each copy is measured with its own input edge and output sense, and each
    copy listed in charges with its own input current.
    """
    outside = [k for k in charges if not 0 <= k < len(copies)]
    if outside:
        raise LibertyError(f"{name}: charge copies {outside} lie outside {len(copies)} copies")
    time = plot.scale
    found = []
    for k, (arc, (slew, load)) in enumerate(copies):
        copy_name = f"{name} {arc.label} point {slew:.4g} s, {load:.4g} F"
        values = measure_copy(time, plot[f"v(out{k})"], spec, arc, slew, limits, start, copy_name)
        if values is None:
            found.append(None)
            continue
        result = CopyResult(*values)
        if k in charges:
            result.pin_charge = pin_charge(time, plot[f"i(vin{k})"], plot[f"v(out{k})"], spec, arc, slew, limits,
                                           start, copy_name)
        found.append(result)
    return found


def pin_charge(time, current, v_out, spec: LibrarySpec, arc: Arc, slew: float, limits: dict, start: float,
               name: str) -> float:
    """Charge into the input over its edge, positive for either input edge."""
    vdd = spec.corner.vdd
    rail = vdd if arc.out_direction == RISE else 0.0
    edge_name = "rise" if arc.in_direction == RISE else "fall"
    ramp_end = start + measure.ramp_duration(slew, vdd, limits, edge_name)
    charge = charge_over_edge(time, current, v_out, rail, vdd, start, ramp_end, name)
    return charge * arc.in_direction


def charge_over_edge(time, current, v_out, rail, vdd, start, ramp_end, name):
    """Charge delivered into a pin from its edge until the ramp ends and the output settles within 1%.

    The window closes at settling rather than at the end of the run, because a
    stacked inner node keeps drawing a trickle of charge for milliseconds at
    sub-threshold supplies.
    """
    stop = max(ramp_end, measure.settle_time(time, v_out, rail, vdd, name=f"{name} output"))
    return -measure.charge(time, current, start=start, stop=stop, name=f"{name} input current")


# ---------------------------------------------------------------------------
# Leakage
# ---------------------------------------------------------------------------

def when_string(state: dict) -> str:
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())


def leakage_job(corner: Corner, variant: Variant, title_prefix: str = "leakage") -> ngspice.Job:
    cell = netlists.cell(variant.cell)
    order = netlists.ports(variant.cell)
    lines, saves = [], []
    for k, state in enumerate(cell.states()):
        supply = f"vpwr{k}"
        nodes = {**_supply_nodes(cell, supply), cell.output: f"out{k}"}
        for pin, value in state.items():
            nodes[pin] = supply if value else "0"
        lines += [f"v{supply} {supply} 0 {_number(corner.vdd)}", _instance(str(k), variant.subckt, nodes, order)]
        saves.append(f"i(v{supply})")
    values = _deck_values(corner, netlists.netlist(variant.cell, variant.lnmos, variant.subckt),
                          f"{title_prefix} {variant.subckt} at {corner.name}")
    values.update(copies="\n".join(lines), saves=" ".join(saves))
    deck = ngspice.render_deck("liberty_leakage.sp", values)
    return ngspice.Job(f"leakage-{variant.subckt}-{corner.name}", deck, ["leakage.raw"])


def measure_leakage(path: Path, corner: Corner, variant: Variant) -> dict:
    """Supply power (W) of every input state, keyed by its when string."""
    plot = raw.read(path)[0]
    power = {}
    for k, state in enumerate(netlists.cell(variant.cell).states()):
        current = float(np.real(plot[f"i(vvpwr{k})"][0]))
        power[when_string(state)] = -corner.vdd * current
    return power


# ---------------------------------------------------------------------------
# Characterisation of one library
# ---------------------------------------------------------------------------

@dataclass
class ArcResult:
    arc: Arc
    slews: list
    loads: list
    delay: np.ndarray
    transition: np.ndarray
    pin_charge: float


@dataclass
class TableGroup:
    """The tables of one variant, input pin and output edge, which share one index."""
    variant: Variant
    pin: str
    out_direction: int
    arcs: list
    slews: list
    loads: list
    values: dict = field(default_factory=dict)        # arc -> {(slew, load): (delay, transition)}
    pin_charge: dict = field(default_factory=dict)    # arc -> charge at CAP_POINT
    rounds: list = field(default_factory=list)
    reruns: list = field(default_factory=list)        # copies run again alone for too few edge points
    simulated: int = 0                                # copies measured in shared transients
    stop_scale: dict = field(default_factory=dict)    # arc -> factor on its stop estimates, from settled runs
    settled: dict = field(default_factory=dict)       # arc -> {(slew, load): settling time}
    missed: refine.Miss | None = None
    done: bool = False

    @property
    def label(self) -> str:
        edge = "rise" if self.out_direction == RISE else "fall"
        return f"{self.variant.subckt} {self.pin}-{netlists.cell(self.variant.cell).output}/{edge}"

    def axes(self, where: str) -> tuple:
        """Transitions and loads of the grid or of the cell centres."""
        if where == "centre":
            return refine.centres(self.slews), refine.centres(self.loads)
        return self.slews, self.loads

    def wanted(self) -> list:
        return [(slew, load) for where in ("grid", "centre") for slews, loads in [self.axes(where)]
                for slew in slews for load in loads]

    def missing(self, arc: Arc) -> list:
        known = self.values.setdefault(arc, {})
        return [point for point in self.wanted() if point not in known]

    def table(self, kind: int, where: str = "grid") -> np.ndarray:
        """Slowest side state at each point of one point set; kind 0 is delay, 1 transition."""
        slews, loads = self.axes(where)
        return np.max([[[self.values[arc][(slew, load)][kind] for load in loads] for slew in slews]
                       for arc in self.arcs], axis=0)

    def results(self) -> list:
        out = []
        for arc in self.arcs:
            own = [[self.values[arc][(slew, load)] for load in self.loads] for slew in self.slews]
            out.append(ArcResult(arc, list(self.slews), list(self.loads), np.array([[point[0] for point in row] for row in own]),
                                 np.array([[point[1] for point in row] for row in own]), self.pin_charge[arc]))
        return out


@dataclass
class CellData:
    variant: Variant
    arcs: list = field(default_factory=list)
    leakage: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)


@dataclass
class LibraryData:
    spec: LibrarySpec
    calibration: Calibration
    slews: list
    loads: list
    cells: list
    drive: list = field(default_factory=list)          # DriveRun of each step to the index top
    drive_groups: list = field(default_factory=list)

    def misses(self) -> list:
        return [group for cell_data in self.cells for group in cell_data.groups if group.missed]

    def all_groups(self) -> list:
        return [group for cell_data in self.cells for group in cell_data.groups] + self.drive_groups

    def reruns(self) -> list:
        return [item for group in self.all_groups() for item in group.reruns]

    def copies(self) -> int:
        return sum(group.simulated for group in self.all_groups())


def stop_per_load(calibration: Calibration) -> dict:
    """Stop time per farad of load (s/F) for each output edge, from the inv_1 fan-out-of-one stage."""
    return {edge: (calibration.delays[edge] + 2 * calibration.slews[edge]) / FO1_LOAD_F for edge in ("rise", "fall")}


def stop_estimate(point: tuple, arc: Arc, settings: dict, vdd: float) -> float:
    """First stop time of a copy: its ramp, then twice the load's share of a stage delay and slew."""
    edge_name = "rise" if arc.in_direction == RISE else "fall"
    out_edge = "rise" if arc.out_direction == RISE else "fall"
    ramp = measure.ramp_duration(point[0], vdd, settings["limits"], edge_name)
    return settings["start"] + ramp + settings["per_load"][out_edge] * (point[1] + FO1_LOAD_F) * 2


def settle_bound(group: "TableGroup", arc: Arc, point: tuple, start: float) -> float | None:
    """Latest settling at point that the arc's settled points allow, or None before the first.

    Each settled point's time from the input edge is scaled up by the ratio of
    any axis that grows towards the new point, and the least result is taken.
    That assumes a settling time that grows with input and load and no faster
    than either. Where it does not hold the copy has not settled at its stop
    time and runs again at twice it, so the value never rests on the bound.
    """
    bounds = []
    for (slew, load), settled_at in group.settled.get(arc, {}).items():
        if not (math.isfinite(settled_at) and settled_at > start):
            raise LibertyError(f"{group.label} {arc.label}: settling at {settled_at!r} s at {slew:.4g} s, "
                               f"{load:.4g} F is not past the input edge at {start:.4g} s")
        bounds.append(start + (settled_at - start) * max(1.0, point[0] / slew) * max(1.0, point[1] / load))
    return min(bounds) if bounds else None


def scaled_stop(group: "TableGroup", arc: Arc, point: tuple, settings: dict, vdd: float) -> float:
    """Stop time of a copy: its scaled estimate, or STOP_MARGIN past its settling bound where that is earlier."""
    estimate = stop_estimate(point, arc, settings, vdd) * group.stop_scale.get(arc, 1.0)
    bound = settle_bound(group, arc, point, settings["start"])
    return estimate if bound is None else min(estimate, STOP_MARGIN * bound)


def learn_stop(group: "TableGroup", arc: Arc, point: tuple, settled_at: float, settings: dict, vdd: float) -> None:
    """Keeps the settling seen, and raises the arc's stop scale so that later rounds start STOP_MARGIN past it."""
    seen = group.settled.setdefault(arc, {})
    seen[point] = max(seen.get(point, settled_at), settled_at)
    ratio = STOP_MARGIN * settled_at / stop_estimate(point, arc, settings, vdd)
    group.stop_scale[arc] = max(group.stop_scale.get(arc, 1.0), ratio)


def table_groups(spec: LibrarySpec, slews: list) -> list:
    groups = []
    for variant in spec.variants:
        found = {}
        for arc in arcs(netlists.cell(variant.cell)):
            found.setdefault((arc.pin, arc.out_direction), []).append(arc)
        for (pin, out_direction), members in found.items():
            groups.append(TableGroup(variant, pin, out_direction, members, list(slews), list(LOAD_INDEX_F)))
    return groups


def expected_transition(group: "TableGroup", arc: Arc, point: tuple) -> float | None:
    """Output transition at point as bounded by the arc's measured points, or None before the first.

    Each measured point is scaled down by the ratio of any axis that shrinks
    towards the new point, and the largest result is taken. That assumes a
    transition that grows with input and load and no faster than either, which
    holds only roughly: on the committed 0.40 V sample the bound reaches 1.11
    times the value (nand2_1 B fall at the smallest load), inside STEP_MARGIN.
    """
    bounds = []
    for (slew, load), (_, transition) in group.values.get(arc, {}).items():
        if not (math.isfinite(transition) and transition > 0):
            raise LibertyError(f"{group.label} {arc.label}: measured transition {transition!r} at {slew:.4g} s, "
                               f"{load:.4g} F cannot bound another point")
        bounds.append(transition * min(1.0, point[0] / slew) * min(1.0, point[1] / load))
    return max(bounds) if bounds else None


def step_ahead(group: "TableGroup", arc: Arc, point: tuple, settings: dict) -> float:
    """Maximum step that gives the copy's expected edge EDGE_POINTS time points, never above the base step."""
    expected = expected_transition(group, arc, point)
    if expected is None:
        return settings["tmax"]
    span = expected * settings["limits"]["derate"]
    return min(settings["tmax"], span / (STEP_MARGIN * (measure.EDGE_POINTS + 1)))


@dataclass
class Piece:
    """Copies that share a transient, each a (group, arc, point), with their own stop times and steps."""
    copies: list
    charges: tuple                   # copies whose input charge gives pin capacitance
    stops: list                      # s, ascending
    steps: list                      # s
    tstop: float = 0.0

    def __post_init__(self):
        self.tstop = self.tstop or max(self.stops)

    @property
    def tmax(self) -> float:
        return min(self.steps)

    @property
    def cost(self) -> float:
        return transient_cost(len(self.copies), self.tstop, self.tmax)

    def part(self, first: int, end: int) -> "Piece":
        charges = tuple(k - first for k in self.charges if first <= k < end)
        return Piece(self.copies[first:end], charges, self.stops[first:end], self.steps[first:end])

    def job_copies(self) -> list:
        return [(group.variant, arc, point) for group, arc, point in self.copies]


def transient_cost(copies: int, tstop: float, tmax: float) -> float:
    """Copy-steps of one transient, its session's model load included."""
    return SESSION_STEPS + copies * tstop / tmax * (1 + copies / CROWDING)


def partition(stops: list, steps: list) -> list:
    """(first, end) runs of copies in ascending stop time that cost the fewest copy-steps, session loads included.

    A transient runs at the least step of its copies up to the stop time of its
    slowest one, and every copy costs a time step at each of those, settled or
    not, more so in a crowded transient, while every transient also pays
    SESSION_STEPS for loading the models.
    """
    if len(stops) != len(steps):
        raise LibertyError(f"{len(stops)} stop times for {len(steps)} steps")
    if any(later < earlier for earlier, later in zip(stops, stops[1:])):
        raise LibertyError("stop times must be given in ascending order")
    if not all(step > 0 for step in steps):
        raise LibertyError(f"every step must be positive: {steps}")
    best = [0.0] + [math.inf] * len(stops)
    start_of = [0] * (len(stops) + 1)
    for end in range(1, len(stops) + 1):
        firsts = range(max(0, end - MAX_COPIES), end)
        least = list(itertools.accumulate((steps[first] for first in reversed(firsts)), min))[::-1]
        for first, step in zip(firsts, least):
            cost = best[first] + transient_cost(end - first, stops[end - 1], step)
            if cost < best[end]:
                best[end], start_of[end] = cost, first
    runs, end = [], len(stops)
    while end:
        runs.append((start_of[end], end))
        end = start_of[end]
    return runs[::-1]


def makespan(costs: list, workers: int) -> float:
    """Finish of the busiest worker when the costliest job is always taken first."""
    loads = [0.0] * workers
    for cost in sorted(costs, reverse=True):
        loads[loads.index(min(loads))] += cost
    return max(loads)


def balance(pieces: list, workers: int) -> list:
    """Pieces with the costliest one halved while that shortens the run on the workers, costliest first."""
    pieces = list(pieces)
    while pieces:
        worst = max(range(len(pieces)), key=lambda k: pieces[k].cost)
        piece = pieces[worst]
        if len(piece.copies) < 2:
            break
        halves = min(((piece.part(0, cut), piece.part(cut, len(piece.copies))) for cut in range(1, len(piece.copies))),
                     key=lambda pair: max(pair[0].cost, pair[1].cost))
        trial = pieces[:worst] + list(halves) + pieces[worst + 1:]
        if makespan([item.cost for item in trial], workers) >= makespan([item.cost for item in pieces], workers):
            break
        pieces = trial
    return sorted(pieces, key=lambda item: -item.cost)


def _pieces(requests: list, settings: dict, vdd: float) -> list:
    """Every requested copy, sorted by stop time and cut into transients with their steps.

    The cut is balanced for CUT_WORKERS and not for the run's own workers, so that the
    transients, their cache keys and the values measured do not depend on --jobs.
    """
    copies = []
    for group, arc, points, charge_point in requests:
        charge = points[charge_point] if charge_point is not None else None
        copies += [(scaled_stop(group, arc, point, settings, vdd), len(copies) + n, (group, arc, point),
                    point == charge) for n, point in enumerate(points)]
    if not copies:
        return []
    copies.sort(key=lambda item: item[:2])
    stops = [stop for stop, *_ in copies]
    steps = [step_ahead(group, arc, point, settings) for _, _, (group, arc, point), _ in copies]
    whole = Piece([copy for _, _, copy, _ in copies], tuple(k for k, item in enumerate(copies) if item[3]), stops,
                  steps)
    return balance([whole.part(first, end) for first, end in partition(stops, steps)], CUT_WORKERS)


def _simulate(spec: LibrarySpec, requests: list, settings: dict, workers: int, label: str) -> None:
    """Run (group, arc, points, charge point) requests, cut into pieces by stop time and step."""
    run_pieces(spec, _pieces([request for request in requests if request[2]], settings, spec.corner.vdd),
               settings, workers, label)


def run_pieces(spec: LibrarySpec, pieces: list, settings: dict, workers: int, label: str) -> None:
    """Simulate every piece, the copies that have not settled again at twice the stop time, and short ones alone."""
    vdd = spec.corner.vdd
    limits, start = settings["limits"], settings["start"]
    pending = list(pieces)
    short = []
    for attempt in range(STOP_TRIES + 1):
        # The print step stays at the base step, because ngspice could not take the first time point of 32
        # copies of the 1.80 V fast corner with a print step of 0.08 ps (timestep too small)
        jobs = [copies_job(spec, piece.job_copies(), piece.tstop, piece.tmax, start, limits,
                           f"{label}-{attempt}-{number}", piece.charges, settings["tmax"])
                for number, piece in enumerate(pending)]
        done = ngspice.run_all(jobs, workers, label=f"{spec.name} {label}")
        unsettled, names = [], []
        for piece, result in zip(pending, done):
            found = measure_copies(raw.read(result.files["table.raw"])[0], spec,
                                   [(arc, point) for _, arc, point in piece.copies], limits, start, result.job.name,
                                   piece.charges)
            for k, ((group, arc, point), item) in enumerate(zip(piece.copies, found)):
                if item is None:
                    continue
                group.values.setdefault(arc, {})[point] = (item.delay, item.transition)
                group.simulated += 1
                learn_stop(group, arc, point, item.settled_at, settings, vdd)
                if k in piece.charges:
                    group.pin_charge[arc] = item.pin_charge
                if item.edge_points < measure.EDGE_POINTS:
                    short.append(short_copy(spec, group, arc, point, k in piece.charges, item.edge_points,
                                            item.transition, item.settled_at, settings))

            # The copies that have not settled go on together at twice the stop time
            waiting = [k for k, item in enumerate(found) if item is None]
            if waiting:
                unsettled.append(Piece([piece.copies[k] for k in waiting],
                                       tuple(n for n, k in enumerate(waiting) if k in piece.charges),
                                       [piece.stops[k] for k in waiting], [piece.steps[k] for k in waiting],
                                       2 * piece.tstop))
                names.append(f"{result.job.name} ({len(waiting)} of {len(piece.copies)} copies to "
                             f"{piece.tstop:.4g} s)")
        if not unsettled:
            rerun(spec, short, settings, workers, label)
            return
        if attempt == STOP_TRIES:
            raise LibertyError(f"{spec.name}: outputs did not settle within {STOP_TRIES} doublings of the stop time: "
                               f"{', '.join(names)}")
        pending = unsettled


# ---------------------------------------------------------------------------
# Lone re-runs of copies with too few edge points
# ---------------------------------------------------------------------------

RERUN_SESSION = 80                   # lone transients in one ngspice session


@dataclass
class ShortCopy:
    group: TableGroup
    arc: Arc
    point: tuple                     # (transition, load)
    charge: bool                     # the copy whose input charge gives pin capacitance
    first_points: int
    tmax: float
    tstop: float
    points: int | None = None
    tries: int = 0


def short_copy(spec: LibrarySpec, group: TableGroup, arc: Arc, point: tuple, charge: bool, points: int,
               transition: float, settled_at: float, settings: dict) -> ShortCopy:
    """A copy whose output edge holds fewer than EDGE_POINTS time points, with the step and stop of a lone run.

    The lone run steps at most a fiftieth of the measured edge, and runs as long
    again past the copy's settling time as that took from the input edge.
    """
    start = settings["start"]
    span = transition * settings["limits"]["derate"]
    edge_name = "rise" if arc.in_direction == RISE else "fall"
    ramp_end = start + measure.ramp_duration(point[0], spec.corner.vdd, settings["limits"], edge_name)
    return ShortCopy(group, arc, point, charge, points, span / measure.EDGE_POINTS,
                     max(ramp_end, settled_at) + (settled_at - start))


def rerun_job(spec: LibrarySpec, variant: Variant, items: list, settings: dict, tag: str) -> ngspice.Job:
    """One session of lone transients, one copy per arc in the circuit and only one switching at a time."""
    cell = netlists.cell(variant.cell)
    order = netlists.ports(variant.cell)
    vdd = spec.corner.vdd
    limits, start = settings["limits"], settings["start"]
    members = session_arcs(items)
    levels = [(0.0, vdd) if arc.in_direction == RISE else (vdd, 0.0) for arc in members]

    def pwl(j: int, ramp: float | None) -> str:
        v_from, v_to = levels[j]
        end = start + (ramp if ramp is not None else start)
        return (f"0 {_number(v_from)} {_number(start)} {_number(v_from)} {_number(end)} "
                f"{_number(v_to if ramp is not None else v_from)}")

    lines, saves = [], []
    for j, arc in enumerate(members):
        supply = f"vpwr{j}"
        nodes = {**_supply_nodes(cell, supply), arc.pin: f"in{j}", cell.output: f"out{j}"}
        for pin, value in arc.side:
            nodes[pin] = supply if value else "0"
        lines += [f"v{supply} {supply} 0 {_number(vdd)}", f"vin{j} in{j} 0 pwl({pwl(j, None)})",
                  _instance(str(j), variant.subckt, nodes, order), f"cl{j} out{j} 0 {_number(LOAD_INDEX_F[0])}"]
        saves += [f"v(out{j})", f"i(vin{j})"]

    runs, outputs = [], []
    for n, item in enumerate(items):
        target = members.index(item.arc)
        edge_name = "rise" if item.arc.in_direction == RISE else "fall"
        ramp = measure.ramp_duration(item.point[0], vdd, limits, edge_name)
        corner = max(time for time in (start, 2 * start, start + ramp) if time < item.tstop)
        for j in range(len(members)):
            runs.append(f"alter @vin{j}[pwl] = [ {pwl(j, ramp if j == target else None)} ]")
        runs += [f"alter cl{target} = {_number(item.point[1])}",
                 f"tran {_number(item.tmax)} {_number(final_time(item.tstop, item.tmax, corner))} 0 "
                 f"{_number(item.tmax)}",
                 f"write rerun{n}.raw v(out{target}) i(vin{target})",
                 "destroy all"]
        outputs.append(f"rerun{n}.raw")
    values = _deck_values(spec.corner, netlists.netlist(variant.cell, variant.lnmos, variant.subckt),
                          f"{variant.subckt} lone re-runs at {spec.corner.name}, {len(items)} copies")
    values.update(copies="\n".join(lines), saves=" ".join(saves), runs="\n".join(runs))
    deck = ngspice.render_deck("liberty_rerun.sp", values)
    return ngspice.Job(f"rerun-{variant.subckt}-{spec.corner.name}-{tag}", deck, outputs)


def session_arcs(items: list) -> list:
    """Arcs of a re-run session in the order of their copies in its circuit."""
    return list(dict.fromkeys(item.arc for item in items))


def _sessions(items: list) -> list:
    by_variant = {}
    for item in items:
        by_variant.setdefault(item.group.variant, []).append(item)
    return [(variant, members[first:first + RERUN_SESSION]) for variant, members in by_variant.items()
            for first in range(0, len(members), RERUN_SESSION)]


def rerun(spec: LibrarySpec, items: list, settings: dict, workers: int, label: str) -> None:
    """Run every short copy alone until its edge holds EDGE_POINTS time points, and keep only that value.

    A lone run that has not settled doubles its stop time, and one whose edge is
    still short halves its step, RERUN_TRIES times in all.
    """
    pending = list(items)
    for attempt in range(RERUN_TRIES + 1):
        if not pending:
            return
        if attempt == RERUN_TRIES:
            names = "; ".join(f"{item.group.label} {item.arc.label} at {item.point[0]:.4g} s, {item.point[1]:.4g} F "
                              f"({item.points if item.points is not None else 'unsettled'} points)"
                              for item in pending)
            raise LibertyError(f"{spec.name}: lone re-runs still short of {measure.EDGE_POINTS} edge points or "
                               f"unsettled after {RERUN_TRIES} tries: {names}")
        sessions = _sessions(pending)
        jobs = [rerun_job(spec, variant, members, settings, f"{label}-{attempt}-{number}")
                for number, (variant, members) in enumerate(sessions)]
        done = ngspice.run_all(jobs, workers, label=f"{spec.name} {label} lone re-runs")
        pending = []
        for (variant, members), result in zip(sessions, done):
            order = session_arcs(members)
            for n, item in enumerate(members):
                item.tries += 1
                plot = raw.read(result.files[f"rerun{n}.raw"])[0]
                target = order.index(item.arc)
                name = f"{result.job.name} {item.arc.label} point {item.point[0]:.4g} s, {item.point[1]:.4g} F"
                found = measure_copy(plot.scale, plot[f"v(out{target})"], spec, item.arc, item.point[0],
                                     settings["limits"], settings["start"], name)
                if found is None:
                    item.tstop *= 2
                    pending.append(item)
                    continue
                delay, transition, points, _ = found
                item.points = points
                if points < measure.EDGE_POINTS:
                    item.tmax /= 2
                    pending.append(item)
                    continue
                item.group.values[item.arc][item.point] = (delay, transition)
                if item.charge:
                    item.group.pin_charge[item.arc] = pin_charge(plot.scale, plot[f"i(vin{target})"],
                                                                 plot[f"v(out{target})"], spec, item.arc,
                                                                 item.point[0], settings["limits"],
                                                                 settings["start"], name)
                item.group.reruns.append({"arc": item.arc.label, "slew_s": item.point[0], "load_f": item.point[1],
                                          "points_before": item.first_points, "points_after": points,
                                          "tmax_s": item.tmax, "tries": item.tries})


def _judge(group: TableGroup) -> None:
    """Split the intervals whose centres miss, or end the group as met or missed."""
    checked = [(name, group.table(kind), group.table(kind, "centre")) for kind, name in enumerate(("cell", "transition"))]
    found = refine.plan(group.slews, group.loads, checked)
    worst = refine.worst([miss for name, table, centres in checked
                          for miss in refine.centre_errors(name, group.slews, group.loads, table, centres)])
    group.rounds.append({"slews": len(group.slews), "loads": len(group.loads), "worst": worst,
                         "slew_splits": found.slew_splits, "load_splits": found.load_splits})
    if found.done:
        group.done = True
    elif found.exhausted or not (found.slew_splits or found.load_splits):
        group.done = True
        group.missed = refine.worst(found.misses)
    else:
        group.slews = refine.split(group.slews, found.slew_splits)
        group.loads = refine.split(group.loads, found.load_splits)


def refine_groups(spec: LibrarySpec, groups: list, settings: dict, workers: int) -> None:
    """Judge every group and simulate the points its splits need, until each is met or missed."""
    for _ in range(2 * (refine.MAX_POINTS - TABLE_SIZE) + 1):
        for group in groups:
            if not group.done:
                _judge(group)
        active = [group for group in groups if not group.done]
        if not active:
            return
        _simulate(spec, [(group, arc, group.missing(arc), None) for group in active for arc in group.arcs],
                  settings, workers, "refine")
    raise LibertyError(f"{spec.name}: index refinement did not end within its round count")


@dataclass
class DriveRun:
    input: float                     # s, input transition of every copy
    output: float                    # s, largest output transition at the load index top
    where: str                       # table group and arc that drove it


def drive_groups(spec: LibrarySpec, slew: float) -> list:
    """One table group per variant, pin and output edge, holding one point at the load index top."""
    return [TableGroup(group.variant, group.pin, group.out_direction, group.arcs, [slew], [LOAD_INDEX_F[-1]])
            for group in table_groups(spec, [slew])]


def index_top(spec: LibrarySpec, calibration: Calibration, settings: dict, workers: int) -> tuple:
    """Transition index top: TOP_MARGIN over the largest output transition at the load top, with the input there.

    The output transition grows with the input transition, so the input starts
    at TOP_GUESS inv_1 slews and moves to each new top until the top moves by
    less than TOP_TOLERANCE.
    """
    slew = calibration.slew * TOP_GUESS
    runs, used = [], []
    for attempt in range(TOP_TRIES):
        groups = drive_groups(spec, slew)
        point = (slew, LOAD_INDEX_F[-1])
        _simulate(spec, [(group, arc, [point], None) for group in groups for arc in group.arcs], settings, workers,
                  f"drive-{attempt}")
        used += groups
        output, where = max((group.values[arc][point][1], f"{group.label} {arc.label}")
                            for group in groups for arc in group.arcs)
        runs.append(DriveRun(slew, output, where))
        top = TOP_MARGIN * output
        if abs(top - slew) <= TOP_TOLERANCE * slew:
            return top, runs, used
        slew = top
    steps = ", ".join(f"{run.input:.4g} s in, {run.output:.4g} s out" for run in runs)
    raise LibertyError(f"{spec.name}: the transition index top did not settle within {TOP_TRIES} drive runs ({steps})")


def characterise(spec: LibrarySpec, header: kit.LibertyHeader, workers: int) -> LibraryData:
    limits = thresholds(header)

    # Leakage beside the calibration, which holds one worker only
    first = ngspice.run_all([calibration_job(spec.corner, spec.reference_lnmos)]
                            + [leakage_job(spec.corner, variant) for variant in spec.variants], workers,
                            label=f"{spec.name} calibration and leakage")
    calibration = calibrate(spec.corner, spec.reference_lnmos, limits, first[0])
    leakage = [measure_leakage(run.files["leakage.raw"], spec.corner, variant)
               for variant, run in zip(spec.variants, first[1:])]

    settings = {"limits": limits, "tmax": calibration.delay / STEPS_PER_DELAY, "start": calibration.delay,
                "per_load": stop_per_load(calibration)}

    top, drive, drive_used = index_top(spec, calibration, settings, workers)
    slews = transition_index(calibration, top)

    # Three corners of every arc at the base step bound the edges and settling of all other points
    groups = table_groups(spec, slews)
    corners = [(slews[0], LOAD_INDEX_F[0]), (slews[0], LOAD_INDEX_F[-1]), (slews[-1], LOAD_INDEX_F[0])]
    _simulate(spec, [(group, arc, corners, None) for group in groups for arc in group.arcs], settings, workers,
              "corners")

    # Base grid and its centres, then index points where a centre misses
    requests = []
    for group in groups:
        for arc in group.arcs:
            points = group.missing(arc)
            requests.append((group, arc, points, points.index((slews[CAP_POINT[0]], LOAD_INDEX_F[CAP_POINT[1]]))))
    _simulate(spec, requests, settings, workers, "tables")
    refine_groups(spec, groups, settings, workers)

    data = []
    for variant, cell_leakage in zip(spec.variants, leakage):
        own = [group for group in groups if group.variant == variant]
        results = [result for group in own for result in group.results()]
        data.append(CellData(variant, results, cell_leakage, own))
    return LibraryData(spec, calibration, slews, list(LOAD_INDEX_F), data, drive, drive_used)


# ---------------------------------------------------------------------------
# Reduction to Liberty groups
# ---------------------------------------------------------------------------

def reduce_cell(data: CellData) -> dict:
    """Slowest side state per table point, the index of each output edge, pin capacitance per edge."""
    cell = netlists.cell(data.variant.cell)
    timing = {}
    capacitance = {}
    for pin in cell.inputs:
        group = {}
        for result in (item for item in data.arcs if item.arc.pin == pin):
            edge = "rise" if result.arc.out_direction == RISE else "fall"
            index = (tuple(result.slews), tuple(result.loads))
            if group.setdefault(f"index_{edge}", index) != index:
                raise LibertyError(f"{data.variant.subckt} {pin}: side states of the {edge} output have other indexes")
            for kind, table in (("cell", result.delay), ("transition", result.transition)):
                key = f"{kind}_{edge}"
                group[key] = table.copy() if key not in group else np.maximum(group[key], table)
            in_edge = "rise" if result.arc.in_direction == RISE else "fall"
            cap = result.pin_charge
            capacitance.setdefault(pin, {})
            capacitance[pin][in_edge] = max(capacitance[pin].get(in_edge, -math.inf), cap)
        if group:
            timing[pin] = {"sense": timing_sense(cell, pin), **group}
    return {"timing": timing, "capacitance": capacitance}


# ---------------------------------------------------------------------------
# Writer
# ---------------------------------------------------------------------------

def _row(values, scale) -> str:
    return ", ".join(f"{value / scale:.6g}" for value in values)


def _table(kind: str, template: str, slews, loads, values, time_unit, cap_unit, indent) -> list:
    pad = " " * indent
    rows = [f'"{_row(row, time_unit)}"' for row in values]
    return [
        f'{pad}{kind} ("{template}") {{',
        f'{pad}  index_1 ("{_row(slews, time_unit)}");',
        f'{pad}  index_2 ("{_row(loads, cap_unit)}");',
        f"{pad}  values ( \\",
        *[f"{pad}    {row}{', ' if n < len(rows) - 1 else ''}\\" for n, row in enumerate(rows)],
        f"{pad}  );",
        f"{pad}}}",
    ]


def liberty_text(data: LibraryData, header: kit.LibertyHeader, omit: set = frozenset()) -> str:
    spec = data.spec
    time_unit = header.unit("time_unit")
    cap_unit = header.capacitance_unit()
    power_unit = header.unit("leakage_power_unit")
    vdd = spec.corner.vdd
    amount, load_name = header.capacitive_load_unit
    a = header.attributes

    lines = [
        "/* " + "-" * 72,
        f" * {spec.file_name}  sub-threshold Liberty of length-biased hd cells",
        " * " + "-" * 72,
        " * Generated by `rockbottom liberty` from the project's own ngspice runs",
        f" * (sky130A combined models, {spec.corner.name}). Units, thresholds and slew",
        " * derate are those of the kit's sky130_fd_sc_hd__tt_025C_1v80 header.",
        " */",
        f'library ("{spec.name}") {{',
        '  technology ("cmos");',
        "  delay_model : table_lookup;",
        f'  time_unit : "{a["time_unit"]}";',
        f'  voltage_unit : "{a["voltage_unit"]}";',
        f'  current_unit : "{a["current_unit"]}";',
        f'  leakage_power_unit : "{a["leakage_power_unit"]}";',
        f'  pulling_resistance_unit : "{a["pulling_resistance_unit"]}";',
        f"  capacitive_load_unit ({amount:g}, {load_name});",
    ]
    for key in kit.HEADER_KEYS:
        if "threshold" in key or key == "slew_derate_from_library":
            lines.append(f"  {key} : {float(a[key]):g};")
    lines += [
        "  nom_process : 1;",
        f"  nom_temperature : {spec.corner.temp:g};",
        f"  nom_voltage : {vdd:g};",
        f'  operating_conditions ("{spec.corner.name}") {{',
        "    process : 1;",
        f"    temperature : {spec.corner.temp:g};",
        f"    voltage : {vdd:g};",
        "  }",
        f'  default_operating_conditions : "{spec.corner.name}";',
        f"  voltage_map (VPWR, {vdd:g});",
        f"  voltage_map (VPB, {vdd:g});",
        "  voltage_map (VGND, 0);",
        "  voltage_map (VNB, 0);",
    ]

    # One template per index size, the base grid first, because ABC refuses a table
    # whose own index differs in length from the template it names
    reduced_cells = {cell_data.variant.subckt: reduce_cell(cell_data) for cell_data in data.cells
                     if cell_data.variant.subckt not in omit}
    templates = {(len(data.slews), len(data.loads)): (data.slews, data.loads)}
    for reduced in reduced_cells.values():
        for group in reduced["timing"].values():
            for edge in ("rise", "fall"):
                if f"index_{edge}" in group:
                    slews, loads = group[f"index_{edge}"]
                    templates.setdefault((len(slews), len(loads)), (slews, loads))
    for (rows, columns), (slews, loads) in templates.items():
        lines += [
            f'  lu_table_template ("delay_{rows}x{columns}") {{',
            "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            f'    index_1 ("{_row(slews, time_unit)}");',
            f'    index_2 ("{_row(loads, cap_unit)}");',
            "  }",
        ]

    for cell_data in data.cells:
        if cell_data.variant.subckt in omit:
            continue
        cell = netlists.cell(cell_data.variant.cell)
        reduced = reduced_cells[cell_data.variant.subckt]
        leakage = cell_data.leakage
        lines += [
            f'  cell ("{cell_data.variant.subckt}") {{',
            f"    area : {kit.cell_area(cell.kit_name):.4f};",
            f"    cell_leakage_power : {np.mean(list(leakage.values())) / power_unit:.6g};",
        ]
        for when, power in leakage.items():
            lines += [
                "    leakage_power () {",
                f'      when : "{when}";',
                f"      value : {power / power_unit:.6g};",
                '      related_pg_pin : "VPWR";',
                "    }",
            ]
        for pg, kind in (("VPWR", "primary_power"), ("VGND", "primary_ground"), ("VPB", "nwell"), ("VNB", "pwell")):
            lines += [f'    pg_pin ("{pg}") {{', f'      voltage_name : "{pg}";', f'      pg_type : "{kind}";', "    }"]
        for pin in cell.inputs:
            cap = reduced["capacitance"][pin]
            lines += [
                f'    pin ("{pin}") {{',
                "      direction : input;",
                '      related_power_pin : "VPWR";',
                '      related_ground_pin : "VGND";',
                f"      capacitance : {max(cap.values()) / vdd / cap_unit:.6g};",
                f"      rise_capacitance : {cap['rise'] / vdd / cap_unit:.6g};",
                f"      fall_capacitance : {cap['fall'] / vdd / cap_unit:.6g};",
                f"      max_transition : {data.slews[-1] / time_unit:.6g};",
                "    }",
            ]
        lines += [
            f'    pin ("{cell.output}") {{',
            "      direction : output;",
            f'      function : "{cell.function}";',
            '      related_power_pin : "VPWR";',
            '      related_ground_pin : "VGND";',
            f"      max_capacitance : {data.loads[-1] / cap_unit:.6g};",
        ]
        for pin, group in reduced["timing"].items():
            lines += ["      timing () {", f'        related_pin : "{pin}";',
                      f"        timing_sense : {group['sense']};", "        timing_type : combinational;"]
            for kind in ("cell_rise", "cell_fall", "transition_rise", "transition_fall"):
                if kind in group:
                    edge = kind.split("_")[1]
                    name = kind if kind.startswith("cell") else f"{edge}_transition"
                    slews, loads = group[f"index_{edge}"]
                    template = f"delay_{len(slews)}x{len(loads)}"
                    lines += _table(name, template, slews, loads, group[kind], time_unit, cap_unit, 8)
            lines.append("      }")
        lines += ["    }", "  }"]
    lines.append("}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Measurement record
# ---------------------------------------------------------------------------

def record(data: LibraryData) -> dict:
    """The measured figures in SI units, for checks and reports."""
    out = {
        "library": data.spec.name,
        "corner": data.spec.corner.name,
        "vdd": data.spec.corner.vdd,
        "temp": data.spec.corner.temp,
        "calibration": {"slew": data.calibration.slew, "delay": data.calibration.delay,
                        "slews": data.calibration.slews, "delays": data.calibration.delays},
        "slews": data.slews,
        "loads": data.loads,
        "index_top": [{"input_s": run.input, "output_s": run.output, "where": run.where} for run in data.drive],
        "reruns": len(data.reruns()),
        "copies": data.copies(),
        "cap_point": list(CAP_POINT),
        "cells": {},
    }
    for cell_data in data.cells:
        variant = cell_data.variant
        out["cells"][variant.subckt] = {
            "cell": variant.cell,
            "lnmos": variant.lnmos,
            "leakage_w": cell_data.leakage,
            "arcs": [
                {"pin": item.arc.pin, "in": "rise" if item.arc.in_direction == RISE else "fall",
                 "out": "rise" if item.arc.out_direction == RISE else "fall",
                 "side": dict(item.arc.side), "pin_charge_c": item.pin_charge,
                 "slews_s": list(item.slews), "loads_f": list(item.loads),
                 "delay_s": item.delay.tolist(), "transition_s": item.transition.tolist()}
                for item in cell_data.arcs
            ],
            "refinement": [_refinement_record(group) for group in cell_data.groups],
        }
    return out


def _miss_record(miss) -> dict | None:
    if miss is None:
        return None
    return {"table": miss.table, "slew_s": miss.at[0], "load_f": miss.at[1], "direct_s": miss.direct,
            "interpolated_s": miss.interpolated, "error_pct": miss.error_pct, "excess": miss.excess}


def _refinement_record(group: TableGroup) -> dict:
    return {"table": group.label, "slews": len(group.slews), "loads": len(group.loads),
            "missed": _miss_record(group.missed), "reruns": group.reruns,
            "rounds": [{"slews": item["slews"], "loads": item["loads"], "worst": _miss_record(item["worst"]),
                        "slew_splits": item["slew_splits"], "load_splits": item["load_splits"]}
                       for item in group.rounds]}


def cells_in(text: str) -> list:
    return re.findall(r'^\s*cell\s*\(\s*"?([\w]+)"?\s*\)', text, re.M)
