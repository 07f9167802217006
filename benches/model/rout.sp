BURCA model: output resistance of the regulated cascode at full scale
* ==============================================================================
* rout.sp  output cascode fed by the held array, out swept
* ==============================================================================
.include header.spice
.include cells.spice
.include parents.spice
.include held.spice

* ------------------------------------------------------------------------------
* Array at code 127 with its gate held, bias from the same gate
* ------------------------------------------------------------------------------
xunits y y xref icopy x x x x x x x x x x x x kdump 0 burca_units
vy     y      0      {y_held}
vxref  xref   0      {xref_held}
vcopy  icopy  0      {icopy_held}
vkdump kdump  0      {x_held}
xbias  y vbp vbpc vbn avdd 0 burca_vbias

* ------------------------------------------------------------------------------
* Output regulated cascode
* ------------------------------------------------------------------------------
xrgc   x out ga ga vbp vbpc vbn 0 0 avdd avdd 0 burca_rgc
vsup   avdd   0      {vdd}
vforce force  0      0.9
vout   force  out    0

.control
set num_threads=1
set numdgt=12
option itl1=2000
dc vforce 0.7 1.3 0.6
let rout = 0.6 / (i(vout)[1] - i(vout)[0])
let fs = i(vout)[0]
print rout
let rout_current = fs
print rout_current
.endc
.end
