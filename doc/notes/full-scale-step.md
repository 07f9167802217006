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
load (1/8 of its current) detects x about 80 mV low and switches 16 load currents
(6.4 uA) onto ga until x is back. The collapse now lasts about 80 ns. The clamp was
raised from the 25 nA to the 200 nA gate level, because the first boost also fired on
one-unit wakes and overshot them by 0.6 uA. Settling of 0 to 127 is now 1.00 us at
tt, 0.76 us at ss_cold and 1.43 us at ff_hot (signoff sim of the step bench,
schematic, compensation of A1 at 4.2 pF). The remaining tail at ff_hot is still the
reference loop's answer to the shortened kick on y.

Two other boosts were tried in plain ngspice runs of the step deck. Larger current
boosts (12.8 and 25.6 uA) overshot by 2 to 12 uA and settled no faster. A source
follower to a replica of the full-scale gate level ran out of headroom at ss_cold
(1.62 V), where three gate-source drops are needed, and took 1.7 us there.
