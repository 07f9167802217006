# Noise margin

## 1. Design and result

The output current noise at full scale (noise bench, .noise at 1 kHz, code 127,
bench reference source included) is 14.49 pA/rtHz at ss_cold, 14.37 at tt and
14.29 at ff_hot, against the specification's 15. The project's row noise_margin
asks for at most 12 pA/rtHz at every corner. Three changes were simulated. The
third met 12 at every corner but broke start-up at ss_cold, so the netlists are
left as they were.

Every figure below comes from `signoff sim` on this branch, which simulates the
extracted unit array (Magic, capacitance only) with the other analog blocks as
schematics with estimated wire loads. The runs are listed in section 5. Noise groups
add in power and are taken from the per-device contributions in the bench's
noise.raw, grouped as the model bench groups them.

## 2. Budget

The split before any change is given below (pA/rtHz, flicker, thermal and together).

| Group | tt flicker | tt thermal | tt | ss_cold flicker | ss_cold thermal | ss_cold |
|---|---|---|---|---|---|---|
| Reference section | 7.71 | 6.53 | 10.10 | 8.19 | 6.03 | 10.16 |
| PMOS mirror (Ib into y) | 6.09 | 2.67 | 6.65 | 6.34 | 2.59 | 6.85 |
| Bench source | 2.29 | 4.44 | 5.00 | 2.28 | 4.18 | 4.76 |
| DAC units | 4.20 | 2.16 | 4.72 | 4.50 | 2.00 | 4.92 |
| Copy section | 2.72 | 2.31 | 3.57 | 2.89 | 2.13 | 3.59 |
| Total | | | 14.37 | | | 14.49 |

12 pA/rtHz allows 144 (pA/rtHz)^2. At ss_cold the bench source and the DAC units
take 47 of it and the reference section's thermal part another 36, which leaves
61 for reference flicker (67 now), copy (13) and mirror (47). The groups move as
follows:

- Mirror flicker falls with the gate area of XP1 and XP3 at the same W/L and
  current, and the mirror's gate sits on pin, not on y. The mirror's thermal part
  (2.6) stays unless Ib falls.
- A copy section of n pairs needs 21 + n reference pairs. Fewer copy pairs lower
  Ib, so the mirror and copy floors fall, and the reference loses a little.
- Every array device runs at the unit's gate voltage, so the reference section's
  gm/ID is the unit's, and its gate area per unit of current is fixed by the pair.
  Its thermal floor and its flicker both fall only with a longer unit channel.
  The kit's nfet_01v8 model bins end at L = 20.2 um, so L = 20 is the longest
  unit that can be simulated.

A single unit at 100 nA (plain ngspice deck with signoff's corner header, gate
from a diode at 100 nA, drain at 0.4 V) gives the figures below. A series pair at
L = 20 carries 2.089 to 2.142 times less than a unit, as at L = 16, so the
reference-to-unit ratio holds.

| Corner | gm/ID, L = 16 | gm/ID, L = 20 | in at 1 kHz, L = 16 | in at 1 kHz, L = 20 |
|---|---|---|---|---|
| tt | 10.56 | 9.55 | 0.416 pA/rtHz | 0.353 pA/rtHz |
| ss_cold | 11.07 | 10.00 | 0.432 pA/rtHz | 0.364 pA/rtHz |
| ff_hot | 9.95 | 9.02 | 0.400 pA/rtHz | 0.344 pA/rtHz |

At ss_cold L = 20 scales each array device's flicker power by 0.67 and its
thermal power by 0.90.

## 3. Attempts

The noise of each attempt at the three corners is listed below with the reference
loops' margins (ss_cold / ff_hot). The figures before any change are from this
branch's noise runs, and the margins from the CI run of 9c49383.

| Attempt | Change | ss_cold | tt | ff_hot | pm_ref (deg) | pm_ref_1p (deg) |
|---|---|---|---|---|---|---|
| Before | | 14.49 | 14.37 | 14.29 | 79.7 / 78.0 | 72.0 / 67.2 |
| 1 | XP1, XP3 W=16 L=4 | 13.45 | 13.39 | 13.39 | 80.9 / 79.2 | 73.2 / 67.5 |
| 2 | As 1, copy section 1 pair, reference 22 pairs | 12.22 | 12.19 | 12.20 | 60.0 / 52.4 | 35.9 / 26.5 |
| 3 | Unit L = 20 in the array and burca_vbias, XP1, XP3 W=24 L=6 | 11.76 | 11.84 | 11.96 | 82.2 / 77.6 | 73.6 / 65.9 |

### 3.1 Attempt 1: larger PMOS mirror

XP1 and XP3 went from W=8 L=2 to W=16 L=4, four times the gate area at the same
W/L and current. The cascodes XP2 and XP4 were left at W=8 L=2, since they add
under 0.03 pA/rtHz. Mirror flicker fell from 6.34 to 3.35 pA/rtHz at ss_cold
(6.09 to 3.22 at tt, 5.83 to 3.08 at ff_hot), and no other group moved. pm_out
and pm_dump were 85.2 and 86.6 deg at ss_cold, 83.9 and 85.8 deg at ff_hot.
Linearity at tt (two samples) gave 0.133 LSB DNL and 0.177 LSB INL. The step bench
at ss_cold met every row (settling 0.0033 us, wake_out 0.254 us, step_out_0_127
0.123 us). pin sits at 0.541 V at ss_cold against 0.551 V before (operating point
of the noise bench's deck in plain ngspice), so Mcc keeps 0.08 V of drain voltage.
The gate area of XP1 and XP3 goes from 16 to 64 um2 each, on pin, and nothing is
added on y.

### 3.2 Attempt 2: one copy pair

On top of attempt 1 the copy section became one pair and the reference section 22
pairs, so 21 pair currents still make 10 Iu and Ib falls to a third (about
48 nA). The copy pair keeps the centre column (rows 19 and 21), and the freed
copy cells and one reference slot with its mirror image became dummies. Every
group's centroid stayed on the centre, and the extracted array matched in LVS.
At ss_cold the mirror fell from 4.22 to 1.83 pA/rtHz, the copy section from 3.59
to 2.07 and the reference section from 10.16 to 9.73. The reference loops lost
their margin. Mci's gm falls with Ib, which brings its pole at xref down toward
the loop's crossover (0.23 MHz at ss_cold). pm_out and pm_dump did not move, and
linearity was not run. Eight array cells become dummies, which takes about 0.34 pF
of gate off y.

This attempt changes the DAC-to-reference ratio by 24/22. Scaled from the CI run's
11.00 to 11.33, it becomes 12.00 to 12.36, while 23 pairs give 11.48 to 11.83 and
21 pairs 12.58 to 12.95. The row dac_to_reference would then need a window of
11.9 to 12.45. These figures are scaled and were not simulated.

### 3.3 Attempt 3: longer unit channel and a larger mirror

Every array device and the five unit copies of burca_vbias went from W=0.5 L=16 to
W=0.5 L=20, and XP1 and XP3 from W=8 L=2 to W=24 L=6 (nine times the gate area).
Sections and pair counts were kept, so Ib and the ratio are unchanged. The array
was redrawn at a pitch of 22.08 um, with every centroid on the centre and an LVS
match. The groups moved as shown below (pA/rtHz).

| Group | ss_cold before | ss_cold | tt | ff_hot |
|---|---|---|---|---|
| Reference section | 10.16 | 8.80 | 8.85 | 8.91 |
| Bench source | 4.76 | 4.72 | 4.95 | 5.22 |
| DAC units | 4.92 | 4.15 | 4.01 | 3.85 |
| PMOS mirror | 6.85 | 3.40 | 3.38 | 3.43 |
| Copy section | 3.59 | 3.11 | 3.13 | 3.15 |

The other rows that were run are listed below.

| Row | Figure | Corner |
|---|---|---|
| pm_out, pm_dump | 85.0 and 86.5 deg, 83.6 and 85.6 deg | ss_cold, ff_hot |
| dnl, inl | 0.217 and 0.249 LSB (two samples) | tt |
| model_gain | 0.34 to 0.66 % (two samples) | tt |
| model_agreement | 0.00015 LSB (two samples) | tt |
| dac_to_reference | 11.00 to 11.33 | ss_cold to ff_hot |
| input_resistance | 44.6 kohm at 1 Hz (58.6 at 100 kHz) | ff_hot |
| startup | 1.13 % | ff_hot |
| Step bench rows | all met, wake_out 0.287 us, step_out_0_127 1.150 us | ff_hot |
| Step bench rows | none measured | ss_cold |

At ss_cold the output had not settled from start-up when the step bench's first
step came at 35.5 us. The current appears at 21.5 us, and the output reached its
6.3 uA at code 63 by 30 us with attempt 1, by 33 us with L = 20 and the W=8 L=2
mirror, and only near 40 us with attempt 3, after a slow overshoot to 15.7 uA.
The larger mirror causes this, because at start-up the copy current of about
140 nA must pull pin about 1 V down across the gates of XP1 and XP3. The same bench
with L = 20 and the W=8 L=2 mirror met every row at ss_cold (settling 0.0019 us). L = 20 with the attempt 1 mirror would give about
12.0 pA/rtHz at ss_cold and 12.2 at ff_hot (from the split, not simulated).
The array grows from 127.31 by 100.03 um (12734 um2) to 155.31 by 100.03 um
(15535 um2). Each unit's gate grows by a quarter, which adds about 2.2 pF on y
over 202 unit gates (43 to 54 fF a unit), and the extracted wiring on y grows from
464 to 546 fF. XP1 and XP3 hold 144 um2 of gate each, on pin.

## 4. Decision

Only attempt 3 meets 12 pA/rtHz at every corner, and it misses every step row at
ss_cold and adds about 2.2 pF of gate on y, so it was not taken. Attempt 2 fails
pm_ref and pm_ref_1p. The netlists therefore stay as they were. Attempt 1 holds
every row that was run and adds nothing on y, but it gives 13.45 pA/rtHz at
ss_cold.

## 5. Runs

Each figure comes from `signoff sim` with the attempt's netlists, listed below.
Linearity and the model take `--samples 2`, the fewest that signoff accepts.

| Figures | Command |
|---|---|
| Noise and split | `signoff sim signoff/burca.toml noise --corner C` at tt, ss_cold and ff_hot |
| Phase margins | `signoff sim signoff/burca.toml stability --corner C` at ss_cold and ff_hot |
| dnl, inl | `signoff sim signoff/burca.toml linearity --corner tt --samples 2` |
| Step rows | `signoff sim signoff/burca.toml step --corner C` (attempt 1 and the L = 20 check at ss_cold, attempt 3 at both) |
| model_gain, model_agreement | `signoff sim signoff/burca.toml model --corner tt --samples 2` |
| input_resistance, startup | `signoff sim signoff/burca.toml input startup --corner ff_hot` |
| dac_to_reference | `signoff sim signoff/burca_units.toml units_ratio` |

The best figure is 11.96 pA/rtHz at ff_hot, the worst corner of attempt 3, which
was not committed.

## 6. Attempt 1 in the whole sign-off

Attempt 1 was then taken into the design and the whole of `signoff run` was made
on it (with the power-down circuit in). Noise read 13.45 pA/rtHz at ss_cold, but
the ripple row rose from 12.6 to 20.0 nA at ss_cold against 25, and the 1 MHz
ripple from 22.6 to 38.5 nA against the stretch limit of 25. The four times larger
gate on pin puts the pole of the copy mirror near 0.6 MHz, so pin no longer follows
avdd at the ripple frequencies and Ib carries the ripple into y. The mirror went
back to W=8 L=2 (ripple 12.6 and 22.6 nA at ss_cold, signoff sim of the ripple
bench), and noise is 14.49 pA/rtHz at ss_cold. The row noise_margin stays open.
