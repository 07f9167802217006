* ==============================================================================
* burca_amp.spice  cascoded common-source regulation amplifier
* ==============================================================================

.subckt burca_amp in out vbp vbpc vbn avdd avss

* ------------------------------------------------------------------------------
* Input and cascode
* ------------------------------------------------------------------------------
* gm/ID 25 at 50 nA/um (nfet_01v8_lvt L=1 table). VGS at 400 nA sets the
* summing node: 0.41 V at tt, 0.47 V at ss cold, 0.34 V at ff hot.
XMIN  mid  in   avss avss sky130_fd_pr__nfet_01v8_lvt W=8 L=1   ad=2.32 as=2.32 pd=16.58 ps=16.58

* gm/ID 23 at 100 nA/um (nfet_01v8 L=0.5 table), 0.22 V under the vbn diode
XMCN  out  vbn  mid  avss sky130_fd_pr__nfet_01v8     W=4 L=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Load
* ------------------------------------------------------------------------------
* 1:1 copy of the vbp diode, gm/ID 16 and gm/gds 650 (pfet_01v8 L=2 table)
XMP   out  vbp  avdd avdd sky130_fd_pr__pfet_01v8     W=4 L=2   ad=1.16 as=1.16 pd=8.58  ps=8.58

* vbpc is not connected. A PMOS cascode would take about 0.3 V off the top of
* the output range at ss cold, and the plain load already gives 60 dB.

.ends burca_amp
