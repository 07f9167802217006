#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py  picture of the drawn unit array
# ==============================================================================
"""Usage: python3 scripts/plot_layout.py [GDS] [PNG]

GDS defaults to build/gds/burca_units.gds, PNG to doc/figures/burca_units_layout.png.
"""

import sys
from pathlib import Path

import gdstk
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

sys.path.insert(0, str(Path(__file__).resolve().parent))
import draw_units  # noqa: E402

LAYERS = [            # layer, colour, opacity
    ((65, 44), "#7a5c3a", 0.9),
    ((65, 20), "#3aa655", 0.8),
    ((66, 20), "#d03030", 0.6),
    ((67, 20), "#9a6fd0", 0.5),
    ((68, 20), "#3070e0", 0.35),
    ((69, 20), "#20b0b0", 0.55),
]
GROUP_COLOURS = {
    "dt1": "#1f77b4", "dt2": "#ff7f0e", "dt3": "#2ca02c", "dt4": "#d62728",
    "dt5": "#9467bd", "dt6": "#8c564b", "dt7": "#e377c2",
    "db3": "#17becf", "db2": "#bcbd22", "db1": "#7f7f7f", "db0": "#000000",
    "reference": "#ffd700", "copy": "#00ff7f", "kout": "#ff00ff", "kdump": "#00bfff",
    "dummy": "#dddddd",
}
ZOOM = (16.5, 1.5, 27.5, 12.0)      # first inner column, lower rows, um


def polygons(cell, layer):
    return [p.points for p in cell.polygons if (p.layer, p.datatype) == layer]


def group_map(axis):
    """Channel of every device, coloured by its group."""
    cells = draw_units.place()
    shapes, colours = [], []
    for column in range(draw_units.COLUMNS + 2):
        for row in range(draw_units.ROWS + 2):
            group = cells.get((column - 1, row - 1), ("dummy",))[0]
            x = column * draw_units.PITCH_X
            y = row * draw_units.PITCH_Y + draw_units.DIFF_Y - 0.4
            shapes.append([(x, y), (x + draw_units.DIFF_LENGTH, y),
                           (x + draw_units.DIFF_LENGTH, y + 1.3), (x, y + 1.3)])
            colours.append(GROUP_COLOURS[group])
    axis.add_collection(PolyCollection(shapes, facecolors=colours, edgecolors="none"))


def main():
    source = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/burca_units.gds")
    output = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/figures/burca_units_layout.png")
    cell = gdstk.read_gds(str(source)).top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()

    figure, (whole, zoom) = plt.subplots(1, 2, figsize=(9.0, 4.2),
                                         gridspec_kw={"width_ratios": [1.25, 1]})

    # Whole array by group, with the taps and the port lines above it
    group_map(whole)
    ring_top = max(p[:, 1].max() for p in polygons(cell, LAYERS[0][0]))
    buses = [p for p in polygons(cell, LAYERS[4][0]) if p[:, 1].min() > ring_top]
    for shapes, (layer, colour, alpha) in ((polygons(cell, LAYERS[0][0]), LAYERS[0]),
                                           (buses, LAYERS[4])):
        whole.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                            alpha=max(alpha, 0.8)))
    whole.set_xlim(x0, x1)
    whole.set_ylim(y0, y1)
    whole.set_title(f"burca_units, {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=9)
    handles = [Patch(color=colour, label=group) for group, colour in GROUP_COLOURS.items()]
    whole.legend(handles=handles, fontsize=6, ncol=2, loc="center left", bbox_to_anchor=(1.0, 0.5),
                 frameon=False)

    # Drain ends of a few cells with every drawn layer
    for layer, colour, alpha in LAYERS:
        zoom.add_collection(PolyCollection(polygons(cell, layer), facecolors=colour,
                                           edgecolors="none", alpha=alpha))
    zoom.set_xlim(ZOOM[0], ZOOM[2])
    zoom.set_ylim(ZOOM[1], ZOOM[3])
    zoom.set_title("drain ends: tap, diff, poly, li, met1, met2", fontsize=9)

    for axis in (whole, zoom):
        axis.set_aspect("equal")
        axis.tick_params(labelsize=7)
        axis.set_xlabel("x (um)", fontsize=8)
    whole.set_ylabel("y (um)", fontsize=8)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)
    print(f"wrote {output}, {output.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
