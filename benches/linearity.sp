BURCA linearity: 128 operating points of the core, static codes
* ==============================================================================
* linearity.sp  end-point DNL and INL of the core
* ==============================================================================
.include ../spice/burca_core.spice

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vsup   sup    0      {vdd}
rsup   sup    avdd   1
vgnd   avss   0      0
iin    0      iref   1u
rin    iref   0      100meg
cin    iref   0      0.5p

* ------------------------------------------------------------------------------
* Output load and dump
* ------------------------------------------------------------------------------
vload  load   0      0.9
rload  load   outl   10k
vout   outl   out    0
vdump  avdd   dump   0

* ------------------------------------------------------------------------------
* Static code through 1 kOhm
* ------------------------------------------------------------------------------
* The code is swept in quarter steps and each select line moves linearly from
* its value at code n to its value at n + 1, so no operating point jumps a whole
* switch at once. Whole steps needed the transient fallback at ss_cold.
vcode  code   0      0
.func  thermometer(n, k) {u(floor(n / 16 + 1e-6) - k - 0.5)}
.func  bit(n, weight) {floor(n / weight + 1e-6) - 2 * floor(n / (2 * weight) + 1e-6)}
.func  blend(low, high) {low + (high - low) * max(v(code) - floor(v(code) + 1e-6), 0)}
bt6 st6 0 v = {vdd} * blend(thermometer(floor(v(code) + 1e-6), 6), thermometer(floor(v(code) + 1e-6) + 1, 6))
bt5 st5 0 v = {vdd} * blend(thermometer(floor(v(code) + 1e-6), 5), thermometer(floor(v(code) + 1e-6) + 1, 5))
bt4 st4 0 v = {vdd} * blend(thermometer(floor(v(code) + 1e-6), 4), thermometer(floor(v(code) + 1e-6) + 1, 4))
bt3 st3 0 v = {vdd} * blend(thermometer(floor(v(code) + 1e-6), 3), thermometer(floor(v(code) + 1e-6) + 1, 3))
bt2 st2 0 v = {vdd} * blend(thermometer(floor(v(code) + 1e-6), 2), thermometer(floor(v(code) + 1e-6) + 1, 2))
bt1 st1 0 v = {vdd} * blend(thermometer(floor(v(code) + 1e-6), 1), thermometer(floor(v(code) + 1e-6) + 1, 1))
bt0 st0 0 v = {vdd} * blend(thermometer(floor(v(code) + 1e-6), 0), thermometer(floor(v(code) + 1e-6) + 1, 0))
bb3 sb3 0 v = {vdd} * blend(bit(floor(v(code) + 1e-6), 8), bit(floor(v(code) + 1e-6) + 1, 8))
bb2 sb2 0 v = {vdd} * blend(bit(floor(v(code) + 1e-6), 4), bit(floor(v(code) + 1e-6) + 1, 4))
bb1 sb1 0 v = {vdd} * blend(bit(floor(v(code) + 1e-6), 2), bit(floor(v(code) + 1e-6) + 1, 2))
bb0 sb0 0 v = {vdd} * blend(bit(floor(v(code) + 1e-6), 1), bit(floor(v(code) + 1e-6) + 1, 1))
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

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdut iref out dump sel_t6 sel_t5 sel_t4 sel_t3 sel_t2 sel_t1 sel_t0 sel_b3 sel_b2 sel_b1 sel_b0
+    go go gd gd gr gr y y avdd avss burca_core

.control
set num_threads=1
option klu
save i(vout) v(code)
dc vcode 0 127 0.25

* whole codes only
let sweep = i(vout)
let sweepcode = v(code)
let iout = vector(128)
let code = vector(128)
let k = 0
while k < 128
  let iout[k] = sweep[4 * k]
  let code[k] = sweepcode[4 * k]
  let k = k + 1
end
setscale code
wrdata linearity.txt iout
.endc
.end
