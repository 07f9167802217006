BURCA pulses: pd pulses of 3 to 24 ns at code 127
* ==============================================================================
* pulses.sp  pd pulses shorter than the entry, dropped or run whole
* ==============================================================================
.include ../spice/burca_top.spice
.param ripple = 0 ripple_hz = 100k
.include include/top_conditions.spice
.include include/codes_pulses.spice

* A record, not a sign-off bench: make pulses runs it at each corner. pd pulses
* of 3, 6, 12 and 24 ns (1 ns edges included) start at 40, 65, 90 and 115 us.
* The lowest output after each pulse tells a dropped pulse from a whole entry.
* Sparse 1.3 is used rather than KLU. ngspice refactors KLU with its first pivot
* order, and on the extracted logic cells Newton then stalls from the supply ramp on.
.control
set num_threads=1
option sparse method=gear
save i(vout)
tran 10n 140u 0 1u
meas tran low_40 min i(vout) from=40u to=65u
meas tran low_65 min i(vout) from=65u to=90u
meas tran low_90 min i(vout) from=90u to=115u
meas tran low_115 min i(vout) from=115u to=140u
let lowest_40us_ua = low_40 * 1e6
let lowest_65us_ua = low_65 * 1e6
let lowest_90us_ua = low_90 * 1e6
let lowest_115us_ua = low_115 * 1e6
echo "lowest_40us_ua = $&lowest_40us_ua"
echo "lowest_65us_ua = $&lowest_65us_ua"
echo "lowest_90us_ua = $&lowest_90us_ua"
echo "lowest_115us_ua = $&lowest_115us_ua"
let iout = i(vout)
wrdata pulses_out.txt iout
.endc
.end
