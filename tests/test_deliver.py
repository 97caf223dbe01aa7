# ---------------------------------------------------------------------------
# test_deliver.py  pending list and delivered Liberty tests
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from rockbottom.liberty import characterise, deliver
from rockbottom.liberty.deliver import (CoverageError, DeliverError, Omissions, cell_spans, check_abc_reads,
                                        check_covers, check_delivered, delivered_text, read_omissions)
from rockbottom.libparse import parse

CASES   = Path(__file__).parent / "cases"
PENDING = CASES / "deliver_pending"
CORNER  = "tt_025C_0v40"

HEAD = 'library ("rb_hd_ln150__tt_025C_0v40") {\n  delay_model : table_lookup;\n'
INV = ('  cell ("rb_hd__inv_1_ln150") {\n'
       '    area : 3.7536;\n'
       '    pin ("Y") {\n'
       '      function : "(!A)";\n'
       '    }\n'
       '  }\n')
NAND = ('  cell ("rb_hd__nand2_1_ln150") {\n'
        '    area : 3.7536;\n'
        '    pin ("Y") {\n'
        '      function : "(!A) | (!B)";\n'
        '    }\n'
        '  }\n')
NOR = ('  cell (rb_hd__nor2_1_ln150) {\n'
       '    area : 3.7536;\n'
       '  }\n')
TAIL = "}\n"


def write(folder: Path, name: str, text: str) -> Path:
    path = folder / name
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# Pending list
# ---------------------------------------------------------------------------

def test_read_omissions():
    omissions = read_omissions(PENDING)

    assert omissions.cells == {("rb_hd__nand2_1_ln150", "tt_025C_0v40"),
                               ("rb_hd__inv_1_ln150", "tt_025C_0v40"),
                               ("rb_hd__inv_1_ln150", "ss_100C_0v40"),
                               ("rb_hd__nand2_1_ln180", "tt_025C_0v40")}
    assert omissions.corners == {"ff_n40C_0v40"}


def test_rows_of_the_ci_configuration():
    listed = read_omissions(PENDING).of("subvt_ci")

    assert listed.cells == {("rb_hd__nand2_1_ln150", "tt_025C_0v40"), ("rb_hd__inv_1_ln150", "tt_025C_0v40"),
                            ("rb_hd__inv_1_ln150", "ss_100C_0v40")}
    assert listed.corners == {"ff_n40C_0v40"}


def test_rows_of_the_main_configuration():
    listed = read_omissions(PENDING).of("subvt")

    assert listed.cells == {("rb_hd__nand2_1_ln180", "tt_025C_0v40")}
    assert listed.corners == set()


def test_ci_row_keeps_the_cell_in_the_main_library():
    candidate = HEAD + INV + NAND + TAIL
    text, left_out = delivered_text(candidate, CORNER, read_omissions(PENDING).of("subvt"))

    assert text == candidate and left_out == []
    text, left_out = delivered_text(candidate, CORNER, read_omissions(PENDING).of("subvt_ci"))
    assert text == HEAD + TAIL and left_out == ["rb_hd__inv_1_ln150", "rb_hd__nand2_1_ln150"]


def test_rows_of_a_configuration_with_none():
    assert read_omissions(PENDING).of("hd_reference").rows == []


def test_rows_of_no_configuration():
    with pytest.raises(DeliverError, match="no signoff configuration"):
        read_omissions(PENDING).of("")


def test_empty_pending_list(tmp_path):
    omissions = read_omissions(write(tmp_path, "pending", "# nothing open\n\n"))

    assert omissions.cells == set()
    assert omissions.corners == set()


def test_missing_pending_list(tmp_path):
    with pytest.raises(DeliverError, match="missing"):
        read_omissions(tmp_path / "pending")


@pytest.mark.parametrize("key", [
    "subvt_ci:liberty:rb_hd__inv_1_ln150/extra/tt_025C_0v40/present",
    "subvt_ci:liberty:/present",
    "subvt_ci:liberty:rb_hd__inv_1_ln150//present",
    "subvt_ci:liberty:rb_hd__inv_1_ln150/tt_025C_0v40.lib/present",
    ":liberty:tt_025C_0v40/present",
])
def test_garbled_presence_key(tmp_path, key):
    path = write(tmp_path, "pending", f"# open rows\n{key}  reason\n")
    with pytest.raises(DeliverError, match=r"pending:2: .* is not CONFIG:liberty"):
        read_omissions(path)


# ---------------------------------------------------------------------------
# Cell groups
# ---------------------------------------------------------------------------

def test_cell_spans():
    text = HEAD + INV + NAND + NOR + TAIL
    spans = cell_spans(text)

    assert list(spans) == ["rb_hd__inv_1_ln150", "rb_hd__nand2_1_ln150", "rb_hd__nor2_1_ln150"]
    assert text[slice(*spans["rb_hd__nand2_1_ln150"])] == NAND
    assert text[slice(*spans["rb_hd__nor2_1_ln150"])] == NOR


def test_cell_closing_at_end_of_text():
    text = NOR.rstrip("\n")
    assert cell_spans(text) == {"rb_hd__nor2_1_ln150": (0, len(text))}


def test_cell_without_closing_brace():
    with pytest.raises(DeliverError, match="rb_hd__nor2_1_ln150 has no closing brace"):
        cell_spans(HEAD + INV + NOR[:-4])


def test_cell_without_closing_brace_inside_a_library():
    broken = INV[:-4]
    with pytest.raises(DeliverError, match="rb_hd__inv_1_ln150"):
        cell_spans(HEAD + broken + NOR + TAIL)


# ---------------------------------------------------------------------------
# Delivered text
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(INV, NAND, NOR), (NOR, NAND, INV)])
def test_delivered_text_leaves_out_listed_cells(order):
    candidate = HEAD + "".join(order) + TAIL
    text, left_out = delivered_text(candidate, CORNER, read_omissions(PENDING))

    assert text == HEAD + NOR + TAIL
    assert left_out == ["rb_hd__inv_1_ln150", "rb_hd__nand2_1_ln150"]
    assert [cell.name for cell in parse(text).children("cell")] == ["rb_hd__nor2_1_ln150"]


def test_delivered_text_at_another_corner():
    candidate = HEAD + INV + NAND + NOR + TAIL
    text, left_out = delivered_text(candidate, "ss_100C_0v40", read_omissions(PENDING))

    assert text == HEAD + NAND + NOR + TAIL
    assert left_out == ["rb_hd__inv_1_ln150"]


def test_delivered_text_of_a_listed_corner():
    assert delivered_text(HEAD + INV + TAIL, "ff_n40C_0v40", read_omissions(PENDING)) == (None, [])


def test_delivered_text_with_a_listed_cell_twice():
    candidate = HEAD + INV + NOR + INV + TAIL
    with pytest.raises(DeliverError, match="still in the delivered library"):
        delivered_text(candidate, CORNER, read_omissions(PENDING))


# ---------------------------------------------------------------------------
# Delivered file
# ---------------------------------------------------------------------------

def test_check_delivered_clean_file(tmp_path):
    path = write(tmp_path, "delivered.lib", HEAD + NOR + TAIL)
    check_delivered(path, CORNER, read_omissions(PENDING))


def test_check_delivered_holding_a_listed_cell(tmp_path):
    path = write(tmp_path, "delivered.lib", HEAD + NAND + NOR + TAIL)
    with pytest.raises(DeliverError, match="holds rb_hd__nand2_1_ln150"):
        check_delivered(path, CORNER, read_omissions(PENDING))


def test_check_delivered_missing_file(tmp_path):
    with pytest.raises(DeliverError, match="missing"):
        check_delivered(tmp_path / "delivered.lib", CORNER, Omissions())


def test_check_delivered_listed_corner(tmp_path):
    path = tmp_path / "delivered.lib"
    omissions = read_omissions(PENDING)
    check_delivered(path, "ff_n40C_0v40", omissions)

    write(tmp_path, "delivered.lib", HEAD + NOR + TAIL)
    with pytest.raises(DeliverError, match="yet the file exists"):
        check_delivered(path, "ff_n40C_0v40", omissions)


# ---------------------------------------------------------------------------
# Read back by ABC
# ---------------------------------------------------------------------------

def test_abc_reads_a_small_library(tmp_path):
    path = write(tmp_path, "small.lib", (CASES / "libparse_small.lib").read_text())
    check_abc_reads(path)


def test_abc_refuses_a_table_longer_than_its_template(tmp_path):
    text = (CASES / "offgrid_interp.lib").read_text()
    template = re.search(r'lu_table_template\s*\(\s*"?(\w+)"?\s*\)\s*\{[^}]*index_1\s*\("([^"]*)"\)', text)
    assert template, "the case library names a template with index_1"
    shorter = ", ".join(template.group(2).split(",")[:-1])
    path = write(tmp_path, "short_template.lib", text.replace(template.group(2), shorter, 1))
    with pytest.raises(DeliverError, match="yosys-abc cannot read"):
        check_abc_reads(path)


def test_abc_on_a_garbled_file(tmp_path):
    path = write(tmp_path, "garbled.lib", HEAD + INV[:-4])
    with pytest.raises(DeliverError, match="yosys-abc cannot read"):
        check_abc_reads(path)


def test_abc_missing(tmp_path, monkeypatch):
    monkeypatch.setattr(deliver.shutil, "which", lambda name: None)
    with pytest.raises(DeliverError, match="not on PATH"):
        check_abc_reads(write(tmp_path, "small.lib", HEAD + TAIL))


# ---------------------------------------------------------------------------
# Transition coverage
# ---------------------------------------------------------------------------

# The 0.40 V sample as the project wrote it at 3c93a5d, before the index top came from its own cells
OLD_INDEX = Path(__file__).parent / "cases" / "old_index_ln180__tt_025C_0v40.lib"
SAMPLE = Path(__file__).parent.parent / "libs" / "rb_hd_ln180__tt_025C_0v40.lib"
TOP    = 100.0                   # ns, transition index top of the built libraries
LOAD   = 0.1                     # pF, load index top
NS     = 1e-9
PF     = 1e-12

# Share of a table's peak at each point, the peak standing at both index tops
SHAPE = ((0.2, 0.4, 0.8),
         (0.3, 0.5, 0.9),
         (0.4, 0.6, 1.0))

COVER_HEAD = """library ("rb_hd_ln150__tt_025C_0v40") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_voltage : 0.4;
  lu_table_template ("delay_3x3") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 10, 100");
    index_2 ("0.001, 0.01, 0.1");
  }
  lu_table_template ("short_3x3") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 10, 50");
    index_2 ("0.001, 0.01, 0.1");
  }
"""


@dataclass
class Arc:
    pin: str
    rise: float = 80.0           # peak output transition, ns
    fall: float = 60.0
    rise_top: float = TOP
    fall_top: float = TOP
    load: float = LOAD
    template: str = "delay_3x3"
    inline: bool = True


@dataclass
class Cell:
    name: str
    function: str
    arcs: list
    inputs: tuple = ()
    max_transition: dict = field(default_factory=dict)     # pin -> text, None drops it
    max_capacitance: str | None = f"{LOAD:g}"


def table(kind: str, arc: Arc, edge: str, peak: float) -> list:
    top = arc.rise_top if edge == "rise" else arc.fall_top
    lines = [f'        {kind} ("{arc.template}") {{']
    if arc.inline:
        lines += [f'          index_1 ("1, 10, {top:g}");', f'          index_2 ("0.001, 0.01, {arc.load:g}");']
    rows = ", ".join('"' + ", ".join(f"{peak * share:.6g}" for share in row) + '"' for row in SHAPE)
    return lines + [f"          values ({rows});", "        }"]


def cell_text(cell: Cell) -> str:
    inputs = cell.inputs or tuple(dict.fromkeys(arc.pin for arc in cell.arcs))
    lines = [f'  cell ("{cell.name}") {{', "    area : 3.7536;"]
    for pin in inputs:
        own = [min(arc.rise_top, arc.fall_top) for arc in cell.arcs if arc.pin == pin]
        limit = cell.max_transition.get(pin, f"{min(own, default=TOP):g}")
        lines += [f'    pin ("{pin}") {{', "      direction : input;", "      capacitance : 0.002;"]
        lines += [f"      max_transition : {limit};"] if limit is not None else []
        lines.append("    }")
    lines += ['    pin ("Y") {', "      direction : output;", f'      function : "{cell.function}";']
    if cell.max_capacitance is not None:
        lines.append(f"      max_capacitance : {cell.max_capacitance};")
    for arc in cell.arcs:
        lines += ["      timing () {", f'        related_pin : "{arc.pin}";']
        for edge, peak in (("rise", arc.rise), ("fall", arc.fall)):
            lines += table(f"cell_{edge}", arc, edge, peak / 2) + table(f"{edge}_transition", arc, edge, peak)
        lines.append("      }")
    return "\n".join(lines + ["    }", "  }"]) + "\n"


def cells(**changes) -> list:
    """inv_1 then nand2_1, with arcs changed by name: inv_a, nand_a, nand_b."""
    arcs = {"inv_a": Arc("A"), "nand_a": Arc("A"), "nand_b": Arc("B")}
    for name, values in changes.items():
        for key, value in values.items():
            setattr(arcs[name], key, value)
    return [Cell("rb_hd__inv_1_ln150", "(!A)", [arcs["inv_a"]]),
            Cell("rb_hd__nand2_1_ln150", "(!A) | (!B)", [arcs["nand_a"], arcs["nand_b"]])]


def library(tmp_path: Path, members: list) -> Path:
    return write(tmp_path, "covers.lib", COVER_HEAD + "".join(cell_text(cell) for cell in members) + "}\n")


def refusal(path: Path) -> CoverageError:
    with pytest.raises(CoverageError) as caught:
        check_covers(path)
    return caught.value


def test_case_library_reads_back(tmp_path):
    path = library(tmp_path, cells())
    check_abc_reads(path)
    figures = check_covers(path)

    assert figures["largest_transition_s"] == pytest.approx(80 * NS)
    assert figures["largest_transition_at"] == "rb_hd__inv_1_ln150 A-Y rise_transition at 100 ns, 0.1 pf"
    assert figures["smallest_index_top_s"] == pytest.approx(TOP * NS)
    assert figures["smallest_index_top_at"] == "rb_hd__inv_1_ln150 A-Y cell_rise and rise_transition"
    assert figures["ratio"] == pytest.approx(0.8)


def test_transition_just_inside_the_index(tmp_path):
    figures = check_covers(library(tmp_path, cells(nand_a={"rise": 0.999 * TOP})))

    assert figures["largest_transition_s"] == pytest.approx(99.9 * NS)
    assert figures["largest_transition_at"] == "rb_hd__nand2_1_ln150 A-Y rise_transition at 100 ns, 0.1 pf"
    assert figures["ratio"] == pytest.approx(0.999)


def test_transition_just_past_the_index(tmp_path):
    error = refusal(library(tmp_path, cells(nand_a={"rise": 1.001 * TOP})))

    assert re.search(r"rb_hd__nand2_1_ln150 A-Y rise_transition at 100 ns, 0\.1 pf reaches 100\.1 ns "
                     r"\(1\.001e-07 s\), above the transition index top 100 ns \(1e-07 s\) of "
                     r"rb_hd__inv_1_ln150 A-Y cell_rise and rise_transition \(1 of 6", str(error))
    assert error.figures["ratio"] == pytest.approx(1.001)


@pytest.mark.parametrize("first, last, arc", [(95, 90, "rb_hd__inv_1_ln150 A-Y"),
                                              (90, 95, "rb_hd__nand2_1_ln150 B-Y")])
def test_largest_transition_in_first_and_last_cell(tmp_path, first, last, arc):
    figures = check_covers(library(tmp_path, cells(inv_a={"rise": first}, nand_b={"fall": last})))

    assert figures["largest_transition_s"] == pytest.approx(95 * NS)
    assert figures["largest_transition_at"].startswith(arc)


@pytest.mark.parametrize("first, last, arc", [(102, 101, "rb_hd__inv_1_ln150 A-Y rise_transition"),
                                              (101, 102, "rb_hd__nand2_1_ln150 B-Y fall_transition")])
def test_refusal_names_the_largest_transition(tmp_path, first, last, arc):
    error = refusal(library(tmp_path, cells(inv_a={"rise": first}, nand_b={"fall": last})))

    assert re.search(rf"{arc} at 100 ns, 0\.1 pf reaches 102 ns \(1\.02e-07 s\), above the transition index top",
                     str(error))
    assert "(2 of 6 transition tables exceed it)" in str(error)


@pytest.mark.parametrize("first, last, arc", [(90, 95, "rb_hd__inv_1_ln150 A-Y cell_rise"),
                                              (95, 90, "rb_hd__nand2_1_ln150 B-Y cell_fall")])
def test_smallest_index_top_in_first_and_last_table(tmp_path, first, last, arc):
    path = library(tmp_path, cells(inv_a={"rise_top": first}, nand_b={"fall_top": last}))
    figures = check_covers(path)

    assert figures["smallest_index_top_s"] == pytest.approx(90 * NS)
    assert figures["smallest_index_top_at"].startswith(arc)

    path = library(tmp_path, cells(inv_a={"rise_top": first}, nand_b={"fall_top": last}, nand_a={"rise": 92}))
    assert re.search(rf"reaches 92 ns \(9\.2e-08 s\), above the transition index top 90 ns \(9e-08 s\) of {arc}",
                     str(refusal(path)))


def test_index_top_from_the_template(tmp_path):
    slow = {"rise": 45, "fall": 45}
    short = {"template": "short_3x3", "inline": False, "rise_top": 50, "fall_top": 50, **slow}
    figures = check_covers(library(tmp_path, cells(inv_a=slow, nand_a=slow, nand_b=short)))

    assert figures["smallest_index_top_s"] == pytest.approx(50 * NS)
    assert figures["smallest_index_top_at"] == "rb_hd__nand2_1_ln150 B-Y cell_rise and rise_transition"
    error = refusal(library(tmp_path, cells(inv_a={"rise": 50.1, "fall": 45}, nand_a=slow, nand_b=short)))
    assert "reaches 50.1 ns (5.01e-08 s), above the transition index top 50 ns (5e-08 s)" in str(error)


def test_own_index_before_the_template(tmp_path):
    figures = check_covers(library(tmp_path, cells(nand_b={"template": "short_3x3"})))

    assert figures["smallest_index_top_s"] == pytest.approx(TOP * NS)


def test_missing_max_transition(tmp_path):
    members = cells()
    members[1].max_transition["B"] = None
    error = refusal(library(tmp_path, members))

    assert str(error) == "covers.lib: rb_hd__nand2_1_ln150 pin B has no max_transition"
    assert error.figures["ratio"] == pytest.approx(0.8)


def test_missing_max_capacitance(tmp_path):
    members = cells()
    members[0].max_capacitance = None

    assert str(refusal(library(tmp_path, members))) == "covers.lib: rb_hd__inv_1_ln150 pin Y has no max_capacitance"


def test_max_transition_at_and_past_the_index_top(tmp_path):
    members = cells()
    members[0].max_transition["A"] = "100"
    check_covers(library(tmp_path, members))

    members[0].max_transition["A"] = "100.1"
    assert str(refusal(library(tmp_path, members))) == (
        "covers.lib: rb_hd__inv_1_ln150 pin A max_transition 100.1 ns (1.001e-07 s) exceeds the transition index "
        "top 100 ns (1e-07 s) of rb_hd__inv_1_ln150 A-Y cell_rise")


@pytest.mark.parametrize("rise_top, fall_top, edge", [(98, 99, "rise"), (99, 98, "fall")])
def test_max_transition_against_the_lowest_of_its_arcs(tmp_path, rise_top, fall_top, edge):
    members = cells(nand_b={"rise_top": rise_top, "fall_top": fall_top})
    members[1].max_transition["B"] = "98.5"

    assert str(refusal(library(tmp_path, members))) == (
        f"covers.lib: rb_hd__nand2_1_ln150 pin B max_transition 98.5 ns (9.85e-08 s) exceeds the transition "
        f"index top 98 ns (9.8e-08 s) of rb_hd__nand2_1_ln150 B-Y cell_{edge}")


def test_max_transition_below_an_output_transition(tmp_path):
    members = cells()
    members[1].max_transition["B"] = "80"
    check_covers(library(tmp_path, members))

    members[1].max_transition["B"] = "79.9"
    assert str(refusal(library(tmp_path, members))) == (
        "covers.lib: rb_hd__inv_1_ln150 A-Y rise_transition at 100 ns, 0.1 pf reaches 80 ns (8e-08 s), above "
        "max_transition of rb_hd__nand2_1_ln150 pin B at 79.9 ns (7.99e-08 s)")


def test_max_capacitance_at_and_past_the_load_top(tmp_path):
    members = cells()
    members[1].max_capacitance = "0.1"
    check_covers(library(tmp_path, members))

    members[1].max_capacitance = "0.1001"
    assert str(refusal(library(tmp_path, members))) == (
        "covers.lib: rb_hd__nand2_1_ln150 pin Y max_capacitance 0.1001 pf (1.001e-13 F) exceeds the load index "
        "top 0.1 pf (1e-13 F) of rb_hd__nand2_1_ln150 A-Y cell_rise")


@pytest.mark.parametrize("a_load, b_load, arc", [(0.08, 0.1, "A-Y"), (0.1, 0.08, "B-Y")])
def test_max_capacitance_against_the_lowest_of_its_arcs(tmp_path, a_load, b_load, arc):
    members = cells(nand_a={"load": a_load}, nand_b={"load": b_load})
    members[1].max_capacitance = "0.09"

    assert str(refusal(library(tmp_path, members))).endswith(
        f"rb_hd__nand2_1_ln150 pin Y max_capacitance 0.09 pf (9e-14 F) exceeds the load index top 0.08 pf "
        f"(8e-14 F) of rb_hd__nand2_1_ln150 {arc} cell_rise")


def test_input_without_an_arc(tmp_path):
    members = cells()
    members[1].arcs = members[1].arcs[:1]
    members[1].inputs = ("A", "B")

    assert str(refusal(library(tmp_path, members))) == (
        "covers.lib: rb_hd__nand2_1_ln150 pin B belongs to no timing arc, so its max_transition has no table "
        "to stay within")


def test_every_refusal_is_listed(tmp_path):
    members = cells(inv_a={"rise": 120})
    members[0].max_capacitance = None
    members[1].max_transition["A"] = None
    text = str(refusal(library(tmp_path, members)))

    assert "above the transition index top" in text
    assert "rb_hd__inv_1_ln150 pin Y has no max_capacitance" in text
    assert "rb_hd__nand2_1_ln150 pin A has no max_transition" in text
    assert "above max_transition of rb_hd__inv_1_ln150 pin A at 100 ns (1e-07 s), rb_hd__nand2_1_ln150 pin B" in text


# ---------------------------------------------------------------------------
# Transition coverage of unreadable libraries
# ---------------------------------------------------------------------------

def good_text(tmp_path: Path) -> str:
    return library(tmp_path, cells()).read_text()


def unreadable(path: Path, pattern: str) -> None:
    with pytest.raises(DeliverError, match=pattern) as caught:
        check_covers(path)
    assert not isinstance(caught.value, CoverageError)
    assert "cannot be checked for transition coverage" in str(caught.value)


def test_missing_library(tmp_path):
    unreadable(tmp_path / "absent.lib", "absent.lib is missing")


def test_truncated_library(tmp_path):
    text = good_text(tmp_path)
    unreadable(write(tmp_path, "cut.lib", text[:len(text) // 2]), "ends early")


def test_garbled_library(tmp_path):
    text = good_text(tmp_path).replace("area : 3.7536;", "area 3.7536;", 1)
    unreadable(write(tmp_path, "garbled.lib", text), r"garbled\.lib:\d+: 'area' is neither attribute nor group")


def test_library_without_timing_tables(tmp_path):
    bare = (COVER_HEAD + '  cell ("rb_hd__inv_1_ln150") {\n    pin ("A") {\n      direction : input;\n'
            '      max_transition : 100;\n    }\n    pin ("Y") {\n      direction : output;\n'
            '      function : "(!A)";\n      max_capacitance : 0.1;\n    }\n  }\n}\n')
    unreadable(write(tmp_path, "bare.lib", bare), "holds no timing table")


def test_library_without_cells(tmp_path):
    unreadable(write(tmp_path, "empty.lib", COVER_HEAD + "}\n"), "holds no timing table")


def test_values_that_do_not_match_the_index(tmp_path):
    text = good_text(tmp_path).replace('"16, 32, 64"', '"16, 32"', 1)
    unreadable(write(tmp_path, "short.lib", text), "unequal length")

    text = good_text(tmp_path).replace(', "32, 48, 80"', "", 1)
    unreadable(write(tmp_path, "rows.lib", text), r"holds \(2, 3\) values for a 3 by 3 index")


@pytest.mark.parametrize("old, new, pattern", [
    ('"16, 32, 64"', '"16, nan, 64"', "not finite"),
    ('"16, 32, 64"', '"16, 0, 64"', "not positive"),
    ('          index_1 ("1, 10, 100")', '          index_1 ("1, 100, 10")', "not a rising list"),
    ('          index_2 ("0.001, 0.01, 0.1")', '          index_2 ("0.001, 0.001, 0.1")', "not a rising list"),
    ("max_transition : 100;", "max_transition : fast;", "is no number"),
    ("max_capacitance : 0.1;", "max_capacitance : nan;", "is not a positive number"),
    ("variable_1 : input_net_transition", "variable_1 : total_output_net_capacitance", "has variable_1"),
    ('time_unit : "1ns"', 'time_unit : "1 jiffy"', "time_unit"),
    ("capacitive_load_unit (1, pf);", "", "no capacitive_load_unit"),
    ('cell_rise ("delay_3x3")', 'cell_rise ("nowhere")', "has no lu_table_template nowhere"),
    ('related_pin : "B";', 'related_pin : "A B";', "related_pin 'A B' is not one input pin"),
    ('related_pin : "B";', 'related_pin : "C";', "related_pin 'C' is not one input pin"),
    ('related_pin : "A";', 'related_pin : "A";\n        rise_constraint ("delay_3x3") { values ("1"); }',
     "are not one each of"),
])
def test_garbled_values(tmp_path, old, new, pattern):
    text = good_text(tmp_path)
    assert old in text
    unreadable(write(tmp_path, "garbled.lib", text.replace(old, new, 1)), pattern)


def test_timing_group_without_tables(tmp_path):
    text = good_text(tmp_path)
    opening = '      timing () {\n        related_pin : "A";\n'
    empty = opening + "      }\n" + opening
    unreadable(write(tmp_path, "empty.lib", text.replace(opening, empty, 1)), "holds no table")


def test_table_given_twice(tmp_path):
    text = good_text(tmp_path)
    first = text.index("        cell_rise")
    block = text[first:text.index("        }\n", first) + len("        }\n")]
    unreadable(write(tmp_path, "twice.lib", text.replace(block, block + block, 1)), r"\['cell_rise'\]")


def test_timing_group_on_an_input_pin(tmp_path):
    text = good_text(tmp_path)
    pin = '    pin ("A") {\n      direction : input;\n'
    arc = '      timing () {\n        related_pin : "B";\n        timing_type : setup_rising;\n      }\n'
    unreadable(write(tmp_path, "setup.lib", text.replace(pin, pin + arc, 1)), "constraint arcs are not checked")


# ---------------------------------------------------------------------------
# Transition coverage of the committed sample
# ---------------------------------------------------------------------------

def test_old_index_is_refused():
    error = refusal(OLD_INDEX)

    assert error.figures["largest_transition_s"] == pytest.approx(461699 * NS)
    assert error.figures["largest_transition_at"] == "rb_hd__nand2_1_ln180 B-Y rise_transition at 1367.46 ns, 0.16 pf"
    assert error.figures["smallest_index_top_s"] == pytest.approx(218794 * NS)
    assert error.figures["smallest_index_top_at"] == "rb_hd__inv_1_ln180 A-Y cell_rise and rise_transition"
    assert error.figures["ratio"] == pytest.approx(461699 / 218794)
    assert str(error).startswith(
        "old_index_ln180__tt_025C_0v40.lib: rb_hd__nand2_1_ln180 B-Y rise_transition at 1367.46 ns, 0.16 pf reaches "
        "461699 ns (0.000461699 s), above the transition index top 218794 ns (0.000218794 s) of "
        "rb_hd__inv_1_ln180 A-Y cell_rise and rise_transition (4 of 8 transition tables exceed it)")


def test_committed_sample_covers_its_transitions():
    figures = deliver.check_covers(SAMPLE)
    assert figures["ratio"] <= (1 + characterise.TOP_TOLERANCE) / characterise.TOP_MARGIN
