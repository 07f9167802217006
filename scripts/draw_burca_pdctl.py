#!/usr/bin/env python3
# ==============================================================================
# draw_burca_pdctl.py  power-down input and wake sequencer layout
# ==============================================================================
"""Writes build/gds/burca_pdctl.gds. Usage: python3 scripts/draw_burca_pdctl.py [OUTPUT]"""

import sys
import tempfile
from pathlib import Path

import gdstk

# ------------------------------------------------------------------------------
# Layers (sky130A GDS numbers)
# ------------------------------------------------------------------------------
from sky130_layers import (
    NWELL, DIFF, TAP, LICON, LI, MCON, MET1, VIA1,
    MET2, VIA2, MET3, VIA3, MET4, CAPM, NSDM, PSDM)
from magic_devices import layer_boxes, run_magic
MET1_LABEL, MET1_PIN = (68, 5), (68, 16)
MET2_LABEL, MET2_PIN = (69, 5), (69, 16)

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# name, W, L, fingers, left strip, gate, right strip. With several fingers the
# left net takes the even strips.
N_ROW = [
    ("XIN",   0.42, 0.5, 1, "pdn",     "pd",      "avss"),
    ("XSN1",  1,    0.5, 1, "avss",    "pd",      "pdbl"),
    ("XSN2",  1,    0.5, 1, "pdl",     "pdn",     "avss"),
    ("XPLN",  0.42, 0.5, 1, "avss",    "pdl",     "pdlb"),
    ("XAN1",  0.42, 0.5, 1, "setn",    "pdl",     "avss"),
    ("XAN2",  0.42, 0.5, 1, "setn",    "xkick",   "aon"),
    ("XAN3",  0.42, 0.5, 1, "aon",     "settled", "avss"),
    ("XKS",   0.42, 0.5, 1, "xkick",   "sttb",    "avss"),
    ("XSTN",  0.42, 0.5, 1, "sttb",    "settled", "avss"),
    ("XLN",   1,    0.5, 1, "settled", "ramp",    "avss"),
    ("XFN1",  0.42, 8,   1, "fullb",   "ramp",    "fn"),
    ("XFN2",  0.42, 8,   1, "fn",      "ramp",    "avss"),
    ("XF2N",  0.42, 0.5, 1, "full",    "fullb",   "avss"),
    ("XMAN",  0.42, 0.5, 1, "primb",   "prim",    "avss"),
    ("XMBN",  1,    0.5, 1, "avss",    "primb",   "prim"),
    ("XMS1",  1,    0.5, 1, "primb",   "pdb",     "ms1"),
    ("XMS2",  1,    0.5, 1, "ms1",     "settled", "ms2"),
    ("XMS3",  4,    0.5, 4, "avss",    "y",       "ms2"),
    ("XPRN1", 0.42, 0.5, 1, "prn",     "pda",     "prs"),
    ("XPRN2", 0.42, 0.5, 1, "prs",     "primb",   "avss"),
    ("XPAN",  0.42, 0.5, 1, "pre",     "prn",     "avss"),
    ("XPBN",  0.42, 0.5, 1, "preb",    "pre",     "avss"),
    ("XB2N",  3.36, 0.5, 1, "pda",     "pdb",     "avss"),
    ("XHW2",  0.5,  16,  1, "avss",    "settled", "hw"),
    ("XHW1",  0.5,  16,  1, "hw",      "pdlb",    "entry"),
    ("XHF1",  0.42, 0.5, 1, "entry",   "pdlb",    "hf"),
    ("XHF2",  0.42, 0.5, 1, "hf",      "full",    "avss"),
    ("XBN",   0.42, 0.5, 1, "avss",    "entry",   "pdb"),
]

# The pd inverter's pfet sits alone in the dvdd well at the left end
DVDD_ROW = [("XIP", 0.42, 0.5, 1, "pdn", "pd", "dvdd")]

# name, W, L, fingers, left, gate, right, NMOS it sits over
P_ROW = [
    ("XSP1",  0.42, 2,   1, "pdbl",    "pdl",     "avdd",  "XSN1"),
    ("XSP2",  0.42, 2,   1, "avdd",    "pdbl",    "pdl",   None),
    ("XPLP",  0.42, 0.5, 1, "pdlb",    "pdl",     "avdd",  None),
    ("XAP1",  0.84, 0.5, 1, "avdd",    "pdl",     "aoi",   None),
    ("XAP2",  0.84, 0.5, 1, "aoi",     "xkick",   "setn",  None),
    ("XAP3",  0.84, 0.5, 1, "setn",    "settled", "aoi",   None),
    ("XSTP",  0.42, 0.5, 1, "sttb",    "settled", "avdd",  None),
    ("XLP",   0.42, 4,   1, "avdd",    "ramp",    "settled", None),
    ("XFP",   1,    0.5, 1, "fullb",   "ramp",    "avdd",  "XFN1"),
    ("XF2P",  0.42, 4,   1, "avdd",    "fullb",   "full",  None),
    ("XMAP",  0.42, 16,  1, "primb",   "prim",    "avdd",  None),
    ("XMBP",  0.42, 4,   1, "avdd",    "primb",   "prim",  None),
    ("XPRP1", 0.42, 0.5, 1, "prn",     "pda",     "avdd",  None),
    ("XPRP2", 0.42, 0.5, 1, "avdd",    "primb",   "prn",   None),
    ("XPAP",  0.42, 0.5, 1, "pre",     "prn",     "avdd",  None),
    ("XPBP",  0.42, 0.5, 1, "avdd",    "pre",     "preb",  None),
    ("XB2P",  6.72, 0.5, 1, "pda",     "pdb",     "avdd",  None),
    ("XHK",   0.42, 4,   1, "avdd",    "pdb",     "entry", "XHW1"),
    ("XHS",   0.84, 0.5, 1, "entry",   "setn",    "avdd",  None),
    ("XBP",   0.84, 0.5, 1, "avdd",    "entry",   "pdb",   None),
]

# Series nodes joined by a met1 bar between neighbouring strips, with no track
BARS = {"fn", "aon", "ms1", "prs", "hw", "hf"}

# MIM capacitors, 4 x 4 um: name, top plate, bottom plate
CAPS_A = [("XCH", "entry", "avss"), ("XCF", "full", "avss"), ("XCM1", "prim", "avss")]
CAPS_B = [("XCX", "xhigh", "xkick"), ("XCM2", "avdd", "primb")]

# Channel tracks, bottom to top
# entry runs on the top track beside prim, which holds still once the DAC is
# up, so the held charge sees the fewest switching neighbours.
TRACKS = ["pd", "pdn", "pdbl", "pdl", "pdlb", "setn", "xkick", "sttb", "aoi", "ramp",
          "fullb", "full", "settled", "ms2", "y", "pda", "prn", "pre", "preb", "pdb",
          "primb", "xhigh", "prim", "entry"]

PINS_RIGHT = ["pda", "pdb", "pre", "preb", "ramp", "xhigh", "y"]
PROBES     = ["entry", "prim", "full", "settled"]

# ------------------------------------------------------------------------------
# Grid, in um
# ------------------------------------------------------------------------------
DEVICE_GAP   = 0.6      # diffusion to diffusion along a row
TRACK_PITCH  = 0.6
TRACK_WIDTH  = 0.32     # as wide as a via pad, so neighbouring pads leave no notch
WIRE_WIDTH   = 0.26     # met2 stubs
STUB_REACH   = 0.40     # stub centres closer than this must not overlap in y
RAIL_WIDTH   = 0.8
TAP_WIDTH    = 0.5
ROW_CLEAR    = 0.9      # diffusion edge to the first track or rail centre
WELL_GAP     = 1.4      # dvdd well to avdd well, 1.27 um rule
CAP_SIDE     = 4.0
PLATE_MARGIN = 0.5      # bottom plate beyond capm
PLATE_GAP    = 1.5      # between bottom plates, capm.11 asks 1.34 to capm
LANE_PITCH   = 0.7
LANE_CLEAR   = 1.5      # lane landing to a bottom plate


def snap(value):
    return round(value / 0.005) * 0.005


def kind_of(device, pfet):
    _, w, l, nf, *_ = device
    return ("p" if pfet else "n", round(w / nf, 3), l, nf)


def generate_devices(folder, kinds):
    """Runs Magic once and returns {kind: (cell, geometry)}."""
    lines = []
    for index, (polarity, w, l, nf) in enumerate(kinds):
        model = "pfet_01v8" if polarity == "p" else "nfet_01v8"
        top, bottom = (0, 1) if polarity == "p" else (1, 0)
        lines += [f"load holder_{index} -silent", "box 0 0 0 0",
                  f"magic::gencell sky130::sky130_fd_pr__{model} device w {w} l {l} nf {nf} "
                  f"guard 0 topc {top} botc {bottom}",
                  "load [instance list celldef device]",
                  f"gds write {folder}/device_{index}.gds"]
    run_magic(folder, lines)

    devices = {}
    for index, kind in enumerate(kinds):
        polarity, w, l, nf = kind
        cell = gdstk.read_gds(f"{folder}/device_{index}.gds").top_level()[0]
        cell.name = f"burca_pdctl_{polarity}{int(w * 1000)}_{int(l * 100)}_{nf}"
        boxes = lambda layer: layer_boxes(cell, layer)
        diff = boxes(DIFF)[0]
        (_, d0), (_, d1) = diff
        metal = boxes(MET1)
        strips = sorted((b for b in metal if b[0][1] >= d0 - 1e-6 and b[1][1] <= d1 + 1e-6),
                        key=lambda b: b[0][0])
        gates = [b for b in metal if b not in strips]
        implant = boxes(PSDM if polarity == "p" else NSDM)[0]
        devices[kind] = (cell, {"diff": diff, "strips": strips, "gates": gates,
                                "implant": implant})
    return devices


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
class Block:
    def __init__(self, devices):
        self.library = gdstk.Library("burca_pdctl", unit=1e-6, precision=5e-9)
        self.cell = self.library.new_cell("burca_pdctl")
        self.devices = devices
        for device, _ in devices.values():
            self.library.add(device)
        self.landings = {}              # net -> [x] on its track

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y):
        self.square(VIA1, x, y, 0.15)
        self.square(MET1, x, y, 0.32)
        self.box(MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def stack(self, x, y, top):
        """via2 (and via3 when top is 4) with pads, from met2 up to met3 or met4."""
        self.square(MET2, x, y, 0.4)
        self.square(VIA2, x, y, 0.2)
        self.square(MET3, x, y, 0.6)
        if top == 4:
            self.square(VIA3, x, y, 0.2)
            self.square(MET4, x, y, 0.6)

    def wire(self, x, y0, y1, width=WIRE_WIDTH):
        low, high = min(y0, y1), max(y0, y1)
        self.box(MET2, x - width / 2, low - 0.16, x + width / 2, high + 0.16)

    def label(self, net, x0, y0, x1, y1, metal=1, pin=True):
        pin_layer, text = (MET1_PIN, MET1_LABEL) if metal == 1 else (MET2_PIN, MET2_LABEL)
        if pin:
            self.box(pin_layer, x0, y0, x1, y1)
        self.cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                  layer=text[0], texttype=text[1]))

    def tap_strip(self, x0, x1, y, kind):
        """A contacted tap strip under a met1 rail centred at y."""
        t0, t1 = y - TAP_WIDTH / 2, y + TAP_WIDTH / 2
        self.box(TAP, x0, t0, x1, t1)
        self.box(PSDM if kind == "p" else NSDM, x0 - 0.125, t0 - 0.125, x1 + 0.125, t1 + 0.125)
        self.box(LI, x0, t0, x1, t1)
        self.box(MET1, x0, y - RAIL_WIDTH / 2, x1, y + RAIL_WIDTH / 2)
        count = int((x1 - x0 - 0.4) / 0.5)
        for k in range(count + 1):
            cx = x0 + 0.2 + k * (x1 - x0 - 0.4) / count
            self.square(LICON, cx, y, 0.17)
            self.square(MCON, cx, y, 0.17)

    def stubs(self, kind, x, anchor, pfet, nets):
        """Where a device placed at (x, anchor) lands its terminals.

        NMOS hang from their diffusion top at anchor, PMOS stand on their
        diffusion bottom. Returns [(net, via x, via y, goes toward the channel)]
        and the offset of the device cell.
        """
        _, geometry = self.devices[kind]
        (_, d0), (_, d1) = geometry["diff"]
        dy = anchor - (d0 if pfet else d1)
        left, gate, right, rail = nets
        strips = geometry["strips"]
        points = []
        for index, ((sx0, sy0), (sx1, sy1)) in enumerate(strips):
            net = left if index % 2 == 0 else right
            if net in BARS:
                continue
            outward = -0.04 if index == 0 else 0.04 if index == len(strips) - 1 else 0.0
            inward = net != rail
            toward_top = inward != pfet
            vy = dy + (sy1 - 0.16 if toward_top else sy0 + 0.16)
            points.append((net, x + (sx0 + sx1) / 2 + outward, vy, inward))
        gates = geometry["gates"]
        gx = (min(b[0][0] for b in gates) + max(b[1][0] for b in gates)) / 2
        if pfet:
            gy = dy + max(b[1][1] for b in gates) - 0.16
        else:
            gy = dy + min(b[0][1] for b in gates) + 0.16
        points.append((gate, x + gx, gy, True))
        return points, dy

    def place(self, kind, x, dy):
        cell, geometry = self.devices[kind]
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(dy))))
        gates = geometry["gates"]
        if len(gates) > 1:
            # fingers' gate contacts joined on met1
            x0 = min(b[0][0] for b in gates)
            x1 = max(b[1][0] for b in gates)
            y0 = min(b[0][1] for b in gates)
            y1 = max(b[1][1] for b in gates)
            self.box(MET1, x + x0, dy + y0, x + x1, dy + y1)


def draw(output):
    kinds = []
    for row, pfet in ((N_ROW, False), (DVDD_ROW, True), (P_ROW, True)):
        for device in row:
            kind = kind_of(device, pfet)
            if kind not in kinds:
                kinds.append(kind)
    with tempfile.TemporaryDirectory() as folder:
        devices = generate_devices(folder, kinds)
    block = Block(devices)

    def width_of(kind):
        (x0, _), (x1, _) = devices[kind][1]["diff"]
        return x1 - x0

    def max_finger(row, pfet):
        heights = []
        for device in row:
            (_, d0), (_, d1) = devices[kind_of(device, pfet)][1]["diff"]
            heights.append(d1 - d0)
        return max(heights)

    # Heights, bottom up
    avss_rail = 0.6
    n_anchor = avss_rail + RAIL_WIDTH / 2 + 0.6 + max_finger(N_ROW, False)
    track_y = {net: n_anchor + ROW_CLEAR + TRACK_PITCH * k for k, net in enumerate(TRACKS)}
    p_anchor = track_y[TRACKS[-1]] + ROW_CLEAR
    p_top = p_anchor + max(max_finger(P_ROW, True), max_finger(DVDD_ROW, True))
    top_rail = p_top + ROW_CLEAR
    height = top_rail + 0.6
    track_index = {net: k for k, net in enumerate(TRACKS)}

    # NMOS row
    pd_lane = 0.7
    blocked = [(pd_lane, track_index["pd"])]      # met2 rising into the channel
    n_places = {}
    x = 2.0
    for device in N_ROW:
        name, w, l, nf, left, gate, right = device
        kind = kind_of(device, False)
        half = width_of(kind) / 2
        x += half
        points, dy = block.stubs(kind, x, n_anchor, False, (left, gate, right, "avss"))
        block.place(kind, x, dy)
        n_places[name] = (x, dy, kind, points)
        for net, vx, vy, inward in points:
            if inward:
                blocked.append((vx, track_index[net]))
        x += half + DEVICE_GAP
    n_end = x - DEVICE_GAP

    # dvdd well at the left, then the avdd row
    # A pfet is slid right until none of its stubs crosses an NMOS stub that
    # reaches the same or a higher track.
    def free(points):
        for net, vx, _, inward in points:
            if not inward:
                continue
            for bx, index in blocked:
                if abs(bx - vx) < STUB_REACH and index >= track_index[net]:
                    return False
        return True

    p_places = {}
    x = 1.6
    for row in (DVDD_ROW, P_ROW):
        for device in row:
            name, w, l, nf, left, gate, right, *over = device
            kind = kind_of(device, True)
            half = width_of(kind) / 2
            if over and over[0]:
                x = max(x, n_places[over[0]][0] - half)
            rail = "dvdd" if row is DVDD_ROW else "avdd"
            while True:
                points, dy = block.stubs(kind, x + half, p_anchor, True, (left, gate, right, rail))
                if free(points):
                    break
                x += 0.05
            block.place(kind, x + half, dy)
            p_places[name] = (x + half, dy, kind, points)
            x += 2 * half + DEVICE_GAP
        if row is DVDD_ROW:
            dvdd_well = x - DEVICE_GAP + 0.7
            avdd_well = dvdd_well + WELL_GAP
            x = avdd_well + 0.7
    p_end = x - DEVICE_GAP

    # Capacitor columns right of the rows
    lanes_a = ["full", "prim", "entry", "avss"]
    lanes_b = ["xkick", "xhigh", "primb", "avdd"]
    lane_a0 = max(n_end, p_end) + 1.0
    lane_x = {net: lane_a0 + LANE_PITCH * k for k, net in enumerate(lanes_a)}
    plate_a = lane_x[lanes_a[-1]] + LANE_CLEAR
    plate_side = CAP_SIDE + 2 * PLATE_MARGIN
    plate_b = plate_a + plate_side + PLATE_GAP
    lane_b0 = plate_b + plate_side + LANE_CLEAR
    lane_x |= {net: lane_b0 + LANE_PITCH * k for k, net in enumerate(lanes_b)}
    width = lane_x[lanes_b[-1]] + 1.0

    # Wells, taps and rails
    block.box(NWELL, 0.0, p_anchor - 0.6, dvdd_well, height)
    block.box(NWELL, avdd_well, p_anchor - 0.6, width, height)
    block.tap_strip(0.3, width - 0.3, avss_rail, "p")
    block.tap_strip(0.3, dvdd_well - 0.3, top_rail, "n")
    block.tap_strip(avdd_well + 0.3, width - 0.3, top_rail, "n")
    rails = {"avss": avss_rail, "avdd": top_rail, "dvdd": top_rail}

    # One implant over each row, so that neighbours leave no implant gap
    for places, layer in ((n_places, NSDM), ({k: v for k, v in p_places.items()
                                               if k != "XIP"}, PSDM)):
        extents = []
        for x, dy, kind, _ in places.values():
            (i0, j0), (i1, j1) = devices[kind][1]["implant"]
            extents.append((x + i0, dy + j0, x + i1, dy + j1))
        block.box(layer, min(e[0] for e in extents), min(e[1] for e in extents),
                  max(e[2] for e in extents), max(e[3] for e in extents))

    # Stubs to the tracks and rails
    for places in (n_places, p_places):
        for x, dy, kind, points in places.values():
            for net, vx, vy, inward in points:
                block.via(vx, vy)
                target = track_y[net] if inward else rails[net]
                block.wire(vx, vy, target)
                block.via(vx, target)
                if inward:
                    block.landings.setdefault(net, []).append(vx)

    # Series bars between neighbouring NMOS strips
    for first, second in zip(N_ROW, N_ROW[1:]):
        net = first[6]
        if net not in BARS:
            continue
        assert second[4] == net, (first[0], second[0])
        x0, dy0, kind0, _ = n_places[first[0]]
        x1, dy1, kind1, _ = n_places[second[0]]
        (a0, _), (a1, _) = devices[kind0][1]["strips"][-1]
        (b0, _), (b1, _) = devices[kind1][1]["strips"][0]
        block.box(MET1, x0 + a0, n_anchor - 0.36, x1 + b1, n_anchor - 0.06)

    # Capacitors: bottom plate tab on met3 and top plate arm on met4 to a lane
    # Caps on one avss plate share it, each other cap has its own plate.
    lanes = []

    def capacitors(caps, plate_x, lanes_left):
        y = avss_rail + RAIL_WIDTH / 2 + 1.0
        shared = all(bottom == "avss" for _, _, bottom in caps)
        plates = []
        for index, (name, top, bottom) in enumerate(caps):
            if not shared or index == 0:
                plate_y = y
                tab = y + 0.3
                lx = lane_x[bottom]
                edge = plate_x if lanes_left else plate_x + plate_side
                block.box(MET3, lx, tab - 0.3, edge, tab + 0.3)
                lanes.append((bottom, lx, tab, 3))
                y += 1.0
            cx0 = plate_x + PLATE_MARGIN
            block.box(CAPM, cx0, y, cx0 + CAP_SIDE, y + CAP_SIDE)

            # top plate: via3 column under a met4 strap, out to the lane
            if lanes_left:
                strap = (cx0 + 0.8, cx0 + 2.4)
            else:
                strap = (cx0 + CAP_SIDE - 2.4, cx0 + CAP_SIDE - 0.8)
            block.box(MET4, strap[0], y, strap[1], y + CAP_SIDE)
            vy = y + 0.5
            while vy < y + CAP_SIDE - 0.4:
                block.square(VIA3, (strap[0] + strap[1]) / 2, vy, 0.2)
                vy += 0.8
            arm = y + CAP_SIDE / 2
            lx = lane_x[top]
            block.box(MET4, lx, arm - 0.3, strap[0] if lanes_left else strap[1], arm + 0.3)
            lanes.append((top, lx, arm, 4))
            y += CAP_SIDE
            if not shared:
                plates.append((plate_y, y + PLATE_MARGIN))
                y += PLATE_MARGIN + PLATE_GAP
            else:
                y += 1.0
        if shared:
            plates = [(avss_rail + RAIL_WIDTH / 2 + 1.0, y - 1.0 + PLATE_MARGIN)]
        for y0, y1 in plates:
            block.box(MET3, plate_x, y0, plate_x + plate_side, y1)

    capacitors(CAPS_A, plate_a, True)
    capacitors(CAPS_B, plate_b, False)
    for net, lx, ly, metal in lanes:
        block.stack(lx, ly, metal)
        target = rails[net] if net in rails else track_y[net]
        block.wire(lx, ly, target, width=0.3)
        block.via(lx, target)
        if net not in rails:
            block.landings.setdefault(net, []).append(lx)

    # pd down to the bottom edge
    block.via(pd_lane, track_y["pd"])
    block.wire(pd_lane, track_y["pd"], 0.16)
    block.landings["pd"].append(pd_lane)
    block.label("pd", pd_lane - WIRE_WIDTH / 2, 0.0, pd_lane + WIRE_WIDTH / 2, 0.5, metal=2)

    # Tracks
    for net, y in track_y.items():
        xs = block.landings[net]
        x1 = width if net in PINS_RIGHT else max(xs) + 0.2
        block.box(MET1, min(xs) - 0.2, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2)
        if net in PINS_RIGHT:
            block.label(net, width - 0.5, y - TRACK_WIDTH / 2, width, y + TRACK_WIDTH / 2)
        if net in PROBES:
            x = min(xs) - 0.2
            block.label(net, x, y - TRACK_WIDTH / 2, x + 0.4, y + TRACK_WIDTH / 2, pin=False)

    # Supply pins at the left end of their rails
    for net, x, y in (("avss", 0.3, avss_rail), ("dvdd", 0.3, top_rail),
                      ("avdd", avdd_well + 0.3, top_rail)):
        block.label(net, x, y - RAIL_WIDTH / 2, x + 0.7, y + RAIL_WIDTH / 2)

    output.parent.mkdir(parents=True, exist_ok=True)
    block.library.write_gds(output)
    (x0, y0), (x1, y1) = block.cell.bounding_box()
    print(f"burca_pdctl {x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    draw(Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/burca_pdctl.gds"))
