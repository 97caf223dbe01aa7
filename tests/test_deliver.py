# ---------------------------------------------------------------------------
# test_deliver.py  pending list and delivered Liberty tests
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from rockbottom.liberty import deliver
from rockbottom.liberty.deliver import (DeliverError, Omissions, cell_spans, check_abc_reads, check_delivered, delivered_text,
                                read_omissions)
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
