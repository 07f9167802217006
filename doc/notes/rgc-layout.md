# Layout of burca_rgc

**What is drawn.** `scripts/draw_burca_rgc.py` (gdstk) writes `build/gds/burca_rgc.gds`,
110.31 by 38.13 um (4205 um2). The three devices of burca_amp (XMIN, XMCN, XMP) are
drawn flat inside it, and burca_amp has no layout of its own. There are two rows
with a routing channel between them:

- NMOS row, at the bottom over the avss p-tap rail: XMD, XMIN, XRI side by side in
  one orientation (each W=8 L=1 as two fingers of 4 um), then XRC, XMC, XRK, XMK
  (all nfet_01v8_lvt, each under its own lvtn box), then XMCN, XMI, XBN, XPSN.
- PMOS row, in one n-well under the avdd n-tap rail: XMP, XPK, XMDL, XMIL, XBD, XMBP
  (W=128 L=2 as 16 fingers of 8 um), XMBS, XPSP.
- Channel: every signal net on its own met2 track, 18 tracks at 0.8 um pitch. Each
  device brings its source and drain to met2 straps on the channel side and its gate
  to a met1 strap on the far side, and a met3 riser joins each strap to its net's
  track. Sources and drains on avss or avdd rise to their rail instead.
- XCC, right of the rows: capm painted directly at 36 by 36 um, above the 30 um that
  Magic's device generator allows, on a met3 bottom plate that sits on the avss rail
  through via1 and via2 stacks. The top plate reaches the ga track through via3, met4
  and a met3 landing 3 um from the plate. Magic extracts it as
  `sky130_fd_pr__cap_mim_m3_1 l=36 w=36`.

**Pins.** x is a met4 riser from its track to the top edge, d a met4 riser to the
bottom edge. vbp, vbpc, vbn, vpre, pre, preb, ga and gc are their met2 tracks run out
to the left edge. avss and avdd are the met1 rails. vbpc reaches no device, as in
the schematic, where burca_amp leaves it unconnected. The layout holds nothing that
belongs to one side only, so the macro can place the same cell for out and, mirrored
about the array's axis, for dump.

**Checks.** `signoff run signoff/burca_rgc.toml` gives SIGNOFF PASS. Both Magic's full
rules and the KLayout deck report zero errors, netgen reports a match, and Magic
extracts 262 fF of wiring. The first drawing broke two met3 rules: a landing pad of
0.4 by 0.4 um is under the 0.24 um2 minimum area of met3, so landings are 0.4 by
0.7 um.

**Row.** `benches/rgc_level.sp` makes vbp and vbn from kit diodes (pfet W=4 L=2,
nfet W=0.42 L=8) fed by ideal 400 nA sources. It joins gc to ga, drains x at
12.7 uA and holds d at 1.0 V. It prints x less the VGS of a kit copy of the amplifier
input at 400 nA. On the extracted layout this is 3.92, 6.84 and 1.71 mV at tt,
ss_cold and ff_hot, with x at 409, 472 and 340 mV. The window is -10 to 12 mV. With
the input drawn at half its width, the schematic gave 32.3 mV at tt. Over d from 0.7
to 1.3 V, x moves by 8.9, 11.6 and 23.7 uV (printed as x_shift_uv, which no row
judges).

**Planted fault.** `tests/faults/rgc_detector_gate.patch` draws XMD's gate on ga
instead of x. LVS catches it: "in the layout, port x lacks 1 nfet_01v8_lvt gate;
in the layout, port ga also has 1 nfet_01v8_lvt gate".

**Open.** The input group has no dummy devices at its ends.
