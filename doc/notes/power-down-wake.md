# Wake from power-down

Every figure below comes from scratch decks of the core with the extracted unit
array, code 127 on out and the standard load, 200 us powered down.

**Plain release.** Pulling y to avss stops every current. Releasing it alone gave
out a peak of 37 uA, three times full scale, 13 us after the wake (tt). While y
charges from the reference current, xref rises to 1.37 V through the start-up
diode, A1 sees it far above its trip point and pulls ga to 0 V, and y then
overshoots until A1 recharges its 7.2 pF.

**A1 cut off while y charges.** Shorting xref to y makes the reference section a
diode at the operating point while y charges. With A1's output cut off from its
capacitor meanwhile, reconnecting it pulled ga from 0.91 to 0.01 V in 0.5 us and
out peaked at 34 uA, because xref was still 0.3 V above the trip point and A1's
input device sinks tens of microamperes at that overdrive.

**Two steps.** Opening the short 2 us before A1 reconnects removed the collapse, but
the charge on xref (0.5 pF over 0.3 V) moved onto y as xref fell, and out rose
1.8 uA above its final value (tt). The short's gate is therefore a ramp, charged
to avdd in power-down and discharged by a copy of Iu once y is up. The short opens
over about 3 us, and A1 takes the copy node as its input until then. Out then
settled in 10 to 14 us with 0.5 to 0.8 uA of overshoot at the three corners.

**Power-up with pd high.** The same circuit took 19.6 to 26.5 us and overshot by up
to 8.4 uA (ss), because A1's capacitor starts empty and slews at 0.05 V/us.
In power-down the reference current now runs through a replica of the loop's gate
level (an A1 input and an Mci in series, each at its operating current density),
which drives the capacitor while gc is pulled off. The first replica sat at 0.46
to 0.57 V against 0.76 to 1.04 V in operation, because Mci, its gate at the replica
level and its source at y, took most of the current. Pulling gc to avss in
power-down and holding the capacitor behind a switch brought the replica to within
8 mV of the operating level at every corner. The power-up wake then took 9.7 to
13.8 us.

**Short kept.** Without the short, and with A1 on the copy node and the replica as
above, the wake overshot by 3.1 to 4.1 uA (powerdown bench, three corners). A short
of W = 0.42 L = 2 left 1.32 uA at ss_cold against the 1.27 uA limit, so the short
stays at W = 1 L = 0.5. The start-up diode and the short are switched at their
gates. Switches in series with their channels left a node between an off and an
on channel, and together with the pull-down of y they made the operating points
of the linearity sweep converge poorly (`linearity-convergence.md`).
