BURCA pdctl_sequence: entry, wake and priming of burca_pdctl alone
* ==============================================================================
* pdctl_sequence.sp  entry, wake and second entry of burca_pdctl
* ==============================================================================
* The block starts awake with the held levels not yet primed (prim at avss, the
* ramp run down, y at avss). A pd pulse on dvdd levels runs an entry, which
* presets the held levels (preb falls). The ramp is then precharged to avdd, pd
* falls and the full ramp clears the entry. The ramp runs down, y comes up to
* its operating level and prim is set. A second pd pulse runs an entry with
* pre held low.
*
* ramp, y and xhigh are ideal bench sources standing in for burca_refmirror.
* xhigh stays at avss. Every edge is measured, so a sequence that stops short
* of an edge fails its measure and voids the run.
.include ../spice/burca_pdctl.spice

.param ylevel = 0.7

xdut pd pda pdb pre preb ramp xhigh y avdd dvdd 0 burca_pdctl

vavdd  avdd  0 {vdd}
vdvdd  dvdd  0 {dvdd}
vxhigh xhigh 0 0

* Sequence
vpd   pd   0 pwl(0 0 200n 0 201n {dvdd} 1000n {dvdd} 1001n 0 2500n 0 2501n {dvdd})
vramp ramp 0 pwl(0 0 400n 0 500n {vdd} 1300n {vdd} 1800n 0)
vy    y    0 pwl(0 0 1900n 0 1950n {ylevel})

.ic v(xdut.prim)=0

.control
set num_threads=1
save v(pd) v(pda) v(preb) v(pre) v(xdut.prim) v(avdd) v(dvdd)
tran 0.2n 3000n

let half = v(avdd)[0] / 2
let half_d = v(dvdd)[0] / 2

* Edges
meas tran pd_rise    when v(pd)=$&half_d  rise=1
meas tran preb_fall  when v(preb)=$&half fall=1
meas tran pd_fall    when v(pd)=$&half_d  fall=1
meas tran pda_fall   when v(pda)=$&half  fall=1
meas tran prim_rise  when v(xdut.prim)=$&half rise=1
meas tran pd_rise2   when v(pd)=$&half_d  rise=2
meas tran pda_rise2  when v(pda)=$&half  rise=2
meas tran pre_peak   max v(pre) from=2500n to=3000n

* Departure from the intended states, as time at full swing
let pda_meant = (time gt 200.5n) * (time lt 1000.5n) + (time gt 2500.5n)
let pre_meant = (time gt 200.5n) * (time lt 1000.5n)
let departure = abs(v(pda) / v(avdd) - pda_meant) + abs(v(pre) / v(avdd) - pre_meant)
meas tran departure_s integ departure from=0 to=3000n

let preset_ns = (preb_fall - pd_rise) * 1e9
let wake_ns   = (pda_fall - pd_fall) * 1e9
let prime_ns  = (prim_rise - 1950n) * 1e9
let entry_ns  = (pda_rise2 - pd_rise2) * 1e9
let pre_held_mv = pre_peak * 1000
let state_error_ns = departure_s * 1e9

echo "preset_ns = $&preset_ns"
echo "wake_ns = $&wake_ns"
echo "prime_ns = $&prime_ns"
echo "entry_ns = $&entry_ns"
echo "pre_held_mv = $&pre_held_mv"
echo "state_error_ns = $&state_error_ns"
.endc
.end
