BURCA compliance: full scale as out sweeps 0.7 to 1.3 V
* ==============================================================================
* compliance.sp  full-scale shift over the output range
* ==============================================================================
.include ../spice/burca_core.spice
.include include/core_conditions.spice
.param code = 127
.include include/static_code.spice

* output forced through a probe
vforce force  0      0.9
vout   force  out    0

xdut iref out dump sel_t6 sel_t5 sel_t4 sel_t3 sel_t2 sel_t1 sel_t0 sel_b3 sel_b2 sel_b1 sel_b0
+     0 go go gd gd gr gr y y avdd 0 dvdd burca_core
.include include/control_guess.spice

* The boost's detector nodes and the clamps slow Newton down at ss_cold, where
* the default iteration limits fell back to a transient operating point.
.control
set num_threads=1
option klu itl1=2000 itl2=1000
save i(vout)
dc vforce 0.7 1.3 0.01
let iout = i(vout)
let shift_na = (vecmax(iout) - vecmin(iout)) * 1e9
let full_scale_ua = mean(iout) * 1e6
echo "fs_shift_na = $&shift_na"
echo "full_scale_ua = $&full_scale_ua"
.endc
.end
