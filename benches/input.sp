BURCA input: reference input resistance at DC and 10 kHz
* ==============================================================================
* input.sp  small-signal impedance at iref, code 127
* ==============================================================================
.include ../spice/burca_core.spice
.include include/core_conditions.spice
.param code = 127
.include include/static_code.spice

* output held at 0.9 V through a probe
vforce force  0      0.9
vout   force  out    0

* test current into iref, on top of the bench's reference
iprobe 0      iref   dc 0 ac 1

xdut iref out dump sel_t6 sel_t5 sel_t4 sel_t3 sel_t2 sel_t1 sel_t0 sel_b3 sel_b2 sel_b1 sel_b0
+     0 go go gd gd gr gr y y avdd 0 dvdd burca_core
.include include/control_guess.spice

* The default iteration limit fell back to a transient operating point at
* ss_cold once the slew boost was in.
.control
set num_threads=1
option klu itl1=2000
ac dec 10 1 1meg
let z = mag(v(iref))
meas ac z_dc find z at=1
meas ac z_10k find z at=10k
meas ac z_100k find z at=100k
let rin_dc_kohm = z_dc / 1e3
let rin_10k_kohm = z_10k / 1e3
let rin_100k_kohm = z_100k / 1e3
echo "rin_dc_kohm = $&rin_dc_kohm"
echo "rin_10k_kohm = $&rin_10k_kohm"
echo "rin_100k_kohm = $&rin_100k_kohm"
.endc
.end
