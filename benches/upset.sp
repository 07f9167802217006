BURCA upsets: short pd pulses and a reference stop at code 127
* ==============================================================================
* upset.sp  recovery after pd pulses and a 2 us stop of the reference source
* ==============================================================================
.include ../spice/burca_top.spice
.param ripple = 0 ripple_hz = 100k
.include include/top_conditions.spice
.include include/codes_upset.spice

* pd pulses of 50 ns, 300 ns, 1 us and 3 us start at 40, 65, 90 and 115 us,
* and the source stops from 140 to 142 us. The clock stops once code 127 is in.
* Sparse 1.3 is used rather than KLU. ngspice refactors KLU with its first pivot
* order, and on the extracted logic cells Newton then stalls from the supply ramp on.
.control
set num_threads=1
option sparse method=gear
save i(vout)
tran 10n 170u 0 1u
meas tran entry_peak max i(vout) from=40u to=40.3u
meas tran held_level avg i(vout) from=39u to=40u
let entry_spike_ua = (entry_peak - held_level) * 1e6
echo "entry_spike_ua = $&entry_spike_ua"
let iout = i(vout)
wrdata upset_out.txt iout
.endc
.end
