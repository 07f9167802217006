# Numerical ringing on the output current

**Seen.** The step bench read a settling time of exactly 0.5 us, set by alternate
samples 100 nA apart until the next clock edge.

**Cause.** ngspice's trapezoidal integration rings on a current through a probe after
an edge, and the ringing stops only at the next breakpoint.

**Fix.** Every transient bench runs with Gear integration.
