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
    """Delay and transition against load, one line per input transition."""
    cells = data.cells
    figure, axes = plt.subplots(len(cells), 2, figsize=(11, 3.6 * len(cells)), squeeze=False)
    loads_ff = np.array(data.loads) * 1e15
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(data.slews)))
    for row, cell_data in enumerate(cells):
        reduced = liberty.reduce_cell(cell_data)
        for column, kind in enumerate(("cell", "transition")):
            axis = axes[row][column]
            for number, (pin, group) in enumerate(reduced["timing"].items()):
                for edge, style in (("rise", "-"), ("fall", "--")):
                    table = group.get(f"{kind}_{edge}")
                    if table is None:
                        continue
                    for i, slew in enumerate(data.slews):
                        first = row == 0 and column == 0 and number == 0 and edge == "rise"
                        axis.plot(loads_ff, table[i] * 1e6, style, color=colours[i], lw=1,
                                  label=f"{slew * 1e6:.3g} us" if first else None)
            axis.set_xscale("log")
            axis.set_yscale("log")
            axis.set_xlabel("load (fF)")
            axis.set_ylabel(f"{'delay' if kind == 'cell' else 'transition'} (us)")
            axis.set_title(f"{cell_data.variant.subckt}: {'delay' if kind == 'cell' else 'transition'}")
            axis.grid(True, which="both", alpha=0.3)
    axes[0][0].legend(fontsize=6, ncol=2)
    figure.suptitle(f"{data.spec.name} (solid rise, dashed fall; colour is input transition)")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path
