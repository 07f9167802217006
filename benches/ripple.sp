BURCA ripple: full scale with 50 mV on both supplies
* ==============================================================================
* ripple.sp  full-scale current deviation under supply ripple, code 127
* ==============================================================================
.include ../spice/burca_top.spice
.param ripple = 0.05
.include include/top_conditions.spice
.include include/codes_ripple.spice

* Sparse 1.3 is used rather than KLU. ngspice refactors KLU with its first pivot
* order, and on the extracted logic cells Newton then stalls from the supply ramp on.
.control
set num_threads=1
option sparse method=gear
save i(vout)
tran 5n 55u 0 20n
meas tran ripple_max max i(vout) from=35u to=55u
meas tran ripple_min min i(vout) from=35u to=55u
meas tran ripple_mean avg i(vout) from=35u to=55u
let fs_ripple_na = max(ripple_max - ripple_mean, ripple_mean - ripple_min) * 1e9
echo "fs_ripple_na = $&fs_ripple_na"
.endc
.end
