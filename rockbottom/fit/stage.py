# ---------------------------------------------------------------------------
# stage.py  the fits of every flavour, width and length, K, and fits.json
# ---------------------------------------------------------------------------

import json
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import ngspice
from ..devices import tables
from . import delay, law
from .law import FitError

IL_REPORTED_V = 0.40           # the supply whose I_L the summaries and plots give


@dataclass
class Fits:
    laws: list                 # law.LawFit, in flavour, width and length order
    k_fits: list               # delay.KFit, in length then edge order
    k_lengths: tuple
    delays: list               # delay.Delay of every copy of the K bench

    def law_of(self, flavour: str, width: float, length: float) -> law.LawFit:
        for item in self.laws:
            if item.flavour == flavour and abs(item.width - width) < 1e-9 and abs(item.length - length) < 1e-9:
                return item
        raise FitError(f"{law.where(flavour, width, length)}: no law was fitted")


def _say(text: str) -> None:
    print(f"rockbottom: {text}", file=sys.stderr, flush=True)


def _derive(name: str, workers: int) -> tables.Table:
    item = tables.flavour(name)
    result = ngspice.run_all([tables.sweep_job(item)], workers, label="tables")[0]
    return tables.derive(item, result.files)


def k_lengths(lengths) -> tuple:
    """The lengths of K: those of the fits, or every length of the table of the chain's nMOS."""
    if lengths is not None:
        return tuple(lengths)
    devices = delay.chain_devices()
    return tuple(float(value) for value in tables.GRID.lengths_of(tables.flavour(devices["n"].flavour)))


def fit_all(lengths, workers: int = 1, say=_say) -> Fits:
    """Every law of the tables at the given lengths (None: every table length), then K on its bench.

    The two flavours of the chain are derived first and held together while
    the bench is planned, so at most two tables are in memory at once.
    """
    devices = delay.chain_devices()
    chain = [devices["n"].flavour, devices["p"].flavour]
    order = chain + [name for name in tables.FLAVOURS if name not in chain]
    fixed = {devices["p"].flavour: devices["p"].length}
    laws, held = {}, {}
    for name in order:
        table = _derive(name, workers)
        fitted = law.fit_flavour(table, lengths)
        extra = fixed.get(name)
        if extra is not None and not any(abs(item.length - extra) < 1e-9 for item in fitted):
            width = devices["p"].width
            fitted.append(law.fit_law(table, width, extra))
        laws[name] = fitted
        worst = max(fitted, key=lambda item: item.worst_residual_pct)
        say(f"fit: {name}: {len(fitted)} laws, worst residual {worst.worst_residual_pct:.2f}% at {worst.where}")
        if name in chain:
            held[name] = table
        del table
        if len(held) == len(chain):
            sessions = delay.plan(k_lengths(lengths), held[chain[0]], held[chain[1]], devices=devices)
            held.clear()

    copies = sum(len(session.copies) for session in sessions)
    say(f"fit: K bench of {copies} copies in {len(sessions)} sessions on {workers} workers")
    delays = delay.run_bench(sessions, workers)
    ordered = [item for name in tables.FLAVOURS for item in laws[name]]
    fits = Fits(ordered, [], k_lengths(lengths), delays)
    for length in fits.k_lengths:
        for edge in delay.EDGES:
            driver = devices["n"] if edge == "fall" else devices["p"]
            driving = fits.law_of(driver.flavour, driver.width, delay.device_length(driver, length))
            chosen = [item for item in delays if item.edge == edge and abs(item.length - length) < 1e-9]
            fits.k_fits.append(delay.fit_k(chosen, driving))
    return fits


def record(fits: Fits, source: str) -> dict:
    return {
        "generator": "rockbottom fit",
        "configuration": source,
        "law": "I_D = I_0 exp((VGS + eta VDS + eta2 VDS^2) / (n U_T)) (1 - exp(-VDS / U_T)), pMOS in VSG and VSD, "
               "VSB = 0",
        "delay_law": "t_d = K C_g VDD / I_L exp(-VDD / (n U_T))",
        "units": "currents in A for the device's own width (I_0, I_L), biases in V with a pMOS in VSG and VSD, "
                 "eta2 in 1/V, delays in s, capacitances in F",
        "on_current": "t_d reads the law at VGS = VDD, which lies above a fit's gate range for every supply past "
                      "on_current_extrapolated_above_v, so K holds the extrapolation there",
        "u_t_v": tables.UT, "temperature_c": tables.TEMP_C, "weak_fraction": law.WEAK_FRACTION,
        "vds_range_v": list(law.VDS_RANGE_V), "fit_tolerance_pct": law.FIT_TOLERANCE_PCT,
        "min_points": law.MIN_POINTS,
        "fits": [item.record() for item in fits.laws],
        "k": [item.record() for item in fits.k_fits],
    }


def write(fits: Fits, folder: Path, source: str) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "fits.json"
    partial = path.with_name(f".{path.stem}.{os.getpid()}.partial{path.suffix}")
    try:
        partial.write_text(json.dumps(record(fits, source), indent=1) + "\n")
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)
    return path
