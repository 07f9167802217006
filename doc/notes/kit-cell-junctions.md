# Top-level benches stalled on the extracted kit cells

**Seen.** With the logic's seven kit cells simulated as their extracted kit layout
(signoff `[[cell]]` entries with `parasitics = "c"`), the tt transfer deck that
signoff sim wrote, run alone in ngspice on one thread, needed 81 s of analysis for
the first 4 us, against 2 s for the first 2 us, and had not reached 10 us after 14
minutes. The whole bench takes about a minute with the kit's SPICE cells. From 3 us
on, with dvdd near 0.55 V on its ramp, each time point took 23 Newton iterations
instead of 3, and the step fell to 0.16 ns.

**Cause.** The KLU solver, which these benches selected, handles the wiring
capacitance of the extracted cells badly. With the same netlist, ngspice's Sparse
1.3 solver ran the whole 70 us transfer bench in 11316 time points and 33892
iterations, about as many as with the kit's SPICE cells, and gave the same code
error to 0.000001 LSB. Removing only the extracted capacitors also restored normal
steps, while removing only the junction areas did not. A stricter pivot threshold
for KLU (pivrel of 0.01 or 0.1) cured the first 4 us. With 0.01 the steps shrank
again near 5 us and fell to 6 ps from 10 us on, at steady supplies. ngspice
refactors a KLU matrix with the pivot order of its first factorisation, where Sparse
re-pivots whenever a pivot falls below its threshold, which fits these runs.

**Fix.** The five benches that simulate the logic (transfer, step, ripple, idle and
startup) select Sparse 1.3 (`option sparse`). With the kit's SPICE cells both
solvers took the same 36566 iterations. The extracted cells still cost 21 to 44 %
more CPU time at the three corners, mostly in device evaluation. doc/records/kit_cell_junctions.md
holds the runs and the figures.
