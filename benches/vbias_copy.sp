BURCA vbias_copy: current of a kit copy of the vbn diode over the unit current
* ==============================================================================
* vbias_copy.sp  burca_vbias alone, with y at the unit's gate level
* ==============================================================================
* The bench holds y where a unit of the array (nfet_01v8 W=0.5 L=16) carries
* Iu = 100 nA: a kit device of that size, diode-connected and fed by an ideal
* 100 nA. Four unit copies then feed the load diode XPB, XPN copies it into the
* vbn diode XNB, and a kit copy of XNB (W=0.42 L=8) with its drain held at vbn
* draws what XNB draws. The figure is that current over Iu, near 4 at every
* corner: a unit copy missing gives 3, a load diode or vbn diode of the wrong
* size scales it, and XPN missing leaves none.
* vbpc_mv, vbp less vbpc, is printed beside it (150 to 220 mV by design).
.include ../spice/burca_vbias.spice

.param iu = 100n

xdut y vbp vbpc vbn avdd 0 burca_vbias

vavdd avdd 0 {vdd}

* y at the unit's gate level
xunit y y 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
iunit avdd y {iu}

* Copy of the vbn diode, its drain held at vbn by an ideal follower
xcopy dcopy vbn 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
ecopy dn 0 vbn 0 1
vcopy dn dcopy 0

.control
set num_threads=1
save v(y) v(vbp) v(vbpc) v(vbn) i(vcopy)
op
let ratio = i(vcopy) / 100n
let vbpc_mv = (v(vbp) - v(vbpc)) * 1000
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let y_v = v(y)
echo "vbn_copy_ratio = $&ratio"
echo "vbpc_mv = $&vbpc_mv"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "y_v = $&y_v"
.endc
.end
