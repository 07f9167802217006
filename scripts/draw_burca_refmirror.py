#!/usr/bin/env python3
# ==============================================================================
# draw_burca_refmirror.py  layout of the reference mirror and its loop
# ==============================================================================
"""Writes build/gds/burca_refmirror.gds. Usage: python3 scripts/draw_burca_refmirror.py [OUTPUT]"""

import os
import subprocess
import sys
import tempfile
from collections import defaultdict
from pathlib import Path

import gdstk

# ------------------------------------------------------------------------------
# Layers (sky130A GDS numbers)
# ------------------------------------------------------------------------------
from sky130_layers import (
    MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4, CAPM,
    MCON, NWELL, DIFF, BOUNDARY, MET1_LABEL, MET1_PIN)

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# name, model, finger width, length, fingers, drain, gate, source. Fingers of
# one device are separate cells where a matched group interleaves them.
NFET, NLVT = "nfet_01v8", "nfet_01v8_lvt"
PFET, PLVT = "pfet_01v8", "pfet_01v8_lvt"

DEVICES = {
    # A1 (burca_amp), drawn flat
    "XMIN":  (NLVT, 4,    1,   2, "a1mid",   "a1in",    "avss"),
    "XMCN":  (NFET, 4,    0.5, 1, "aout",    "vbn",     "a1mid"),
    "XMP":   (PFET, 4,    2,   1, "aout",    "vbp",     "avdd"),
    # hold node and gate line
    "XAON":  (NFET, 2,    1,   1, "aout",    "pdb",     "hold"),
    "XAOP":  (PLVT, 4,    0.5, 1, "aout",    "pd",      "hold"),
    "XHN":   (NFET, 0.42, 0.5, 1, "hold",    "pdb",     "ga"),
    "XHP":   (PFET, 0.42, 0.5, 1, "hold",    "pd",      "ga"),
    "XGOFF": (NFET, 0.42, 0.5, 1, "gc",      "pd",      "y"),
    # follower, copy cascode and its keep-alive
    "XMCI":  (NLVT, 2,    1,   1, "y",       "gc",      "xref"),
    "XMCC":  (NLVT, 2,    1,   1, "pin",     "gc",      "icopy"),
    "XMSB":  (NFET, 0.42, 2,   1, "pin",     "vbn",     "icopy"),
    # start-up and power-down
    "XSUGN": (NFET, 0.42, 0.5, 1, "xref",    "pdb",     "sugate"),
    "XSUGP": (PFET, 0.42, 0.5, 1, "xref",    "pd",      "sugate"),
    "XSUGO": (NFET, 0.42, 0.5, 1, "sugate",  "pd",      "avss"),
    "XSU":   (NFET, 0.42, 1,   1, "xref",    "sugate",  "y"),
    "XPDY":  (NFET, 0.42, 4,   1, "y",       "pd",      "avss"),
    # replica
    "XRTN":  (NFET, 0.42, 0.5, 1, "xref",    "pd",      "replica"),
    "XRTP":  (PFET, 0.42, 0.5, 1, "xref",    "pdb",     "replica"),
    "XRGN":  (NFET, 0.42, 0.5, 1, "hold",    "pre",     "replica"),
    "XRGP":  (PFET, 0.42, 0.5, 1, "hold",    "preb",    "replica"),
    "XRPD":  (NFET, 0.42, 0.5, 1, "replica", "pdb",     "avss"),
    "XRD1":  (NLVT, 5,    1,   2, "replica", "replica", "rmid"),
    "XRD2":  (NLVT, 5,    1,   4, "rmid",    "rmid",    "avss"),
    # wake
    "XPRE":  (PFET, 1,    0.5, 1, "ramp",    "pdb",     "avdd"),
    "XDIS":  (NFET, 0.5,  16,  1, "ramp",    "y",       "avss"),
    "XSGN":  (NFET, 0.42, 0.5, 1, "ramp",    "pdb",     "sgate"),
    "XSGP":  (PFET, 0.42, 0.5, 1, "ramp",    "pd",      "sgate"),
    "XSGO":  (NFET, 0.42, 0.5, 1, "sgate",   "pd",      "avss"),
    "XSH":   (NFET, 1,    0.5, 1, "xref",    "sgate",   "y"),
    "XI1N":  (NFET, 0.42, 1,   1, "a1on",    "ramp",    "avss"),
    "XI1P":  (PFET, 0.42, 1,   1, "a1on",    "ramp",    "avdd"),
    "XI2N":  (NFET, 0.42, 0.5, 1, "a1off",   "a1on",    "avss"),
    "XI2P":  (PFET, 0.42, 0.5, 1, "a1off",   "a1on",    "avdd"),
    "XTXN":  (NFET, 0.42, 0.5, 1, "xref",    "a1on",    "a1in"),
    "XTXP":  (PFET, 0.42, 0.5, 1, "xref",    "a1off",   "a1in"),
    "XTCN":  (NFET, 0.42, 0.5, 1, "icopy",   "a1off",   "a1in"),
    "XTCP":  (PFET, 0.42, 0.5, 1, "icopy",   "a1on",    "a1in"),
    # detector
    "XDET":  (NLVT, 0.42, 2,   1, "det",     "xref",    "dets"),
    "XDEN":  (NFET, 0.42, 0.5, 1, "dets",    "pdb",     "avss"),
    "XDL":   (PFET, 1,    4,   1, "det",     "vbp",     "avdd"),
    "XDPU":  (PFET, 0.42, 0.5, 1, "det",     "pdb",     "avdd"),
    "XXN":   (NFET, 0.42, 0.5, 1, "xhigh",   "det",     "avss"),
    "XXP":   (PFET, 0.42, 0.5, 1, "xhigh",   "det",     "avdd"),
}

# PMOS mirror: each device in two fingers of W=4, ABBA with a shorted dummy at
# both ends, the cascodes in a second ABBA beside it.
for name, drain, gate, source in (("XP1", "p1", "pin", "avdd"), ("XP3", "p3", "pin", "avdd"),
                                  ("XP2", "pin", "vbpc", "p1"), ("XP4", "y", "vbpc", "p3")):
    for finger in "ab":
        DEVICES[name + finger] = (PFET, 4, 2, 1, drain, gate, source)
for k in range(4):
    DEVICES[f"XPDUM{k}"] = (PFET, 4, 2, 1, "avdd", "avdd", "avdd")

MIRROR  = ["XPDUM0", "XP1a", "XP3a", "XP3b", "XP1b", "XPDUM1"]
CASCODE = ["XPDUM2", "XP2a", "XP4a", "XP4b", "XP2b", "XPDUM3"]

# Rows, bottom to top, each left to right. Every row starts with its devices
# gated by pd, next to the pd pin and the links: the hold switches, the follower
# gate switch, A1 with the replica stack at its input, Mci and Mcc; the start-up
# and power-down switches, then the PMOS mirror; the wake and replica switches,
# the ramp and the detector. Three rows fit under the hold capacitor, which sets
# the height in any case.
ROWS = [
    ["XAOP", "XHP", "XGOFF", "XAON", "XHN", "XRD2", "XRD1", "XMIN", "XMCN", "XTXN",
     "XTCN", "XMSB", "XMCI", "XMCC", "XMP", "XTXP", "XTCP"],
    ["XSUGP", "XSUGO", "XPDY", "XSUGN", "XSU", *MIRROR, *CASCODE],
    ["XSGP", "XSGO", "XRTN", "XSGN", "XDIS", "XI1N", "XI2N", "XSH", "XDET", "XDEN",
     "XXN", "XRGN", "XRPD", "XRGP", "XRTP", "XPRE", "XI1P", "XI2P", "XDL", "XDPU", "XXP"],
]

# Capacitors: name, top plate, side
CAPACITORS = {"XCA": ("hold", 60.0), "XCR": ("ramp", 20.0)}

# Pins on the right edge (the array's gate edge); every other port is on the left
RIGHT_PINS = ["xref", "y", "icopy", "ga", "gc"]
LEFT_PINS  = ["vbp", "vbpc", "vbn", "pd", "pdb", "pre", "preb", "ramp", "xhigh", "replica"]

# Bus order in a row, bottom to top, with avdd above all. None is an avss
# shield, drawn where the row has nets on both sides of it. pd sits lowest, so
# that its risers cross no other bus, then the nets that swing at a wake, then
# the loop nodes, with pin and the PMOS biases next to avdd.
SWING = ["sugate", "sgate", "ramp", "a1on", "a1off", "det", "dets", "xhigh", "pre",
         "preb", "pdb"]
QUIET = ["xref", "y", "rmid", "a1mid", "a1in", "aout", "vbn", "icopy", "gc", "ga",
         "replica", "hold", "p3", "p1", "vbpc", "pin", "vbp"]
STACK = ["pd", None] + SWING + [None] + QUIET

# Links in the left margin, left to right. xref, y and pin run straight up
# between the rows instead, so that no bus of theirs reaches the margin.
LINKS = ["pd", "avdd", "pdb", "a1on", "a1off", "avss", "replica", "vbp", "hold"]
LOCAL = ["xref", "y", "pin"]

# ------------------------------------------------------------------------------
# Dimensions, in um
# ------------------------------------------------------------------------------
RAIL        = (-0.6, 0.115)  # avss rail, over the nfet guard rings' bottom metal
WELL_GAP    = 0.6            # between an nfet guard ring and a pfet's n-well
RING_GAP    = 0.5            # between guard rings of different cells
MIM_CLEAR   = 1.6            # other met3 to a bottom plate (capm.11 asks 1.34 to capm)
ROW_GAP     = 0.8            # tallest device to the first bus
BUS_PITCH   = 0.5
BUS_WIDTH   = 0.28
SUPPLY_WIDTH = 0.6
LINE_WIDTH  = 0.14           # met2 riser
LINK_PITCH  = 0.6
MARGIN      = 1.0            # left of the links
ROW_SPACE   = 1.2            # top bus of a row to the next row's rail


def snap(value):
    return round(value / 0.005) * 0.005


# ------------------------------------------------------------------------------
# Device cells from the kit's Magic generators
# ------------------------------------------------------------------------------
def generate(kinds, folder):
    """Runs Magic once and returns {kind: (polygons, width, height, diffusion)}."""
    script = []
    for k, (model, width, length, fingers) in enumerate(kinds):
        script += [f"load part{k}", "box 0 0 0 0",
                   f"magic::gencell sky130::sky130_fd_pr__{model} inst w {width} l {length} "
                   f"nf {fingers} guard 1 topc 1 botc 0 viagb {100 if model.startswith('n') else 0}",
                   f"gds write part{k}.gds"]
    script.append("quit -noprompt")
    (folder / "parts.tcl").write_text("\n".join(script) + "\n")
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "parts.tcl"],
                   cwd=folder, check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)

    parts = {}
    for k, kind in enumerate(kinds):
        library = gdstk.read_gds(str(folder / f"part{k}.gds"))
        cell = library.top_level()[0].copy(f"flat{k}").flatten()
        boundary = [p for p in cell.polygons if (p.layer, p.datatype) == BOUNDARY][0]
        (x0, y0), (x1, y1) = boundary.bounding_box()
        polygons = [p.translate(-x0, -y0) or p for p in cell.polygons
                    if (p.layer, p.datatype) != BOUNDARY]
        diffusion = [p.bounding_box() for p in polygons if (p.layer, p.datatype) == DIFF][0]
        parts[kind] = (polygons, x1 - x0, y1 - y0, diffusion)
    return parts


def terminals(polygons, diffusion, fingers):
    """Strips and gate pads on met1: [(x, y, role)], roles source, drain, gate."""
    (_, low), (_, high) = diffusion
    strips, pads = [], []
    for p in polygons:
        if (p.layer, p.datatype) != MET1:
            continue
        (x0, y0), (x1, y1) = p.bounding_box()
        if y1 < low:
            continue                                   # guard ring metal
        middle = ((x0 + x1) / 2, (y0 + y1) / 2)
        (strips if y0 < high else pads).append(middle)
    strips.sort()
    assert len(strips) == fingers + 1 and len(pads) == fingers, (strips, pads)
    roles = [(x, y, "source" if k % 2 == 0 else "drain") for k, (x, y) in enumerate(strips)]
    return roles + [(x, y, "gate") for x, y in pads]


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer[0], datatype=layer[1]))

    def centred(self, layer, x, y, width, height):
        x, y = snap(x), snap(y)
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via1(self, x, y):
        self.centred(MET1, x, y, 0.32, 0.32)
        self.centred(VIA1, x, y, 0.15, 0.15)
        self.centred(MET2, x, y, 0.32, 0.32)

    def via2(self, x, y):
        self.centred(MET2, x, y, 0.37, 0.32)
        self.centred(VIA2, x, y, 0.2, 0.2)
        self.centred(MET3, x, y, 0.5, 0.5)

    def via3(self, x, y):
        self.centred(MET3, x, y, 0.5, 0.5)
        self.centred(VIA3, x, y, 0.2, 0.2)
        self.centred(MET4, x, y, 0.5, 0.5)

    def riser(self, x, y0, y1):
        self.box(MET2, x - LINE_WIDTH / 2, y0, x + LINE_WIDTH / 2, y1)

    def pin(self, net, x0, y0, x1, y1):
        self.box(MET1_PIN, x0, y0, x1, y1)
        self.cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                  layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))

    def capacitor(self, x, y, side):
        """MIM over met3 with its plate at (x, y); the generator stops at 30 um."""
        self.box(MET3, x, y, x + side + 0.4, y + side + 0.4)
        self.box(CAPM, x + 0.2, y + 0.2, x + side + 0.2, y + side + 0.2)
        self.box(MET4, x + 0.395, y + 0.395, x + side + 0.005, y + side + 0.005)
        count = int(round((side - 0.6) / 0.4)) + 1
        for i in range(count):
            for j in range(count):
                self.centred(VIA3, x + 0.6 + 0.4 * i, y + 0.6 + 0.4 * j, 0.2, 0.2)


def place(parts):
    """Returns the rows as [(name, x, kind)] with x at each cell's left edge."""
    rows = []
    for row in ROWS:
        placed, x, previous = [], 0.0, None
        for name in row:
            model, width, length, fingers, *_ = DEVICES[name]
            kind = (model, width, length, fingers)
            if previous is not None and previous[0] != model[0]:
                x += WELL_GAP + RING_GAP
            elif previous is not None and previous != kind:
                x += RING_GAP
            placed.append((name, x, kind))
            x += parts[kind][1]
            previous = kind
        rows.append(placed)
    return rows


def draw(output):
    kinds = []
    for model, width, length, fingers, *_ in DEVICES.values():
        kind = (model, width, length, fingers)
        if kind not in kinds:
            kinds.append(kind)
    with tempfile.TemporaryDirectory() as folder:
        parts = generate(kinds, Path(folder))

    library = gdstk.Library("burca_refmirror", unit=1e-6, precision=5e-9)
    top = library.new_cell("burca_refmirror")
    drawing = Drawing(top)
    rows = place(parts)

    # Nets of each row, to count the links between the rows
    row_nets = [set() for _ in rows]
    for r, row in enumerate(rows):
        for name, _, kind in row:
            row_nets[r].update(DEVICES[name][4:7])
        row_nets[r] |= {"avss", "avdd"}
    shared = {net for net in set().union(*row_nets)
              if sum(net in nets for nets in row_nets) > 1} - {"avss", "avdd"}
    assert shared <= set(LINKS) | set(LOCAL), shared - set(LINKS)
    links = [net for net in LINKS if net in shared or net in ("avss", "avdd")]
    link_x = {net: MARGIN + LINK_PITCH * k for k, net in enumerate(links)}
    stack_x = MARGIN + LINK_PITCH * len(links) + 0.4
    device_x0 = stack_x + 1.2

    # Devices and their risers
    landings = [defaultdict(list) for _ in rows]        # net -> riser x
    risers = [[] for _ in rows]                         # (x, y, net)
    # Ports that no device uses still get a bus and a pin, in the bottom row
    used = {net for device in DEVICES.values() for net in device[4:7]}
    idle = set(LEFT_PINS + RIGHT_PINS) - used

    base, tops, rails, buses, shields = 0.0, [], [], [], []
    for r, row in enumerate(rows):
        height = 0.0
        for name, x, kind in row:
            polygons, width, cell_height, diffusion = parts[kind]
            model, _, _, fingers, drain, gate, source = DEVICES[name]
            x += device_x0
            height = max(height, cell_height)
            for p in polygons:
                top.add(p.copy().translate(x, base))
            nets = {"drain": drain, "gate": gate, "source": source}
            for tx, ty, role in terminals(polygons, diffusion, fingers):
                risers[r].append((x + tx, base + ty, nets[role]))
            if model.startswith("p"):
                # n-well tie: one contact on the guard ring's top side
                ring_y = base + cell_height
                drawing.centred(MCON, x + 0.17, ring_y, 0.17, 0.17)
                risers[r].append((x + 0.17, ring_y, "avdd"))
        row_end = device_x0 + row[-1][1] + parts[row[-1][2]][1]

        # One n-well over each run of pfets, so that wells of unlike height merge
        runs, previous = [], None
        for name, x, kind in row:
            if kind[0].startswith("p"):
                if previous is None or not previous[0].startswith("p"):
                    runs.append([])
                runs[-1].append((x + device_x0, parts[kind][1], parts[kind][2]))
            previous = kind
        for run in runs:
            x0 = run[0][0]
            x1 = run[-1][0] + run[-1][1]
            drawing.box(NWELL, x0 - 0.265, base - 0.265, x1 + 0.265,
                        base + max(height for _, _, height in run) + 0.265)

        # Buses, one per net, with the shields between groups and avdd on top
        present = {net for _, _, net in risers[r]} | (idle if r == 0 else set())
        assert present <= set(STACK) | {"avss", "avdd"}, present - set(STACK)
        nets = []
        for net in STACK:
            if net is None:
                if nets and nets[-1] is not None:
                    nets.append(None)
            elif net in present:
                nets.append(net)
        while nets and nets[-1] is None:
            nets.pop()
        first = base + height + ROW_GAP
        bus_y = {net: first + BUS_PITCH * k for k, net in enumerate(nets) if net}
        shields.append([first + BUS_PITCH * k for k, net in enumerate(nets) if net is None])
        bus_y["avdd"] = first + BUS_PITCH * len(nets) - BUS_PITCH / 2 + SUPPLY_WIDTH / 2 + 0.2
        buses.append(bus_y)
        rails.append((base + RAIL[0], base + RAIL[1]))
        tops.append(row_end)

        for x, y, net in risers[r]:
            if net == "avss":
                # sources on avss drop to the rail
                drawing.via1(x, y)
                drawing.riser(x, base + RAIL[0] + 0.2, y)
                drawing.via1(x, base + (RAIL[0] + RAIL[1]) / 2)
                continue
            drawing.via1(x, y)
            drawing.via1(x, bus_y[net])
            drawing.riser(x, y, bus_y[net])
            landings[r][net].append(x)
        base = bus_y["avdd"] + SUPPLY_WIDTH / 2 + ROW_SPACE - RAIL[0]

    # Lowest row of each net, where its pin goes
    home = {}
    for r, bus_y in enumerate(buses):
        for net in bus_y:
            home.setdefault(net, r)
    print("rows end at " + ", ".join(f"{end:.1f}" for end in tops) + " um")

    # Capacitor places; the ramp capacitor's stack may set the right edge
    cap_x = stack_x + 0.25 + MIM_CLEAR
    ramp_x = cap_x + CAPACITORS["XCA"][1] + MIM_CLEAR + 0.4
    ramp_net, ramp_side = CAPACITORS["XCR"]
    ramp_row = home[ramp_net]
    occupied = [x for x, _, net in risers[ramp_row] if net != ramp_net]
    ramp_stack = ramp_x + ramp_side + 0.4 + MIM_CLEAR + 0.25
    while any(abs(ramp_stack - other) < 0.6 for other in occupied):
        ramp_stack += 0.1
    right = max(max(tops) + 1.0, ramp_stack + 0.25)

    # Local links, straight up between neighbouring rows where both are clear
    local = defaultdict(list)
    for net in LOCAL:
        rows_of = [r for r, bus_y in enumerate(buses) if net in bus_y]
        assert rows_of == list(range(rows_of[0], rows_of[-1] + 1)), net
        for low, high in zip(rows_of, rows_of[1:]):
            occupied = [x for r in (low, high) for x, _, _ in risers[r]]
            occupied += [x for _, x in local.get(net, [])]
            _, start = min((abs(a - b), a) for a in landings[low][net] for b in landings[high][net])
            for step in range(400):
                x = snap(start + 0.1 * (step // 2 + 1) * (1 if step % 2 else -1))
                if all(abs(x - other) >= 0.6 for other in occupied):
                    break
            else:
                raise RuntimeError(f"no clear place for the {net} link above row {low}")
            local[net].append(((low, high), x))
            landings[low][net].append(x)
            landings[high][net].append(x)

    # Bus metal, from its links or left pin to its last riser or right pin
    spans = [{} for _ in buses]
    for r, bus_y in enumerate(buses):
        for net, y in bus_y.items():
            xs = landings[r][net]
            x0 = min(xs, default=right) - 0.2
            x1 = max(xs, default=0.0) + 0.2
            if net in link_x:
                x0 = min(x0, link_x[net] - 0.2)
            if net in LEFT_PINS or net == "avdd":
                x0 = 0.0
            if net in RIGHT_PINS and r == home[net]:
                x1 = right
            if net == CAPACITORS["XCA"][0]:
                x0 = min(x0, stack_x - 0.2)
            spans[r][net] = (x0, x1)
            width = SUPPLY_WIDTH if net == "avdd" else BUS_WIDTH
            drawing.box(MET1, x0, y - width / 2, x1, y + width / 2)

            # close landing pads that sit nearer than met2 spacing
            xs = sorted(xs)
            for a, b in zip(xs, xs[1:]):
                if b - a < 0.7:
                    drawing.box(MET2, a, y - 0.16, b, y + 0.16)
    for low, high in rails:
        drawing.box(MET1, 0.0, low, right, high)

    # Shields, tied to the avss link, as far as the buses on both sides reach
    for r, levels in enumerate(shields):
        for y in levels:
            below = [spans[r][net][1] for net, level in buses[r].items() if level < y]
            above = [spans[r][net][1] for net, level in buses[r].items()
                     if level > y and net != "avdd"]
            end = min(max(below), max(above))
            drawing.box(MET1, link_x["avss"] - 0.2, y - BUS_WIDTH / 2, end, y + BUS_WIDTH / 2)
            drawing.via1(link_x["avss"], y)

    # Local links
    for net, steps in local.items():
        for (low, high), x in steps:
            for r in (low, high):
                drawing.via1(x, buses[r][net])
            drawing.riser(x, buses[low][net], buses[high][net])

    # Links between the rows, in the left margin
    for net, x in link_x.items():
        if net == "avss":
            ends = [sum(rail) / 2 for rail in rails] + [y for levels in shields for y in levels]
        else:
            ends = [bus_y[net] for bus_y in buses if net in bus_y]
        for y in ends:
            drawing.via1(x, y)
        drawing.riser(x, min(ends), max(ends))

    # Pins
    for net in LEFT_PINS:
        y = buses[home[net]][net]
        drawing.pin(net, 0.0, y - BUS_WIDTH / 2, 0.5, y + BUS_WIDTH / 2)
    for net in RIGHT_PINS:
        y = buses[home[net]][net]
        drawing.pin(net, right - 0.5, y - BUS_WIDTH / 2, right, y + BUS_WIDTH / 2)
    drawing.pin("avss", 0.0, rails[0][0], 0.5, rails[0][1])
    y = buses[-1]["avdd"]
    drawing.pin("avdd", 0.0, y - SUPPLY_WIDTH / 2, 0.5, y + SUPPLY_WIDTH / 2)

    # Capacitors over the rows. Each plate reaches down over its row's rail,
    # where via2 may drop to avss clear of capm, and its top plate runs out on
    # met4 to a via stack on its net's bus.
    def capacitor(x, r, side, net, stack):
        low, high = rails[r]
        y = high + 0.15 - 0.2
        drawing.capacitor(x, y, side)
        drawing.box(MET3, x, low, x + side + 0.4, y + 1.0)
        drops = [other for other, _, name in risers[r] if name == "avss"]
        for k in range(1, 4):
            drop = x + side * k / 4
            while any(abs(drop - other) < 0.6 for other in drops):
                drop += 0.1
            drawing.via1(drop, (low + high) / 2)
            drawing.via2(drop, (low + high) / 2)
        bus = buses[r][net]
        assert y + 1.0 < bus < y + side - 1.0, net
        drawing.box(MET4, min(stack, x + 1.0) - 0.25, bus - 0.5, max(stack, x + side - 1.0) + 0.25, bus + 0.5)
        drawing.via3(stack, bus)
        drawing.via2(stack, bus)
        drawing.via1(stack, bus)

    # Hold capacitor over the rows, its stack in the margin
    net, side = CAPACITORS["XCA"]
    capacitor(cap_x, home[net], side, net, stack_x)

    # Ramp capacitor beside it over the top row, its stack to the right
    y = buses[ramp_row][ramp_net]
    drawing.box(MET1, min(landings[ramp_row][ramp_net]), y - BUS_WIDTH / 2,
                ramp_stack + 0.2, y + BUS_WIDTH / 2)
    capacitor(ramp_x, ramp_row, ramp_side, ramp_net, ramp_stack)

    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"layout {x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    draw(Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/burca_refmirror.gds"))
