#!/usr/bin/env python3
# ============================================================================
# plot_layout.py : PNG of a drawn cell with a layer legend
# ============================================================================
import argparse
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# ============================================================================
# Layers drawn, bottom first
# ============================================================================
#   name         layer  datatype  colour     alpha
LAYERS = [
    ("NWell",      31, 0, "#b0b0b0", 0.35),
    ("Activ",       1, 0, "#2ca02c", 0.55),
    ("GatPoly",     5, 0, "#d62728", 0.70),
    ("Metal1",      8, 0, "#1f77b4", 0.45),
    ("Metal2",     10, 0, "#ff7f0e", 0.55),
    ("Metal3",     30, 0, "#9467bd", 0.60),
    ("Metal4",     50, 0, "#8c564b", 0.60),
    ("Metal5",     67, 0, "#e377c2", 0.30),
    ("PolyRes",   128, 0, "#d62728", 0.35),
    ("TopMetal1", 126, 0, "#7f7f7f", 0.30),
]


def plot(gds, cell_name, out, width_in=7.0, dpi=110):
    library = gdstk.read_gds(str(gds))
    cells = {cell.name: cell for cell in library.cells}
    if cell_name not in cells:
        raise SystemExit(f"{gds}: no cell {cell_name}")
    cell = cells[cell_name]
    (x0, y0), (x1, y1) = cell.bounding_box()

    height_in = width_in * (y1 - y0) / (x1 - x0) + 0.5
    figure, axes = plt.subplots(figsize=(width_in, height_in), dpi=dpi)
    handles = []
    for name, layer, datatype, colour, alpha in LAYERS:
        polygons = cell.get_polygons(layer=layer, datatype=datatype)
        if not polygons:
            continue
        axes.add_collection(PolyCollection([p.points for p in polygons], facecolors=colour,
                                           edgecolors="none", alpha=alpha))
        handles.append(Patch(facecolor=colour, alpha=alpha, label=name))

    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(cell_name, fontsize=10)
    axes.tick_params(labelsize=7)
    figure.legend(handles=handles, loc="lower center", ncol=len(handles), fontsize=6,
                  frameon=False, handlelength=1.0, columnspacing=0.8)
    figure.subplots_adjust(left=0.07, right=0.98, top=0.95, bottom=0.12)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=dpi)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot a drawn cell to a PNG.")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--gds", default=str(ROOT / "build/layout/lectia_ota.gds"))
    parser.add_argument("--cell", default="lectia_ota")
    arguments = parser.parse_args(argv)
    if not Path(arguments.gds).is_file():
        raise SystemExit(f"{arguments.gds}: no such file; run layout/lectia_ota.py first")
    plot(arguments.gds, arguments.cell, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
