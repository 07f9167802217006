#!/usr/bin/env python3
# ==============================================================================
# plot_blocks.py  picture of the drawn analog blocks
# ==============================================================================
"""Usage: python3 scripts/plot_blocks.py [PNG]

Reads build/gds/<block>.gds of every block below. PNG defaults to
doc/figures/burca_blocks_layout.png.
"""

import sys
from pathlib import Path

import gdstk
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

ROOT   = Path(__file__).resolve().parents[1]
BLOCKS = ("burca_steer", "burca_rgc", "burca_vbias", "burca_refmirror", "burca_pdctl")
PNG    = ROOT / "doc" / "figures" / "burca_blocks_layout.png"

LAYERS = [                  # label, GDS layers, colour, opacity
    ("diff/tap",   ((65, 20), (65, 44)), "#3aa655", 0.8),
    ("poly",       ((66, 20),),          "#d03030", 0.6),
    ("li",         ((67, 20),),          "#9a6fd0", 0.5),
    ("met1",       ((68, 20),),          "#3070e0", 0.35),
    ("met2",       ((69, 20),),          "#20b0b0", 0.45),
    ("met3/capm",  ((70, 20), (89, 44)), "#e08a20", 0.35),
]

# Page geometry, inches
SCALE  = 0.042              # per um, the same for every panel
LEFT   = 0.45
RIGHT  = 0.15
TOP    = 0.55               # room for the legend
GAP    = 0.55               # title above a panel, tick labels below it
BOTTOM = 0.45
DPI    = 90


def flat_cell(block):
    path = ROOT / "build" / "gds" / f"{block}.gds"
    if not path.is_file():
        sys.exit(f"plot_blocks.py: {path.relative_to(ROOT)} is missing, "
                 f"run make {path.relative_to(ROOT)} first")
    library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.cells}
    if block not in cells:
        sys.exit(f"plot_blocks.py: {path.relative_to(ROOT)} holds no cell {block}")
    return cells[block].flatten()


def main():
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else PNG
    cells = [flat_cell(block) for block in BLOCKS]
    boxes = [cell.bounding_box() for cell in cells]
    widest = max(x1 - x0 for (x0, _), (x1, _) in boxes)

    # Page size
    heights = [(y1 - y0) * SCALE for (_, y0), (_, y1) in boxes]
    page_width = LEFT + widest * SCALE + RIGHT
    page_height = TOP + sum(heights) + GAP * (len(cells) - 1) + BOTTOM
    figure = plt.figure(figsize=(page_width, page_height))

    # One panel a block, top down
    top = page_height - TOP
    for cell, ((x0, y0), (x1, y1)), height in zip(cells, boxes, heights):
        width = (x1 - x0) * SCALE
        axis = figure.add_axes([LEFT / page_width, (top - height) / page_height,
                                width / page_width, height / page_height])
        for _, layers, colour, alpha in LAYERS:
            shapes = [polygon.points for layer, datatype in layers
                      for polygon in cell.get_polygons(layer=layer, datatype=datatype)]
            axis.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                               alpha=alpha))
        axis.set_xlim(x0, x1)
        axis.set_ylim(y0, y1)
        axis.set_aspect("equal")
        axis.set_title(f"{cell.name}, {x1 - x0:.2f} x {y1 - y0:.2f} um", fontsize=8, loc="left")
        axis.tick_params(labelsize=6)
        top -= height + GAP
    axis.set_xlabel("x (um)", fontsize=7)

    handles = [Patch(color=colour, alpha=alpha, label=label) for label, _, colour, alpha in LAYERS]
    figure.legend(handles=handles, fontsize=7, ncol=len(LAYERS), loc="upper left",
                  bbox_to_anchor=(LEFT / page_width, 1.0), frameon=False)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=DPI)
    print(f"wrote {output}, {output.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
