BURCA model: PMOS mirror ratio, input current and supply step at full scale
* ==============================================================================
* core.sp  core at code 127, operating point and avdd step
* ==============================================================================
.include header.spice
.include cells.spice
.include parents.spice

* Same instance order as the linearity deck, so the same draws at a seed
xdut iref out dump sel_t6 sel_t5 sel_t4 sel_t3 sel_t2 sel_t1 sel_t0 sel_b3 sel_b2 sel_b1 sel_b0
+     0 go go gd gd gr gr y y avdd 0 dvdd burca_core
.include include/control_guess.spice

* Loop nodes at code 127 along the supply, as in the compliance bench: without
* them two of three mismatch samples at ss_cold fell back to transient operating
* points on the extracted blocks
.nodeset v(go)={1.034 - 0.67 * (vdd - 1.8)} v(gd)={0.827 - 0.90 * (vdd - 1.8)}
+        v(gr)={0.9 - 0.78 * (vdd - 1.8)}

.include include/core_conditions.spice
.param code = 127
.include include/static_code.spice

* linearity load
vload  load   0      0.9
rload  load   outl   10k
vout   outl   out    0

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

* Full scale against avdd, small signal from 10 Hz to 10 MHz. The 10 Hz point
* stands for the DC slope. A sweep of avdd 20 mV either side, and an .ac from a
* reset circuit, fell back to transient operating points at ss_cold.
alter vsup acmag = 1
ac dec 10 10 10meg
let supply_slope = real(i(vout)[0])
print supply_slope
let ripple_na = mag(i(vout)) * 50e-3 * 1e9
wrdata ripple_ac.txt ripple_na
.endc
.end
