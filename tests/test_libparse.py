# ---------------------------------------------------------------------------
# test_libparse.py  Liberty group reader tests
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from rockbottom.libparse import LibertyParseError, floats, parse, read

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "libparse_small.lib"


@pytest.fixture(scope="module")
def library():
    return read(SMALL)


# ---------------------------------------------------------------------------
# Well-formed library
# ---------------------------------------------------------------------------

def test_library_header(library):
    assert library.kind == "library"
    assert library.name == "rb_hd_ln150__tt_025C_0v40"
    assert library.attributes["delay_model"] == "table_lookup"
    assert library.attributes["time_unit"] == "1ns"
    assert library.number("nom_voltage") == 0.4
    assert library.complex["technology"] == [["cmos"]]
    assert library.complex["capacitive_load_unit"] == [["1", "pf"]]
    assert library.complex["voltage_map"] == [["VPWR", "0.4"], ["VGND", "0"]]


def test_template(library):
    template = library.child("lu_table_template", "delay_2x2")

    assert template.attributes["variable_1"] == "input_net_transition"
    assert floats(template.complex["index_1"][0][0]) == [1367.46, 3186.17]
    assert floats(template.complex["index_2"][0][0]) == [0.0005, 0.16]


def test_cells_in_file_order(library):
    assert [cell.name for cell in library.children("cell")] == ["rb_hd__inv_1_ln150", "rb_hd__nand2_1_ln150"]
    assert library.child("cell", "rb_hd__nand2_1_ln150").child("pin", "Y").attributes["function"] == "(!A) | (!B)"


def test_timing_table(library):
    pin = library.child("cell", "rb_hd__inv_1_ln150").child("pin", "Y")
    timing = pin.children("timing")[0]
    table = timing.child("cell_fall", "delay_2x2")

    assert timing.args == []
    assert timing.name == ""
    assert timing.attributes["related_pin"] == "A"
    assert [floats(row) for row in table.complex["values"][0]] == [[1.5, 2.5], [3.5, 4.5]]


def test_child_picks_by_name_in_either_order():
    first = parse("library (x) { cell (a) { area : 1; } cell (b) { area : 2; } }")
    second = parse("library (x) { cell (b) { area : 2; } cell (a) { area : 1; } }")

    for library in (first, second):
        assert library.child("cell", "a").number("area") == 1.0
        assert library.child("cell", "b").number("area") == 2.0


def test_attribute_closed_by_brace():
    assert parse("library (x) { area : 1 }").attributes == {"area": "1"}


# ---------------------------------------------------------------------------
# Lookups that fail
# ---------------------------------------------------------------------------

def test_missing_child(library):
    with pytest.raises(LibertyParseError, match="has no cell rb_hd__nor2_1_ln150"):
        library.child("cell", "rb_hd__nor2_1_ln150")


def test_missing_or_textual_number(library):
    cell = library.child("cell", "rb_hd__inv_1_ln150")
    with pytest.raises(LibertyParseError, match="no attribute leakage"):
        cell.number("leakage")
    with pytest.raises(LibertyParseError, match="is no number"):
        library.number("delay_model")


# ---------------------------------------------------------------------------
# Malformed files
# ---------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(LibertyParseError, match="missing"):
        read(tmp_path / "absent.lib")


@pytest.mark.parametrize("text, message", [
    ("library (x) {\n  cell (a) {\n    area : 1;\n}\n",       "ends early"),
    ("library (x) {\n  cell (a) {\n  }\n}\n}\n",               "text after the library group"),
    ("library (x) { }\nlibrary (y) { }\n",                     "text after the library group"),
    ("library (x) { } area : 1;\n",                            "text after the library group"),
    ("cell (a) { }\n",                                         "does not start with a library group"),
    ("/* empty */\n",                                          "ends early"),
    ("library (x) {\n  area : \"1;\n}\n",                      r"small\.lib:2: cannot read"),
    ("library (x) {\n  area 1;\n}\n",                          r"small\.lib:2: 'area' is neither"),
    ("library (x {\n}\n",                                      "ends early"),
])
def test_malformed_text(text, message):
    with pytest.raises(LibertyParseError, match=message):
        parse(text, "small.lib")


def test_malformed_file_names_itself(tmp_path):
    path = tmp_path / "broken.lib"
    path.write_text("library (x) {\n  cell (a) {\n")
    with pytest.raises(LibertyParseError, match=str(path)):
        read(path)


# ---------------------------------------------------------------------------
# Number lists
# ---------------------------------------------------------------------------

def test_floats():
    assert floats("1, 2.5, 3e-3") == [1.0, 2.5, 0.003]
    assert floats("1.5, 2.5, \\\n 3.5") == [1.5, 2.5, 3.5]
    assert floats("") == []


def test_floats_garbled():
    with pytest.raises(LibertyParseError, match="cannot read numbers"):
        floats("1.5 2.5, 3.5")
