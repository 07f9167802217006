BURCA step: 63 to 64, full-scale and half-scale steps, wakes from empty nodes
* ==============================================================================
* step.sp  code steps through the logic with the standard load
* ==============================================================================
.include ../spice/burca_top.spice
.param ripple = 0 ripple_hz = 100k
.include include/top_conditions.spice
.include include/codes_step.spice

* Gear integration: the trapezoidal rule rings by 50 nA on i(vout) after edges.
* Sparse 1.3 is used rather than KLU. ngspice refactors KLU with its first pivot
* order, and on the extracted logic cells Newton then stalls from the supply ramp on.
.control
set num_threads=1
option sparse method=gear
save i(vout) i(vdump)
tran 10n 84u
let iout = i(vout)
let idump = i(vdump)
wrdata step_out.txt iout
wrdata step_dump.txt idump
.endc
.end
