#!/usr/bin/env python3
# ==============================================================================
# plot_logic_layout.py  picture of the routed burca_logic
# ==============================================================================
"""Usage: $PYTHON_EXE scripts/plot_logic_layout.py [GDS] [PNG]

GDS defaults to the flow's build/flow/.../6_final.gds, PNG to
doc/figures/burca_logic_layout.png. Needs KLayout's Python module.
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

GDS    = "build/flow/results/sky130hd/burca_logic/base/6_final.gds"
PNG    = "doc/figures/burca_logic_layout.png"
PIXELS = 640

# Wells, implants and the fill cells' shapes hide the routing, so only the
# layers below are shown (GDS layer/datatype).
SHOWN = {
    "66/20": "poly",
    "67/20": "li1",
    "68/20": "met1",
    "69/20": "met2",
    "70/20": "met3",
    "71/20": "met4",
    "72/20": "met5",
    "235/4": "die boundary",
}


def main():
    source = Path(sys.argv[1] if len(sys.argv) > 1 else GDS)
    output = Path(sys.argv[2] if len(sys.argv) > 2 else PNG)
    if not source.is_file():
        sys.exit(f"plot_logic_layout.py: {source} is missing, run scripts/flow.sh first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(source), True)
    properties = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/sky130hd/sky130hd.lyp"
    view.load_layer_props(str(properties))

    # Layers off
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = f"{node.source_layer}/{node.source_datatype}" in SHOWN
        layers.next()

    view.max_hier()
    view.zoom_fit()
    output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(output), PIXELS, PIXELS)
    print(f"wrote {output}, {output.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
