# BURCA

BURCA is a 7-bit current-sinking DAC for SKY130 with a 100 nA LSB and a 12.7 uA
full scale. It cancels ambient light at the transimpedance input of a
photoplethysmography front end, on a die that it shares with a radio and a
microcontroller. A regulated cascode holds the common drain of the unit array at
one voltage, so the output resistance stays high with little headroom, and a twin
regulation loop gives the reference mirror a near-zero input resistance.

## 1. Block diagram

The reference current enters a regulated node (xref), the reference section of the
unit array mirrors it to the unit current Iu on the gate line y, and 127 unit cells
are steered to the output or to the dump node. Every bias in the DAC is a copy of Iu.

    iref ─► xref ─┬─ reference section (24 series pairs) ──────┐
                  │                                            │ y (array gate line)
           A1 ─┬─► Mci (follower, y → xref)                    │
               └─► Mcc (copy cascode) ◄─ copy section (3 pairs)├─► burca_vbias ─► vbp vbpc vbn
                      └─► cascoded PMOS 1:1 ─► Ib into y       │
           start-up diode xref → y                             └─ 127 unit cells ─► 11 segments
    code[6:0] ─► burca_logic (11 flops) ─► burca_steer ─┬─► xout  ─ burca_rgc ─► out
                 clk, rst_n                             └─► xdump ─ burca_rgc ─► dump

The blocks are listed in the following table. Each is one SPICE subcircuit in
`spice/`, except the logic, which is SystemVerilog in `rtl/` synthesised to
sky130_fd_sc_hd.

| Block | File | Content |
|---|---|---|
| burca_vbias | spice/burca_vbias.spice | Diodes for vbp, vbpc and vbn fed by copies of Iu |
| burca_amp | spice/burca_amp.spice | nfet_01v8_lvt common source, NMOS cascode, PMOS load at 4 Iu |
| burca_refmirror | spice/burca_refmirror.spice | A1 (7.2 pF), Mci, Mcc, cascoded PMOS mirror, start-up diode, Ib keeper |
| burca_units | spice/burca_units.spice | 127 unit cells, 24 reference and 3 copy pairs, two keep-alive stacks (typed out by scripts/gen_units.py, drawn by scripts/draw_units.py) |
| burca_steer | spice/burca_steer.spice | One steering pair and driver per segment |
| burca_rgc | spice/burca_rgc.spice | Regulated cascode: lvt cascode, burca_amp, compensation, low clamp of the amplifier output, slew boost |
| burca_core | spice/burca_core.spice | All analog blocks, with estimated wire loads for the routes outside the drawn array |
| burca_logic | rtl/burca_logic.sv | Thermometer decoder of code[6:4] and 11 flops with asynchronous reset to code 0 |
| burca_top | spice/burca_top.spice | Core and logic, the IP |

The slew boost in burca_rgc serves large code steps onto an empty summing node.
While x sits 47 to 63 mV under its regulated level, a copy of the amplifier input
switches 12.8 uA onto the amplifier output, so the cascode gate reaches its
full-scale level in about 80 ns instead of 2 us.

burca_core brings each loop's break points out as port pairs (ga and gc of the
output, dump and reference loops, y and yref). burca_top joins every pair, and the
stability testbench opens one pair at a time.

## 2. Unit array

burca_units is drawn by `scripts/draw_units.py` (gdstk) into
`build/gds/burca_units.gds` during `make build`. Every device sits on one grid of
7 by 43 cells at a pitch of 18.08 by 2.0 um, with the gate running along x. The
outer columns and the first and last rows are dummies whose gate, drain and source
are tied to avss, so the 197 active devices fill the inner 5 by 41 cells, with
eight spare cells drawn as dummies. The placement is point-symmetric about the
centre cell, which holds the LSB cell. A p-tap strip runs beside every column and
closes into a ring. The array measures 127.31 by 100.03 um (12734 um2).

The script prints each group's centroid offset from the array centre in unit
pitches. Every group lands exactly on the centre, as listed below.

| Group | Devices | Centroid offset (x, y pitches) |
|---|---|---|
| dt1 to dt7 | 16 each | 0, 0 |
| db3, db2, db1, db0 | 8, 4, 2, 1 | 0, 0 |
| reference section | 48 (24 pairs) | 0, 0 |
| copy section | 6 (3 pairs) | 0, 0 |
| kout, kdump stacks | 8 each | 0, 0 |

`signoff/burca_units.toml` (kind analog) signs off the drawn array: zero DRC
errors in Magic and KLayout, an LVS match in netgen, Magic extraction with
capacitance only, and the row dac_to_reference. That row is the current of the
127 DAC cells over that of the 24 reference pairs, with the gates at 0.71 V and
the drains at 0.4 V, and it must lie between 10.9 and 11.45. One pair more or
fewer moves it out of that window. `signoff extract signoff/burca_units.toml
burca_units` gives the match and the netlist in seconds while drawing. The
planted layout fault draws the LSB cell's drain on the db1 line, and LVS catches
it. Magic extracts 1201 fF of wiring, 464 fF of it on y.

![Unit array layout](doc/figures/burca_units_layout.png)

Every bench of `signoff/burca.toml` simulates this extracted array. The logic's
kit cells are simulated the same way, as Magic's extraction of the kit's own
layout with capacitance only, so that their junctions and wiring load the
top-level benches. Those benches use ngspice's Sparse solver, because KLU stalls
on the extracted cells (`doc/notes/kit-cell-junctions.md`), and take 21 to 44 %
more CPU time than with the kit's SPICE cells. The other blocks are still
schematics with estimated wire loads.

## 3. Reference input

The reference is meant to come from a PMOS source on the shared supply. Every
bench models it as a pfet_01v8 mirror on avdd, three series W=8 L=16 devices a
side, fed by the bench's 1 uA through its diode, with the route's 0.5 pF on avss.
The reference loops keep at least 55 degrees of phase margin with up to 1 pF on
iref, which is the largest source capacitance (row pm_ref_1p).

The input resistance at iref is far from the near-zero value that the regulation
aims at, because A1's bias is a copy of Iu. Its trip point therefore moves with
the reference by n UT times the relative change of Iu, so the input looks like the
1/gm of a diode at 1 uA. The following figures come from the input bench (signoff
sim, extracted array, code 127).

| Corner | At 1 Hz | At 10 kHz | At 100 kHz |
|---|---|---|---|
| tt | 38.7 kohm | 37.9 kohm | 30.8 kohm |
| ss_cold | 34.2 kohm | 33.5 kohm | 27.8 kohm |
| ff_hot | 45.0 kohm | 44.0 kohm | 37.7 kohm |

With a source of 100 Mohm or more the gain error from it stays under 0.05 %.

## 4. Results

Every figure below comes from `make check` (`signoff run` of both configurations)
in a clean clone, at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C,
passives high) and ff_hot (ff, 1.98 V, 85 C, passives low). Every bench simulates
the extracted unit array, and the other blocks as schematics with estimated
wire loads. The logic was still simulated from the kit's SPICE cells in that run,
and `doc/records/kit_cell_junctions.md` compares its top-level benches with the
extracted kit cells. Linearity takes five fixed-seed mismatch samples at each
corner. The worst corner is given for each row.

| Row | Limit | Worst figure | Where | From |
|---|---|---|---|---|
| dnl | 0.5 LSB | 0.197 LSB | ss_cold, sample 4 | extracted array |
| inl | 1 LSB | 0.230 LSB | ss_cold, sample 5 | extracted array |
| inl_stretch (stretch) | 0.5 LSB | 0.230 LSB | ss_cold, sample 5 | extracted array |
| compliance | 10 nA | 0.018 nA | ff_hot | extracted array |
| ripple, 100 kHz | 25 nA | 11.2 nA | ss_cold | extracted array |
| ripple_1meg (stretch) | 25 nA | 20.3 nA | ss_cold | extracted array |
| settling, 63 to 64 | 2 us | 0.0017 us | ss_cold | extracted array |
| noise at 1 kHz | 15 pA/rtHz | 14.49 pA/rtHz | ss_cold | extracted array |
| idle | 50 uA | 18.8 uA | tt | extracted array |
| pm_out | 55 deg min | 83.9 deg | ff_hot | extracted array |
| pm_dump | 55 deg min | 85.8 deg | ff_hot | extracted array |
| pm_ref | 55 deg min | 78.0 deg | ff_hot | extracted array |
| startup | 3 % | 1.04 % | ff_hot | extracted array |
| function_typical | 3 % | 0.71 % | tt | extracted array |
| function | 3 % | 1.97 % | ff_hot | extracted array |
| transfer_codes | 0.5 LSB | 0.151 LSB | ss_cold | extracted array |
| startup_slow | 3 % | 1.04 % | ff_hot | extracted array |
| startup_forced | 3 % | 1.04 % | ff_hot | extracted array |
| wake_out | 2 us | 0.282 us | ff_hot | extracted array |
| wake_dump | 2 us | 0.233 us | ff_hot | extracted array |
| pm_ref_1p | 55 deg min | 67.2 deg | ff_hot | extracted array |
| step_out_0_127 | 2 us | 1.148 us | ff_hot | extracted array |
| step_out_127_0 | 2 us | 0.058 us | ff_hot | extracted array |
| step_out_0_64 | 2 us | 0.164 us | ff_hot | extracted array |
| step_dump_0_127 | 2 us | 0.046 us | ff_hot | extracted array |
| step_dump_127_0 | 2 us | 1.119 us | ff_hot | extracted array |
| dac_to_reference | 10.9 to 11.45 | 11.00 to 11.33 | ss_cold to ff_hot | extracted array |
| model_agreement | 0.2 LSB | not built | pending | |
| logic_bench, logic_reset | 0 | not built | pending | |
| flow_route, flow_setup, flow_hold | 0 | not built | pending | |

The rows from transfer_codes down are the project's own. The wake rows step each
summing node by one unit, one clock after the full-scale step that emptied it,
and the phase margins include each loop at the code that leaves only the
keep-alive stack in its cascode. The step rows start from a node that rested 6 us
at code 0 (or 127 for the dump) and settle to 50 nA through the logic into the
standard load. The 0 to 127 step is the slowest at ff_hot, where the unit drains
still dip into triode for about 80 ns and kick the gate line, so the step is
still 3.8 uA high 100 ns after the edge. In the transfer sequence the first code
(0, 1 us after reset) reads 24.6 nA at ss_cold, because the empty output node is
still settling from start-up. The keep-alive current at code 0 is 11.5 nA once
settled (operating point at ss_cold, schematic). Rows that are not met, and
parts not built yet, are listed with their reasons in `signoff/pending`. The two
curves below were drawn by `scripts/plot_results.py` from the same run.

![End-point DNL and INL](doc/figures/linearity.png)

![Output current of the transfer sequence](doc/figures/transfer.png)

One linearity run (128 operating points, extracted array) took 63 s of CPU time
on average for the two samples at ff, 85 C and 1.62 V, as one of seven runs
sharing 8 cores, and 74 to 101 s (ss_cold sample 5, ff_hot sample 1, tt sample 1)
as single-thread runs of the CI decks while ten simulations shared the machine. That is over the plan's 60 s. The step bench, the
longest transient, took 105 to 134 s. In the clean-clone run that produced the
table, `make check` took 556 s and the whole CI script 560 s on 8 cores.

## 5. Crossing corners and mismatch

The crossing corners (ff at 85 C and 1.62 V, the MIM corner against slow and fast
transistors, the passives against tt, and each supply against the other) and five
fixed-seed mismatch samples of the step and stability benches at ss_cold and
ff_hot were run once outside CI by `scripts/crossings.py`. Every row was met in
every run. `doc/crossings.rst` has the conditions, figures and CPU time of each
run.

## 6. Use

    make          # builds, then runs every bench at the typical corner (signoff sim)
    make check    # the CI command: build, pytest, then signoff run of both configurations

`make build` synthesises the logic and converts it to kit cells in
`build/logic/burca_logic.spice`, writes the gm/ID tables to `build/gmid/`, draws
the unit array into `build/gds/burca_units.gds`, and checks that the committed generated files (`spice/burca_units.spice`,
`benches/include/codes_*`) equal what their scripts write.

## 7. Tools

The flow needs ngspice, Yosys with read_slang, Magic, Netgen and KLayout, Python 3
with numpy, pytest and gdstk, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off tool. The figures are drawn by `scripts/plot_results.py` and
`scripts/plot_layout.py`, which also need matplotlib (`requirements-plot.txt`) and
are not part of CI. The last
line that signoff prints decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`.
