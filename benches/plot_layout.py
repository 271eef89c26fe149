"""The drawn ring's layout, flattened, a few layers only, into doc/plots/ring_layout.png.

Reads build/layout/ring_oscillator.gds (make layout) with klayout.db and draws the shapes with matplotlib.
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch, Rectangle

from benches.sim import ROOT

GDS = ROOT / "build" / "layout" / "ring_oscillator.gds"
PLOT = ROOT / "doc" / "plots" / "ring_layout.png"
TOP = "ring_oscillator"
TITLE = "koulock ring oscillator, drawn (layout/ring_oscillator.tcl)"

# SKY130 GDS layer/datatype, label, colour, opacity; drawn bottom to top
LAYERS = [
    ((64, 20), "nwell", "#b8a000", 0.18),
    ((65, 20), "diff", "#2ca02c", 0.45),
    ((65, 44), "tap", "#17becf", 0.45),
    ((66, 20), "poly", "#d62728", 0.50),
    ((67, 20), "li1", "#9467bd", 0.35),
    ((68, 20), "met1", "#1f77b4", 0.30),
    ((69, 20), "met2", "#e377c2", 0.30),
    ((70, 20), "met3", "#8c564b", 0.25),
    ((71, 20), "met4", "#7f7f7f", 0.25),
    ((89, 44), "capm (MIM)", "#ff7f0e", 0.40),
]


class LayoutError(Exception):
    pass


def top_cell(layout):
    cell = layout.cell(TOP)
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"no cell {TOP} and {len(tops)} top cells in {GDS}")
        cell = tops[0]
    if cell.bbox().empty():
        raise LayoutError(f"top cell {cell.name} of {GDS} is empty")
    return cell


def layer_polygons(layout, cell, layer, datatype):
    """Hole-free polygons of one layer in the flattened cell, in um, overlaps merged."""
    import klayout.db as db

    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    dbu = layout.dbu
    polygons = []
    for polygon in region.each():
        hull = polygon.resolved_holes() if polygon.holes() else polygon
        polygons.append([(p.x * dbu, p.y * dbu) for p in hull.each_point_hull()])
    return polygons


def main():
    if not GDS.is_file():
        raise LayoutError(f"missing {GDS}, run make layout")
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(GDS))
    except RuntimeError as err:
        raise LayoutError(f"cannot read {GDS}: {str(err).splitlines()[0]}") from err
    cell = top_cell(layout)
    box = cell.dbbox()

    figure, axes = plt.subplots(figsize=(8, 6), dpi=120)
    handles = []
    for (layer, datatype), label, colour, alpha in LAYERS:
        polygons = layer_polygons(layout, cell, layer, datatype)
        if not polygons:
            continue
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=alpha))
        handles.append(Patch(facecolor=colour, alpha=min(1.0, alpha + 0.3), label=f"{label} {layer}/{datatype}"))
    if not handles:
        raise LayoutError(f"top cell {cell.name} of {GDS} has none of the plotted layers")

    # The cells placed in the top cell, outlined and named
    for instance in cell.each_inst():
        ibox = instance.dbbox()
        axes.add_patch(Rectangle((ibox.left, ibox.bottom), ibox.width(), ibox.height(), fill=False,
                                 edgecolor="black", linewidth=0.7, linestyle="--"))
        axes.text(ibox.left + 1, ibox.top + 1, instance.cell.name, fontsize=7, va="bottom", ha="left")

    margin = 0.03 * max(box.width(), box.height())
    axes.set_xlim(box.left - margin, box.right + margin)
    axes.set_ylim(box.bottom - margin, box.top + 4 * margin)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(TITLE, fontsize=9)
    axes.legend(handles=handles, fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False)
    axes.text(1.02, 0.0, f"{cell.name} box\n{box.width():.2f} x {box.height():.2f} um\n"
              f"= {box.width() * box.height():.0f} um2", transform=axes.transAxes, fontsize=6, va="bottom")
    axes.grid(alpha=0.2, linewidth=0.5)
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT, bbox_inches="tight", pad_inches=0.1)
    print(f"wrote {PLOT.relative_to(ROOT)}: {cell.name} {box.width():.2f} x {box.height():.2f} um, "
          f"{box.width() * box.height():.1f} um2", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LayoutError as err:
        print(f"plot_layout: {err}", file=sys.stderr)
        sys.exit(1)
