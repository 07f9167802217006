BURCA transfer: code sequence through the logic, top level
* ==============================================================================
* transfer.sp  worst code error of a 12-code sequence
* ==============================================================================
.include ../spice/burca_top.spice
.param ripple = 0 ripple_hz = 100k
.include include/top_conditions.spice
.include include/codes_transfer.spice

.control
set num_threads=1
option klu method=gear
save i(vout)
tran 10n 70u
let iout = i(vout)
wrdata transfer.txt iout
.endc
.end
