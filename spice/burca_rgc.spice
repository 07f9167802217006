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

.ends burca_rgc
