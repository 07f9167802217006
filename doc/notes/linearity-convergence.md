# Linearity sweep fell back to a transient operating point

**Seen.** Sample 5 at ss_cold needed ngspice's transient fallback at several codes,
both with the code swept in whole steps and in quarter steps with blended select
lines. Its figures from that run were 8.1 LSB of DNL and INL, while the other
samples gave 0.1 to 0.24 LSB (signoff run, schematic). The bench refused the run.

**Cause.** Under the compatibility mode that signoff gives ngspice (hsa), Newton's
method failed from the previous code's solution where several switches turn over
at once, and gmin and source stepping failed after it. The fallback's operating
point was wrong. Plain ngspice without that mode converged at every code.

**Fix.** Whole-code steps with up to 1000 iterations a point (option itl2=1000).
With 200 iterations sample 5 at ss_cold still fell back at two codes. With 1000, all
15 runs (5 samples at each corner) needed no fallback, sample 5 at ss_cold took
64 s alone, and it gave 0.10 LSB of DNL and 0.19 LSB of INL (signoff sim of the
linearity bench, schematic).

**Later.** With the slew boost and the PMOS reference source in, one run took 151 to
233 s (extracted array), because nearly every point first spent its 1000 Newton
iterations and then went through gmin stepping anyway. With 200 iterations all 15
runs gave the same DNL and INL to the last digit (0.197 and 0.230 LSB worst) with no
fallback, in 25 CPU-minutes for the 15 instead of about 50 (signoff sim of the
linearity bench, extracted array).

**Power-down.** With the power-down circuit in burca_refmirror, dynamic gmin stepping
failed at nearly every code and the sweep fell back to transient operating points
at 22 of the first 48 codes at ss_cold (scratch copy of the signoff deck). Adding
any one of the new groups to the earlier netlist left the sweep clean, but the
pull-down of y with any second group, or the wake's short between xref and y with
its gate on the ramp, did not. 2000 iterations a point cleared it at about 3 s a
code. The bench now holds each code 2 us in a transient and reads the mean of its
last 0.3 us. Over codes 0 to 47 at ss_cold (sample 1) that met the sweep with 2000
iterations within 0.23 nA at every code, with the same DNL to 4 digits, in 15 s
instead of 175 s. The readings 0.5 us earlier differed by at most 0.14 nA, so the
codes are settled.
