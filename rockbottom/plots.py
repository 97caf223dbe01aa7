# ---------------------------------------------------------------------------
# plots.py  PNG views of characterised tables
# ---------------------------------------------------------------------------

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import liberty  # noqa: E402


def library_tables(data: "liberty.LibraryData", path: Path) -> Path:
    """Delay and transition against load, one line per input transition of each table's own index."""
    cells = data.cells
    figure, axes = plt.subplots(len(cells), 2, figsize=(11, 3.6 * len(cells)), squeeze=False, layout="constrained")
    norm = matplotlib.colors.LogNorm(data.slews[0] * 1e6, data.slews[-1] * 1e6)
    for row, cell_data in enumerate(cells):
        reduced = liberty.reduce_cell(cell_data)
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
