# ---------------------------------------------------------------------------
# test_final_step.py  1.80 V table transients that must start and finish
# ---------------------------------------------------------------------------

import math
import re
import tomllib
from pathlib import Path

import pytest

from rockbottom import kit, ngspice, raw
from rockbottom.cells import netlists
from rockbottom.liberty import characterise
from rockbottom.measure import FALL, RISE

CASES = Path(__file__).parent / "cases"


def deck_stop(job: ngspice.Job) -> float:
    """The stop time of the job's transient, as its deck gives it."""
    return float(re.search(r"^tran \S+ (\S+) ", job.deck, re.M)[1])


def test_fast_corner_at_1v80_starts_at_a_fine_step(tmp_path, monkeypatch):
    """32 copies at 0.08 ps, which ngspice 45 could not start with a print step that small."""
    monkeypatch.setenv("ROCKBOTTOM_BUILD", str(tmp_path))
    header = kit.read_liberty_header(kit.kit_liberty())
    limits = characterise.thresholds(header)
    spec = characterise.LibrarySpec("rb_hd_ref__tt_025C_1v80", characterise.Corner(1.8), [])

    # The four smallest transitions of the 1.80 V CI index and its input start, the inv_1 delay
    slews, start = [7.361e-12, 1.922e-11, 5.026e-11, 1.312e-10], 3.087e-11
    copies = []
    for cell in ("inv_1", "buf_1", "nand2_1"):
        variant = characterise.Variant(cell, 0.15, netlists.variant_name(cell, 0.15, kit_named=True))
        copies += [(variant, arc, (slew, characterise.LOAD_INDEX_F[0]))
                   for arc in characterise.arcs(netlists.cell(cell)) for slew in slews]
    job = characterise.copies_job(spec, copies, start + 1e-11, 8e-14, start, limits, "fine", (), start / 50)
    plot = raw.read(ngspice.run(job, use_cache=False).files["table.raw"])[0]
    assert len(copies) == 32
    assert start + 1e-11 <= deck_stop(job) and plot.scale[-1] == pytest.approx(deck_stop(job), rel=1e-9, abs=0)
    assert all(f"v(out{k})" in plot for k in range(len(copies)))


@pytest.mark.parametrize("tstop", [1e-9 + 40 * 1e-12, 1e-9 + 40.5 * 1e-12, 1e-9 + 40.99 * 1e-12])
def test_final_time_lies_a_quarter_step_off_the_lattice(tstop):
    final = characterise.final_time(tstop, 1e-12, 1e-9)
    assert tstop <= final <= tstop + 1.25e-12 * (1 + 1e-6)
    steps = (final - 1e-9) / 1e-12
    assert steps - math.floor(steps) == pytest.approx(0.25, abs=1e-6)


def test_stop_time_counts_from_the_last_input_corner_before_it(dummy):
    spec, header = dummy
    limits = characterise.thresholds(header)
    arc = characterise.Arc("A", RISE, (), FALL)
    # Ramps end at 2.67 ns and 34.3 ns; the second lies past the stop time
    copies = [(spec.variants[0], arc, (1e-9, 1e-15)), (spec.variants[0], arc, (20e-9, 1e-15))]
    job = characterise.copies_job(spec, copies, 20e-9, 1e-10, 1e-9, limits, "x")
    stop = float(re.search(r"^tran \S+ (\S+) ", job.deck, re.M)[1])
    assert stop == pytest.approx(characterise.final_time(20e-9, 1e-10, 1e-9 + 1e-9 / 0.6), rel=1e-6)


def test_transient_that_stopped_a_sliver_past_a_time_point_runs(tmp_path, monkeypatch):
    monkeypatch.setenv("ROCKBOTTOM_BUILD", str(tmp_path))
    case = tomllib.loads((CASES / "final_step_1v80.toml").read_text())
    header = kit.read_liberty_header(kit.kit_liberty())
    limits = characterise.thresholds(header)
    spec = characterise.LibrarySpec("rb_hd_ref__tt_025C_1v80", characterise.Corner(1.8), [])
    copies = []
    for cell, pin, edge, side, slew, load in case["copies"]:
        variant = characterise.Variant(cell, 0.15, netlists.variant_name(cell, 0.15, kit_named=True))
        direction = RISE if edge == "rise" else FALL
        arc = characterise.Arc(pin, direction, ((side, 1),) if side else (), -direction)
        copies.append((variant, arc, (slew, load)))
    job = characterise.copies_job(spec, copies, case["tstop_s"], case["tmax_s"], case["start_s"], limits, "sliver", (),
                                  case["tstep_s"])
    plot = raw.read(ngspice.run(job, use_cache=False).files["table.raw"])[0]
    assert case["tstop_s"] <= deck_stop(job) and plot.scale[-1] == pytest.approx(deck_stop(job), rel=1e-9, abs=0)
    assert all(f"v(out{k})" in plot for k in range(len(copies)))
