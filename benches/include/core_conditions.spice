* ==============================================================================
* core_conditions.spice  supplies, reference and dump of a core bench
* ==============================================================================

* supplies
vsup   sup    0      {vdd}
rsup   sup    avdd   1

* reference, 1 uA with its source impedance
iin    0      iref   1u
rin    iref   0      100meg
cin    iref   0      0.5p

* dump pin on avdd through a probe
vdump  avdd   dump   0
