BURCA steer_switches: on-resistance of each out switch over its dump switch
* ==============================================================================
* steer_switches.sp  out against dump switch, through the drivers
* ==============================================================================
.include ../spice/burca_steer.spice

* The on side sits at 0.4 V. The off side sits 20 mV above it with out on and
* 20 mV below it with dump on, so a segment that steers the wrong way reads two
* drops of opposite sign.

xsteer dt1 dt2 dt3 dt4 dt5 dt6 dt7 db3 db2 db1 db0 xout xdump
+ sel_t6 sel_t5 sel_t4 sel_t3 sel_t2 sel_t1 sel_t0 sel_b3 sel_b2 sel_b1 sel_b0 avdd dvdd 0 burca_steer

vavdd  avdd  0 {vdd}
vdvdd  dvdd  0 {dvdd}
vxout  xout  0 0.4
vxdump xdump 0 0.42

* Segment currents
idt1 dt1 0 1.6u
idt2 dt2 0 1.6u
idt3 dt3 0 1.6u
idt4 dt4 0 1.6u
idt5 dt5 0 1.6u
idt6 dt6 0 1.6u
idt7 dt7 0 1.6u
idb3 db3 0 0.8u
idb2 db2 0 0.4u
idb1 db1 0 0.2u
idb0 db0 0 0.1u

* sel on dvdd levels: high where exactly one of all and the segment's own flag is set
vall all 0 0
vkdt1 kdt1 0 0
vkdt2 kdt2 0 0
vkdt3 kdt3 0 0
vkdt4 kdt4 0 0
vkdt5 kdt5 0 0
vkdt6 kdt6 0 0
vkdt7 kdt7 0 0
vkdb3 kdb3 0 0
vkdb2 kdb2 0 0
vkdb1 kdb1 0 0
vkdb0 kdb0 0 0
bsel_t0 sel_t0 0 v = v(dvdd) * (v(all) + v(kdt1) - 2 * v(all) * v(kdt1))
bsel_t1 sel_t1 0 v = v(dvdd) * (v(all) + v(kdt2) - 2 * v(all) * v(kdt2))
bsel_t2 sel_t2 0 v = v(dvdd) * (v(all) + v(kdt3) - 2 * v(all) * v(kdt3))
bsel_t3 sel_t3 0 v = v(dvdd) * (v(all) + v(kdt4) - 2 * v(all) * v(kdt4))
bsel_t4 sel_t4 0 v = v(dvdd) * (v(all) + v(kdt5) - 2 * v(all) * v(kdt5))
bsel_t5 sel_t5 0 v = v(dvdd) * (v(all) + v(kdt6) - 2 * v(all) * v(kdt6))
bsel_t6 sel_t6 0 v = v(dvdd) * (v(all) + v(kdt7) - 2 * v(all) * v(kdt7))
bsel_b3 sel_b3 0 v = v(dvdd) * (v(all) + v(kdb3) - 2 * v(all) * v(kdb3))
bsel_b2 sel_b2 0 v = v(dvdd) * (v(all) + v(kdb2) - 2 * v(all) * v(kdb2))
bsel_b1 sel_b1 0 v = v(dvdd) * (v(all) + v(kdb1) - 2 * v(all) * v(kdb1))
bsel_b0 sel_b0 0 v = v(dvdd) * (v(all) + v(kdb0) - 2 * v(all) * v(kdb0))

.control
set num_threads=1
set worst = 1
set drop_max = 0
foreach segment dt1 dt2 dt3 dt4 dt5 dt6 dt7 db3 db2 db1 db0
  * out on, every other segment to the dump
  alter vk$segment dc = 1
  alter vall dc = 0
  alter vxout dc = 0.4
  alter vxdump dc = 0.42
  op
  let drop = 0.4 - v($segment)
  set out_drop = $&drop
  * dump on, every other segment to out
  alter vall dc = 1
  alter vxout dc = 0.38
  alter vxdump dc = 0.4
  op
  let drop = 0.4 - v($segment)
  set dump_drop = $&drop
  alter vk$segment dc = 0
  let ratio = $out_drop / $dump_drop
  echo "$segment out_drop = $out_drop dump_drop = $dump_drop ratio = $&ratio"
  if abs(ratio - 1) > abs($worst - 1)
    set worst = $&ratio
  end
  if $out_drop > $drop_max
    set drop_max = $out_drop
  end
end
let drop_max_mv = $drop_max * 1000
echo "ratio_worst = $worst"
echo "drop_max_mv = $&drop_max_mv"
.endc
.end
