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

* Loop nodes at code 127 along the supply: the out cascode's gate at full scale,
* the empty dump's, and A1's held level
.nodeset v(go)={1.034 - 0.67 * (vdd - 1.8)} v(gd)={0.827 - 0.90 * (vdd - 1.8)}
+        v(gr)={0.9 - 0.78 * (vdd - 1.8)}

* Each 10 mV point is its own operating point from the first guesses. A .dc
* sweep stepped from the last point failed Newton at every step on the extracted
* blocks and fell back to gmin stepping, over 20 minutes a corner. The boost's
* detector nodes and the clamps also need the raised iteration limit at ss_cold.
.control
set num_threads=1
option klu itl1=2000
let iout = vector(61)
let k = 0
while k < 61
  let level = 0.7 + 0.01 * k
  alter vforce dc = $&level
  op
  let iout[k] = i(vout)
  let k = k + 1
end
let shift_na = (vecmax(iout) - vecmin(iout)) * 1e9
let full_scale_ua = mean(iout) * 1e6
echo "fs_shift_na = $&shift_na"
echo "full_scale_ua = $&full_scale_ua"
.endc
.end
