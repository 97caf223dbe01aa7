# ---------------------------------------------------------------------------
# conftest.py  dummy cell build folder and shared test helpers
# ---------------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest

from rockbottom import kit, ngspice
from rockbottom.cells import netlists
from rockbottom.liberty import characterise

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


@pytest.fixture
def dummy(tmp_path, monkeypatch):
    """A 0.40 V library spec of the ideal inverter in tests/cases/dummy_1.spice, run without device models."""
    folder = tmp_path / "cells"
    folder.mkdir()
    shutil.copy(CASES / "dummy_1.spice", folder / "dummy_1.spice")
    monkeypatch.setattr(netlists, "CELLS_DIR", folder)
    monkeypatch.setitem(netlists.CELLS, "dummy_1", netlists.Cell("dummy_1", ("A",), "Y", "(!A)"))
    monkeypatch.setattr(kit, "model_lines", lambda section="tt": "* no device models")
    monkeypatch.setattr(kit, "cell_area", lambda name, lef=None: 1.0)
    monkeypatch.setenv("ROCKBOTTOM_BUILD", str(tmp_path / "build"))
    header = kit.read_liberty_header(kit.kit_liberty())
    spec = characterise.LibrarySpec("rb_hd_ln150__tt_025C_0v40", characterise.Corner(0.4),
                               [characterise.Variant("dummy_1", 0.15, "rb_hd__dummy_1_ln150")])
    return spec, header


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


def write_ascii_raw(path: Path, time, vectors: dict) -> Path:
    """An ngspice ASCII raw file of one transient plot."""
    names = list(vectors)
    lines = ["Title: test waveform", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {len(time)}", "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{k}\t{name}\t{'current' if name.startswith('i(') else 'voltage'}" for k, name in enumerate(names, 1)]
    lines.append("Values:")
    for row, moment in enumerate(time):
        lines.append(f" {row}\t{moment:.16e}")
        lines += [f"\t{vectors[name][row]:.16e}" for name in names]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def write_noise_raw(path: Path, plots: list, frequency=None) -> Path:
    """An ngspice ASCII raw file of several noise plots, each a dict of vectors, a decade apart from 1 Hz."""
    frequency = np.logspace(0, 7, 8) if frequency is None else frequency
    lines = []
    for vectors in plots:
        names = list(vectors)
        lines += ["Title: test noise", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
                  f"No. Variables: {len(names) + 1}", f"No. Points: {len(frequency)}", "Variables:",
                  "\t0\tfrequency\tfrequency"]
        lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names, 1)]
        lines.append("Values:")
        for row, value in enumerate(frequency):
            lines.append(f" {row}\t{value:.16e}")
            lines += [f"\t{vectors[name][row]:.16e}" for name in names]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)
