# Linearity sweep fell back to a transient operating point

**Seen.** With the code swept in whole steps, sample 5 at ss_cold needed ngspice's
transient fallback at 14 codes, and the bench refused the run.

**Cause.** A whole step turns segment switches over at once, and Newton's method,
gmin stepping and source stepping all failed from the previous code's solution.

**Fix.** The code is swept in quarter steps, and each select line moves linearly from
its value at code n to its value at n + 1. Only whole codes are written out. The
15 mismatch runs then needed no fallback, and KLU keeps one run near 20 s at tt.
