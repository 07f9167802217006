BURCA power-down current: supply and pin currents with the clock stopped
* ==============================================================================
* pdcurrent.sp  current into the DAC's pins, powered down from code 127
* ==============================================================================
.include ../spice/burca_top.spice
.param ripple = 0 ripple_hz = 100k
.include include/top_conditions.spice
.include include/codes_pdcurrent.spice

* pd rises at 30 us from code 127, and the clock has stopped at 24 us. The dump
* pin returns to avdd, so its current counts with avdd. The figures are
* magnitudes, since signoff takes them as printed.
* Sparse 1.3 is used rather than KLU. ngspice refactors KLU with its first pivot
* order, and on the extracted logic cells Newton then stalls from the supply ramp on.
.control
set num_threads=1
option sparse method=gear
save i(vout) i(vdump) i(vpina) i(vpind)
tran 10n 100u 0 1u
meas tran pd_avdd avg i(vpina) from=80u to=100u
meas tran pd_dvdd avg i(vpind) from=80u to=100u
meas tran pd_dump avg i(vdump) from=80u to=100u
meas tran pd_out_max max i(vout) from=80u to=100u
meas tran pd_out_min min i(vout) from=80u to=100u
meas tran awake_avdd avg i(vpina) from=26u to=30u
let pd_avdd_na = abs(pd_avdd + pd_dump) * 1e9
let pd_dvdd_na = abs(pd_dvdd) * 1e9
let pd_supply_na = abs(pd_avdd + pd_dump + pd_dvdd) * 1e9
let pd_output_na = max(abs(pd_dump), max(abs(pd_out_max), abs(pd_out_min))) * 1e9
let awake_avdd_ua = awake_avdd * 1e6
echo "pd_avdd_na = $&pd_avdd_na"
echo "pd_dvdd_na = $&pd_dvdd_na"
echo "pd_supply_na = $&pd_supply_na"
echo "pd_output_na = $&pd_output_na"
echo "awake_avdd_ua = $&awake_avdd_ua"
.endc
.end
