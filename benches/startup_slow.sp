BURCA slow start-up: supply ramped over 10 ms, static code 64
* ==============================================================================
* startup_slow.sp  core currents after a slow supply ramp
* ==============================================================================
.include ../spice/burca_core.spice
.param code = 64

* supply ramped over 10 ms; the reference mirror sits on avdd and ramps with it
vsup   sup    0      pwl(0 0 10m {vdd})
rsup   sup    avdd   1
vdsup  dsup   0      pwl(0 0 10m {dvdd})
rdsup  dsup   dvdd   1
.include include/ref_source.spice
vdump  avdd   dump   0

* output held at 0.9 V through a probe
vforce force  0      0.9
vout   force  out    0

.include include/static_code.spice

xdut iref out dump sel_t6 sel_t5 sel_t4 sel_t3 sel_t2 sel_t1 sel_t0 sel_b3 sel_b2 sel_b1 sel_b0
+     0 go go gd gd gr gr y y avdd 0 dvdd burca_core

.control
set num_threads=1
option klu method=gear
save i(vout) i(vdump)
tran 1u 10.5m
meas tran start_out avg i(vout) from=10.3m to=10.5m
meas tran start_dump avg i(vdump) from=10.3m to=10.5m
let out_error = abs(start_out - 6.4u)
let dump_error = abs(start_dump - 6.3u)
let error_pct = max(out_error, dump_error) / 12.7u * 100
echo "error_pct = $&error_pct"
.endc
.end
