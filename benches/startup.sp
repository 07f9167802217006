BURCA startup: output and dump currents after the supply ramp, code 64
* ==============================================================================
* startup.sp  current error after ramped supplies and reset release
* ==============================================================================
.include ../spice/burca_top.spice
.param ripple = 0 ripple_hz = 100k
.include include/top_conditions.spice
.include include/codes_startup.spice

* Sparse 1.3 is used rather than KLU. ngspice refactors KLU with its first pivot
* order, and on the extracted logic cells Newton then stalls from the supply ramp on.
.control
set num_threads=1
option sparse method=gear
save i(vout) i(vdump)
tran 10n 41u 0 0.1u
meas tran start_out avg i(vout) from=40.4u to=40.9u
meas tran start_dump avg i(vdump) from=40.4u to=40.9u
let out_error = abs(start_out - 6.4u)
let dump_error = abs(start_dump - 6.3u)
let error_pct = max(out_error, dump_error) / 12.7u * 100
echo "error_pct = $&error_pct"
.endc
.end
