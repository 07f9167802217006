BURCA linearity: 128 settled static codes of the core
* ==============================================================================
* linearity.sp  end-point DNL and INL of the core
* ==============================================================================
.include ../spice/burca_core.spice

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
* The core comes ahead of the bench's own devices, so its array takes the first
* mismatch draws of the deck, as in the model's block decks.
xdut iref out dump sel_t6 sel_t5 sel_t4 sel_t3 sel_t2 sel_t1 sel_t0 sel_b3 sel_b2 sel_b1 sel_b0
+     0 go go gd gd gr gr y y avdd avss dvdd burca_core

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
* The supplies ramp in 10 us and the core starts up before code 1. On the
* extracted blocks an operating point at full supply fell back to a transient
* one in one or two of five mismatch samples at ss_cold, whichever first guesses
* were given.
vsup   sup    0      pwl(0 0 10u {vdd})
rsup   sup    avdd   1
vdsup  dsup   0      pwl(0 0 10u {dvdd})
rdsup  dsup   dvdd   1
vgnd   avss   0      0
.include include/ref_source.spice

* ------------------------------------------------------------------------------
* Output load and dump
* ------------------------------------------------------------------------------
vload  load   0      0.9
rload  load   outl   10k
vout   outl   out    0
vdump  avdd   dump   0

* ------------------------------------------------------------------------------
* Static code staircase through 1 kOhm
* ------------------------------------------------------------------------------
.include include/code_staircase.spice
.func  thermometer(n, k) {u(floor(n / 16 + 1e-6) - k - 0.5)}
.func  bit(n, weight) {floor(n / weight + 1e-6) - 2 * floor(n / (2 * weight) + 1e-6)}
bt6 st6 0 v = {dvdd} * thermometer(v(code), 6)
bt5 st5 0 v = {dvdd} * thermometer(v(code), 5)
bt4 st4 0 v = {dvdd} * thermometer(v(code), 4)
bt3 st3 0 v = {dvdd} * thermometer(v(code), 3)
bt2 st2 0 v = {dvdd} * thermometer(v(code), 2)
bt1 st1 0 v = {dvdd} * thermometer(v(code), 1)
bt0 st0 0 v = {dvdd} * thermometer(v(code), 0)
bb3 sb3 0 v = {dvdd} * bit(v(code), 8)
bb2 sb2 0 v = {dvdd} * bit(v(code), 4)
bb1 sb1 0 v = {dvdd} * bit(v(code), 2)
bb0 sb0 0 v = {dvdd} * bit(v(code), 1)
rt6 st6 sel_t6 1k
rt5 st5 sel_t5 1k
rt4 st4 sel_t4 1k
rt3 st3 sel_t3 1k
rt2 st2 sel_t2 1k
rt1 st1 sel_t1 1k
rt0 st0 sel_t0 1k
rb3 sb3 sel_b3 1k
rb2 sb2 sel_b2 1k
rb1 sb1 sel_b1 1k
rb0 sb0 sel_b0 1k

* Each code is held 2 us and read as the mean of its last 0.3 us. A DC sweep
* of the codes fell back to transient operating points once the power-down
* circuit was in (doc/notes/linearity-convergence.md). The settled staircase
* met that sweep within 0.23 nA over codes 0 to 47 at ss_cold.
* The node record holds the bias that the model's block decks are held at.
.control
set num_threads=1
option klu method=gear itl1=2000
save i(vout) v(y) v(iref) v(xdut.icopy) v(xdut.xout) v(xdut.xdump)
tran 10n 296u 0 0.1u

* Code means, one vector a node
let codes = 128
let iout_code = vector(codes)
let y_code = vector(codes)
let iref_code = vector(codes)
let icopy_code = vector(codes)
let xout_code = vector(codes)
let xdump_code = vector(codes)
let k = 0
while k < codes
  let read_from = (40 + 2 * k + 1.65) * 1e-6
  let read_to = (40 + 2 * k + 1.95) * 1e-6
  meas tran mean_out avg i(vout) from=$&read_from to=$&read_to
  meas tran mean_y avg v(y) from=$&read_from to=$&read_to
  meas tran mean_iref avg v(iref) from=$&read_from to=$&read_to
  meas tran mean_icopy avg v(xdut.icopy) from=$&read_from to=$&read_to
  meas tran mean_xout avg v(xdut.xout) from=$&read_from to=$&read_to
  meas tran mean_xdump avg v(xdut.xdump) from=$&read_from to=$&read_to
  let iout_code[k] = mean_out
  let y_code[k] = mean_y
  let iref_code[k] = mean_iref
  let icopy_code[k] = mean_icopy
  let xout_code[k] = mean_xout
  let xdump_code[k] = mean_xdump
  let k = k + 1
end

* Tables by code
setplot new
let code = vector(128)
setscale code
let iout = tran1.iout_code
let y = tran1.y_code
let iref = tran1.iref_code
let icopy = tran1.icopy_code
let xout = tran1.xout_code
let xdump = tran1.xdump_code
wrdata linearity.txt iout
wrdata linearity_nodes.txt y iref icopy xout xdump
.endc
.end
