# ---------------------------------------------------------------------------
# cli.py  rockbottom command and its stages
# ---------------------------------------------------------------------------

import argparse
import contextlib
import json
import os
import shutil
import sys
import time
from pathlib import Path

from . import config, interp, kit, lock, measure, ngspice, plots, raw
from .cells import netlists
from .devices import noise, tables
from .fit import law as fit_law
from .fit import stage as fit_stage
from .liberty import characterise, refine
from .liberty.deliver import (DeliverError, check_abc_reads, check_covers, check_delivered, delivered_text,
                              index_misses, read_omissions)

ROOT = ngspice.ROOT
DEFAULT_CONFIG = ROOT / "configs" / "default.toml"
CI_CONFIG = ROOT / "configs" / "ci.toml"
PENDING = ROOT / "signoff" / "pending"

NOT_BUILT = {
    "energy": "rb:energy:model",
    "timing": "rb:timing:adder",
    "report": "rb:report",
}


def _workers(value: int | None) -> int:
    return value or len(os.sched_getaffinity(0))


def _specs(path: Path) -> list:
    return characterise.library_specs(config.load(path))


def _partial(path: Path) -> Path:
    return path.with_name(f".{path.stem}.{os.getpid()}.partial{path.suffix}")


def _write(path: Path, text: str) -> None:
    """Writes beside the target and renames, so a reader never sees half a file."""
    partial = _partial(path)
    try:
        partial.write_text(text)
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)


def _deliver(path: Path, text: str | None, corner: str, listed) -> dict | None:
    """Checks the delivered library beside its target, and only then replaces the old one."""
    if text is None:
        path.unlink(missing_ok=True)
        check_delivered(path, corner, listed)
        return None
    partial = _partial(path)
    try:
        partial.write_text(text)
        check_delivered(partial, corner, listed)
        check_abc_reads(partial)
        covers = check_covers(partial)
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)
    return covers


def _shown(path: Path) -> str:
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def _say(text: str) -> None:
    print(f"rockbottom: {text}", file=sys.stderr, flush=True)


# ---------------------------------------------------------------------------
# Stages
# ---------------------------------------------------------------------------

def stage_raw(args) -> None:
    for plot in raw.read(args.file):
        print(f"{plot.plotname}: {plot.npoints} points, flags {' '.join(sorted(plot.flags))}")
        for name, kind in plot.variables:
            print(f"  {name:30s} {kind}")


def stage_cells(args) -> None:
    if args.extract:
        for path in netlists.extract(args.cell or None):
            _say(f"wrote {_shown(path)}")
        return
    for spec in _specs(args.config):
        for variant in spec.variants:
            netlists.write_variant(variant.cell, variant.lnmos, build() / "netlists",
                                kit_named=variant.subckt.startswith(kit.KIT_PREFIX))
    _say(f"wrote cell netlists under {_shown(build() / 'netlists')}")


def stage_tables(args) -> None:
    chosen = [tables.flavour(name) for name in (args.flavour or tables.FLAVOURS)]
    workers = _workers(args.jobs)
    folder = tables.tables_dir()
    _say(f"sweeping {len(chosen)} device flavours and their noise on {workers} workers")
    grid = tables.GRID
    jobs = [tables.sweep_job(item, grid) for item in chosen]
    noise_jobs = [noise.session_jobs(item, noise.grid_of(item)) for item in chosen]
    results = ngspice.run_all(jobs + [job for group in noise_jobs for job in group], workers, label="tables")
    noise_results, start = [], len(jobs)
    for group in noise_jobs:
        noise_results.append(results[start:start + len(group)])
        start += len(group)

    # One flavour in memory at a time; a table takes up to 0.6 GB
    for item, job, result, noise_group, noise_result in zip(chosen, jobs, results, noise_jobs, noise_results):
        table = tables.derive(item, result.files, grid)
        written = tables.write(table, ngspice.cache_key(job.deck), folder)
        picture = plots.device_curves(table, build() / "reports" / "tables" / f"{item.name}.png")
        points = table.stored["id_w"].size
        _say(f"{item.name}: {len(table.lengths)} lengths by {len(item.widths)} widths, {points} points, "
             f"described in {', '.join(_shown(path) for path in written)}, curves in {_shown(picture)}")

        noise_table = noise.derive(item, [found.files for found in noise_result], noise.grid_of(item), table)
        described = noise.write(noise_table, [ngspice.cache_key(found.deck) for found in noise_group], folder)
        picture = plots.noise_curves(noise_table, table, build() / "reports" / "tables" / f"{item.name}_noise.png")
        flagged = int(noise_table.flagged.sum())
        _say(f"{item.name}: noise at {noise_table.flagged.size} points, {flagged} with a 10 MHz density that is "
             f"not flat, described in {_shown(described)}, gate-referred curves in {_shown(picture)}")
        del table, noise_table


def stage_liberty(args) -> None:
    specs = _specs(args.config)
    header = kit.read_liberty_header(kit.kit_liberty())
    omissions = read_omissions(PENDING)
    workers = _workers(args.jobs)
    folders = {name: build() / name for name in ("netlists", "lib", "lib/candidate", "liberty")}
    for folder in folders.values():
        folder.mkdir(parents=True, exist_ok=True)

    for spec in specs:
        start = time.monotonic()
        _say(f"{spec.name}: characterising {len(spec.variants)} cells on {workers} workers")
        for variant in spec.variants:
            netlists.write_variant(variant.cell, variant.lnmos, folders["netlists"],
                                kit_named=variant.subckt.startswith(kit.KIT_PREFIX))
        data = characterise.characterise(spec, header, workers)
        for run in data.drive:
            _say(f"{spec.name}: input {run.input:.4g} s drives {run.output:.4g} s out at "
                 f"{data.loads[-1]:.4g} F ({run.where})")
        _say(f"{spec.name}: transition index {data.slews[0]:.4g} to {data.slews[-1]:.4g} s, load index "
             f"{data.loads[0]:.4g} to {data.loads[-1]:.4g} F, {len(data.reruns())} of {data.copies()} copies run again "
             f"alone for fewer than {characterise.measure.EDGE_POINTS} edge points")
        for cell_data in data.cells:
            for group in cell_data.groups:
                worst = group.rounds[-1]["worst"]
                _say(f"{spec.name}: {group.label} index {len(group.slews)} by {len(group.loads)} after "
                     f"{len(group.rounds)} rounds, worst centre {worst.table} {worst.error_pct:+.2f}%"
                     + (", MISSED" if group.missed else ""))
        candidate = characterise.liberty_text(data, header)
        _write(folders["lib/candidate"] / spec.file_name, candidate)
        _write(folders["liberty"] / f"{spec.name}.json", json.dumps(characterise.record(data), indent=1))
        picture = plots.library_tables(data, build() / "reports" / "liberty" / f"{spec.name}.png")
        _say(f"{spec.name}: tables plotted in {_shown(picture)}")

        corner = spec.corner.name
        listed = omissions.of(spec.signoff)
        try:
            for name in index_misses(data, listed):
                _say(f"{spec.name}: note: {name} is listed as left out but met every index this run; "
                     "its row stands only if another check misses")
        except characterise.LibertyError:
            (folders["lib"] / spec.file_name).unlink(missing_ok=True)
            raise

        text, left_out = delivered_text(candidate, corner, listed)
        if text is None:
            _say(f"{spec.name}: corner {corner} is left out of {spec.signoff} by signoff/pending; no delivered file")
        covers = _deliver(folders["lib"] / spec.file_name, text, corner, listed)
        if covers:
            _say(f"{spec.name}: largest output transition {covers['largest_transition_s']:.4g} s "
                 f"({covers['largest_transition_at']}) is {covers['ratio']:.3f} of the smallest transition index "
                 f"top {covers['smallest_index_top_s']:.4g} s")
        for name in left_out:
            _say(f"{spec.name}: {name} left out of {spec.signoff}, as signoff/pending lists it")
        _say(f"{spec.name}: done in {time.monotonic() - start:.0f} s")


def stage_fit(args) -> None:
    run = config.load(args.config)
    workers = _workers(args.jobs)
    start = time.monotonic()
    shown = "every table length" if run.fit_lengths is None else \
        "Ln " + ", ".join(f"{length:g}" for length in run.fit_lengths) + " um"
    _say(f"fit: weak-inversion laws and K at {shown} on {workers} workers")
    fits = fit_stage.fit_all(run.fit_lengths, workers)
    folder = build() / "fits"
    written = fit_stage.write(fits, folder, _shown(Path(args.config)))
    pictures = plots.fit_laws(fits.laws, build() / "reports" / "fit", fit_stage.IL_REPORTED_V)
    pictures.append(plots.delay_constants(fits.k_fits, build() / "reports" / "fit" / "k.png"))
    for item in fits.k_fits:
        _say(f"fit: {item.where} = {item.k:.4f} over VDD {item.vdd_range[0]:.3f} to {item.vdd_range[1]:.3f} V, "
             f"worst fitted delay {item.worst_pct:.2f}%")
    _say(f"fit: wrote {_shown(written)} and {len(pictures)} plots under {_shown(build() / 'reports' / 'fit')} "
         f"in {time.monotonic() - start:.0f} s")


def stage_not_built(args) -> None:
    raise SystemExit(f"rockbottom {args.stage}: this stage is not built yet; "
                     f"signoff/pending lists it as {NOT_BUILT[args.stage]}")


FLAVOUR_CHECKS = ("devices", "noise")


def stage_check(args) -> None:
    if args.seed is not None and args.what != "offgrid":
        raise SystemExit(f"rockbottom check {args.what}: --seed applies to the offgrid check only")
    if args.flavour and args.what not in FLAVOUR_CHECKS:
        raise SystemExit(f"rockbottom check {args.what}: device flavours are named only to the "
                         f"{' and '.join(FLAVOUR_CHECKS)} checks")
    for name in args.flavour:
        if name not in tables.FLAVOURS:
            raise SystemExit(f"rockbottom check {args.what}: no device flavour {name!r}; "
                             f"the tables hold {', '.join(tables.FLAVOURS)}")
    if len(set(args.flavour)) != len(args.flavour):
        raise SystemExit(f"rockbottom check {args.what}: a flavour is named twice")
    if args.summary is not None and args.flavour and set(args.flavour) != set(tables.FLAVOURS):
        raise SystemExit(f"rockbottom check {args.what}: --summary writes the committed summary of all four "
                         "flavours, so it is refused with a subset")
    if args.config is not None and args.what != "fit":
        raise SystemExit(f"rockbottom check {args.what}: --config applies to the fit check only")
    if args.what == "fit":
        from .fit import check
        if args.config is None:
            args.config = DEFAULT_CONFIG
        sys.exit(check.main(args))
    if args.what == "offgrid":
        from .liberty import offgrid
        if args.seed is None:
            args.seed = offgrid.SEED
        sys.exit(offgrid.main(args))
    if args.what == "devices":
        from .devices import tablecheck
        sys.exit(tablecheck.main(args))
    if args.what == "noise":
        from .devices import noisecheck
        sys.exit(noisecheck.main(args))
    if args.what == "mapping":
        from .timing import mapping
        sys.exit(mapping.main(args))
    from .liberty import checks
    sys.exit(checks.main(args))


def build() -> Path:
    return ngspice.build_dir()


# ---------------------------------------------------------------------------
# Jobs
# ---------------------------------------------------------------------------

def job(args, path: Path, fresh: bool) -> None:
    _specs(path)
    if fresh:
        for name in ("tables", "fits", "netlists", "lib", "liberty"):
            shutil.rmtree(build() / name, ignore_errors=True)
    args.config = path
    args.flavour = []
    steps = [("tables", stage_tables), ("fit", stage_fit), ("liberty", stage_liberty)]
    for name, step in steps:
        start = time.monotonic()
        step(args)
        _say(f"stage {name} took {time.monotonic() - start:.0f} s")
    _say("stages not built yet: " + ", ".join(sorted(NOT_BUILT)) + " (see signoff/pending)")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="rockbottom", description="Sub-threshold Liberty for length-biased sky130 cells")
    sub = top.add_subparsers(dest="command", required=True)

    command = sub.add_parser("raw", help="list the plots and vectors of an ngspice raw file")
    command.add_argument("file", type=Path)
    command.set_defaults(func=stage_raw)

    command = sub.add_parser("cells", help="write cell variant netlists, or regenerate templates with --extract")
    command.add_argument("--extract", action="store_true", help="regenerate cells/*.spice from signoff extract")
    command.add_argument("--config", type=Path, default=DEFAULT_CONFIG)
    command.add_argument("cell", nargs="*")
    command.set_defaults(func=stage_cells)

    command = sub.add_parser("tables", help="sweep the device flavours and write gm/ID, C-V and noise tables")
    command.add_argument("--jobs", type=int)
    command.add_argument("flavour", nargs="*", help=f"one of {', '.join(tables.FLAVOURS)}; all when none is given")
    command.set_defaults(func=stage_tables)

    command = sub.add_parser("fit", help="fit the weak-inversion law of every flavour, width and length, and K")
    command.add_argument("--config", type=Path, default=DEFAULT_CONFIG)
    command.add_argument("--jobs", type=int)
    command.set_defaults(func=stage_fit)

    command = sub.add_parser("liberty", help="characterise and write Liberty")
    command.add_argument("--config", type=Path, default=DEFAULT_CONFIG)
    command.add_argument("--jobs", type=int)
    command.set_defaults(func=stage_liberty)

    for name in NOT_BUILT:
        command = sub.add_parser(name, help=f"stage {name} (not built yet)")
        command.set_defaults(func=stage_not_built, stage=name)

    command = sub.add_parser("check", help="own checks that signoff runs as benches")
    command.add_argument("what", choices=["pincap", "leakage", "offgrid", "devices", "noise", "fit", "mapping"])
    command.add_argument("--config", type=Path, default=None,
                         help="fit only: the run configuration whose [fit] lengths are checked (configs/default.toml)")
    command.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    command.add_argument("--jobs", type=int)
    command.add_argument("--seed", type=int, help="seed of the drawn off-grid points of the offgrid check (default 1)")
    command.add_argument("--summary", type=Path, default=None,
                         help="also write the committed summary of the device, noise or fit check here")
    command.add_argument("flavour", nargs="*",
                         help="devices and noise only: the flavours to check, all four when none is given")
    command.set_defaults(func=stage_check)

    command = sub.add_parser("all", help="the main job on configs/default.toml")
    command.add_argument("--jobs", type=int)
    command.set_defaults(func=lambda args: job(args, DEFAULT_CONFIG, fresh=False))

    command = sub.add_parser("ci", help="the CI sample on configs/ci.toml, built afresh")
    command.add_argument("--jobs", type=int)
    command.set_defaults(func=lambda args: job(args, CI_CONFIG, fresh=True))
    return top


WRITERS = {"tables", "fit", "liberty", "all", "ci"}
READERS = {"check"}


def holding(args):
    """The build lock that a command takes: alone for stages that write, shared for checks."""
    if args.command in WRITERS or (args.command == "cells" and not args.extract):
        return lock.hold(build(), shared=False, what=f"rockbottom {args.command}")
    if args.command in READERS:
        return lock.hold(build(), shared=True, what=f"rockbottom {args.command}")
    return contextlib.nullcontext()


def parse(argv=None):
    """The command line, with check flavours taken after the options too."""
    top = parser()
    args, extra = top.parse_known_args(argv)
    if extra and args.command == "check" and not any(word.startswith("-") for word in extra):
        args.flavour = [*args.flavour, *extra]
    elif extra:
        top.error(f"unrecognized arguments: {' '.join(extra)}")
    return args


def main(argv=None) -> int:
    args = parse(argv)
    try:
        with holding(args):
            args.func(args)
    except (netlists.CellError, config.ConfigError, kit.KitError, characterise.LibertyError, lock.LockError,
            ngspice.NgspiceError, ngspice.DeckError, raw.RawError, measure.MeasureError, DeliverError,
            tables.TableError, interp.InterpolationError, fit_law.FitError) as error:
        print(f"rockbottom {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
