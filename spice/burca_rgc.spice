* ==============================================================================
* burca_rgc.spice  regulated cascode for a summing node
* ==============================================================================

.subckt burca_rgc x d ga gc vbp vbpc vbn avdd avss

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
* level of XMC at 200 nA, which the replica stack below sets at every corner, so
* a one-unit wake needs no slew and leaves the boost asleep. At the code that
* empties the node the clamp holds ga against the amplifier.
XPK   clamp  vbp    avdd  avdd  sky130_fd_pr__pfet_01v8     W=4   L=4   ad=1.16  as=1.16  pd=8.58  ps=8.58   $ half the vbp diode's W/L, 200 nA
XRK   clamp  clamp  rgate avss  sky130_fd_pr__nfet_01v8_lvt W=1   L=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ replica of XMK
XRC   rgate  rgate  rx    avss  sky130_fd_pr__nfet_01v8_lvt W=8   L=0.5 ad=2.32  as=2.32  pd=16.58 ps=16.58  $ replica of XMC at the clamp current
XRI   rx     rx     avss  avss  sky130_fd_pr__nfet_01v8_lvt W=8   L=1   ad=2.32  as=2.32  pd=16.58 ps=16.58  $ replica of the amplifier input, a little under x
XMK   avdd   clamp  ga    avss  sky130_fd_pr__nfet_01v8_lvt W=1   L=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ same size as XRK

* ------------------------------------------------------------------------------
* Slew boost
* ------------------------------------------------------------------------------
* A large step onto a starved node pulls x down within nanoseconds, and the unit
* drains go into triode and kick the gate line y. The load alone slews ga at
* 0.15 V/us, so the step took 2 to 4.4 us. XMD copies the amplifier input and
* outvotes its 50 nA load until x sits about 80 mV low; det then rises, XMI pulls
* detb down, and XMS lets XMBP add 16 times the load current to ga until x is back.
XMD   det    x      avss  avss  sky130_fd_pr__nfet_01v8_lvt W=8    L=1    ad=2.32  as=2.32  pd=16.58 ps=16.58  $ copy of the amplifier input
XMDL  det    vbp    avdd  avdd  sky130_fd_pr__pfet_01v8     W=1    L=4    ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 1/8 of the load, 50 nA
XMI   detb   det    avss  avss  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ trips near 0.45 V of det
XMIL  detb   vbp    avdd  avdd  sky130_fd_pr__pfet_01v8     W=1    L=2    ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 100 nA, only while boosting
XMS   bsrc   detb   avdd  avdd  sky130_fd_pr__pfet_01v8     W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ boost switch
XMBP  ga     vbp    bsrc  avdd  sky130_fd_pr__pfet_01v8     W=64   L=2    ad=18.56 as=18.56 pd=129.2 ps=129.2  $ 16 loads, 6.4 uA

.ends burca_rgc
