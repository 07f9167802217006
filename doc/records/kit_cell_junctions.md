# BURCA logic as extracted kit cells

## 1. Netlists

burca_logic is synthesised to 17 instances of seven sky130_fd_sc_hd cell types
(11 dfrtp_1, and one each of a21o_1, and2_0, and3_1, o21a_1, or2_0 and or3_1). The
kit's SPICE of these cells gives its transistors no junction areas or perimeters.
With a `[[cell]]` entry for each type (`schematic = ""`, `parasitics = "c"`),
signoff extracts the kit's own layout of the cell in Magic, capacitance only. Every
transistor then carries ad, as, pd and ps, and the seven cell types bring 314
wiring capacitors between 1 aF and 1.8 fF.

Five benches instance burca_top and so contain the logic: transfer, step, ripple,
idle and startup. startup_slow and startup_forced simulate burca_core with static
codes, and the linearity, compliance, noise, stability and input benches have no
logic either, so none of these was rerun. No whole signoff run was made.

## 2. Solver runs

The following runs located the slowdown. Each is ngspice-45 on one thread, run on
the run.sp and cells.spice that `signoff sim` wrote for the transfer bench at tt,
with the stop time shortened and the solver option or the extracted cells edited.
The analysis time is ngspice's own (rusage). The machine was shared with other
simulations, so times compare only within a few tens of percent.

| Kit cells | Solver | Stop | Time points | Iterations | Analysis time |
|---|---|---|---|---|---|
| kit SPICE | KLU | 25 us | 3534 | 10967 | 31.7 s |
| extracted | KLU | 2 us | 208 | 609 | 1.7 s |
| extracted | KLU | 4 us | 1147 | 26526 | 81.5 s |
| extracted | KLU | 10 us | not reached | | stopped after 14 min |
| extracted, trapezoidal | KLU | 4 us | 1000 | 21764 | 34.7 s |
| extracted, no wiring capacitors | KLU | 4 us | 408 | 1261 | 3.8 s |
| extracted, no junction areas | KLU | 4 us | 967 | 22850 | 69.7 s |
| extracted, capacitors to rails and wells only | KLU | 4 us | 408 | 1220 | 3.7 s |
| extracted, capacitors between signals only | KLU | 4 us | 452 | 5221 | 10.8 s |
| extracted | KLU, pivrel=0.1 | 4 us | 408 | 1221 | 3.2 s |
| extracted | KLU, pivrel=0.01 | 4 us | 408 | 1221 | 3.4 s |
| extracted | KLU, pivrel=0.01 | 15 us | 10903 | 360806 | 704 s |
| extracted | KLU, pivrel=0.01 | 70 us | not reached | | stopped after 12.5 min |
| extracted | Sparse 1.3 | 4 us | 408 | 1221 | 3.1 s |
| kit SPICE | KLU | 70 us | 11465 | 36566 | 91.1 s |
| kit SPICE | KLU, pivrel=0.01 | 70 us | 11465 | 36567 | 83.6 s |
| kit SPICE | Sparse 1.3 | 70 us | 11465 | 36566 | 87.9 s |
| extracted | Sparse 1.3 | 70 us | 11316 | 33892 | 102.3 s |

With KLU the step fell from 10 ns to 0.16 ns between 3 and 4 us, while dvdd ramped
through 0.55 to 0.7 V, at 23 iterations a point. With pivrel=0.01 the same began
near 5 us, and from 10 us on, with the supplies settled, steps of 6 ps recurred.
The last two 70 us runs read a code error of 0.00224956 and 0.00224992 LSB. The
extracted cells spend their extra time in device evaluation (load time 69.9 s
against 58.9 s with Sparse), while factorisation stays at 16 s.

## 3. Top-level benches at tt

Each bench was run by `signoff sim signoff/burca.toml BENCH --corner tt -j 1`, once
with the configuration and decks before this change (kit SPICE cells, KLU) and once
with the adopted ones (extracted kit cells, Sparse 1.3), the two side by side. Both
simulate the extracted unit array and the other analog blocks as schematics. The
CPU time is user plus system time of the whole signoff sim process, which includes
about 3 s of Magic extraction for the seven kit cells. The figures are listed
below.

| Bench | Figure | Kit SPICE cells | Extracted kit cells | Limit |
|---|---|---|---|---|
| transfer | code_error_lsb | 0.0022496 | 0.0022499 | 0.5 |
| transfer | error_pct | 0.71269 | 0.71269 | 3 |
| step | settle_us | 0.0013068 | 0.0026321 | 2 |
| step | wake_out_us | 0.25901 | 0.25938 | 2 |
| step | wake_dump_us | 0.20745 | 0.20761 | 2 |
| step | out_0_127_us | 0.83375 | 0.83473 | 2 |
| step | out_127_0_us | 0.053156 | 0.052827 | 2 |
| step | out_0_64_us | 0.13475 | 0.13481 | 2 |
| step | dump_0_127_us | 0.042022 | 0.042086 | 2 |
| step | dump_127_0_us | 0.73554 | 0.73725 | 2 |
| ripple | fs_ripple_na, 100 kHz | 7.07 | 6.90 | 25 |
| ripple | fs_ripple_na, 1 MHz | 11.72 | 11.72 | 25 (stretch) |
| idle | ivdd_ua | 18.831 | 18.982 | 50 |
| idle | idvdd_ua | 0.10207 | 0.25268 | |
| startup | error_pct | 0.40352 | 0.40352 | 3 |

The CPU times of the same runs are listed below.

| Bench | Kit SPICE cells | Extracted kit cells | Ratio |
|---|---|---|---|
| transfer | 61 s | 77 s | 1.26 |
| step | 81 s | 105 s | 1.29 |
| ripple (two runs) | 146 s | 193 s | 1.32 |
| idle | 34 s | 48 s | 1.44 |
| startup | 35 s | 49 s | 1.38 |

Every row was met with both netlists. The dvdd current at code 0 rises from 0.10
to 0.25 uA, because the clock now charges the cells' wiring and junctions.

## 4. Outer corners

The same pairs of runs were made at ss_cold and at ff_hot, again side by side.
The figures are listed below, with the limits of section 3.

| Bench | Figure | ss_cold, kit SPICE | ss_cold, extracted | ff_hot, kit SPICE | ff_hot, extracted |
|---|---|---|---|---|---|
| transfer | code_error_lsb | 0.15147 | 0.15147 | 0.0041060 | 0.0041053 |
| transfer | error_pct | 0.56854 | 0.56854 | 1.9719 | 1.9719 |
| step | settle_us | 0.0017072 | 0.0034589 | 0.0012106 | 0.0012848 |
| step | wake_out_us | 0.25308 | 0.25346 | 0.28200 | 0.28167 |
| step | wake_dump_us | 0.20035 | 0.20070 | 0.23289 | 0.23300 |
| step | out_0_127_us | 0.12557 | 0.12578 | 1.1481 | 1.1469 |
| step | out_127_0_us | 0.049572 | 0.050000 | 0.057546 | 0.057673 |
| step | out_0_64_us | 0.11597 | 0.11646 | 0.16379 | 0.16515 |
| step | dump_0_127_us | 0.038963 | 0.039379 | 0.045989 | 0.046274 |
| step | dump_127_0_us | 0.12034 | 0.12078 | 1.1189 | 1.1193 |
| ripple | fs_ripple_na, 100 kHz | 11.17 | 11.23 | 7.25 | 6.67 |
| ripple | fs_ripple_na, 1 MHz | 20.31 | 20.31 | 10.8 | 10.8 |
| idle | ivdd_ua | 18.489 | 18.628 | 19.791 | 19.945 |
| idle | idvdd_ua | 0.081146 | 0.22081 | 0.21031 | 0.36469 |
| startup | error_pct | 0.24176 | 0.24176 | 1.0379 | 1.0379 |

The CPU times of these runs are listed below.

| Bench | ss_cold, kit SPICE | ss_cold, extracted | ff_hot, kit SPICE | ff_hot, extracted |
|---|---|---|---|---|
| transfer | 59 s | 75 s | 62 s | 86 s |
| step | 75 s | 100 s | 86 s | 105 s |
| ripple (two runs) | 131 s | 170 s | 151 s | 196 s |
| idle | 31 s | 42 s | 39 s | 47 s |
| startup | 33 s | 45 s | 36 s | 49 s |

Every row was met at the three corners with both netlists. Apart from the 63 to 64
settling time, which stays under 4 ns, no row figure moved by more than 8 % (ripple
at ff_hot, 7.25 to 6.67 nA). The extracted kit cells cost 21 to 44 % more CPU time
than the kit's SPICE cells. The longest bench with one run, step at ff_hot, took
105 s.
