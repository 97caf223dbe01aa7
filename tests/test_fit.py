# ---------------------------------------------------------------------------
# test_fit.py  weak-inversion law, K and the fit check on hand tables
# ---------------------------------------------------------------------------

import json
import math
from dataclasses import replace

import numpy as np
import pytest

from rockbottom import config
from rockbottom.devices import tables
from rockbottom.devices.tables import UT
from rockbottom.fit import check, delay, law
from rockbottom.fit.law import FitError

NFET = tables.FLAVOURS["nfet_01v8"]
PFET = tables.FLAVOURS["pfet_01v8_hvt"]
VGS = np.round(np.arange(-0.2, 0.801, 0.025), 9)
VDS = np.round(np.r_[0.0, 0.005, 0.05, 0.1, np.arange(0.2, 0.601, 0.05), 0.8], 9)
LENGTHS = np.array([0.15, 0.18, 0.25])

# The law of the hand table, per um of width
I0_W, N, ETA, ETA2 = 2e-12, 1.4, 0.06, -0.02
KNEE_V = 0.35                  # gm/ID falls above this gate bias


def make_law(flavour="nfet_01v8", width=0.65, length=0.18, i0=3e-13, n=1.45, eta=0.05, eta2=0.0,
             vgs_range=(-0.1, 0.3), vds_range=(0.2, 0.6)):
    return law.LawFit(flavour, width, length, i0, 0.0, n, 0.0, eta, 0.0, eta2, 0.0, vgs_range, vds_range, 200,
                      vgs_range, 0.0, 10)


def hand_gm_id(vgs):
    """gm/ID of the hand table: rising to its peak of 1/(n U_T) at the knee from 0.9 of it at -0.2 V, then
    falling by half every 100 mV."""
    peak = 1 / (N * UT)
    rising = peak * (0.9 + 0.1 * (vgs + 0.2) / (KNEE_V + 0.2))
    return np.where(vgs <= KNEE_V, rising, peak * 0.5 ** ((vgs - KNEE_V) / 0.1))


def hand_table(flavour=NFET, i0_w=I0_W, n=N, eta=ETA, eta2=ETA2, lengths=LENGTHS, bend=0.0) -> tables.Table:
    """The law exactly, less bend times the square of the gate bias past 0.2 V in log(I_D)."""
    shape = (len(flavour.widths), len(lengths), 2, VDS.size, VGS.size)
    vgs, vds = VGS[None, :], VDS[:, None]
    form = np.log(i0_w) + (vgs + eta * vds + eta2 * vds ** 2) / (n * UT) - bend * np.maximum(vgs - 0.2, 0) ** 2
    stored = {quantity: np.full(shape, 1e-15) for quantity in tables.QUANTITIES}
    stored["id_w"] = np.broadcast_to(form, shape).copy()
    stored["gm_id"] = np.broadcast_to(hand_gm_id(VGS)[None, :] + 0 * vds, shape).copy()
    junction = tables.Junction(flavour.name, VDS, np.zeros(VDS.size), np.zeros(VDS.size), np.zeros(VDS.size))
    return tables.Table(flavour, np.array(lengths), np.array([0.0, 0.1]), VDS, VGS, stored, junction,
                        {width: () for width in flavour.widths})


# ---------------------------------------------------------------------------
# Weak-inversion window
# ---------------------------------------------------------------------------

def test_window_keeps_a_point_at_the_bound_and_drops_one_just_past():
    assert law.weak_window([1.0, 8.0, 9.0, 10.0, 8.0, 7.9999, 3.0]) == (1, 4)
    assert law.weak_window([3.0, 7.9999, 8.0, 10.0, 9.0, 8.0, 1.0]) == (2, 5)


def test_window_is_the_run_around_the_peak():
    # The first point is weak by value but cut off from the peak by a dip
    assert law.weak_window([9.0, 2.0, 9.5, 10.0, 9.0]) == (2, 4)
    assert law.weak_window([10.0, 9.0, 1.0]) == (0, 1)
    assert law.weak_window([1.0, 9.0, 10.0]) == (1, 2)


@pytest.mark.parametrize("row", [[], [1.0, float("nan"), 2.0], [0.0, -1.0], [[1.0, 2.0]]])
def test_window_refuses_a_garbled_row(row):
    with pytest.raises(FitError):
        law.weak_window(row)


def test_fit_range_is_weak_at_every_drain_row():
    gm_id = np.array([hand_gm_id(VGS)] * VDS.size)
    gm_id[VDS.size - 2, 6] = 0.5 * gm_id[VDS.size - 2, 6]     # VDS 0.6 V, VGS -0.05 V falls out
    span = law.fit_range(gm_id, VDS, "stand-in")
    assert list(VDS[span.rows]) == pytest.approx([0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6])
    assert VGS[span.low] == pytest.approx(-0.025)
    # The knee is at 0.35 V; 0.8 of the peak lies 32 mV above it
    assert VGS[span.high] == pytest.approx(0.375)
    assert span.points == 9 * 17


def test_fit_range_with_too_few_points_names_the_device():
    gm_id = np.array([hand_gm_id(VGS)] * VDS.size)
    with pytest.raises(FitError, match=r"nfet_01v8 W 0.65 um L 0.18 um: the weak-inversion range holds 216 grid "
                                       r"points, fewer than 217"):
        law.fit_range(gm_id, VDS, law.where("nfet_01v8", 0.65, 0.18), min_points=217)
    law.fit_range(gm_id, VDS, "stand-in", min_points=216)


def test_fit_range_needs_a_drain_row():
    with pytest.raises(FitError, match="no drain row"):
        law.fit_range(np.ones((2, 3)), np.array([0.0, 0.9]), "stand-in")


# ---------------------------------------------------------------------------
# Law
# ---------------------------------------------------------------------------

def test_law_current_by_hand():
    fit = make_law(i0=1e-12, n=1.5, eta=0.1, eta2=-0.03, vgs_range=(0.0, 0.3))
    expected = 1e-12 * math.exp((0.2 + 0.1 * 0.4 - 0.03 * 0.16) / (1.5 * UT)) * (1 - math.exp(-0.4 / UT))
    assert fit.current(0.2, 0.4) == pytest.approx(expected, rel=1e-12)
    assert fit.leakage(0.4) == pytest.approx(1e-12 * math.exp((0.04 - 0.0048) / (1.5 * UT)) * (1 - math.exp(-0.4 / UT)))
    # I_L is written only where VGS = 0 and VDS = VDD lie inside the range
    assert list(fit.record()["i_l_a"]) == [f"{vdd:.3f}" for vdd in law.SUPPLIES_V]
    assert make_law(vgs_range=(0.01, 0.3)).record()["i_l_a"] == {}
    assert list(make_law(vds_range=(0.2, 0.4)).record()["i_l_a"])[-1] == "0.400"


@pytest.mark.parametrize("flavour", [NFET, PFET])
def test_fit_recovers_the_hand_law(flavour):
    table = hand_table(flavour)
    fit = law.fit_law(table, flavour.widths[1], 0.18)
    assert fit.n == pytest.approx(N, rel=1e-6)
    assert fit.eta == pytest.approx(ETA, rel=1e-5)
    assert fit.eta2 == pytest.approx(ETA2, rel=1e-4)
    assert fit.i0 == pytest.approx(I0_W * flavour.widths[1], rel=1e-6)
    assert fit.worst_residual_pct < 1e-6
    assert fit.vds_range == (0.2, 0.6)
    assert fit.vgs_range == fit.weak_vgs_range == (pytest.approx(-0.2), pytest.approx(0.375))
    assert fit.points == 9 * 24
    record = fit.record()
    assert record["i_l_a"]["0.400"] == pytest.approx(fit.leakage(0.4))
    assert set(record) >= {"i0_stderr_a", "n_stderr", "eta_stderr", "vgs_range_v", "vds_range_v", "points",
                           "worst_residual_pct"}


def test_range_narrows_from_the_top_until_the_law_holds():
    table = hand_table(bend=40.0)
    fit = law.fit_law(table, 0.65, 0.18)
    assert fit.weak_vgs_range[1] == pytest.approx(0.375)
    assert fit.vgs_range[0] == pytest.approx(-0.2) and fit.vgs_range[1] < 0.375
    assert fit.worst_residual_pct <= law.FIT_TOLERANCE_PCT
    # One more gate column misses the tolerance
    wider = fit.vgs_range[1] + 0.025
    vgs, vds = np.meshgrid(VGS[(VGS >= -0.2 - 1e-9) & (VGS <= wider + 1e-9)], VDS[(VDS >= 0.2 - 1e-9) & (VDS <= 0.6 + 1e-9)])
    current = np.exp(np.log(I0_W * 0.65) + (vgs + ETA * vds + ETA2 * vds ** 2) / (N * UT)
                     - 40.0 * np.maximum(vgs - 0.2, 0) ** 2) * -np.expm1(-vds / UT)
    assert law.linear_residual_pct(vgs.ravel(), vds.ravel(), current.ravel()) > law.FIT_TOLERANCE_PCT
    # The linear solve that finds the range reaches lmfit's residual
    assert law.linear_residual_pct(*(np.meshgrid(VGS[(VGS >= -0.2 - 1e-9) & (VGS <= fit.vgs_range[1] + 1e-9)],
                                                 VDS[(VDS >= 0.2 - 1e-9) & (VDS <= 0.6 + 1e-9)])[k].ravel()
                                     for k in (0, 1)),
                                   fit.current(*(np.meshgrid(VGS[(VGS >= -0.2 - 1e-9) & (VGS <= fit.vgs_range[1] + 1e-9)],
                                                             VDS[(VDS >= 0.2 - 1e-9) & (VDS <= 0.6 + 1e-9)])[k].ravel()
                                                 for k in (0, 1)))) < 1e-6


def test_range_that_never_holds_the_law_names_the_device():
    with pytest.raises(FitError, match=r"nfet_01v8 W 0.65 um L 0.18 um: no gate range of at least 200 grid points "
                                       r"holds the law within 0.1%"):
        law.fit_law(hand_table(bend=40.0), 0.65, 0.18, tolerance_pct=0.1, min_points=200)


def test_fit_that_does_not_converge_names_the_device():
    table = hand_table()
    with pytest.raises(FitError, match=r"nfet_01v8 W 0.42 um L 0.25 um: the fit did not converge within 2 "
                                       r"evaluations"):
        law.fit_law(table, 0.42, 0.25, max_evaluations=2)


def test_length_missing_from_the_table_names_the_device():
    with pytest.raises(FitError, match=r"nfet_01v8 W 0.42 um L 0.2 um: the table holds no such length"):
        law.fit_flavour(hand_table(), [0.18, 0.2])
    with pytest.raises(FitError, match=r"nfet_01v8 W 0.52 um L 0.18 um: nfet_01v8: W 0.52 um is not a table width"):
        law.fit_law(hand_table(), 0.52, 0.18)


def test_fit_points_refuses_bad_currents():
    with pytest.raises(FitError, match="positive"):
        law.fit_points([0.1, 0.2, 0.3, 0.4], [0.3, 0.3, 0.4, 0.4], [1e-12, 0.0, 1e-11, 1e-10], "stand-in")
    with pytest.raises(FitError, match="at least four"):
        law.fit_points([0.1, 0.2, 0.3], [0.3, 0.3, 0.4], [1e-12, 1e-11, 1e-10], "stand-in")


def test_every_width_and_length_in_order():
    fits = law.fit_flavour(hand_table())
    assert [(fit.width, fit.length) for fit in fits] == [(w, l) for w in NFET.widths for l in LENGTHS]


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------

LIBERTY = {"signoff": "subvt_ci", "cells": ["inv_1", "buf_1", "nand2_1"], "lengths_um": [0.18],
           "supplies_v": [0.4], "temperature_c": 25}


def test_fit_lengths_of_a_configuration():
    assert config.check({"liberty": LIBERTY, "fit": {"lengths_um": [0.25, 0.15]}}).fit_lengths == (0.15, 0.25)
    assert config.check({"liberty": LIBERTY, "fit": {"lengths_um": "tables"}}).fit_lengths is None


@pytest.mark.parametrize("fit, words", [
    (None, "no [fit] table"),
    ({"lengths_um": [0.185]}, "0.185 um is not a length of the nfet_01v8_lvt table"),
    ({"lengths_um": []}, "lengths_um is empty"),
    ({"lengths_um": "every"}, "must be a list"),
    ({"lengths": [0.18]}, "unknown key fit.lengths"),
    ({"lengths_um": [0.18, 0.18]}, "give the same name"),
])
def test_bad_fit_section(fit, words):
    data = {"liberty": LIBERTY} if fit is None else {"liberty": LIBERTY, "fit": fit}
    with pytest.raises(config.ConfigError, match=words.replace("[", r"\[").replace("]", r"\]")):
        config.check(data)


# ---------------------------------------------------------------------------
# K
# ---------------------------------------------------------------------------

def stand_in_law(n=1.45, eta=0.05, vgs_range=(-0.1, 0.3), vds_range=(0.2, 0.6)):
    return make_law(n=n, eta=eta, vgs_range=vgs_range, vds_range=vds_range)


def delays_of(fit, k, supplies=law.SUPPLIES_V, edge="fall", capacitance=lambda vdd: 2e-15 + 1e-15 * vdd):
    return [delay.Delay(vdd, 0.18, edge, delay.law_delay(fit, capacitance(vdd), vdd, k), capacitance(vdd))
            for vdd in supplies]


def test_law_delay_by_hand():
    fit = stand_in_law()
    il = 3e-13 * math.exp(0.05 * 0.4 / (1.45 * UT)) * (1 - math.exp(-0.4 / UT))
    expected = 0.7 * 3e-15 * 0.4 / il * math.exp(-0.4 / (1.45 * UT))
    assert delay.law_delay(fit, 3e-15, 0.4, 0.7) == pytest.approx(expected, rel=1e-12)


def test_k_recovered_from_its_own_delays():
    fit = stand_in_law()
    found = delay.fit_k(delays_of(fit, 0.83), fit)
    assert found.k == pytest.approx(0.83, rel=1e-9)
    assert found.vdd_range == (0.2, 0.6)
    assert found.points == 17
    assert found.worst_pct < 1e-6
    assert found.excluded == []


def test_negative_delay_and_all_below_it_leave_the_range():
    fit = stand_in_law()
    delays = delays_of(fit, 0.83)
    delays[1] = delay.Delay(0.225, 0.18, "fall", -1e-6, delays[1].capacitance)
    found = delay.fit_k(delays, fit)
    assert found.vdd_range == (0.25, 0.6)
    assert [vdd for vdd, _ in found.excluded] == [0.2, 0.225]
    assert "not positive" in found.excluded[1][1]
    assert "below a supply" in found.excluded[0][1]


def test_a_delay_of_exactly_zero_is_not_positive():
    fit = stand_in_law()
    delays = delays_of(fit, 0.83)
    delays[0] = delay.Delay(0.2, 0.18, "fall", 0.0, delays[0].capacitance)
    found = delay.fit_k(delays, fit)
    assert found.vdd_range == (0.225, 0.6) and found.excluded == [(0.2, "the 50%-to-50% delay is not positive")]


def test_supplies_past_the_law_leave_the_range():
    fit = stand_in_law(vds_range=(0.005, 0.5))
    found = delay.fit_k(delays_of(fit, 0.83), fit)
    assert found.vdd_range == (0.2, 0.5)
    assert [vdd for vdd, _ in found.excluded] == [0.525, 0.55, 0.575, 0.6]


def test_worst_fitted_delay_of_unequal_errors_in_both_orders():
    fit = stand_in_law()
    for order in (1, -1):
        delays = delays_of(fit, 1.0)
        delays[3] = delay.Delay(delays[3].vdd, 0.18, "fall", delays[3].delay * 1.10, delays[3].capacitance)
        delays[12] = delay.Delay(delays[12].vdd, 0.18, "fall", delays[12].delay * 0.80, delays[12].capacitance)
        found = delay.fit_k(delays[::order], fit)
        errors = {vdd: abs(fitted / measured - 1) for vdd, measured, fitted in found.compared}
        assert found.worst_pct == pytest.approx(max(errors.values()) * 100)
        assert max(errors, key=errors.get) == pytest.approx(0.5)


def test_k_with_too_few_supplies_names_its_length_and_edge():
    fit = stand_in_law()
    delays = delays_of(fit, 0.83, supplies=law.SUPPLIES_V[:5])
    found = delay.fit_k(delays, fit)
    assert found.points == delay.MIN_K_POINTS
    with pytest.raises(FitError, match=r"K of the fall edge at Ln 0.18 um .*: 4 supplies lie in its fit range, "
                                       r"fewer than 5"):
        delay.fit_k(delays[:4], fit)


def test_k_that_does_not_converge():
    fit = stand_in_law()
    with pytest.raises(FitError, match="did not converge within 1 evaluations"):
        delay.fit_k(delays_of(fit, 0.83), fit, max_evaluations=1)


def test_k_refuses_mixed_edges():
    fit = stand_in_law()
    with pytest.raises(FitError, match="several lengths or edges"):
        delay.fit_k(delays_of(fit, 1.0) + delays_of(fit, 1.0, edge="rise"), fit)


def test_k_outside_the_gate_range_has_no_supply():
    fit = stand_in_law(vgs_range=(0.05, 0.3))
    with pytest.raises(FitError, match="0 supplies"):
        delay.fit_k(delays_of(fit, 1.0), fit)


# ---------------------------------------------------------------------------
# Calibration chain
# ---------------------------------------------------------------------------

def constant_table(flavour, cgg, cdd, on) -> tables.Table:
    lengths = np.array([0.15, 0.18, 0.25])
    vgs = np.round(np.linspace(-0.2, 1.8, 21), 9)
    vds = np.round(np.linspace(0.0, 1.8, 19), 9)
    shape = (len(flavour.widths), lengths.size, 2, vds.size, vgs.size)
    stored = {quantity: np.full(shape, 1.0) for quantity in tables.QUANTITIES}
    stored.update(cgg=np.full(shape, cgg), cdd=np.full(shape, cdd))
    stored["id_w"] = np.full(shape, np.log(on))
    junction = tables.Junction(flavour.name, vds, np.zeros(vds.size), np.zeros(vds.size), np.zeros(vds.size))
    return tables.Table(flavour, lengths, np.array([0.0, 0.1]), vds, vgs, stored, junction,
                        {width: () for width in flavour.widths})


def test_node_capacitance_by_hand():
    """Constant per-um capacitances: C_g is the driven gate plus the driving drains, at inv_1's widths."""
    devices = delay.chain_devices()
    assert devices["n"] == delay.Device("nfet_01v8", 0.65, None)
    assert devices["p"] == delay.Device("pfet_01v8_hvt", 1.0, 0.15)
    nmos = constant_table(NFET, 1.5e-15, 0.6e-15, 1e-6)
    pmos = constant_table(PFET, 1.7e-15, 0.9e-15, 2e-7)
    expected = 0.65 * (1.5e-15 + 0.6e-15) + 1.0 * (1.7e-15 + 0.9e-15)
    assert delay.node_capacitance(nmos, pmos, devices, 0.18, 0.4) == pytest.approx(expected, rel=1e-9)
    # The weaker device, the pMOS, sets the expected delay
    on_p = 2e-7 * (1 - math.exp(-0.4 / UT))
    assert delay.expected_delay(nmos, pmos, devices, 0.18, 0.4, expected) == pytest.approx(
        expected * 0.4 / (2 * on_p), rel=1e-9)


def product_table(flavour, base, slope) -> tables.Table:
    """cgg = base + slope VGS VDS and cdd = 2 base + slope VGS VDS per um, so a bias taken along the wrong
    line, or a quantity or device swapped, moves C_g."""
    table = constant_table(flavour, 0.0, 0.0, 1e-6)
    product = table.vgs[None, :] * table.vds[:, None]
    table.stored["cgg"][:] = base + slope * product
    table.stored["cdd"][:] = 2 * base + slope * product
    return table


def test_node_capacitance_along_the_swing_by_hand():
    devices = delay.chain_devices()
    nmos = product_table(NFET, 1.0e-15, 2.0e-15)
    pmos = product_table(PFET, 1.5e-15, 5.0e-15)
    vdd = 0.5
    # Along the swing each device sees its gate and drain biases add up to VDD, so the product averages to VDD^2/6
    mean = vdd ** 2 / 6
    expected = (0.65 * (1.0e-15 + 2.0e-15 * mean + 2.0e-15 + 2.0e-15 * mean)
                + 1.0 * (1.5e-15 + 5.0e-15 * mean + 3.0e-15 + 5.0e-15 * mean))
    found = delay.node_capacitance(nmos, pmos, devices, 0.18, vdd)
    assert found == pytest.approx(expected, rel=2e-3)
    # Read at VGS = VDS instead, the product would average to VDD^2/3
    wrong = (0.65 * (3.0e-15 + 4.0e-15 * vdd ** 2 / 3) + 1.0 * (4.5e-15 + 10.0e-15 * vdd ** 2 / 3))
    assert abs(found - wrong) > 50 * abs(found - expected)


def test_sessions_hold_supplies_within_their_spread():
    nmos = constant_table(NFET, 1.5e-15, 0.6e-15, 1e-6)
    pmos = constant_table(PFET, 1.7e-15, 0.9e-15, 2e-7)
    sessions = delay.plan([0.15, 0.25], nmos, pmos, supplies=(0.2, 0.3, 0.4))
    # Constant currents: the expected delay grows with VDD only, by 1.5 and 2 times
    assert [sorted({copy.vdd for copy in session.copies}) for session in sessions] == [[0.2, 0.3, 0.4]]
    for session in sessions:
        assert {copy.edge for copy in session.copies} == {"rise", "fall"}
        assert session.step == pytest.approx(min(copy.expected for copy in session.copies) / delay.STEPS_PER_DELAY)
    job = delay.chain_job(sessions[0], 0)
    assert job.deck.count("rb_calib_inv_1_ln150") == 1 + 2 * 3 * delay.STAGES
    assert "tran " in job.deck and "write chain.raw" in job.deck


def test_a_session_past_its_step_cap_is_an_error(monkeypatch):
    copy = delay.Copy(0.2, 0.18, "fall", 1e-6, 3e-15)
    session = delay.Session([copy], 0)
    assert not session.capped(0)
    monkeypatch.setattr(delay, "CAP_STEPS", int(session.first_stop / session.step) - 1)
    assert session.capped(0)
    with pytest.raises(FitError, match=r"unsettled within the cap of \d+ maximum steps: K bench fall edge at VDD "
                                       r"0.200 V, Ln 0.18 um"):
        delay.run_bench([session], 1)


class Plot:
    def __init__(self, time, vectors):
        self.scale = np.asarray(time)
        self.vectors = vectors

    def __getitem__(self, name):
        return np.asarray(self.vectors[name])


def test_stage_delay_from_a_waveform():
    copy = delay.Copy(0.4, 0.18, "fall", 1e-6, 3e-15)
    other = delay.Copy(0.4, 0.18, "rise", 1e-6, 3e-15)
    time = np.linspace(0, 10e-6, 101)
    tag, held = copy.tag, other.tag
    # Stage 1 rises through 0.2 V at 3 us, stage 2 falls through it at 4.5 us; stage 1 ends at 0.39 V,
    # the level at which the other copy's stage 1 starts
    vectors = {f"v({tag}n1)": np.clip((time - 2e-6) / 2e-6 * 0.4, 0, 0.39),
               f"v({tag}n2)": np.clip(0.4 - (time - 3.5e-6) / 2e-6 * 0.4, 0, 0.4),
               f"v({tag}n3)": np.clip((time - 5e-6) / 2e-6 * 0.4, 0, 0.4),
               f"v({held}n1)": np.full(time.size, 0.39), f"v({held}n2)": np.zeros(time.size),
               f"v({held}n3)": np.full(time.size, 0.4)}
    plot = Plot(time, vectors)
    assert delay.stage_delay(plot, copy) == pytest.approx(1.5e-6)
    assert delay.partner(copy, [copy, other]) is other
    assert delay.settled(plot, copy, other)
    # 1% of 0.40 V is 4 mV: just inside and just past it
    vectors[f"v({held}n1)"] = np.full(time.size, 0.394 - 1e-6)
    assert delay.settled(plot, copy, other)
    vectors[f"v({held}n1)"] = np.full(time.size, 0.394 + 1e-6)
    assert not delay.settled(plot, copy, other)
    # A level nearer the other rail is no logic level at all
    vectors[f"v({held}n1)"] = np.full(time.size, 0.15)
    with pytest.raises(FitError, match="stage 1 of the rise copy starts at 0.15 V"):
        delay.settled(plot, copy, other)
    vectors[f"v({held}n1)"] = np.full(time.size, 0.39)
    vectors[f"v({tag}n3)"] = np.clip((time - 5e-6) / 10e-6 * 0.4, 0, 0.4)
    assert not delay.settled(plot, copy, other)
    del vectors[f"v({tag}n2)"]
    with pytest.raises(FitError, match="K bench fall edge at VDD 0.400 V"):
        delay.stage_delay(plot, copy)
    with pytest.raises(FitError, match="no copy of the other edge"):
        delay.partner(copy, [copy])


# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------

def test_play_back_points_lie_inside_the_range_and_off_the_grid():
    fit = make_law(vgs_range=(-0.05, 0.2), vds_range=(0.2, 0.6))
    points = check.draw_points(fit)
    assert len(points) == check.POINTS_PER_FIT
    grid_vgs, grid_vds = tables.GRID.vgs, tables.GRID.vds
    for vgs, vds in points:
        assert -0.05 < vgs < 0.2 and 0.2 < vds < 0.6
        assert np.min(np.abs(grid_vgs - vgs)) > 0.5e-3
        assert np.min(np.abs(grid_vds - vds)) > 0.1e-3
    # The first point lies in the last interval of both axes, the second in the first of both
    assert 0.19 < points[0][0] < 0.2 and 0.575 < points[0][1] < 0.6
    assert -0.05 < points[1][0] < -0.04 and 0.2 < points[1][1] < 0.225
    assert points == check.draw_points(fit)
    other = make_law(length=0.25, vgs_range=(-0.05, 0.2), vds_range=(0.2, 0.6))
    assert check.draw_points(other) != points


def point(error_pct: float):
    fit = stand_in_law()
    return check.Point(fit, 0.1, 0.3, 1e-12 * (1 + error_pct / 100), 1e-12)


def test_worst_point_of_unequal_errors_in_both_orders():
    points = [point(1.0), point(-4.0), point(2.5)]
    assert check.worst(points).error_pct == pytest.approx(4.0)
    assert check.worst(points[::-1]).error_pct == pytest.approx(4.0)
    with pytest.raises(check.CheckError, match="no point"):
        check.worst([])


@pytest.mark.parametrize("direct", [0.0, -1e-12, float("nan")])
def test_a_direct_value_that_is_no_reference_fails(direct):
    with pytest.raises(check.CheckError, match="cannot serve as a reference"):
        check.Point(stand_in_law(), 0.1, 0.3, 1e-12, direct).error_pct


def test_n_route_by_hand():
    fit = stand_in_law()
    low, high = fit.vgs_range
    gates = [low + share * (high - low) for share in check.ROUTE_SHARES]
    # Currents a decade apart over the two gate biases give n = dV / (U_T ln 10)
    currents = {"r0a": 1e-12, "r0b": 1e-11, "r0l": fit.leakage(check.ROUTE_VDS_V) * 1.03}
    n_route, il_route = check.routes_from(fit, currents, "r0")
    assert n_route.second == pytest.approx((gates[1] - gates[0]) / (UT * math.log(10)))
    assert il_route.error_pct == pytest.approx(100 * (1 - 1 / 1.03))
    with pytest.raises(check.CheckError, match="do not rise"):
        check.routes_from(fit, {"r0a": 1e-11, "r0b": 1e-12, "r0l": 1e-12}, "r0")


def test_route_point_outside_the_range_fails():
    with pytest.raises(check.CheckError, match="outside its fitted range"):
        check.route_probes(stand_in_law(vgs_range=(0.05, 0.3)), "r0")


def k_fit(edge, worst_pct, points=17):
    compared = [(0.2, 1e-3, 1e-3), (0.3, 1e-4, 1e-4 * (1 + worst_pct / 100))]
    return delay.KFit(0.18, edge, 1.0, 0.1, (0.2, 0.6), points, [], compared, "stand-in", 0.3,
                      {0.2: 2.5e-15, 0.3: 2.6e-15})


def outcome(route_errors=(1.0, 3.0)):
    from rockbottom.fit import stage
    fits = stage.Fits([stand_in_law()], [k_fit("fall", 40.0), k_fit("rise", 12.0, points=16)], (0.18,), [])
    routes = []
    for error in route_errors:
        routes += [check.Route(stand_in_law(), "n", 1.4 * (1 + error / 100), 1.4),
                   check.Route(stand_in_law(), "i_l", 1e-15 * (1 - error / 200), 1e-15)]
    return check.Outcome(fits, [point(1.0), point(-2.0)], routes)


@pytest.mark.parametrize("order", [1, -1])
def test_figures_take_the_worst_and_the_least_in_either_order(order):
    every = outcome((1.0, 3.0)[::order])
    every.fits.k_fits = every.fits.k_fits[::order]
    every.fits.laws = [replace(make_law(), worst_residual_pct=value) for value in (0.5, 2.25)[::order]]
    found = check.figures(every)
    assert float(found["residual_worst_pct"]) == pytest.approx(2.25)
    assert float(found["law_worst_pct"]) == pytest.approx(2.0, abs=1e-4)
    assert float(found["n_route_worst_pct"]) == pytest.approx(3.0, abs=1e-4)
    assert float(found["il_route_worst_pct"]) == pytest.approx(1.5, abs=1e-4)
    assert float(found["k_delay_worst_pct"]) == pytest.approx(40.0, abs=1e-4)
    assert found["k_points_least"] == 16 and found["k_fits"] == 2 and found["fits"] == 2


def test_figures_refuse_a_missing_route():
    broken = outcome()
    broken.routes = broken.routes[:3]
    with pytest.raises(check.CheckError, match="ran at 1 devices, not 2"):
        check.figures(broken)


def test_spec_rows_read_the_figures_the_check_prints():
    import tomllib
    root = check.SPEC_FILE.parent
    with open(check.SPEC_FILE, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    printed = check.figures(outcome())
    for row in check.ROWS.values():
        bench, figure = rows[row]["figure"].split(".")
        assert bench == "fit" and figure in printed
        assert check.spec_limit(row, check.SPEC_FILE) == 5
    for name, config in (("subvt_ci.toml", "configs/ci.toml"), ("subvt.toml", "configs/default.toml")):
        with open(root / name, "rb") as handle:
            benches = {bench["name"]: bench for bench in tomllib.load(handle)["bench"]}
        assert benches["fit"]["command"] == f"python3 -m rockbottom check fit --config {config} --jobs 2"


def test_summary_names_the_worst_point_and_every_hd_fit(monkeypatch):
    found = outcome()
    nmos = make_law(flavour="nfet_01v8", width=0.65, length=0.18)
    pmos = make_law(flavour="pfet_01v8_hvt", width=1.0, length=0.15)
    found.fits.laws = [nmos, pmos]
    found.points = [check.Point(nmos, 0.1, 0.3, 1.01e-12, 1e-12), check.Point(pmos, 0.2, 0.4, 0.96e-12, 1e-12)]
    limits = {"law": 5.0, "n_route": 5.0, "il_route": 5.0}
    text = check.summary_text(found, limits, "python3 -m rockbottom check fit")
    assert ("worst 4.000% at pfet_01v8_hvt W 1 um L 0.15 um, VSG 0.2000 V, VSD 0.4000 V; limit 5%") in text
    assert "| pfet_01v8_hvt |    1 |      1 |      4.000 |     4.000 |      1 |   0.15 |  0.2000 |  0.4000 |" in text
    assert "| nfet_01v8     |   0.65 |   0.18 | 1.4500 |" in text
    assert "| pfet_01v8_hvt |      1 |   0.15 | 1.4500 |" in text


# ---------------------------------------------------------------------------
# Runs in ngspice
# ---------------------------------------------------------------------------

def test_chain_of_both_edges_settles_at_its_first_stop(tmp_path, monkeypatch):
    """One session at 0.40 V and Ln 0.18 um, sized from a stage delay of 8 us."""
    monkeypatch.setenv("ROCKBOTTOM_BUILD", str(tmp_path))
    copies = [delay.Copy(0.4, 0.18, edge, 8e-6, 4e-15) for edge in delay.EDGES]
    delays = delay.run_bench([delay.Session(copies, 0)], 1)
    assert [item.edge for item in delays] == ["fall", "rise"]
    # The chain's own stage delays, within a factor of two of the sizing guess
    for item in delays:
        assert 4e-6 < item.delay < 16e-6
    # One transient only: no doubling of its stop was needed
    assert len(list((tmp_path / "cache").glob("*/chain.raw"))) == 1


def test_direct_currents_refuse_a_missing_vector(monkeypatch, tmp_path):
    class Found:
        npoints = 1

        def __getitem__(self, name):
            raise KeyError(name)

    monkeypatch.setattr(check.raw, "read", lambda path: [Found()])
    probe = check.Probe(stand_in_law(), 0.1, 0.3, "0000")
    with pytest.raises(check.CheckError, match=r"lacks i\(@m.x0000.msky130_fd_pr__nfet_01v8\[id\]\)"):
        check.direct_currents(NFET, [probe], tmp_path / "fitop.raw")
    monkeypatch.setattr(check.raw, "read", lambda path: [Found(), Found()])
    with pytest.raises(check.CheckError, match="holds 2 plots"):
        check.direct_currents(NFET, [probe], tmp_path / "fitop.raw")


def written_fits():
    from rockbottom.fit import stage
    return stage.Fits([make_law(), make_law(length=0.25)], [k_fit("fall", 40.0), k_fit("rise", 12.0)], (0.18,), [])


def test_written_fits_must_equal_a_refit(tmp_path):
    from rockbottom.fit import stage
    fits = written_fits()
    path = stage.write(fits, tmp_path, "configs/ci.toml")
    check.check_written(fits, path)
    record = json.loads(path.read_text())
    record["fits"][1]["n"] *= 1 + 1e-6
    path.write_text(json.dumps(record))
    with pytest.raises(check.CheckError, match=r"fits.json.fits\[1\].n is"):
        check.check_written(fits, path)
    record["fits"] = record["fits"][:1]
    path.write_text(json.dumps(record))
    with pytest.raises(check.CheckError, match="holds 1 entries, not 2"):
        check.check_written(fits, path)


@pytest.mark.parametrize("text, words", [(None, "is missing"), ("{", "is not JSON"), ("[1, 2]", "no fit record")])
def test_missing_or_garbled_fits_fail(tmp_path, text, words):
    path = tmp_path / "fits.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(check.CheckError, match=words):
        check.check_written(written_fits(), path)
