#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# grid_study.py  table interpolation error at interval midpoints
# ---------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rockbottom import interp, ngspice  # noqa: E402
from rockbottom.devices import tables  # noqa: E402

FLOORS = {"id_w": 1e-17, "cgg": 5e-17, "cgs": 5e-17, "cgd": 5e-17, "cdd": 5e-17}
AXES = ("L", "VSB")


class StudyError(Exception):
    pass


@dataclass
class IntervalError:
    flavour: str
    quantity: str
    low: float
    high: float
    error_pct: float
    where: str


def midpoints(axis) -> tuple:
    values = np.asarray(axis, dtype=float)
    return tuple(np.round((values[:-1] + values[1:]) / 2, 6))


def study_grid(flavour: tables.Flavour, axis: str) -> tables.Grid:
    """The default grid with one axis moved to the midpoints of its intervals."""
    if axis == "L":
        return replace(tables.GRID, lengths=midpoints(flavour.lengths))
    if axis == "VSB":
        # The first VSB value stays 0, where each session reads its junction table
        return replace(tables.GRID, vsb=(0.0,) + midpoints(tables.VSB))
    raise StudyError(f"axis {axis!r} is not one of {', '.join(AXES)}")


def interval_errors(base: tables.Table, middle: tables.Table, quantity: str, axis: str) -> list:
    """Worst error of linear interpolation in base at each midpoint interval of middle, VDS = 0 left out."""
    if axis not in AXES:
        raise StudyError(f"axis {axis!r} is not one of {', '.join(AXES)}")
    values = middle.values(quantity)
    floor = FLOORS.get(quantity, 0.0)
    vds, vgs = np.meshgrid(middle.vds[1:], middle.vgs, indexing="ij")
    found = {}
    for w, width in enumerate(base.flavour.widths):
        for l, length in enumerate(middle.lengths):
            for v, vsb in enumerate(middle.vsb):
                key = length if axis == "L" else vsb
                if axis == "VSB" and v == 0:
                    continue
                biases = dict(zip(base.flavour.bias_names, (vgs, vds, vsb)))
                table = base.lookup(quantity, length, width, **biases)
                direct = values[w, l, v, 1:]
                reference = np.maximum(np.abs(direct), floor / width)
                if not np.all(np.isfinite(table)) or not np.all(np.isfinite(direct)) or np.any(reference == 0):
                    raise StudyError(f"{base.flavour.name} {quantity} at L {length:g} W {width:g} VSB {vsb:g}: "
                                     "a value is not finite or has no reference")
                error = np.abs(table - direct) / reference * 100
                index = np.unravel_index(int(np.argmax(error)), error.shape)
                if key not in found or error[index] > found[key][0]:
                    found[key] = (float(error[index]), f"W {width:g} L {length:g} VSB {vsb:g} "
                                  f"VDS {vds[index]:g} VGS {vgs[index]:g}")
    axis_values = base.lengths if axis == "L" else base.vsb
    results = []
    for key in sorted(found):
        high = int(np.searchsorted(axis_values, key))
        results.append(IntervalError(base.flavour.name, quantity, float(axis_values[high - 1]),
                                     float(axis_values[high]), *found[key]))
    if not results:
        raise StudyError(f"{base.flavour.name} {quantity}: no midpoint was compared")
    return results


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="interpolation error of the device tables at interval midpoints")
    parser.add_argument("--axis", choices=AXES, required=True)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("flavour", nargs="*")
    args = parser.parse_args(argv)
    try:
        chosen = [tables.flavour(name) for name in (args.flavour or tables.FLAVOURS)]
        for item in chosen:
            base = tables.build([item.name], args.jobs)[item.name]
            middle = tables.build([item.name], args.jobs, study_grid(item, args.axis))[item.name]
            for quantity in tables.QUANTITIES:
                for found in interval_errors(base, middle, quantity, args.axis):
                    print(f"{found.flavour:14s} {quantity:6s} {args.axis} {found.low:g} to {found.high:g}  "
                          f"{found.error_pct:7.2f}%  at {found.where}")
            del base, middle
    except (StudyError, tables.TableError, interp.InterpolationError, ngspice.NgspiceError,
            ngspice.DeckError) as error:
        print(f"grid_study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
