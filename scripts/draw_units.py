#!/usr/bin/env python3
# ==============================================================================
# draw_units.py  common-centroid layout of the unit array
# ==============================================================================
"""Writes build/gds/burca_units.gds. Usage: python3 scripts/draw_units.py [OUTPUT]"""

import sys
from collections import defaultdict
from pathlib import Path

import gdstk

# ------------------------------------------------------------------------------
# Layers (sky130A GDS numbers)
# ------------------------------------------------------------------------------
from sky130_layers import (
    DIFF, TAP, POLY, LICON, LI, MCON, MET1, VIA1,
    MET2, NSDM, PSDM, NPC, MET1_LABEL, MET1_PIN)

# ------------------------------------------------------------------------------
# Grid, in um
# ------------------------------------------------------------------------------
COLUMNS  = 5            # inner grid, a dummy column on each side
ROWS     = 41           # inner grid, a dummy row above and below
PITCH_X  = 18.08        # device, two 0.5 um gaps and a tap strip
PITCH_Y  = 2.0
CHANNEL  = 16.0         # L
WIDTH    = 0.5          # W
END      = 0.29         # diffusion beyond the gate, as in the schematic's ad and as
DIFF_LENGTH = 2 * END + CHANNEL
DIFF_Y   = 0.70         # bottom of the channel within a row

TRACK_X0     = 0.8      # first met2 track in a column
TRACK_PITCH  = 0.6
TRACK_WIDTH  = 0.3
BUS_PITCH    = 0.7
BUS_WIDTH    = 0.4

# Stub heights within a row: source, drain and gate wires on met1
SOURCE_STUB = (0.00, 0.30)
DRAIN_STUB  = (0.75, 1.15)
GATE_STUB   = (1.37, 1.70)
GATE_X      = 8.29      # gate contact, centre of the channel

# Fixed met2 tracks; local nodes take the free ones from LOCAL_TRACKS
TRACKS = {name: k for k, name in enumerate(
    ["dt1", "dt2", "dt3", "dt4", "dt5", "dt6", "dt7", "db3", "db2", "db1", "db0",
     "xref", "icopy", "kout", "kdump", "y", "yref"])}
TRACKS["avss"] = 24
LOCAL_TRACKS = range(17, 24)
BUS_NETS = list(TRACKS)[:-1]

SEGMENTS = [f"dt{k}" for k in range(1, 8)]


def snap(value):
    return round(value / 0.005) * 0.005


def track_x(track):
    return TRACK_X0 + TRACK_PITCH * track


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
def mirror(column, row):
    return COLUMNS - 1 - column, ROWS - 1 - row


def place():
    """Returns {(column, row): (group, drain, gate, source)} on the inner grid."""
    cells = {}

    def put(position, group, drain, gate, source):
        assert position not in cells, position
        cells[position] = (group, drain, gate, source)

    # Centre column: LSB at the centre, copy pairs around it, keep-alive stacks
    centre = (COLUMNS // 2, ROWS // 2)
    put(centre, "db0", "db0", "y", "avss")
    for k, (upper, lower) in enumerate([(17, 18), (19, 21), (22, 23)]):
        put((2, upper), "copy", "icopy", "yref", f"mcopy{k}")
        put((2, lower), "copy", f"mcopy{k}", "yref", "avss")
    for name, rows in (("kout", [13, 14, 15, 16, 24, 25, 26, 27]),
                       ("kdump", [9, 10, 11, 12, 28, 29, 30, 31])):
        nodes = [name] + [f"m{name}{k}" for k in range(1, 8)] + ["avss"]
        for k, row in enumerate(rows):
            put((2, row), name, nodes[k], "y", nodes[k + 1])

    # Reference pairs in vertical slots, mirrored through the centre
    slots = [(0, r) for r in (1, 8, 15, 22, 29, 36)] + [(1, r) for r in (4, 11, 18, 25, 32, 38)]
    for k, (column, row) in enumerate(slots):
        for number, (upper, lower) in ((k, ((column, row + 1), (column, row))),
                                       (k + len(slots), (mirror(column, row + 1), mirror(column, row)))):
            put(upper, "reference", "xref", "yref", f"mref{number}")
            put(lower, "reference", f"mref{number}", "yref", "avss")

    # DAC cells and spare dummies, dealt out along the left half and mirrored
    sequence = []
    extras = [["db3"], ["db2", "dummy"], ["db3"], ["db1", "dummy"],
              ["db3"], ["db2", "dummy"], ["db3"], ["dummy"]]
    for cycle in range(8):
        sequence += [SEGMENTS[(cycle + j) % 7] for j in range(7)] + extras[cycle]
    free = [(c, r) for r in range(ROWS) for c in range(COLUMNS)
            if (c, r) not in cells and (c, r) < mirror(c, r) and (c, r) != centre]
    assert len(free) == len(sequence), (len(free), len(sequence))
    for position, group in zip(free, sequence):
        for spot in (position, mirror(*position)):
            if group == "dummy":
                put(spot, "dummy", "avss", "avss", "avss")
            else:
                put(spot, group, group, "y", "avss")
    assert len(cells) == COLUMNS * ROWS
    return cells


def centroids(cells):
    sums = defaultdict(lambda: [0, 0, 0])
    for (column, row), (group, *_) in cells.items():
        sums[group][0] += column - (COLUMNS - 1) / 2
        sums[group][1] += row - (ROWS - 1) / 2
        sums[group][2] += 1
    order = SEGMENTS + ["db3", "db2", "db1", "db0", "reference", "copy", "kout", "kdump"]
    for group in order:
        x, y, count = sums[group]
        print(f"{group:10s} {count:3d} devices  centroid x {x / count:+.3f}  y {y / count:+.3f} pitches")


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def device(self, x, y):
        """Unit nfet with its drain on the left and source on the right."""
        top = y + DIFF_Y + WIDTH
        contact_y = y + DIFF_Y + WIDTH / 2
        self.box(DIFF, x, y + DIFF_Y, x + DIFF_LENGTH, top)
        self.box(POLY, x + END, y + DIFF_Y - 0.13, x + END + CHANNEL, top + 0.13)

        # Drain and source contacts
        for cx in (x + 0.145, x + DIFF_LENGTH - 0.145):
            self.square(LICON, cx, contact_y, 0.17)
        self.box(LI, x + 0.03, contact_y - 0.165, x + 0.26, contact_y + 0.165)
        self.square(MCON, x + 0.145, contact_y, 0.17)
        source_x = x + DIFF_LENGTH - 0.145
        self.box(LI, source_x - 0.115, y + 0.05, source_x + 0.115, contact_y + 0.165)
        self.square(MCON, source_x, y + sum(SOURCE_STUB) / 2, 0.17)

        # Gate contact above the channel
        gate_x, gate_y = x + GATE_X, y + 1.535
        self.box(POLY, gate_x - 0.2, top, gate_x + 0.2, y + 1.72)
        self.square(LICON, gate_x, gate_y, 0.17)
        self.square(NPC, gate_x, gate_y, 0.37)
        self.box(LI, gate_x - 0.125, y + GATE_STUB[0], gate_x + 0.125, y + GATE_STUB[1])
        self.square(MCON, gate_x, gate_y, 0.17)

    def via(self, x, y):
        self.square(VIA1, x, y, 0.15)


def draw(cells, output):
    library = gdstk.Library("burca_units", unit=1e-6, precision=5e-9)
    top = library.new_cell("burca_units")
    drawing = Drawing(top)

    # Dummy ring around the inner grid
    total_columns, total_rows = COLUMNS + 2, ROWS + 2
    grid = {}
    for column in range(total_columns):
        for row in range(total_rows):
            inner = (column - 1, row - 1)
            grid[column, row] = cells.get(inner, ("dummy", "avss", "avss", "avss"))

    # Local nodes onto free tracks, one column at a time
    tracks = {}
    for column in range(total_columns):
        spans = defaultdict(list)
        for row in range(total_rows):
            for net in grid[column, row][1:]:
                if net not in TRACKS:
                    spans[net].append(row)
        busy = defaultdict(list)
        for net, rows in sorted(spans.items(), key=lambda item: min(item[1])):
            low, high = min(rows), max(rows)
            for track in LOCAL_TRACKS:
                if all(high < a or low > b for a, b in busy[track]):
                    busy[track].append((low, high))
                    tracks[column, net] = track
                    break
            else:
                raise SystemExit(f"no free track for {net} in column {column}")

    # Devices and their met1 stubs
    reach = defaultdict(list)                 # (column, net) -> via heights
    for (column, row), (group, drain, gate, source) in grid.items():
        x, y = column * PITCH_X, row * PITCH_Y
        drawing.device(x, y)
        for net, stub in ((drain, DRAIN_STUB), (source, SOURCE_STUB), (gate, GATE_STUB)):
            track = TRACKS.get(net, tracks.get((column, net)))
            tx = x + track_x(track)
            ty = y + sum(stub) / 2
            if stub is DRAIN_STUB:
                drawing.box(MET1, x, y + stub[0], tx + 0.2, y + stub[1])
            elif stub is SOURCE_STUB:
                drawing.box(MET1, tx - 0.2, y + stub[0], x + DIFF_LENGTH, y + stub[1])
            else:
                drawing.box(MET1, min(x + GATE_X - 0.185, tx - 0.2), y + stub[0],
                            max(x + GATE_X + 0.185, tx + 0.2), y + stub[1])
            drawing.via(tx, ty)
            reach[column, net].append(ty)

    # N implant over each column of devices
    for column in range(total_columns):
        x = column * PITCH_X
        drawing.box(NSDM, x - 0.125, DIFF_Y - 0.125,
                    x + DIFF_LENGTH + 0.125, (total_rows - 1) * PITCH_Y + DIFF_Y + WIDTH + 0.125)

    # Substrate taps: a strip beside every column, closed into a ring
    bottom = (-1.0, -0.5)
    top_ring = ((total_rows - 1) * PITCH_Y + 2.2, (total_rows - 1) * PITCH_Y + 2.7)
    strips = [column * PITCH_X - 1.0 for column in range(total_columns + 1)]
    left, right = strips[0], strips[-1] + 0.5
    for sx in strips:
        drawing.box(TAP, sx, bottom[0], sx + 0.5, top_ring[1])
        drawing.box(PSDM, sx - 0.125, bottom[0] - 0.125, sx + 0.625, top_ring[1] + 0.125)
        drawing.box(LI, sx + 0.085, bottom[0], sx + 0.415, top_ring[1])
        for row in range(total_rows):
            drawing.square(LICON, sx + 0.25, row * PITCH_Y + DIFF_Y + WIDTH / 2, 0.17)
    for y0, y1 in (bottom, top_ring):
        drawing.box(TAP, left, y0, right, y1)
        drawing.box(PSDM, left - 0.125, y0 - 0.125, right + 0.125, y1 + 0.125)
        drawing.box(LI, left, y0, right, y1)
        drawing.box(MET1, left, y0, right, y1)
        count = int((right - left - 0.5) / 0.5)
        for k in range(count + 1):
            cx = left + 0.25 + k * (right - left - 0.5) / count
            drawing.square(LICON, cx, (y0 + y1) / 2, 0.17)
            drawing.square(MCON, cx, (y0 + y1) / 2, 0.17)

    # Buses above the top ring, one met1 line per port
    bus_y = {net: top_ring[1] + 0.8 + BUS_PITCH * k for k, net in enumerate(BUS_NETS)}
    bus_end = defaultdict(float)
    for (column, net), heights in reach.items():
        x = column * PITCH_X + track_x(TRACKS.get(net, tracks.get((column, net))))
        if net == "avss":
            low, high = sum(bottom) / 2, sum(top_ring) / 2
            drawing.via(x, low)
            drawing.via(x, high)
        elif net in bus_y:
            low, high = min(heights), bus_y[net]
            drawing.via(x, high)
            bus_end[net] = max(bus_end[net], x)
        else:
            low, high = min(heights), max(heights)
        drawing.box(MET2, x - TRACK_WIDTH / 2, low - 0.2, x + TRACK_WIDTH / 2, high + 0.2)

    for net in BUS_NETS:
        y = bus_y[net]
        drawing.box(MET1, left, y - BUS_WIDTH / 2, bus_end[net] + 0.2, y + BUS_WIDTH / 2)
        drawing.box(MET1_PIN, left, y - BUS_WIDTH / 2, left + 1.0, y + BUS_WIDTH / 2)
        top.add(gdstk.Label(net, (snap(left + 0.5), snap(y)), layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))
    drawing.box(MET1_PIN, left, bottom[0], left + 1.0, bottom[1])
    top.add(gdstk.Label("avss", (snap(left + 0.5), sum(bottom) / 2),
                        layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))

    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"grid {total_columns} x {total_rows} cells at {PITCH_X} x {PITCH_Y} um, "
          f"layout {x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/burca_units.gds")
    placement = place()
    centroids(placement)
    draw(placement, output)
