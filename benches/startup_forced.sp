BURCA forced start-up: released from the state with no copy current
* ==============================================================================
* startup_forced.sp  core released from the low state, code 64
* ==============================================================================
.include ../spice/burca_core.spice
.param code = 64

* supply on, reference present throughout
vsup   sup    0      {vdd}
rsup   sup    avdd   1
vdsup  dsup   0      {dvdd}
rdsup  dsup   dvdd   1
.include include/ref_source.spice
vdump  avdd   dump   0

* output held at 0.9 V through a probe
vforce force  0      0.9
vout   force  out    0

.include include/static_code.spice

xdut iref out dump sel_t6 sel_t5 sel_t4 sel_t3 sel_t2 sel_t1 sel_t0 sel_b3 sel_b2 sel_b1 sel_b0
+     0 go go gd gd gr gcr y y avdd 0 dvdd burca_core
.include include/control_guess.spice

* The state to escape: Mci and Mcc held off for 50 us, so Ib is zero and the
* reference section alone sinks Iin through the start-up diode. A1's output is
* then low, and the loop is closed onto it at 50 us.
vhold  hold   0      pwl(0 1 50u 1 50.01u 0)
sclose gr     gcr    0 hold swclose
shold  gcr    0      hold 0 swhold
.model swclose sw vt=-0.5 vh=0.01 ron=1 roff=1e12
.model swhold  sw vt=0.5  vh=0.01 ron=1 roff=1e12

* The slew boost's detector nodes slow Newton down at ss_cold, where the default
* limit fell back to a transient operating point.
.control
set num_threads=1
option klu method=gear itl1=2000
save i(vout) i(vdump)
tran 10n 100u 0 0.1u
meas tran start_out avg i(vout) from=90u to=100u
meas tran start_dump avg i(vdump) from=90u to=100u
let out_error = abs(start_out - 6.4u)
let dump_error = abs(start_dump - 6.3u)
let error_pct = max(out_error, dump_error) / 12.7u * 100
echo "error_pct = $&error_pct"
.endc
.end
