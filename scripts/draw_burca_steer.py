#!/usr/bin/env python3
# ==============================================================================
# draw_burca_steer.py  steering pairs and segment drivers
# ==============================================================================
"""Writes build/gds/burca_steer.gds. Usage: python3 scripts/draw_burca_steer.py [OUTPUT]"""

import sys
import tempfile
from pathlib import Path

import gdstk

# ------------------------------------------------------------------------------
# Layers (sky130A GDS numbers)
# ------------------------------------------------------------------------------
from sky130_layers import (
    NWELL, DIFF, TAP, LICON, LI, MCON, MET1, VIA1,
    MET2, NSDM, PSDM)
from magic_devices import layer_boxes, run_magic
MET1_LABEL, MET1_PIN = (68, 5), (68, 16)
MET2_LABEL, MET2_PIN = (69, 5), (69, 16)

# ------------------------------------------------------------------------------
# Devices from the kit's Magic generators
# ------------------------------------------------------------------------------
# Generator, W, L and gate contact side (+1 above the channel, -1 below)
KINDS = {
    "n042": ("nfet_01v8",     0.42, 0.15, -1),
    "n075": ("nfet_01v8",     0.75, 0.15, -1),
    "n084": ("nfet_01v8",     0.84, 0.15, -1),
    "n150": ("nfet_01v8",     1.50, 0.15, -1),
    "h042": ("pfet_01v8_hvt", 0.42, 0.15, +1),
    "h100": ("pfet_01v8_hvt", 1.00, 0.15, +1),
    "p042": ("pfet_01v8",     0.42, 0.35, +1),
}

SEGMENTS = ["dt1", "dt2", "dt3", "dt4", "dt5", "dt6", "dt7", "db3", "db2", "db1", "db0"]
SELECTS  = {f"dt{k + 1}": f"sel_t{k}" for k in range(7)} | {f"db{k}": f"sel_b{k}" for k in range(4)}
SWITCHES = {"dt": "n150", "db3": "n075", "db2": "n042", "db1": "n042", "db0": "n042"}

# Driver rows: (kind, left strip, right strip, gate)
N_ROW = [("n042", "complement", "avss",       "sel"),
         ("n084", "to_dump",    "avss",       "sel"),
         ("n084", "avss",       "to_out",     "complement"),
         ("n042", "gout",       "out_stack",  "to_dump"),
         ("n042", "out_stack",  "avss",       "gdump"),
         ("n042", "gdump",      "dump_stack", "to_out"),
         ("n042", "dump_stack", "avss",       "gout")]
P_ROW = [("p042", "to_out",     "avdd",       "to_dump"),
         ("p042", "avdd",       "to_dump",    "to_out"),
         ("h100", "gout",       "avdd",       "to_dump"),
         ("h042", "avdd",       "gout",       "gdump"),
         ("h100", "gdump",      "avdd",       "to_out"),
         ("h042", "avdd",       "gdump",      "gout")]
DVDD_ROW = [("h042", "complement", "dvdd", "sel")]

# Tracks of each routing channel, bottom to top
CHANNEL_E = ["complement"]
CHANNEL_D = ["sel"]
CHANNEL_C = ["to_out", "to_dump", "gout", "gdump"]
CHANNEL_B = ["sel", "complement", "to_out", "to_dump", "gout", "gdump"]
CHANNEL_A = ["complement", "to_dump", "to_out", "out_stack", "dump_stack", "gout", "gdump"]
CHANNEL_S = ["xdump", "xout"]

# ------------------------------------------------------------------------------
# Grid, in um
# ------------------------------------------------------------------------------
COLUMN       = 13.0     # one segment: switch pair above its driver
MARGIN       = 1.0      # block edge to the first column
SPINES       = {"sel": 0.6, "complement": 1.2, "gout": 1.8, "to_out": 2.4, "gdump": 3.0, "to_dump": 3.6}
OUT_SWITCH   = 1.8      # switch gates sit on the gout and gdump spines
DUMP_SWITCH  = 3.0
N_SLOT       = 4.6      # first driver nfet
P_SLOT       = 5.25     # first driver pfet, half a pitch over so gate stubs miss
SLOT_PITCH   = 1.3
TRACK_PITCH  = 0.6
TRACK_WIDTH  = 0.3
WIRE_WIDTH   = 0.26     # met2 stubs and spines
CLEAR        = 0.6      # device via to the nearest track
RAIL_WIDTH   = 0.8
TAP_WIDTH    = 0.5
WELL_GAP     = 1.4      # avdd well to dvdd well, 1.27 um rule


def snap(value):
    return round(value / 0.005) * 0.005


def generate_devices(folder):
    """Runs Magic once and returns {kind: (cell, geometry)}."""
    lines = []
    for kind, (device, w, l, side) in KINDS.items():
        top, bottom = (1, 0) if side > 0 else (0, 1)
        lines += [f"load holder_{kind} -silent", "box 0 0 0 0",
                  f"magic::gencell sky130::sky130_fd_pr__{device} device w {w} l {l} nf 1 "
                  f"guard 0 topc {top} botc {bottom}",
                  "load [instance list celldef device]",
                  f"gds write {folder}/{kind}.gds"]
    run_magic(folder, lines)

    devices = {}
    for kind in KINDS:
        cell = gdstk.read_gds(f"{folder}/{kind}.gds").top_level()[0]
        cell.name = f"burca_steer_{kind}"
        boxes = lambda layer: layer_boxes(cell, layer)
        diff = boxes(DIFF)[0]
        metal = boxes(MET1)
        strips = sorted((b for b in metal if abs(b[0][0] + b[1][0]) > 0.01), key=lambda b: b[0][0])
        gate = next(b for b in metal if abs(b[0][0] + b[1][0]) <= 0.01)
        implant = boxes(NSDM if KINDS[kind][0].startswith("n") else PSDM)[0]
        devices[kind] = (cell, {"diff": diff, "strips": strips, "gate": gate, "implant": implant})
    return devices


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
class Block:
    def __init__(self, devices):
        self.library = gdstk.Library("burca_steer", unit=1e-6, precision=5e-9)
        self.cell = self.library.new_cell("burca_steer")
        self.devices = devices
        for device, _ in devices.values():
            self.library.add(device)
        self.landings = {}              # (column, net) -> [(x, y)] on met2

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer[0], datatype=layer[1]))

    def via(self, x, y, met1=True, met2=True):
        self.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        if met1:
            self.box(MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        if met2:
            self.box(MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def wire(self, x, y0, y1):
        low, high = min(y0, y1), max(y0, y1)
        self.box(MET2, x - WIRE_WIDTH / 2, low - 0.16, x + WIRE_WIDTH / 2, high + 0.16)

    def label(self, net, x0, y0, x1, y1, metal=1):
        pin, text = (MET1_PIN, MET1_LABEL) if metal == 1 else (MET2_PIN, MET2_LABEL)
        self.box(pin, x0, y0, x1, y1)
        self.cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                  layer=text[0], texttype=text[1]))

    def span(self, kind):
        geometry = self.devices[kind][1]
        (_, y0), (_, y1) = geometry["diff"]
        return y0, y1

    def place(self, kind, x, anchor):
        """Puts a device with its diffusion edge away from the gate at anchor.

        Returns the via points of the left strip, the right strip and the gate.
        """
        cell, geometry = self.devices[kind]
        side = KINDS[kind][3]
        (_, d0), (_, d1) = geometry["diff"]
        dy = anchor - (d0 if side > 0 else d1)
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(dy))))

        points = []
        for strip, outward in zip(geometry["strips"], (-1, 1)):
            (sx0, sy0), (sx1, sy1) = strip
            vx = x + (sx0 + sx1) / 2 + 0.04 * outward
            vy = dy + (sy0 + 0.16 if side > 0 else sy1 - 0.16)
            self.via(vx, vy)
            points.append((vx, vy))
        (_, gy0), (_, gy1) = geometry["gate"]
        vy = dy + (gy0 + 0.16 if side > 0 else gy1 - 0.16)
        self.via(x, vy)
        points.append((x, vy))
        return points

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
            self.box(LICON, cx - 0.085, y - 0.085, cx + 0.085, y + 0.085)
            self.box(MCON, cx - 0.085, y - 0.085, cx + 0.085, y + 0.085)

    def land(self, column, net, x, y):
        self.landings.setdefault((column, net), []).append((x, y))


def gate_reach(block, kind):
    """Gate via beyond the diffusion edge on the gate side."""
    geometry = block.devices[kind][1]
    (_, d0), (_, d1) = geometry["diff"]
    (_, g0), (_, g1) = geometry["gate"]
    side = KINDS[kind][3]
    return (g0 + 0.16 - d0) if side > 0 else (d1 - (g1 - 0.16))


def draw(output):
    with tempfile.TemporaryDirectory() as folder:
        devices = generate_devices(folder)
    block = Block(devices)
    width = 2 * MARGIN + COLUMN * len(SEGMENTS)
    left, right = 0.0, width
    columns = [MARGIN + COLUMN * k for k in range(len(SEGMENTS))]

    def row_reach(row):
        return max(gate_reach(block, kind) for kind, *_ in row)

    # Heights, bottom up
    # A row is anchored at its diffusion edge on the S/D side, and its S/D vias
    # sit 0.16 um inside that edge.
    dvdd_rail = 0.6
    track_e = dvdd_rail + 0.8
    dvdd_anchor = track_e + CLEAR - 0.16
    dvdd_well_top = dvdd_anchor + row_reach(DVDD_ROW) + 0.35
    track_d = dvdd_well_top + WELL_GAP / 2
    avdd_well_bottom = dvdd_well_top + WELL_GAP
    avdd_rail = avdd_well_bottom + 0.6
    channel_c = avdd_rail + 0.8
    p_anchor = channel_c + TRACK_PITCH * (len(CHANNEL_C) - 1) + CLEAR - 0.16
    avdd_well_top = p_anchor + row_reach(P_ROW) + 0.35
    channel_b = p_anchor + row_reach(P_ROW) + CLEAR
    n_anchor = channel_b + TRACK_PITCH * (len(CHANNEL_B) - 1) + CLEAR + row_reach(N_ROW)
    channel_a = n_anchor - 0.16 + CLEAR
    guard_rail = channel_a + TRACK_PITCH * (len(CHANNEL_A) - 1) + 0.8
    s_anchor = guard_rail + 0.8 + max(gate_reach(block, kind) for kind in SWITCHES.values())
    channel_s = s_anchor - 0.16 + CLEAR
    top_rail = channel_s + TRACK_PITCH * (len(CHANNEL_S) - 1) + 0.8
    height = top_rail + 0.6

    # Wells, taps and rails
    block.box(NWELL, left, 0.0, right, dvdd_well_top)
    block.box(NWELL, left, avdd_well_bottom, right, avdd_well_top)
    block.tap_strip(left + 0.3, right - 0.3, dvdd_rail, "n")
    block.tap_strip(left + 0.3, right - 0.3, avdd_rail, "n")
    block.tap_strip(left + 0.3, right - 0.3, guard_rail, "p")
    block.tap_strip(left + 0.3, right - 0.3, top_rail, "p")
    rails = {"dvdd": dvdd_rail, "avdd": avdd_rail, "avss": guard_rail}

    # Guard and top rail joined at both ends
    for x in (left + 0.5, right - 0.5):
        block.via(x, guard_rail, met1=False)
        block.via(x, top_rail, met1=False)
        block.wire(x, guard_rail, top_rail)

    # One implant over each row of devices
    # The generated implants of neighbours are closer than the 0.38 um implant
    # spacing, so the gaps are filled.
    def implant_row(row, anchor):
        extents = []
        for kind, *_ in row:
            geometry = block.devices[kind][1]
            (_, i0), (_, i1) = geometry["implant"]
            (_, d0), (_, d1) = geometry["diff"]
            shift = anchor - (d0 if KINDS[kind][3] > 0 else d1)
            extents += [i0 + shift, i1 + shift]
        return min(extents), max(extents)

    for row, anchor, layer, first in ((N_ROW, n_anchor, NSDM, N_SLOT), (P_ROW, p_anchor, PSDM, P_SLOT)):
        low, high = implant_row(row, anchor)
        for x in columns:
            block.box(layer, x + first - 0.7, low, x + first + SLOT_PITCH * (len(row) - 1) + 0.7, high)
    low, high = implant_row([(kind,) for kind in SWITCHES.values()], s_anchor)
    block.box(NSDM, columns[0] + OUT_SWITCH - 0.7, low, columns[-1] + DUMP_SWITCH + 0.7, high)

    # Driver devices: S/D stubs toward one channel, gate stubs toward the other
    def route(column, net, point, tracks):
        x, y = point
        if net in rails:
            block.via(x, rails[net], met1=False)
            block.wire(x, y, rails[net])
        else:
            block.wire(x, y, tracks[net])
            block.via(x, tracks[net], met1=False)
            block.land(column, net, x, tracks[net])

    tracks = {}
    for name, names, bottom in (("E", CHANNEL_E, track_e), ("D", CHANNEL_D, track_d),
                                ("C", CHANNEL_C, channel_c), ("B", CHANNEL_B, channel_b),
                                ("A", CHANNEL_A, channel_a), ("S", CHANNEL_S, channel_s)):
        tracks[name] = {net: bottom + TRACK_PITCH * k for k, net in enumerate(names)}

    for index, (segment, x) in enumerate(zip(SEGMENTS, columns)):
        for slot, (kind, left_net, right_net, gate_net) in enumerate(N_ROW):
            *strips, gate = block.place(kind, x + N_SLOT + SLOT_PITCH * slot, n_anchor)
            for net, point in zip((left_net, right_net), strips):
                route(index, net, point, tracks["A"])
            route(index, gate_net, gate, tracks["B"])
        for slot, (kind, left_net, right_net, gate_net) in enumerate(P_ROW):
            *strips, gate = block.place(kind, x + P_SLOT + SLOT_PITCH * slot, p_anchor)
            for net, point in zip((left_net, right_net), strips):
                route(index, net, point, tracks["C"])
            route(index, gate_net, gate, tracks["B"])
        for kind, left_net, right_net, gate_net in DVDD_ROW:
            *strips, gate = block.place(kind, x + N_SLOT, dvdd_anchor)
            for net, point in zip((left_net, right_net), strips):
                route(index, net, point, tracks["E"])
            route(index, gate_net, gate, tracks["D"])

        # Switch pair: out on the left, dump mirrored on the right, sources joined
        kind = SWITCHES.get(segment, SWITCHES["dt"])
        (out_drain, out_source, out_gate) = block.place(kind, x + OUT_SWITCH, s_anchor)
        (dump_source, dump_drain, dump_gate) = block.place(kind, x + DUMP_SWITCH, s_anchor)
        strips = block.devices[kind][1]["strips"]
        (_, sy0), (_, sy1) = strips[0]
        shift = s_anchor - block.span(kind)[1]
        block.box(MET1, out_source[0] - 0.16, shift + sy0, dump_source[0] - 0.04, shift + sy1)
        for net, point in (("xout", out_drain), ("xdump", dump_drain)):
            block.wire(point[0], point[1], tracks["S"][net])
            block.via(point[0], tracks["S"][net], met1=False)
        block.wire(out_source[0], out_source[1], height - 0.16)
        block.label(segment, out_source[0] - 0.13, height - 0.5, out_source[0] + 0.13, height, metal=2)
        block.land(index, "gout", out_gate[0], out_gate[1])
        block.land(index, "gdump", dump_gate[0], dump_gate[1])

        # Spines and the tracks that reach them
        block.land(index, "sel", x + SPINES["sel"], 0.16)
        for net, spine in SPINES.items():
            spine_x = x + spine
            points = block.landings[index, net]
            heights = [y for _, y in points]
            for channel in tracks.values():
                if net in channel and any(abs(y - channel[net]) < 1e-6 for y in heights):
                    track_y = channel[net]
                    xs = [px for px, py in points if abs(py - track_y) < 1e-6] + [spine_x]
                    block.box(MET1, min(xs) - 0.2, track_y - TRACK_WIDTH / 2,
                              max(xs) + 0.2, track_y + TRACK_WIDTH / 2)
                    block.via(spine_x, track_y, met1=False)
            block.wire(spine_x, min(heights), max(heights))
        select = SELECTS[segment]
        sel_x = x + SPINES["sel"]
        block.box(MET2, sel_x - WIRE_WIDTH / 2, 0.0, sel_x + WIRE_WIDTH / 2, 0.5)
        block.label(select, sel_x - WIRE_WIDTH / 2, 0.0, sel_x + WIRE_WIDTH / 2, 0.5, metal=2)

        # Stack nodes stay in channel A
        for net in ("out_stack", "dump_stack"):
            xs = [px for px, _ in block.landings[index, net]]
            y = tracks["A"][net]
            block.box(MET1, min(xs) - 0.2, y - TRACK_WIDTH / 2, max(xs) + 0.2, y + TRACK_WIDTH / 2)

    # Summing nodes along the top, out to the left edge and dump to the right
    for net in CHANNEL_S:
        y = tracks["S"][net]
        block.box(MET1, left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
    block.label("xout", left, tracks["S"]["xout"] - TRACK_WIDTH / 2,
                left + 0.5, tracks["S"]["xout"] + TRACK_WIDTH / 2)
    block.label("xdump", right - 0.5, tracks["S"]["xdump"] - TRACK_WIDTH / 2,
                right, tracks["S"]["xdump"] + TRACK_WIDTH / 2)

    # Supply pins at the left end of their rails
    for net, y in (("avss", top_rail), ("avdd", avdd_rail), ("dvdd", dvdd_rail)):
        block.label(net, left + 0.3, y - RAIL_WIDTH / 2, left + 1.0, y + RAIL_WIDTH / 2)

    output.parent.mkdir(parents=True, exist_ok=True)
    block.library.write_gds(output)
    (x0, y0), (x1, y1) = block.cell.bounding_box()
    print(f"burca_steer {x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    draw(Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/burca_steer.gds"))
