#!/usr/bin/env python3
# ==============================================================================
# draw_burca_vbias.py  layout of the bias block
# ==============================================================================
"""Writes build/gds/burca_vbias.gds. Usage: python3 scripts/draw_burca_vbias.py [OUTPUT]

Drawn with the row-and-channel engine of scripts/draw_burca_rgc.py: NMOS below,
PMOS in one n-well above, every net on its own met2 track between them. The five
unit copies (the array's W=0.5 L=16) sit side by side in one orientation, the
four on vbp first and the one on vbpc last, and the load diode XPB sits beside its
copy XPN. y leaves on the right edge toward the array's gate line, vbp, vbpc and
vbn on the bottom edge.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw_burca_rgc import Device, Layout  # noqa: E402


def devices():
    N, P = "n", "p"
    nmos = [Device(f"XNP{k}", N, 0.5, 16, 1, "vbp", "y", "avss") for k in range(4)]
    nmos += [
        Device("XNC",  N, 0.5, 16, 1, "vbpc", "y", "avss"),
        Device("XNB",  N, 0.42, 8, 1, "vbn", "vbn", "avss"),
    ]
    pmos = [
        Device("XPB",  P, 4, 2, 1, "vbp", "vbp", "avdd"),
        Device("XPN",  P, 4, 2, 1, "vbn", "vbp", "avdd"),
        Device("XPC",  P, 0.42, 8, 1, "vbpc", "vbpc", "pc"),
        Device("XPCT", P, 0.42, 8, 1, "pc", "vbpc", "avdd"),
    ]
    return nmos, pmos


PINS = {"y": "right", "vbp": "bottom", "vbpc": "bottom", "vbn": "bottom",
        "avdd": "rail", "avss": "rail"}
TRACKS = ["vbp", "vbpc", "vbn", "y", "pc"]


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/burca_vbias.gds")
    layout = Layout("burca_vbias")
    nmos, pmos = devices()
    layout.row("n", nmos)
    layout.row("p", pmos)
    x0, y0, x1, y1 = layout.build(PINS, track_order=TRACKS)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.library.write_gds(output)
    print(f"burca_vbias {x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2, "
          f"{len(layout.track_y)} tracks")


if __name__ == "__main__":
    main()
