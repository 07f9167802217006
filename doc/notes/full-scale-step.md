# Slow full-scale step onto a starved summing node

**Seen.** A 0 to 127 step, 6 us after code 0, settled to 50 nA in 2.6 us at tt and
4.4 us at ff_hot with 2.2 uA of overshoot, and 0 to 64 took 2.1 us at ff_hot. The
dump's 127 to 0 step behaved the same (signoff sim of the step bench, schematic).

**Cause.** At code 0 the output cascode carries only the keep-alive stack, and its
gate ga sits at the clamp level. The full-scale gate level is 0.31 V higher, and
the amplifier's 400 nA load slews ga at 0.15 V/us into 2.6 pF. Meanwhile the unit
drains fall to 0.11 V, go into triode, and their channel charge pulls y down by
26 mV. The reference loop corrects y during the collapse and overshoots it by 15 mV
when x recovers. One millivolt on y is about 1 % of full scale.

**Fix.** A slew boost in burca_rgc. A copy of the amplifier input against a 50 nA
load detects x 47 to 63 mV low and switches 12.8 uA onto ga until x is back. The
collapse now lasts about 80 ns, and the kick on y is nearly as deep as before, but
y overshoots far less when x returns. The clamp holds ga at the 100 nA gate level,
so a one-unit wake rarely needs the boost. With the extracted array, 0 to 127
settles in 0.83 us at tt, 0.13 us at ss_cold and 1.15 us at ff_hot (signoff run,
step bench). The same deck with the schematic array gave 0.09, 0.09 and 0.99 us
(plain ngspice), so the array's extracted wiring slows the tail at tt.

Three steps led there, each tried on the step deck at tt, ss_cold and ff_hot.
1. A 6.4 uA boost fed from vbp through a switch at its source settled in 1.4 to
   1.6 us at ff_hot. Switching a source that hangs on vbp coupled its 1 pF of gate
   onto the shared bias, so every amplifier load dipped, A1's too, and y moved.
   The boost now has its own diode, a copy of the vbn bias, and the switch sits
   on its drain.
2. An NMOS switch on the drain did not turn on at ss_cold, where ga is at 0.93 V
   and the body effect leaves it no gate drive. The switch is a PMOS.
3. A clamp at the 400 nA level gave clean wakes, but it left the empty-code loops
   under 0 dB of gain at tt, so the stability bench found no crossover. At the
   25 nA level every one-unit wake fired the boost and overshot by 0.8 to 1 uA. The
   100 nA level leaves 4.3 to 7.1 dB and a 0.5 uA wake overshoot at ss_cold only.

A source follower to a replica of the full-scale gate level was also tried. It ran
out of headroom at ss_cold (1.62 V), where three gate-source drops are needed.
