# Power-down line load on the drawn blocks

**Seen.** With every block simulated as its extraction, the power-up with pd
held high overshot by 3.44 uA at ss_cold (row pd_powerup_peak, limit 1.27 uA),
against 0.93 uA with the blocks as schematics (signoff run of b432ba2). The wake
rows after pd pulses and after a reference stop missed their peaks in the same
run (2.28 and 2.65 uA at ss_cold).

**Cause.** Decks cut to the first 50 us of the power-down bench at ss_cold, with
burca_refmirror's extracted capacitors removed net by net, gave the overshoot
below. Only burca_refmirror's extraction mattered: with its schematic and every
other block extracted the overshoot was 1.05 uA. Within it the pd net (the
level-shifted power-down state, pda at the core) was the main cause. About
50 fF of routing slowed its fall at the wake, driven by a minimum inverter in
burca_pdctl, and 19 fF of it coupled into xref and y.

| Capacitors removed from burca_refmirror's extraction | Overshoot (uA) |
|---|---|
| none | 3.45 |
| all | 1.07 |
| on pd | 1.75 |
| on pdb | 2.63 |
| on pd, pdb, pre and preb | 1.55 |
| between pd, pdb, pre, preb and the sensitive nets only | 2.40 |

Widening the pda inverter of burca_pdctl, with the extraction unchanged, gave
2.27 uA at twice its width, 1.66 uA at four times, 1.36 uA at eight times and
1.21 uA at sixteen times. Four times with the couplings of pd, pdb, pre and
preb into the sensitive nets removed gave 1.17 uA.

**Fix.** The pda inverter is eight times minimum (XB2N W=3.36, XB2P W=6.72),
and burca_refmirror's layout keeps pd short and away from xref, y and the held
node (doc/notes/refmirror-layout.md).
