BURCA frame: a 40 ms sleep with the reference source off, then the wake
* ==============================================================================
* frame.sp  held levels after a PPG frame asleep, and the wake that follows
* ==============================================================================
.include ../spice/burca_top.spice
.param ripple = 0 ripple_hz = 100k
.include include/top_conditions.spice
.include include/codes_frame.spice

* A record, not a sign-off bench: make frame runs it at each corner. pd rises at
* 40 us from code 127, the source stops 1 us later and starts again as pd falls
* at 40.04 ms. The clock is a finite PWL and the step is held under 20 us, so the
* solver takes long steps asleep.
* Sparse 1.3 is used rather than KLU. ngspice refactors KLU with its first pivot
* order, and on the extracted logic cells Newton then stalls from the supply ramp on.
.control
set num_threads=1
option sparse method=gear
save i(vout) v(xdut.xcore.xref.hold) v(xdut.ga_out) v(xdut.ga_dump) v(xdut.xcore.xout) v(xdut.xcore.xdump) v(xdut.y) v(iref)
tran 10n 40080u 0 20u
meas tran hold_awake find v(xdut.xcore.xref.hold) at=39u
meas tran hold_end find v(xdut.xcore.xref.hold) at=40039.9u
meas tran ga_out_awake find v(xdut.ga_out) at=39u
meas tran ga_out_end find v(xdut.ga_out) at=40039.9u
meas tran ga_dump_awake find v(xdut.ga_dump) at=39u
meas tran ga_dump_end find v(xdut.ga_dump) at=40039.9u
meas tran xout_end find v(xdut.xcore.xout) at=40039.9u
meas tran xdump_end find v(xdut.xcore.xdump) at=40039.9u
meas tran hold_1ms find v(xdut.xcore.xref.hold) at=1040u
meas tran hold_10ms find v(xdut.xcore.xref.hold) at=10040u
let iout = i(vout)
wrdata frame_out.txt iout
.endc
.end
