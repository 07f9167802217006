.. ==============================================================================
.. design_review.rst  findings against the BURCA plan and their fixes
.. ==============================================================================

BURCA design review
===================

1. Scope
--------

The plan was reviewed before design by reading it against the requirements and
working each case by hand. A second reading added three cases (S1 to S3). The
table below keeps each finding with its failing case, its severity, the fix and
the bench that covers it. Figures marked (est.) are hand estimates from the
review; every other figure names the run that produced it.

2. Findings
-----------

The findings and their state are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A noise current in a reference or copy device moves full scale by 12.7 times
       itself. With single-device reference and copy sections the units alone give
       16 pA/rtHz (est.) against 15.
     - blocks noise
     - Reference and copy sections are series pairs of array cells: half the current
       on twice the gate area.
     - noise bench at every corner
   * - R2
     - A bias stack across avdd moves A1's trip point with supply ripple, and the
       0.5 pF on xref turns that into about 98 nA of full-scale ripple (est.).
     - blocks ripple
     - Every diode of burca_vbias is fed by copies of Iu from y.
     - ripple bench at 100 kHz and 1 MHz
   * - R3
     - A supply-fed bias spreads the amplifier current 7 to 100 times over corners,
       and the light-code margin falls to 16 to 46 degrees at ff_hot (est.).
     - blocks pm_out, pm_dump, pm_ref
     - Same fix as R2, so each amplifier runs at 4 Iu at every corner.
     - stability bench, which prints the three amplifier currents
   * - R4
     - Unregulated copy drains carry a supply term of 6 to 14 nA at full scale (est.).
     - blocks ripple margin
     - Copy cascode Mcc matched to Mci and driven by A1, cascoded PMOS mirror.
     - ripple bench
   * - R5
     - A transient linearity run cannot present 128 settled codes in a sensible time.
     - blocks dnl, CI time
     - Linearity is a DC sweep of the core over 128 static codes, each point started
       from the last one's solution with up to 1000 iterations.
     - linearity bench, 5 samples at every corner
   * - R6
     - The regulation loop of an empty summing node wakes slowly. One clock after a
       full-scale step down the amplifier output stands at the rail, and the wake
       took 2.36 to 2.50 us (step bench, schematic).
     - degrades margin
     - A stack of eight units keeps about 11 nA in each regulated cascode at every
       code, and a replica-set clamp holds each amplifier output near the cascode's
       gate level at 25 nA.
     - step bench, rows wake_out and wake_dump, each woken one clock after a
       full-scale step; stability bench at codes 0 and 127
   * - R7
     - A negative phase margin or slack printed as a magnitude passes a minimum row.
     - could pass failing rows
     - Minimum figures are printed signed, and the margin measurement fails when the
       loop gain has no crossover.
     - tests of burca.measure with a loop of known negative margin
   * - R8
     - An operating point reached by ngspice's transient fallback hides a wrong bias.
     - could hide a wrong bias
     - Every .op, .dc, .ac and .noise bench passes its log through burca.measure,
       which fails the run on the fallback.
     - linearity, compliance, noise and stability benches
   * - S1
     - A slow (10 ms) supply ramp at -20 C could leave the loop with Ib = 0 and every
       current 17 % low, because A1's low output cuts off Mci and Mcc.
     - could block start-up
     - A device gated by vbn in parallel with Mcc keeps Ib flowing while A1's
       output is low.
     - rows startup_slow and startup_forced
   * - S2
     - Swapped low select bits between logic and core pass every row, because only
       the transfer bench crosses that connection and its 3 % limit is 381 nA.
     - could pass a wiring fault
     - The transfer sequence contains the codes 0, 1, 2, 4, 8, 16 and 127, and the
       row transfer_codes holds each code within 0.5 LSB of the end-point line.
     - row transfer_codes
   * - S3
     - Opening the reference loop at the Mci gate leaves the loop through y closed,
       so its margin is never measured.
     - could pass an unstable loop
     - The stability bench also opens the loop at y, between the gate line of the
       reference and copy sections and its drivers. pm_ref is the smaller margin.
     - stability bench

3. Repairs after the first cut
------------------------------

The first cut was reviewed as built, and the repairs below changed the plan. Each
failing case names the run that showed it. Figures after a fix come from the
extracted unit array unless marked schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A 0 to 127 step settled to 50 nA in 2.6 us at tt and 4.4 us at ff_hot with
       2.2 uA of overshoot, because ga slews at 0.15 V/us from the clamp level and
       the collapsing unit drains kick y (step bench, schematic).
     - degrades the product
     - A slew boost in burca_rgc switches 12.8 uA from its own bias onto ga while x
       sits about 80 mV low, and the clamp holds ga at the 100 nA gate level.
     - rows step_out_0_127, step_out_127_0, step_out_0_64, step_dump_0_127 and
       step_dump_127_0 at every corner
   * - F2
     - The benches fed the reference from a grounded 100 Mohm, while the SoC feeds
       it from a PMOS source on the shared supply.
     - degrades margin
     - Every bench feeds iref from a PMOS mirror on avdd, three series W=8 L=16
       devices a side, with the route's 0.5 pF on avss. A W=4 L=4 mirror gave
       27.8 pA/rtHz of noise at ss_cold (schematic).
     - ripple and noise rows
   * - F3
     - With 1 pF on iref the reference loops had 48.3 degrees at ff_hot
       (stability deck, schematic).
     - blocks robustness of pm_ref
     - A1's compensation grows from 4.2 to 7.2 pF.
     - row pm_ref_1p at every corner
   * - F4
     - The MIM corner was never paired against slow transistors, nor the supplies
       against each other.
     - degrades margin
     - Crossing corners run once outside CI by scripts/crossings.py.
     - doc/crossings.rst
   * - F5
     - The reference input resistance was stated nowhere.
     - not stated
     - The input bench prints it at 1 Hz, 10 kHz and 100 kHz, and the README gives
       the figures and the cause.
     - input bench (no row)

The slew boost, the raised clamp, the larger A1 capacitor and the bench's PMOS
reference source were reviewed before they landed, by working the cases below on
the netlists at tt, ss_cold, ff_hot, ff at 85 C and 1.62 V, and ss_cold with the
low MIM corner (signoff sim and plain ngspice runs of the step, stability,
ripple, noise, idle, compliance and start-up decks). The findings are kept in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The boost answers 60 to 70 ns after a 0 to 127 step, so x still collapses
       to 0.12 V and y is still kicked by 25 mV at ff_hot (27.7 mV before). The
       gain in settling comes from the smaller overshoot of y afterwards.
     - degrades margin
     - None yet. Settling holds the rows with 0.85 us or more to spare. Starting
       the boost from the code step itself is the next candidate.
     - rows step_out_0_127 and step_dump_127_0
   * - B2
     - The boost overshoots ga (0.99 V against 0.91 V at ff_hot), so the output
       peaks at 21.6 uA on a 1 to 127 step and is still 3.8 uA high 100 ns after
       a 0 to 127 step, against the plan's 0.5 LSB.
     - degrades margin
     - None yet. A faster turn-off (400 nA on detb) and a 6.4 uA boost were tried
       on the step deck and settled no faster.
     - step bench record
   * - B3
     - The detector trips 47 to 63 mV under the regulated x, not 80 mV as first
       written, and fires on 4-unit steps at ss_cold (1.2 uA glitch, 0.18 us).
     - cosmetic (no row)
     - The comment gives the measured threshold. A deeper threshold (25 nA load)
       made the ff_hot step slower (1.26 us).
     - step bench record
   * - B4
     - The bench's reference mirror adds 5.1 pA/rtHz in power sum at tt, not the
       2 pA/rtHz first written, leaving 0.5 pA/rtHz under the noise limit.
     - degrades margin (noise)
     - The comment gives the measured figure.
     - noise row

4. Review of the model, logic testbench and flow
------------------------------------------------

The error-budget model, the logic testbenches and the logic flow were read by one
reviewer who had no part in them, against the requirements and the plan. The
reviewer reran the model's figures from the recorded runs, ran the logic
testbenches on altered RTL copies, ran the flow in a scratch copy and built
small scratch decks. Every finding below was shown by such a case, and each was
mended before the closing CI run unless the table says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A model whose INL is the straight line scores 0.10 to 0.19 LSB against the
       nine recorded sweeps, inside model_agreement's 0.2 LSB, and so does a model
       that took another seed's draws. The transistor INL is itself under 0.2 LSB.
     - could pass a failing model
     - The bench also prints the error over the worst transistor INL, and the
       project's row model_agreement_share holds it to 0.1. The bench fails when
       the mismatch deck shows no spread.
     - model bench, tests of agreement_share
   * - M2
     - A transparent latch, or a flop on both edges, passed the logic testbench
       with 66140 checks and no failure, because the code moved only while clk was
       low.
     - could pass a failing design
     - The testbench also moves the code in the high phase and on the falling
       edge. Both altered RTL copies now fail.
     - logic bench, tests of the logic bench
   * - M3
     - The planted mirror fault gives a mirror ratio of about 0.63, not 0.5. At
       ff_hot two of three samples stay inside model_gain's 3 % (estimate from the
       recorded block currents).
     - degrades margin
     - None. tt and ss_cold catch it by 0.9 points or more, and one corner is
       enough.
     - faults check
   * - M4
     - The 24 reference pairs as a plain diode at 1 uA give 86 to 98 kohm, which
       would have met input_resistance's first limit of 100 kohm.
     - could pass a failing design
     - The limit is 60 kohm, against 34 to 45 kohm measured.
     - input bench
   * - M5
     - glitch_charge integrated the signed error, so a two-lobed glitch cancelled.
       On the tt 63 to 64 step the net was -0.06 fC while the lobes were +0.28 and
       -0.34 fC.
     - wrong figure
     - glitch_lobes keeps the lobes apart, and the datasheet prints both.
     - tests of glitch_lobes
   * - M6
     - The datasheet called every row's figure extracted, while signoff names the
       runs schematic (any block in them is a schematic).
     - wrong figure
     - The datasheet prints signoff's netlist column and says that the unit array
       is extracted in every run.
     - datasheet
   * - M7
     - A seed gives the same draws at every corner, so the mirror sigma pooled
       over corners counted six degrees of freedom where there are about two, and
       every corner drew from one generator seed.
     - cosmetic
     - The mirror sigma comes from the typical samples alone, and each corner has
       its own generator seed.
     - tests of records

The reviewer also found these holding: the block decks take the sweep's
mismatch draws (agreement 0.00014 to 0.00056 LSB in all nine samples), the
model's gain error meets the sweep's within 0.005 points, the model's
full-scale shift meets the compliance bench's within 5 %, the small-signal
ripple at 100 kHz (6.4 nA at tt) is near the ripple bench's 7.07 nA, the array's
devices are classed as 127 DAC, 48 reference, 6 copy, 16 keep-alive and 104
dummy devices, and the flow's derate, corners and constraints are as the README
gives them. The routed netlist of the flow (6_final.v) also passes both logic
testbenches. Not checked by the review: the mirror fault through signoff at
ss_cold and ff_hot, and the Liberty corners above 85 C.

5. Review of the built specification
------------------------------------

The design was reviewed again once every row of the specification was met, with
the power-down mode, the remaining blocks and the CI budget in view. Its
findings, and the repairs that followed, are listed in the following table.
Figures named "powerdown", "pdcurrent", "idle" or "noise" come from those benches
of ``signoff/burca.toml`` (extracted array, the other blocks schematics).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Noise met its limit by 3 %: 14.49 pA/rtHz at ss_cold against 15.
     - degrades margin
     - None kept. Three attempts at 12 pA/rtHz are recorded in
       ``doc/notes/noise-margin.md``. A PMOS copy mirror of four times the gate
       area gave 13.45 pA/rtHz but raised the ripple at 100 kHz from 12.6 to
       20.0 nA, so it was taken out again. The row noise_margin stays open.
     - noise bench, rows noise and noise_margin
   * - G2
     - The idle figure counted the bench reference source's own 2 uA.
     - wrong figure (conservative)
     - Every top-level bench probes the DAC's own avdd and dvdd pins, and the
       idle, supply-current and power-down figures read those probes and the
       dump pin.
     - idle, pdcurrent and powerdown benches
   * - G3
     - A sel line on dvdd levels left the first PMOS of each avdd driver partly
       on: 37.9 uA at code 127 with avdd 1.98 V and dvdd 1.62 V at ff and 85 C.
     - degrades the product
     - sel is level-shifted to avdd in each driver, and every PMOS is hvt or at
       least 0.35 um long (``doc/notes/steering-supply-crossing.md``).
     - rows supply_current and supply_current_low_dvdd
   * - G4
     - A full-scale step overshoots by 78 % for about 50 ns.
     - recorded, no change
     - None. The datasheet gives the glitch lobes of each step.
     - step bench
   * - P1
     - The eleven drivers leaked 0.62 to 0.66 uA at ff_hot, which pulling y to
       avss does not stop.
     - blocks power-down
     - The fix of G3. The block draws at most 2.4 nA from avdd at ff and 85 C.
     - rows pd_current_avdd and pd_current_avdd_low_dvdd
   * - P2
     - Releasing y after power-down re-ran start-up and put 37 uA, three times
       full scale, into out at code 127 (tt).
     - blocks the wake
     - In power-down the reference current runs through a replica of the loop's
       gate level, which holds A1's capacitor, and gc is pulled off. At the wake
       xref is shorted to y while y charges, and the short opens on a ramp set by
       a copy of Iu, with A1 on the copy node until then
       (``doc/notes/power-down-wake.md``).
     - rows pd_wake, pd_wake_peak and pd_powerup
   * - P3
     - Gate area alone cannot bring noise to 12 pA/rtHz.
     - blocks the noise target
     - Budgeted by group (``doc/notes/noise-margin.md``). A smaller Ib took the
       reference loops under 55 degrees, longer units with a larger mirror broke
       the start-up at ss_cold, and a larger mirror alone cost ripple margin.
     - row noise_margin, open
   * - P4
     - A drawn block that holds burca_amp is unchecked if only leaves are listed.
     - could pass a failing design
     - Carried to the drawing of burca_rgc and burca_refmirror, which are not
       drawn yet.
     - not yet covered
   * - P5
     - The faults check ran the PMOS mirror fault's model bench at 7.5 min a
       corner in gmin stepping.
     - blocks CI on a small machine
     - The mirror fault is aimed at function_typical, which runs the transfer
       bench once at tt. The power-down cases run as one transient a corner, and
       the power-down currents as a short bench of their own.
     - CI times in the README

6. Review of power-down
-----------------------

Power-down was reviewed as built, with a clean-clone CI run of the design, the
wake records plotted at three corners, and decks held outside the project
(H1 to H12). Its findings and the repairs are listed in the following table.
Figures named by a bench come from ``signoff sim`` of that bench in
``signoff/burca.toml`` (extracted array, the other blocks schematics), before and
after the repair. H6 to H9 concern the filtered gate line, which is not built
yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - No row covered a sleep with the reference source off, on which the
       duty-cycled average rests.
     - a headline figure without a row
     - The powerdown bench stops the source from 1 us after pd rises until pd
       falls in the sleep before the code-64 wake (wake 12.0 to 16.6 us, at most
       0.38 uA over final).
     - rows pd_wake and pd_wake_peak
   * - H2
     - Power-up with pd high overshot by 2.30 uA at ff_hot (0.93 tt, 1.58
       ss_cold), because both output loops' capacitors started empty.
     - over the wake's own limit
     - Until the first wake the replica presets A1's capacitor and both
       compensation capacitors. The overshoot is now 0.62 to 0.93 uA.
     - row pd_powerup_peak
   * - H3
     - Noise stays 14.49 pA/rtHz against the project's 12 after three attempts by
       gate area.
     - thinnest margin
     - None yet. The filtered gate line of architecture 8.4 is planned after the
       macro.
     - row noise_margin, pending
   * - H4
     - The stability bench fell back to transient operating points in 3 of 5
       mismatch samples at ss_cold.
     - phase margin under mismatch unknown
     - Each case first solves the nominal circuit at its code and gives its
       core levels to the sample as Newton's first guess. All five samples at
       ss_cold and ff_hot then gave figures on the schematic blocks (worst at
       ss_cold: pm_out 84.2, pm_dump 79.1, pm_ref 78.9 deg). On the extracted
       blocks three of five at ss_cold still fall back (section 7).
     - crossings record
   * - H5
     - The power-down current was read at code 127 only.
     - a code path not measured
     - pdcurrent writes code 0 while powered down and reads both codes. Code
       127 draws more from avdd (24.4 against 14.7 nA at ff_hot), and the out
       and dump figure of the worse code is 0.88 nA at ff_hot, where code 127
       alone gave 0.60 nA before.
     - rows pd_current_avdd, pd_current and pd_output
   * - H6 to H9
     - The filtered gate line of the first draft of plan 8 left out its own
       noise, had no working element, lost the reference loop's margin and left
       its bypass open at a power-up with pd low.
     - would fail noise, pm_ref and start-up
     - Not built yet. The plan now sizes the filter from its own noise, biases
       the element from a replica, raises Ib and closes the bypass at every
       start.
     - not yet covered
   * - H10
     - With the source off, the replica discharged A1's held capacitor, and
       after 10 ms the wake took 22.3 to 23.6 us.
     - over pd_wake
     - The replica presets the capacitor only until the first wake, and A1's
       output is cut from it in power-down (``doc/notes/wake-upsets.md``). After
       40 ms the held level falls by 53 mV at ff_hot and the wake takes 12.7 to
       17.4 us (frame record). The design before the repair, run through the same
       record, ended the 40 ms at 0.006 V (tt), 0.154 V (ss_cold) and 0.003 V
       (ff_hot) and woke in 22.3 to 27.2 us with up to 2.86 uA over final.
     - record ``doc/records/frame.md``, rows pd_wake_frame and
       pd_wake_frame_peak
   * - H11
     - A pd pulse shorter than the entry re-ran start-up: out reached 37 uA at tt
       (24 uA over final), and the 0.3 us pulse left 2.9 uA of overshoot at
       ss_cold (upset bench before the repair).
     - over the wake's limits
     - A latch holds the power-down state until pd is low and the wake ramp is
       full, so every pulse runs a whole entry and the ordinary wake.
       Worst return 14.3 us and 0.77 uA over final.
     - rows pd_glitch and pd_glitch_peak
   * - H12
     - A 2 us stop of the source while awake put out up to 33.5 uA over final
       once it came back (ss_cold), and the return took up to 22.1 us.
     - over the wake's limits
     - A copy of A1's input sets the same latch once xref is about 60 mV over
       its trip point, before A1 can empty its capacitor. Worst return 12.8 us
       and 0.91 uA over final.
     - rows reference_stop and reference_stop_peak

7. Review of the drawn blocks
-----------------------------

Every analog block is now drawn and every bench simulates its extraction. The
findings below came from the sign-off runs of the drawn blocks (``signoff run
signoff/burca.toml`` of b432ba2 and edb0f3c) and from decks cut from their run
folders, in which the extracted capacitors of one block were removed net by net.
Each figure names its corner. D5 to D7 are open and listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The faults that patched the schematics of burca_rgc and burca_refmirror
       no longer reached the simulated extraction, so none was caught.
     - a gate with no effect
     - Each is a patch of the block's drawing script, rebuilt before its row
       reruns.
     - faults of ``signoff/burca.toml``
   * - D2
     - Operating points on the extraction: the compliance sweep fell back at
       ff_hot (223 nA) and took over 20 minutes at tt, noise at ss_cold fell
       back, and one linearity sample at ss_cold ran past 30 minutes.
     - rows without figures
     - First guesses of the segment lines, summing nodes, bias lines and vpre,
       the loop nodes by code in compliance, compliance as 61 separate
       operating points (0.0041 to 0.0164 nA, about a minute for three
       corners), and linearity from a supply ramp.
     - rows compliance, noise, dnl, inl
   * - D3
     - Power-up with pd high overshot by 3.44 uA at ss_cold: about 50 fF of
       routing on the pd net in burca_refmirror slowed its fall from a minimum
       inverter and coupled into xref and y.
     - over pd_powerup_peak
     - The pda inverter is eight times wider and the mirror's routes keep pd
       short and apart from the loop nodes. The pulse and reference-stop peaks
       (2.28 and 2.65 uA at ss_cold) were mended by the same change.
     - rows pd_powerup_peak, pd_glitch_peak, reference_stop_peak
   * - D4
     - A full-scale step of a mismatch sample 3 % over full scale fell outside
       the step measurement's window.
     - a figure refused
     - Each full-scale step is compared with the level its code held earlier
       in the record, within a tenth of the nominal step.
     - step rows, crossings record
   * - D5
     - Supply ripple at 100 kHz rose to 47.6 nA at ss_cold (12.7 on the
       schematic blocks), from burca_refmirror's wiring around the mirror gate,
       xref and y.
     - over the specification's 25 nA
     - Routes kept apart (24.0 nA by AC, kept). Two larger layouts reached
       21.0 and 16.3 nA at 1.8 times the area and were not kept.
     - row ripple, open
   * - D6
     - The wake at code 127 overshot by 1.42 uA at tt (0.69 on the schematic
       blocks), and the wake from the end-of-frame levels took 20.35 us at
       ss_cold with 1.67 uA at tt, from burca_rgc's extracted wiring spread
       over its nets.
     - over pd_wake_peak and pd_wake_frame
     - Three attempts (``doc/notes/wake-on-extraction.md``), best 1.33 uA.
     - rows pd_wake_peak, pd_wake_frame, pd_wake_frame_peak, open
   * - D7
     - On the extraction the stability bench at ss_cold still falls back in
       three of five mismatch samples; the two that converge give pm_ref down
       to 74.6 and pm_ref_1p to 64.1 deg.
     - margin under mismatch partly unknown
     - None yet.
     - crossings record, open

8. Notes on the cases
---------------------

S1 could not be reproduced on the schematic. Without the added device, both the
10 ms ramp and the release after 50 us with Mci and Mcc held off still reached the
normal state at ss_cold, because leakage of the PMOS mirror lifts y in the kit's
models. The device is kept because the escape must not depend on leakage.

R6 was found on the top-level step bench. Without the keep-alive stacks the 0 to 1
wake took 2.6 us at tt (signoff sim of the step bench, schematic).
