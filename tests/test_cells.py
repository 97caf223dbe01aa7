# ---------------------------------------------------------------------------
# test_cells.py  cell logic, variant and template tests
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from rockbottom.cells import netlists
from rockbottom.cells.netlists import CellError, cell, evaluate, netlist, ports, template_from_extraction, variant_name

FIXTURES   = Path(__file__).parent / "fixtures"
EXTRACTION = FIXTURES / "sky130_fd_sc_hd__nand2_1.spice"
NAND2      = "(!A) | (!B)"
PORTS      = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]


@pytest.fixture()
def nand2_template(tmp_path, monkeypatch):
    """The nand2_1 template made from the fixture, in a cell folder of its own."""
    text = template_from_extraction("nand2_1", EXTRACTION.read_text())
    (tmp_path / "nand2_1.spice").write_text(text)
    monkeypatch.setattr(netlists, "CELLS_DIR", tmp_path)
    return text


def transistors(text: str, kind: str) -> list:
    return [line for line in text.splitlines() if line.startswith("X") and kind in line]


# ---------------------------------------------------------------------------
# Function strings
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("a, b", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_nand2_function(a, b):
    assert evaluate(NAND2, {"A": a, "B": b}) == (not (a and b))
    assert evaluate("!(A & B)", {"A": a, "B": b}) == (not (a and b))
    assert evaluate("A ^ B", {"A": a, "B": b}) == (a != b)
    assert evaluate("(A * !B) + (!A * B)", {"A": a, "B": b}) == (a != b)


@pytest.mark.parametrize("function, state, expected", [
    ("A | B & C",  {"A": 1, "B": 0, "C": 0}, True),
    ("A | B & C",  {"A": 0, "B": 1, "C": 0}, False),
    ("A & B | C",  {"A": 0, "B": 0, "C": 1}, True),
    ("A & B | C",  {"A": 1, "B": 0, "C": 0}, False),
    ("!A & B",     {"A": 0, "B": 0},         False),
    ("!A | B",     {"A": 1, "B": 1},         True),
    ("A | B ^ C",  {"A": 1, "B": 1, "C": 1}, True),
    ("A ^ B | C",  {"A": 1, "B": 1, "C": 1}, True),
    ("!!A",        {"A": 1},                 True),
])
def test_precedence(function, state, expected):
    assert evaluate(function, state) is expected


@pytest.mark.parametrize("function, state, expected", [
    ("A & B ^ C", {"A": 0, "B": 0, "C": 1}, False),
    ("A ^ B & C", {"A": 1, "B": 0, "C": 0}, False),
])
def test_xor_binds_before_and(function, state, expected):
    assert evaluate(function, state) is expected


def test_unknown_pin():
    with pytest.raises(CellError, match="pin 'C' has no value"):
        evaluate("(!A) | (!C)", {"A": 0, "B": 0})


@pytest.mark.parametrize("function", ["A &", "A |", "A ^", "!", "& A", "(A", "A)", "A ! B", ""])
def test_garbled_function(function):
    with pytest.raises(CellError, match="function"):
        evaluate(function, {"A": 0, "B": 1})


# ---------------------------------------------------------------------------
# Cell set
# ---------------------------------------------------------------------------

def test_states_in_binary_order():
    nand2 = cell("nand2_1")

    assert list(nand2.states()) == [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]
    assert [nand2.evaluate(state) for state in nand2.states()] == [True, True, True, False]
    assert list(cell("inv_1").states()) == [{"A": 0}, {"A": 1}]


@pytest.mark.parametrize("name", ["nor2_1", "nand2", "sky130_fd_sc_hd__nand2_1", ""])
def test_unknown_cell(name):
    with pytest.raises(CellError, match="unknown cell"):
        cell(name)


def test_variant_name():
    assert variant_name("nand2_1", 0.15) == "rb_hd__nand2_1_ln150"
    assert variant_name("inv_1", 0.35) == "rb_hd__inv_1_ln350"
    assert variant_name("inv_1", 1.0) == "rb_hd__inv_1_ln1000"
    assert variant_name("nand2_1", 0.35, kit_named=True) == "sky130_fd_sc_hd__nand2_1"


# ---------------------------------------------------------------------------
# Template from a signoff extraction
# ---------------------------------------------------------------------------

def test_template_from_extraction(nand2_template):
    extracted = EXTRACTION.read_text()
    nmos = transistors(nand2_template, "nfet")
    pmos = transistors(nand2_template, "pfet")

    assert len(nmos) == len(transistors(extracted, "nfet")) == 2
    assert len(pmos) == len(transistors(extracted, "pfet")) == 2
    assert all(re.search(r" l=\{lnmos\}( |$)", line) for line in nmos)
    assert all(re.search(r" l=0\.15( |$)", line) for line in pmos)
    assert ".subckt {{cell}} A B VGND VNB VPB VPWR Y lnmos={{lnmos}}" in nand2_template.splitlines()
    assert nand2_template.rstrip().endswith("\n.ends")
    assert "Cw22 Y a_113_47 9.37e-18" in nand2_template.splitlines()


def test_extraction_without_nmos():
    text = "\n".join(line for line in EXTRACTION.read_text().splitlines() if "nfet" not in line)
    with pytest.raises(CellError, match="holds no nMOS"):
        template_from_extraction("nand2_1", text)


def test_extraction_of_another_cell():
    with pytest.raises(CellError, match="holds subckt sky130_fd_sc_hd__nand2_1"):
        template_from_extraction("inv_1", EXTRACTION.read_text())


# ---------------------------------------------------------------------------
# Variant netlists
# ---------------------------------------------------------------------------

def test_ports(nand2_template):
    assert ports("nand2_1") == PORTS


@pytest.mark.parametrize("lnmos", [0.15, 1.0])
def test_netlist_at_the_length_limits(nand2_template, lnmos):
    text = netlist("nand2_1", lnmos)
    subckt = variant_name("nand2_1", lnmos)

    assert f".subckt {subckt} {' '.join(PORTS)} lnmos={lnmos:g}" in text.splitlines()
    assert "{{" not in text
    assert all(" l={lnmos}" in line for line in transistors(text, "nfet"))


def test_netlist_under_another_name(nand2_template):
    assert ".subckt sky130_fd_sc_hd__nand2_1 " in netlist("nand2_1", 0.15, "sky130_fd_sc_hd__nand2_1")


@pytest.mark.parametrize("lnmos", [0.1499, 1.0001, 0.0, -0.15])
def test_netlist_outside_the_length_limits(nand2_template, lnmos):
    with pytest.raises(CellError, match="outside 0.15 to 1.0 um"):
        netlist("nand2_1", lnmos)


def test_missing_template(nand2_template):
    with pytest.raises(CellError, match="nor2_1.spice is missing"):
        ports("nor2_1")


def test_built_templates_hold_their_pins():
    for name, built in netlists.CELLS.items():
        pins = ports(name)
        assert set(built.inputs) | {built.output} <= set(pins)
        assert {"VGND", "VNB", "VPB", "VPWR"} <= set(pins)


# ---------------------------------------------------------------------------
# Devices drawn at lnmos
# ---------------------------------------------------------------------------

def test_length_devices(nand2_template):
    assert netlists.length_devices("nand2_1") == [("sky130_fd_pr__nfet_01v8", 0.65), ("sky130_fd_pr__nfet_01v8", 0.65)]
    assert sorted(str(length) for _, _, length in netlists.devices("nand2_1")) == ["0.15", "0.15", "None", "None"]


@pytest.mark.parametrize("old, new, message", [("w=0.65 l={lnmos}", "w={wn} l={lnmos}", "must be a plain number"),
                                               ("l={lnmos}", "l=0.15", "no device at")])
def test_length_devices_of_a_garbled_template(nand2_template, tmp_path, old, new, message):
    (tmp_path / "nand2_1.spice").write_text(nand2_template.replace(old, new))
    with pytest.raises(CellError, match=message):
        netlists.length_devices("nand2_1")


@pytest.mark.parametrize("lnmos", [0.1804, 0.15001])
def test_variant_name_refuses_a_length_it_cannot_keep(lnmos):
    with pytest.raises(CellError, match="whole number of nanometres"):
        variant_name("inv_1", lnmos)
