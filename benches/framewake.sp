BURCA frame wake: the wake from the held levels at the end of a 40 ms sleep
* ==============================================================================
* framewake.sp  wake at code 127 from the end-of-frame state, source off asleep
* ==============================================================================
.include ../spice/burca_top.spice
.include include/codes_framewake.spice
.include include/frame_end.spice

* supplies on from the start, each through 1 Ohm
vsup   sup    0      {vdd}
rsup   sup    avdd   1
vdsup  dsup   0      {dvdd}
rdsup  dsup   dvdd   1
.include include/top_pins.spice

* The DAC starts asleep with the reference source off, the held levels where the
* frame record left them after 40 ms and the preset done, sleeps 1 ms more and
* wakes at code 127 with the source. The corner is told apart by its temperature,
* which sets the leakage that the held levels drooped by.
.param corner_sel = 0
.ic v(xdut.xcore.xref.hold) = {corner_sel == 1 ? hold_end_cold : (corner_sel == 2 ? hold_end_hot : hold_end_typ)}
+   v(xdut.ga_out) = {corner_sel == 1 ? ga_out_end_cold : (corner_sel == 2 ? ga_out_end_hot : ga_out_end_typ)}
+   v(xdut.ga_dump) = {corner_sel == 1 ? ga_dump_end_cold : (corner_sel == 2 ? ga_dump_end_hot : ga_dump_end_typ)}
+   v(xdut.xcore.xpd.prim) = {vdd} v(xdut.xcore.xpd.primb) = 0

* Sparse 1.3 is used rather than KLU. ngspice refactors KLU with its first pivot
* order, and on the extracted logic cells Newton then stalls from the supply ramp on.
.control
set num_threads=1
option sparse method=gear
if $temp < 0
  alterparam corner_sel = 1
  reset
end
if $temp > 50
  alterparam corner_sel = 2
  reset
end
save i(vout) v(xdut.xcore.xref.hold)
tran 10n 1080u 0 20u
meas tran hold_start find v(xdut.xcore.xref.hold) at=1u
meas tran hold_wake find v(xdut.xcore.xref.hold) at=1039.9u
echo "hold_start = $&hold_start"
echo "hold_wake = $&hold_wake"
let iout = i(vout)
wrdata framewake_out.txt iout
.endc
.end
