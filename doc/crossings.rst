.. ==============================================================================
.. crossings.rst  crossing corners and mismatch runs of BURCA
.. ==============================================================================

BURCA crossing corners
======================

1. Conditions
-------------

The three corners of the sign-off (tt, ss_cold and ff_hot) pair slow transistors
with low supply and cold, and fast ones with high supply and hot. The runs below
cross those pairings once, outside CI, with the short benches of each block:
fast transistors at 85 C on a 1.62 V supply, the MIM corner against the
transistors (ss_cold with low capacitance, ff_hot with high capacitance, tt with
both passives high and both low), and the two supplies against each other (avdd
at 1.98 V with dvdd at 1.62 V, and the reverse, at tt, and at ff, 85 C and ss,
-20 C). The supply-current, power-down-current and power-down benches ran at each
crossing of the supplies and at ff, 85 C and 1.62 V, and the power-down bench
also at every crossing of the passives. The step, stability and power-down benches
also ran with five fixed-seed mismatch samples at ss_cold and ff_hot.

Every run was made on commit 0215008 (the design of the README's results) by
``python3 scripts/crossings.py --jobs 4``, which writes a scratch copy of
``signoff/burca.toml`` for each run under ``build/crossings/`` with the extra
corner (or, for the mismatch runs, rows with samples on every step and stability
figure), and calls ``signoff sim`` with its own run folder and one thread. Every
bench simulates the extracted unit array, and the other blocks as schematics.
The CPU time is that of the whole signoff sim process with its simulations, as
reported by the operating system. Four runs shared 8 cores with other work, 128
CPU-minutes in all. Rows with ``at`` (dvdd at 1.62 V) rerun their bench with that
supply at the crossing corner.

The mismatch runs were made again on commit a0dc3f5 by ``python3
scripts/crossings.py --jobs 6 --only mismatch_ss_cold,mismatch_ff_hot``, with the
wake sequencer in and every block but the unit array still a schematic. That
commit gives the stability bench a first guess from the nominal circuit and
lets each full-scale step settle to the level that the same code held earlier
in the record, so that every sample gives its figures. Their six lines in the
table below come from that run, 88 CPU-minutes on 8 cores shared with other
work; the others are the runs of 0215008.

2. Results
----------

Every row of the specification and every project row was met in every crossing
run, except noise_margin, which is open in the sign-off too, and the stretch row
pd_wake_stretch. The closest figures were the following.

* The wake from power-down took 15.8 us with high capacitance at ff_hot (limit
  20 us), and 14.0 us at tt with avdd at 1.98 V and dvdd at 1.62 V. Its overshoot
  stayed under 0.81 uA (limit 1.27 uA).
* The power-down current on avdd and dump was 18.9 nA at ff, 85 C and 1.62 V,
  and under 2 nA at every tt and ss crossing (limit 100 nA).
* The supply current was 17.1 uA at most (limit 25 uA), with dvdd at 1.62 V or
  1.98 V against either avdd.

Every mismatch sample gave its figures, and every row was met in all of them.
The smallest margins under mismatch were the following.

* The power-up overshoot with pd high (pd_powerup_peak) reached 1.22 uA in
  sample 1 at ss_cold, against 1.27 uA and 0.93 uA without mismatch. The other
  four samples gave 0.51 to 0.99 uA.
* The phase margin of the reference loops with 1 pF on iref fell to 64.1 deg
  (ff_hot, sample 3), and that of the dump loop to 79.1 deg (ss_cold, sample 1).
* The dump's full-scale fill took up to 1.26 us at ff_hot (limit 2 us).

Before that commit the stability bench at ss_cold fell back to transient
operating points in two or three of the five samples, and one such point put
out at 21 uA for code 127, so those margins were refused. At ff_hot, sample 1
moved the dump by 13.08 uA on its 0 to 127 step, 3 % over full scale, and the
step measurement refused it; it now compares the step with the level that code
127 held earlier in the same record (doc/notes/power-down-operating-points.md).

On the extracted blocks (every analog block drawn, commit b869125, the same
command with ``--benches stability``) the stability bench at ff_hot gave every
sample: pm_out 80.1, pm_dump 81.4, pm_ref 76.2 and pm_ref_1p 64.3 deg at worst.
At ss_cold three of five samples fell back to transient operating points again,
and their margins were refused; samples 2 and 5 gave pm_out 82.2 and 82.6,
pm_dump 83.2 and 84.8, pm_ref 74.6 and 79.6, and pm_ref_1p 64.1 and 71.5 deg.
That run is not in the table below, and the fallbacks are an open item.

The crossing corners above were not rerun on the extracted blocks. Against the
sign-off figures of the schematic blocks, the rows whose figure moved by more
than a tenth of its margin on the extraction (signoff run of edb0f3c against
the datasheet of a4a957b) are ripple and ripple_1meg, the full-scale and
half-scale fills (step_out_0_127, step_out_0_64, step_dump_127_0), pm_ref_1p,
transfer_codes, and the power-down, pulse and reference-stop rows. The crossing
runs of the step, ripple, stability, transfer and power-down benches are
therefore out of date, and are listed as open.

The table below was written by ``scripts/crossings.py`` from that run
(``build/crossings/results.csv``). Each line is one run of one bench, with the
worst figure of each of its rows. Mismatch rows end in ``_mc``, give the worst
of the five samples with their spread in parentheses, and are in us for steps
and degrees for margins. The input bench has no row and records its figures.

.. list-table::
   :header-rows: 1
   :widths: 22 10 46 8 8

   * - Conditions
     - Bench
     - Figures (worst)
     - Result
     - CPU s
   * - ff, avdd 1.62 V, dvdd 1.62 V, 85 C, res low, cap low
     - linearity
     - dnl 0.1255 LSB (0.1083 to 0.1255); inl 0.1657 LSB (0.09816 to 0.1657); inl_stretch 0.1657 LSB (0.09816 to 0.1657)
     - met
     - 93.6
   * - ff, avdd 1.62 V, dvdd 1.62 V, 85 C, res low, cap low
     - compliance
     - compliance 0.01412 nA
     - met
     - 114.3
   * - ff, avdd 1.62 V, dvdd 1.62 V, 85 C, res low, cap low
     - noise
     - noise 14.27 pA/rtHz; noise_margin 14.27 pA/rtHz
     - missed
     - 5.2
   * - ff, avdd 1.62 V, dvdd 1.62 V, 85 C, res low, cap low
     - stability
     - pm_out 83.81 deg; pm_dump 85.07 deg; pm_ref 77.86 deg; pm_ref_1p 67.33 deg
     - met
     - 23.8
   * - ff, avdd 1.62 V, dvdd 1.62 V, 85 C, res low, cap low
     - step
     - settling 0.001458 us; wake_out 0.288 us; wake_dump 0.2369 us; step_out_0_127 1.196 us; step_out_127_0 0.05837 us; step_out_0_64 0.1133 us; step_dump_0_127 0.04676 us; step_dump_127_0 1.187 us
     - met
     - 159.1
   * - ff, avdd 1.62 V, dvdd 1.62 V, 85 C, res low, cap low
     - transfer
     - function_typical 1.729 %; function 1.729 %; transfer_codes 0.00425 LSB
     - met
     - 119.4
   * - ff, avdd 1.62 V, dvdd 1.62 V, 85 C, res low, cap low
     - startup
     - startup 0.9153 %
     - met
     - 79.1
   * - ff, avdd 1.62 V, dvdd 1.62 V, 85 C, res low, cap low
     - input
     - input_resistance 45.18 kohm
     - met
     - 6.6
   * - ff, avdd 1.62 V, dvdd 1.62 V, 85 C, res low, cap low
     - idle
     - idle 17.14 uA; supply_current 17.14 uA; supply_current_low_dvdd 17.14 uA
     - met
     - 215.9
   * - ff, avdd 1.62 V, dvdd 1.62 V, 85 C, res low, cap low
     - pdcurrent
     - pd_current_avdd 18.88 nA; pd_current_avdd_low_dvdd 18.88 nA; pd_current 20.87 nA; pd_output 0.1764 nA
     - met
     - 62.2
   * - ff, avdd 1.62 V, dvdd 1.62 V, 85 C, res low, cap low
     - powerdown
     - pd_enter 0.8964 us; pd_wake 11.19 us; pd_wake_stretch 11.19 us; pd_wake_peak 0.6772 uA; pd_powerup 11.44 us; pd_reset 11.87 nA
     - missed
     - 111.5
   * - ss, avdd 1.62 V, dvdd 1.62 V, -20 C, res high, cap low
     - stability
     - pm_out 82.79 deg; pm_dump 84.2 deg; pm_ref 77.88 deg; pm_ref_1p 64.96 deg
     - met
     - 117.6
   * - ss, avdd 1.62 V, dvdd 1.62 V, -20 C, res high, cap low
     - step
     - settling 0.004685 us; wake_out 0.2334 us; wake_dump 0.1831 us; step_out_0_127 0.1123 us; step_out_127_0 0.0468 us; step_out_0_64 0.185 us; step_dump_0_127 0.03641 us; step_dump_127_0 0.2104 us
     - met
     - 144
   * - ss, avdd 1.62 V, dvdd 1.62 V, -20 C, res high, cap low
     - powerdown
     - pd_enter 0.633 us; pd_wake 8.679 us; pd_wake_stretch 8.679 us; pd_wake_peak 0.5669 uA; pd_powerup 8.369 us; pd_reset 11.57 nA
     - missed
     - 120.3
   * - ff, avdd 1.98 V, dvdd 1.98 V, 85 C, res low, cap high
     - step
     - settling 0.001748 us; wake_out 0.3035 us; wake_dump 0.2458 us; step_out_0_127 1.214 us; step_out_127_0 0.06244 us; step_out_0_64 0.1202 us; step_dump_0_127 0.05024 us; step_dump_127_0 1.194 us
     - met
     - 153.3
   * - ff, avdd 1.98 V, dvdd 1.98 V, 85 C, res low, cap high
     - powerdown
     - pd_enter 0.75 us; pd_wake 15.78 us; pd_wake_stretch 15.78 us; pd_wake_peak 0.6627 uA; pd_powerup 15.79 us; pd_reset 11.98 nA
     - missed
     - 117
   * - tt, avdd 1.98 V, dvdd 1.62 V, 27 C
     - transfer
     - function_typical 0.8394 %; function 0.8394 %; transfer_codes 0.002169 LSB
     - met
     - 115.1
   * - tt, avdd 1.98 V, dvdd 1.62 V, 27 C
     - step
     - settling 0.004248 us; wake_out 0.2534 us; wake_dump 0.1987 us; step_out_0_127 0.8151 us; step_out_127_0 0.05352 us; step_out_0_64 0.157 us; step_dump_0_127 0.04177 us; step_dump_127_0 0.6903 us
     - met
     - 160.1
   * - tt, avdd 1.98 V, dvdd 1.62 V, 27 C
     - idle
     - idle 17 uA; supply_current 17 uA; supply_current_low_dvdd 17 uA
     - met
     - 207.8
   * - tt, avdd 1.98 V, dvdd 1.62 V, 27 C
     - pdcurrent
     - pd_current_avdd 1.902 nA; pd_current_avdd_low_dvdd 1.902 nA; pd_current 2.257 nA; pd_output 0.02757 nA
     - met
     - 62.7
   * - tt, avdd 1.98 V, dvdd 1.62 V, 27 C
     - powerdown
     - pd_enter 0.5852 us; pd_wake 13.95 us; pd_wake_stretch 13.95 us; pd_wake_peak 0.7529 uA; pd_powerup 14.03 us; pd_reset 12.21 nA
     - missed
     - 132.1
   * - tt, avdd 1.62 V, dvdd 1.98 V, 27 C
     - transfer
     - function_typical 0.585 %; function 0.585 %; transfer_codes 0.003062 LSB
     - met
     - 149.5
   * - tt, avdd 1.62 V, dvdd 1.98 V, 27 C
     - step
     - settling 0.002873 us; wake_out 0.2605 us; wake_dump 0.2089 us; step_out_0_127 0.8681 us; step_out_127_0 0.05318 us; step_out_0_64 0.1122 us; step_dump_0_127 0.04223 us; step_dump_127_0 0.7855 us
     - met
     - 193.8
   * - tt, avdd 1.62 V, dvdd 1.98 V, 27 C
     - idle
     - idle 16.96 uA; supply_current 16.96 uA; supply_current_low_dvdd 16.89 uA
     - met
     - 186.5
   * - tt, avdd 1.62 V, dvdd 1.98 V, 27 C
     - pdcurrent
     - pd_current_avdd 1.417 nA; pd_current_avdd_low_dvdd 1.417 nA; pd_current 2.279 nA; pd_output 0.02956 nA
     - met
     - 72.1
   * - tt, avdd 1.62 V, dvdd 1.98 V, 27 C
     - powerdown
     - pd_enter 0.7421 us; pd_wake 10.46 us; pd_wake_stretch 10.46 us; pd_wake_peak 0.624 uA; pd_powerup 10.46 us; pd_reset 11.61 nA
     - missed
     - 135.5
   * - ff, avdd 1.98 V, dvdd 1.62 V, 85 C, res low, cap low
     - transfer
     - function_typical 1.971 %; function 1.971 %; transfer_codes 0.004027 LSB
     - met
     - 117.7
   * - ff, avdd 1.98 V, dvdd 1.62 V, 85 C, res low, cap low
     - step
     - settling 0.002338 us; wake_out 0.2823 us; wake_dump 0.228 us; step_out_0_127 1.151 us; step_out_127_0 0.05786 us; step_out_0_64 0.1637 us; step_dump_0_127 0.04619 us; step_dump_127_0 1.122 us
     - met
     - 152
   * - ff, avdd 1.98 V, dvdd 1.62 V, 85 C, res low, cap low
     - powerdown
     - pd_enter 0.7336 us; pd_wake 13.57 us; pd_wake_stretch 13.57 us; pd_wake_peak 0.8086 uA; pd_powerup 13.62 us; pd_reset 12.29 nA
     - missed
     - 116.3
   * - ss, avdd 1.62 V, dvdd 1.98 V, -20 C, res high, cap high
     - transfer
     - function_typical 0.5684 %; function 0.5684 %; transfer_codes 0.1733 LSB
     - met
     - 103.6
   * - ss, avdd 1.62 V, dvdd 1.98 V, -20 C, res high, cap high
     - step
     - settling 0.003722 us; wake_out 0.251 us; wake_dump 0.1986 us; step_out_0_127 0.1242 us; step_out_127_0 0.0492 us; step_out_0_64 0.1158 us; step_dump_0_127 0.03868 us; step_dump_127_0 0.1203 us
     - met
     - 159.4
   * - ss, avdd 1.62 V, dvdd 1.98 V, -20 C, res high, cap high
     - idle
     - idle 16.69 uA; supply_current 16.69 uA; supply_current_low_dvdd 16.64 uA
     - met
     - 194.8
   * - ss, avdd 1.62 V, dvdd 1.98 V, -20 C, res high, cap high
     - pdcurrent
     - pd_current_avdd 1.227 nA; pd_current_avdd_low_dvdd 1.236 nA; pd_current 2.137 nA; pd_output 0.06073 nA
     - met
     - 64.9
   * - ss, avdd 1.62 V, dvdd 1.98 V, -20 C, res high, cap high
     - powerdown
     - pd_enter 0.6431 us; pd_wake 9.731 us; pd_wake_stretch 9.731 us; pd_wake_peak 0.478 uA; pd_powerup 9.404 us; pd_reset 11.62 nA
     - missed
     - 122.7
   * - tt, avdd 1.8 V, dvdd 1.8 V, 27 C, res high, cap high
     - stability
     - pm_out 86.49 deg; pm_dump 88.39 deg; pm_ref 78.55 deg; pm_ref_1p 69.89 deg
     - met
     - 26.4
   * - tt, avdd 1.8 V, dvdd 1.8 V, 27 C, res high, cap high
     - step
     - settling 0.003399 us; wake_out 0.266 us; wake_dump 0.2112 us; step_out_0_127 0.8623 us; step_out_127_0 0.05542 us; step_out_0_64 0.1143 us; step_dump_0_127 0.0439 us; step_dump_127_0 0.7698 us
     - met
     - 159.1
   * - tt, avdd 1.8 V, dvdd 1.8 V, 27 C, res high, cap high
     - noise
     - noise 14.36 pA/rtHz; noise_margin 14.36 pA/rtHz
     - missed
     - 7.7
   * - tt, avdd 1.8 V, dvdd 1.8 V, 27 C, res high, cap high
     - powerdown
     - pd_enter 0.6633 us; pd_wake 12.78 us; pd_wake_stretch 12.78 us; pd_wake_peak 0.6669 uA; pd_powerup 12.95 us; pd_reset 11.81 nA
     - missed
     - 127.6
   * - tt, avdd 1.8 V, dvdd 1.8 V, 27 C, res low, cap low
     - stability
     - pm_out 84.04 deg; pm_dump 85.93 deg; pm_ref 79.85 deg; pm_ref_1p 67.18 deg
     - met
     - 26.2
   * - tt, avdd 1.8 V, dvdd 1.8 V, 27 C, res low, cap low
     - step
     - settling 0.003393 us; wake_out 0.2469 us; wake_dump 0.195 us; step_out_0_127 0.8122 us; step_out_127_0 0.0515 us; step_out_0_64 0.191 us; step_dump_0_127 0.04011 us; step_dump_127_0 0.6994 us
     - met
     - 144.7
   * - tt, avdd 1.8 V, dvdd 1.8 V, 27 C, res low, cap low
     - noise
     - noise 14.36 pA/rtHz; noise_margin 14.36 pA/rtHz
     - missed
     - 8.5
   * - tt, avdd 1.8 V, dvdd 1.8 V, 27 C, res low, cap low
     - powerdown
     - pd_enter 0.6515 us; pd_wake 11.42 us; pd_wake_stretch 11.42 us; pd_wake_peak 0.7813 uA; pd_powerup 11.5 us; pd_reset 11.98 nA
     - missed
     - 125.6
   * - ss_cold, 5 mismatch samples
     - step
     - settle_us_mc 0.006288 us (0.002059 to 0.006288); wake_out_us_mc 0.4513 us (0.2369 to 0.4513); wake_dump_us_mc 0.2132 us (0.2057 to 0.2132); out_0_127_us_mc 0.6295 us (0.1175 to 0.6295); out_127_0_us_mc 0.05091 us (0.04984 to 0.05091); out_0_64_us_mc 0.1262 us (0.1099 to 0.1262); dump_0_127_us_mc 0.04 us (0.03922 to 0.04); dump_127_0_us_mc 0.1312 us (0.1205 to 0.1313)
     - met
     - 1272.1
   * - ss_cold, 5 mismatch samples
     - stability
     - pm_out_deg_mc 84.23 deg (84.23 to 85.89); pm_dump_deg_mc 79.06 deg (79.06 to 88.41); pm_ref_deg_mc 78.87 deg (78.88 to 79.95); pm_ref_1p_deg_mc 70.17 deg (70.17 to 72.25)
     - met
     - 167.3
   * - ss_cold, 5 mismatch samples
     - powerdown
     - enter_us_mc 0.6332 us (0.6187 to 0.6332); wake_us_mc 12.3 us (11.94 to 12.3); wake_peak_ua_mc 0.4702 uA (0.4607 to 0.4702); powerup_us_mc 9.856 us (9.536 to 9.856); powerup_peak_ua_mc 1.222 uA (0.5108 to 1.222)
     - met
     - 1183.4
   * - ff_hot, 5 mismatch samples
     - step
     - settle_us_mc 0.006283 us (0.001145 to 0.006283); wake_out_us_mc 0.2879 us (0.2678 to 0.2879); wake_dump_us_mc 0.2418 us (0.2362 to 0.2418); out_0_127_us_mc 1.231 us (1.081 to 1.231); out_127_0_us_mc 0.05868 us (0.05764 to 0.05868); out_0_64_us_mc 0.1819 us (0.1168 to 0.182); dump_0_127_us_mc 0.04705 us (0.04621 to 0.04705); dump_127_0_us_mc 1.259 us (1.157 to 1.259)
     - met
     - 1282.5
   * - ff_hot, 5 mismatch samples
     - stability
     - pm_out_deg_mc 83.93 deg (83.93 to 84.75); pm_dump_deg_mc 83.17 deg (83.17 to 87.47); pm_ref_deg_mc 77.18 deg (77.18 to 78.23); pm_ref_1p_deg_mc 64.14 deg (64.14 to 67.55)
     - met
     - 185.8
   * - ff_hot, 5 mismatch samples
     - powerdown
     - enter_us_mc 0.728 us (0.7181 to 0.728); wake_us_mc 16.95 us (16.63 to 16.95); wake_peak_ua_mc 0.7488 uA (0.7278 to 0.7488); powerup_us_mc 14.64 us (14.3 to 14.64); powerup_peak_ua_mc 0.7458 uA (0.7257 to 0.7458)
     - met
     - 1197.5
