BURCA model: PMOS mirror ratio, input current and supply step at full scale
* ==============================================================================
* core.sp  core at code 127, operating point and avdd step
* ==============================================================================
.include header.spice
.include cells.spice
.include parents.spice
.param code = 127

* Same instance order as the linearity deck, so the same draws at a seed
xdut iref out dump sel_t6 sel_t5 sel_t4 sel_t3 sel_t2 sel_t1 sel_t0 sel_b3 sel_b2 sel_b1 sel_b0
+    go go gd gd gr gr y y avdd avss burca_core

vsup   supc   0      dc {vdd} ac 1
vstep  sup    supc   0
rsup   sup    avdd   1
vgnd   avss   0      0
.include include/ref_source.spice

vload  load   0      0.9
rload  load   outl   10k
vout   outl   out    0
vdump  avdd   dump   0
.include include/static_code.spice

.control
set num_threads=1
set numdgt=12
option itl1=2000
op
let mirror_in = @m.xdut.xref.xp2.msky130_fd_pr__pfet_01v8[id]
let mirror_out = @m.xdut.xref.xp4.msky130_fd_pr__pfet_01v8[id]
let mirror_ratio = mirror_out / mirror_in
let iin = abs(@m.xpro2.msky130_fd_pr__pfet_01v8[id])
let full_scale = i(vout)
print mirror_ratio
print iin
print full_scale

* avdd 20 mV either side of its corner value
dc vstep -0.02 0.02 0.04
let supply_slope = (i(vout)[1] - i(vout)[0]) / 0.04
print supply_slope

* Small-signal full-scale movement for 50 mV on avdd, against frequency
ac dec 10 10 10meg
let ripple_na = mag(i(vout)) * 50e-3 * 1e9
wrdata ripple_ac.txt ripple_na
.endc
.end
