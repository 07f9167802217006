* ==============================================================================
* burca_refmirror.spice  reference input mirror with its regulation loop
* ==============================================================================
* ga (A1 output) and gc (Mci and Mcc gates) are one net in the core. They are
* separate ports only so that the stability testbench can open the loop there.

.subckt burca_refmirror xref y icopy ga gc vbp vbpc vbn avdd avss

* ------------------------------------------------------------------------------
* Regulation amplifier A1 and its dominant pole
* ------------------------------------------------------------------------------
xa1 xref ga vbp vbpc vbn avdd avss burca_amp
* 7.2 pF puts the loop near 0.2 MHz, below the Mci pole at xref, which a 1 pF
* route on iref pulls down. 4.2 pF left 48 degrees at ff_hot with that route.
XCA ga avss sky130_fd_pr__cap_mim_m3_1 W=60 L=60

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
* leaves Mcc 0.09 V of drain voltage at ss_cold (pin 0.55 V, icopy 0.46 V)
XP1 p1 pin avdd avdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XP2 pin vbpc p1 avdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XP3 p3 pin avdd avdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XP4 y vbpc p3 avdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6

* ------------------------------------------------------------------------------
* Start-up diode
* ------------------------------------------------------------------------------
* Conducts while xref is a threshold above y at power-up, reverse biased after
XSU xref xref y avss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends burca_refmirror
