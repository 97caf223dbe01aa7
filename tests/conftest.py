# ---------------------------------------------------------------------------
# conftest.py  dummy cell build folder and shared test helpers
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from rockbottom import ngspice

CASES = Path(__file__).parent / "cases"
DUMMY_SUBCKT = "rb_hd__dummy_1_ln150"
NO_MODELS = "* no device models"


@pytest.fixture(scope="module")
def dummy_build(tmp_path_factory):
    # One build folder per module, so its ngspice runs are cached across tests
    folder = tmp_path_factory.mktemp("build")
    netlist = ngspice.render((CASES / "dummy_1.spice").read_text(), {"cell": DUMMY_SUBCKT, "lnmos": "0.15"})
    (folder / "netlists").mkdir()
    (folder / "netlists" / f"{DUMMY_SUBCKT}.spice").write_text(netlist)
    (folder / "lib").mkdir()
    (folder / "header.spice").write_text(NO_MODELS + "\n")
    return folder


@pytest.fixture
def dummy_environment(dummy_build, monkeypatch):
    """The dummy build folder, as a signoff bench at the 0.40 V corner would see it."""
    monkeypatch.setenv("ROCKBOTTOM_BUILD", str(dummy_build))
    monkeypatch.setenv("SIGNOFF_HEADER", str(dummy_build / "header.spice"))
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    return dummy_build


def remove_group(text: str, opening: str) -> str:
    """Text without the group that starts at the one line holding opening."""
    assert text.count(opening) == 1, opening
    start = text.index(opening)
    start = text.rindex("\n", 0, start) + 1
    depth, position = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        position += 1
        if depth == 0:
            break
    return text[:start] + text[text.index("\n", position) + 1:]
