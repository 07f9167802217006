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
* level of XMC at 25 nA, which the replica stack below sets at every corner.
* At code 0 it carries 60 to 150 nA and holds ga, so the loop gain there is only
* 8 to 14 dB. From code 1 up it carries under 20 nA.
XPK   clamp  vbp    avdd  avdd  sky130_fd_pr__pfet_01v8     W=0.5 L=4   ad=0.145 as=0.145 pd=1.58  ps=1.58   $ 1/16 of the vbp diode's W/L, 25 nA
XRK   clamp  clamp  rgate avss  sky130_fd_pr__nfet_01v8_lvt W=1   L=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ replica of XMK
XRC   rgate  rgate  rx    avss  sky130_fd_pr__nfet_01v8_lvt W=8   L=0.5 ad=2.32  as=2.32  pd=16.58 ps=16.58  $ replica of XMC at 25 nA
XRI   rx     rx     avss  avss  sky130_fd_pr__nfet_01v8_lvt W=8   L=1   ad=2.32  as=2.32  pd=16.58 ps=16.58  $ replica of the amplifier input, x less 0.05 to 0.07 V
XMK   avdd   clamp  ga    avss  sky130_fd_pr__nfet_01v8_lvt W=1   L=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ same size as XRK

.ends burca_rgc
