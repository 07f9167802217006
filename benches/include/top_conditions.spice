* ==============================================================================
* top_conditions.spice  ramped supplies, reference, load and dump
* ==============================================================================
* The deck sets .param ripple (peak volts) and ripple_hz. Both supplies ramp
* from 0 in 10 us, and any ripple starts at 30 us.

* supplies, each through 1 Ohm
vramp  rampa  0      pwl(0 0 10u {vdd})
vripa  sup    rampa  dc 0 sin(0 {ripple} {ripple_hz} 30u)
rsup   sup    avdd   1
vrampd rampd  0      pwl(0 0 10u {dvdd})
vripd  dsup   rampd  dc 0 sin(0 {ripple} {ripple_hz} 30u)
rdsup  dsup   dvdd   1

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
