BURCA units_ratio: DAC section current over reference section current
* ==============================================================================
* units_ratio.sp  127 DAC cells against 24 reference pairs
* ==============================================================================
.include ../spice/burca_units.spice
* 0.71 V gives a unit about 100 nA at tt
.param vgate = 0.71 vdrain = 0.4

xunits gate gate xref icopy dac dac dac dac dac dac dac dac dac dac dac kout kdump 0 burca_units
vgate  gate  0 {vgate}
vdac   dac   0 {vdrain}
vxref  xref  0 {vdrain}
vcopy  icopy 0 {vdrain}
vkout  kout  0 {vdrain}
vkdump kdump 0 {vdrain}

.control
set num_threads=1
save i(vdac) i(vxref)
op
let dac_ua = -i(vdac) * 1e6
let ref_ua = -i(vxref) * 1e6
let ratio = dac_ua / ref_ua
echo "ratio = $&ratio"
echo "dac_ua = $&dac_ua"
echo "ref_ua = $&ref_ua"
.endc
.end
