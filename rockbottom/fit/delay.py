# ---------------------------------------------------------------------------
# delay.py  calibration bench of the delay constant K
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import lmfit
import numpy as np

from .. import kit, measure, ngspice, raw
from ..cells import netlists
from ..devices import tables
from ..devices.tables import UT
from .law import SUPPLIES_V, FitError, LawFit

# t_d = K C_g VDD / I_L exp(-VDD / (n U_T)), fitted per length and edge on the
# middle stage of a three-stage inv_1 chain with fan-out one.  No energy bench
# reads these runs.
CHAIN_CELL      = "inv_1"
STAGES          = 3
MEASURED_STAGE  = 2              # stage 1 shapes the input ramp, stage 3 is the fan-out of one
STEPS_PER_DELAY = 50             # maximum step: this share of the least expected stage delay of a session
SESSION_SPREAD  = 4.0            # greatest over least expected stage delay that one session may hold
STOP_DELAYS     = 40             # first stop: the ramp's end plus this many greatest expected stage delays
CAP_STEPS       = 200_000        # a session doubles its stop while it stays within this many maximum steps
SETTLE_BAND     = 0.01           # every stage output within 1% of VDD of the level it ends at
NODE_POINTS     = 21             # points of the swing over which the node capacitance is averaged
MIN_K_POINTS    = 5              # supplies a K fit must hold
K_EVALUATIONS   = 200
EDGES           = ("fall", "rise")


def _number(value: float) -> str:
    return f"{value:.7g}"


# ---------------------------------------------------------------------------
# The chain's devices and its driven node
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    flavour: str
    width: float
    length: float | None       # None: drawn at lnmos


def chain_devices(cell: str = CHAIN_CELL) -> dict:
    """The nMOS and pMOS of the chain's cell, from its netlist template."""
    found = {}
    for model, width, length in netlists.devices(cell):
        name = model.removeprefix("sky130_fd_pr__")
        if name not in tables.FLAVOURS:
            raise FitError(f"{cell} draws {model}, which no device table holds")
        polarity = tables.FLAVOURS[name].polarity
        if polarity in found:
            raise FitError(f"{cell} draws more than one {polarity}MOS, so its edges have no single driving device")
        found[polarity] = Device(name, width, length)
    if set(found) != {"n", "p"}:
        raise FitError(f"{cell} must draw one nMOS and one pMOS")
    if found["n"].length is not None or found["p"].length is None:
        raise FitError(f"{cell} must draw its nMOS at lnmos and its pMOS at a fixed length")
    return found


def device_length(device: Device, lnmos: float) -> float:
    return lnmos if device.length is None else device.length


def node_capacitance(nmos_table, pmos_table, devices: dict, lnmos: float, vdd: float) -> float:
    """C_g: the driven node's capacitance in F from the tables, its charge over its swing.

    The node of a fan-out of one carries the driven inverter's gate (cgg of
    both devices) and the driving inverter's drains (cdd of both).  Along the
    swing each inverter's input and output are taken to add up to VDD.
    """
    n, p = devices["n"], devices["p"]
    v = np.linspace(0.0, vdd, NODE_POINTS)
    rest = vdd - v
    ln, lp = device_length(n, lnmos), device_length(p, lnmos)
    gate = (n.width * nmos_table.lookup("cgg", ln, n.width, VGS=v, VDS=rest, VSB=0.0)
            + p.width * pmos_table.lookup("cgg", lp, p.width, VSG=rest, VSD=v, VBS=0.0))
    drain = (n.width * nmos_table.lookup("cdd", ln, n.width, VGS=rest, VDS=v, VSB=0.0)
             + p.width * pmos_table.lookup("cdd", lp, p.width, VSG=v, VSD=rest, VBS=0.0))
    total = gate + drain
    return float(np.trapezoid(total, v) / vdd) if hasattr(np, "trapezoid") else float(np.trapz(total, v) / vdd)


def expected_delay(nmos_table, pmos_table, devices: dict, lnmos: float, vdd: float, capacitance: float) -> float:
    """A stage delay to size the run by: half the swing of the node at the weaker device's table current."""
    n, p = devices["n"], devices["p"]
    on_n = n.width * nmos_table.lookup("id_w", device_length(n, lnmos), n.width, VGS=vdd, VDS=vdd, VSB=0.0)
    on_p = p.width * pmos_table.lookup("id_w", device_length(p, lnmos), p.width, VSG=vdd, VSD=vdd, VBS=0.0)
    return capacitance * vdd / (2 * min(on_n, on_p))


# ---------------------------------------------------------------------------
# Sessions
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Copy:
    vdd: float
    length: float
    edge: str                  # of the measured stage's output: rise (input rises) or fall
    expected: float            # s
    capacitance: float         # F, C_g

    @property
    def tag(self) -> str:
        return f"{self.edge[0]}{round(self.vdd * 1000)}l{round(self.length * 1000)}"

    @property
    def where(self) -> str:
        return f"K bench {self.edge} edge at VDD {self.vdd:.3f} V, Ln {self.length:g} um"


@dataclass
class Session:
    copies: list
    number: int

    @property
    def step(self) -> float:
        return min(copy.expected for copy in self.copies) / STEPS_PER_DELAY

    @property
    def first_stop(self) -> float:
        return max(ramp_end(copy, self.step) for copy in self.copies) + STOP_DELAYS * max(
            copy.expected for copy in self.copies)

    def stop(self, attempt: int) -> float:
        return self.first_stop * 2 ** attempt

    def capped(self, attempt: int) -> bool:
        return self.stop(attempt) > CAP_STEPS * self.step


def ramp_start(step: float) -> float:
    return 10 * step


def ramp_end(copy: Copy, step: float) -> float:
    """The input ramp lasts two expected stage delays."""
    return ramp_start(step) + 2 * copy.expected


def plan(lengths, nmos_table, pmos_table, supplies=SUPPLIES_V, devices: dict | None = None) -> list:
    """Copies grouped by supply into sessions whose expected delays lie within SESSION_SPREAD."""
    devices = devices or chain_devices()
    by_supply = []
    for vdd in supplies:
        copies = []
        for length in lengths:
            capacitance = node_capacitance(nmos_table, pmos_table, devices, length, vdd)
            expected = expected_delay(nmos_table, pmos_table, devices, length, vdd, capacitance)
            copies += [Copy(vdd, length, edge, expected, capacitance) for edge in EDGES]
        by_supply.append(copies)

    sessions, current = [], []
    for copies in by_supply:
        joined = current + copies
        spread = max(copy.expected for copy in joined) / min(copy.expected for copy in joined)
        if current and spread > SESSION_SPREAD:
            sessions.append(Session(current, len(sessions)))
            joined = copies
        current = joined
    if current:
        sessions.append(Session(current, len(sessions)))
    return sessions


def _nodes(copy: Copy, stage: int) -> str:
    return f"{copy.tag}n{stage}"


def chain_job(session: Session, attempt: int, temp: float = tables.TEMP_C) -> ngspice.Job:
    """One transient holding every copy of the session, its stop doubled attempt times."""
    order = netlists.ports(CHAIN_CELL)
    lengths = sorted({copy.length for copy in session.copies})
    definitions = [netlists.netlist(CHAIN_CELL, length, _subckt(length)).strip() for length in lengths]
    supplies = sorted({copy.vdd for copy in session.copies})
    supply_lines = [f"vp{round(vdd * 1000)} p{round(vdd * 1000)} 0 {_number(vdd)}" for vdd in supplies]
    step = session.step
    lines, saves = [], []
    for copy in session.copies:
        supply = f"p{round(copy.vdd * 1000)}"
        low, high = (0.0, copy.vdd) if copy.edge == "rise" else (copy.vdd, 0.0)
        start, end = ramp_start(step), ramp_end(copy, step)
        lines.append(f"vi{copy.tag} {_nodes(copy, 0)} 0 pwl(0 {_number(low)} {_number(start)} {_number(low)} "
                     f"{_number(end)} {_number(high)})")
        for stage in range(1, STAGES + 1):
            ports = {"A": _nodes(copy, stage - 1), "Y": _nodes(copy, stage), "VGND": "0", "VNB": "0",
                     "VPB": supply, "VPWR": supply}
            lines.append(f"x{copy.tag}s{stage} " + " ".join(ports[port] for port in order)
                         + f" {_subckt(copy.length)}")
        saves += [f"v({_nodes(copy, stage)})" for stage in range(STAGES + 1)]
    values = {"title": f"K calibration chains, session {session.number}", "models": kit.model_lines(),
              "temp": _number(temp), "netlists": "\n".join(definitions), "supplies": "\n".join(supply_lines),
              "copies": "\n".join(lines), "saves": ngspice.save_lines(saves), "step": _number(step),
              "stop": _number(session.stop(attempt))}
    deck = ngspice.render_deck("fit_chain.sp", values)
    return ngspice.Job(f"fit-chain-{session.number}-try{attempt}", deck, ["chain.raw"],
                       {"session": session.number, "attempt": attempt})


def _subckt(length: float) -> str:
    return f"rb_calib_{CHAIN_CELL}_ln{round(length * 1000)}"


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Delay:
    vdd: float
    length: float
    edge: str
    delay: float               # s, 50% of the stage's input to 50% of its output; may be negative
    capacitance: float         # F, C_g


def rails(copy: Copy, stage: int) -> float:
    """The rail a stage output ends nearer: stage 0 is the input, which ends high on a rising copy."""
    ends_high = (stage % 2 == 0) == (copy.edge == "rise")
    return copy.vdd if ends_high else 0.0


def partner(copy: Copy, copies: list) -> Copy:
    """The copy of the other edge at the same supply and length, whose starting state this one ends in."""
    for other in copies:
        if other.vdd == copy.vdd and other.length == copy.length and other.edge != copy.edge:
            return other
    raise FitError(f"{copy.where}: its session holds no copy of the other edge")


def settled(plot, copy: Copy, other: Copy) -> bool:
    """Every stage output within SETTLE_BAND of VDD of the level it ends at.

    That level is the operating point of the state the edge leads to, read
    at the start of the other edge's copy.  It is not the rail itself: at
    0.20 V a leaky long nMOS holds a high output 2.7% below VDD.
    """
    for stage in range(1, STAGES + 1):
        level = float(np.asarray(plot[f"v({_nodes(other, stage)})"])[0])
        if abs(level - rails(copy, stage)) > 0.5 * copy.vdd:
            raise FitError(f"{copy.where}: stage {stage} of the {other.edge} copy starts at {level:.4g} V, nearer "
                           f"the other rail than {rails(copy, stage):g} V, so the chain holds no logic level there")
        if not measure.settled(plot[f"v({_nodes(copy, stage)})"], level, copy.vdd, SETTLE_BAND):
            return False
    return True


def stage_delay(plot, copy: Copy) -> float:
    """50%-to-50% delay of the measured stage, from the raw file."""
    time = plot.scale
    half = copy.vdd / 2
    inside = _nodes(copy, MEASURED_STAGE - 1)
    output = _nodes(copy, MEASURED_STAGE)
    out_direction = measure.RISE if rails(copy, MEASURED_STAGE) > 0 else measure.FALL
    try:
        t_in = measure.first_crossing(time, plot[f"v({inside})"], half, -out_direction, name=copy.where)
        t_out = measure.first_crossing(time, plot[f"v({output})"], half, out_direction, name=copy.where)
    except (measure.MeasureError, KeyError) as error:
        raise FitError(f"{copy.where}: {error}") from error
    return t_out - t_in


def unsettled(plot, session: Session) -> list:
    return [copy for copy in session.copies if not settled(plot, copy, partner(copy, session.copies))]


def run_bench(sessions: list, workers: int) -> list:
    """Delays of every copy; a session runs again with its stop doubled until every copy has settled.

    A session whose next stop would pass CAP_STEPS maximum steps while a copy
    is still unsettled is an error naming those copies.
    """
    found = {}
    pending = list(sessions)
    attempt = 0
    while pending:
        capped = [session for session in pending if session.capped(attempt)]
        if capped:
            names = [copy.where for session in capped for copy in session.copies if copy not in found]
            raise FitError(f"K bench: unsettled within the cap of {CAP_STEPS} maximum steps: {', '.join(names[:6])}"
                           + (f" and {len(names) - 6} more" if len(names) > 6 else ""))
        results = ngspice.run_all([chain_job(session, attempt) for session in pending], workers, label="K bench")
        still = []
        for session, result in zip(pending, results):
            plot = _single(result.files["chain.raw"])
            if unsettled(plot, session):
                still.append(session)
                continue
            for copy in session.copies:
                found[copy] = Delay(copy.vdd, copy.length, copy.edge, stage_delay(plot, copy), copy.capacitance)
        pending = still
        attempt += 1
    return [found[copy] for session in sessions for copy in session.copies]


def _single(path):
    plots = raw.read(path)
    if len(plots) != 1:
        raise FitError(f"{path} holds {len(plots)} plots, not one transient")
    return plots[0]


# ---------------------------------------------------------------------------
# K
# ---------------------------------------------------------------------------

@dataclass
class KFit:
    length: float
    edge: str
    k: float
    k_stderr: float
    vdd_range: tuple
    points: int
    excluded: list             # (VDD, reason)
    compared: list = field(default_factory=list)     # (VDD, transient delay, fitted delay)
    driver: str = ""                                  # the law of the device that drives the edge
    gate_top: float = math.nan                        # V, top of that law's fitted gate range
    capacitances: dict = field(default_factory=dict)  # VDD -> C_g in F

    @property
    def where(self) -> str:
        return f"K of the {self.edge} edge at Ln {self.length:g} um"

    @property
    def worst_pct(self) -> float:
        return max(abs(fitted / measured - 1) * 100 for _, measured, fitted in self.compared)

    def record(self) -> dict:
        return {"length_um": self.length, "edge": self.edge, "driver": self.driver, "k": self.k,
                "k_stderr": self.k_stderr, "vdd_range_v": list(self.vdd_range), "points": self.points,
                "on_current_extrapolated_above_v": self.gate_top,
                "excluded": [{"vdd_v": vdd, "reason": reason} for vdd, reason in self.excluded],
                "worst_delay_pct": self.worst_pct,
                "delays": [{"vdd_v": vdd, "transient_s": measured, "fitted_s": fitted,
                            "capacitance_f": self.capacitances[vdd]} for vdd, measured, fitted in self.compared]}


def law_delay(law: LawFit, capacitance: float, vdd: float, k: float = 1.0) -> float:
    """t_d = K C_g VDD / I_L exp(-VDD / (n U_T))."""
    return k * capacitance * vdd / law.leakage(vdd) * math.exp(-vdd / (law.n * UT))


def fit_range(delays: list, law: LawFit) -> tuple:
    """The supplies K is fitted over: above the last non-positive delay, and where I_L is in the law's range."""
    ordered = sorted(delays, key=lambda item: item.vdd)
    excluded, kept = [], []
    last_negative = max((item.vdd for item in ordered if not item.delay > 0), default=None)
    for item in ordered:
        if last_negative is not None and item.vdd <= last_negative:
            reason = ("the 50%-to-50% delay is not positive" if not item.delay > 0
                      else "below a supply whose 50%-to-50% delay is not positive")
            excluded.append((item.vdd, reason))
        elif not law.vds_range[0] <= item.vdd <= law.vds_range[1]:
            excluded.append((item.vdd, f"VDD outside the fitted VDS range of {law.where}"))
        elif not law.vgs_range[0] <= 0.0 <= law.vgs_range[1]:
            excluded.append((item.vdd, f"VGS = 0 outside the fitted VGS range of {law.where}"))
        else:
            kept.append(item)
    return kept, excluded


def fit_k(delays: list, law: LawFit, max_evaluations: int = K_EVALUATIONS) -> KFit:
    """K of one length and edge from its delays over the supplies, with the law of its driving device."""
    if not delays:
        raise FitError(f"K at {law.where}: no delay was measured")
    lengths, edges = {item.length for item in delays}, {item.edge for item in delays}
    if len(lengths) != 1 or len(edges) != 1:
        raise FitError(f"K at {law.where}: delays of several lengths or edges were given to one fit")
    length, edge = lengths.pop(), edges.pop()
    place = f"K of the {edge} edge at Ln {length:g} um ({law.where})"
    kept, excluded = fit_range(delays, law)
    if len(kept) < MIN_K_POINTS:
        raise FitError(f"{place}: {len(kept)} supplies lie in its fit range, fewer than {MIN_K_POINTS}")
    base = np.array([law_delay(law, item.capacitance, item.vdd) for item in kept])
    measured = np.array([item.delay for item in kept])
    target = np.log(measured / base)

    params = lmfit.Parameters()
    params.add("ln_k", value=0.0)
    result = lmfit.minimize(lambda p: p["ln_k"].value - target, params, method="leastsq", max_nfev=max_evaluations)
    if not result.success or result.nfev > max_evaluations:
        raise FitError(f"{place}: the fit did not converge within {max_evaluations} evaluations ({result.message})")
    if not result.errorbars:
        raise FitError(f"{place}: the fit gave no standard error")
    k = float(np.exp(result.params["ln_k"].value))
    compared = [(item.vdd, item.delay, k * value) for item, value in zip(kept, base)]
    return KFit(length, edge, k, k * float(result.params["ln_k"].stderr), (kept[0].vdd, kept[-1].vdd), len(kept),
                excluded, compared, law.where, law.vgs_range[1], {item.vdd: item.capacitance for item in kept})
