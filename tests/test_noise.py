# ---------------------------------------------------------------------------
# test_noise.py  noise tables against hand values and a direct run
# ---------------------------------------------------------------------------

import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from rockbottom import kit, ngspice, raw
from rockbottom.devices import noise, tables
from rockbottom.devices.noise import NoiseTable
from rockbottom.devices.tables import QueryError, TableError

from conftest import write_noise_raw

NFET = tables.flavour("nfet_01v8")
PFET = tables.flavour("pfet_01v8")

# Hand-built noise table over nfet_01v8's widths; its kit bin edges at 0.15,
# 0.18 and 0.25 um are the L grid points
LENGTHS = (0.15, 0.18, 0.25)
VDS     = (0.1, 0.5, 0.9)
VGS     = (-0.3, -0.2, 0.1, 0.5, 1.8, 1.9)
SHAPE   = (len(NFET.widths), len(LENGTHS), len(VDS), len(VGS))
LEVELS  = {"thermal_channel": (-70.0, 8.0), "thermal_flicker": (-74.0, 9.0), "thermal_rest": (-72.0, 6.0),
           "flicker": (-60.0, 12.0)}
BASE    = (1, 1, 1, 3)                  # W, L, VDS, VGS indices the single-axis moves start from
RTOL    = 1e-12


def stored_logs(seed: int = 11) -> dict:
    generator = np.random.default_rng(seed)
    size = math.prod(SHAPE)
    return {quantity: low + span * generator.permutation(size).reshape(SHAPE) / size
            for quantity, (low, span) in LEVELS.items()}


def hand_table(stored=None, threshold=None, flagged=None, flavour=NFET) -> NoiseTable:
    threshold = np.full(SHAPE[:3], 0.4) if threshold is None else threshold
    flagged = np.zeros(SHAPE, dtype=bool) if flagged is None else flagged
    return NoiseTable(flavour, np.array(LENGTHS), np.array(VDS), np.array(VGS), stored or stored_logs(), flagged,
                      threshold, {width: (0.15, 0.18, 0.25) for width in flavour.widths})


def blend(stored: np.ndarray, axis: int, lower: int, share: float, base=BASE) -> float:
    low, high = list(base), list(base)
    low[axis], high[axis] = lower, lower + 1
    return (1 - share) * stored[tuple(low)] + share * stored[tuple(high)]


def summed(table: NoiseTable, quantity: str, value) -> float:
    """A quantity as the sum of its parts, each given by value(stored part) in log."""
    return sum(math.exp(value(table.stored[part])) for part in noise.PARTS[quantity])


def query(base=BASE, **moved) -> dict:
    point = {"L": LENGTHS[base[1]], "W": NFET.widths[base[0]], "VDS": VDS[base[2]], "VGS": VGS[base[3]]}
    point.update(moved)
    return point


# ---------------------------------------------------------------------------
# Hand values of the look-up
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("quantity", noise.QUANTITIES)
def test_every_grid_point_in_the_query_range(quantity):
    table = hand_table()
    for index in np.ndindex(*SHAPE):
        w, l, d, g = index
        if not noise.NOMINAL_VGS[0] <= VGS[g] <= noise.NOMINAL_VGS[1]:
            continue
        found = table.lookup(quantity, LENGTHS[l], NFET.widths[w], VGS=VGS[g], VDS=VDS[d])
        assert found == pytest.approx(summed(table, quantity, lambda part: part[index]), rel=RTOL)


# (axis, stored-array axis, lower index, share, query value)
OFF_GRID = [
    ("L",   1, 0, 0.25, 0.1575),
    ("L",   1, 1, 0.75, 0.2325),        # last interval
    ("VDS", 2, 0, 0.25, 0.2),
    ("VDS", 2, 1, 0.75, 0.8),           # last interval
    ("VGS", 3, 2, 0.5,  0.3),
    ("VGS", 3, 3, 0.5,  1.15),          # last interval of the query range
]


@pytest.mark.parametrize("quantity", noise.QUANTITIES)
@pytest.mark.parametrize("name, axis, lower, share, value", OFF_GRID)
def test_off_grid_in_one_axis(quantity, name, axis, lower, share, value):
    table = hand_table()
    expected = summed(table, quantity, lambda part: blend(part, axis, lower, share))
    assert table.lookup(quantity, **query(**{name: value})) == pytest.approx(expected, rel=RTOL)


def test_off_grid_in_every_axis_in_the_last_intervals():
    table = hand_table()
    shares = {"L": 0.75, "VDS": 0.75, "VGS": 0.5}

    def corners(stored):
        total = 0.0
        for step in np.ndindex(2, 2, 2):
            weight = math.prod(shares[name] if up else 1 - shares[name]
                               for name, up in zip(("L", "VDS", "VGS"), step))
            total += weight * stored[1, 1 + step[0], 1 + step[1], 3 + step[2]]
        return total

    found = table.lookup("sid_thermal", 0.2325, 0.65, VGS=1.15, VDS=0.8)
    assert found == pytest.approx(summed(table, "sid_thermal", corners), rel=RTOL)


def test_rows_are_read_at_equal_overdrive():
    threshold = np.full(SHAPE[:3], 0.4)
    threshold[:, 2, :] = 0.44                 # the row at L 0.25 sits 40 mV higher
    table = hand_table(threshold=threshold)
    stored = table.stored["flicker"]

    # Halfway in L the query's threshold is 0.42 V, so each row is read 20 mV off
    def along(l, vgs):
        row = stored[1, l, 1]
        return float(np.interp(vgs, VGS, row))

    expected = 0.5 * along(1, 0.3 - 0.02) + 0.5 * along(2, 0.3 + 0.02)
    found = table.lookup("sid_flicker", 0.215, 0.65, VGS=0.3, VDS=0.5)
    assert found == pytest.approx(math.exp(expected), rel=RTOL)


def test_shifted_read_past_the_sweep_is_refused():
    threshold = np.full(SHAPE[:3], 0.4)
    threshold[:, 2, :] = 0.15                 # 250 mV apart, so the row at L 0.25 is read 125 mV low
    table = hand_table(threshold=threshold)
    with pytest.raises(QueryError, match="of a row"):
        table.lookup("sid_thermal", 0.215, 0.65, VGS=-0.2, VDS=0.5)


@pytest.mark.parametrize("name, value", [("L", 0.1499), ("L", 0.2501), ("VDS", 0.0999), ("VDS", 0.9001),
                                         ("VGS", -0.2001), ("VGS", 1.8001)])
def test_outside_the_query_range(name, value):
    with pytest.raises(QueryError, match="never extrapolated"):
        hand_table().lookup("sid_thermal", **query(**{name: value}))


@pytest.mark.parametrize("name", ("L", "VDS", "VGS"))
@pytest.mark.parametrize("value", (math.nan, math.inf))
def test_query_not_finite(name, value):
    with pytest.raises(QueryError):
        hand_table().lookup("sid_thermal", **query(**{name: value}))


def test_body_bias_must_be_zero():
    table = hand_table()
    assert table.lookup("sid_thermal", **query(), VSB=0) == table.lookup("sid_thermal", **query())
    with pytest.raises(QueryError, match="VSB = 0 only"):
        table.lookup("sid_thermal", **query(), VSB=0.1)


def test_pmos_by_magnitudes():
    table = hand_table(flavour=PFET)
    expected = summed(table, "sid_thermal", lambda part: blend(part, 3, 2, 0.5))
    found = table.lookup("sid_thermal", 0.18, 0.64, VSG=0.3, VSD=0.5, VBS=0)
    assert found == pytest.approx(expected, rel=RTOL)
    with pytest.raises(QueryError, match="VSG"):
        table.lookup("sid_thermal", 0.18, 0.64, VGS=-0.3, VDS=-0.5)


@pytest.mark.parametrize("call, message", [
    (lambda table: table.lookup("sid_shot", **query()), "no noise quantity"),
    (lambda table: table.lookup("sid_thermal", **query(W=0.5)), "not a table width"),
    (lambda table: table.lookup("sid_thermal", **query(VGS="0.3")), "not a number"),
    (lambda table: table.lookup("sid_thermal", 0.18, 0.65, 0.3), "gives no VDS"),
])
def test_refused(call, message):
    with pytest.raises(QueryError, match=message):
        call(hand_table())


def test_bin_edge_inside_a_bracket_is_refused():
    table = hand_table()
    table.edges = {width: (0.15, 0.2, 0.25) for width in NFET.widths}
    with pytest.raises(QueryError, match="bin edge"):
        table.lookup("sid_thermal", **query(L=0.21))


def test_array_queries_over_mixed_widths():
    table = hand_table()
    widths = np.array([0.42, 1.0, 0.65])
    found = table.lookup("sid_thermal", 0.18, widths, VGS=0.5, VDS=0.5)
    expected = [table.lookup("sid_thermal", 0.18, float(width), VGS=0.5, VDS=0.5) for width in widths]
    assert found == pytest.approx(expected, rel=RTOL)


def test_flat_around_a_flagged_point():
    flagged = np.zeros(SHAPE, dtype=bool)
    flagged[1, 1, 1, 3] = True
    table = hand_table(flagged=flagged)
    assert not table.flat(0.18, 0.65, VGS=0.3, VDS=0.5)
    assert table.flat(0.18, 0.65, VGS=1.0, VDS=0.7) is False
    assert table.flat(0.18, 0.65, VGS=1.0, VDS=0.3) is False
    assert table.flat(0.18, 0.65, VGS=-0.1, VDS=0.5) is True
    assert table.flat(0.18, 0.42, VGS=0.3, VDS=0.5) is True


def test_query_range_must_lie_on_the_rows():
    with pytest.raises(TableError, match="short of the query range"):
        NoiseTable(NFET, np.array(LENGTHS), np.array(VDS), np.array((-0.1, 0.5, 1.9)),
                   {part: np.zeros((3, 3, 3, 3)) for part in noise.STORED},
                   np.zeros((3, 3, 3, 3), dtype=bool), np.zeros((3, 3, 3)))


# ---------------------------------------------------------------------------
# Densities of one instance
# ---------------------------------------------------------------------------

FREQUENCY = noise.FREQUENCIES


def spectrum(channel: float, flicker_1hz: float, rest: float = 0.0, rise: float = 1.0) -> tuple:
    """Amplitudes in A/sqrt(Hz) of the total, flicker and channel spectra; the 1 MHz total scaled by 1/rise."""
    power = channel ** 2 + rest ** 2 + flicker_1hz ** 2 / FREQUENCY
    power[-2] = power[-2] / rise
    return np.sqrt(power), flicker_1hz / np.sqrt(FREQUENCY), np.full(FREQUENCY.size, channel)


def test_densities_are_squared_on_the_way_in():
    total, flicker, channel = spectrum(2e-15, 3e-13, 1e-16)
    parts, flagged = noise.densities(total, flicker, channel, FREQUENCY, "hand")
    assert parts["thermal_channel"] == pytest.approx(4e-30, rel=1e-12)
    assert parts["thermal_flicker"] == pytest.approx(9e-26 / 1e7, rel=1e-12)
    assert parts["thermal_rest"] == pytest.approx(1e-32, rel=1e-6)
    assert parts["flicker"] == pytest.approx(9e-26, rel=1e-12)
    assert sum(parts[part] for part in noise.PARTS["sid_thermal"]) == pytest.approx(total[-1] ** 2, rel=1e-12)
    assert flagged is False


@pytest.mark.parametrize("rise, flagged", [(1.0499, False), (1.0501, True), (1 / 1.0499, False),
                                           (1 / 1.0501, True)])
def test_flat_limit_on_both_sides(rise, flagged):
    total, flicker, channel = spectrum(1e-15, 1e-20, 1e-16, rise)
    assert noise.densities(total, flicker, channel, FREQUENCY, "hand")[1] is flagged


def test_missing_frequency_point():
    total, flicker, channel = spectrum(1e-15, 1e-14, 1e-16)
    with pytest.raises(TableError, match="no point at 1e\\+07 Hz"):
        noise.densities(total[:-1], flicker[:-1], channel[:-1], FREQUENCY[:-1], "hand")


@pytest.mark.parametrize("which, value", [("total", 0.0), ("total", math.nan), ("flicker", 0.0),
                                          ("flicker", math.nan), ("channel", 0.0)])
def test_density_part_not_positive(which, value):
    total, flicker, channel = spectrum(1e-15, 1e-14, 1e-16)
    spectra = {"total": total, "flicker": flicker, "channel": channel}
    spectra[which][0 if which == "flicker" else -1] = value
    with pytest.raises(TableError, match="must be positive"):
        noise.densities(spectra["total"], spectra["flicker"], spectra["channel"], FREQUENCY, "hand")


def test_rest_part_without_any_share():
    total, flicker, channel = spectrum(1e-15, 1e-14)
    with pytest.raises(TableError, match="thermal_rest part"):
        noise.densities(total, flicker, channel, FREQUENCY, "hand")


# ---------------------------------------------------------------------------
# Noise session raw files
# ---------------------------------------------------------------------------

SMALL = noise.NoiseGrid((0.1, 0.2), (0.5,), lengths=(0.18,))


def session_plots(flavour=NFET, grid=SMALL) -> list:
    plots = []
    for g, _ in enumerate(grid.vgs):
        vectors = {}
        for number, (name, length, width) in enumerate(tables.instances(flavour, grid)):
            scale = 1 + number + 10 * g
            total, flicker, channel = spectrum(scale * 1e-15, scale * 1e-13, scale * 1e-16)
            vectors[noise.total_vector(flavour, name)] = total
            vectors[noise.flicker_vector(flavour, name)] = flicker
            vectors[noise.channel_vector(flavour, name)] = channel
        plots.append(vectors)
    return plots


def test_session_read_per_instance(tmp_path):
    path = write_noise_raw(tmp_path / "noise.raw", session_plots())
    session = noise.read_session(NFET, {"noise.raw": path}, SMALL)
    for g in range(2):
        for number, width in enumerate(NFET.widths):
            scale = 1 + number + 10 * g
            expected = {"thermal_channel": (scale * 1e-15) ** 2, "thermal_flicker": (scale * 1e-13) ** 2 / 1e7,
                        "thermal_rest": (scale * 1e-16) ** 2, "flicker": (scale * 1e-13) ** 2}
            for part, value in expected.items():
                assert session.stored[part][number, 0, 0, g] == pytest.approx(math.log(value / width), rel=1e-6)


def test_session_with_vectors_in_another_order(tmp_path):
    plots = session_plots()
    plots[1] = dict(reversed(list(plots[1].items())))
    path = write_noise_raw(tmp_path / "noise.raw", plots)
    session = noise.read_session(NFET, {"noise.raw": path}, SMALL)
    expected = noise.read_session(NFET, {"noise.raw": write_noise_raw(tmp_path / "kept.raw", session_plots())}, SMALL)
    for part in noise.STORED:
        assert np.array_equal(session.stored[part], expected.stored[part])


# Runs are in VGS order 0.1, 0.2 V and instances in width order 0.42, 0.65, 1 um
@pytest.mark.parametrize("damaged, message", [
    ([(0, 2), (1, 0)], "L 0.18 W 1 at VGS 0.1, VDS 0.5 V"),
    ([(1, 2), (0, 0)], "L 0.18 W 0.42 at VGS 0.1, VDS 0.5 V"),
    ([(1, 1)], "L 0.18 W 0.65 at VGS 0.2, VDS 0.5 V"),
])
def test_session_names_the_first_point_not_positive(tmp_path, damaged, message):
    plots = session_plots()
    for run, row in damaged:
        name = tables.instances(NFET, SMALL)[row][0]
        plots[run][noise.channel_vector(NFET, name)] = np.where(FREQUENCY == 1e7, 0.0, 1e-15)
    path = write_noise_raw(tmp_path / "noise.raw", plots)
    with pytest.raises(TableError) as raised:
        noise.read_session(NFET, {"noise.raw": path}, SMALL)
    assert str(raised.value) == f"nfet_01v8 {message}: the thermal_channel part is 0.000e+00 A^2/Hz and must be positive"


def test_session_with_a_run_missing(tmp_path):
    path = write_noise_raw(tmp_path / "noise.raw", session_plots()[:1])
    with pytest.raises(TableError, match="holds 1 noise runs, not one per bias point"):
        noise.read_session(NFET, {"noise.raw": path}, SMALL)


def test_session_without_an_instance(tmp_path):
    plots = session_plots()
    del plots[1][noise.flicker_vector(NFET, tables.instances(NFET, SMALL)[2][0])]
    path = write_noise_raw(tmp_path / "noise.raw", plots)
    with pytest.raises(TableError, match="L 0.18 W 1 at VGS 0.2"):
        noise.read_session(NFET, {"noise.raw": path}, SMALL)


def test_session_over_other_frequencies(tmp_path):
    path = write_noise_raw(tmp_path / "noise.raw", session_plots(), FREQUENCY * 2)
    with pytest.raises(TableError, match="other frequencies"):
        noise.read_session(NFET, {"noise.raw": path}, SMALL)


def test_sessions_cut_by_length_and_joined():
    grid = noise.NoiseGrid((0.1, 0.2), (0.5,), lengths=tuple(0.15 + 0.01 * step for step in range(19)))
    parts = noise.session_grids(NFET, grid)
    assert [len(part.lengths) for part in parts] == [8, 8, 3]
    assert sum((part.lengths for part in parts), ()) == grid.lengths
    assert len({job.name for job in noise.session_jobs(NFET, grid)}) == 3


def test_sessions_of_another_count(tmp_path):
    path = write_noise_raw(tmp_path / "noise.raw", session_plots())
    with pytest.raises(TableError, match="2 noise sessions were given for the 1"):
        noise.read_sessions(NFET, [{"noise.raw": path}, {"noise.raw": path}], SMALL)
    joined = noise.read_sessions(NFET, [{"noise.raw": path}], SMALL)
    single = noise.read_session(NFET, {"noise.raw": path}, SMALL)
    assert np.array_equal(joined.stored["flicker"], single.stored["flicker"])


def test_session_that_wrote_nothing():
    with pytest.raises(TableError, match="wrote no noise.raw"):
        noise.read_session(NFET, {}, SMALL)


# ---------------------------------------------------------------------------
# Thresholds and the swept margin
# ---------------------------------------------------------------------------

def exponential_table(vt: float = 0.3, slope: float = 0.05, top: float = 1.8):
    """A stand-in device table whose current per um is 1 nA at VGS = vt, rising e-fold every slope."""
    vgs = np.round(np.arange(-0.2, top + 1e-9, 0.1), 6)

    def lookup(quantity, L, W, **biases):
        assert quantity == "id_w" and biases["VSB"] == 0.0
        return 1e-9 * np.exp((np.asarray(biases["VGS"]) - vt) / slope)

    return SimpleNamespace(flavour=NFET, vgs=vgs, lookup=lookup)


def test_constant_current_threshold():
    found = noise.thresholds(exponential_table(), SMALL)
    # 100 nA per square at L 0.18 um is 1e-7 / 0.18 A/um
    expected = 0.3 + 0.05 * math.log(1e-7 / 0.18 / 1e-9)
    assert found.shape == (3, 1, 1)
    assert found == pytest.approx(np.full((3, 1, 1), expected), rel=1e-12)


def shifted_table(raised=None):
    """A stand-in device table whose 1 nA point moves with L and VDS, and leaves the gate range on one row."""
    vgs = np.round(np.arange(-0.2, 1.8 + 1e-9, 0.1), 6)

    def lookup(quantity, L, W, **biases):
        assert quantity == "id_w" and biases["VSB"] == 0.0
        length, vds = np.asarray(L, dtype=float), np.asarray(biases["VDS"], dtype=float)
        vt = 0.3 + 0.5 * (length - 0.18) + 0.1 * vds
        if raised is not None:
            vt = np.where(np.isclose(length, raised[0]) & np.isclose(vds, raised[1]), 3.0, vt)
        return 1e-9 * np.exp((np.asarray(biases["VGS"]) - vt) / 0.05)

    return SimpleNamespace(flavour=NFET, vgs=vgs, lookup=lookup)


def test_threshold_of_every_row():
    grid = noise.NoiseGrid((0.1, 0.2), (0.1, 0.5, 0.9), lengths=(0.15, 0.18, 0.25))
    found = noise.thresholds(shifted_table(), grid)
    assert found.shape == (3, 3, 3)
    for l, length in enumerate(grid.lengths):
        for d, vds in enumerate(grid.vds):
            expected = 0.3 + 0.5 * (length - 0.18) + 0.1 * vds + 0.05 * math.log(1e-7 / length / 1e-9)
            assert found[:, l, d] == pytest.approx(np.full(3, expected), rel=1e-12)


@pytest.mark.parametrize("raised, message", [((0.25, 0.9), "L 0.25 W 0.42 at VDS 0.9 V"),
                                             ((0.15, 0.5), "L 0.15 W 0.42 at VDS 0.5 V")])
def test_threshold_outside_the_table_on_one_row(raised, message):
    grid = noise.NoiseGrid((0.1, 0.2), (0.1, 0.5, 0.9), lengths=(0.15, 0.18, 0.25))
    with pytest.raises(TableError, match=f"nfet_01v8 {message}: the current never crosses"):
        noise.thresholds(shifted_table(raised), grid)


@pytest.mark.parametrize("vt, message", [(3.0, "never crosses"), (-1.0, "never crosses")])
def test_threshold_outside_the_table(vt, message):
    with pytest.raises(TableError, match=message):
        noise.thresholds(exponential_table(vt=vt), SMALL)


def test_margin_guard_in_both_orders():
    grid = noise.NoiseGrid((-0.3, -0.2, 1.8, 1.9), (0.1, 0.5))
    near = np.zeros((3, 2, 2))
    near[:, 1, 1] = 0.099
    noise.check_margin(near, grid, NFET)
    for sign in (1, -1):
        far = np.zeros((3, 2, 2))
        far[:, 1, 0] = sign * 0.101
        with pytest.raises(TableError, match="more than the 100 mV"):
            noise.check_margin(far, grid, NFET)


# ---------------------------------------------------------------------------
# Gate-referred densities
# ---------------------------------------------------------------------------

def test_gate_referred_by_hand():
    table = hand_table()

    def lookup(quantity, L, W, **biases):
        return {"gm_id": 25.0, "id_w": 2e-9}[quantity]

    device = SimpleNamespace(flavour=NFET, lookup=lookup)
    width = 0.65
    sid = table.lookup("sid_thermal", 0.18, width, VGS=0.3, VDS=0.5) * width
    gm = 25.0 * 2e-9 * width
    assert noise.gate_referred(table, device, "svg_thermal", 0.18, width, VGS=0.3, VDS=0.5) == \
        pytest.approx(sid / gm ** 2, rel=1e-12)
    with pytest.raises(QueryError, match="cannot be referred"):
        noise.gate_referred(table, SimpleNamespace(flavour=PFET, lookup=lookup), "svg_thermal", 0.18, width,
                            VGS=0.3, VDS=0.5)
    with pytest.raises(QueryError, match="no gate-referred quantity"):
        noise.gate_referred(table, device, "sid_thermal", 0.18, width, VGS=0.3, VDS=0.5)


def test_module_lookup_refuses_before_deriving(monkeypatch):
    def fail(*args, **kwargs):
        raise AssertionError("a table was derived")

    monkeypatch.setattr(noise, "derived", fail)
    with pytest.raises(QueryError, match="no noise quantity"):
        noise.lookup("nfet_01v8", "svg_shot", 0.18, 0.65, VGS=0.3, VDS=0.5)
    with pytest.raises(QueryError, match="no device flavour"):
        tables.lookup("nokit_nfet", "sid_thermal", 0.18, 0.65, VGS=0.3, VDS=0.5)
    with pytest.raises(QueryError, match="VSG"):
        tables.lookup("pfet_01v8", "sid_thermal", 0.18, 0.64, VGS=0.3, VDS=0.5)


# ---------------------------------------------------------------------------
# A small session against a direct run, and the gate-referred route (O5)
# ---------------------------------------------------------------------------

DIRECT_GRID = noise.NoiseGrid((-0.3, -0.2, 0.1, 0.2, 0.3, 1.8, 1.9), (0.1, 0.9), lengths=(0.18, 0.25))
DEVICE_GRID = tables.Grid((-0.2, 1.8, 0.05), ((0, 0.9, 0.05),), (0.0, 0.1), lengths=(0.18, 0.25))
POINT = {"L": 0.18, "W": 0.65, "VGS": 0.2, "VDS": 0.9}

DIRECT_DECK = """\
* direct .noise of nfet_01v8 at a noise grid point, its drain sensed alone
{models}
.temp 25
.option gmin=1e-18
vg g 0 dc {vgs} ac 1
vd d 0 {vds}
vs d dm 0
x1 dm g 0 0 sky130_fd_pr__nfet_01v8 l={length} w={width} nf=1 {geometry}
h1 out 0 vs 1
.control
set filetype=binary
noise v(out) vg dec 1 1 1e8 1
setplot noise1
write direct.raw onoise_spectrum inoise_spectrum {flicker}
.endc
.end
"""


def at(frequency, hz: float) -> int:
    index = int(np.argmin(np.abs(frequency / hz - 1)))
    assert abs(frequency[index] / hz - 1) < 1e-6
    return index


@pytest.fixture(scope="module")
def small_session(tmp_path_factory):
    geometry = " ".join(f"{key}={value:.6g}" for key, value in tables.diffusion(POINT["W"]).items())
    deck = DIRECT_DECK.format(models=kit.model_lines(), vgs=POINT["VGS"], vds=POINT["VDS"], length=POINT["L"],
                              width=POINT["W"], geometry=geometry, flicker=noise.flicker_vector(NFET, "x1"))
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("ROCKBOTTOM_BUILD", str(tmp_path_factory.mktemp("noise_build")))
        jobs = [noise.noise_job(NFET, DIRECT_GRID), tables.sweep_job(NFET, DEVICE_GRID),
                ngspice.Job("direct-noise", deck, ["direct.raw"])]
        session, sweep, direct = ngspice.run_all(jobs, 2, label="test noise")
    device = tables.derive(NFET, sweep.files, DEVICE_GRID)
    table = noise.derive(NFET, [session.files], DIRECT_GRID, device)
    (plot,) = raw.read(direct.files["direct.raw"])
    return SimpleNamespace(table=table, device=device, direct=plot)


def test_table_equals_a_direct_run_at_a_grid_point(small_session):
    plot = small_session.direct
    frequency = np.real(plot.scale)
    total = plot["onoise_spectrum"] ** 2
    flicker = plot[noise.flicker_vector(NFET, "x1")] ** 2
    bias = {"VGS": POINT["VGS"], "VDS": POINT["VDS"]}
    found = small_session.table.lookup("sid_thermal", POINT["L"], POINT["W"], **bias) * POINT["W"]
    assert found == pytest.approx(total[at(frequency, 1e7)], rel=1e-6)
    found = small_session.table.lookup("sid_flicker", POINT["L"], POINT["W"], **bias) * POINT["W"]
    assert found == pytest.approx(flicker[at(frequency, 1)], rel=1e-6)


def test_gate_referred_thermal_follows_inoise_at_10khz(small_session):
    """O5: the table refers drain noise through gm; inoise at 100 MHz reads Cgd feed-through instead."""
    plot = small_session.direct
    frequency = np.real(plot.scale)
    index = {hz: at(frequency, hz) for hz in (1e4, 1e8)}
    share = (plot[noise.flicker_vector(NFET, "x1")][index[1e4]] / plot["onoise_spectrum"][index[1e4]]) ** 2
    route = plot["inoise_spectrum"][index[1e4]] ** 2 * (1 - share)
    found = noise.gate_referred(small_session.table, small_session.device, "svg_thermal", POINT["L"], POINT["W"],
                                VGS=POINT["VGS"], VDS=POINT["VDS"])
    assert found == pytest.approx(route, rel=0.05)
    assert share < 0.05
    assert plot["inoise_spectrum"][index[1e8]] ** 2 < found / 1e4
