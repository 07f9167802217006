# Slow wake from an empty summing node

**Seen.** On the top-level step bench at tt, the 0 to 1 step took 2.6 us to come
within 50 nA of its final value, and the dump's 127 to 126 step also took 2.6 us
(signoff sim, schematic). The first code after reset (0 to 63) took about 9 us and
overshot to 16 uA, so the 63 to 64 step, taken 6 us after it, was not yet settled.

**Cause.** With no current in a regulated cascode its amplifier output falls, and it
must slew back at 400 nA into 2.6 pF before the cascode conducts again.

**Fix.** A stack of eight series units on each summing node keeps about 11 nA in
each cascode at every code. The output therefore carries about 0.1 LSB at code 0,
which moves no end-point figure. The step bench holds code 63 for 14 us before
the step.
