# Layout of burca_vbias

**What is drawn.** `scripts/draw_burca_vbias.py` writes `build/gds/burca_vbias.gds`,
100.48 by 16.52 um (1660 um2). It imports the row-and-channel engine of
`scripts/draw_burca_rgc.py` (see rgc-layout.md), so a change to that engine moves
this layout too.

- NMOS row, over the avss p-tap rail: XNP0 to XNP3 and XNC, the five unit copies at
  the array's size (W=0.5 L=16), side by side in one orientation, then XNB.
- PMOS row, in one n-well under the avdd n-tap rail: the load diode XPB beside its
  copy XPN, then XPC and XPCT.
- Channel: vbp, vbpc, vbn, y and pc on met2 tracks.

**Pins.** y is its track run out to the right edge, toward the array's gate line.
vbp, vbpc and vbn are met4 risers from their tracks to the bottom edge. avss and avdd
are the met1 rails.

**Checks.** `signoff run signoff/burca_vbias.toml` gives SIGNOFF PASS. Both Magic's
full rules and the KLayout deck report zero errors, netgen reports a match, and
Magic extracts 177 fF of wiring.

**Row.** `benches/vbias_copy.sp` holds y with a kit unit diode (nfet W=0.5 L=16) fed
by an ideal 100 nA. A kit copy of the vbn diode (W=0.42 L=8) has its drain held at
vbn by an ideal follower. The row is that copy's current over Iu, with a window of
3.6 to 4.4. On the extracted layout it is 3.998, 3.954 and 4.039 at tt, ss_cold and
ff_hot. With one unit copy removed from the schematic it was 3.002 at tt. vbp less
vbpc is printed beside it (188, 153 and 217 mV) but judged by no row, so the vbpc
branch (XNC, XPC, XPCT) is checked by LVS alone.

**Open.** The PMOS row uses about a third of the width that the five long unit
copies set, so the n-well and the avdd rail run mostly over empty ground.
