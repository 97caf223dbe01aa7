# ---------------------------------------------------------------------------
# measure.py  crossings, delays, slews and charge from waveforms
# ---------------------------------------------------------------------------

import numpy as np


class MeasureError(Exception):
    pass


RISE = +1
FALL = -1
EDGE_POINTS = 50             # time points a measured output edge must hold between its slew crossings


def _check(time, values, name):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError(f"{name}: time and values differ in shape ({time.shape} against {values.shape})")
    if time.size < 2:
        raise MeasureError(f"{name}: fewer than two points")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(time)):
        raise MeasureError(f"{name}: waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{name}: time is not monotonic")
    return time, values


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

def crossings(time, values, level, direction, name="waveform"):
    """Times at which values cross level in direction, linearly interpolated."""
    time, values = _check(time, values, name)
    if direction not in (RISE, FALL):
        raise MeasureError(f"{name}: direction must be RISE or FALL")
    above = (values - level) * direction >= 0
    index = np.nonzero(~above[:-1] & above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, values, level, direction, after=None, name="waveform"):
    times = crossings(time, values, level, direction, name)
    if after is not None:
        times = times[times >= after]
    if times.size == 0:
        sense = "rising" if direction == RISE else "falling"
        raise MeasureError(f"{name}: never crosses {level:.6g} V {sense}"
                           + (f" after {after:.6g} s" if after is not None else ""))
    return float(times[0])


# ---------------------------------------------------------------------------
# Delay and transition of one edge
# ---------------------------------------------------------------------------

def settled(values, rail, vdd, fraction=0.01):
    return abs(float(np.asarray(values)[-1]) - rail) <= fraction * vdd


def settle_time(time, values, rail, vdd, fraction=0.01, name="waveform"):
    """Time after which values stay within fraction of vdd of rail."""
    time, values = _check(time, values, name)
    outside = np.nonzero(np.abs(values - rail) > fraction * vdd)[0]
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError(f"{name}: ends {values[-1]:.6g} V, not within {fraction:.0%} of {rail:g} V")
    band = rail + np.sign(values[last] - rail) * fraction * vdd
    t0, t1 = time[last], time[last + 1]
    v0, v1 = values[last], values[last + 1]
    return float(t0 + (band - v0) * (t1 - t0) / (v1 - v0))


def edge(time, v_in, v_out, vdd, in_direction, out_direction, thresholds, name="edge"):
    """Delay and transition (s) of one input edge and the output edge it causes.

    thresholds holds input, output, slew_lower and slew_upper as fractions of
    the swing for 'rise' and 'fall', and derate, as read from the Liberty header.
    """
    in_edge = "rise" if in_direction == RISE else "fall"
    out_edge = "rise" if out_direction == RISE else "fall"
    t_in = first_crossing(time, v_in, thresholds["input"][in_edge] * vdd, in_direction, name=f"{name} input")

    rail = vdd if out_direction == RISE else 0.0
    if not settled(v_out, rail, vdd):
        raise MeasureError(f"{name}: output ends at {float(np.asarray(v_out)[-1]):.6g} V, not within 1% of {rail:g} V")

    level = thresholds["output"][out_edge] * vdd
    t_out = first_crossing(time, v_out, level, out_direction, name=f"{name} output")
    later = crossings(time, v_out, level, -out_direction, name)
    if np.any(later > t_out):
        raise MeasureError(f"{name}: output crosses {level:.6g} V again after its edge")

    t_first, t_last = slew_crossings(time, v_out, vdd, out_direction, thresholds, name)
    transition = (t_last - t_first) / thresholds["derate"]
    return t_out - t_in, transition


def slew_crossings(time, v_out, vdd, out_direction, thresholds, name="edge"):
    """Times at which the output edge passes its first and its second slew threshold."""
    out_edge = "rise" if out_direction == RISE else "fall"
    lower = thresholds["slew_lower"][out_edge] * vdd
    upper = thresholds["slew_upper"][out_edge] * vdd
    first, second = (lower, upper) if out_direction == RISE else (upper, lower)
    t_first = first_crossing(time, v_out, first, out_direction, name=f"{name} output")
    t_last = first_crossing(time, v_out, second, out_direction, after=t_first, name=f"{name} output")
    return t_first, t_last


def edge_points(time, v_out, vdd, out_direction, thresholds, name="edge"):
    """Time points of the run that lie strictly between the output's two slew crossings."""
    time, _ = _check(time, v_out, name)
    t_first, t_last = slew_crossings(time, v_out, vdd, out_direction, thresholds, name)
    return int(np.count_nonzero((time > t_first) & (time < t_last)))


def ramp_duration(transition, vdd, thresholds, edge_name):
    """Full-swing duration of a straight ramp whose table transition is given."""
    span = thresholds["slew_upper"][edge_name] - thresholds["slew_lower"][edge_name]
    if span <= 0:
        raise MeasureError(f"slew thresholds for {edge_name} leave no span")
    return transition * thresholds["derate"] / span


# ---------------------------------------------------------------------------
# Charge
# ---------------------------------------------------------------------------

def charge(time, current, start=None, stop=None, name="current"):
    """Integral of current over [start, stop] by the trapezoid rule."""
    time, current = _check(time, current, name)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"{name}: window {start:.6g} to {stop:.6g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.interp(t, time, current)
    return float(np.sum((t[1:] - t[:-1]) * (i[1:] + i[:-1]) / 2))
