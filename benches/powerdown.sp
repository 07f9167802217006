BURCA power-down: entry, wakes, reset and power-up with pd held
* ==============================================================================
* powerdown.sp  power-down sequence through the logic, standard load
* ==============================================================================
.include ../spice/burca_top.spice
.param ripple = 0 ripple_hz = 100k
.include include/top_conditions.spice
.include include/codes_powerdown.spice

* Sparse 1.3 is used rather than KLU. ngspice refactors KLU with its first pivot
* order, and on the extracted logic cells Newton then stalls from the supply ramp on.
* The clock runs only to write codes, so the solver takes long steps while
* powered down. The dump pin returns to avdd, so its current counts with avdd.
.control
set num_threads=1
option sparse method=gear
save i(vout) i(vdump) i(vpina) i(vpind)
tran 10n 822u 0 1u
meas tran reset_out_max max i(vout) from=812u to=822u
let pins = i(vpina) + i(vdump) + i(vpind)
meas tran awake_64 avg pins from=530u to=540u
meas tran wake_64_charge integ pins from=502u to=540u
let reset_wake_na = abs(reset_out_max) * 1e9
echo "reset_wake_na = $&reset_wake_na"
let awake_64_ua = awake_64 * 1e6
let wake_64_pc = wake_64_charge * 1e12
echo "awake_64_ua = $&awake_64_ua"
echo "wake_64_pc = $&wake_64_pc"
let iout = i(vout)
wrdata powerdown_out.txt iout
.endc
.end
