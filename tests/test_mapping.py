# ---------------------------------------------------------------------------
# test_mapping.py  adder4 mapping and timing on every library
# ---------------------------------------------------------------------------

import csv
import json
import os
import shutil
from pathlib import Path

import pytest

from rockbottom import libparse
from rockbottom.timing import mapping
from rockbottom.timing.mapping import MappingError, TimedPath
from conftest import remove_group

CASES   = Path(__file__).parent / "cases"
CORNER  = "tt_025C_0v40"
LIBRARY = "rb_hd_ln180__tt_025C_0v40.lib"
INV     = "rb_hd__inv_1_ln180"
BUF     = "rb_hd__buf_1_ln180"
NAND    = "rb_hd__nand2_1_ln180"

# Hand values of tests/cases/mapping_cells.lib (ns), by cell and input pin
ARCS = {
    (INV, "A"):  ("negative", {"rise": 31000, "fall": 23000}),
    (BUF, "A"):  ("positive", {"rise": 59000, "fall": 53000}),
    (NAND, "A"): ("negative", {"rise": 29000, "fall": 19000}),
    (NAND, "B"): ("negative", {"rise": 17000, "fall": 13000}),
}
OUTPUTS = {INV: "Y", BUF: "X", NAND: "Y"}
FLIP    = {"rise": "fall", "fall": "rise"}


class Arguments:
    corner = CORNER
    jobs = 1


def cells_text() -> str:
    return (CASES / "mapping_cells.lib").read_text()


def report_text() -> str:
    return (CASES / "mapping_report.txt").read_text()


@pytest.fixture
def build(tmp_path, monkeypatch):
    folder = tmp_path / "build"
    (folder / "lib").mkdir(parents=True)
    monkeypatch.setenv("ROCKBOTTOM_BUILD", str(folder))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    return folder


def run_check(capsys) -> tuple:
    status = mapping.main(Arguments())
    captured = capsys.readouterr()
    figures, notes = {}, []
    for line in captured.out.splitlines():
        if line.startswith("* "):
            notes.append(line)
        elif " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
        else:
            pytest.fail(f"output line {line!r} is neither note nor figure")
    return status, figures, notes, captured.err


def tool_folder(tmp_path: Path, names: list) -> str:
    """A PATH folder holding links to the named tools only."""
    folder = tmp_path / "tools"
    folder.mkdir()
    for name in names:
        (folder / name).symlink_to(shutil.which(name))
    return str(folder)


# ---------------------------------------------------------------------------
# Whole check
# ---------------------------------------------------------------------------

def test_inverter_buffer_and_nand2_map_and_time(build, capsys):
    (build / "lib" / LIBRARY).write_text(cells_text())
    status, figures, notes, _ = run_check(capsys)
    assert status == 0
    assert figures == {"libraries": 1, "failed": 0}
    assert any(LIBRARY in note and "worst path" in note and "time unit 1ns" in note for note in notes)

    folder = build / "reports" / "mapping" / Path(LIBRARY).stem
    for name in ("adder4.v", "adder4.json", "yosys.log", "sta.log"):
        assert (folder / name).is_file(), name
    with open(build / "reports" / "mapping" / f"summary_{CORNER}.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert [row["status"] for row in rows] == ["passed"]
    assert int(rows[0]["cells"]) > 0 and rows[0]["endpoint"]


@pytest.mark.parametrize("cell", [BUF, INV])
def test_library_without_buffer_or_inverter_fails(build, capsys, cell):
    (build / "lib" / LIBRARY).write_text(remove_group(cells_text(), f'cell ("{cell}")'))
    status, figures, notes, _ = run_check(capsys)
    assert status == 0
    assert figures == {"libraries": 1, "failed": 1}
    log = (build / "reports" / "mapping" / Path(LIBRARY).stem / "yosys.log").read_text()
    assert "Current library is not available" in log
    assert any("Current library is not available" in note for note in notes)


@pytest.mark.parametrize("garble", ["cut", "value"])
def test_garbled_library_fails(build, capsys, garble):
    text = cells_text()
    if garble == "cut":
        text = text[: len(text) // 2]
    else:
        text = text.replace('"31000, 31000, 31000", "31000', '"31000, x31000, 31000", "31000', 1)
    (build / "lib" / LIBRARY).write_text(text)
    status, figures, notes, _ = run_check(capsys)
    assert status == 0
    assert figures == {"libraries": 1, "failed": 1}
    assert any("failed" in note for note in notes)


def test_one_failed_library_of_two_is_counted(build, capsys):
    (build / "lib" / LIBRARY).write_text(cells_text())
    (build / "lib" / "rb_hd_ln150__tt_025C_0v40.lib").write_text(remove_group(cells_text(), f'cell ("{BUF}")'))
    status, figures, _, _ = run_check(capsys)
    assert status == 0
    assert figures == {"libraries": 2, "failed": 1}


def test_missing_library_folder_fails(build, capsys):
    (build / "lib").rmdir()
    status, figures, _, error = run_check(capsys)
    assert status == 1 and not figures
    assert "no delivered Liberty" in error


def test_no_library_at_the_corner_fails(build, capsys):
    (build / "lib" / "rb_hd_ref__tt_025C_1v80.lib").write_text(cells_text())
    status, figures, _, _ = run_check(capsys)
    assert status == 1 and not figures


def test_no_corner_fails(build, capsys, monkeypatch):
    monkeypatch.setattr(Arguments, "corner", None)
    status, figures, _, error = run_check(capsys)
    assert status == 1 and not figures
    assert "no corner" in error


@pytest.mark.parametrize("present, absent", [(["yosys", "yosys-abc"], "sta"), (["sta"], "yosys")])
def test_missing_tool_fails(build, capsys, monkeypatch, tmp_path, present, absent):
    (build / "lib" / LIBRARY).write_text(cells_text())
    monkeypatch.setenv("PATH", tool_folder(tmp_path, present))
    status, figures, _, error = run_check(capsys)
    assert status == 1 and not figures
    assert f"{absent} not found" in error


def test_hung_tool_is_a_failure(build, capsys, monkeypatch, tmp_path):
    (build / "lib" / LIBRARY).write_text(cells_text())
    folder = Path(tool_folder(tmp_path, ["sta"]))
    (folder / "yosys").write_text("#!/bin/sh\nsleep 60\n")
    (folder / "yosys").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}/usr/bin{os.pathsep}/bin")
    monkeypatch.setattr(mapping, "TIMEOUT_S", 1)
    status, figures, notes, _ = run_check(capsys)
    assert status == 0
    assert figures == {"libraries": 1, "failed": 1}
    assert any("timed out" in note for note in notes)


def test_library_rewritten_in_place_is_mapped_afresh(tmp_path):
    # Yosys's shared converted-library cache would map the second text from the first
    library = tmp_path / LIBRARY
    library.write_text(cells_text())
    assert mapping.check_library(library, tmp_path / "first").failure is None
    stamp = library.stat()
    library.write_text(remove_group(cells_text(), f'cell ("{BUF}")'))
    os.utime(library, ns=(stamp.st_atime_ns, stamp.st_mtime_ns))
    assert "Current library is not available" in mapping.check_library(library, tmp_path / "second").failure


def test_scratch_folder_is_private_and_short():
    folders = [mapping.scratch_folder() for _ in range(2)]
    try:
        assert folders[0] != folders[1]
        assert all(len(folder) <= mapping.SCRATCH_MAX and Path(folder).parent == Path("/tmp") for folder in folders)
    finally:
        for folder in folders:
            shutil.rmtree(folder)


# ---------------------------------------------------------------------------
# Hand check of the timed path
# ---------------------------------------------------------------------------

def longest_arrival(listing: Path) -> float:
    """Worst output arrival of the mapped netlist from the hand values, both edges."""
    module = json.loads(listing.read_text())["modules"]["adder4"]
    arrival = {}
    for port in module["ports"].values():
        if port["direction"] == "input":
            for bit in port["bits"]:
                arrival[(bit, "rise")] = arrival[(bit, "fall")] = 0.0
    pending = list(module["cells"].values())
    for _ in range(len(pending)):
        waiting = []
        for cell in pending:
            output = OUTPUTS[cell["type"]]
            inputs = {pin: bits[0] for pin, bits in cell["connections"].items() if pin != output}
            if not all((bit, "rise") in arrival for bit in inputs.values()):
                waiting.append(cell)
                continue
            driven = cell["connections"][output][0]
            for edge in ("rise", "fall"):
                candidates = []
                for pin, bit in inputs.items():
                    sense, delays = ARCS[(cell["type"], pin)]
                    candidates.append(arrival[(bit, edge if sense == "positive" else FLIP[edge])] + delays[edge])
                arrival[(driven, edge)] = max(candidates)
        pending = waiting
        if not pending:
            break
    assert not pending, "netlist has a loop or an undriven input"
    outputs = [bit for port in module["ports"].values() if port["direction"] == "output" for bit in port["bits"]]
    return max(arrival[(bit, edge)] for bit in outputs for edge in ("rise", "fall"))


def test_worst_path_is_the_sum_of_the_hand_delays(tmp_path):
    library = tmp_path / LIBRARY
    library.write_text(cells_text())
    result = mapping.check_library(library, tmp_path / "run")
    assert result.failure is None
    path = result.path

    total, arcs = 0.0, 0
    for before, step in zip(path.steps, path.steps[1:]):
        if step.cell not in OUTPUTS or step.pin != f"{step.pin.split('/')[0]}/{OUTPUTS[step.cell]}":
            continue
        instance, pin = before.pin.split("/")
        assert instance == step.pin.split("/")[0] and before.cell == step.cell
        sense, delays = ARCS[(step.cell, pin)]
        assert before.edge == (step.edge if sense == "positive" else FLIP[step.edge])
        assert step.delay == pytest.approx(delays[step.edge], rel=1e-6)
        total += delays[step.edge]
        arcs += 1
    assert arcs >= 4
    assert path.arrival == pytest.approx(total, rel=1e-6)
    assert path.arrival == pytest.approx(longest_arrival(tmp_path / "run" / "adder4.json"), rel=1e-6)


def test_constraints_lie_inside_the_index():
    limits = mapping.constraints(libparse.read(CASES / "mapping_cells.lib"))
    assert limits.transition == pytest.approx((10000 * 100000) ** 0.5)
    assert limits.load == pytest.approx((0.0005 * 0.05) ** 0.5)
    assert limits.period == pytest.approx(1000 * 59000)


@pytest.mark.parametrize("ranges", [[(1, 100), (2, 50)], [(2, 50), (1, 100)]])
def test_common_range_in_both_orders(ranges):
    assert mapping.inside(ranges, "load") == pytest.approx(10)


def test_disjoint_index_ranges_fail():
    with pytest.raises(MappingError):
        mapping.inside([(1, 2), (3, 4)], "load")


def test_template_of_other_variables_fails():
    text = cells_text().replace("variable_2 : total_output_net_capacitance", "variable_2 : related_pin_transition")
    with pytest.raises(MappingError):
        mapping.constraints(libparse.parse(text))


# ---------------------------------------------------------------------------
# Yosys results
# ---------------------------------------------------------------------------

def test_yosys_error_line_fails_even_with_exit_zero():
    assert "Current library" in mapping.yosys_failure(0, "ABC: Error: Current library is not available.\n")
    assert mapping.yosys_failure(0, "ERROR: ABC script did not complete successfully\n")
    assert mapping.yosys_failure(1, "")
    assert mapping.yosys_failure(0, "ABC: + read_lib -w build/test_error0/x.lib\nEnd of script.\n") is None


def write_listing(path: Path, types: list, extra: dict = None) -> Path:
    modules = {"adder4": {"attributes": {"top": "1"}, "ports": {}, "netnames": {},
                          "cells": {f"_{number}_": {"type": name} for number, name in enumerate(types)}}}
    modules.update(extra or {})
    path.write_text(json.dumps({"modules": modules}))
    return path


def test_mapped_cells_are_counted_by_type(tmp_path):
    listing = write_listing(tmp_path / "a.json", [INV, NAND, NAND], {INV: {"attributes": {"blackbox": "01"}}})
    assert mapping.mapped_cells(listing, {INV, BUF, NAND}) == {NAND: 2, INV: 1}


def test_leftover_internal_cell_fails(tmp_path):
    listing = write_listing(tmp_path / "a.json", [INV, "$_AND_", NAND])
    with pytest.raises(MappingError, match=r"\$_AND_"):
        mapping.mapped_cells(listing, {INV, BUF, NAND})


def test_module_besides_the_top_fails(tmp_path):
    listing = write_listing(tmp_path / "a.json", [INV], {"helper": {"attributes": {}}})
    with pytest.raises(MappingError, match="helper"):
        mapping.mapped_cells(listing, {INV, BUF, NAND})


@pytest.mark.parametrize("text", [None, "{not json", '{"modules": {}}', '{"modules": {"adder4": {"cells": {}}}}'])
def test_missing_or_garbled_netlist_fails(tmp_path, text):
    listing = tmp_path / "a.json"
    if text is not None:
        listing.write_text(text)
    with pytest.raises(MappingError):
        mapping.mapped_cells(listing, {INV, BUF, NAND})


# ---------------------------------------------------------------------------
# OpenSTA report
# ---------------------------------------------------------------------------

def blocks(text: str) -> tuple:
    """Units, the two paths and the tail of the case report."""
    first = text.index("Startpoint:")
    second = text.index("Startpoint:", first + 1)
    tail = text.index("mapping report complete")
    return text[:first], text[first:second], text[second:tail], text[tail:]


def test_report_gives_the_worst_path():
    path = mapping.judge_report(0, report_text(), 1e-9)
    assert (path.start, path.end, path.arrival) == ("a[0]", "sum[1]", 96000)
    assert [step.delay for step in path.steps if step.pin.endswith("/Y")] == [23000, 29000, 13000, 31000]


@pytest.mark.parametrize("swap", [False, True])
def test_unequal_paths_in_both_orders(swap):
    units, worse, better, tail = blocks(report_text())
    text = units + (better + worse if swap else worse + better) + tail
    path = mapping.judge_report(0, text, 1e-9)
    assert (path.end, path.arrival) == ("sum[1]", 96000)


@pytest.mark.parametrize("arrivals", [(5.0, 7.0), (7.0, 5.0)])
def test_worst_path_picks_the_greatest_arrival(arrivals):
    paths = [TimedPath("a", f"out{value:g}", value) for value in arrivals]
    assert mapping.worst_path(paths).arrival == 7.0


@pytest.mark.parametrize("line", ["Warning 198: mapped.v line 85, module foo not found.",
                                  "Error: 1398 adder5 is not a verilog module.",
                                  "Warning: There are 2 unconstrained endpoints."])
def test_report_with_warning_or_error_fails(line):
    units, worse, better, tail = blocks(report_text())
    with pytest.raises(MappingError, match="printed"):
        mapping.judge_report(0, units + line + "\n" + worse + better + tail, 1e-9)


def test_report_without_path_fails():
    units, _, _, tail = blocks(report_text())
    with pytest.raises(MappingError, match="no path"):
        mapping.judge_report(0, units + "No paths found.\n" + tail, 1e-9)


def test_report_cut_short_fails():
    units, worse, better, _ = blocks(report_text())
    with pytest.raises(MappingError, match="cut short"):
        mapping.judge_report(0, units + worse + better, 1e-9)


def test_nonzero_exit_fails():
    with pytest.raises(MappingError, match="exited"):
        mapping.judge_report(1, report_text(), 1e-9)


def test_report_in_another_time_unit_fails():
    with pytest.raises(MappingError, match="unit"):
        mapping.judge_report(0, report_text(), 1e-12)


@pytest.mark.parametrize("old, new", [
    ("23000.000000 23000.000000 v _49_/Y", "23000.000000 23000.00.0000 v _49_/Y"),
    ("96000.000000   data arrival time", "96000.000000   data arival time"),
    ("Endpoint: sum[1]", "Endpiont: sum[1]"),
    ("96000.000000   data arrival time", "95000.000000   data arrival time"),
])
def test_garbled_report_fails(old, new):
    text = report_text()
    assert old in text
    with pytest.raises(MappingError):
        mapping.judge_report(0, text.replace(old, new, 1), 1e-9)


@pytest.mark.parametrize("text", ["1ns", "1 ns", "10ps", "1e-9s", "ns", "1nanosecond", "1V", ""])
def test_time_units(text):
    values = {"1ns": 1e-9, "1 ns": 1e-9, "10ps": 1e-11}
    if text in values:
        assert mapping.unit_seconds(text) == pytest.approx(values[text])
    else:
        with pytest.raises(MappingError):
            mapping.unit_seconds(text)
