BURCA refmirror_ratio: current of the PMOS mirror's output over its input
* ==============================================================================
* refmirror_ratio.sp  burca_refmirror alone, loop nodes held at their levels
* ==============================================================================
* The mirror's input is the current that Mcc (with XMSB) draws through XP1/XP2
* at pin, read where it leaves at icopy. Its output is what XP4 drives into y,
* read as the current leaving at y plus the current that Mci passes on to xref.
* xref and icopy sit at A1's trip point, the VGS of a kit copy of its input at
* 400 nA. gc and ga sit where a kit copy of Mcc carries 140 nA from that level,
* and y where a unit of the array carries 100 nA. vbp and vbn come from kit
* diodes as burca_vbias makes them, and vbpc is 185 mV under vbp. Power-down
* is released (pd and pre low) and ramp rests at avss, as after a wake.
.include ../spice/burca_amp.spice
.include ../spice/burca_refmirror.spice

.param ibias = 400n icopy = 140n iu = 100n cascode = 0.185

xdut xref y icopy gc gc vbp vbpc vbn 0 avdd 0 avdd 0 xhigh replica avdd 0 burca_refmirror

vavdd avdd 0 {vdd}

* A1's trip point, held at xref and icopy
xin   trip trip 0 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
iin   avdd trip {ibias}
exref xrefs  0 trip 0 1
vxref xrefs  xref 0
ecopy icopys 0 trip 0 1
vcopy icopys icopy 0

* Gate of Mci and Mcc
etrip tripc 0 trip 0 1
xgc   gate gate tripc 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
igc   avdd gate {icopy}
egc   gc 0 gate 0 1

* Array gate line
xunit unit unit 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
iunit avdd unit {iu}
ey    ys 0 unit 0 1
vy    ys y 0

* Bias
xbp   vbp vbp avdd avdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibp   vbp 0 {ibias}
vbpc  vbp vbpc {cascode}
xbn   vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
ibn   avdd vbn {ibias}

.control
set num_threads=1
save i(vxref) i(vcopy) i(vy) v(xref) v(y) v(gc) v(xdut.pin)
op
let input_na  = -i(vcopy) * 1e9
let output_na = -(i(vy) + i(vxref)) * 1e9
let ratio = output_na / input_na
echo "mirror_ratio = $&ratio"
echo "input_na = $&input_na"
echo "output_na = $&output_na"
echo "xref_v = $&v(xref)"
echo "y_v = $&v(y)"
echo "gc_v = $&v(gc)"
echo "pin_v = $&v(xdut.pin)"
.endc
.end
