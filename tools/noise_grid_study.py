#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# noise_grid_study.py  gate points of the noise rows from a 5 mV sweep
# ---------------------------------------------------------------------------

import argparse
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rockbottom import ngspice  # noqa: E402
from rockbottom.devices import noise, tables  # noqa: E402

STEP_V    = 0.005
BASE_STEP = 10               # study points between base grid points (50 mV)
TARGET    = 0.03


class StudyError(Exception):
    pass


def study_grid() -> noise.NoiseGrid:
    low, high = noise.NOMINAL_VGS
    count = int(round((high - low) / STEP_V)) + 1
    return noise.NoiseGrid(tuple(float(value) for value in np.round(low + STEP_V * np.arange(count), 6)),
                           noise.NOISE_VDS)


def interval_worst(rows: np.ndarray, kept: list) -> np.ndarray:
    """Worst relative miss of log-linear interpolation between kept points, at every study point inside."""
    worst = np.zeros(len(kept) - 1)
    for number, (low, high) in enumerate(zip(kept[:-1], kept[1:])):
        if high - low < 2:
            continue
        share = (np.arange(low + 1, high) - low) / (high - low)
        line = rows[:, [low]] * (1 - share) + rows[:, [high]] * share
        worst[number] = np.max(np.abs(np.expm1(line - rows[:, low + 1:high])))
    return worst


def gained(rows: np.ndarray, target: float = TARGET, base: int = BASE_STEP) -> list:
    """Indices of the study points kept: every base-th one, then the middle of the worst interval until all meet target."""
    size = rows.shape[1]
    if size < 2 or base < 1:
        raise StudyError(f"a study row of {size} points cannot be cut every {base}")
    kept = sorted(set(range(0, size, base)) | {size - 1})
    while True:
        worst = interval_worst(rows, kept)
        number = int(np.argmax(worst))
        if worst[number] <= target:
            return kept
        low, high = kept[number], kept[number + 1]
        if high - low < 2:
            raise StudyError(f"an interval of one study step still misses {worst[number] * 100:.2f}%")
        kept.insert(number + 1, (low + high) // 2)


def study(names, workers: int, target: float) -> dict:
    grid = study_grid()
    chosen = [tables.flavour(name) for name in names]
    groups = [noise.session_jobs(item, grid) for item in chosen]
    results = ngspice.run_all([job for group in groups for job in group], workers, label="noise study")
    found, start = {}, 0
    for item, group in zip(chosen, groups):
        session = noise.read_sessions(item, [result.files for result in results[start:start + len(group)]], grid)
        start += len(group)
        rows = np.concatenate([session.stored[part].reshape(-1, len(grid.vgs)) for part in noise.STORED])
        kept = gained(rows, target)
        base = {round(value, 6) for value in noise.BASE_VGS}
        found[item.name] = tuple(float(grid.vgs[index]) for index in kept if round(grid.vgs[index], 6) not in base)
        print(f"{item.name}: {len(kept)} gate points, worst {interval_worst(rows, kept).max() * 100:.2f}%",
              file=sys.stderr)
    return found


def midpoints(values) -> tuple:
    values = np.asarray(values, dtype=float)
    return tuple(float(value) for value in np.round((values[:-1] + values[1:]) / 2, 6))


def interval_study(names, workers: int, target: float, axis: str) -> dict:
    """Worst miss of each table's look-up at the midpoints of its L or VDS intervals, against sessions there."""
    chosen = [tables.flavour(name) for name in names]
    grids = {item.name: noise.grid_of(item) for item in chosen}
    if axis == "L":
        middles = {name: replace(grid, lengths=midpoints(grid.lengths)) for name, grid in grids.items()}
    elif axis == "VDS":
        middles = {name: replace(grid, vds=midpoints(grid.vds)) for name, grid in grids.items()}
    else:
        raise StudyError(f"axis {axis!r} is not one of VGS, L, VDS")
    groups = [noise.session_jobs(item, middles[item.name]) for item in chosen]
    results = ngspice.run_all([job for group in groups for job in group], workers, label="noise study")
    start = 0
    low, high = noise.NOMINAL_VGS
    found = {}
    for item, group in zip(chosen, groups):
        table = noise.derived(item.name, workers)
        middle = middles[item.name]
        session = noise.read_sessions(item, [result.files for result in results[start:start + len(group)]], middle)
        start += len(group)
        gate, drain, _ = item.bias_names
        lengths, vds = middle.lengths_of(item), middle.vds
        chosen_vgs = np.array([value for value in middle.vgs if low <= value <= high])
        picked = np.isin(np.array(middle.vgs), chosen_vgs)
        misses = []
        for number in range(len(lengths) if axis == "L" else len(vds)):
            worst = 0.0
            for w, width in enumerate(item.widths):
                for l, length in enumerate(lengths):
                    for d, bias in enumerate(vds):
                        if (l if axis == "L" else d) != number:
                            continue
                        for quantity, parts in noise.PARTS.items():
                            truth = sum(np.exp(session.stored[part][w, l, d][picked]) for part in parts) * width
                            found_value = table.lookup(quantity, length, width, **{gate: chosen_vgs, drain: bias}) * width
                            worst = max(worst, float(np.max(np.abs(found_value / truth - 1))))
            misses.append(worst)
            middle_value = lengths[number] if axis == "L" else vds[number]
            print(f"{item.name} {axis} {middle_value:g}: {worst * 100:.2f}%", file=sys.stderr)
        values = lengths if axis == "L" else vds
        found[item.name] = tuple(float(value) for value, miss in zip(values, misses) if miss > target)
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="gate points that the noise rows need, from a 5 mV study sweep")
    parser.add_argument("flavour", nargs="*", default=list(tables.FLAVOURS))
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--target", type=float, default=TARGET, help="largest miss between kept points (0.03)")
    parser.add_argument("--axis", choices=("VGS", "L", "VDS"), default="VGS",
                        help="VGS: gate points from a 5 mV sweep; L, VDS: midpoints that miss the target")
    args = parser.parse_args(argv)
    try:
        if args.axis == "VGS":
            found = study(args.flavour, args.jobs, args.target)
        else:
            found = interval_study(args.flavour, args.jobs, args.target, args.axis)
    except (StudyError, tables.TableError, ngspice.NgspiceError) as error:
        print(f"noise_grid_study: {error}", file=sys.stderr)
        return 1
    print(f"GAINED_{'VGS' if args.axis == 'VGS' else args.axis} = {{")
    for name, values in found.items():
        text = ", ".join(f"{value:g}" for value in values)
        print(f'    "{name}": ({text}),')
    print("}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
