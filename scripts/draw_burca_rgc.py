#!/usr/bin/env python3
# ==============================================================================
# draw_burca_rgc.py  layout of the regulated cascode, burca_amp drawn flat inside
# ==============================================================================
"""Writes build/gds/burca_rgc.gds. Usage: python3 scripts/draw_burca_rgc.py [OUTPUT]

The block is drawn as two rows of devices with a routing channel between them:
NMOS below, PMOS in one n-well above, every net on its own met2 track in the
channel. Each device brings its source and drain to met2 straps on its channel
side and its gate to a met1 strap on the far side; a met3 riser joins each strap
to its net's track, or to the rail for avss and avdd. Pins on the left or right
edge are their tracks run out to that edge on met2; pins on the top or bottom
edge are met4 risers from the track to that edge. The same engine draws
burca_vbias (scripts/draw_burca_vbias.py imports it).
"""

import sys
from collections import defaultdict
from pathlib import Path

import gdstk

# ------------------------------------------------------------------------------
# Layers (sky130A GDS numbers, libs.tech/klayout/tech/sky130A.map)
# ------------------------------------------------------------------------------
from sky130_layers import (
    NWELL, DIFF, TAP, POLY, LICON, LI, MCON, MET1,
    VIA1, MET2, VIA2, MET3, VIA3, MET4, CAPM, NSDM,
    PSDM, NPC, LVTN)
LABEL = {"met1": ((68, 5), (68, 16)), "met2": ((69, 5), (69, 16)),
         "met4": ((71, 5), (71, 16))}

# ------------------------------------------------------------------------------
# Device geometry, in um
# ------------------------------------------------------------------------------
END       = 0.29    # diffusion beyond the outer gate, as the schematics' ad and as
SD        = 0.30    # diffusion between two gates
ENDCAP    = 0.13    # poly beyond the diffusion on the channel side
BAR_GAP   = 0.30    # diffusion to the gate's poly bar on the far side
BAR_H     = 0.35
STRAP_S   = 0.60    # source strap centre, channel side of the diffusion
STRAP_D   = 1.20    # drain strap centre
STRAP_W   = 0.40
RISER_W   = 0.40    # met3 riser
RISER_GAP = 0.30
TRACK_W   = 0.40    # met2 channel track
TRACK_PITCH = 0.80
DEVICE_GAP  = 1.20  # between the diffusions of two devices in a row
RISER_SLOT  = 0.80  # room per riser within a device's slot
RAIL_H    = 0.80


def snap(value):
    return round(value / 0.005) * 0.005


class Device:
    """One MOS, drawn as nf fingers of w/nf with alternating source and drain."""

    def __init__(self, name, kind, w, l, nf, d, g, s, lvt=False):
        self.name, self.kind, self.w, self.l, self.nf = name, kind, w, l, nf
        self.d, self.g, self.s, self.lvt = d, g, s, lvt
        self.wf = w / nf
        self.length = 2 * END + nf * l + (nf - 1) * SD

    def gate_u(self, k):
        return END + k * (self.l + SD)

    def column_u(self, k):
        if k == 0:
            return END - 0.14
        if k == self.nf:
            return self.length - END + 0.14
        return self.gate_u(k - 1) + self.l + SD / 2

    def column_net(self, k):
        return self.s if k % 2 == 0 else self.d


class Layout:
    def __init__(self, name):
        self.name = name
        self.library = gdstk.Library(name, unit=1e-6, precision=5e-9)
        self.cell = self.library.new_cell(name)
        self.rows = {"n": [], "p": []}
        self.risers = []             # (x, y0, y1) on met3, for spacing
        self.reach = defaultdict(list)  # net -> x of risers landing on its track

    # --------------------------------------------------------------------------
    # Shapes
    # --------------------------------------------------------------------------
    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, net, metal, x0, y0, x1, y1):
        text, pin = LABEL[metal]
        self.box(pin, x0, y0, x1, y1)
        self.cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                  layer=text[0], texttype=text[1]))

    def via12(self, x, y):
        """via1 and via2 stacked, with a met2 pad; met1 and met3 are the caller's."""
        self.square(VIA1, x, y, 0.15)
        self.square(MET2, x, y, 0.40)
        self.square(VIA2, x, y, 0.20)

    # --------------------------------------------------------------------------
    # Placement
    # --------------------------------------------------------------------------
    def row(self, kind, devices):
        self.rows[kind] += devices

    # --------------------------------------------------------------------------
    # Risers: met3, at an x inside [lo, hi] nearest to want, clear of the others
    # --------------------------------------------------------------------------
    def riser(self, want, lo, hi, y0, y1):
        y0, y1 = sorted((y0, y1))
        if y1 - y0 < 0.3:                    # a landing pad: met3 area 0.24 um2
            y0, y1 = y0 - 0.15, y1 + 0.15
        candidates = sorted((snap(lo + 0.05 * k) for k in range(int((hi - lo) / 0.05) + 1)),
                            key=lambda x: abs(x - want))
        reach = RISER_W + RISER_GAP
        for x in candidates:
            if all(abs(x - ox) >= reach - 1e-6 or y1 + 0.2 + RISER_GAP <= oy0 - 0.2
                   or y0 - 0.2 - RISER_GAP >= oy1 + 0.2 for ox, oy0, oy1 in self.risers):
                self.risers.append((x, y0, y1))
                self.box(MET3, x - RISER_W / 2, y0 - 0.2, x + RISER_W / 2, y1 + 0.2)
                return x
        raise SystemExit(f"{self.name}: no room for a riser in {lo:.2f}..{hi:.2f}")

    # --------------------------------------------------------------------------
    # Drawing
    # --------------------------------------------------------------------------
    def build(self, pins, cap=None, track_order=()):
        """pins: {net: edge}, edge one of left, right, top, bottom, rail.
        cap: (top net, bottom net, w, l) of a cap_mim_m3_1 right of the rows."""
        rails = {"avss": "n", "avdd": "p"}

        # Slots along each row
        for kind, devices in self.rows.items():
            x = 2.0
            for device in devices:
                slot = max(device.length, 3 * RISER_SLOT)
                device.x = x + (slot - device.length) / 2
                device.slot = (x, x + slot)
                x += slot + DEVICE_GAP
        width = max(d.slot[1] for devices in self.rows.values() for d in devices) + 1.0

        # Nets on channel tracks
        nets = []
        for kind in ("n", "p"):
            for device in self.rows[kind]:
                for net in (device.d, device.g, device.s):
                    if net in rails or net in nets:
                        continue
                    nets.append(net)
        for net, edge in pins.items():
            if edge != "rail" and net not in nets:
                nets.append(net)
        if cap and cap[0] not in nets:
            nets.append(cap[0])
        nets.sort(key=lambda n: track_order.index(n) if n in track_order else len(track_order))

        # Vertical plan: avss rail, NMOS row, channel, PMOS row, avdd rail
        wmax_n = max((d.wf for d in self.rows["n"]), default=0)
        wmax_p = max((d.wf for d in self.rows["p"]), default=0)
        far = BAR_GAP + BAR_H + 0.6                      # bar and a gap to the rail
        rail_n = (0.3, 0.3 + RAIL_H)
        edge_n = rail_n[1] + far + wmax_n               # top of the NMOS diffusions
        track0 = edge_n + STRAP_D + STRAP_W / 2 + 0.5 + TRACK_W / 2
        track_y = {net: track0 + k * TRACK_PITCH for k, net in enumerate(nets)}
        top_track = track0 + (len(nets) - 1) * TRACK_PITCH
        edge_p = top_track + TRACK_W / 2 + 0.5 + STRAP_D + STRAP_W / 2
        rail_p = (edge_p + wmax_p + far, edge_p + wmax_p + far + RAIL_H)
        self.track_y = track_y

        for kind, edge, sign in (("n", edge_n, -1), ("p", edge_p, +1)):
            for device in self.rows[kind]:
                self.device(device, edge, sign, track_y,
                            {"avss": sum(rail_n) / 2, "avdd": sum(rail_p) / 2})

        # Implants, wells and rails
        self.box(TAP, 0.3, rail_n[0], width - 0.3, rail_n[1])
        self.box(PSDM, 0.175, rail_n[0] - 0.125, width - 0.175, rail_n[1] + 0.125)
        self.box(TAP, 0.5, rail_p[0], width - 0.5, rail_p[1])
        self.box(NSDM, 0.375, rail_p[0] - 0.125, width - 0.375, rail_p[1] + 0.125)
        self.box(NWELL, 0.0, edge_p - 0.6, width, rail_p[1] + 0.4)
        for (y0, y1), x0, x1 in ((rail_n, 0.3, width - 0.3), (rail_p, 0.5, width - 0.5)):
            self.box(LI, x0, y0, x1, y1)
            self.box(MET1, x0, y0, x1, y1)
            count = int((x1 - x0 - 0.5) / 0.5)
            for k in range(count + 1):
                cx = x0 + 0.25 + k * (x1 - x0 - 0.5) / count
                self.square(LICON, cx, (y0 + y1) / 2, 0.17)
                self.square(MCON, cx, (y0 + y1) / 2, 0.17)
        self.rail_y = {"avss": rail_n, "avdd": rail_p}

        # Capacitor right of the rows: met3 bottom plate over the avss rail
        right = width
        if cap:
            right = self.capacitor(cap, width, rail_n, rail_p, track_y)

        # Bounding box, before the edge pins are run out to it
        (bx0, by0), (bx1, by1) = self.cell.bounding_box()
        bx0, by0, bx1, by1 = min(bx0, 0.0), by0, max(bx1, right), by1

        # Top and bottom pins: via2 and via3 on the track, met4 to the edge
        for net, edge in pins.items():
            if edge not in ("top", "bottom"):
                continue
            y = track_y[net]
            want = sum(self.reach[net]) / max(len(self.reach[net]), 1)
            target = by1 if edge == "top" else by0
            x = self.riser(want, 2.0, width - 2.0, y, y)
            self.reach[net].append(x)
            self.square(VIA2, x, y, 0.20)
            self.square(VIA3, x, y, 0.20)
            self.box(MET4, x - 0.3, min(y - 0.3, target), x + 0.3, max(y + 0.3, target))
            tip = (target - 0.6, target) if edge == "top" else (target, target + 0.6)
            self.label(net, "met4", x - 0.3, tip[0], x + 0.3, tip[1])


        # Tracks, run out to the left or right edge where they are pins
        for net, y in track_y.items():
            xs = self.reach[net]
            edge = pins.get(net)
            x0 = min(xs, default=bx0 + 1.0) - 0.3
            x1 = max(xs, default=bx0 + 1.0) + 0.3
            if edge == "left":
                x0 = bx0
            if edge == "right":
                x1 = bx1
            self.box(MET2, x0, y - TRACK_W / 2, x1, y + TRACK_W / 2)
            if edge == "left":
                self.label(net, "met2", x0, y - TRACK_W / 2, x0 + 0.6, y + TRACK_W / 2)
            if edge == "right":
                self.label(net, "met2", x1 - 0.6, y - TRACK_W / 2, x1, y + TRACK_W / 2)

        # Rail pins on the left end of each rail
        for net, (y0, y1) in self.rail_y.items():
            x0 = 0.3 if net == "avss" else 0.5
            self.label(net, "met1", x0, y0, x0 + 1.0, y1)
        return (bx0, by0, bx1, by1)

    def device(self, device, edge, sign, track_y, rails):
        """sign -1: NMOS below the channel (diffusion hangs down from edge);
        +1: PMOS above it. v counts from the channel-side edge away from it."""
        x0 = device.x

        def y(v):
            return edge - v if sign < 0 else edge + v

        def box(layer, u0, v0, u1, v1):
            self.box(layer, x0 + u0, y(v0), x0 + u1, y(v1))

        wf, nf, l = device.wf, device.nf, device.l
        box(DIFF, 0, 0, device.length, wf)
        implant = NSDM if device.kind == "n" else PSDM
        box(implant, -0.125, -0.125, device.length + 0.125, wf + 0.125)
        if device.lvt:
            box(LVTN, -0.3, -0.3, device.length + 0.3, wf + 0.3)

        # Gates and the poly bar on the far side
        bar = (wf + BAR_GAP, wf + BAR_GAP + BAR_H)
        for k in range(nf):
            u = device.gate_u(k)
            box(POLY, u, -ENDCAP, u + l, bar[1])
        bar_u0 = min(device.gate_u(0), device.gate_u(0) + l / 2 - 0.2)
        bar_u1 = max(device.gate_u(nf - 1) + l, device.gate_u(nf - 1) + l / 2 + 0.2)
        box(POLY, bar_u0, bar[0], bar_u1, bar[1])
        vc = (bar[0] + bar[1]) / 2
        count = max(1, int((bar_u1 - bar_u0 - 0.27) / 0.34) + 1)
        first = (bar_u0 + bar_u1) / 2 - (count - 1) * 0.34 / 2
        licons = [first + 0.34 * k for k in range(count)]
        for u in licons:
            box(LICON, u - 0.085, vc - 0.085, u + 0.085, vc + 0.085)
        box(NPC, licons[0] - 0.185, vc - 0.185, licons[-1] + 0.185, vc + 0.185)
        box(LI, licons[0] - 0.165, vc - 0.085, licons[-1] + 0.165, vc + 0.085)
        mcount = max(1, int((licons[-1] - licons[0]) / 0.36) + 1)
        mfirst = (licons[0] + licons[-1]) / 2 - (mcount - 1) * 0.36 / 2
        mcons = [mfirst + 0.36 * k for k in range(mcount)]
        for u in mcons:
            box(MCON, u - 0.085, vc - 0.085, u + 0.085, vc + 0.085)

        # Source and drain columns
        lcount = int((wf - 0.29) / 0.34) + 1
        lfirst = wf / 2 - (lcount - 1) * 0.34 / 2
        li_span = (lfirst - 0.165, lfirst + (lcount - 1) * 0.34 + 0.165)
        ccount = int((li_span[1] - li_span[0] - 0.17) / 0.36) + 1
        cfirst = (li_span[0] + li_span[1]) / 2 - (ccount - 1) * 0.36 / 2
        columns = defaultdict(list)
        for k in range(nf + 1):
            u = device.column_u(k)
            for j in range(lcount):
                v = lfirst + 0.34 * j
                box(LICON, u - 0.085, v - 0.085, u + 0.085, v + 0.085)
            box(LI, u - 0.085, li_span[0], u + 0.085, li_span[1])
            for j in range(ccount):
                v = cfirst + 0.36 * j
                box(MCON, u - 0.085, v - 0.085, u + 0.085, v + 0.085)
            strap = STRAP_S if k % 2 == 0 else STRAP_D
            box(MET1, u - 0.13, -strap - 0.16, u + 0.13, cfirst + (ccount - 1) * 0.36 + 0.145)
            box(VIA1, u - 0.075, -strap - 0.075, u + 0.075, -strap + 0.075)
            columns[k % 2].append(u)

        # Risers: source, drain, gate, spread over the slot
        s0, s1 = device.slot
        wants = {"s": s0 + (s1 - s0) / 6, "g": (s0 + s1) / 2, "d": s1 - (s1 - s0) / 6}
        for terminal, strap_v, us in (("s", STRAP_S, columns[0]), ("d", STRAP_D, columns[1]),
                                      ("g", None, mcons)):
            net = getattr(device, terminal)
            y_from = y(-strap_v) if strap_v else y(vc)
            target = "rail" if net in rails else "track"
            y_to = rails[net] if net in rails else track_y[net]
            lo, hi = s0 + 0.2, s1 - 0.2
            x = self.riser(wants[terminal], lo, hi, y_from, y_to)
            if target != "rail":
                self.reach[net].append(x)
            # strap or gate strap out to the riser
            if strap_v:
                u_lo, u_hi = min(us + [x - x0]), max(us + [x - x0])
                box(MET2, u_lo - 0.2, -strap_v - STRAP_W / 2, u_hi + 0.2, -strap_v + STRAP_W / 2)
                self.square(VIA2, x, y_from, 0.20)
            else:
                u_lo, u_hi = min(us + [x - x0]), max(us + [x - x0])
                box(MET1, u_lo - 0.145, vc - 0.16, u_hi + 0.145, vc + 0.16)
                self.via12(x, y_from)
            # landing
            if target == "rail":
                self.via12(x, y_to)
            else:
                self.square(VIA2, x, y_to, 0.20)

    def capacitor(self, cap, width, rail_n, rail_p, track_y):
        top_net, bottom_net, w, l = cap
        assert bottom_net == "avss"
        x0 = width + 3.0                       # plate, 1.2 um clear of every riser
        plate = (x0, rail_n[0], x0 + w + 1.0, rail_n[0] + l + 2.0)
        self.box(MET3, *plate)
        cap_box = (plate[0] + 0.5, plate[1] + 1.5, plate[0] + 0.5 + w, plate[1] + 1.5 + l)
        self.box(CAPM, *cap_box)
        # bottom plate onto the avss rail, which runs on under the plate's lower edge
        self.box(TAP, width - 0.5, rail_n[0], plate[2], rail_n[1])
        self.box(PSDM, width - 0.625, rail_n[0] - 0.125, plate[2] + 0.125, rail_n[1] + 0.125)
        self.box(LI, width - 0.5, rail_n[0], plate[2], rail_n[1])
        self.box(MET1, width - 0.5, rail_n[0], plate[2], rail_n[1])
        ry = (rail_n[0] + rail_n[1]) / 2
        x = plate[0] + 0.5
        while x < plate[2] - 0.4:
            self.square(LICON, x, ry, 0.17)
            self.square(MCON, x, ry, 0.17)
            self.via12(x, ry)
            x += 1.0
        # top plate: via3 over the capm, met4 across, down to the track left of the plate
        self.box(MET4, cap_box[0], cap_box[1], cap_box[0] + 2.0, cap_box[3])
        y = cap_box[1] + 0.5
        while y < cap_box[3] - 0.4:
            self.square(VIA3, cap_box[0] + 1.0, y, 0.20)
            y += 0.8
        ty = track_y[top_net]
        land = width + 1.0 - 1.2                 # met3 landing, 1.2 clear of the plate
        land = self.riser(land, width - 2.5, width + 0.3, ty, ty)
        self.reach[top_net].append(land)
        self.square(VIA2, land, ty, 0.20)
        self.square(VIA3, land, ty, 0.20)
        self.box(MET4, land - 0.3, ty - 0.3, cap_box[0] + 2.0, ty + 0.3)
        return plate[2]


# ------------------------------------------------------------------------------
# burca_rgc
# ------------------------------------------------------------------------------
def devices():
    N, P = "n", "p"
    nmos = [
        # amplifier input (burca_amp XMIN), the detector's copy and the clamp's
        # replica input, side by side in one orientation
        Device("XMD",  N, 8, 1, 2, "det", "x", "avss", lvt=True),
        Device("XMIN", N, 8, 1, 2, "mid", "x", "avss", lvt=True),
        Device("XRI",  N, 8, 1, 2, "rx", "rx", "avss", lvt=True),
        Device("XRC",  N, 8, 0.5, 2, "rgate", "rgate", "rx", lvt=True),
        Device("XMC",  N, 8, 0.5, 2, "d", "gc", "x", lvt=True),
        Device("XRK",  N, 4, 0.5, 1, "clamp", "clamp", "rgate", lvt=True),
        Device("XMK",  N, 4, 0.5, 1, "avdd", "clamp", "ga", lvt=True),
        Device("XMCN", N, 4, 0.5, 1, "ga", "vbn", "mid"),
        Device("XMI",  N, 0.42, 0.15, 1, "detb", "det", "avss"),
        Device("XBN",  N, 0.42, 8, 1, "vbb", "vbn", "avss"),
        Device("XPSN", N, 0.42, 0.5, 1, "ga", "pre", "vpre"),
    ]
    pmos = [
        Device("XMP",  P, 4, 2, 1, "ga", "vbp", "avdd"),
        Device("XPK",  P, 2, 4, 1, "clamp", "vbp", "avdd"),
        Device("XMDL", P, 1, 4, 1, "det", "vbp", "avdd"),
        Device("XMIL", P, 1, 2, 1, "detb", "vbp", "avdd"),
        Device("XBD",  P, 4, 2, 1, "vbb", "vbb", "avdd"),
        Device("XMBP", P, 128, 2, 16, "bnode", "vbb", "avdd"),
        Device("XMBS", P, 1, 0.15, 1, "ga", "detb", "bnode"),
        Device("XPSP", P, 0.42, 0.5, 1, "ga", "preb", "vpre"),
    ]
    return nmos, pmos


PINS = {"x": "top", "d": "bottom",
        "vbp": "left", "vbpc": "left", "vbn": "left", "vpre": "left", "pre": "left",
        "preb": "left", "ga": "left", "gc": "left", "avdd": "rail", "avss": "rail"}
TRACKS = ["d", "x", "gc", "mid", "rx", "rgate", "clamp", "det", "detb", "vbn", "pre", "vpre",
          "ga", "preb", "vbp", "vbpc", "vbb", "bnode"]


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/burca_rgc.gds")
    layout = Layout("burca_rgc")
    nmos, pmos = devices()
    layout.row("n", nmos)
    layout.row("p", pmos)
    x0, y0, x1, y1 = layout.build(PINS, cap=("ga", "avss", 36, 36), track_order=TRACKS)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.library.write_gds(output)
    print(f"burca_rgc {x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2, "
          f"{len(layout.track_y)} tracks")


if __name__ == "__main__":
    main()
