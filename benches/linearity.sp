BURCA linearity: 128 operating points of the core, static codes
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
vsup   sup    0      {vdd}
rsup   sup    avdd   1
vdsup  dsup   0      {dvdd}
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
* Static code through 1 kOhm
* ------------------------------------------------------------------------------
vcode  code   0      0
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

* Each code starts from the last one's solution. A whole step turns several
* switches over at once, so nearly every point ends in gmin stepping. With 200
* Newton iterations a point all 15 runs stayed clear of the transient fallback,
* which gave wrong currents at ss_cold. 1000 only spent more time first.
* The node record holds the bias that the model's block decks are held at.
.control
set num_threads=1
option klu itl2=200
save i(vout) v(y) v(iref) v(xdut.icopy) v(xdut.xout) v(xdut.xdump)
dc vcode 0 127 1
let iout = i(vout)
wrdata linearity.txt iout
wrdata linearity_nodes.txt v(y) v(iref) v(xdut.icopy) v(xdut.xout) v(xdut.xdump)
.endc
.end
