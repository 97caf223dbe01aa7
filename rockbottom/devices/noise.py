# ---------------------------------------------------------------------------
# noise.py  drain-current noise tables and their look-up
# ---------------------------------------------------------------------------

import json
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from .. import interp, kit, ngspice, raw
from ..interp import InterpolationError
from . import tables
from .tables import QueryError, TableError

QUANTITIES     = ("sid_thermal", "sid_flicker")

# Stored parts of each quantity, each interpolated in log on its own and
# summed: the 10 MHz density is the channel generator, the flicker
# generator and the rest of the device's generators (body and series
# resistors), which cross over near threshold.
PARTS = {"sid_thermal": ("thermal_channel", "thermal_flicker", "thermal_rest"), "sid_flicker": ("flicker",)}
STORED = tuple(part for parts in PARTS.values() for part in parts)
GATE_REFERRED  = {"svg_thermal": "sid_thermal", "svg_flicker": "sid_flicker"}
UNITS = {"sid_thermal": "A^2/(Hz um)", "sid_flicker": "A^2/(Hz um)", "svg_thermal": "V^2/Hz",
         "svg_flicker": "V^2/Hz"}

# Spectrum of every .noise run: one point a decade from 1 Hz to 10 MHz
START_HZ      = 1.0
STOP_HZ       = 1e7
THERMAL_HZ    = 1e7
FLICKER_HZ    = 1.0
FLAT_FROM_HZ  = 1e6
FLAT_LIMIT    = 0.05
FREQUENCIES   = np.logspace(0, 7, 8)

# ---------------------------------------------------------------------------
# Grid
# ---------------------------------------------------------------------------

# Gate range of a query; pMOS values are magnitudes
NOMINAL_VGS = (-0.2, 1.8)

# The coarse gate grid of the method, and the swept margin beyond the query
# range that rows shifted by their threshold reach into
BASE_VGS   = tuple(np.round(np.arange(-0.2, 1.8 + 1e-9, 0.05), 4))
MARGIN_VGS = (-0.3, -0.25, 1.85, 1.9)

# Drain rows of every flavour.  Below 0.2 V in strong inversion the noise
# bends with the linear region, so the rows there are 25 mV apart.
NOISE_VDS = (0.1, 0.125, 0.15, 0.175, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.125, 1.35, 1.575, 1.8)

# Gate points gained where log-linear interpolation along a row missed 3%
# on a 5 mV study sweep (tools/noise_grid_study.py).  BSIM4's holistic
# thermal noise (tnoimod 1) clamps its partition factor, which breaks the
# slope of log(sid) at a gate bias that moves with L, and the 10 MHz
# density turns from junction-coupled body-resistor noise to channel noise
# near threshold.
GAINED_VGS = {
    "nfet_01v8":     (0.205, 0.21, 0.215, 0.22, 0.225, 0.23, 0.235, 0.24, 0.245, 0.255, 0.26, 0.265, 0.27, 0.275,
                      0.28, 0.285, 0.29, 0.295, 0.305, 0.31, 0.315, 0.32, 0.325, 0.33, 0.335, 0.34, 0.345, 0.375,
                      0.385, 0.41, 0.425, 0.435, 0.46, 0.475, 0.485, 0.51, 0.525, 0.535, 0.575, 0.625, 0.675, 0.725,
                      0.775, 0.825, 0.875, 0.925),
    "pfet_01v8":     (-0.09, -0.075, -0.065, -0.04, -0.035, -0.025, -0.02, -0.015, -0.01, 0.005, 0.01, 0.015, 0.02,
                      0.025, 0.03, 0.035, 0.04, 0.045, 0.055, 0.06, 0.065, 0.07, 0.075, 0.08, 0.085, 0.09, 0.095,
                      0.105, 0.11, 0.115, 0.12, 0.125, 0.13, 0.135, 0.14, 0.145, 0.155, 0.16, 0.165, 0.17, 0.175,
                      0.18, 0.185, 0.19, 0.195, 0.205, 0.21, 0.215, 0.22, 0.225, 0.23, 0.235, 0.24, 0.245, 0.255,
                      0.26, 0.265, 0.27, 0.275, 0.28, 0.285, 0.29, 0.295, 0.305, 0.31, 0.315, 0.32, 0.325, 0.33,
                      0.335, 0.34, 0.345, 0.355, 0.36, 0.365, 0.37, 0.375, 0.38, 0.385, 0.39, 0.395, 0.405, 0.41,
                      0.415, 0.42, 0.425, 0.43, 0.435, 0.44, 0.445, 0.455, 0.46, 0.465, 0.47, 0.475, 0.48, 0.485,
                      0.525, 0.575, 0.625, 0.675, 0.71, 0.725, 0.735, 0.76, 0.775, 0.825, 0.875, 0.925, 0.975,
                      1.025, 1.075, 1.125),
    "nfet_01v8_lvt": (0.11, 0.115, 0.12, 0.125, 0.13, 0.135, 0.14, 0.145, 0.155, 0.16, 0.165, 0.17, 0.175, 0.18,
                      0.185, 0.19, 0.195, 0.205, 0.21, 0.215, 0.22, 0.225, 0.23, 0.235, 0.24, 0.275, 0.31, 0.325,
                      0.335, 0.36, 0.375, 0.385, 0.41, 0.425, 0.435, 0.46, 0.475, 0.525, 0.575, 0.625, 0.675, 0.725,
                      0.775, 0.825),
    "pfet_01v8_hvt": (0.31, 0.315, 0.32, 0.325, 0.33, 0.335, 0.34, 0.345, 0.355, 0.36, 0.365, 0.37, 0.375, 0.38,
                      0.385, 0.39, 0.395, 0.405, 0.41, 0.415, 0.42, 0.425, 0.43, 0.435, 0.44, 0.445, 0.455, 0.46,
                      0.465, 0.47, 0.475, 0.48, 0.485, 0.49, 0.495, 0.505, 0.51, 0.515, 0.52, 0.525, 0.53, 0.535,
                      0.54, 0.545, 0.555, 0.56, 0.565, 0.57, 0.575, 0.58, 0.585, 0.59, 0.595, 0.61, 0.625, 0.635,
                      0.66, 0.675, 0.685, 0.71, 0.725, 0.735, 0.76, 0.775, 0.785, 0.81, 0.825, 0.835, 0.875, 0.925,
                      0.975, 1.025, 1.075, 1.125, 1.175, 1.225),
}

# Lengths that the noise rows hold beside those of the device tables: the
# midpoint of every interval where blending its ends at equal overdrive
# missed 3% on a session at the midpoints (tools/noise_grid_study.py --axis
# L), and its quarter points where it missed 8%.  The break of the thermal
# noise sits at a gate overdrive that grows with the square root of Leff, so
# equal overdrive leaves it apart by a few millivolts between lengths.
GAINED_L = {
    "nfet_01v8":     (0.15125, 0.1525, 0.15375, 0.1575, 0.1625, 0.165, 0.1675, 0.1725, 0.175, 0.1775, 0.1825,
                      0.1875, 0.1925, 0.205, 0.215, 0.225, 0.235, 0.245, 0.2575, 0.2725, 0.29, 0.3125, 0.3375,
                      0.375, 0.425),
    "pfet_01v8":     (0.1525, 0.1825, 0.1875, 0.1925, 0.1975, 0.2025, 0.2075, 0.2125, 0.2175, 0.225, 0.235, 0.245,
                      0.255, 0.265, 0.275, 0.285, 0.295, 0.30625, 0.3125, 0.31875, 0.3375, 0.3625, 0.3875, 0.4125,
                      0.4375),
    "nfet_01v8_lvt": (0.1525, 0.1575, 0.1625, 0.1675, 0.175, 0.185, 0.195, 0.205, 0.215, 0.2275, 0.2425, 0.2575,
                      0.2725, 0.29, 0.325, 0.375, 0.425),
    "pfet_01v8_hvt": (0.1525, 0.1575, 0.1725, 0.185, 0.195, 0.205, 0.215, 0.2275, 0.2425, 0.255, 0.265, 0.275,
                      0.285, 0.295, 0.3125, 0.3375, 0.3625, 0.4125, 0.4375),
}

# Constant-current threshold of a row: the gate bias at 100 nA times W/L
THRESHOLD_A = 1e-7


@dataclass(frozen=True)
class NoiseGrid:
    """Gate and drain biases of a noise session at VSB = 0, and the lengths when they differ from the flavour's."""
    vgs: tuple
    vds: tuple
    lengths: tuple = ()

    def __post_init__(self):
        for name, values in (("VGS", self.vgs), ("VDS", self.vds)):
            axis = np.asarray(values, dtype=float)
            if axis.ndim != 1 or axis.size < 1 or np.any(np.diff(axis) <= 0) or not np.all(np.isfinite(axis)):
                raise TableError(f"the noise grid's {name} axis must hold rising values")
        if min(self.vds) <= 0:
            raise TableError("the noise grid's VDS axis must lie above 0, where the drain noise vanishes")

    def lengths_of(self, flavour: tables.Flavour) -> tuple:
        return self.lengths or flavour.lengths


def grid_of(flavour: tables.Flavour) -> NoiseGrid:
    vgs = sorted(set(BASE_VGS) | set(MARGIN_VGS) | set(GAINED_VGS.get(flavour.name, ())))
    lengths = sorted(set(flavour.lengths) | set(GAINED_L.get(flavour.name, ())))
    return NoiseGrid(tuple(float(value) for value in vgs), NOISE_VDS, tuple(lengths))


# ---------------------------------------------------------------------------
# Noise session
# ---------------------------------------------------------------------------

RAW_NAME = "noise.raw"
SOURCES = {"n": ("vgs", "vds"), "p": ("vsg", "vsd")}


def total_vector(flavour: tables.Flavour, instance: str) -> str:
    """An instance's own share of the output noise, in V/sqrt(Hz), summed over its generators."""
    return f"onoise.m.{instance}.m{flavour.device}"


def flicker_vector(flavour: tables.Flavour, instance: str) -> str:
    return f"{total_vector(flavour, instance)}.1overf"


def channel_vector(flavour: tables.Flavour, instance: str) -> str:
    return f"{total_vector(flavour, instance)}.id"


def _number(value: float) -> str:
    return f"{value:.6g}"


# Lengths a session holds.  ngspice's cost per instance of a summarised
# noise run grows with the instances in the circuit (0.29 ms at 24, 1.38 ms
# at 138 on nfet_01v8), so a flavour is split into sessions of 24 instances.
SESSION_LENGTHS = 8


def session_grids(flavour: tables.Flavour, grid: NoiseGrid) -> list:
    """The grid cut into sessions of SESSION_LENGTHS lengths each, in order of length."""
    lengths = grid.lengths_of(flavour)
    return [replace(grid, lengths=tuple(lengths[start:start + SESSION_LENGTHS]))
            for start in range(0, len(lengths), SESSION_LENGTHS)]


def session_jobs(flavour: tables.Flavour, grid: NoiseGrid) -> list:
    return [noise_job(flavour, part) for part in session_grids(flavour, grid)]


def noise_job(flavour: tables.Flavour, grid: NoiseGrid) -> ngspice.Job:
    """One .noise run per bias point; every instance's share of the sensed drain noise is written."""
    lines, written = [], []
    names = [name for name, _, _ in tables.instances(flavour, grid)]
    if len(set(names)) != len(names):
        raise TableError(f"{flavour.name}: two noise rows share an instance name; lengths must differ by 0.5 nm")
    for name, length, width in tables.instances(flavour, grid):
        geometry = " ".join(f"{key}={_number(value)}" for key, value in tables.diffusion(width).items())
        lines.append(f"{name} dm g 0 0 {flavour.device} l={_number(length)} w={_number(width)} nf=1 {geometry}")
        written += [total_vector(flavour, name), flicker_vector(flavour, name), channel_vector(flavour, name)]

    # Each run's plots are dropped once written, so the session holds one run at a time
    gate, drain = SOURCES[flavour.polarity]
    runs = []
    for vds in grid.vds:
        runs.append(f"alter {drain} dc = {_number(vds)}")
        for vgs in grid.vgs:
            runs += [f"alter {gate} dc = {_number(vgs)}",
                     f"noise v(out) {gate} dec 1 {_number(START_HZ)} {_number(STOP_HZ)} 1",
                     "setplot noise1",
                     f"write {RAW_NAME} {' '.join(written)}",
                     "set appendwrite",
                     "destroy all"]

    values = {"title": f"noise sweep {flavour.name} tt {tables.TEMP_C} C", "models": kit.model_lines(),
              "temp": tables.TEMP_C, "instances": "\n".join(lines), "runs": "\n".join(runs)}
    deck = ngspice.render_deck(f"noise_{flavour.polarity}mos.sp", values)
    first = grid.lengths_of(flavour)[0]
    return ngspice.Job(f"noise-{flavour.name}-l{round(first * 1e4):04d}", deck, [RAW_NAME], {"flavour": flavour.name})


# ---------------------------------------------------------------------------
# Derivation
# ---------------------------------------------------------------------------

def _place(where, failed: np.ndarray) -> tuple:
    """Index and name of the first failing spectrum, where being text or a function of the index."""
    index = tuple(int(value) for value in np.argwhere(failed)[0])
    return index, where(*index) if callable(where) else where


def spectrum_index(frequency: np.ndarray, wanted: float, where) -> np.ndarray:
    """Index of the point at wanted Hz along the last axis, one per spectrum."""
    found = np.abs(frequency / wanted - 1) < 1e-6
    single = np.count_nonzero(found, axis=-1) == 1
    if not np.all(single):
        raise TableError(f"{_place(where, ~single)[1]}: the noise spectrum holds no point at {wanted:g} Hz")
    return np.argmax(found, axis=-1)


def densities(total: np.ndarray, flicker: np.ndarray, channel: np.ndarray, frequency: np.ndarray,
              where) -> tuple:
    """Parts of the densities in A^2/Hz and the flatness flags, from spectra in A/sqrt(Hz) along the last axis.

    ngspice gives noise densities in V/sqrt(Hz) (here A/sqrt(Hz) through the
    unity CCVS), so every spectrum is squared first.  The parts are those of
    PARTS, and the thermal ones add up to the total density at 10 MHz.  The
    frequency axis broadcasts against the spectra, and where names a failing
    spectrum, as text or as a function of its index.  One spectrum gives
    numbers and a bool.
    """
    total = np.asarray(total, dtype=float) ** 2
    flicker = np.asarray(flicker, dtype=float) ** 2
    channel = np.asarray(channel, dtype=float) ** 2
    shape = np.broadcast_shapes(total.shape, flicker.shape, channel.shape, np.shape(frequency))
    total, flicker, channel = (np.broadcast_to(spectrum, shape) for spectrum in (total, flicker, channel))

    def picked(spectrum: np.ndarray, index: np.ndarray) -> np.ndarray:
        index = np.broadcast_to(index, shape[:-1])[..., None]
        return np.take_along_axis(spectrum, index, axis=-1)[..., 0]

    high = spectrum_index(frequency, THERMAL_HZ, where)
    parts = {"thermal_channel": picked(channel, high), "thermal_flicker": picked(flicker, high),
             "thermal_rest": picked(total, high) - picked(channel, high) - picked(flicker, high),
             "flicker": picked(flicker, spectrum_index(frequency, FLICKER_HZ, where))}
    for name, value in parts.items():
        failed = ~(np.isfinite(value) & (value > 0))
        if np.any(failed):
            index, place = _place(where, failed)
            raise TableError(f"{place}: the {name} part is {value[index]:.3e} A^2/Hz and must be positive")

    band = (frequency >= FLAT_FROM_HZ * (1 - 1e-9)) & (frequency <= THERMAL_HZ * (1 + 1e-9))
    short = np.count_nonzero(band, axis=-1) < 2
    if np.any(short):
        raise TableError(f"{_place(where, short)[1]}: the spectrum holds fewer than two points from "
                         f"{FLAT_FROM_HZ:g} to {THERMAL_HZ:g} Hz")
    band = np.broadcast_to(band, shape)
    highest = np.max(np.where(band, total, -np.inf), axis=-1)
    lowest = np.min(np.where(band, total, np.inf), axis=-1)
    flagged = highest / lowest - 1 > FLAT_LIMIT
    if flagged.ndim == 0:
        return {name: value[()] for name, value in parts.items()}, bool(flagged)
    return parts, flagged


@dataclass
class Session:
    """Log density parts per um and flatness flags of every row of a noise session, (W, L, VDS, VGS)."""
    flavour: tables.Flavour
    grid: NoiseGrid
    stored: dict
    flagged: np.ndarray


def read_session(flavour: tables.Flavour, files: dict, grid: NoiseGrid) -> Session:
    """The densities of a noise session's raw file, one run per bias point."""
    if RAW_NAME not in files:
        raise TableError(f"{flavour.name}: the noise session wrote no {RAW_NAME}")
    plots = raw.read(files[RAW_NAME])
    lengths = grid.lengths_of(flavour)
    expected = len(grid.vds) * len(grid.vgs)
    if len(plots) != expected:
        raise TableError(f"{flavour.name}: {files[RAW_NAME]} holds {len(plots)} noise runs, not one per bias "
                         f"point ({len(grid.vds)} by {len(grid.vgs)})")

    gate, drain, _ = flavour.bias_names
    rows = tables.instances(flavour, grid)

    def where(number: int, row: int) -> str:
        d, g = divmod(number, len(grid.vgs))
        _, length, width = rows[row]
        return f"{flavour.name} L {length:g} W {width:g} at {gate} {grid.vgs[g]:g}, {drain} {grid.vds[d]:g} V"

    # Frequencies of every run
    scales = [np.real(plot.scale) for plot in plots]
    sized = np.array([scale.size == FREQUENCIES.size for scale in scales])
    frequency = np.stack([scale if fits else FREQUENCIES for scale, fits in zip(scales, sized)])
    off = ~sized | np.any(np.abs(frequency / FREQUENCIES - 1) > 1e-6, axis=1)
    if np.any(off):
        raise TableError(f"{flavour.name}: noise run {int(np.argmax(off))} covers other frequencies than "
                         f"{START_HZ:g} to {STOP_HZ:g} Hz a decade apart")

    # Spectra of every instance, looked up once per variable list
    names = [vector(flavour, name) for name, _, _ in rows for vector in (total_vector, flicker_vector, channel_vector)]
    checked = None
    for number, plot in enumerate(plots):
        if plot.variables == checked:
            continue
        for column, name in enumerate(names):
            try:
                plot[name]
            except KeyError as error:
                raise TableError(f"{where(number, column // 3)}: {error}") from error
        checked = plot.variables
    try:
        spectra = raw.stack(plots, names).reshape(len(plots), len(rows), 3, FREQUENCIES.size)
    except ValueError as error:
        raise TableError(f"{flavour.name}: {files[RAW_NAME]}: {error}") from error
    parts, flat_miss = densities(spectra[:, :, 0], spectra[:, :, 1], spectra[:, :, 2], frequency[:, None, :], where)

    # Runs are in (VDS, VGS) order
    shape = (len(flavour.widths), len(lengths), len(grid.vds), len(grid.vgs))
    stored = {part: np.empty(shape) for part in STORED}
    flagged = np.zeros(shape, dtype=bool)
    place = ([flavour.widths.index(width) for _, _, width in rows], [lengths.index(length) for _, length, _ in rows])
    per_row = (len(rows), len(grid.vds), len(grid.vgs))
    widths = np.array([width for _, _, width in rows])
    for part, values in parts.items():
        stored[part][place] = np.log(values / widths).T.reshape(per_row)
    flagged[place] = flat_miss.T.reshape(per_row)
    return Session(flavour, grid, stored, flagged)


def thresholds(table: tables.Table, grid: NoiseGrid) -> np.ndarray:
    """Constant-current threshold of every row at VSB = 0, (W, L, VDS), from the device table."""
    flavour = table.flavour
    gate, drain, body = flavour.bias_names
    lengths = np.array(grid.lengths_of(flavour))[:, None, None]
    vds = np.array(grid.vds)[:, None]
    vgs = np.asarray(table.vgs)
    found = np.empty((len(flavour.widths), lengths.size, vds.size))
    for w, width in enumerate(flavour.widths):
        current = table.lookup("id_w", lengths, width, **{gate: vgs, drain: vds, body: 0.0}) * lengths
        current = np.broadcast_to(current, (lengths.size, vds.size, vgs.size))

        # First gate point at or above the threshold current, which must not be the first of the table
        upper = np.argmax(current >= THRESHOLD_A, axis=-1)
        if np.any(upper == 0):
            l, d = np.argwhere(upper == 0)[0]
            raise TableError(f"{flavour.name} L {lengths.flat[l]:g} W {width:g} at {drain} {vds.flat[d]:g} V: the "
                             f"current never crosses {THRESHOLD_A:g} A times W/L inside the table's {gate} range")
        below = np.log(np.take_along_axis(current, upper[..., None] - 1, axis=-1)[..., 0])
        above = np.log(np.take_along_axis(current, upper[..., None], axis=-1)[..., 0])
        share = (np.log(THRESHOLD_A) - below) / (above - below)
        found[w] = vgs[upper - 1] + share * (vgs[upper] - vgs[upper - 1])
    return found


@dataclass
class NoiseTable:
    """One flavour's drain-current noise per um of width over (W) x (L, VDS, VGS) at VSB = 0.

    Neighbouring rows are blended at equal gate overdrive over their
    constant-current thresholds, because the break in the thermal noise
    sits at one overdrive and moves with the threshold in L and VDS.
    """
    flavour: tables.Flavour
    lengths: np.ndarray
    vds: np.ndarray
    vgs: np.ndarray
    stored: dict                          # part -> log of its density per um, (W, L, VDS, VGS)
    flagged: np.ndarray                   # 10 MHz density not flat within 5% from 1 MHz, (W, L, VDS, VGS)
    threshold: np.ndarray                 # V, (W, L, VDS)
    edges: dict = field(default_factory=dict)

    def __post_init__(self):
        if not self.edges:
            self.edges = {width: tables.bin_edges(self.flavour, width) for width in self.flavour.widths}
        low, high = NOMINAL_VGS
        if not (self.vgs[0] <= low and self.vgs[-1] >= high):
            raise TableError(f"{self.flavour.name}: the noise rows span {self.vgs[0]:g} to {self.vgs[-1]:g} V, "
                             f"short of the query range {low:g} to {high:g} V")

    def _point(self, L, W, positional: tuple, named: dict) -> tuple:
        gate, drain, body = self.flavour.bias_names
        vgs, vds, vsb = self.flavour.biases((gate, drain, body), positional, named, {body: 0.0})
        numbers = [np.asarray(value) for value in (L, W, vgs, vds, vsb)]
        for name, value in zip(("L", "W", gate, drain, body), numbers):
            if value.dtype.kind not in "iuf":
                raise QueryError(f"{self.flavour.name}: {name} {value!r} is not a number")
        try:
            length, width, vgs, vds, vsb = np.broadcast_arrays(*(value.astype(float) for value in numbers))
        except ValueError as error:
            raise QueryError(f"{self.flavour.name}: the query's shapes do not broadcast") from error
        if not np.all(np.isfinite(vsb)) or np.any(vsb != 0):
            raise QueryError(f"{self.flavour.name}: noise is tabulated at {body} = 0 only, "
                             f"not {float(vsb[vsb != 0].flat[0]):g} V")
        low, high = NOMINAL_VGS
        if not np.all(np.isfinite(vgs)):
            raise QueryError(f"{self.flavour.name} {gate}: a query is not finite")
        outside = (vgs < low) | (vgs > high)
        if np.any(outside):
            raise QueryError(f"{self.flavour.name} {gate}: {float(vgs[outside].flat[0])!r} lies outside "
                             f"{low:g} to {high:g}; a table is never extrapolated")
        return length, width, vgs, vds

    def _blend(self, values: np.ndarray, length, width, vgs, vds) -> np.ndarray:
        """Rows around each query blended in L and VDS, each row read at the query's overdrive."""
        gate, drain, _ = self.flavour.bias_names
        result = np.empty(length.shape)
        for value in np.unique(width):
            key = self.flavour.width(float(value))
            index = self.flavour.widths.index(key)
            chosen = width == value
            try:
                lower_l, share_l = interp.brackets(self.lengths, length[chosen], f"{self.flavour.name} L",
                                                   self.edges[key])
                lower_d, share_d = interp.brackets(self.vds, vds[chosen], f"{self.flavour.name} {drain}")
            except InterpolationError as error:
                raise QueryError(str(error)) from error
            rows = self.threshold[index]
            corners = [(step_l, step_d, (share_l if step_l else 1 - share_l) * (share_d if step_d else 1 - share_d))
                       for step_l in (0, 1) for step_d in (0, 1)]
            overdrive = vgs[chosen] - sum(weight * rows[lower_l + step_l, lower_d + step_d]
                                          for step_l, step_d, weight in corners)
            total = np.zeros(overdrive.shape)
            for step_l, step_d, weight in corners:
                at = overdrive + rows[lower_l + step_l, lower_d + step_d]
                try:
                    lower_g, share_g = interp.brackets(self.vgs, at, f"{self.flavour.name} {gate} of a row")
                except InterpolationError as error:
                    raise QueryError(str(error)) from error
                line = values[index][lower_l + step_l, lower_d + step_d]
                picked = np.arange(line.shape[0])
                total = total + weight * ((1 - share_g) * line[picked, lower_g] + share_g * line[picked, lower_g + 1])
            result[chosen] = total
        return result

    def lookup(self, quantity: str, L, W, *biases, **named):
        """A drain-current density in A^2/(Hz um); arrays broadcast.

        An nMOS takes VGS and VDS (VSB may be given as 0), a pMOS the
        magnitudes VSG and VSD.
        """
        if quantity not in QUANTITIES:
            raise QueryError(f"no noise quantity {quantity!r}; the noise tables hold {', '.join(QUANTITIES)}")
        point = self._point(L, W, biases, named)
        result = sum(np.exp(self._blend(self.stored[part], *point)) for part in PARTS[quantity])
        return result if result.ndim else float(result)

    def flat(self, L, W, *biases, **named):
        """True where every grid point that a query reads has a flat 10 MHz density."""
        point = self._point(L, W, biases, named)
        result = self._blend(self.flagged.astype(float), *point) == 0
        return result if result.ndim else bool(result)


def check_margin(threshold: np.ndarray, grid: NoiseGrid, flavour: tables.Flavour) -> None:
    """Rows read at a query's overdrive must stay on the swept gate range."""
    corners = np.stack([threshold[:, :-1, :-1], threshold[:, 1:, :-1], threshold[:, :-1, 1:], threshold[:, 1:, 1:]])
    if corners.size == 0:
        raise TableError(f"{flavour.name}: a noise table needs two lengths and two drain rows")
    spread = float(np.max(corners.max(axis=0) - corners.min(axis=0)))
    margin = min(NOMINAL_VGS[0] - grid.vgs[0], grid.vgs[-1] - NOMINAL_VGS[1])
    if spread > margin:
        raise TableError(f"{flavour.name}: neighbouring rows' thresholds differ by up to {spread * 1e3:.1f} mV, "
                         f"more than the {margin * 1e3:.0f} mV swept beyond the query range")


def read_sessions(flavour: tables.Flavour, files: list, grid: NoiseGrid) -> Session:
    """The sessions of session_grids, one files dict each in order, joined along L."""
    parts = session_grids(flavour, grid)
    if len(files) != len(parts):
        raise TableError(f"{flavour.name}: {len(files)} noise sessions were given for the {len(parts)} of its grid")
    read = [read_session(flavour, found, part) for found, part in zip(files, parts)]
    stored = {name: np.concatenate([session.stored[name] for session in read], axis=1) for name in STORED}
    flagged = np.concatenate([session.flagged for session in read], axis=1)
    return Session(flavour, grid, stored, flagged)


def derive(flavour: tables.Flavour, files: list, grid: NoiseGrid, table: tables.Table) -> NoiseTable:
    """The flavour's noise table from its noise sessions and the thresholds of its device table."""
    session = read_sessions(flavour, files, grid)
    threshold = thresholds(table, grid)

    check_margin(threshold, grid, flavour)
    return NoiseTable(flavour, np.array(grid.lengths_of(flavour)), np.array(grid.vds), np.array(grid.vgs),
                      session.stored, session.flagged, threshold)


def build(names=None, workers: int = 1) -> dict:
    """Runs (or finds in the cache) each flavour's noise session and derives its table afresh."""
    chosen = [tables.flavour(name) for name in (names or tables.FLAVOURS)]
    found = {}
    for item in chosen:
        results = ngspice.run_all(session_jobs(item, grid_of(item)), workers, label="noise")
        found[item.name] = derive(item, [result.files for result in results], grid_of(item),
                                  tables.derived(item.name, workers))
    return found


# ---------------------------------------------------------------------------
# Gate-referred densities
# ---------------------------------------------------------------------------

def gate_referred(noise_table: NoiseTable, table: tables.Table, quantity: str, L, W, *biases, **named):
    """A gate-referred density in V^2/Hz of the whole device, sid W / gm^2 with gm from the device table."""
    if quantity not in GATE_REFERRED:
        raise QueryError(f"no gate-referred quantity {quantity!r}; there are {', '.join(GATE_REFERRED)}")
    if table.flavour.name != noise_table.flavour.name:
        raise QueryError(f"a {noise_table.flavour.name} noise table cannot be referred through a "
                         f"{table.flavour.name} device table")
    density = noise_table.lookup(GATE_REFERRED[quantity], L, W, *biases, **named)
    gate, drain, body = table.flavour.bias_names
    vgs, vds, _ = table.flavour.biases((gate, drain, body), biases, named, {body: 0.0})
    point = {gate: vgs, drain: vds, body: 0.0}
    gm = table.lookup("gm_id", L, W, **point) * table.lookup("id_w", L, W, **point) * np.asarray(W, dtype=float)
    result = density * np.asarray(W, dtype=float) / gm ** 2
    return result if np.ndim(result) else float(result)


# ---------------------------------------------------------------------------
# Written tables and look-up
# ---------------------------------------------------------------------------

def write(table: NoiseTable, keys: list, folder: Path) -> Path:
    """The noise grid, units, session keys and flagged point count; values stay in the cached runs."""
    folder.mkdir(parents=True, exist_ok=True)
    item = table.flavour
    description = {
        "flavour": item.name, "device": item.device, "polarity": item.polarity, "corner": kit.MODEL_SECTION,
        "temperature_c": tables.TEMP_C, "session_keys": list(keys), "widths_um": list(item.widths),
        "lengths_um": [float(value) for value in table.lengths], "vsb_v": [0.0],
        "vds_v": [float(value) for value in table.vds], "vgs_v": [float(value) for value in table.vgs],
        "units": {quantity: UNITS[quantity] for quantity in QUANTITIES},
        "thermal_hz": THERMAL_HZ, "flicker_hz": FLICKER_HZ, "flat_from_hz": FLAT_FROM_HZ,
        "flat_limit": FLAT_LIMIT,
        "flagged_points": int(np.count_nonzero(table.flagged)), "points": int(table.flagged.size),
    }
    path = folder / f"{item.name}_noise.json"
    partial = path.with_name(f".{path.name}.partial")
    partial.write_text(json.dumps(description, indent=1) + "\n")
    partial.replace(path)
    return path


_derived = {}
_sessions = {}


def derived(name: str, workers: int = 1) -> NoiseTable:
    """A flavour's noise table derived afresh from its cached session, once per process and session."""
    item = tables.flavour(name)
    grid = grid_of(item)

    # Session decks run to megabytes, so they are rendered and hashed once per grid
    if (name, grid) not in _sessions:
        jobs = session_jobs(item, grid)
        _sessions[(name, grid)] = (jobs, tuple(ngspice.cache_key(job.deck) for job in jobs))
    jobs, key = _sessions[(name, grid)]
    if _derived.get(name, (None,))[0] != key:
        results = ngspice.run_all(jobs, workers, label="noise")
        _derived[name] = (key, derive(item, [result.files for result in results], grid, tables.derived(name, workers)))
    return _derived[name][1]


def lookup(flavour_name: str, quantity: str, L, W, *biases, **named):
    """A drain-current density per um (sid_*) or a gate-referred density of the device (svg_*)."""
    item = tables.flavour(flavour_name)
    if quantity not in QUANTITIES and quantity not in GATE_REFERRED:
        raise QueryError(f"no noise quantity {quantity!r}; there are "
                         f"{', '.join(QUANTITIES + tuple(GATE_REFERRED))}")
    item.biases(item.bias_names, biases, named, {item.bias_names[2]: 0.0})
    noise_table = derived(flavour_name)
    if quantity in QUANTITIES:
        return noise_table.lookup(quantity, L, W, *biases, **named)
    return gate_referred(noise_table, tables.derived(flavour_name), quantity, L, W, *biases, **named)
