BURCA power-down current: supply and pin currents with the clock stopped
* ==============================================================================
* pdcurrent.sp  current into the DAC's pins, powered down at codes 127 and 0
* ==============================================================================
.include ../spice/burca_top.spice
.param ripple = 0 ripple_hz = 100k
.include include/top_conditions.spice
.include include/codes_pdcurrent.spice

* pd rises at 30 us from code 127, and the clock has stopped at 24 us. Code 0
* is written at 103.5 us while powered down. Each figure is the worse of the
* two codes. The dump pin returns to avdd, so its current counts with avdd. The
* figures are magnitudes, since signoff takes them as printed.
* Sparse 1.3 is used rather than KLU. ngspice refactors KLU with its first pivot
* order, and on the extracted logic cells Newton then stalls from the supply ramp on.
.control
set num_threads=1
option sparse method=gear
save i(vout) i(vdump) i(vpina) i(vpind)
tran 10n 150u 0 1u
meas tran pd_avdd_127 avg i(vpina) from=80u to=100u
meas tran pd_dvdd_127 avg i(vpind) from=80u to=100u
meas tran pd_dump_127 avg i(vdump) from=80u to=100u
meas tran pd_out_max_127 max i(vout) from=80u to=100u
meas tran pd_out_min_127 min i(vout) from=80u to=100u
meas tran pd_avdd_0 avg i(vpina) from=130u to=150u
meas tran pd_dvdd_0 avg i(vpind) from=130u to=150u
meas tran pd_dump_0 avg i(vdump) from=130u to=150u
meas tran pd_out_max_0 max i(vout) from=130u to=150u
meas tran pd_out_min_0 min i(vout) from=130u to=150u
meas tran awake_avdd avg i(vpina) from=26u to=30u
let pd_avdd_na = max(abs(pd_avdd_127 + pd_dump_127), abs(pd_avdd_0 + pd_dump_0)) * 1e9
let pd_dvdd_na = max(abs(pd_dvdd_127), abs(pd_dvdd_0)) * 1e9
let pd_supply_na = max(abs(pd_avdd_127 + pd_dump_127 + pd_dvdd_127), abs(pd_avdd_0 + pd_dump_0 + pd_dvdd_0)) * 1e9
let out_127 = max(abs(pd_dump_127), max(abs(pd_out_max_127), abs(pd_out_min_127)))
let out_0 = max(abs(pd_dump_0), max(abs(pd_out_max_0), abs(pd_out_min_0)))
let pd_output_na = max(out_127, out_0) * 1e9
let pd_avdd_127_na = abs(pd_avdd_127 + pd_dump_127) * 1e9
let pd_avdd_0_na = abs(pd_avdd_0 + pd_dump_0) * 1e9
let awake_avdd_ua = awake_avdd * 1e6
echo "pd_avdd_na = $&pd_avdd_na"
echo "pd_dvdd_na = $&pd_dvdd_na"
echo "pd_supply_na = $&pd_supply_na"
echo "pd_output_na = $&pd_output_na"
echo "pd_avdd_127_na = $&pd_avdd_127_na"
echo "pd_avdd_0_na = $&pd_avdd_0_na"
echo "awake_avdd_ua = $&awake_avdd_ua"
.endc
.end
