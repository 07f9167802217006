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

* reference, load, dump and the DAC
.include top_pins.spice
