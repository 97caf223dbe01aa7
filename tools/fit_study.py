#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# fit_study.py  weak-inversion law forms against the device tables
# ---------------------------------------------------------------------------
"""For each flavour, width and length, the worst grid residual of the law over
its weak-inversion rectangle and the gate top at which it first holds a
tolerance, for a drain range and with or without the eta2 term.

    python3 tools/fit_study.py [--vds-low V] [--linear] [FLAVOUR ...]
"""

import argparse
import sys

import numpy as np

from rockbottom import ngspice
from rockbottom.devices import tables
from rockbottom.devices.tables import UT
from rockbottom.fit import law


def residual_pct(vgs, vds, current, quadratic: bool) -> float:
    target = np.log(current) - np.log(-np.expm1(-vds / UT))
    columns = [np.ones(vgs.size), vgs, vds] + ([vds ** 2] if quadratic else [])
    design = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(design, target, rcond=None)
    return float(np.max(np.abs(np.expm1(design @ solution - target))) * 100)


def study(table: tables.Table, width: float, length: float, vds_range: tuple, quadratic: bool,
          tolerance: float = law.FIT_TOLERANCE_PCT) -> tuple:
    """(weak top, residual over the whole rectangle, narrowed top or None, its residual)."""
    w = law.width_index(table, width, length)
    l = law.length_index(table, width, length)
    span = law.fit_range(table.stored["gm_id"][w, l, 0], table.vds, law.where(table.flavour.name, width, length),
                         vds_range, min_points=1)
    current = np.exp(table.stored["id_w"][w, l, 0]) * -np.expm1(-table.vds / UT)[:, None] * width

    def at(high):
        columns = np.arange(span.low, high + 1)
        vgs, vds = np.meshgrid(table.vgs[columns], table.vds[span.rows])
        return residual_pct(vgs.ravel(), vds.ravel(), current[np.ix_(span.rows, columns)].ravel(), quadratic)

    whole = at(span.high)
    for high in range(span.high, span.low, -1):
        error = at(high)
        if error <= tolerance:
            return float(table.vgs[span.high]), whole, float(table.vgs[high]), error
    return float(table.vgs[span.high]), whole, None, at(span.low + 1)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--vds-low", type=float, default=law.VDS_RANGE_V[0])
    parser.add_argument("--linear", action="store_true", help="the method's law, without eta2")
    parser.add_argument("flavour", nargs="*")
    args = parser.parse_args(argv)
    vds_range = (args.vds_low, law.VDS_RANGE_V[1])
    for name in args.flavour or tables.FLAVOURS:
        item = tables.flavour(name)
        result = ngspice.run_all([tables.sweep_job(item)], 1, label="tables")[0]
        table = tables.derive(item, result.files)
        missed = 0
        for width in item.widths:
            for length in table.lengths:
                top, whole, narrowed, error = study(table, width, float(length), vds_range, not args.linear)
                missed += narrowed is None
                shown = "none" if narrowed is None else f"{narrowed:.2f} V"
                print(f"{name} W {width:g} L {length:g}: weak top {top:.2f} V, {whole:.2f}%; holds "
                      f"{law.FIT_TOLERANCE_PCT:g}% from top {shown} ({error:.2f}%)")
        print(f"{name}: {missed} fits hold {law.FIT_TOLERANCE_PCT:g}% at no top", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
