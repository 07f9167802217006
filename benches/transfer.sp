BURCA transfer: code sequence through the logic, top level
* ==============================================================================
* transfer.sp  worst code error of a 12-code sequence
* ==============================================================================
.include ../spice/burca_top.spice
.param ripple = 0 ripple_hz = 100k
.include include/top_conditions.spice
.include include/codes_transfer.spice

* Sparse 1.3 is used rather than KLU. ngspice refactors KLU with its first pivot
* order, and on the extracted logic cells Newton then stalls from the supply ramp on.
.control
set num_threads=1
option sparse method=gear
save i(vout)
tran 10n 70u 0 0.1u
let iout = i(vout)
wrdata transfer.txt iout
.endc
.end
