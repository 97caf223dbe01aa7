# ---------------------------------------------------------------------------
# tables.py  device sweeps, gm/ID and C-V tables, look-up
# ---------------------------------------------------------------------------

import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import config, kit, ngspice, raw
from ..interp import InterpolationError, multilinear


class TableError(Exception):
    pass


# Every refusal of a query.  It derives from TableError, so a handler of
# sweep faults takes refusals too, while a handler of QueryError sees no
# fault of a sweep.
class QueryError(TableError, ValueError):
    pass


BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
TEMP_C    = 25
UT        = BOLTZMANN * (273.15 + TEMP_C) / CHARGE

# ---------------------------------------------------------------------------
# Flavours and grid
# ---------------------------------------------------------------------------

# Biases as the device sees them, all positive in normal operation
BIAS_NAMES = {"n": ("VGS", "VDS", "VSB"), "p": ("VSG", "VSD", "VBS")}
POLARITY_NAMES = {"n": "an nMOS", "p": "a pMOS"}


@dataclass(frozen=True)
class Flavour:
    name: str
    polarity: str        # n or p
    widths: tuple        # um, exactly the widths the cells draw
    lengths: tuple       # um, the starting grid and the points each flavour gained

    @property
    def device(self) -> str:
        return f"sky130_fd_pr__{self.name}"

    @property
    def template(self) -> str:
        return f"sweep_{self.polarity}mos.sp"

    @property
    def bias_names(self) -> tuple:
        return BIAS_NAMES[self.polarity]

    def width(self, value: float) -> float:
        """The table width that a query names; widths are keys, never interpolated."""
        for width in self.widths:
            if abs(value - width) < 1e-6:
                return width
        raise QueryError(f"{self.name}: W {value:g} um is not a table width; the tables hold exactly "
                         f"{', '.join(f'{width:g}' for width in self.widths)} um")

    def biases(self, taken: tuple, positional: tuple, named: dict, defaults: dict | None = None) -> tuple:
        """Values of the biases taken, from a query that names them as the device sees them.

        Only an nMOS query may give its biases by position, in the order
        taken, because a pMOS bias given that way cannot be told from the
        signed nMOS bias that the device would see as its negative.
        """
        defaults = defaults or {}
        own = self.bias_names
        kind = POLARITY_NAMES[self.polarity]
        listed = " and ".join((", ".join(taken[:-1]), taken[-1])) if len(taken) > 1 else taken[0]
        if positional:
            if self.polarity == "p":
                raise QueryError(f"{self.name}: {kind} query names its biases as magnitudes ({listed}), "
                                 "never by position")
            if len(positional) > len(taken):
                raise QueryError(f"{self.name}: the query takes {len(taken)} biases ({listed}), "
                                 f"not {len(positional)}")
            twice = [name for name in taken[:len(positional)] if name in named]
            if twice:
                raise QueryError(f"{self.name}: {twice[0]} is given by position and by name")
            named = dict(zip(taken, positional), **named)

        other = BIAS_NAMES["n" if self.polarity == "p" else "p"]
        magnitudes = "the magnitudes " if self.polarity == "p" else ""
        for name in named:
            if name in other:
                magnitude = own[other.index(name)]
                hint = f" ({magnitude} = -{name})" if self.polarity == "p" else ""
                raise QueryError(f"{self.name}: {kind} query takes {magnitudes}{listed}, not {name}{hint}")
            if name not in taken:
                role = "the answer of this query" if name in own else "no bias of a query"
                raise QueryError(f"{self.name}: {name} is {role}, which takes {listed}")

        values = []
        for name in taken:
            value = named.get(name, defaults.get(name))
            if value is None:
                raise QueryError(f"{self.name}: the query gives no {name}; {kind} query takes {listed}")
            values.append(value)
        return tuple(values)


# Starting L grid; bin edges 0.18 and 0.25 um are grid points.
LENGTHS = (0.15, 0.16, 0.17, 0.18, 0.19, 0.20, 0.22, 0.25, 0.30, 0.35, 0.40, 0.45)

# Lengths gained where linear interpolation in L missed at interval midpoints
# (tools/grid_study.py); the drain current bends most in L at high VDS and VSB.
GAINED = {
    "nfet_01v8":     (0.155, 0.185, 0.195, 0.21, 0.23, 0.24, 0.265, 0.28, 0.325),
    "pfet_01v8":     (0.155, 0.165, 0.175, 0.185, 0.195, 0.205, 0.21, 0.215, 0.23, 0.24, 0.26, 0.27, 0.28,
                      0.29, 0.325, 0.375, 0.425),
    "nfet_01v8_lvt": (0.155, 0.165, 0.21, 0.235, 0.265, 0.28),
    "pfet_01v8_hvt": (0.155, 0.165, 0.175, 0.21, 0.235, 0.26, 0.27, 0.28, 0.29, 0.325, 0.375, 0.425),
}


def _lengths(name: str) -> tuple:
    return tuple(sorted(set(LENGTHS) | set(GAINED[name])))


FLAVOURS = {
    "nfet_01v8":     Flavour("nfet_01v8",     "n", (0.42, 0.65, 1.00), _lengths("nfet_01v8")),
    "pfet_01v8":     Flavour("pfet_01v8",     "p", (0.42, 0.64, 1.00), _lengths("pfet_01v8")),
    "nfet_01v8_lvt": Flavour("nfet_01v8_lvt", "n", (0.42, 0.65, 1.00), _lengths("nfet_01v8_lvt")),
    "pfet_01v8_hvt": Flavour("pfet_01v8_hvt", "p", (0.42, 0.64, 1.00), _lengths("pfet_01v8_hvt")),
}


def flavour(name: str) -> Flavour:
    if name not in FLAVOURS:
        raise QueryError(f"no device flavour {name!r}; the tables hold {', '.join(FLAVOURS)}")
    return FLAVOURS[name]


def _steps(start: float, stop: float, step: float) -> np.ndarray:
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 9)


# Biases of a pMOS are magnitudes (VSG, VSD, VBS) under the nMOS names here.
VGS_SWEEP = (-0.2, 1.8, 0.01)
# One dc sweep of VDS per row: the starting grid, the points near zero, and
# the points gained where cgs, cgd and gds bend before saturation.
VDS_SWEEPS = ((0.0, 1.8, 0.025), (0.0025, 0.01, 0.0025), (0.015, 0.02, 0.005), (0.0375, 0.1125, 0.025))
VSB       = (0.0, 0.025, 0.05, 0.1, 0.2, 0.4, 0.6)
LIMIT_ROWS = 3               # smallest positive VDS values that set each VDS = 0 limit


@dataclass(frozen=True)
class Grid:
    """Bias sweeps of a table session, and the lengths when they differ from the flavour's."""
    vgs_sweep: tuple
    vds_sweeps: tuple
    vsb: tuple
    lengths: tuple = ()

    def __post_init__(self):
        vds = self.vds
        if vds[0] != 0 or vds.size < LIMIT_ROWS + 1:
            raise TableError(f"a grid's VDS axis must start at 0 and hold {LIMIT_ROWS} more points, "
                             "from which the VDS = 0 limits are taken")
        if np.any(np.diff(vds) <= 0) or np.any(np.diff(self.vgs) <= 0) or np.any(np.diff(self.vsb) <= 0):
            raise TableError("a grid axis holds a repeated or falling value")

    @property
    def vgs(self) -> np.ndarray:
        return _steps(*self.vgs_sweep)

    @property
    def vds_parts(self) -> list:
        return [_steps(*sweep) for sweep in self.vds_sweeps]

    @property
    def vds_order(self) -> np.ndarray:
        return np.argsort(np.concatenate(self.vds_parts), kind="stable")

    @property
    def vds(self) -> np.ndarray:
        return np.concatenate(self.vds_parts)[self.vds_order]

    def lengths_of(self, flavour: Flavour) -> tuple:
        return self.lengths or flavour.lengths


GRID = Grid(VGS_SWEEP, VDS_SWEEPS, VSB)
VGS = GRID.vgs
VDS = GRID.vds

QUANTITIES = ("id_w", "gm_id", "gds", "cgg", "cgs", "cgd", "cdd")
UNITS = {"id_w": "A/um", "gm_id": "1/V", "gds": "S/um", "cgg": "F/um", "cgs": "F/um", "cgd": "F/um",
         "cdd": "F/um"}

# Drain and source diffusion drawn beside the gate of every table instance;
# cdd holds the junction capacitance of this geometry.
DIFFUSION_UM = 0.29

# Junction devices (name, W, AD, PD in um and um^2).  The kit's permod = 1
# leaves the gate edge out of the sidewall, so the sidewall perimeter is PD
# less W.  A third device separates a current per drain, which holds gmin
# times the bias and, in nfet_01v8_lvt, the sidewall that dwj adds back.
JUNCTION_DEVICES = (("xj1", 1.00, 0.50, 2.20), ("xj2", 0.42, 4.00, 4.42), ("xj3", 1.00, 2.00, 1.20))
JUNCTION_LENGTH = 0.15


def diffusion(width: float) -> dict:
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    return {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}


def _deck_number(value: float) -> str:
    return f"{value:.9g}"


def bias_sources(flavour: Flavour, tag: str, gate: float, drain: float, body: float) -> list:
    """Sources of one direct point on its own nodes, bulk at ground; pMOS biases are magnitudes."""
    if flavour.polarity == "n":
        return [f"vs{tag} s{tag} 0 {_deck_number(body)}",
                f"vg{tag} g{tag} s{tag} {_deck_number(gate)}",
                f"vd{tag} d{tag} s{tag} {_deck_number(drain)}"]
    return [f"vs{tag} 0 s{tag} {_deck_number(body)}",
            f"vg{tag} s{tag} g{tag} {_deck_number(gate)}",
            f"vd{tag} s{tag} d{tag} {_deck_number(drain)}"]


def instance_line(flavour: Flavour, tag: str, length: float, width: float) -> str:
    """The device of one direct point, drawn with the sweep's diffusion."""
    geometry = " ".join(f"{key}={_deck_number(value)}" for key, value in diffusion(width).items())
    return (f"x{tag} d{tag} g{tag} s{tag} 0 {flavour.device} l={_deck_number(length)} w={_deck_number(width)} nf=1 "
            f"{geometry}")


def device_vector(flavour: Flavour, instance: str) -> str:
    """The name under which ngspice saves a device of a subcircuit instance."""
    return f"@m.{instance}.m{flavour.device}"


def bin_edges(flavour: Flavour, width: float) -> tuple:
    """Model bin edges in L of one width, from the kit's bins."""
    edges = set()
    for lmin, lmax, wmin, wmax in config.length_bins(flavour.device):
        if wmin - 1e-6 <= width <= wmax + 1e-6:
            edges.update((round(lmin, 6), round(lmax, 6)))
    return tuple(sorted(edges))


# ---------------------------------------------------------------------------
# Sweep deck
# ---------------------------------------------------------------------------

SOURCES = {"n": ("vgs", "vds", "vsb"), "p": ("vsg", "vsd", "vbs")}
SAVED = ("id", "gm", "gds", "cgg", "cgs", "cgd", "cdd", "cgso", "cgdo", "cgbo", "capbd")

# Totals formed in the session, so the raw files hold seven vectors an
# instance.  Overlap capacitances move with bias in pfet_01v8 and
# nfet_01v8_lvt, so they are summed point by point.
TOTALS = {
    "id":  "{id}",
    "gm":  "{gm}",
    "gds": "{gds}",
    "cgg": "{cgg} + {cgso} + {cgdo} + {cgbo}",
    "cgs": "{cgso} - {cgs}",
    "cgd": "{cgdo} - {cgd}",
    "cdd": "{cdd} + {cgdo} + {capbd}",
}


def instance_name(length: float, width: float) -> str:
    return f"xl{round(length * 1000):03d}w{round(width * 100):03d}"


def instances(flavour: Flavour, grid: Grid = GRID) -> list:
    """(name, length, width) of every table instance, in deck order."""
    return [(instance_name(length, width), length, width)
            for length in grid.lengths_of(flavour) for width in flavour.widths]


def vector(flavour: Flavour, instance: str, quantity: str) -> str:
    return f"@m.{instance}.m{flavour.device}[{quantity}]"


def written(quantity: str, number: int) -> str:
    """Short name of a total in the session."""
    return f"{quantity}{number}"


def raw_written(quantity: str, number: int) -> str:
    """The same total in the raw file, where ngspice wraps currents in i()."""
    name = written(quantity, number)
    return f"i({name})" if quantity in ("id", "ibd") else name


def raw_name(vsb: float) -> str:
    return f"vsb{round(vsb * 1000):03d}.raw"


def _number(value: float) -> str:
    return f"{value:.6g}"


def sweep_job(flavour: Flavour, grid: Grid = GRID) -> ngspice.Job:
    lines, saves, totals = [], [], []
    for number, (name, length, width) in enumerate(instances(flavour, grid)):
        geometry = " ".join(f"{key}={_number(value)}" for key, value in diffusion(width).items())
        lines.append(f"{name} d g s b {flavour.device} l={_number(length)} w={_number(width)} nf=1 {geometry}")
        saves += [vector(flavour, name, quantity) for quantity in SAVED]
        parts = {quantity: vector(flavour, name, quantity) for quantity in SAVED}
        totals += [f"let {written(quantity, number)} = {form.format(**parts)}" for quantity, form in TOTALS.items()]
    for number, (name, width, area, perimeter) in enumerate(JUNCTION_DEVICES):
        lines.append(f"{name} d g s b {flavour.device} l={_number(JUNCTION_LENGTH)} w={_number(width)} nf=1 "
                     f"ad={_number(area)} as={_number(area)} pd={_number(perimeter)} ps={_number(perimeter)}")
        saves.append(vector(flavour, name, "ibd"))
        totals.append(f"let {written('ibd', number)} = {vector(flavour, name, 'ibd')}")
    names = " ".join(line.split()[1] for line in totals)

    gate, drain, body = SOURCES[flavour.polarity]
    inner = f"{gate} {' '.join(_number(value) for value in grid.vgs_sweep)}"
    runs = []
    for vsb in grid.vsb:
        runs.append(f"alter {body} dc = {_number(vsb)}")
        for number, sweep in enumerate(grid.vds_sweeps):
            runs += [f"dc {inner} {drain} {' '.join(_number(value) for value in sweep)}",
                     *totals,
                     f"write {raw_name(vsb)} {names}",
                     *(["set appendwrite"] if number == 0 else [])]
        runs.append("unset appendwrite")

    values = {"title": f"device sweep {flavour.name} tt {TEMP_C} C", "models": kit.model_lines(),
              "temp": TEMP_C, "instances": "\n".join(lines), "saves": ngspice.save_lines(saves), "runs": "\n".join(runs)}
    deck = ngspice.render_deck(flavour.template, values)
    outputs = [raw_name(vsb) for vsb in grid.vsb]
    return ngspice.Job(f"tables-{flavour.name}", deck, outputs, {"flavour": flavour.name})


# ---------------------------------------------------------------------------
# Derivation from the raw files
# ---------------------------------------------------------------------------

def _plots(path: Path, flavour: Flavour, grid: Grid) -> list:
    plots = raw.read(path)
    parts, vgs = grid.vds_parts, grid.vgs
    if len(plots) != len(parts):
        raise TableError(f"{flavour.name}: {path} holds {len(plots)} plots, not one per VDS sweep "
                         f"({len(parts)})")
    for plot, vds in zip(plots, parts):
        expected = vgs.size * vds.size
        if plot.npoints != expected:
            raise TableError(f"{flavour.name}: {path} has {plot.npoints} points in a sweep of "
                             f"{vgs.size} by {vds.size}")
        scale = plot.scale.reshape(vds.size, vgs.size)
        if np.abs(scale - vgs).max() > 1e-9:
            raise TableError(f"{flavour.name}: {path} sweeps the gate over other values than the grid")
    return plots


def _grid(plots: list, name: str, grid: Grid) -> np.ndarray:
    """One vector as a (VDS, VGS) array over the merged VDS axis."""
    return _grids(plots, [name], grid)[0]


def _grids(plots: list, names: list, grid: Grid) -> np.ndarray:
    """Several vectors as one (vector, VDS, VGS) array over the merged VDS axis."""
    for name in names:
        for plot in plots:
            try:
                plot[name]
            except KeyError as error:
                raise TableError(f"sweep raw file lacks {name}: {error}") from error

    # Rows of each sweep go straight to their places on the merged axis
    merged = np.empty((len(names), grid.vds.size, grid.vgs.size))
    places = np.argsort(grid.vds_order)
    start = 0
    for plot, vds in zip(plots, grid.vds_parts):
        try:
            vectors = raw.stack([plot], names)[0]
        except ValueError as error:
            raise TableError(f"sweep raw file: {error}") from error
        merged[:, places[start:start + vds.size]] = vectors.reshape(len(names), vds.size, grid.vgs.size)
        start += vds.size
    return merged


def limit_at_zero(values: np.ndarray, vds) -> np.ndarray:
    """Value at VDS = 0 of the parabola through the rows of the three smallest positive VDS."""
    points = np.asarray(vds, dtype=float)[1:LIMIT_ROWS + 1]
    if points.size < LIMIT_ROWS or np.asarray(vds, dtype=float)[0] != 0 or np.any(points <= 0):
        raise TableError(f"the limit at VDS = 0 needs VDS to start at 0 with {LIMIT_ROWS} positive points after it")
    weights = [np.prod([other / (other - point) for other in points if other != point]) for point in points]
    return sum(weight * values[row] for weight, row in zip(weights, range(1, LIMIT_ROWS + 1)))


def current_form(current: np.ndarray, vds) -> np.ndarray:
    """log(i / (1 - exp(-VDS/U_T))), which stays finite at VDS = 0, along axis -2 (VDS)."""
    vds = np.asarray(vds, dtype=float)
    shape = [1] * current.ndim
    shape[-2] = vds.size
    factor = -np.expm1(-vds / UT).reshape(shape)
    with np.errstate(divide="ignore", invalid="ignore"):
        form = np.log(current / factor)
    form[..., 0, :] = limit_at_zero(np.moveaxis(form, -2, 0), vds)
    return form


def _positive(values: np.ndarray, what: str, grid: Grid, flavour: Flavour, length: float, width: float,
              vsb: float, rows=slice(None)) -> None:
    bad = ~(values[rows] > 0)
    if np.any(bad):
        vds_index, vgs_index = np.argwhere(bad)[0]
        vds = grid.vds[rows][vds_index]
        raise TableError(f"{flavour.name} L {length:g} W {width:g}: {what} is {values[rows][vds_index, vgs_index]:.3e} "
                         f"at VGS {grid.vgs[vgs_index]:g}, VDS {vds:g}, VSB {vsb:g} V, and must be positive")


@dataclass
class Junction:
    """Drain-bulk diode current per um^2 of drain area, per um of sidewall (PD less W) and per drain."""
    flavour: str
    reverse: np.ndarray                  # V
    area: np.ndarray                     # A/um^2
    perimeter: np.ndarray                # A/um
    drain: np.ndarray                    # A

    def current(self, vdb, area, perimeter, width):
        """Reverse junction current in amperes of a drain at reverse bias vdb."""
        vdb = np.asarray(vdb, dtype=float)
        sidewall = np.asarray(perimeter, dtype=float) - np.asarray(width, dtype=float)
        factor = -np.expm1(-vdb / UT)
        name = [f"{self.flavour} reverse bias"]
        values = []
        try:
            for density in (self.area, self.perimeter):
                form = current_form(density[:, None], self.reverse)[:, 0]
                values.append(np.exp(multilinear(form, [self.reverse], [vdb], name)) * factor)
            drain = multilinear(self.drain, [self.reverse], [vdb], name)
        except InterpolationError as error:
            raise QueryError(str(error)) from error
        return values[0] * np.asarray(area, dtype=float) + values[1] * sidewall + drain


def junction_from(plots: list, flavour: Flavour, grid: Grid = GRID) -> Junction:
    zero = int(np.argmin(np.abs(grid.vgs)))
    currents = []
    for number in range(len(JUNCTION_DEVICES)):
        currents.append(-_grid(plots, raw_written("ibd", number), grid)[:, zero])
    matrix = np.array([[area, perimeter - width, 1.0] for _, width, area, perimeter in JUNCTION_DEVICES])
    area, perimeter, drain = np.linalg.solve(matrix, np.vstack(currents))
    for what, values in (("area density", area), ("sidewall density", perimeter)):
        if np.any(~(values[1:] > 0)):
            index = int(np.argmax(~(values[1:] > 0))) + 1
            raise TableError(f"{flavour.name}: junction {what} is {values[index]:.3e} at {grid.vds[index]:g} V "
                             "reverse bias and must be positive")
    area[0] = perimeter[0] = drain[0] = 0.0
    return Junction(flavour.name, grid.vds, area, perimeter, drain)


@dataclass
class Table:
    """One flavour's quantities per um of width, over (W) x (L, VSB, VDS, VGS)."""
    flavour: Flavour
    lengths: np.ndarray
    vsb: np.ndarray
    vds: np.ndarray
    vgs: np.ndarray
    stored: dict                          # quantity -> array (W, L, VSB, VDS, VGS), in look-up form
    junction: Junction
    edges: dict = field(default_factory=dict)

    def __post_init__(self):
        if not self.edges:
            self.edges = {width: bin_edges(self.flavour, width) for width in self.flavour.widths}

    @property
    def axes(self) -> list:
        return [self.lengths, self.vsb, self.vds, self.vgs]

    def values(self, quantity: str) -> np.ndarray:
        """Stored quantity in its own unit at every grid point."""
        form = self.stored[_known(quantity)]
        if quantity == "id_w":
            return np.exp(form) * -np.expm1(-self.vds / UT)[:, None]
        if quantity == "gds":
            return np.exp(form)
        return form

    def lookup(self, quantity: str, L, W, *biases, **named) -> np.ndarray:
        """A quantity per um of width; arrays broadcast.

        An nMOS takes VGS, VDS and VSB, by name or in that order, and a pMOS
        takes the magnitudes VSG, VSD and VBS by name.
        """
        quantity = _known(quantity)
        gate, drain, body = self.flavour.bias_names
        values = self.flavour.biases((gate, drain, body), biases, named)
        length, width, vgs, vds, vsb = self._numbers(("L", "W", gate, drain, body), (L, W, *values))
        result = np.empty(length.shape)
        names = [f"{self.flavour.name} {axis}" for axis in ("L", body, drain, gate)]
        for value in np.unique(width):
            key = self.flavour.width(float(value))
            index = self.flavour.widths.index(key)
            chosen = width == value
            try:
                form = multilinear(self.stored[quantity][index], self.axes,
                                   [length[chosen], vsb[chosen], vds[chosen], vgs[chosen]], names,
                                   [self.edges[key], (), (), ()])
            except InterpolationError as error:
                raise QueryError(str(error)) from error
            result[chosen] = _back(quantity, form, vds[chosen])
        return result if result.ndim else float(result)

    def _numbers(self, names: tuple, values: tuple) -> list:
        arrays = []
        for name, value in zip(names, values):
            array = np.asarray(value)
            if array.dtype.kind not in "iuf":
                raise QueryError(f"{self.flavour.name}: {name} {value!r} is not a number")
            arrays.append(array.astype(float))
        try:
            return np.broadcast_arrays(*arrays)
        except ValueError as error:
            shapes = ", ".join(f"{name} {array.shape}" for name, array in zip(names, arrays))
            raise QueryError(f"{self.flavour.name}: the query's shapes do not broadcast ({shapes})") from error

    def vgs_for_gm_id(self, gm_id: float, L: float, W: float, *biases, **named) -> float:
        """Gate bias at which gm/ID falls to a wanted value, on the branch above its peak.

        An nMOS takes VDS and VSB and answers VGS; a pMOS takes VSD and VBS
        and answers VSG.  The body bias is 0 unless given.
        """
        gate, drain, body = self.flavour.bias_names
        vds, vsb = self.flavour.biases((drain, body), biases, named, {body: 0.0})
        point = self._numbers(("gm/ID", "L", "W", drain, body), (gm_id, L, W, vds, vsb))
        if point[0].ndim:
            raise QueryError(f"{self.flavour.name}: a gate bias for gm/ID is found at one point, so gm/ID, L, W, "
                             f"{drain} and {body} must be single values")
        gm_id, L, W, vds, vsb = (float(value) for value in point)
        curve = self.lookup("gm_id", L, W, **{gate: self.vgs, drain: vds, body: vsb})
        where = f"{self.flavour.name} L {L:g} W {W:g}"
        peak = int(np.argmax(curve))
        if not gm_id <= curve[peak]:
            raise QueryError(f"{where}: gm/ID {gm_id:g} 1/V lies above the peak {curve[peak]:.4g} 1/V "
                             f"at {drain} {vds:g}, {body} {vsb:g} V")
        below = np.nonzero(curve[peak:] <= gm_id)[0]
        if below.size == 0:
            raise QueryError(f"{where}: gm/ID stays above {gm_id:g} 1/V up to {gate} {self.vgs[-1]:g} V "
                             f"(least {curve[-1]:.4g} 1/V)")
        upper = peak + int(below[0])
        if upper == peak:
            return float(self.vgs[peak])
        lower = upper - 1
        share = (curve[lower] - gm_id) / (curve[lower] - curve[upper])
        return float(self.vgs[lower] + share * (self.vgs[upper] - self.vgs[lower]))


def _known(quantity: str) -> str:
    if quantity not in QUANTITIES:
        raise QueryError(f"no table quantity {quantity!r}; the tables hold {', '.join(QUANTITIES)}")
    return quantity


def _back(quantity: str, form, vds):
    if quantity == "id_w":
        return np.exp(form) * -np.expm1(-np.asarray(vds) / UT)
    if quantity == "gds":
        return np.exp(form)
    return form


def derive(flavour: Flavour, files: dict, grid: Grid = GRID) -> Table:
    """The flavour's table from the raw files of its sweep session, one per VSB value."""
    lengths, vds = grid.lengths_of(flavour), grid.vds
    shape = (len(flavour.widths), len(lengths), len(grid.vsb), vds.size, grid.vgs.size)
    stored = {quantity: np.empty(shape) for quantity in QUANTITIES}
    rows = instances(flavour, grid)
    place = ([flavour.widths.index(width) for _, _, width in rows], [lengths.index(length) for _, length, _ in rows])
    widths = np.array([width for _, _, width in rows])[:, None, None]
    junction = None
    for v, vsb in enumerate(grid.vsb):
        if raw_name(vsb) not in files:
            raise TableError(f"{flavour.name}: the sweep wrote no {raw_name(vsb)}")
        plots = _plots(files[raw_name(vsb)], flavour, grid)
        if v == 0:
            if vsb != 0:
                raise TableError(f"{flavour.name}: the first VSB value must be 0, where the junction table is read")
            junction = junction_from(plots, flavour, grid)

        # Every instance at once, (instance, VDS, VGS)
        read = {quantity: _grids(plots, [raw_written(quantity, number) for number in range(len(rows))], grid)
                for quantity in TOTALS}
        del plots
        failing = np.any(~(read["id"][:, 1:] > 0), axis=(1, 2)) | np.any(~(read["gds"] > 0), axis=(1, 2))
        if np.any(failing):
            number = int(np.argmax(failing))
            where = (grid, flavour, rows[number][1], rows[number][2], vsb)
            _positive(read["id"][number], "drain current", *where, rows=slice(1, None))
            _positive(read["gds"][number], "gds", *where)

        current = read["id"] / widths
        stored["id_w"][(*place, v)] = current_form(current, vds)
        gm_id = np.empty_like(current)
        gm_id[:, 1:] = read["gm"][:, 1:] / read["id"][:, 1:]
        gm_id[:, 0] = limit_at_zero(np.moveaxis(gm_id, 1, 0), vds)
        stored["gm_id"][(*place, v)] = gm_id
        stored["gds"][(*place, v)] = np.log(read["gds"] / widths)
        for quantity in ("cgg", "cgs", "cgd", "cdd"):
            stored[quantity][(*place, v)] = read[quantity] / widths
    for quantity, values in stored.items():
        if not np.all(np.isfinite(values)):
            raise TableError(f"{flavour.name}: {quantity} holds a value that is not finite")
    return Table(flavour, np.array(lengths), np.array(grid.vsb), vds, grid.vgs, stored, junction)


def build(names=None, workers: int = 1, grid: Grid = GRID) -> dict:
    """Runs (or finds in the cache) each flavour's sweep and derives its table afresh."""
    chosen = [flavour(name) for name in (names or FLAVOURS)]
    results = ngspice.run_all([sweep_job(item, grid) for item in chosen], workers, label="tables")
    return {item.name: derive(item, result.files, grid) for item, result in zip(chosen, results)}


# ---------------------------------------------------------------------------
# Written tables and look-up
# ---------------------------------------------------------------------------

def tables_dir() -> Path:
    return ngspice.build_dir() / "tables"


def write(table: Table, key: str, folder: Path) -> list:
    """The table's grid, units and sweep key, and its junction densities.

    The values themselves stay in the cached sweep, from which every reader
    derives them, so build/ holds them once.
    """
    folder.mkdir(parents=True, exist_ok=True)
    item = table.flavour
    description = {
        "flavour": item.name, "device": item.device, "polarity": item.polarity, "corner": kit.MODEL_SECTION,
        "temperature_c": TEMP_C, "sweep_key": key, "widths_um": list(item.widths),
        "lengths_um": [float(value) for value in table.lengths], "vsb_v": [float(value) for value in table.vsb],
        "vds_v": [float(value) for value in table.vds], "vgs_v": [float(value) for value in table.vgs],
        "bin_edges_um": {f"{width:g}": list(edges) for width, edges in table.edges.items()},
        "units": {quantity: UNITS[quantity] for quantity in QUANTITIES},
        "diffusion_um": DIFFUSION_UM,
    }
    described = folder / f"{item.name}.json"
    junction = folder / f"{item.name}_junction.csv"
    rows = ["reverse_v,area_a_per_um2,sidewall_a_per_um,drain_a"]
    rows += [f"{volts:.6g},{area:.9e},{side:.9e},{drain:.9e}" for volts, area, side, drain
             in zip(table.junction.reverse, table.junction.area, table.junction.perimeter, table.junction.drain)]
    for path, text in ((described, json.dumps(description, indent=1) + "\n"), (junction, "\n".join(rows) + "\n")):
        partial = path.with_name(f".{path.name}.partial")
        partial.write_text(text)
        partial.replace(path)
    return [described, junction]


# The last table derived, kept so that repeated look-ups of one flavour are
# quick; a table takes up to 0.6 GB, so only one is held.
_derived = {}


def derived(name: str, workers: int = 1) -> Table:
    """A flavour's table derived afresh from its cached sweep, once per process and sweep."""
    item = flavour(name)
    job = sweep_job(item, GRID)
    key = ngspice.cache_key(job.deck)
    if _derived.get(name, (None,))[0] != key:
        _derived.clear()
        result = ngspice.run_all([job], workers, label="tables")[0]
        _derived[name] = (key, derive(item, result.files, GRID))
    return _derived[name][1]


def lookup(flavour_name: str, quantity: str, L, W, *biases, **named):
    """A quantity per um of width, or a noise density; arrays broadcast.

    A wrong name is refused before the table is derived.  The noise
    quantities are those of noise.lookup, at VSB = 0.
    """
    from . import noise
    if quantity in noise.QUANTITIES or quantity in noise.GATE_REFERRED:
        return noise.lookup(flavour_name, quantity, L, W, *biases, **named)
    item = flavour(flavour_name)
    _known(quantity)
    item.biases(item.bias_names, biases, named)
    return derived(flavour_name).lookup(quantity, L, W, *biases, **named)


def vgs_for_gm_id(flavour_name: str, gm_id: float, L: float, W: float, *biases, **named) -> float:
    """VGS of an nMOS at VDS and VSB, or VSG of a pMOS at VSD and VBS; the body bias is 0 unless given."""
    item = flavour(flavour_name)
    item.biases(item.bias_names[1:], biases, named, {item.bias_names[2]: 0.0})
    return derived(flavour_name).vgs_for_gm_id(gm_id, L, W, *biases, **named)
