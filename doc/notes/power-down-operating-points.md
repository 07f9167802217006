# Operating points with the power-down circuit

**Seen.** With the power-down circuit in burca_refmirror, the stability bench at
ss_cold fell back to transient operating points in 4 to 6 of its 31 analyses, and
the model's core deck at ss_cold in one (signoff sim and `make records`,
extracted array). One fallback landed at a wrong state with y 38 mV high. tt and
ff_hot were clean.

**Cause.** Newton started from a neutral guess or from the last solution, and gmin
and source stepping then swept the level-shifted pd and the wake ramp through
their power-down and wake states, where the circuit has a different solution.
Removing both the pull-down of y and the wake's short made the same deck clean,
while either one alone was enough to fail it.

**Fix.** The core benches include `benches/include/control_guess.spice`, which
gives Newton the pd-low states of the controls as a first guess (a nodeset, which
ngspice drops once the point has converged). An operating point from a reset
circuit with that guess converged where one from the last solution did not, so
the stability bench resets before each .ac and the noise bench before its second
.noise. The model's core deck was the exception: there an .ac from a reset
circuit fell back and one from the last solution did not, so it runs its .ac
straight after the operating point. It takes the supply slope from that .ac at
10 Hz instead of a sweep of avdd, which gave 0.0989 nA/mV against 0.0990 nA/mV
from the sweep at ss_cold sample 1.
