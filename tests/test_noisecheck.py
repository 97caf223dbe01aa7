# ---------------------------------------------------------------------------
# test_noisecheck.py  noise off-grid check on hand-built inputs
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from rockbottom import raw
from rockbottom.devices import noise, noisecheck, tablecheck, tables
from rockbottom.liberty.checks import CheckError

from conftest import write_noise_raw

FREQUENCY = noise.FREQUENCIES
LIMITS = {"sid_thermal": 5.0, "sid_flicker": 5.0}


# ---------------------------------------------------------------------------
# Points
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", tables.FLAVOURS)
def test_points_off_the_noise_grid(name):
    flavour = tables.flavour(name)
    points = noisecheck.draw(flavour)
    axes = noisecheck.grid_axes(flavour)
    assert len(points) == tablecheck.POINTS
    assert all(point.VSB == 0.0 for point in points)
    for axis in noisecheck.NAMES:
        values = np.array([getattr(point, axis) for point in points])
        assert np.count_nonzero(values > axes[axis][-2]) >= tablecheck.LAST
        assert np.min(np.abs(values[:, None] - axes[axis][None, :])) > 1e-9
    low, high = noise.NOMINAL_VGS
    assert all(low < point.VGS < high for point in points)


def test_points_are_fixed_and_on_their_own_stream():
    flavour = tables.flavour("nfet_01v8")
    first = noisecheck.draw(flavour)
    assert first == noisecheck.draw(flavour)
    assert noisecheck.stream_of(flavour) == len(tables.FLAVOURS)
    same_stream = tablecheck.draw_points(noisecheck.grid_axes(flavour), stream=0, names=noisecheck.NAMES)
    assert [point.VGS for point in first] != [point.VGS for point in same_stream]


def test_drawn_gate_axis_ends_at_the_query_range():
    axes = noisecheck.grid_axes(tables.flavour("nfet_01v8"))
    assert (axes["VGS"][0], axes["VGS"][-1]) == noise.NOMINAL_VGS


# ---------------------------------------------------------------------------
# Errors and worst points
# ---------------------------------------------------------------------------

def point(quantity="sid_thermal", table=1.0, direct=1.0, flavour="nfet_01v8"):
    return noisecheck.Point(flavour, quantity, tablecheck.Bias(0.2, 1, 0.3, 0.5, 0.0), 0.65, table, direct, True)


def test_error_by_hand():
    assert point(table=1.05e-30, direct=1e-30).error_pct == pytest.approx(5.0, rel=1e-9)
    assert point(table=0.95e-30, direct=1e-30).error_pct == pytest.approx(5.0, rel=1e-9)


@pytest.mark.parametrize("table, direct", [(1.0, 0.0), (1.0, -1e-30), (math.nan, 1.0), (1.0, math.inf)])
def test_error_refused(table, direct):
    with pytest.raises(CheckError):
        point(table=table, direct=direct).error_pct


@pytest.mark.parametrize("order", (1, -1))
def test_worst_in_both_orders(order):
    points = [point(table=1.02, direct=1.0), point(table=1.05, direct=1.0), point(table=0.99, direct=1.0)][::order]
    assert noisecheck.tablecheck.worst(points, "sid_thermal").table == 1.05


# ---------------------------------------------------------------------------
# Direct runs
# ---------------------------------------------------------------------------

NFET = tables.flavour("nfet_01v8")


def direct_plot(tmp_path, white=2e-15, flicker_1hz=3e-13, rise=1.0, frequency=FREQUENCY, drop=None):
    power = white ** 2 + flicker_1hz ** 2 / frequency
    power[-1] *= rise
    vectors = {"onoise_spectrum": np.sqrt(power), "inoise_spectrum": np.sqrt(power) / 1e-9,
               f"onoise.m.x000.m{NFET.device}.1overf": flicker_1hz / np.sqrt(frequency)}
    if drop:
        del vectors[drop]
    path = write_noise_raw(tmp_path / "direct.raw", [vectors], frequency)
    return raw.read(path)[0], path


def test_direct_values_squared_apart_from_the_table(tmp_path):
    plot, path = direct_plot(tmp_path)
    thermal, flicker, flagged = noisecheck.direct_values(NFET, plot, 0, path)
    assert thermal == pytest.approx(4e-30 + 9e-26 / 1e7, rel=1e-12)
    assert flicker == pytest.approx(9e-26, rel=1e-12)
    assert flagged is False


@pytest.mark.parametrize("rise, flagged", [(1.0499, False), (1.0501, True), (1 / 1.0501, True)])
def test_direct_flat_limit(tmp_path, rise, flagged):
    plot, path = direct_plot(tmp_path, flicker_1hz=1e-20, rise=rise)
    assert noisecheck.direct_values(NFET, plot, 0, path)[2] is flagged


@pytest.mark.parametrize("drop", ("onoise_spectrum", f"onoise.m.x000.m{NFET.device}.1overf"))
def test_direct_values_without_a_vector(tmp_path, drop):
    plot, path = direct_plot(tmp_path, drop=drop)
    with pytest.raises(CheckError, match="run 0"):
        noisecheck.direct_values(NFET, plot, 0, path)


def test_direct_values_without_10mhz(tmp_path):
    plot, path = direct_plot(tmp_path, frequency=np.logspace(0, 6, 7))
    with pytest.raises(CheckError, match="no point at 1e\\+07 Hz"):
        noisecheck.direct_values(NFET, plot, 0, path)


def test_direct_run_count(tmp_path):
    _, path = direct_plot(tmp_path)
    with pytest.raises(CheckError, match="holds 1 noise runs, not 2"):
        noisecheck.direct_plots(path, 2)


@pytest.mark.parametrize("table, second, expected", [(1.04e-12, 1e-12, 4.0), (0.5e-12, 1e-12, 50.0)])
def test_route_error(table, second, expected):
    route = noisecheck.Route("nfet_01v8", tablecheck.Bias(0.18, 1, 0.2, 0.9, 0.0), table, second, second, 0.0)
    assert route.error_pct == pytest.approx(expected, rel=1e-9)


def test_route_refuses_a_zero_second_value():
    route = noisecheck.Route("nfet_01v8", tablecheck.Bias(0.18, 1, 0.2, 0.9, 0.0), 1e-12, 0.0, 0.0, 0.0)
    with pytest.raises(CheckError):
        route.error_pct


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def outcome():
    points = [point("sid_thermal", 1.01, 1.0), point("sid_flicker", 1.03, 1.0),
              point("sid_thermal", 0.98, 1.0, "pfet_01v8"), point("sid_flicker", 1.0, 1.0, "pfet_01v8")]
    routes = [noisecheck.Route(name, tablecheck.Bias(0.18, 1, 0.2, 0.9, 0.0), 1.01e-12, 1e-12, 1.02e-12, 0.02)
              for name in ("nfet_01v8", "pfet_01v8")]
    return noisecheck.Outcome(points, routes, {"nfet_01v8": (10, 100), "pfet_01v8": (20, 200)})


def test_summary_names_the_worst_points():
    text = noisecheck.summary_text(outcome(), LIMITS)
    assert "| sid_flicker |" in text and "3.0000" in text
    assert "| pfet_01v8 |" in text


def test_summary_needs_every_limit():
    with pytest.raises(CheckError, match="no limit was given for sid_flicker"):
        noisecheck.summary_text(outcome(), {"sid_thermal": 5.0})


def test_report_files(tmp_path):
    written = noisecheck.write_report(outcome(), LIMITS, tmp_path / "noise", tmp_path / "summary.md")
    names = sorted(path.name for path in written)
    assert names == ["points.csv", "sid_flicker.png", "sid_thermal.png", "summary.md", "summary.md"]
    assert (tmp_path / "summary.md").read_text() == (tmp_path / "noise" / "summary.md").read_text()


# ---------------------------------------------------------------------------
# Named cases
# ---------------------------------------------------------------------------

CASE = '''
[[case]]
name    = "one"
flavour = "nfet_01v8"
L       = 0.166
W       = 1.0
VGS     = 0.1171
VDS     = 0.4504
why     = "a reason"
'''


def test_committed_cases_are_read():
    cases = noisecheck.read_cases()
    assert sorted(cases) == ["nfet_01v8", "nfet_01v8_lvt"]
    name, bias = cases["nfet_01v8"][0]
    assert name == "nfet_short_l_crossover" and bias.width == 2 and bias.VSB == 0.0


@pytest.mark.parametrize("change, message", [
    (("L       = 0.166", "L       = 0.46"), "L 0.46 lies outside"),
    (("VDS     = 0.4504", "VDS     = 0.0999"), "VDS 0.0999 lies outside"),
    (("VGS     = 0.1171", "VGS     = 1.8001"), "VGS 1.8001 lies outside"),
    (("W       = 1.0", "W       = 0.5"), "not a table width"),
    (('flavour = "nfet_01v8"', 'flavour = "nokit"'), "no device flavour 'nokit'"),
    (('why     = "a reason"\n', ""), "must hold exactly"),
    (("VGS     = 0.1171", 'VGS     = "0.1171"'), "must be numbers"),
    (("[[case]]", "[[cases]]"), "must hold \\[\\[case\\]\\] tables"),
    (("name    = ", "name    == "), "noise.toml"),
])
def test_garbled_cases_are_refused(tmp_path, change, message):
    path = tmp_path / "noise.toml"
    path.write_text(CASE.replace(*change))
    with pytest.raises(CheckError, match=message):
        noisecheck.read_cases(path)


def test_missing_cases_file(tmp_path):
    with pytest.raises(CheckError, match="No such file"):
        noisecheck.read_cases(tmp_path / "none.toml")


# ---------------------------------------------------------------------------
# One flavour per bench
# ---------------------------------------------------------------------------

class Arguments:
    what = "noise"
    jobs = 2
    summary = None

    def __init__(self, flavour):
        self.flavour = flavour


def one_flavour(name):
    points = [point("sid_thermal", 1.01, 1.0, name), point("sid_flicker", 1.04, 1.0, name)]
    routes = [noisecheck.Route(name, tablecheck.Bias(0.18, 1, 0.2, 0.9, 0.0), 1.01e-12, 1e-12, 1.02e-12, 0.02)]
    return noisecheck.Outcome(points, routes, {name: (10, 100)})


def test_main_of_one_flavour(tmp_path, monkeypatch, capsys):
    from rockbottom import plots
    monkeypatch.setenv("ROCKBOTTOM_BUILD", str(tmp_path / "build"))
    asked = []
    monkeypatch.setattr(noisecheck, "run_check", lambda **given: asked.append(given["names"]) or
                        one_flavour("pfet_01v8_hvt"))
    monkeypatch.setattr(plots, "device_errors", lambda counts, edges, limit, title, path: path)
    assert noisecheck.main(Arguments(["pfet_01v8_hvt"])) == 0
    assert asked == [["pfet_01v8_hvt"]]
    output = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    assert figures == {"points": "1", "sid_thermal_worst_pct": "1.0000", "sid_flicker_worst_pct": "4.0000",
                       "inoise_route_worst_pct": "1.0000"}
    assert (tmp_path / "build" / "reports" / "noise" / "pfet_01v8_hvt" / "summary.md").is_file()


def test_main_fails_when_the_check_returns_other_flavours(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("ROCKBOTTOM_BUILD", str(tmp_path / "build"))
    monkeypatch.setattr(noisecheck, "run_check", lambda **_: one_flavour("nfet_01v8"))
    assert noisecheck.main(Arguments(["pfet_01v8_hvt"])) == 1
    captured = capsys.readouterr()
    assert "compared nfet_01v8, not pfet_01v8_hvt" in captured.err
    assert "worst_pct" not in captured.out
