# Wake overshoot on the extracted blocks

**Seen.** With every block extracted, the wake from power-down at code 127
overshot by 1.42 uA at tt (row pd_wake_peak, limit 1.27 uA) against 0.69 uA on
the schematic blocks, and the wake from the end-of-frame held levels took
20.35 us at ss_cold (pd_wake_frame, limit 20 us) and overshot by 1.67 uA at tt
(pd_wake_frame_peak), against 13.9 us and 0.95 uA (signoff run of edb0f3c). The
overshoot is a spike of about 0.3 us when the out current first flows, 5 us
after pd falls.

**Cause, as far as found.** The powerdown bench at tt was rerun to 780 us with
burca_rgc's extracted capacitors removed by group. All of them removed gave
0.86 uA; the couplings between its own nets removed gave 1.22 uA and its ground
capacitors removed 1.06 uA. No single net carries it: removing the capacitors on
ga gave 1.34 uA, on x 1.30, on vpre 1.38, on pre and preb 1.40, and on the slew
boost's nodes (det, detb, bnode, vbb) 1.46 uA. burca_refmirror's capacitors
removed gave 1.31 uA.

**Attempts.** (1) The pda driver of burca_pdctl made eight times wider, which
mended the power-up, pulse and reference-stop peaks (doc/notes/power-down-line-load.md),
left this wake at 1.33 uA. (2) burca_refmirror's routes kept apart from the
loop nodes (doc/notes/refmirror-layout.md) gave 1.42 uA with (1). (3) The pda
driver sixteen times wider gave 1.41 uA, and burca_rgc without the couplings of
ga, x, gc and d to vpre, pre, preb, pd and pdb 1.39 uA (decks above). The rows
are open; the next step is burca_rgc's compensation node and summing node drawn
with less wiring, or their held levels preset in the entry as A1's is.
