* ==============================================================================
* burca_pdctl.spice  power-down input and wake sequencer
* ==============================================================================
* pda and pdb are the internal power-down state that burca_refmirror obeys, pre
* and preb the preset of the held gate levels. All outputs are on avdd levels.

.subckt burca_pdctl pd pda pdb pre preb ramp xhigh y avdd dvdd avss

* ------------------------------------------------------------------------------
* Complement on dvdd
* ------------------------------------------------------------------------------
XIN   pdn    pd     avss   avss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ one gate load on dvdd, L=0.5 for leakage
XIP   pdn    pd     dvdd   dvdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ matches XIN

* ------------------------------------------------------------------------------
* Cross-coupled shift to avdd
* ------------------------------------------------------------------------------
* The pull-downs outdrive the L=2 loads with dvdd at 1.62 V and avdd at 1.98 V
* at ss and -20 C. Nothing here carries current once the state is set.
XSN1  pdbl   pd     avss   avss sky130_fd_pr__nfet_01v8 W=1    L=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ W=1 outdrives the L=2 load
XSN2  pdl    pdn    avss   avss sky130_fd_pr__nfet_01v8 W=1    L=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ matches XSN1
XSP1  pdbl   pdl    avdd   avdd sky130_fd_pr__pfet_01v8 W=0.42 L=2   ad=0.122 as=0.122 pd=1.42 ps=1.42   $ L=2 keeps the load weak
XSP2  pdl    pdbl   avdd   avdd sky130_fd_pr__pfet_01v8 W=0.42 L=2   ad=0.122 as=0.122 pd=1.42 ps=1.42   $ matches XSP1

* ------------------------------------------------------------------------------
* Ramp levels
* ------------------------------------------------------------------------------
* full: the wake ramp is precharged to within a PMOS threshold of avdd, so the
* short and the copy-node input are set up for a whole wake. settled: the ramp
* has run down after a wake and the short is off.
XFP   fullb  ramp   avdd   avdd sky130_fd_pr__pfet_01v8 W=1    L=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ strong, so the trip point sits high
XFN1  fullb  ramp   fn     avss sky130_fd_pr__nfet_01v8 W=0.42 L=8   ad=0.122 as=0.122 pd=1.42 ps=1.42   $ weak series pair, trips at 0.9 V (tt) to 1.1 V (ff)
XFN2  fn     ramp   avss   avss sky130_fd_pr__nfet_01v8 W=0.42 L=8   ad=0.122 as=0.122 pd=1.42 ps=1.42   $ as XFN1
XF2P  full   fullb  avdd   avdd sky130_fd_pr__pfet_01v8 W=0.42 L=4   ad=0.122 as=0.122 pd=1.42 ps=1.42   $ slow rise on XCF, while the ramp goes on to avdd
XF2N  full   fullb  avss   avss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XCF   full   avss   sky130_fd_pr__cap_mim_m3_1 W=4 L=4                                                      $ delay of full
XLP   settled ramp  avdd   avdd sky130_fd_pr__pfet_01v8 W=0.42 L=4   ad=0.122 as=0.122 pd=1.42 ps=1.42   $ weak, trips at 0.6 V
XLN   settled ramp  avss   avss sky130_fd_pr__nfet_01v8 W=1    L=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ strong, trips near an NMOS threshold

* ------------------------------------------------------------------------------
* Entry state
* ------------------------------------------------------------------------------
* Set by pd, or as xref leaves regulation once a wake has settled. Cleared with
* pd low once the ramp is full, so a pd pulse or an upset of any length runs a
* whole entry and then the ordinary wake. entry is a charge on XCH rather than a
* latch: a latch left a metastable operating point at which Newton settled with
* the DAC half powered down. The weak reset with pd low and the ramp run down
* defines the awake state. A pulse either stops short of pdb's trip point and
* is dropped, or passes it and is then kept by XHK until the ramp is full, so no
* pulse stops an entry halfway. Without XHK, pulses of 6 to 24 ns did that. A
* slow set, which dropped pulses of up to 40 ns, was too slow for xhigh at
* ss_cold, where A1 emptied its capacitor first.
* xhigh reaches the entry through XCX, so the detector takes no part in an
* operating point. While it did, its loop through the whole DAC stopped Newton
* at ss_cold in the stability bench. xkick follows a rise of xhigh, however
* slow, since nothing discharges it while the ramp is run down, and it is
* cleared as soon as the ramp lifts.
XCX   xhigh  xkick  sky130_fd_pr__cap_mim_m3_1 W=4 L=4                                                      $ passes a rise of xhigh
XKS   xkick  sttb   avss   avss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ clears xkick while the ramp is up
XSTP  sttb   settled avdd  avdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum inverter
XSTN  sttb   settled avss  avss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum inverter

* setn = not (pdl or (xkick and settled))
XAP1  aoi    pdl    avdd   avdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.42 ps=2.42   $ series pair, twice the width
XAP2  setn   xkick  aoi    avdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.42 ps=2.42   $ as XAP1
XAP3  setn   settled aoi   avdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.42 ps=2.42   $ as XAP1
XAN1  setn   pdl    avss   avss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XAN2  setn   xkick  aon    avss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ series pair, minimum
XAN3  aon    settled avss  avss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ as XAN2
XPLP  pdlb   pdl    avdd   avdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum inverter
XPLN  pdlb   pdl    avss   avss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum inverter

XHS   entry  setn    avdd   avdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.42 ps=2.42   $ fast set, so xhigh isolates A1's capacitor within nanoseconds
XHK   entry  pdb     avdd   avdd sky130_fd_pr__pfet_01v8 W=0.42 L=4   ad=0.122 as=0.122 pd=1.42 ps=1.42   $ keeps a set that has reached pdb, against the weak reset only
XHF1  entry  pdlb    hf     avss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ reset with pd low
XHF2  hf     full   avss   avss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ and the ramp full
XHW1  entry  pdlb    hw     avss sky130_fd_pr__nfet_01v8 W=0.5  L=16  ad=0.145 as=0.145 pd=1.58 ps=1.58   $ weak reset with pd low, far under the set
XHW2  hw     settled avss  avss sky130_fd_pr__nfet_01v8 W=0.5  L=16  ad=0.145 as=0.145 pd=1.58 ps=1.58   $ and the ramp run down
XCH   entry  avss    sky130_fd_pr__cap_mim_m3_1 W=4 L=4                                                      $ keeps entry while the ramp climbs
XBP   pdb    entry  avdd   avdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.42 ps=2.42   $ twice XBN, balances the edges
XBN   pdb    entry  avss   avss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XB2P  pda    pdb    avdd   avdd sky130_fd_pr__pfet_01v8 W=6.72 L=0.5 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ twice XB2N, balances the edges
XB2N  pda    pdb    avss   avss sky130_fd_pr__nfet_01v8 W=3.36 L=0.5 ad=0.974 as=0.974 pd=7.30  ps=7.30  $ eight times minimum, for the switch gates and their routes

* ------------------------------------------------------------------------------
* Held levels primed
* ------------------------------------------------------------------------------
* Comes up clear with the supply and is set by the first wake that settles with
* y up. Until then every entry presets the held gate levels from the replica.
* Once set, an entry leaves them on their capacitors, since the reference source
* may stop during a sleep and the replica would then discharge them. The set
* must win by far at ss_cold: with y near threshold, a keeper of L = 8 left the
* latch bistable, and the core benches' operating points there fell back to
* transient ones.
XMAP  primb  prim   avdd   avdd sky130_fd_pr__pfet_01v8 W=0.42 L=16  ad=0.122 as=0.122 pd=1.42 ps=1.42   $ weak, so the set stack outdrives it with y at its level at ss_cold
XMAN  primb  prim   avss   avss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XMBP  prim   primb  avdd   avdd sky130_fd_pr__pfet_01v8 W=0.42 L=4   ad=0.122 as=0.122 pd=1.42 ps=1.42   $ weak, so prim stays low while the supply ramps
XMBN  prim   primb  avss   avss sky130_fd_pr__nfet_01v8 W=1    L=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ strong, holds prim clear at power-up
XMS1  primb  pdb    ms1    avss sky130_fd_pr__nfet_01v8 W=1    L=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ set stack: awake,
XMS2  ms1    settled ms2   avss sky130_fd_pr__nfet_01v8 W=1    L=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ wake settled
XMS3  ms2    y      avss   avss sky130_fd_pr__nfet_01v8 W=4    L=0.5 ad=1.16  as=1.16  pd=8.58 ps=8.58   $ and y up, wide for y near threshold at ss
XCM1  prim   avss   sky130_fd_pr__cap_mim_m3_1 W=4 L=4                                                      $ holds prim at avss while the supply ramps
XCM2  avdd   primb  sky130_fd_pr__cap_mim_m3_1 W=4 L=4                                                      $ lifts primb with the supply

* pre = pda and not prim
XPRP1 prn    pda    avdd   avdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XPRP2 prn    primb  avdd   avdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XPRN1 prn    pda    prs    avss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ series pair, minimum
XPRN2 prs    primb  avss   avss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ as XPRN1
XPAP  pre    prn    avdd   avdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum inverter
XPAN  pre    prn    avss   avss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum inverter
XPBP  preb   pre    avdd   avdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum inverter
XPBN  preb   pre    avss   avss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum inverter

.ends burca_pdctl
