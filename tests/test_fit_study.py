# ---------------------------------------------------------------------------
# test_fit_study.py  law forms against a hand table
# ---------------------------------------------------------------------------

import pytest

import fit_study
from test_fit import hand_table


def test_eta2_is_needed_where_the_barrier_bends():
    table = hand_table(eta2=-0.2)
    top, whole, narrowed, error = fit_study.study(table, 0.65, 0.18, (0.2, 0.6), quadratic=True)
    assert top == pytest.approx(0.375) and narrowed == pytest.approx(0.375) and whole < 1e-6
    top, whole, narrowed, error = fit_study.study(table, 0.65, 0.18, (0.2, 0.6), quadratic=False, tolerance=0.1)
    # A bend in VDS does not go away by narrowing the gate range
    assert narrowed is None and error > 0.1 and whole == pytest.approx(error, rel=0.2)


def test_narrowed_top_is_the_first_that_holds():
    table = hand_table(bend=40.0)
    top, whole, narrowed, error = fit_study.study(table, 0.65, 0.18, (0.2, 0.6), quadratic=True)
    assert whole > 2.5 >= error and 0.2 <= narrowed < top
