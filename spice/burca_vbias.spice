* ==============================================================================
* burca_vbias.spice  amplifier and cascode bias from the unit current
* ==============================================================================
* Every bias is a diode fed by copies of Iu on y, so none follows avdd and all
* scale with the reference current over corners.

.subckt burca_vbias y vbp vbpc vbn avdd avss

* ------------------------------------------------------------------------------
* Unit copies, 4 Iu into the load diode
* ------------------------------------------------------------------------------
* Array unit size, nfet_01v8 W=0.5 L=16: tracks Iu without a drawn match
XNP0 vbp y avss avss sky130_fd_pr__nfet_01v8 W=0.5 L=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNP1 vbp y avss avss sky130_fd_pr__nfet_01v8 W=0.5 L=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNP2 vbp y avss avss sky130_fd_pr__nfet_01v8 W=0.5 L=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNP3 vbp y avss avss sky130_fd_pr__nfet_01v8 W=0.5 L=16 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Load diode, the size of every amplifier load: 400 nA, gm/ID 14 (pfet_01v8 L=2)
XPB vbp vbp avdd avdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Cascode gate, 4 Iu from a load copy
* ------------------------------------------------------------------------------
XPN vbn vbp avdd avdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Strong inversion at 400 nA puts vbn at 0.77 to 0.86 V (nfet_01v8 L=8 table, gm/ID 8)
XNB vbn vbn avss avss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* PMOS cascode gate, one Iu
* ------------------------------------------------------------------------------
XNC vbpc y avss avss sky130_fd_pr__nfet_01v8 W=0.5 L=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Series pair W=0.42 L=8, a W/L 150 times below the mirror's, puts vbpc 150 to
* 220 mV under vbp (pfet_01v8 L=20 at W=0.42 fails the model check at ss)
XPC vbpc vbpc pc avdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPCT pc vbpc avdd avdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends burca_vbias
