* ==============================================================================
* core_conditions.spice  supplies, reference and dump of a core bench
* ==============================================================================

* supplies
vsup   sup    0      {vdd}
rsup   sup    avdd   1
vdsup  dsup   0      {dvdd}
rdsup  dsup   dvdd   1

* reference
.include ref_source.spice

* dump pin on avdd through a probe
vdump  avdd   dump   0
