# Reference mirror layout and its wiring

## 1. Failure

With the extraction of burca_refmirror in place of its schematic, the whole DAC at
ss_cold had 30.45 nA of supply ripple on the output at 100 kHz (AC, code 127)
against 12.1 nA with the schematic. The output overshot by 1.360 uA at power-up,
with the pd driver of burca_pdctl eight times wider.

## 2. Cause

Every row carried one met1 bus per net, ordered by where the net first appeared,
so that nets of the regulation loop ran beside nets that swing, often over the
full width of a row. pd ran on three such buses (its devices were spread along the
rows) and met xref, y and pdb side by side. pin ran beside y over 66 um of row 1.
xref ran beside a1on and a1off, and hold beside pdb, pre and preb.

## 3. Fix

`scripts/draw_burca_refmirror.py` now draws the block as follows:

- Each row starts at its left end with its devices gated by pd (XAOP, XHP and
  XGOFF, then XSUGP, XSUGO and XPDY, then XSGP, XSGO and XRTN), beside the pd pin.
- The buses of a row are stacked in a fixed order. pd is lowest, so its risers
  cross no other bus. The nets that swing come next, then the loop nodes, with
  pin, vbpc and vbp next to avdd. An avss met1 shield, tied to the avss link,
  separates pd from the nets that swing and those from the loop nodes.
- xref, y and pin are joined between rows by met2 links straight up near their
  devices, so that none of their buses reaches the left margin. pd has the
  leftmost margin link, with avdd beside it.

The PMOS mirror quad with its dummies, Mci beside Mcc and the edge of every pin are
unchanged. The pins moved along their edges, and the right edge moved from 94.95
to 93.15 um.

## 4. Results

The figures were made by `signoff extract signoff/burca_refmirror.toml
burca_refmirror` followed by a whole-DAC run at ss_cold with that extraction in
place of the block's schematic (`python3 check.py build/extracted/burca_refmirror.spice`,
a local script that is not in the repository). The table below lists them.

| Figure                                 | Before | After | Schematic |
|----------------------------------------|--------|-------|-----------|
| Ripple on the output at 100 kHz (nA)   | 30.45  | 24.02 | 12.1      |
| Overshoot at power-up (uA)             | 1.360  | 0.898 |           |

The couplings that the ripple and the power-up were traced to are listed below
(fF, from the extracted netlist).

| Nets         | Before | After |
|--------------|--------|-------|
| pin, y       | 6.77   | 0.34  |
| pin, avss    | 12.54  | 12.56 |
| xref, a1on   | 7.66   | 1.00  |
| xref, a1off  | 7.51   | 1.21  |
| y, avdd      | 3.29   | 2.70  |
| pd, avss     | 13.88  | 14.68 |
| pd, xref     | 9.68   | 0.88  |
| pd, pdb      | 9.41   | 0.67  |
| pd, y        | 9.17   | 0.96  |
| pd, gc       | 3.82   | 0.60  |
| pd, hold     | 3.56   | 1.19  |
| pdb, hold    | 5.00   | 1.77  |
| pdb, sgate   | 4.21   | 0.36  |
| pre, hold    | 6.16   | 0.69  |
| preb, hold   | 6.76   | 0.78  |
| pre, replica | 6.28   | 0.75  |

All the wiring of pd sums to 25.8 fF (60.3 fF before). `signoff run
signoff/burca_refmirror.toml` gives SIGNOFF PASS, with 5688 um2 and 1058 fF of
wiring.

## 5. Open

The ripple is still twice that of the schematic. Taking single couplings out of
the extracted netlist and repeating the AC run gave 19.9 nA without pin to avss,
22.8 nA without p1 to avss and 23.1 nA without either xref or y to avdd. Most of
the pin to avss coupling comes from the bottom plate of the hold capacitor, which
lies over the PMOS mirror, because a Magic extraction without the capacitors gave
3.9 fF instead of 12.5 fF. A met2 avdd cover over the pin bus took only 0.5 fF of it,
so the mirror and Mcc must be moved out from under the capacitor, or the
capacitor moved, to reach the ripple of the schematic.

## 5. Further attempts on the ripple

Two more layouts were drawn from the same script and measured with the same
whole-DAC deck (AC at 100 kHz, ss_cold, code 127). Neither is kept, because each
almost doubles the block's area, which the macro's outline of 0.04 mm2 cannot
spare, and neither reaches the schematic's figure.

| Attempt | Change | Ripple (nA) | Power-up (uA) | Area (um2) |
|---|---|---|---|---|
| 1 (kept) | routes apart, pd devices grouped, avss shields | 24.02 | 0.898 | 5688 |
| 2 | both capacitors moved above the rows, n-well arm under the mirror's buses | 20.96 | 0.871 | 10144 |
| 3 | attempt 2 with avss shields between the loop nodes and the avdd-side buses, ties only on avdd-sourced pfets, Mci, Mcc and XMSB in the mirror row | 16.31 | 0.767 | 10376 |

With every extracted capacitor of the block removed the same deck gives 11.8 nA.
What remains in attempt 3 is spread over xref's couplings to the switching nets
inside the device cells (0.9 nA) and the loop nodes' couplings to avdd (0.9 nA).
In the sign-off's ripple bench the kept layout gives 47.6 nA at ss_cold against
the specification's 25 nA (21.1 and 21.5 nA at ff_hot and tt), which also holds
the start-up's settling tail of the extracted core, because its window opens
5 us after the ripple starts. The row is listed as open.
