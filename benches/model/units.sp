BURCA model: segment currents of the unit array, gates and drains held
* ==============================================================================
* units.sp  segment, reference and copy currents at held bias
* ==============================================================================
.include header.spice
.include cells.spice
.include held.spice

* The array is the deck's first instance, so it takes the draws it takes in the
* linearity deck at the same seed.
xunits y y xref icopy dt1 dt2 dt3 dt4 dt5 dt6 dt7 db3 db2 db1 db0 kout kdump 0 burca_units

* ------------------------------------------------------------------------------
* Held gate, sections and drains
* ------------------------------------------------------------------------------
vy     y      0      {y_held}
vxref  xref   0      {xref_held}
vcopy  icopy  0      {icopy_held}
vdrain drain  0      {x_held}
vt1    drain  dt1    0
vt2    drain  dt2    0
vt3    drain  dt3    0
vt4    drain  dt4    0
vt5    drain  dt5    0
vt6    drain  dt6    0
vt7    drain  dt7    0
vb3    drain  db3    0
vb2    drain  db2    0
vb1    drain  db1    0
vb0    drain  db0    0
vkout  drain  kout   0
vkdump drain  kdump  0

.control
set num_threads=1
set numdgt=12
op
let seg_t1 = i(vt1)
let seg_t2 = i(vt2)
let seg_t3 = i(vt3)
let seg_t4 = i(vt4)
let seg_t5 = i(vt5)
let seg_t6 = i(vt6)
let seg_t7 = i(vt7)
let seg_b3 = i(vb3)
let seg_b2 = i(vb2)
let seg_b1 = i(vb1)
let seg_b0 = i(vb0)
let keep_out = i(vkout)
let keep_dump = i(vkdump)
let reference = -i(vxref)
let copy = -i(vcopy)
print seg_t1
print seg_t2
print seg_t3
print seg_t4
print seg_t5
print seg_t6
print seg_t7
print seg_b3
print seg_b2
print seg_b1
print seg_b0
print keep_out
print keep_dump
print reference
print copy
.endc
.end
