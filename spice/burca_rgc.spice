* ==============================================================================
* burca_rgc.spice  regulated cascode for a summing node
* ==============================================================================

.subckt burca_rgc x d ga gc vbp vbpc vbn vpre pre preb avdd avss

* gm/ID 18 and VDSAT 0.09 V at 12.7 uA (nfet_01v8_lvt L=0.5 table). The lvt
* device is used because an nfet_01v8 gate would reach 1.28 V at full scale at
* ss cold, outside the amplifier's high-gain range.
XMC   d    gc   x    avss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

XAMP  x    ga   vbp  vbpc vbn  avdd avss burca_amp

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
* 2.6 pF sets the crossover near 0.5 MHz, under the summing-node pole at code 1.
* It also holds the wake overshoot from an empty node to about 40 nA, which is
* the amplifier current times Cx/Cc.
XCC   ga   avss sky130_fd_pr__cap_mim_m3_1 W=36 L=36

* ------------------------------------------------------------------------------
* Low clamp of the amplifier output
* ------------------------------------------------------------------------------
* A full-scale step down leaves x high, drained only by the keep-alive stack, and
* ga falls to the rail. A unit switched in next then pulls x to ground, and the
* current waits about 2.5 us for ga to slew back. XMK holds ga near the gate
* level of XMC at 100 nA, which the replica stack below sets at every corner, so
* a one-unit wake needs no slew. At the code that empties the node the clamp
* holds ga against the amplifier and leaves the loop 4 to 7 dB of gain.
XPK   clamp  vbp    avdd  avdd  sky130_fd_pr__pfet_01v8     W=2    L=4    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 1/4 of the vbp diode's W/L, 100 nA
XRK   clamp  clamp  rgate avss  sky130_fd_pr__nfet_01v8_lvt W=4    L=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58   $ replica of XMK, wide for headroom at ss_cold
XRC   rgate  rgate  rx    avss  sky130_fd_pr__nfet_01v8_lvt W=8    L=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ replica of XMC at the clamp current
XRI   rx     rx     avss  avss  sky130_fd_pr__nfet_01v8_lvt W=8    L=1    ad=2.32  as=2.32  pd=16.58 ps=16.58  $ replica of the amplifier input, 39 mV under x at full scale, 73 mV when empty (tt)
XMK   avdd   clamp  ga    avss  sky130_fd_pr__nfet_01v8_lvt W=4    L=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58   $ same size as XRK

* ------------------------------------------------------------------------------
* Slew boost
* ------------------------------------------------------------------------------
* A large step onto a starved node pulls x down within nanoseconds, the unit
* drains go into triode, and their channel charge kicks the gate line y. The
* load alone slews ga at 0.15 V/us, so such a step took 2 to 4.4 us. XMD copies
* the amplifier input and outvotes its 50 nA load until x sits 47 to 63 mV low.
* det then rises, XMI pulls detb down, and XMBS passes 12.8 uA onto ga until x
* is back. The boost answers 60 to 70 ns after the step, so the kick on y is not
* prevented, but y no longer overshoots by much when x returns. The boost source
* has its own diode, because switching a source that hangs on vbp kicked every
* amplifier load, A1's included, and moved y.
XMD   det    x      avss  avss  sky130_fd_pr__nfet_01v8_lvt W=8    L=1    ad=2.32  as=2.32  pd=16.58 ps=16.58  $ copy of the amplifier input
XMDL  det    vbp    avdd  avdd  sky130_fd_pr__pfet_01v8     W=1    L=4    ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 1/8 of the load, 50 nA
XMI   detb   det    avss  avss  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ inverts det against XMIL
XMIL  detb   vbp    avdd  avdd  sky130_fd_pr__pfet_01v8     W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 100 nA, only while boosting
XBN   vbb    vbn    avss  avss  sky130_fd_pr__nfet_01v8     W=0.42 L=8    ad=0.122 as=0.122 pd=1.42  ps=1.42   $ copy of the vbn diode, 400 nA
XBD   vbb    vbb    avdd  avdd  sky130_fd_pr__pfet_01v8     W=4    L=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ boost bias diode
XMBP  bnode  vbb    avdd  avdd  sky130_fd_pr__pfet_01v8     W=128  L=2    ad=37.12 as=37.12 pd=256.6 ps=256.6  $ 32 diodes, 12.8 uA
XMBS  ga     detb   bnode avdd  sky130_fd_pr__pfet_01v8     W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ switch on the drain side

* ------------------------------------------------------------------------------
* Preset
* ------------------------------------------------------------------------------
* Until the first wake the compensation capacitor starts empty, and a power-up
* with pd held high then overshot by 2.3 uA. While pre is high the replica of
* the reference loop's gate level, which sits near this gate level at about
* 1 uA of output, charges the capacitor instead.
XPSN  ga     pre    vpre  avss  sky130_fd_pr__nfet_01v8     W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum, off in operation
XPSP  ga     preb   vpre  avdd  sky130_fd_pr__pfet_01v8     W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ as XPSN, for the upper part of the level

.ends burca_rgc
