BURCA rgc_level: regulated level of x at full scale against a kit copy of the amplifier input
* ==============================================================================
* rgc_level.sp  burca_rgc alone: where its loop holds the summing node
* ==============================================================================
* The amplifier's input (XMIN, nfet_01v8_lvt W=8 L=1) carries the current of its
* load, a 1:1 copy of the vbp diode, so x settles at the VGS of that device at
* 400 nA. The bench makes the same VGS with a kit device of the same size fed by
* an ideal 400 nA, and prints the difference. It stays within a few mV at every
* corner while the loop holds, and moves when the input or the load is drawn at
* a wrong size (half the input: about +25 mV) or a wire of the loop is lost.
*
* Bias as burca_vbias makes it, from kit diodes fed by ideal bench currents:
* vbp from a pfet_01v8 W=4 L=2 diode at 400 nA, vbn from an nfet_01v8 W=0.42
* L=8 diode at 400 nA. vbpc reaches no device in burca_rgc and is tied to vbp.
* The cascode gate gc is joined to the amplifier output ga, as in burca_top.
* pre is low and preb high, so the preset switches are off; vpre sits mid-rail.
* x is drained by 12.7 uA, the full scale, and d is held at 1.0 V.
.include ../spice/burca_amp.spice
.include ../spice/burca_rgc.spice

.param ifs = 12.7u ibias = 400n vout = 1.0

xdut x d g g vbp vbp vbn vpre 0 avdd avdd 0 burca_rgc

vavdd avdd 0 {vdd}
vd    d    0 {vout}
vvpre vpre 0 0.6
ix    x    0 {ifs}

* Bias diodes
xbp  vbp vbp avdd avdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibp  vbp 0 {ibias}
xbn  vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
ibn  avdd vbn {ibias}

* Copy of the amplifier input at its bias current
xin  xr xr 0 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
iin  avdd xr {ibias}

.control
set num_threads=1
save v(x) v(xr) v(g) i(vd)
op
let x_mv = v(x) * 1000
let offset_mv = (v(x) - v(xr)) * 1000
let ga_v = v(g)
let id_ua = -i(vd) * 1e6
echo "x_mv = $&x_mv"
echo "x_offset_mv = $&offset_mv"
echo "ga_v = $&ga_v"
echo "id_ua = $&id_ua"
dc vd 0.7 1.3 0.6
let x_shift_uv = (v(x)[1] - v(x)[0]) * 1e6
echo "x_shift_uv = $&x_shift_uv"
.endc
.end
