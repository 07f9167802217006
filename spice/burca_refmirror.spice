* ==============================================================================
* burca_refmirror.spice  reference input mirror with its regulation loop
* ==============================================================================
* ga (A1 side) and gc (Mci and Mcc gates) are one net in the core. They are
* separate ports only so that the stability testbench can open the loop there.
* pd, pdb, pre and preb come from burca_pdctl on avdd levels, and ramp and xhigh
* go back to it. replica carries the held gate level to the regulated cascodes.

.subckt burca_refmirror xref y icopy ga gc vbp vbpc vbn pd pdb pre preb ramp xhigh replica avdd avss

* ------------------------------------------------------------------------------
* Regulation amplifier A1 and its dominant pole
* ------------------------------------------------------------------------------
xa1 a1in aout vbp vbpc vbn avdd avss burca_amp
* 7.2 pF puts the loop near 0.2 MHz, below the Mci pole at xref, which a 1 pF
* route on iref pulls down. 4.2 pF left 48 degrees at ff_hot with that route.
XCA hold avss sky130_fd_pr__cap_mim_m3_1 W=60 L=60

* A1 is cut from the held capacitor while powered down. Its lvt input leaked
* 0.6 nA there at ff_hot and emptied the capacitor within a 40 ms frame.
XAON  aout   pdb    hold   avss sky130_fd_pr__nfet_01v8     W=2    L=1    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ with XAOP 3 to 5.4 kohm over the corners, a zero above 4 MHz
XAOP  aout   pd     hold   avdd sky130_fd_pr__pfet_01v8_lvt W=4    L=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58   $ lvt: at ss_cold the gate level of 1.04 V leaves a plain PMOS and the NMOS nearly off

* Opens in power-down, so the capacitor keeps its gate level while gc is pulled
* off. gc follows y down over the 1 us entry rather than going to avss at once,
* and both end at avss. Pulled straight to avss it gave the same 2.2 uA entry
* spike on out (upset bench, ff_hot), whose cause is not known.
XHN   hold   pdb    ga     avss sky130_fd_pr__nfet_01v8     W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ gate-node switch, minimum width, L=0.5 for leakage
XHP   hold   pd     ga     avdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ passes the upper part of the 0.76 to 1.04 V gate level
XGOFF gc     pd     y      avss sky130_fd_pr__nfet_01v8     W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ takes Mci and Mcc down with y, off in power-down

* ------------------------------------------------------------------------------
* Follower Mci and copy cascode Mcc
* ------------------------------------------------------------------------------
* 140 nA each, gm/ID 25 (nfet_01v8_lvt L=1): lvt keeps ga under the amplifier's
* 1.24 V swing limit at ss and -20 C. Mcc matches Mci so icopy sits at xref.
XMCI y gc xref avss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCC pin gc icopy avss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Keeps Ib flowing while ga is low, so the loop cannot rest with Ib = 0 and Iu 17 %
* low. In regulation its VGS is 0.40 to 0.42 V, under threshold, and it carries at
* most 3 nA (ff_hot). That share leaves Ib unchanged, since it sits beside Mcc.
XMSB pin vbn icopy avss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Cascoded PMOS 1:1 mirror, Ib into y
* ------------------------------------------------------------------------------
* W=8 L=2 keeps VSG near 1.0 V at 140 nA (pfet_01v8 L=2, weak inversion), so pin
* leaves Mcc 0.09 V of drain voltage at ss_cold (pin 0.55 V, icopy 0.46 V). Four
* times the gate area lowered noise by 1 pA/rtHz but moved the pole at pin under
* 1 MHz, and supply ripple at 100 kHz rose from 12.6 to 20.0 nA at ss_cold.
XP1 p1 pin avdd avdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XP2 pin vbpc p1 avdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XP3 p3 pin avdd avdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XP4 y vbpc p3 avdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6

* ------------------------------------------------------------------------------
* Start-up diode
* ------------------------------------------------------------------------------
* Conducts while xref is a threshold above y at power-up, reverse biased after.
* In power-down its gate is pulled off, so the reference current takes the
* replica. The gate is switched rather than the channel, so that no node sits
* between an off and an on channel, where operating points converged poorly.
XSUGN xref   pdb    sugate avss sky130_fd_pr__nfet_01v8     W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ gate-node switch, minimum width
XSUGP xref   pd     sugate avdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ as XSUGN, for xref up to 0.8 V at ss_cold
XSUGO sugate pd     avss   avss sky130_fd_pr__nfet_01v8     W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ start-up diode off in power-down
XSU   xref   sugate y      avss sky130_fd_pr__nfet_01v8     W=0.42 L=1    ad=0.122 as=0.122 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* y at avss stops every unit and bias copy, and with them every current of the DAC
XPDY  y      pd     avss   avss sky130_fd_pr__nfet_01v8     W=0.42 L=4    ad=0.122 as=0.122 pd=1.42  ps=1.42   $ weak, so y falls over about 1 us

* The reference current runs through a replica of the loop's gate level, the
* A1 input at its trip point under an Mci at Ib, both at the density they have
* in regulation. The held capacitor then wakes within 10 mV of its level.
XRTN  xref   pd     replica avss sky130_fd_pr__nfet_01v8    W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ switch into the replica, carries the 1 uA
XRTP  xref   pdb    replica avdd sky130_fd_pr__pfet_01v8    W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ as XRTN, for the replica level near 1 V
XRGN  hold   pre    replica avss sky130_fd_pr__nfet_01v8    W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ presets the held capacitor, until the first wake only
XRGP  hold   preb   replica avdd sky130_fd_pr__pfet_01v8    W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ as XRGN
XRPD  replica pdb    avss   avss sky130_fd_pr__nfet_01v8    W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ holds the idle replica at avss
XRD1  replica replica rmid  avss sky130_fd_pr__nfet_01v8_lvt W=10  L=1    ad=2.9   as=2.9   pd=20.58 ps=20.58  $ Mci at 1 uA, five times its width
XRD2  rmid   rmid   avss   avss sky130_fd_pr__nfet_01v8_lvt W=20   L=1    ad=5.8   as=5.8   pd=40.58 ps=40.58  $ A1 input at 1 uA, 2.5 times its width

* ------------------------------------------------------------------------------
* Wake
* ------------------------------------------------------------------------------
* A plain release leaves xref to the start-up diode, A1 sees it far above its
* trip point and pulls ga down, and y overshoots by three times full scale. The
* wake therefore shorts xref to y while y charges, which makes the reference
* section a diode at the operating point. A copy of Iu ramps the short's gate
* down once y is up, so the short opens slowly and xref falls to its level
* without kicking y. A1 regulates the copy node until then, since icopy sits
* where xref will settle.
XPRE  ramp   pdb    avdd   avdd sky130_fd_pr__pfet_01v8     W=1    L=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ precharges 0.8 pF to avdd in about 50 ns
XDIS  ramp   y      avss   avss sky130_fd_pr__nfet_01v8     W=0.5  L=16   ad=0.145 as=0.145 pd=1.58  ps=1.58   $ array unit, Iu
XCR   ramp   avss sky130_fd_pr__cap_mim_m3_1 W=20 L=20                                                              $ 0.8 pF, about 1 V in 8 us
XSGN  ramp   pdb    sgate  avss sky130_fd_pr__nfet_01v8     W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ passes the ramp to the short, gate load only
XSGP  ramp   pd     sgate  avdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ as XSGN, for the ramp near avdd
XSGO  sgate  pd     avss   avss sky130_fd_pr__nfet_01v8     W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ no short while powered down
XSH   xref   sgate  y      avss sky130_fd_pr__nfet_01v8     W=1    L=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 1.2 uA at tens of mV; W=0.42 L=2 left 1.32 uA of overshoot at ss_cold

* Balanced inverter, trips near 0.9 V, after the short is off
XI1N  a1on   ramp   avss   avss sky130_fd_pr__nfet_01v8     W=0.42 L=1    ad=0.122 as=0.122 pd=1.42  ps=1.42   $ L=1 a side keeps the trip point near 0.9 V
XI1P  a1on   ramp   avdd   avdd sky130_fd_pr__pfet_01v8     W=0.42 L=1    ad=0.122 as=0.122 pd=1.42  ps=1.42   $ matches XI1N
XI2N  a1off  a1on   avss   avss sky130_fd_pr__nfet_01v8     W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum inverter
XI2P  a1off  a1on   avdd   avdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum inverter

* A1 input
XTXN  xref   a1on   a1in   avss sky130_fd_pr__nfet_01v8     W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ drives A1's gate only, minimum width
XTXP  xref   a1off  a1in   avdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ as XTXN
XTCN  icopy  a1off  a1in   avss sky130_fd_pr__nfet_01v8     W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ as XTXN, closed during the wake
XTCP  icopy  a1on   a1in   avdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ as XTCN

* ------------------------------------------------------------------------------
* Regulation detector
* ------------------------------------------------------------------------------
* A copy of A1's input at 1/38 of its density against a load of Iu/2. xhigh
* rises once xref is about 60 mV over the trip point (by that ratio), which a
* returning reference source causes. burca_pdctl then runs an entry and a wake,
* before A1 can empty its capacitor into the start-up state.
XDET  det    xref   dets   avss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2    ad=0.122 as=0.122 pd=1.42  ps=1.42   $ A1 input at 10 nA at the trip point
XDEN  dets   pdb    avss   avss sky130_fd_pr__nfet_01v8     W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ opens in power-down, where xref sits at the replica level
XDL   det    vbp    avdd   avdd sky130_fd_pr__pfet_01v8     W=1    L=4    ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 1/8 of the vbp diode, 50 nA
XDPU  det    pdb    avdd   avdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ holds det high while powered down
XXN   xhigh  det    avss   avss sky130_fd_pr__nfet_01v8     W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum inverter
XXP   xhigh  det    avdd   avdd sky130_fd_pr__pfet_01v8     W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum inverter

.ends burca_refmirror
