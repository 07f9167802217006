# Cascode gates above the amplifier's swing at ss_cold

**Seen.** With nfet_01v8 cascodes the output loop's amplifier output reached 1.28 V at
full scale at ss_cold, above its high-gain limit of 1.24 V, and the loop gain fell to
53 dB (plain ngspice, regulated-cascode testbench, schematic).

**Cause.** The regular-threshold cascode needs about 0.8 V of gate drive above a
summing node at 0.47 V.

**Fix.** The output and dump cascodes, and Mci and Mcc in the reference mirror, are
nfet_01v8_lvt. The amplifier output now stays at or below 1.15 V.
