# ==============================================================================
# magic_devices.py  batch Magic runs of the kit's device generators
# ==============================================================================
"""Shared by the drawing scripts that place Magic's sky130 device cells."""

import os
import subprocess
from pathlib import Path


def run_magic(folder, lines):
    """Runs the Tcl lines in Magic, batch, with the kit's rc file, in folder."""
    script = Path(folder) / "devices.tcl"
    script.write_text("\n".join(lines + ["quit -noprompt", ""]))
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                   cwd=folder, check=True, capture_output=True)


def layer_boxes(cell, layer):
    """Bounding boxes of a cell's polygons on one layer."""
    return [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]
