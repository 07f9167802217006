# Operating points fell back to transient ones at ss_cold

**Seen.** Once the slew boost and the raised clamp were in, the compliance bench at
ss_cold reported the transient fallback and a full-scale shift of 4778 nA, and the
forced start-up and input benches fell back too (signoff run and signoff sim,
ss_cold). tt and ff_hot converged.

**Cause.** Newton's method from the default start ran out of its 100 iterations.
The boost adds high-gain nodes (det, detb) and a switched source (bnode) that sit
at the rails in regulation, and at 1.62 V the clamp's replica stack runs with
94 mV across its source. With 2000 iterations the operating point converged, and
the shift was 0.08 nA.

**Fix.** The compliance, forced start-up, input, stability and noise benches set
itl1=2000 (compliance also itl2=1000 for its sweep). A fallback still fails the run,
because each of these benches passes its log through burca.measure.
