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
                 clk, rst_n                (level shift) └─► xdump ─ burca_rgc ─► dump
    pd ─► burca_pdctl (level shift, entry state, preset) ─► y to avss, held levels and wake in burca_refmirror

The blocks are listed in the following table. Each is one SPICE subcircuit in
`spice/`, except the logic, which is SystemVerilog in `rtl/` synthesised to
sky130_fd_sc_hd.

| Block | File | Content |
|---|---|---|
| burca_vbias | spice/burca_vbias.spice | Diodes for vbp, vbpc and vbn fed by copies of Iu |
| burca_amp | spice/burca_amp.spice | nfet_01v8_lvt common source, NMOS cascode, PMOS load at 4 Iu |
| burca_refmirror | spice/burca_refmirror.spice | A1 (7.2 pF, cut from it asleep), Mci, Mcc, cascoded PMOS mirror, start-up diode, Ib keeper, power-down switch, gate-level replica, wake ramp and regulation detector |
| burca_units | spice/burca_units.spice | 127 unit cells, 24 reference and 3 copy pairs, two keep-alive stacks (typed out by scripts/gen_units.py, drawn by scripts/draw_units.py) |
| burca_steer | spice/burca_steer.spice | One steering pair per segment, and its driver: a level shift from dvdd to avdd and two interlocked gates |
| burca_pdctl | spice/burca_pdctl.spice | Level shift of pd from dvdd to avdd, the entry state that a wake waits for, and the preset of the held levels until the first wake |
| burca_rgc | spice/burca_rgc.spice | Regulated cascode: lvt cascode, burca_amp, compensation, low clamp of the amplifier output, slew boost, preset switch |
| burca_core | spice/burca_core.spice | All analog blocks, with estimated wire loads for the routes between the drawn blocks |
| burca_logic | rtl/burca_logic.sv | Thermometer decoder of code[6:4] and 11 flops with asynchronous reset to code 0 |
| burca_top | spice/burca_top.spice | Core and logic, the IP |

The slew boost in burca_rgc serves large code steps onto an empty summing node.
While x sits 47 to 63 mV under its regulated level, a copy of the amplifier input
switches 12.8 uA onto the amplifier output, so the cascode gate reaches its
full-scale level in about 80 ns instead of 2 us.

burca_core brings each loop's break points out as port pairs (ga and gc of the
output, dump and reference loops, y and yref). burca_top joins every pair, and the
stability testbench opens one pair at a time.

The pins of burca_top, in the order of its port list, are given in the following
table.

| Pin | Direction | Function |
|---|---|---|
| iref | input | Reference current, 1 uA into the pin from a PMOS source on avdd |
| out | output | Sinks code x 100 nA, 0.7 to 1.3 V |
| dump | output | Sinks the units that are not steered to out; tie to avdd |
| clk | input | Update clock, code taken on the rising edge |
| rst_n | input | Asynchronous reset to code 0, active low |
| pd | input | Power-down, active high, on dvdd levels |
| code6 to code0 | input | Code, binary, code6 the most significant bit |
| avdd, avss | supply | Analog supply and ground |
| dvdd, dvss | supply | Logic supply and ground |

The logic and every input are on dvdd levels, and avdd and dvdd may each lie
anywhere from 1.62 to 1.98 V. Each steering driver shifts its select line from dvdd
to avdd, so a select line on a lower dvdd leaves no PMOS of the avdd side partly on.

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
more CPU time than with the kit's SPICE cells.

### Other drawn blocks

Every other analog block is drawn too, each by its own script during `make build`
into `build/gds/`. The steering and power-down control scripts place Magic's
sky130 device cells (generated in batch) and wire them with gdstk, and the
regulated cascode, bias and reference mirror scripts draw their devices with
gdstk as the array does. burca_amp is drawn inside burca_rgc and burca_refmirror
and has no layout of its own. One burca_rgc layout serves the out and the dump
cascode, and holds nothing that belongs to one side, so the macro can mirror it.
Each block has its own configuration of kind analog, `signoff/<block>.toml`,
with the three corners, zero DRC errors in Magic and KLayout, an LVS match,
Magic extraction with capacitance only, and one row on the block alone, listed
below.

| Block | Script | Placement and matching | Row on the block alone |
|---|---|---|---|
| burca_steer | `draw_burca_steer.py` | 11 switch pairs in one row on the array's drain edge, each pair side by side; drivers below a p-tap guard, dvdd and avdd PMOS in their own wells | switch_match: each out switch's drop over its dump switch's, 0.99 to 1.01 |
| burca_rgc | `draw_burca_rgc.py` | amplifier input, detector copy and clamp replica side by side; 2.6 pF capacitor beside the rows | x_offset: regulated x at 12.7 uA less a kit copy of the input's VGS, -10 to 12 mV |
| burca_vbias | `draw_burca_vbias.py` | five unit copies side by side; load diode beside its copy | vbn_copy_ratio: a copy of the vbn diode over Iu, 3.6 to 4.4 |
| burca_refmirror | `draw_burca_refmirror.py` | PMOS 1:1 mirror and its cascodes as ABBA quads with dummies; Mci beside Mcc; pd-gated devices grouped by the pd pin, routes of the loop nodes apart from the swinging nets; 7.2 pF hold capacitor over the rows | pmos_mirror_ratio, 0.999 to 1.001 |
| burca_pdctl | `draw_burca_pdctl.py` | dvdd input inverter in its own well; entry capacitor at the end away from the switching lines | sequence: time pda and pre spend off their levels over an entry, a wake and a second entry, 30 to 150 ns |

The outlines, and the wiring that Magic extracts, are those of the block
sign-offs in the clean-clone run of 05c4d29, listed below. The blocks add up to
35,447 um2 with both cascodes, before the macro's routes and rings.

| Block | Outline (um) | Area (um2) | Wiring (fF) | Row figure at tt, ss_cold, ff_hot |
|---|---|---|---|---|
| burca_units | 127.31 x 100.03 | 12734 | 1201 | 11.19, 11.00, 11.33 |
| burca_steer | 145.00 x 24.64 | 3573 | 584 | 1.000, 1.000, 1.000 |
| burca_rgc (two) | 110.31 x 38.13 | 4205 each | 262 | 3.92, 6.84, 1.71 mV |
| burca_vbias | 100.48 x 16.52 | 1660 | 177 | 4.00, 3.95, 4.04 |
| burca_refmirror | 93.15 x 61.07 | 5688 | 1058 | 1.00003, 0.99998, 1.00002 |
| burca_pdctl | 117.51 x 28.78 | 3382 | 376 | 59.1, 94.7, 43.1 ns |

`signoff/burca.toml` gives every drawn block its layout key, so every bench
simulates Magic's extraction of every block. The estimated wire loads inside the
blocks (the cascode gates) are gone; the routes between blocks stay estimated in
burca_core until the macro is drawn. The planted layout fault of burca_rgc draws
the detector copy's gate on ga instead of x, and LVS catches it. The faults of
`signoff/burca.toml` that change a drawn block are patches of its drawing script.

![Drawn analog blocks](doc/figures/burca_blocks_layout.png)

## 3. Reference input

The reference is meant to come from a PMOS source on the shared supply. Every
bench models it as a pfet_01v8 mirror on avdd, three series W=8 L=16 devices a
side, fed by the bench's 1 uA through its diode, with the route's 0.5 pF on avss.
The reference loops keep at least 55 degrees of phase margin with up to 1 pF on
iref, which is the largest source capacitance (row pm_ref_1p).

The input resistance at iref is far from the near-zero value that the regulation
aims at, because A1's bias is a copy of Iu. Its trip point therefore moves with
the reference by n UT times the relative change of Iu, so the input looks like the
1/gm of a diode at 1 uA. The project's row input_resistance holds it under
60 kohm at 1 Hz. The 24 reference pairs as a plain diode give 86 to 98 kohm, so
the row still shows that the loop acts. The input bench (extracted array, code
127) gave 38.7, 34.2 and 45.0 kohm at 1 Hz at tt, ss_cold and ff_hot in the
run of section 5, and 31.1, 28.4 and 38.1 kohm at 100 kHz. With a source of
100 Mohm or more the gain error from it stays under 0.05 %.

## 4. Power-down

pd high powers the DAC down. burca_pdctl shifts pd from dvdd to avdd and sets
the entry state, and burca_refmirror then pulls y, the gate line of the array,
to avss through a weak device, so y falls over about 1 us and every unit and
bias copy stops with it. A1's capacitor is cut from A1 and from the gates of Mci
and Mcc, which are pulled to avss, so it keeps the gate level that it had in
operation. The reference current runs to avss through a replica of the loop's
gate level, an A1 input at its trip point under an Mci at its operating current
density. The flops keep their code, and the clock may stop. A code written, or a
reset asserted, while powered down is output at the wake.

On pd falling, xref is shorted to y while y charges from the reference current,
which makes the reference section a diode at its operating point. A capacitor
charged to avdd in power-down is discharged by a copy of Iu once y is up, and its
voltage drives the short's gate, so the short opens over about 3 us. A1 regulates
the copy node, which sits where xref will settle, until the ramp crosses about
0.9 V, and then takes xref again. The code stays on out throughout, so out rises
with y and settles without passing through the start-up state
(`doc/notes/power-down-wake.md`).

The entry state clears only with pd low once the wake ramp is full, so a pd
pulse of any length powers the DAC down completely and is followed by the
ordinary wake. A copy of A1's input sets the same state once xref is about 60 mV
over A1's trip point while the DAC is awake, which a reference source that
stops and comes back causes. The wake then brings y back before A1 can empty its
capacitor (`doc/notes/wake-upsets.md`).

The replica charges A1's capacitor, and the compensation capacitors of both
regulated cascodes, only until the first wake that settles. The DAC then
remembers that in a latch of burca_pdctl that comes up clear with the supply.
Later sleeps leave the capacitors to hold their levels, because the replica is
unfed when the SoC stops the reference source and would discharge them. Over a
40 ms frame with the source off, A1's capacitor falls by 53 mV at ff_hot and by
under 7 mV at tt and ss_cold (`doc/records/frame.md`, `make frame`).

    pd      ________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________________
    clk     _|‾|_|‾|_|‾|_____ may stop ______|‾|_|‾|_|‾|_|‾|_|‾|_
    code    == A ======= B (written) ================ B ==========
    out     A ‾‾‾\                          _/‾‾‾‾‾‾‾ B ‾‾‾‾‾‾‾‾
                  \________________________/
                  |<- entry, 2 us ->|       |<- wake, 20 us ->|

The power-down figures are listed in the following table. The currents come from
the pdcurrent bench, which raises pd at code 127 with the clock stopped, writes
code 0 while powered down, and reads the pins 50 to 70 us after each code; each
figure is the worse of the two codes. The timings come from the powerdown bench,
which ramps the supplies with pd high, wakes at code 127, and then wakes at codes
1, 64 and 127, each after 202 us powered down, with the code written while powered
down. In the sleep before the code-64 wake the bench's reference source is off,
from 1 us after pd rises until pd falls. The framewake bench starts asleep at the
held levels that the frame record left after 40 ms with the source off, sleeps
1 ms more and wakes at code 127. A wake is the time from pd falling until out
stays within 50 nA of its final value. Every bench runs through the logic into
the standard load, in the clean-clone CI run of section 5 (every block extracted).

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| avdd and dump pins, powered down (nA) | 100 | 5.06 | 4.67 | 30.50 |
| the same, dvdd at 1.62 V (nA) | 100 | 5.06 | 4.67 | 30.50 |
| avdd, dump and dvdd pins, powered down (nA) | 100 at tt | 5.57 | 5.02 | 33.51 |
| out and dump pins, powered down, worst (nA) | 1 | 0.01 | 0.02 | 0.89 |
| entry from code 127 to under 50 nA (us) | 2 | 0.65 | 0.65 | 0.72 |
| wake at code 1 (us) | 20 | 5.26 | 5.19 | 4.63 |
| wake at code 64, source off asleep (us) | 20 | 15.28 | 12.49 | 17.76 |
| wake at code 127 (us) | 20 | 12.98 | 16.01 | 15.43 |
| overshoot of out during those wakes, worst (uA) | 1.27 | 1.42 (open) | 0.95 | 0.73 |
| wake at code 127 from the end-of-frame levels (us) | 20 | 17.11 | 20.35 (open) | 19.31 |
| overshoot of that wake (uA) | 1.27 | 1.67 (open) | 1.50 (open) | 0.73 |
| wake after supplies ramped with pd high (us) | 20 | 13.10 | 16.13 | 15.51 |
| overshoot of that wake (uA) | 1.27 | 0.65 | 0.90 | 0.73 |
| out after a reset while powered down (nA) | 50 | 11.9 | 11.6 | 11.9 |

With the blocks other than the array as schematics (clean-clone run of 1767477)
the wakes overshot by at most 0.69, 0.95 and 0.93 uA, the wake from the
end-of-frame levels took at most 18.1 us, and the powered-down currents were
1.84, 1.61 and 24.43 nA. The wider pda driver and the extracted junctions raise
the powered-down current, and the extracted wiring of burca_rgc the wake's
overshoot (`doc/notes/wake-on-extraction.md`). The held levels of the frame
record were taken on the schematic blocks and have not been recorded again on
the extraction.

The last wake to settle is out's, behind the reference loop: y reaches its level
within about 6 us, the short opens over the next 3 us, and out then settles as xref
comes down to the trip point. The stretch target of 5 us is missed at codes 64
and 127. The code-64 wake, with the source off asleep and starting again as pd
falls, takes 2.0 to 2.3 us longer than the code-127 wake with the source on.

The upset bench holds code 127, raises pd for 50 ns, 300 ns, 1 us and 3 us,
25 us apart, and then stops the bench's reference source for 2 us. A return is
the time from pd falling, or from the source coming back, until out stays within
50 nA of its value, and the overshoot is counted from the same instant. Its
figures in the same run are listed in the following table.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| return after pd pulses of 50 ns to 3 us, worst (us) | 20 | 12.68 | 10.06 | 14.30 |
| overshoot after those pulses, worst (uA) | 1.27 | 0.71 | 0.73 | 0.77 |
| return after a 2 us stop of the source (us) | 20 | 11.22 | 8.89 | 12.78 |
| overshoot after that stop (uA) | 1.27 | 0.70 | 0.91 | 0.76 |
| spike on out within 0.3 us of pd rising (uA) | none | 2.19 | 1.74 | 2.24 |

Every entry puts a spike of about 2 uA over the held value on out for about
20 ns, some 10 to 30 ns after pd rises. No row bounds it. Its cause was looked for
and not found: pulling the Mci and Mcc gates down more slowly, keeping xref off
the replica, and a slower fall of y each left it in place or made it larger
(`doc/notes/wake-upsets.md`). pd pulses shorter than the entry are recorded by
`make pulses` (`doc/records/pulses.md`): a pulse of 3 ns at tt and ss_cold, and
of 6 ns at ss_cold, is dropped, and every longer one, and at ff_hot one of 3 ns,
runs an entry and the ordinary wake, with out back within 50 nA in 7.1 to
10.8 us. For pulses that end before the entry spike, that spike of up to 2.2 uA
falls after pd and counts in the record's overshoot.

A PPG front end that wakes the DAC for 100 us in every 10 ms at code 64, with its
reference source off while powered down, draws 0.100 uA on average at tt from the
DAC's pins. That is the wake's charge of 322 pC over the 38 us after pd falls,
10.08 uA for the rest of the 100 us, and 5.57 nA for the other 9.9 ms (powerdown
and pdcurrent benches at tt in that run, the code-64 wake being the one with the
source off asleep). The reference source's own 2 uA while awake adds 0.020 uA. At
ff_hot the same frame gives 0.130 uA, and at ss_cold 0.098 uA. The wake after a
whole frame of 40 ms asleep is the framewake bench's, 3.8 to 4.0 us longer than
the code-127 wake after 200 us with the source on, and its charge was not
measured.

## 5. Results

Every figure below comes from a clean-clone `.ci/run` of commit 05c4d29 with an
empty HOME (which runs `make check`), at the corners tt (1.8 V, 27 C), ss_cold
(ss, 1.62 V, -20 C, passives high) and ff_hot (ff, 1.98 V, 85 C, passives low).
Every bench simulates Magic's extraction of every drawn analog block and of the
logic's kit cells, with the routes between blocks still estimated. Linearity
takes five fixed-seed mismatch samples at each corner, and the model's rows three
samples at tt. The worst corner is given for each row, and the last column gives
the worst figure of the same row with the blocks other than the array as
schematics (clean-clone run of 1767477, whose values the runs of a4a957b
repeated). signoff returned SIGNOFF OPEN for `signoff/burca.toml`: noise_margin,
ripple, pd_wake_peak, pd_wake_frame and pd_wake_frame_peak failed, and
refmirror_replica_held, whose row pd_wake_frame fails without it, could catch
nothing. `signoff/pending` lists all six with their attempts, and every other
planted fault was caught. The six configurations of the drawn blocks returned
SIGNOFF PASS. The clean-clone run of 3e9ea4c (the drawing scripts' shared layer
table, the model core deck's first guesses) gave the same values file and
verdicts, and `doc/datasheet.md`, generated from it and the model records, gives
every row at every corner.

| Row | Limit | Worst figure | Where | Schematic blocks |
|---|---|---|---|---|
| dnl | 0.5 LSB | 0.1579 LSB | ss_cold, sample 4 | 0.157 LSB |
| inl | 1 LSB | 0.2448 LSB | ss_cold, sample 4 | 0.240 LSB |
| inl_stretch (stretch) | 0.5 LSB | 0.2448 LSB | ss_cold, sample 4 | 0.240 LSB |
| compliance | 10 nA | 0.01643 nA | ff_hot | 0.018 nA |
| ripple, 100 kHz (open) | 25 nA | 47.6 nA | ss_cold | 12.7 nA |
| ripple_1meg (stretch) | 25 nA | 58.92 nA | ss_cold | 22.3 nA |
| settling, 63 to 64 | 2 us | 0.007023 us | ss_cold | 0.0047 us |
| noise at 1 kHz | 15 pA/rtHz | 14.51 pA/rtHz | ss_cold | 14.49 pA/rtHz |
| idle | 50 uA | 17 uA | tt | 17.0 uA |
| pm_out | 55 deg min | 81.19 deg | ff_hot | 83.9 deg |
| pm_dump | 55 deg min | 83.51 deg | ff_hot | 85.8 deg |
| pm_ref | 55 deg min | 76.53 deg | ff_hot | 77.9 deg |
| startup | 3 % | 1.037 % | ff_hot | 1.04 % |
| function_typical | 3 % | 0.7138 % | tt | 0.71 % |
| function | 3 % | 1.971 % | ff_hot | 1.97 % |
| model_agreement | 0.2 LSB | 0.008683 LSB | tt, sample 2 | 0.0041 LSB |
| logic_bench, logic_reset | 0 | 0 and 0 | no corner (section 11) | 0 and 0 |
| flow_route | 0 | 0 | no corner (section 10) | 0 violations |
| flow_setup | 0 ns min | 4.833 ns | slow (section 10) | 4.833 ns |
| flow_hold | 0 ns min | 0.1353 ns | fast (section 10) | 0.135 ns |
| transfer_codes | 0.5 LSB | 0.1288 LSB | ss_cold | 0.181 LSB |
| startup_slow | 3 % | 1.037 % | ff_hot | 1.04 % |
| startup_forced | 3 % | 1.037 % | ff_hot | 1.04 % |
| wake_out | 2 us | 0.3627 us | ff_hot | 0.282 us |
| wake_dump | 2 us | 0.2682 us | ff_hot | 0.228 us |
| pm_ref_1p | 55 deg min | 67.03 deg | ff_hot | 67.0 deg |
| step_out_0_127 | 2 us | 1.491 us | ff_hot | 1.152 us |
| step_out_127_0 | 2 us | 0.06877 us | ff_hot | 0.058 us |
| step_out_0_64 | 2 us | 0.3892 us | tt | 0.167 us |
| step_dump_0_127 | 2 us | 0.05539 us | ff_hot | 0.046 us |
| step_dump_127_0 | 2 us | 1.481 us | ff_hot | 1.124 us |
| input_resistance | 60 kohm | 44.89 kohm | ff_hot | 45.0 kohm |
| model_agreement_share | 0.1 | 0.08206 | tt, sample 2 | 0.039 |
| model_gain | 3 % | 0.7869 % | tt, sample 2 | 0.76 % |
| supply_current | 25 uA | 17.4 uA | ff_hot | 17.4 uA |
| supply_current_low_dvdd | 25 uA | 17.28 uA | ff_hot, dvdd 1.62 V | 17.3 uA |
| noise_margin (open) | 12 pA/rtHz | 14.51 pA/rtHz | ss_cold | 14.49 pA/rtHz |
| pd_current_avdd | 100 nA | 30.5 nA | ff_hot | 24.4 nA |
| pd_current_avdd_low_dvdd | 100 nA | 30.5 nA | ff_hot, dvdd 1.62 V | 24.4 nA |
| pd_current | 100 nA | 5.568 nA | tt | 2.34 nA |
| pd_output | 1 nA | 0.8884 nA | ff_hot | 0.88 nA |
| pd_enter | 2 us | 0.7233 us | ff_hot | 0.72 us |
| pd_wake | 20 us | 17.76 us | ff_hot | 16.61 us |
| pd_wake_stretch (stretch) | 5 us | 17.76 us | ff_hot | 16.61 us, missed |
| pd_wake_peak (open) | 1.27 uA | 1.418 uA | tt | 0.74 uA |
| pd_powerup | 20 us | 16.13 us | ss_cold | 14.33 us |
| pd_powerup_peak | 1.27 uA | 0.9025 uA | ss_cold | 0.93 uA |
| pd_wake_frame (open) | 20 us | 20.35 us | ss_cold | 18.08 us |
| pd_wake_frame_peak (open) | 1.27 uA | 1.67 uA | tt | 0.95 uA |
| pd_glitch | 20 us | 15.4 us | ff_hot | 14.30 us |
| pd_glitch_peak | 1.27 uA | 0.7494 uA | ff_hot | 0.77 uA |
| reference_stop | 20 us | 15.33 us | ss_cold | 12.78 us |
| reference_stop_peak | 1.27 uA | 0.7771 uA | ss_cold | 0.91 uA |
| pd_reset | 50 nA | 11.91 nA | ff_hot | 12.3 nA |
| dac_to_reference | 10.9 to 11.45 | 11.00 to 11.33 | ss_cold to ff_hot, burca_units.toml | 11.00 to 11.33 |

The rows from transfer_codes down are the project's own. transfer_codes holds
for its codes stepped upward in that order, each held 4 us (transfer bench). The
wake rows step each
summing node by one unit, one clock after the full-scale step that emptied it,
and the phase margins include each loop at the code that leaves only the
keep-alive stack in its cascode. The step rows start from a node that rested 6 us
at code 0 (or 127 for the dump) and settle to 50 nA through the logic into the
standard load. The 0 to 127 step is the slowest at ff_hot, where the unit drains
still dip into triode for about 80 ns and kick the gate line. The supply-current
rows read the DAC's own avdd, dvdd and dump pins at codes 0 and 127 with the clock
at 1 MHz, and the worst is code 0, where the dump carries full scale. At code 127
the pins draw 4.1 to 4.5 uA. The noise_margin row stays open after three recorded
attempts (`doc/notes/noise-margin.md`). The keep-alive current at code 0 is about
12 nA once settled (powerdown bench, reset wake). The planted faults of the drawn
blocks are patches of their drawing scripts: the compensation capacitor of
burca_rgc drawn at a tenth of its area (caught by pm_out at 47.0 deg), one finger
of the PMOS mirror's output device drawn shorted (caught by function_typical at
6.04 %), the slew boost's bias copy drawn on vbp instead of vbn, which keeps a
branch running in power-down (caught by pd_current_avdd at 8.0 uA), and the
replica's NMOS switch to A1's held capacitor drawn on pd instead of pre, which
leaves the replica on it through every sleep. That last one can catch nothing
while pd_wake_frame misses without it, and is open. The LSB cell drawn on db1
is caught by LVS in burca_units.toml, the detector copy's gate drawn on ga by LVS
in burca_rgc.toml, and `>=` for `>` in the thermometer decode by logic_bench.

![End-point DNL and INL, transistors and model](doc/figures/datasheet_linearity.png)

![Output current of the transfer sequence](doc/figures/datasheet_transfer.png)

The clean-clone `.ci/run` of 05c4d29 took 19.5 minutes on 8 cores and 118.2
minutes of CPU time (user 116.6 and system 1.6), `make check` 1164 s of it, on
an otherwise idle machine, against 15.0 minutes and 99 minutes for the schematic
blocks (clean-clone run of 135f0b6). On the extracted blocks a bench at tt took
17 to 28 % more CPU (signoff sim: powerdown 219 s against 187 s, a linearity
sample 91 s against 71 s), the six block configurations were added, and the
compliance bench's change from a .dc sweep to 61 separate operating points
(seconds instead of minutes a corner) took some of it back. The budget of 120 minutes of
CPU holds with under 2 % to spare, so a slower machine can miss it. The run of
3e9ea4c shared the machine with `make records` and took 23.4 minutes and 134
minutes of CPU, which is no budget figure. The clean-clone run of adcc8ac (the
compliance bench back at 10 mV steps) gave the same values file and verdicts in
17.7 minutes and 113.2 minutes of CPU (user 111.7 and system 1.6), `make check`
1056 s of it, on an idle machine. The idle, start-up,
forced start-up, transfer and ripple benches hold their time step to 0.1 us
(20 ns for ripple). The
linearity bench reads each code from a settled staircase
(`doc/notes/linearity-convergence.md`).

## 6. Error-budget model

`burca/model.py` forms the DAC's error budget from four terms, each with its
parameters from block simulations at the same corner and seed:

| Term | Deck (benches/model/ unless named) | Parameter |
|---|---|---|
| Mismatch | units.sp: the extracted array alone, gate, sections and drains held at the sweep's code-64 bias | the 11 segment currents, the keep-alive current, the reference and copy section currents |
| Mismatch | core.sp: the core at code 127 | the PMOS mirror ratio, from its devices' currents |
| Mismatch | sigma.sp: 256 single units and 64 series pairs (typed out by scripts/gen_sigma.py) | sigma(dI/I) of a unit and of a pair |
| Finite output resistance | rout.sp: burca_rgc fed by the held array, out swept 0.7 to 1.3 V | R_out at full scale |
| Supply coupling | core.sp: avdd stepped by 40 mV, then .ac from avdd | full scale against avdd, DC to 10 MHz |
| Noise | benches/noise.sp, the noise row's own deck, which keeps every device's contribution at 1 kHz | noise of each group (DAC units, reference and copy sections, keep-alive stacks, PMOS mirror, amplifiers and cascodes, bias, switches, bench source) |

The output current of code n is the keep-alive current plus the segments that
the code turns on, corrected by (V_out - 0.9 V) / R_out(n) on the linearity load.
The gain error is the DAC units' current over I_ref - m_P I_copy, the current into
iref, against 12.7. Noise groups add in power.

The command bench `model` of `signoff/burca.toml` (`python3 -m burca.model_bench`)
runs the linearity and noise benches' own decks and the block decks through the header and netlist that
signoff hands it, so the array is the extracted one. ngspice draws mismatch in the
order in which it expands instances, so the array is the first instance of
burca_core and every deck instantiates it first. The block decks then see the
same draws as the sweep (`doc/notes/model-mismatch-draws.md`). The bench prints
`model.inl_error_lsb`, the worst |INL_model - INL_transistors| over the 128 codes,
for the locked row model_agreement. The transistor INL is itself under 0.2 LSB,
so a model that lost its mismatch term would still meet that row. The project's
row model_agreement_share therefore holds the error to a tenth of the worst
transistor INL. `model.gain_error_pct` serves the project's row model_gain (3 %). Every other figure that it prints names its source in its
name (`_transistors` for the sweep, none for the model).

`make records` runs the model bench at three fixed seeds a corner and then draws
2000 mismatch samples a corner from its parameters (`burca/records.py`). The
results are in `doc/records/model.md`. In the run for this design (commit
3e9ea4c, every drawn block extracted, the
corners run one after the other), the noise deck of sample 3 at ss_cold fell back
to a transient operating point, so that sample gave no figures. The records were
written by `python3 -m burca.records` from the eight samples that ran (three at
tt and ff_hot, samples 1 and 2 at ss_cold), and the datasheet reads the same
eight. The model met the sweep within 0.0096 LSB at every corner and seed. No
draw missed the specification's DNL or INL limit, and the worst draws reached
0.491 LSB DNL and 0.482 LSB INL (both ss_cold). The gain error has a sigma of
about 0.38 % about +0.44 % at tt, -0.42 % at ss_cold and +1.51 % at ff_hot, and no
draw exceeds 3 %. The PMOS mirror's sigma, from the three typical samples, is
0.38 %: each mirror device is now two drawn fingers with draws of their own, and
three samples make it a rough figure. The one-point gain trim that later work
would add takes the gain error out.

The planted circuit fault `tests/faults/refmirror_half_output.patch` enters the
PMOS mirror's output device at half width. The mirror ratio falls to 0.65 and the
model's gain error to -3.9 to -4.9 % at tt (signoff sim of the patched copy, in
the run of 9c49383). The fault is aimed at the row function_typical, whose
transfer bench runs once at tt and reads 4.29 % with the fault, because the model
bench ran 7.5 minutes a corner in gmin stepping with it.

`make datasheet` writes `doc/datasheet.md` and its curves from the last
`make check` run, the records and the flow run.

## 7. Crossing corners and mismatch

The crossing corners (ff at 85 C and 1.62 V, the MIM corner against slow and fast
transistors, the passives against tt, and each supply against the other at tt,
ff_hot and ss_cold) were run once outside CI by `scripts/crossings.py`, on commit
0215008, with the blocks other than the array as schematics. Every row was met in
every crossing run, except noise_margin and the stretch row pd_wake_stretch.
Those runs predate the wake sequencer and the drawn blocks, and the step, ripple,
stability, transfer and power-down rows have since moved by more than a tenth of
their margins, so their crossings are out of date and listed as open.

Five fixed-seed mismatch samples of the step, stability and power-down benches
at ss_cold and ff_hot ran on commit a0dc3f5 (schematic blocks). Every sample gave
its figures and met every row. The worst at ss_cold were pm_out 84.2, pm_dump
79.1, pm_ref 78.9 and pm_ref_1p 70.2 deg, and the power-up overshoot reached
1.22 uA in one sample (limit 1.27). The stability bench's samples start from the
nominal circuit's levels at the same code; before that two or three samples at
ss_cold fell back to transient operating points. On the extracted blocks
(b869125) every ff_hot sample gave figures (pm_ref_1p 64.3 deg at worst), but
three of five at ss_cold fell back again, which is listed as open.
`doc/crossings.rst` has the conditions, figures and CPU time of each run.

## 8. Use

    make              # builds, then runs every bench at the typical corner (signoff sim)
    make check        # the CI command: build, pytest, then signoff run of both configurations
    make records      # model bench at three seeds a corner, 2000 draws a corner (doc/records/)
    make frame        # 40 ms sleep with the source off at each corner (doc/records/frame.md)
    make pulses       # pd pulses of 3 to 24 ns at each corner (doc/records/pulses.md)
    make datasheet    # doc/datasheet.md and its curves from the last make check and the records
    make flow         # the logic's ORFS flow alone (build/flow/)
    scripts/logic_bench.sh    # the logic testbenches alone

`make build` synthesises the logic and converts it to kit cells in
`build/logic/burca_logic.spice`, writes the gm/ID tables to `build/gmid/`, draws
the unit array into `build/gds/burca_units.gds`, and checks that the committed
generated files (`spice/burca_units.spice`, `benches/include/codes_*`, `benches/include/code_staircase.spice`,
`benches/model/sigma.sp`) equal what their scripts write. `make records`,
`make frame`, `make pulses` and `make datasheet` are not part of CI. `make frame` also rewrites
`benches/include/frame_end.spice`, the held levels that the framewake bench
starts from.

## 9. Tools

The flow needs ngspice, Yosys with read_slang, Icarus Verilog, Magic, Netgen,
KLayout, OpenROAD and OpenROAD-flow-scripts (ORFS) under `$FLOW_HOME`, Python 3
with numpy, pytest, gdstk and matplotlib (`requirements.txt`,
`requirements-plot.txt`), the SKY130 kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off tool. The last line that signoff prints decides: only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

## 10. Logic layout

burca_logic is placed and routed by the stock ORFS flow for sky130hd.
`scripts/flow.sh` runs it with the design settings in `flow/config.mk` and the
constraints in `flow/constraint.sdc`, and writes everything under `build/flow/`.
ORFS synthesises the RTL itself, through read_slang. The script then times the
routed design at each corner with its extracted parasitics (`scripts/flow_sta.tcl`)
and prints the figures through `burca/flow_report.py`. The bench `flow` of
`signoff/burca.toml` runs it for the rows flow_route, flow_setup and flow_hold.

    scripts/flow.sh                                  # or make flow
    $PYTHON_EXE scripts/plot_logic_layout.py         # redraws the figure below

The DAC takes at most one code per 2 us (0.5 MHz) for any code step: a
full-scale step settles to 0.5 LSB within 1.49 us (row step_out_0_127 at ff_hot,
extracted blocks, clean-clone run of 05c4d29), and at tt and ff_hot not within
1 us. The clock is constrained at 100 MHz, so
the code can come straight from a register on the SoC bus clock. Port
delays count from the mean clock arrival at the flops once the tree is built
(`at_mean_arrival` of the sign-off tool's sdc.tcl), because the register that
sends the code sits on the same clock. rst_n is timed like the code (recovery and
removal), so the SoC must release it synchronously to clk. The constraints and
flow settings are listed in the following table.

| Item | Value |
|---|---|
| Clock (clk) | 10 ns (100 MHz) |
| Clock uncertainty | 0.20 ns setup, 0.05 ns hold |
| Input delay (code, rst_n) | 3.0 ns max, 0 ns min |
| Output delay (sel_t, sel_b) | 3.0 ns max, 0 ns min |
| Input driver | sky130_fd_sc_hd__buf_2 |
| Output load | 20 fF |
| Derate | 0.95 early, 1.05 late |
| Slow corner | sky130_fd_sc_hd__ss_n40C_1v60 |
| Fast corner | sky130_fd_sc_hd__ff_n40C_1v95 |
| Hold repair margin | 0.10 ns |
| Die and core | 50 by 50 um, core 39.1 by 38.1 um |
| Threads | 2 |

The kit has no Liberty at the DAC's supply limits (1.62 and 1.98 V) or its
temperature limits (-20 and 85 C). The nearest slow library is ss at 1.60 V, and
the fast one is ff at 1.95 V, the kit's highest supply. Both are taken at -40 C.
At 1.60 V the flops and most gates are slower cold than hot, and at 1.95 V the
flops and clock buffers are faster cold. The fast library lies 30 mV under 1.98 V.
Interpolated between the kit's 1.76 V and 1.95 V libraries, that is 2 to 4 % of
cell delay, which is not modelled. On the worst hold path it comes to about 5 ps
of a 0.18 ns data path.

The figures below come from `signoff sim signoff/burca.toml flow` on the routed
layout, with OpenRCX parasitics read at both corners. That run took 59 s.

| Row | Limit | Slow | Fast | Figure |
|---|---|---|---|---|
| flow_route | 0 | | | 0 violations |
| flow_setup | 0 ns min | 4.833 ns | 6.203 ns | 4.833 ns |
| flow_hold | 0 ns min | 0.519 ns | 0.135 ns | 0.135 ns |

The worst setup path runs from code[3] through its delay cell and port buffer to
the flop of sel_b[3]. The worst hold check at both corners is code[6] to the flop
of sel_t[3], which takes code[6] through the port buffer alone. The removal check
of rst_n has 0.728 ns of slack at slow and 0.300 ns at fast.

`scripts/flow_sta.tcl` was also run once on the routed design of the same run with
the 100 C libraries at the same supplies. It gave 4.910 ns of setup slack at slow
and 0.137 ns of hold slack at fast, so the -40 C libraries are the binding ones.
The router's antenna check found no violation. KLayout DRC and LVS of the routed
block were not run.

The routed block contains the cells below, with taps and fillers left out.

| Group | Cells | Area (um2) |
|---|---|---|
| Flops (dfrtp_1) | 11 | 275.26 |
| Decoder gates | 6 | 42.54 |
| Clock tree (clkbuf_8, clkbuf_1) | 4 | 45.04 |
| Port buffers (clkdlybuf4s15_1) | 19 | 190.18 |
| Hold and removal delay (dlygate4sd3_1) | 5 | 50.05 |
| Reset fan-out (buf_4) | 1 | 7.51 |
| Total | 46 | 610.59 |

The port buffers are the ones that ORFS places on every port. The delay cells
were placed by hold repair on rst_n and code[3:0]. The figure was drawn from the
GDS of the same run.

![Routed burca_logic](doc/figures/burca_logic_layout.png)

## 11. Logic testbench

burca_logic is simulated in Icarus Verilog (`-g2012`) by two testbenches in
`tb/`. Each runs on the RTL and on the synthesised gate netlist
`build/logic/burca_logic.v`, which uses the kit's functional cell models with a
unit delay of 1 ns a flop.

The self-checking testbench (`tb/burca_logic_tb.sv`) holds its own model of the
latches, with sel_t written as a shift of ones. It steps every code up and down,
the thermometer carries (15 to 16, 63 to 64, 111 to 112), binary steps inside a
group, full scale both ways and every one of the 16384 code-to-code pairs. After
each update the code moves again in the high phase and on the falling edge. Reset
is asserted ten times, eight of them from code 127, and clocked while low with
code 127 on the inputs. The outputs are compared after every clock edge, and again
between each code change and the edge that loads it, to show that nothing moves
without an edge. A pair that was never stepped counts as a failure.

The reset test (`tb/burca_logic_reset_tb.sv`) asserts rst_n by an assignment at
time zero, because a variable initialiser gives the asynchronous reset no falling
edge. It counts the output bits that are x or z after reset, first with clk and
code unknown, then with each of them driven, after release between edges, and
after a second reset from an unknown state.

    make build/logic/burca_logic.spice
    scripts/logic_bench.sh

The script prints the checks and failures of each netlist, then `failures` and
`reset_unknowns` summed over both netlists, which are the figures of the rows
logic_bench and logic_reset (command bench logic of `signoff/burca.toml`). It
exits non-zero when a testbench does not compile or run, when a figure line is
missing or repeated, and when the gate netlist is missing or older than the RTL.

The following figures come from `scripts/logic_bench.sh` (Icarus Verilog 13.0)
on the final RTL, as the logic bench of `make check` runs it.

| Netlist | Checks | Failures | Reset checks | Unknown output bits |
|---|---|---|---|---|
| RTL | 132240 | 0 | 13 | 0 |
| Gate netlist | 132240 | 0 | 13 | 0 |

The DAC's transistor benches simulate the synthesised netlist
(`build/logic/burca_logic.spice`, 11 flops and 6 gates). The routed block adds
19 port buffers, 4 clock-tree cells, 5 hold delay cells and a reset buffer, which
those benches do not see. The routed netlist (`6_final.v`) passed both
testbenches once in a scratch copy, outside CI.

The planted logic fault writes `>=` for `>` in the thermometer decode, and its
build remakes both netlists. Synthesis then ties sel_t[0]'s flop to a conb_1
cell, whose unused LO pin `scripts/logic_to_spice.py` now takes as an output from
the cell's own module (`doc/notes/logic-tie-cell-spice.md`). The testbench also
moves the code while clk is high and on its falling edge, so a transparent latch
or a flop on both edges fails it (tests in `tests/test_logic_bench.py`).
