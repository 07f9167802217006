# Reference loop margin with 1 pF on iref

**Seen.** With 1 pF of route on iref instead of 0.5 pF, the reference loops had
48.3 degrees of phase margin at ff_hot (plain ngspice run of the stability deck,
schematic, PMOS reference source, A1 compensated with 4.2 pF).

**Cause.** The route is most of the capacitance at xref, so it sets the pole of Mci
as a follower. Doubling it brought that pole near the 0.36 MHz crossover.

**Fix.** A1's compensation capacitor is 7.2 pF (cap_mim_m3_1 60 x 60 um). The
crossover moves to about 0.2 MHz, and the margins with 1 pF are 68.4 to 71.8 degrees
(0.5 pF: 78.7 to 80.5) over tt, ss_cold and ff_hot (signoff sim of the stability
bench, schematic). The slower reference loop lengthened the 0 to 127 step at ff_hot
from 1.43 to 1.60 us (signoff sim of the step bench).
