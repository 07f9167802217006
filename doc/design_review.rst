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

3. Notes on the cases
---------------------

S1 could not be reproduced on the schematic. Without the added device, both the
10 ms ramp and the release after 50 us with Mci and Mcc held off still reached the
normal state at ss_cold, because leakage of the PMOS mirror lifts y in the kit's
models. The device is kept because the escape must not depend on leakage.

R6 was found on the top-level step bench. Without the keep-alive stacks the 0 to 1
wake took 2.6 us at tt (signoff sim of the step bench, schematic).
