# Slow wake one clock after a full-scale step

**Seen.** With the step bench waking each summing node one clock after the full-scale
step that emptied it (127 to 0 to 1 on the output, 0 to 127 to 126 on the dump),
wake_out took 2.36 us at tt and wake_dump 2.50 us at ff_hot (signoff sim of the step
bench, schematic). Held 4 us at code 0 or 127 first, as the bench did before, both
stayed under 0.2 us.

**Cause.** The keep-alive stack holds 11 nA in the cascode only once the loop has
settled. Right after a full-scale step down, x stands about 0.14 V high and only the
stack drains it, so the amplifier drives ga to within 0.05 V of ground. The unit that
is switched in next pulls x to ground through the cut-off cascode, and no current
reaches the pin until ga has slewed back up by about 0.4 V at 0.15 V/us.

**Fix.** A low clamp in burca_rgc holds ga near the gate level of the cascode at
25 nA, set by a replica stack of the amplifier input, the cascode and the clamp
device. After the same steps ga stops at 0.39 to 0.74 V, and wake_out and wake_dump
are 0.11 to 0.14 us at tt, ss_cold and ff_hot (signoff sim of the step bench,
schematic).
