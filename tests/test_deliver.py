# ---------------------------------------------------------------------------
# test_deliver.py  pending list and delivered Liberty tests
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from rockbottom.deliver import (DeliverError, Omissions, arc_key, cell_spans, check_delivered, delivered_text,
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
                               ("rb_hd__inv_1_ln150", "ss_100C_0v40")}
    assert omissions.corners == {"ff_n40C_0v40"}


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
# Arcs left out
# ---------------------------------------------------------------------------

def table(kind):
    return (f'        {kind} ("delay_7x7") {{\n'
            '          index_1 ("1, 2");\n'
            '          index_2 ("1, 2");\n'
            '          values ("1, 2", "3, 4");\n'
            '        }\n')


def inverter(kinds=("cell_rise", "rise_transition", "cell_fall", "fall_transition")):
    return ('  cell ("rb_hd__inv_1_ln150") {\n'
            '    area : 3.7536;\n'
            '    pin ("Y") {\n'
            '      function : "(!A)";\n'
            '      timing () {\n'
            '        related_pin : "A";\n'
            + "".join(table(kind) for kind in kinds) +
            '      }\n'
            '    }\n'
            '  }\n')


ARC_ROW = "rb:liberty:rb_hd__inv_1_ln150/A-Y/fall/tt_025C_0v40/present"


def test_read_arc_row(tmp_path):
    omissions = read_omissions(write(tmp_path, "pending", f"{ARC_ROW}  fall table misses at 13 points\n"))
    assert omissions.arcs == {("rb_hd__inv_1_ln150", "A", "Y", "fall", "tt_025C_0v40")}
    assert omissions.cells == set()
    assert arc_key("rb_hd__inv_1_ln150", "A", "Y", "fall", "tt_025C_0v40") == ARC_ROW


@pytest.mark.parametrize("key", [
    "rb:liberty:rb_hd__inv_1_ln150/A-Y/up/tt_025C_0v40/present",
    "rb:liberty:rb_hd__inv_1_ln150/A-/fall/tt_025C_0v40/present",
    "rb:liberty:rb_hd__inv_1_ln150/A-Y/fall/present",
])
def test_garbled_arc_row(tmp_path, key):
    with pytest.raises(DeliverError, match="is not CONFIG:liberty"):
        read_omissions(write(tmp_path, "pending", f"{key}  reason of some words\n"))


def test_delivered_text_leaves_out_one_edge(tmp_path):
    omissions = read_omissions(write(tmp_path, "pending", f"{ARC_ROW}  fall table misses\n"))
    text, left_out = delivered_text(HEAD + inverter() + NOR + TAIL, CORNER, omissions)

    assert text == HEAD + inverter(("cell_rise", "rise_transition")) + NOR + TAIL
    assert left_out == ["rb_hd__inv_1_ln150 A-Y/fall"]
    timing = parse(text).child("cell", "rb_hd__inv_1_ln150").child("pin", "Y").children("timing")[0]
    assert [group.kind for group in timing.groups] == ["cell_rise", "rise_transition"]


def test_delivered_text_drops_an_emptied_timing_group(tmp_path):
    rows = f"{ARC_ROW}  fall table misses\n{ARC_ROW.replace('/fall/', '/rise/')}  rise table misses\n"
    text, left_out = delivered_text(HEAD + inverter() + TAIL, CORNER, read_omissions(write(tmp_path, "pending", rows)))

    assert "timing" not in text
    assert sorted(left_out) == ["rb_hd__inv_1_ln150 A-Y/fall", "rb_hd__inv_1_ln150 A-Y/rise"]
    parse(text)


def test_delivered_text_keeps_the_arc_at_another_corner(tmp_path):
    omissions = read_omissions(write(tmp_path, "pending", f"{ARC_ROW}  fall table misses\n"))
    candidate = HEAD + inverter() + TAIL
    assert delivered_text(candidate, "tt_025C_0v30", omissions) == (candidate, [])


def test_check_delivered_finds_a_listed_arc(tmp_path):
    omissions = read_omissions(write(tmp_path, "pending", f"{ARC_ROW}  fall table misses\n"))
    for kinds in (("cell_fall",), ("fall_transition",), ("cell_rise", "cell_fall")):
        path = write(tmp_path, "delivered.lib", HEAD + inverter(kinds) + TAIL)
        with pytest.raises(DeliverError, match="holds rb_hd__inv_1_ln150 A-Y/fall"):
            check_delivered(path, CORNER, omissions)

    path = write(tmp_path, "delivered.lib", HEAD + inverter(("cell_rise", "rise_transition")) + TAIL)
    check_delivered(path, CORNER, omissions)


def test_check_delivered_garbled_file_with_a_listed_arc(tmp_path):
    omissions = read_omissions(write(tmp_path, "pending", f"{ARC_ROW}  fall table misses\n"))
    path = write(tmp_path, "delivered.lib", HEAD + inverter(("cell_rise",)).replace("  }\n", "", 1) + TAIL)
    with pytest.raises(DeliverError):
        check_delivered(path, CORNER, omissions)
