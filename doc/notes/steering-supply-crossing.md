# Steering drivers at the supply crossing

**Seen.** Each sel line arrived on dvdd levels at an inverter on avdd. With avdd at
1.98 V and dvdd at 1.62 V, one driver with sel high drew 3.45 uA at ff and 85 C,
37.9 uA over the eleven drivers at code 127. With equal supplies at ff and 85 C the
eleven drivers leaked 0.62 to 0.66 uA, which power-down could not stop (.op of
burca_steer alone, schematic, scratch deck).

**Cause.** A dvdd high leaves the first PMOS 0.36 V of gate drive, so it is partly
on. The L = 0.15 um pfet_01v8 devices leak 57 nA each at ff and 85 C.

**Fix.** sel is shifted to avdd by a cross-coupled latch, with its complement made
on dvdd. The two gates are NANDs that each take the other gate, so a gate falls only
once the other is high. Every PMOS is hvt or at least 0.35 um long. The block now
draws at most 2.4 nA from avdd and 0.27 nA from dvdd at ff and 85 C in every mix of
supplies and codes (.op, scratch deck). A first cut with L = 0.5 um NMOS in the
gate NANDs left the two gates 0.7 to 0.9 ns apart at ss. That cut also had an
input that forced every segment to the dump, which the wake from power-down did
not need, so it was taken out. In the sign-off run of commit 0215008 the 63 to 64
step settled in 4.7 ns at ss_cold against 3.5 ns before, and no step row moved by
more than 6 ns (step bench, extracted array). The leakage figures above are from
the cut with that input.
