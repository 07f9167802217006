BURCA idle: supply current at code 0 with the clock running
* ==============================================================================
* idle.sp  avdd and dvdd current, dump included, at code 0
* ==============================================================================
.include ../spice/burca_top.spice
.param ripple = 0 ripple_hz = 100k
.include include/top_conditions.spice
.include include/codes_idle.spice

* Sparse 1.3 is used rather than KLU. ngspice refactors KLU with its first pivot
* order, and on the extracted logic cells Newton then stalls from the supply ramp on.
.control
set num_threads=1
option sparse method=gear
save i(vramp) i(vrampd) i(vout)
tran 10n 40u
meas tran idle_avdd avg i(vramp) from=30u to=40u
meas tran idle_dvdd avg i(vrampd) from=30u to=40u
let ivdd_ua = -(idle_avdd + idle_dvdd) * 1e6
let idvdd_ua = -idle_dvdd * 1e6
echo "ivdd_ua = $&ivdd_ua"
echo "idvdd_ua = $&idvdd_ua"
.endc
.end
