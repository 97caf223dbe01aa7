# ---------------------------------------------------------------------------
# checks.py  what every stage's own check shares: its error and its limits
# ---------------------------------------------------------------------------

import tomllib
from pathlib import Path

from . import ngspice

ROOT = ngspice.ROOT
SPEC_FILE = ROOT / "signoff" / "subvt.common.toml"


class CheckError(Exception):
    pass


def _spec_rows(path: Path, seen: tuple = ()) -> list:
    """(file, row) of every [[spec]] row in a signoff configuration and the files it includes."""
    path = Path(path)
    if path.resolve() in seen:
        raise CheckError(f"{path} includes itself through {' -> '.join(str(item) for item in seen)}")
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: {error}") from error
    rows = [(path, spec) for spec in config.get("spec", [])]
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows += _spec_rows(ROOT / name, seen + (path.resolve(),))
    return rows


def spec_limit(row: str, path: Path = SPEC_FILE) -> float:
    """The max of a [[spec]] row, so the limit is written once."""
    for where, spec in _spec_rows(path):
        if spec.get("name") == row:
            if "max" not in spec:
                raise CheckError(f"{where}: spec row {row} has no max")
            return float(spec["max"])
    raise CheckError(f"{path}: no spec row {row}")


def print_bench(lines: list, written: list, figures: dict) -> None:
    """A bench's output: its notes, where its report went, and one "name = value" line per figure."""
    for line in lines:
        print(line)
    print(f"* report in {', '.join(str(path) for path in written)}")
    for name, value in figures.items():
        print(f"{name} = {value}")


def _numeric(text) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True


def markdown_table(header: list, rows: list) -> list:
    """Markdown table padded to columns, numbers right-aligned and words left-aligned."""
    columns = range(len(header))
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in columns]
    right = [all(_numeric(row[column]) for row in rows) for column in columns]

    def line(cells):
        return "| " + " | ".join(str(cell).rjust(widths[column]) if right[column] else str(cell).ljust(widths[column])
                                 for column, cell in enumerate(cells)) + " |"

    rule = "| " + " | ".join("-" * (widths[column] - 1) + ":" if right[column] else "-" * widths[column]
                             for column in columns) + " |"
    return [line(header), rule] + [line(row) for row in rows]
