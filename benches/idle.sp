BURCA idle: supply current at codes 0 and 127 with the clock running
* ==============================================================================
* idle.sp  current into the DAC's own avdd, dvdd and dump pins
* ==============================================================================
.include ../spice/burca_top.spice
.param ripple = 0 ripple_hz = 100k
.include include/top_conditions.spice
.include include/codes_idle.spice

* The dump pin returns to avdd, so its current counts as supply current. The
* bench's reference source sits outside the DAC's pins and is not counted.
* Sparse 1.3 is used rather than KLU. ngspice refactors KLU with its first pivot
* order, and on the extracted logic cells Newton then stalls from the supply ramp on.
.control
set num_threads=1
option sparse method=gear
save i(vpina) i(vpind) i(vdump)
tran 10n 61u 0 0.1u
meas tran avdd_0 avg i(vpina) from=31u to=41u
meas tran dvdd_0 avg i(vpind) from=31u to=41u
meas tran dump_0 avg i(vdump) from=31u to=41u
meas tran avdd_127 avg i(vpina) from=51u to=61u
meas tran dvdd_127 avg i(vpind) from=51u to=61u
meas tran dump_127 avg i(vdump) from=51u to=61u
let ivdd_ua = (avdd_0 + dvdd_0 + dump_0) * 1e6
let ivdd_127_ua = (avdd_127 + dvdd_127 + dump_127) * 1e6
let idvdd_ua = dvdd_0 * 1e6
let supply_ua = max(ivdd_ua, ivdd_127_ua)
echo "ivdd_ua = $&ivdd_ua"
echo "ivdd_127_ua = $&ivdd_127_ua"
echo "idvdd_ua = $&idvdd_ua"
echo "supply_ua = $&supply_ua"
.endc
.end
