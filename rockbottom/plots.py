# ---------------------------------------------------------------------------
# plots.py  PNG views of characterised tables
# ---------------------------------------------------------------------------

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .devices import tables  # noqa: E402
from .liberty import characterise  # noqa: E402


def library_tables(data: "characterise.LibraryData", path: Path) -> Path:
    """Delay and transition against load, one line per input transition of each table's own index."""
    cells = data.cells
    figure, axes = plt.subplots(len(cells), 2, figsize=(11, 3.6 * len(cells)), squeeze=False, layout="constrained")
    norm = matplotlib.colors.LogNorm(data.slews[0] * 1e6, data.slews[-1] * 1e6)
    for row, cell_data in enumerate(cells):
        reduced = characterise.reduce_cell(cell_data)
        for column, kind in enumerate(("cell", "transition")):
            axis = axes[row][column]
            for pin, group in reduced["timing"].items():
                for edge, style in (("rise", "-"), ("fall", "--")):
                    table = group.get(f"{kind}_{edge}")
                    if table is None:
                        continue
                    slews, loads = group[f"index_{edge}"]
                    for i, slew in enumerate(slews):
                        colour = plt.cm.viridis(norm(slew * 1e6))
                        axis.plot(np.array(loads) * 1e15, table[i] * 1e6, style, color=colour, lw=1,
                                  marker=".", markersize=3)
            axis.set_xscale("log")
            axis.set_yscale("log")
            axis.set_xlabel("load (fF)")
            axis.set_ylabel(f"{'delay' if kind == 'cell' else 'transition'} (us)")
            axis.set_title(f"{cell_data.variant.subckt}: {'delay' if kind == 'cell' else 'transition'}")
            axis.grid(True, which="both", alpha=0.3)
    figure.colorbar(plt.cm.ScalarMappable(cmap="viridis", norm=norm), ax=axes, label="input transition (us)",
                    shrink=0.6)
    figure.suptitle(f"{data.spec.name} (solid rise, dashed fall; dots are index points)")
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path


def offgrid_errors(points: list, limits: dict, title: str, path: Path) -> Path:
    """Error of each off-grid point over the (transition, load) plane, one panel per kind."""
    figure, axes = plt.subplots(1, 2, figsize=(11, 4.4), squeeze=False)
    scale, unit = (1e9, "ns") if max(point.slew for point in points) < 1e-6 else (1e6, "us")
    for axis, kind in zip(axes[0], ("delay", "slew")):
        chosen = [point for point in points if point.kind == kind]
        errors = np.array([point.signed_pct(limits[kind]) for point in chosen])
        bound = max(limits[kind], float(np.max(np.abs(errors)))) if chosen else limits[kind]
        shown = axis.scatter([point.slew * scale for point in chosen], [point.load * 1e15 for point in chosen],
                             c=errors, cmap="coolwarm", vmin=-bound, vmax=bound, s=18, edgecolors="k", linewidths=0.3)
        failing = [point for point in chosen if point.score(limits[kind]) > limits[kind]]
        axis.scatter([point.slew * scale for point in failing], [point.load * 1e15 for point in failing],
                     marker="x", color="k", s=40, label=f"over {limits[kind]:g}% or 2 ps")
        axis.set_xscale("log")
        axis.set_yscale("log")
        axis.set_xlabel(f"input transition ({unit})")
        axis.set_ylabel("load (fF)")
        axis.set_title(f"{kind}: table less direct, % of the larger of direct and 40 ps")
        axis.grid(True, which="both", alpha=0.3)
        if failing:
            axis.legend(fontsize=7)
        figure.colorbar(shown, ax=axis)
    figure.suptitle(title)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path


FLAVOUR_COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown")


def device_errors(counts: dict, edges: tuple, limit: float, title: str, path: Path) -> Path:
    """Points per error bin, one bar per flavour side by side, on equal-width bins labelled by their edges.

    counts maps each flavour to its counts in the bins of edges and one more
    bin above the last edge.
    """
    bins = len(edges)
    for flavour, values in counts.items():
        if len(values) != bins:
            raise ValueError(f"{flavour}: {len(values)} bin counts for {bins} bins")
    figure, axis = plt.subplots(figsize=(10, 4.6), layout="constrained")
    share = 0.84 / max(len(counts), 1)
    for number, (flavour, values) in enumerate(counts.items()):
        shown = np.array(values, dtype=float)
        axis.bar(np.arange(bins) + 0.08 + share * (number + 0.5), np.where(shown > 0, shown, np.nan), share,
                 color=FLAVOUR_COLOURS[number % len(FLAVOUR_COLOURS)], label=flavour)

    # Limit placed on the equal-width scale between the edges around it
    position = float(np.interp(limit, edges, np.arange(len(edges)))) if limit <= edges[-1] else float(bins)
    axis.axvline(position, color="k", linestyle="--", lw=1.2, label=f"limit {limit:g}%")

    axis.set_yscale("log")
    axis.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axis.set_ylim(0.6, None)
    axis.set_xlim(0, bins)
    axis.set_xticks(np.arange(bins + 1), [f"{edge:g}" for edge in edges] + [""])
    axis.set_xlabel(f"error (%), the last bar holds errors over {edges[-1]:g}%")
    axis.set_ylabel("points")
    axis.grid(True, axis="y", which="both", alpha=0.3)
    axis.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1))
    axis.set_title(title, fontsize=10)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path


def device_curves(table, path: Path, vds: float = 0.4, vsb: float = 0.0) -> Path:
    """gm/ID and drain current per um against gate bias, one column per width and one line per length."""
    flavour = table.flavour
    gate, drain, body = flavour.bias_names
    for name, value, axis in ((drain, vds, table.vds), (body, vsb, table.vsb)):
        if np.min(np.abs(np.asarray(axis) - value)) > 1e-9:
            raise tables.QueryError(f"{flavour.name}: {name} {value:g} V is not a grid point of the table")
    widths = flavour.widths
    pmos = flavour.polarity == "p"

    figure, axes = plt.subplots(2, len(widths), figsize=(4.2 * len(widths), 7.4), squeeze=False,
                                layout="constrained", sharex=True)
    norm = matplotlib.colors.Normalize(float(table.lengths[0]), float(table.lengths[-1]))
    for column, width in enumerate(widths):
        # One look-up per width, a row per length
        biases = {gate: table.vgs, drain: vds, body: vsb}
        lengths = np.asarray(table.lengths)[:, None]
        gm_id = table.lookup("gm_id", lengths, width, **biases)
        current = table.lookup("id_w", lengths, width, **biases)
        for row, length in enumerate(table.lengths):
            colour = plt.cm.viridis(norm(length))
            axes[0][column].plot(table.vgs, gm_id[row], color=colour, lw=1)
            axes[1][column].plot(table.vgs, np.abs(current[row]), color=colour, lw=1)
        axes[0][column].set_title(f"W {width:g} um")
        axes[0][column].set_ylabel("gm/ID (1/V)")
        axes[1][column].set_yscale("log")
        axes[1][column].set_ylabel(f"{'|ID|' if pmos else 'ID'}/W (A/um)")
        axes[1][column].set_xlabel(f"{gate} (V)")
        for row in (0, 1):
            axes[row][column].grid(True, which="both", alpha=0.3)
    figure.colorbar(plt.cm.ScalarMappable(cmap="viridis", norm=norm), ax=axes, label="L (um)", shrink=0.6)
    figure.suptitle(f"{flavour.name} at {drain} {vds:g} V, {body} {vsb:g} V")
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path


def noise_curves(noise_table, table, path: Path, vds: float = 0.4) -> Path:
    """Gate-referred thermal and flicker density against gm/ID, one column per width and one line per length."""
    from .devices import noise

    flavour = noise_table.flavour
    gate, drain, body = flavour.bias_names
    low, high = max(noise.NOMINAL_VGS[0], table.vgs[0]), min(noise.NOMINAL_VGS[1], table.vgs[-1])
    vgs = noise_table.vgs[(noise_table.vgs >= low) & (noise_table.vgs <= high)]
    widths = flavour.widths

    figure, axes = plt.subplots(2, len(widths), figsize=(4.2 * len(widths), 7.4), squeeze=False,
                                layout="constrained", sharex=True)
    norm = matplotlib.colors.Normalize(float(noise_table.lengths[0]), float(noise_table.lengths[-1]))
    for column, width in enumerate(widths):
        # One look-up per width, a row per length
        lengths = np.asarray(noise_table.lengths)[:, None]
        gm_id = table.lookup("gm_id", lengths, width, **{gate: vgs, drain: vds, body: 0.0})
        densities = [noise.gate_referred(noise_table, table, quantity, lengths, width, **{gate: vgs, drain: vds})
                     for quantity in ("svg_thermal", "svg_flicker")]
        for line, length in enumerate(noise_table.lengths):
            colour = plt.cm.viridis(norm(length))
            for row, density in enumerate(densities):
                axes[row][column].plot(gm_id[line], density[line], color=colour, lw=1)
        axes[0][column].set_title(f"W {width:g} um")
        axes[0][column].set_ylabel("thermal (V^2/Hz, 10 MHz)")
        axes[1][column].set_ylabel("flicker (V^2/Hz, 1 Hz)")
        axes[1][column].set_xlabel("gm/ID (1/V)")
        for row in (0, 1):
            axes[row][column].set_yscale("log")
            axes[row][column].grid(True, which="both", alpha=0.3)
    figure.colorbar(plt.cm.ScalarMappable(cmap="viridis", norm=norm), ax=axes, label="L (um)", shrink=0.6)
    figure.suptitle(f"{flavour.name} gate-referred noise at {drain} {vds:g} V, {body} 0 V, "
                    f"{gate} {vgs[0]:g} to {vgs[-1]:g} V")
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path


def fit_laws(laws: list, folder: Path, vdd: float) -> list:
    """n, I_L at vdd and eta against length, one figure per flavour and one line per width."""
    written = []
    for name in tables.FLAVOURS:
        chosen = [item for item in laws if item.flavour == name]
        if not chosen:
            continue
        figure, axes = plt.subplots(1, 3, figsize=(13, 3.8), layout="constrained")
        for width in sorted({item.width for item in chosen}):
            line = sorted((item for item in chosen if item.width == width), key=lambda item: item.length)
            lengths = [item.length for item in line]
            axes[0].errorbar(lengths, [item.n for item in line], yerr=[item.n_stderr for item in line],
                             marker=".", lw=1, capsize=2, label=f"W {width:g} um")
            # I_L only where VGS = 0 lies inside the fitted range
            held = [item for item in line if item.inside(0.0, vdd)]
            axes[1].plot([item.length for item in held], [item.leakage(vdd) for item in held], marker=".", lw=1,
                         label=f"W {width:g} um")
            axes[2].errorbar(lengths, [item.eta for item in line], yerr=[item.eta_stderr for item in line],
                             marker=".", lw=1, capsize=2, label=f"W {width:g} um")
        gate, drain, _ = tables.FLAVOURS[name].bias_names
        for axis, label in zip(axes, ("n", f"I_L at {gate} 0, {drain} {vdd:g} V (A)", "eta")):
            axis.set_xlabel("L (um)")
            axis.set_ylabel(label)
            axis.grid(True, which="both", alpha=0.3)
        axes[1].set_yscale("log")
        axes[0].legend(fontsize=8)
        figure.suptitle(f"{name}: weak-inversion law fitted at VSB 0 V (bars: standard errors)")
        path = folder / f"law_{name}.png"
        path.parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(path, dpi=110)
        plt.close(figure)
        written.append(path)
    return written


def delay_constants(k_fits: list, path: Path) -> Path:
    """K against length per edge, and each fitted delay against its transient over VDD."""
    figure, axes = plt.subplots(1, 2, figsize=(11, 4), layout="constrained")
    for edge, marker in (("fall", "v"), ("rise", "^")):
        line = sorted((item for item in k_fits if item.edge == edge), key=lambda item: item.length)
        axes[0].errorbar([item.length for item in line], [item.k for item in line],
                         yerr=[item.k_stderr for item in line], marker=marker, lw=1, capsize=2, label=edge)
        for item in line:
            vdd = [point[0] for point in item.compared]
            errors = [(fitted / measured - 1) * 100 for _, measured, fitted in item.compared]
            axes[1].plot(vdd, errors, marker=marker, lw=0.8, markersize=3, label=f"{edge} Ln {item.length:g}")
    axes[0].set_xlabel("Ln (um)")
    axes[0].set_ylabel("K")
    axes[0].legend()
    axes[1].set_xlabel("VDD (V)")
    axes[1].set_ylabel("fitted delay over transient - 1 (%)")
    axes[1].legend(fontsize=6, ncol=2)
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.suptitle("delay constant K of the inv_1 chain with fan-out one")
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path
