# ---------------------------------------------------------------------------
# law.py  weak-inversion current law fitted to the device tables
# ---------------------------------------------------------------------------

from dataclasses import dataclass

import lmfit
import numpy as np

from ..devices import tables
from ..devices.tables import UT


class FitError(Exception):
    pass


# I_D = I_0 exp((VGS + eta VDS + eta2 VDS^2) / (n U_T)) (1 - exp(-VDS / U_T)),
# for a pMOS in the magnitudes VSG and VSD, fitted at VSB = 0 over weak
# inversion only.  The method's law has no eta2; with eta alone, or with drain
# rows below 0.2 V, the law misses the tables by up to 62% (nfet_01v8, L 0.15 um:
# the drain-induced barrier lowering bends in VDS), so the law gains the eta2
# term, its drain range is the supplies at which the method reads it, and its
# gate range narrows from the top until it holds the grid points within
# FIT_TOLERANCE_PCT (datasheet section 8.1).
WEAK_FRACTION     = 0.8          # a VDS row is weak where gm/ID is at least this share of its peak
VDS_RANGE_V       = (0.2, 0.6)   # drain rows fitted: the supplies of K and of the energy sweeps
FIT_TOLERANCE_PCT = 2.5          # worst residual at the grid points of the range that a fit claims
MIN_POINTS        = 100          # grid points a fit range must hold
MAX_EVALUATIONS   = 1000         # evaluations of the residual that lmfit may take

# The supplies at which fits.json gives I_L, the VDD grid of the K bench
SUPPLIES_V = tuple(round(0.200 + 0.025 * step, 3) for step in range(17))


def where(flavour: str, width: float, length: float) -> str:
    return f"{flavour} W {width:g} um L {length:g} um"


@dataclass(frozen=True)
class LawFit:
    flavour: str
    width: float               # um
    length: float              # um
    i0: float                  # A, for the device's own width
    i0_stderr: float
    n: float
    n_stderr: float
    eta: float
    eta_stderr: float
    eta2: float                # 1/V
    eta2_stderr: float
    vgs_range: tuple           # V, VGS or VSG: the range the fit claims
    vds_range: tuple           # V, VDS or VSD
    points: int
    weak_vgs_range: tuple      # V: the weak-inversion range before it narrowed
    worst_residual_pct: float
    evaluations: int

    @property
    def where(self) -> str:
        return where(self.flavour, self.width, self.length)

    def current(self, vgs, vds):
        """Drain current in A for the device's own width; a pMOS takes VSG and VSD."""
        vgs, vds = np.asarray(vgs, float), np.asarray(vds, float)
        value = self.i0 * np.exp((vgs + self.eta * vds + self.eta2 * vds ** 2) / (self.n * UT)) * -np.expm1(-vds / UT)
        return value if value.ndim else float(value)

    def leakage(self, vdd):
        """I_L at a supply: the current at VGS = 0 and VDS = VDD."""
        return self.current(np.zeros_like(np.asarray(vdd, float)), vdd)

    def inside(self, vgs: float, vds: float) -> bool:
        return (self.vgs_range[0] <= vgs <= self.vgs_range[1]) and (self.vds_range[0] <= vds <= self.vds_range[1])

    def record(self) -> dict:
        polarity = tables.FLAVOURS[self.flavour].polarity if self.flavour in tables.FLAVOURS else None
        gate, drain, _ = tables.BIAS_NAMES[polarity] if polarity else ("VGS", "VDS", "VSB")
        return {
            "flavour": self.flavour, "polarity": polarity, "biases": [gate, drain],
            "width_um": self.width, "length_um": self.length,
            "i0_a": self.i0, "i0_stderr_a": self.i0_stderr, "n": self.n, "n_stderr": self.n_stderr,
            "eta": self.eta, "eta_stderr": self.eta_stderr, "eta2_per_v": self.eta2, "eta2_stderr_per_v": self.eta2_stderr,
            "vgs_range_v": list(self.vgs_range), "vds_range_v": list(self.vds_range), "points": self.points,
            "weak_vgs_range_v": list(self.weak_vgs_range),
            "worst_residual_pct": self.worst_residual_pct, "evaluations": self.evaluations,
            "i_l_a": {f"{vdd:.3f}": self.leakage(vdd) for vdd in SUPPLIES_V if self.inside(0.0, vdd)},
        }


# ---------------------------------------------------------------------------
# Fit range
# ---------------------------------------------------------------------------

def weak_window(gm_id, fraction: float = WEAK_FRACTION) -> tuple:
    """First and last index of the run around the peak of one row where gm/ID >= fraction of the peak."""
    gm_id = np.asarray(gm_id, float)
    if gm_id.ndim != 1 or gm_id.size == 0 or not np.all(np.isfinite(gm_id)):
        raise FitError("a gm/ID row must be a non-empty row of finite numbers")
    peak = int(np.argmax(gm_id))
    if not gm_id[peak] > 0:
        raise FitError(f"a gm/ID row peaks at {gm_id[peak]:g} 1/V, which is not positive")
    weak = gm_id >= fraction * gm_id[peak]
    low = peak
    while low > 0 and weak[low - 1]:
        low -= 1
    high = peak
    while high < gm_id.size - 1 and weak[high + 1]:
        high += 1
    return low, high


def length_index(table: tables.Table, width: float, length: float) -> int:
    found = np.nonzero(np.abs(table.lengths - length) < 1e-9)[0]
    if found.size == 0:
        raise FitError(f"{where(table.flavour.name, width, length)}: the table holds no such length; it holds "
                       f"{', '.join(f'{value:g}' for value in table.lengths)} um")
    return int(found[0])


def width_index(table: tables.Table, width: float, length: float) -> int:
    try:
        return table.flavour.widths.index(table.flavour.width(width))
    except tables.QueryError as error:
        raise FitError(f"{where(table.flavour.name, width, length)}: {error}") from error


def drain_rows(vds, vds_range: tuple = VDS_RANGE_V) -> np.ndarray:
    vds = np.asarray(vds, float)
    return np.nonzero((vds > 0) & (vds >= vds_range[0] - 1e-12) & (vds <= vds_range[1] + 1e-12))[0]


@dataclass(frozen=True)
class FitRange:
    rows: np.ndarray           # VDS indices
    low: int                   # VGS index, first of the range
    high: int                  # VGS index, last of the range

    @property
    def points(self) -> int:
        return self.rows.size * (self.high - self.low + 1)


def fit_range(gm_id, vds, place: str, vds_range: tuple = VDS_RANGE_V, fraction: float = WEAK_FRACTION,
              min_points: int = MIN_POINTS) -> FitRange:
    """The VGS span that is weak at every drain row of the range: the rectangle the fit claims.

    gm_id is (VDS, VGS) at VSB = 0.
    """
    rows = drain_rows(vds, vds_range)
    if rows.size == 0:
        raise FitError(f"{place}: no drain row lies in {vds_range[0]:g} to {vds_range[1]:g} V")
    try:
        windows = [weak_window(gm_id[row], fraction) for row in rows]
    except FitError as error:
        raise FitError(f"{place}: {error}") from error
    low = max(window[0] for window in windows)
    high = min(window[1] for window in windows)
    span = FitRange(rows, low, high)
    if high < low or span.points < min_points:
        count = 0 if high < low else span.points
        raise FitError(f"{place}: the weak-inversion range holds {count} grid points, fewer than {min_points}")
    return span


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

def _residual(params, vgs, vds, target):
    values = params.valuesdict()
    return values["ln_i0"] + (vgs + values["eta"] * vds + values["eta2"] * vds ** 2) / (values["n"] * UT) - target


def _target(vds, current):
    return np.log(current) - np.log(-np.expm1(-vds / UT))


def linear_residual_pct(vgs, vds, current) -> float:
    """Worst residual in % of the least-squares law over points, from its linear form in log(I_D).

    The law is linear in (ln I_0, 1/n, eta/n, eta2/n), so this is the
    residual that lmfit reaches; it is used to find the range cheaply.
    """
    target = _target(vds, current)
    design = np.column_stack([np.ones(vgs.size), vgs, vds, vds ** 2])
    solution, *_ = np.linalg.lstsq(design, target, rcond=None)
    return float(np.max(np.abs(np.expm1(design @ solution - target))) * 100)


def fit_points(vgs, vds, current, place: str, max_evaluations: int = MAX_EVALUATIONS) -> dict:
    """I_0, n, eta and eta2 with their standard errors, from currents in A at (VGS, VDS) with VDS > 0."""
    vgs, vds, current = (np.asarray(value, float).ravel() for value in (vgs, vds, current))
    if not (vgs.size == vds.size == current.size) or vgs.size < 4:
        raise FitError(f"{place}: a fit needs at least four points of equal VGS, VDS and current counts")
    if not np.all(current > 0) or not np.all(vds > 0):
        raise FitError(f"{place}: a fitted current and its VDS must be positive")
    target = _target(vds, current)

    params = lmfit.Parameters()
    start_n = 1.5
    params.add("ln_i0", value=float(np.mean(target - vgs / (start_n * UT))))
    params.add("n", value=start_n)
    params.add("eta", value=0.0)
    params.add("eta2", value=0.0)
    result = lmfit.minimize(_residual, params, args=(vgs, vds, target), method="leastsq",
                            max_nfev=max_evaluations)
    if not result.success or result.nfev > max_evaluations:
        raise FitError(f"{place}: the fit did not converge within {max_evaluations} evaluations "
                       f"({result.message})")
    if not result.errorbars:
        raise FitError(f"{place}: the fit gave no standard errors, so its parameters are not determined")
    fitted = result.params
    residual = _residual(fitted, vgs, vds, target)
    if not np.all(np.isfinite(residual)):
        raise FitError(f"{place}: the fitted law is not finite at every point")
    i0 = float(np.exp(fitted["ln_i0"].value))
    return {
        "i0": i0, "i0_stderr": i0 * float(fitted["ln_i0"].stderr),
        "n": float(fitted["n"].value), "n_stderr": float(fitted["n"].stderr),
        "eta": float(fitted["eta"].value), "eta_stderr": float(fitted["eta"].stderr),
        "eta2": float(fitted["eta2"].value), "eta2_stderr": float(fitted["eta2"].stderr),
        "worst_residual_pct": float(np.max(np.abs(np.expm1(residual))) * 100), "evaluations": int(result.nfev),
    }


def fit_law(table: tables.Table, width: float, length: float, vds_range: tuple = VDS_RANGE_V,
            max_evaluations: int = MAX_EVALUATIONS, tolerance_pct: float = FIT_TOLERANCE_PCT,
            min_points: int = MIN_POINTS) -> LawFit:
    """The law of one width and length of a table, at VSB = 0.

    The range starts as the weak-inversion rectangle and loses its top gate
    column while its worst grid residual exceeds tolerance_pct.
    """
    name = table.flavour.name
    place = where(name, width, length)
    w = width_index(table, width, length)
    l = length_index(table, width, length)
    if table.vsb.size == 0 or table.vsb[0] != 0:
        raise FitError(f"{place}: the table's first VSB plane is not 0 V")
    gm_id = table.stored["gm_id"][w, l, 0]
    span = fit_range(gm_id, table.vds, place, vds_range, min_points=min_points)
    rows = span.rows
    form = table.stored["id_w"][w, l, 0]
    device_current = np.exp(form) * -np.expm1(-table.vds / UT)[:, None] * table.flavour.widths[w]

    def points(high):
        columns = np.arange(span.low, high + 1)
        vgs, vds = np.meshgrid(table.vgs[columns], table.vds[rows])
        return vgs.ravel(), vds.ravel(), device_current[np.ix_(rows, columns)].ravel()

    high = span.high
    while True:
        if rows.size * (high - span.low + 1) < min_points:
            raise FitError(f"{place}: no gate range of at least {min_points} grid points holds the law within "
                           f"{tolerance_pct:g}% (weak inversion spans {name} {table.vgs[span.low]:g} to "
                           f"{table.vgs[span.high]:g} V)")
        vgs, vds, current = points(high)
        if not np.all(current > 0):
            raise FitError(f"{place}: a table current of the fit range is not positive")
        if linear_residual_pct(vgs, vds, current) <= tolerance_pct:
            break
        high -= 1
    fitted = fit_points(vgs, vds, current, place, max_evaluations)
    if not fitted["worst_residual_pct"] <= tolerance_pct * (1 + 1e-6):
        raise FitError(f"{place}: lmfit ends at a worst residual of {fitted['worst_residual_pct']:.4f}%, past the "
                       f"{tolerance_pct:g}% of the linear solve that chose its range")
    return LawFit(name, table.flavour.widths[w], float(table.lengths[l]), fitted["i0"], fitted["i0_stderr"],
                  fitted["n"], fitted["n_stderr"], fitted["eta"], fitted["eta_stderr"], fitted["eta2"],
                  fitted["eta2_stderr"], (float(table.vgs[span.low]), float(table.vgs[high])),
                  (float(table.vds[rows[0]]), float(table.vds[rows[-1]])), vgs.size,
                  (float(table.vgs[span.low]), float(table.vgs[span.high])),
                  fitted["worst_residual_pct"], fitted["evaluations"])


def fit_lengths(table: tables.Table, lengths=None) -> list:
    """The lengths to fit: those given, each of which the table must hold, or every length of the table."""
    if lengths is None:
        return [float(value) for value in table.lengths]
    for length in lengths:
        for width in table.flavour.widths:
            length_index(table, width, length)
    return [float(value) for value in lengths]


def fit_flavour(table: tables.Table, lengths=None, vds_range: tuple = VDS_RANGE_V) -> list:
    """Every width of the flavour at each length, in width then length order."""
    chosen = fit_lengths(table, lengths)
    return [fit_law(table, width, length, vds_range) for width in table.flavour.widths for length in chosen]
