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
at 1.98 V with dvdd at 1.62 V, and the reverse). The step and stability benches
also ran with five fixed-seed mismatch samples at ss_cold and ff_hot.

Every run was made by ``python3 scripts/crossings.py --jobs 7``, which writes a
scratch copy of ``signoff/burca.toml`` for each run under ``build/crossings/``
with the extra corner (or, for the mismatch runs, rows with samples on every step
and stability figure), and calls ``signoff sim`` with its own run folder and one
thread. Every bench simulates the extracted unit array, and the other blocks as
schematics. The CPU time is that of the whole signoff sim process with its
simulations, as reported by the operating system. Seven runs shared 8 cores.

2. Results
----------

Every row was met in every run, so no block needed mending and no crossing was
added to the sign-off as a corner or a row. No mismatch sample missed a row, so
no row of the step or stability benches gained samples. The closest figures
were the following.

* The 0 to 127 step on the output settled in 1.21 us with high capacitance at
  ff_hot, 1.19 us at ff, 85 C and 1.62 V, and 1.18 us at worst over the five
  ff_hot samples (limit 2 us). The dump's 127 to 0 step took up to 1.21 us, in the
  same samples.
* The reference loops kept 65.0 degrees with 1 pF on iref over the five ff_hot
  samples, and 67.4 degrees at ss_cold with low capacitance (limit 55).
* Noise was 14.27 pA/rtHz at ff, 85 C and 1.62 V, and 14.36 pA/rtHz at tt with the
  passives at either end (limit 15).
* At ss_cold the mismatch samples spread the 0 to 127 step from 0.12 to 0.51 us
  and the output wake from 0.25 to 0.46 us.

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
     - dnl 0.1351 LSB (0.1248 to 0.1351); inl 0.1743 LSB (0.09942 to 0.1742); inl_stretch 0.1743 LSB (0.09942 to 0.1742)
     - met
     - 125.7
   * - ff, avdd 1.62 V, dvdd 1.62 V, 85 C, res low, cap low
     - compliance
     - compliance 0.01412 nA
     - met
     - 60.2
   * - ff, avdd 1.62 V, dvdd 1.62 V, 85 C, res low, cap low
     - noise
     - noise 14.27 pA/rtHz
     - met
     - 4.4
   * - ff, avdd 1.62 V, dvdd 1.62 V, 85 C, res low, cap low
     - stability
     - pm_out 83.81 deg; pm_dump 85.07 deg; pm_ref 77.85 deg; pm_ref_1p 67.66 deg
     - met
     - 17.4
   * - ff, avdd 1.62 V, dvdd 1.62 V, 85 C, res low, cap low
     - step
     - settling 0.001509 us; wake_out 0.2902 us; wake_dump 0.2422 us; step_out_0_127 1.192 us; step_out_127_0 0.05805 us; step_out_0_64 0.1129 us; step_dump_0_127 0.04657 us; step_dump_127_0 1.182 us
     - met
     - 104.9
   * - ff, avdd 1.62 V, dvdd 1.62 V, 85 C, res low, cap low
     - transfer
     - function_typical 1.73 %; function 1.73 %; transfer_codes 0.004333 LSB
     - met
     - 88.7
   * - ff, avdd 1.62 V, dvdd 1.62 V, 85 C, res low, cap low
     - startup
     - startup 0.9157 %
     - met
     - 56.4
   * - ff, avdd 1.62 V, dvdd 1.62 V, 85 C, res low, cap low
     - input
     - z_dc=45177, z_10k=44194, z_100k=38620, rin_dc_kohm=45.176, rin_10k_kohm=44.194, rin_100k_kohm=38.62
     - met
     - 4.2
   * - ss, avdd 1.62 V, dvdd 1.62 V, -20 C, res high, cap low
     - stability
     - pm_out 82.79 deg; pm_dump 84.2 deg; pm_ref 79.95 deg; pm_ref_1p 67.42 deg
     - met
     - 22.5
   * - ss, avdd 1.62 V, dvdd 1.62 V, -20 C, res high, cap low
     - step
     - settling 0.001705 us; wake_out 0.2347 us; wake_dump 0.1843 us; step_out_0_127 0.112 us; step_out_127_0 0.0462 us; step_out_0_64 0.182 us; step_dump_0_127 0.03613 us; step_dump_127_0 0.2046 us
     - met
     - 109.9
   * - ff, avdd 1.98 V, dvdd 1.98 V, 85 C, res low, cap high
     - step
     - settling 0.001211 us; wake_out 0.3034 us; wake_dump 0.2514 us; step_out_0_127 1.212 us; step_out_127_0 0.06232 us; step_out_0_64 0.1201 us; step_dump_0_127 0.05023 us; step_dump_127_0 1.192 us
     - met
     - 118.4
   * - tt, avdd 1.98 V, dvdd 1.62 V, 27 C
     - transfer
     - function_typical 0.839 %; function 0.839 %; transfer_codes 0.002193 LSB
     - met
     - 89.2
   * - tt, avdd 1.98 V, dvdd 1.62 V, 27 C
     - step
     - settling 0.001668 us; wake_out 0.2538 us; wake_dump 0.2021 us; step_out_0_127 0.8139 us; step_out_127_0 0.05304 us; step_out_0_64 0.1552 us; step_dump_0_127 0.0416 us; step_dump_127_0 0.6943 us
     - met
     - 111
   * - tt, avdd 1.62 V, dvdd 1.98 V, 27 C
     - transfer
     - function_typical 0.5848 %; function 0.5848 %; transfer_codes 0.002684 LSB
     - met
     - 114.1
   * - tt, avdd 1.62 V, dvdd 1.98 V, 27 C
     - step
     - settling 0.002281 us; wake_out 0.2638 us; wake_dump 0.2129 us; step_out_0_127 0.8579 us; step_out_127_0 0.05271 us; step_out_0_64 0.112 us; step_dump_0_127 0.04216 us; step_dump_127_0 0.7792 us
     - met
     - 124.6
   * - tt, avdd 1.8 V, dvdd 1.8 V, 27 C, res high, cap high
     - stability
     - pm_out 86.49 deg; pm_dump 88.39 deg; pm_ref 78.56 deg; pm_ref_1p 69.86 deg
     - met
     - 20
   * - tt, avdd 1.8 V, dvdd 1.8 V, 27 C, res high, cap high
     - step
     - settling 0.001307 us; wake_out 0.2684 us; wake_dump 0.2155 us; step_out_0_127 0.8608 us; step_out_127_0 0.05478 us; step_out_0_64 0.1142 us; step_dump_0_127 0.04369 us; step_dump_127_0 0.7729 us
     - met
     - 134.1
   * - tt, avdd 1.8 V, dvdd 1.8 V, 27 C, res high, cap high
     - noise
     - noise 14.36 pA/rtHz
     - met
     - 4.8
   * - tt, avdd 1.8 V, dvdd 1.8 V, 27 C, res low, cap low
     - stability
     - pm_out 84.04 deg; pm_dump 85.93 deg; pm_ref 80.02 deg; pm_ref_1p 67.54 deg
     - met
     - 22.4
   * - tt, avdd 1.8 V, dvdd 1.8 V, 27 C, res low, cap low
     - step
     - settling 0.001307 us; wake_out 0.2492 us; wake_dump 0.1991 us; step_out_0_127 0.8102 us; step_out_127_0 0.0513 us; step_out_0_64 0.1897 us; step_dump_0_127 0.04006 us; step_dump_127_0 0.7008 us
     - met
     - 109.9
   * - tt, avdd 1.8 V, dvdd 1.8 V, 27 C, res low, cap low
     - noise
     - noise 14.36 pA/rtHz
     - met
     - 4.4
   * - ss_cold, 5 mismatch samples
     - step
     - settle_us_mc 0.004509 (0.001567 to 0.004509); wake_out_us_mc 0.4572 (0.2471 to 0.4572); wake_dump_us_mc 0.2175 (0.1886 to 0.2175); out_0_127_us_mc 0.5126 (0.118 to 0.5126); out_127_0_us_mc 0.04984 (0.04862 to 0.04984); out_0_64_us_mc 0.1207 (0.1095 to 0.1207); dump_0_127_us_mc 0.03953 (0.03864 to 0.03953); dump_127_0_us_mc 0.1332 (0.1127 to 0.1332)
     - met
     - 738.8
   * - ss_cold, 5 mismatch samples
     - stability
     - pm_out_deg_mc 80.44 (80.44 to 87.37); pm_dump_deg_mc 85.76 (85.76 to 89.08); pm_ref_deg_mc 79 (79 to 81.12); pm_ref_1p_deg_mc 70.58 (70.58 to 74.6)
     - met
     - 115.6
   * - ff_hot, 5 mismatch samples
     - step
     - settle_us_mc 0.00507 (0.001143 to 0.00507); wake_out_us_mc 0.2949 (0.2761 to 0.2949); wake_dump_us_mc 0.249 (0.2211 to 0.249); out_0_127_us_mc 1.175 (1.066 to 1.175); out_127_0_us_mc 0.05814 (0.05706 to 0.05814); out_0_64_us_mc 0.1783 (0.155 to 0.1783); dump_0_127_us_mc 0.04676 (0.04573 to 0.04676); dump_127_0_us_mc 1.213 (1.022 to 1.213)
     - met
     - 796.6
   * - ff_hot, 5 mismatch samples
     - stability
     - pm_out_deg_mc 83.09 (83.09 to 85.76); pm_dump_deg_mc 84.67 (84.67 to 88.7); pm_ref_deg_mc 77.18 (77.18 to 79.15); pm_ref_1p_deg_mc 65.05 (65.05 to 67.52)
     - met
     - 114.2
