# ---------------------------------------------------------------------------
# test_measure.py  crossing, edge and charge measurement tests
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from rockbottom.measure import (FALL, RISE, MeasureError, charge, crossings, edge, edge_points, first_crossing,
                                ramp_duration, settle_time, settled)

VDD = 1.8
NS  = 1e-9

# Results are sums of a few scaled decimals, so they match to rounding only.
RTOL = 1e-12


def thresholds(lower=0.2, upper=0.8, derate=1.0):
    both = lambda value: {"rise": value, "fall": value}
    return {"input": both(0.5), "output": both(0.5), "slew_lower": both(lower),
            "slew_upper": both(upper), "derate": derate}


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

def test_crossings_of_a_rising_and_a_falling_side():
    time = [0.0, 1.0, 2.0]
    values = [0.0, 1.0, 0.0]

    assert crossings(time, values, 0.25, RISE).tolist() == [0.25]
    assert crossings(time, values, 0.25, FALL).tolist() == [1.75]


def test_crossing_on_a_sample_is_that_sample():
    assert crossings([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], 0.5, RISE).tolist() == [1.0]


def test_first_crossing_picks_the_earlier_of_two():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 0.0, 1.0, 0.0]

    assert first_crossing(time, values, 0.5, RISE) == 0.5
    assert first_crossing(time, values, 0.5, FALL) == 1.5


def test_first_crossing_after():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 0.0, 1.0, 0.0]

    assert first_crossing(time, values, 0.5, RISE, after=0.5) == 0.5
    assert first_crossing(time, values, 0.5, RISE, after=0.6) == 2.5
    assert first_crossing(time, values, 0.5, FALL, after=1.6) == 3.5
    with pytest.raises(MeasureError, match="after"):
        first_crossing(time, values, 0.5, RISE, after=2.6)


def test_no_crossing():
    with pytest.raises(MeasureError, match="never crosses"):
        first_crossing([0.0, 1.0], [0.0, 1.0], 0.5, FALL)


def test_bad_direction():
    with pytest.raises(MeasureError, match="direction"):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, 0)


# ---------------------------------------------------------------------------
# Malformed waveforms
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("time, values, message", [
    ([0.0, 1.0, 2.0],          [0.0, 1.0],                "shape"),
    ([[0.0, 1.0]],             [[0.0, 1.0]],              "shape"),
    ([0.0],                    [0.0],                     "fewer than two"),
    ([],                       [],                        "fewer than two"),
    ([0.0, 1.0, 2.0],          [0.0, np.nan, 1.0],        "not finite"),
    ([0.0, np.nan, 2.0],       [0.0, 0.5, 1.0],           "not finite"),
    ([0.0, 1.0, 2.0],          [0.0, np.inf, 1.0],        "not finite"),
    ([0.0, 2.0, 1.0],          [0.0, 0.5, 1.0],           "not monotonic"),
])
def test_malformed_waveform(time, values, message):
    for measure in (lambda: crossings(time, values, 0.5, RISE),
                    lambda: settle_time(time, values, 1.0, 1.0),
                    lambda: charge(time, values)):
        with pytest.raises(MeasureError, match=message):
            measure()


def test_repeated_time_point_is_accepted():
    assert crossings([0.0, 1.0, 1.0, 2.0], [0.0, 0.0, 1.0, 1.0], 0.5, RISE).tolist() == [1.0]


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def test_settled_at_exactly_one_percent():
    # On the low rail the distance is the value itself, so the band edge is
    # exact and one step of the float beyond it is outside.
    limit = 0.01 * VDD
    assert settled([1.0, limit], 0.0, VDD)
    assert not settled([1.0, np.nextafter(limit, 1.0)], 0.0, VDD)
    assert settled([1.0, -limit], 0.0, VDD)
    assert not settled([1.0, np.nextafter(-limit, -1.0)], 0.0, VDD)


def test_settled_near_the_high_rail():
    limit = 0.01 * VDD
    assert settled([0.0, VDD - limit + 1e-12], VDD, VDD)
    assert not settled([0.0, VDD - limit - 1e-12], VDD, VDD)
    assert settled([0.0, VDD + limit - 1e-12], VDD, VDD)
    assert not settled([0.0, VDD + limit + 1e-12], VDD, VDD)


def test_settle_time_of_a_ramp():
    time = [0.0, 1 * NS, 2 * NS]

    assert settle_time(time, [0.0, VDD, VDD], VDD, VDD) == pytest.approx(0.99 * NS, rel=RTOL, abs=0)
    assert settle_time(time, [VDD, 0.0, 0.0], 0.0, VDD) == pytest.approx(0.99 * NS, rel=RTOL, abs=0)


def test_settle_time_after_overshoot_and_undershoot():
    time = [0.0, 1 * NS, 2 * NS, 3 * NS]

    assert settle_time(time, [0.0, 2.0, VDD, VDD], VDD, VDD) == pytest.approx(1.91 * NS, rel=RTOL, abs=0)
    assert settle_time(time, [VDD, -0.2, 0.0, 0.0], 0.0, VDD) == pytest.approx(1.91 * NS, rel=RTOL, abs=0)


def test_settle_time_uses_the_last_excursion():
    time = [0.0, 1 * NS, 2 * NS, 3 * NS, 4 * NS]
    values = [0.0, VDD, 1.0, VDD, VDD]

    assert settle_time(time, values, VDD, VDD) == pytest.approx((2 + 0.782 / 0.8) * NS, rel=RTOL, abs=0)


def test_settle_time_inside_the_band_throughout():
    assert settle_time([1 * NS, 2 * NS], [VDD, VDD - 0.01], VDD, VDD) == 1 * NS


def test_settle_time_ending_on_the_band_edge():
    time = [0.0, 1 * NS, 2 * NS]
    limit = 0.01 * VDD
    assert settle_time(time, [VDD, 0.5, limit], 0.0, VDD) == 2 * NS

    with pytest.raises(MeasureError, match="ends"):
        settle_time(time, [VDD, 0.5, np.nextafter(limit, 1.0)], 0.0, VDD)


def test_settle_time_leaving_the_band_at_the_last_point():
    with pytest.raises(MeasureError, match="not within 1%"):
        settle_time([0.0, 1 * NS, 2 * NS], [0.0, VDD, 1.7], VDD, VDD)


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------

# Input ramps over 1 to 2 ns, output over 2 to 4 ns, so the 50% points sit at
# 1.5 and 3 ns and the 20-80% points 1.2 ns apart.
EDGE_TIME = np.array([0.0, 1.0, 2.0, 4.0, 6.0]) * NS
RISING    = np.array([0.0, 0.0, VDD, VDD, VDD])
FALLING   = VDD - RISING
OUT_FALL  = np.array([VDD, VDD, VDD, 0.0, 0.0])
OUT_RISE  = VDD - OUT_FALL


def test_edge_falling_output():
    delay, transition = edge(EDGE_TIME, RISING, OUT_FALL, VDD, RISE, FALL, thresholds())

    assert delay == pytest.approx(1.5 * NS, rel=RTOL, abs=0)
    assert transition == pytest.approx(1.2 * NS, rel=RTOL, abs=0)


def test_edge_rising_output():
    delay, transition = edge(EDGE_TIME, FALLING, OUT_RISE, VDD, FALL, RISE, thresholds())

    assert delay == pytest.approx(1.5 * NS, rel=RTOL, abs=0)
    assert transition == pytest.approx(1.2 * NS, rel=RTOL, abs=0)


def test_edge_derate_scales_transition():
    _, transition = edge(EDGE_TIME, RISING, OUT_FALL, VDD, RISE, FALL, thresholds(0.3, 0.7, 0.4))

    assert transition == pytest.approx(0.8 * NS / 0.4, rel=RTOL, abs=0)


def test_edge_output_not_settled():
    ending = OUT_FALL.copy()
    ending[-1] = 0.02
    with pytest.raises(MeasureError, match="not within 1%"):
        edge(EDGE_TIME, RISING, ending, VDD, RISE, FALL, thresholds())


def test_edge_output_crossing_back():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]) * NS
    v_in = np.array([0.0, 0.0, VDD, VDD, VDD, VDD, VDD])
    v_out = np.array([VDD, VDD, VDD, 0.0, 1.2, 0.0, 0.0])
    with pytest.raises(MeasureError, match="again"):
        edge(time, v_in, v_out, VDD, RISE, FALL, thresholds())


# ---------------------------------------------------------------------------
# Edges with unequal rise and fall thresholds
# ---------------------------------------------------------------------------

# Each threshold differs between rise and fall, so a measurement that takes the
# input's edge for the output's (or the reverse) lands on another crossing.
UNEQUAL = {"input": {"rise": 0.40, "fall": 0.60}, "output": {"rise": 0.45, "fall": 0.55},
           "slew_lower": {"rise": 0.30, "fall": 0.20}, "slew_upper": {"rise": 0.70, "fall": 0.80},
           "derate": 0.5}


# ---------------------------------------------------------------------------
# Time points across an edge
# ---------------------------------------------------------------------------

def sampled_ramp(inside: int, direction: int):
    """A 2 to 4 ns output ramp sampled so that exactly inside points fall between 20% and 80%."""
    edge_time = np.linspace(2.4, 3.6, inside + 2)[1:-1]
    time = np.concatenate(([0.0, 2.0], edge_time, [4.0, 6.0])) * NS
    rising = np.interp(time, [2.0 * NS, 4.0 * NS], [0.0, VDD])
    return time, rising if direction == RISE else VDD - rising


@pytest.mark.parametrize("direction", [RISE, FALL])
@pytest.mark.parametrize("inside", [49, 50])
def test_edge_points_counts_the_inside(direction, inside):
    time, v_out = sampled_ramp(inside, direction)

    assert edge_points(time, v_out, VDD, direction, thresholds()) == inside


def test_edge_points_leaves_out_samples_on_the_crossings():
    time = np.array([0.0, 2.0, 2.4, 3.0, 3.6, 4.0]) * NS
    v_out = np.interp(time, [2.0 * NS, 4.0 * NS], [0.0, VDD])

    assert edge_points(time, v_out, VDD, RISE, thresholds()) == 1


def test_edge_points_follows_the_thresholds():
    time, v_out = sampled_ramp(10, RISE)

    assert edge_points(time, v_out, VDD, RISE, thresholds(0.3, 0.7)) < 10


@pytest.mark.parametrize("direction", [RISE, FALL])
def test_edge_points_without_a_second_crossing(direction):
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    partial = np.array([0.0, 0.0, 0.5, 0.5]) * VDD
    v_out = partial if direction == RISE else VDD - partial
    with pytest.raises(MeasureError, match="never crosses"):
        edge_points(time, v_out, VDD, direction, thresholds())


def test_edge_points_of_a_garbled_waveform():
    time, v_out = sampled_ramp(10, RISE)
    v_out[5] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        edge_points(time, v_out, VDD, RISE, thresholds())


def test_unequal_thresholds_rising_input_falling_output():
    # Input rises over 1 to 2 ns, output falls over 2 to 6 ns
    time = np.array([0.0, 1.0, 2.0, 6.0, 8.0]) * NS
    v_in = np.array([0.0, 0.0, VDD, VDD, VDD])
    v_out = np.array([VDD, VDD, VDD, 0.0, 0.0])

    delay, transition = edge(time, v_in, v_out, VDD, RISE, FALL, UNEQUAL)

    # 40% of the input at 1.4 ns, 55% of the output at 3.8 ns
    assert delay == pytest.approx(2.4 * NS, rel=RTOL, abs=0)
    # 80% at 2.8 ns and 20% at 5.2 ns, over derate 0.5
    assert transition == pytest.approx(4.8 * NS, rel=RTOL, abs=0)


def test_unequal_thresholds_falling_input_rising_output():
    # Input falls over 1 to 2 ns, output rises over 2 to 7 ns
    time = np.array([0.0, 1.0, 2.0, 7.0, 8.0]) * NS
    v_in = np.array([VDD, VDD, 0.0, 0.0, 0.0])
    v_out = np.array([0.0, 0.0, 0.0, VDD, VDD])

    delay, transition = edge(time, v_in, v_out, VDD, FALL, RISE, UNEQUAL)

    # 60% of the input at 1.4 ns, 45% of the output at 4.25 ns
    assert delay == pytest.approx(2.85 * NS, rel=RTOL, abs=0)
    # 30% at 3.5 ns and 70% at 5.5 ns, over derate 0.5
    assert transition == pytest.approx(4.0 * NS, rel=RTOL, abs=0)


# ---------------------------------------------------------------------------
# Ramp duration
# ---------------------------------------------------------------------------

def test_ramp_duration_20_80():
    for name in ("rise", "fall"):
        assert ramp_duration(1 * NS, VDD, thresholds(), name) == pytest.approx(1 * NS / 0.6, rel=RTOL, abs=0)


def test_ramp_duration_span_limit():
    assert ramp_duration(1 * NS, VDD, thresholds(0.5, 0.5 + 1e-6), "rise") == pytest.approx(1e-3, rel=1e-6, abs=0)

    for lower, upper in ((0.5, 0.5), (0.8, 0.2)):
        with pytest.raises(MeasureError, match="no span"):
            ramp_duration(1 * NS, VDD, thresholds(lower, upper), "rise")


# ---------------------------------------------------------------------------
# Charge
# ---------------------------------------------------------------------------

def test_charge_of_a_constant_current():
    time = np.linspace(0.0, 10 * NS, 11)
    current = np.full_like(time, 2e-6)

    assert charge(time, current) == pytest.approx(2e-6 * 10 * NS, rel=RTOL, abs=0)
    assert charge(time, current, 2.5 * NS, 7.25 * NS) == pytest.approx(2e-6 * 4.75 * NS, rel=RTOL, abs=0)


def test_charge_of_a_ramp_current():
    slope = 1e3
    time = np.linspace(0.0, 10 * NS, 7)
    start, stop = 1.3 * NS, 8.9 * NS

    expected = slope * (stop ** 2 - start ** 2) / 2
    assert charge(time, slope * time, start, stop) == pytest.approx(expected, rel=RTOL, abs=0)
    assert charge(time, -slope * time, start, stop) == pytest.approx(-expected, rel=RTOL, abs=0)


def test_charge_window_limits():
    time = [0.0, 1 * NS, 2 * NS]
    current = [1e-6, 1e-6, 1e-6]
    assert charge(time, current, 0.0, 2 * NS) == pytest.approx(2e-15, rel=RTOL, abs=0)

    for start, stop in ((-1e-15, 2 * NS), (0.0, 2 * NS + 1e-15), (1 * NS, 1 * NS), (1.5 * NS, 0.5 * NS)):
        with pytest.raises(MeasureError, match="outside"):
            charge(time, current, start, stop)
