* ==============================================================================
* top_pins.spice  reference, standard load and dump of a top bench
* ==============================================================================

* reference
.include ref_source.spice

* standard output load, current sensed at the pin
vload  load   0      0.9
rload  load   outl   10k
cload  outl   load   20p
vout   outl   out    0

* dump pin on avdd through a probe
vdump  avdd   dump   0

* the DAC's own supply pins, the bench's reference source excluded
vpina  avdd   avdd_pin  0
vpind  dvdd   dvdd_pin  0

xdut iref out dump clk rst_n pd code6 code5 code4 code3 code2 code1 code0 avdd_pin 0 dvdd_pin 0 burca_top
