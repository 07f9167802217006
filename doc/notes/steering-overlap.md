# Steering gates crossed low

**Seen.** A first driver fed the out-gate inverter from the dump gate. With 1 ns input
edges the two gates crossed at 0.1 to 0.6 V, so both switches were off for a moment
(plain ngspice, steering testbench, schematic).

**Cause.** The chained inverters delayed the rising gate behind the falling one.

**Fix.** The out gate is driven through two inverters from sel and the dump gate
through one, with skewed sizes, so the gates cross at 1.59 V or more at every corner
and the skew is 240 ps at most.
