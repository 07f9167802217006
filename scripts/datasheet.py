#!/usr/bin/env python3
# ==============================================================================
# datasheet.py  BURCA datasheet from recorded results
# ==============================================================================
"""Writes doc/datasheet.md and its curves in doc/figures/ from the last
`signoff run` (build/signoff/burca), the drawn blocks' own sign-off runs
(build/signoff/<block>), the model records (doc/records/model.json) and their
model bench runs (build/records), the flow run (build/flow) and signoff/pending.

Usage: python3 scripts/datasheet.py [--run DIR] [--records FILE] [--models DIR] [--out FILE]
"""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from burca import measure, model  # noqa: E402
from burca.measure import MeasureError, fail  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "C0", "ss_cold": "C1", "ff_hot": "C3"}
SIZE = (6.0, 3.4)
DPI = 80

# Step bench edges, from scripts/gen_codes.py's step sequence
STEPS = {
    "63 to 64":  (35.5e-6, 41e-6),
    "0 to 127":  (59.5e-6, 65e-6),
    "127 to 0":  (65.5e-6, 71e-6),
    "0 to 64":   (71.5e-6, 77e-6),
}
FINAL_WINDOW = 1.0e-6     # s, before the end of each step window

# Power-down windows and wakes, from scripts/gen_codes.py's powerdown sequence
PD_WINDOWS = ((0, 30), (60, 262), (300, 502), (540, 742), (780, 802))
PD_WAKES = (("power-up with pd high, code 127", "powerup_30us"), ("code 1", "wake_262us"),
            ("code 64, source off asleep", "wake_502us"), ("code 127", "wake_742us"))
UPSETS = (("pd pulse of 50 ns", "glitch_40us"), ("pd pulse of 300 ns", "glitch_65us"),
          ("pd pulse of 1 us", "glitch_90us"), ("pd pulse of 3 us", "glitch_115us"),
          ("reference source stopped 2 us", "refstop_140us"))
WAKE_WINDOW_US = 38.0     # from pd falling to the next power-down

# What a row's figure holds that its label does not say, added to the label
CONDITIONS = {
    "transfer_codes": ", stepped upward in that order, each held 4 us (transfer bench)",
}

DRAWN = ("burca_units", "burca_steer", "burca_rgc", "burca_vbias", "burca_refmirror", "burca_pdctl")


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def rows_of(config):
    """Every [[spec]] of the configuration and the limits file it includes."""
    data = tomllib.loads(config.read_text())
    rows = []
    if "include" in data:
        rows += tomllib.loads((ROOT / data["include"]).read_text()).get("spec", [])
    return rows + data.get("spec", [])


def netlist_marks(path):
    """The netlist column that signoff gives each row."""
    marks = {}
    with open(path) as file:
        for record in csv.DictReader(file):
            if record["value"] != "":
                marks.setdefault(record["row"], set()).add(record["netlist"])
    return {row: ", ".join(sorted(found)) for row, found in marks.items()}


def read_values(path):
    """Row figures of the run by row and corner, as lists."""
    if not path.exists():
        fail(f"{path} is missing, so there is no sign-off run to report")
    values = {}
    with open(path) as file:
        for record in csv.DictReader(file):
            if record["value"] == "":
                continue
            corner = record["where"].split()[0]
            try:
                value = float(record["value"])
            except ValueError:
                fail(f"{path} holds a value that is not a number: {record['value']}")
            values.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    return values


def worst(values, row):
    """Worst value of a row at each corner: the largest for a max, the least for a min."""
    return {corner: (min(v) if "min" in row and "max" not in row else max(v))
            for corner, v in values.get(row["name"], {}).items()}


def full_scale_settling(values):
    """Worst settling time (us) to 50 nA, which is 0.5 LSB, of the full-scale steps
    (step rows step_out_0_127 and step_dump_127_0), and the corners where it
    exceeds 1 us. Fails where the update rate's text would no longer hold: every
    step within 1 us, or one of 2 us or more, the hold of a 0.5 MHz update."""
    rows = ("step_out_0_127", "step_dump_127_0")
    by_corner = {}
    for name in rows:
        found = worst(values, {"name": name, "max": 1})
        missing = [corner for corner in CORNERS if corner not in found]
        if missing:
            fail(f"the run holds no {name} at {', '.join(missing)}")
        for corner in CORNERS:
            by_corner[corner] = max(by_corner.get(corner, found[corner]), found[corner])
    settle = max(by_corner.values())
    slow = [corner for corner in CORNERS if by_corner[corner] > 1.0]
    if not slow:
        fail("every full-scale step settles within 1 us: the update rate's note no longer holds")
    if settle >= 2.0:
        fail(f"a full-scale step takes {settle:g} us, so 0.5 MHz no longer holds")
    return settle, slow


def model_records(models):
    """Model bench runs by corner and sample, from the folder that `make records`
    fills, since signoff run takes the model's mismatch samples at tt alone."""
    records = {}
    for path in sorted(models.glob("*_sample_*/model.json")):
        corner, sample = path.parent.name.rsplit("_sample_", 1)
        records.setdefault(corner, {})[int(sample)] = json.loads(path.read_text())
    missing = [corner for corner in CORNERS if corner not in records]
    if missing:
        fail(f"{models} holds no model bench runs at {', '.join(missing)}")
    return records


def printed(path):
    """Lines 'name = number' that a command bench printed."""
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"(\w+) = ([-+0-9.eE]+)", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def shortest_pulses(path):
    """Shortest pulse of the pulse record that ran an entry, by corner."""
    shortest = {}
    for line in Path(path).read_text().splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 6 and cells[0] in CORNERS and cells[2] == "yes":
            width = float(cells[1].split()[0])
            shortest[cells[0]] = min(shortest.get(cells[0], width), width)
    missing = [corner for corner in CORNERS if corner not in shortest]
    if missing:
        fail(f"{path} shows no pulse that ran an entry at {', '.join(missing)}")
    return {corner: f"{width:g} ns" for corner, width in shortest.items()}


def block_figures(path, block):
    """Area (um2) and extracted wiring capacitance (fF) of a drawn block, from the
    report.json of its own sign-off run."""
    if not path.is_file():
        fail(f"{path} is missing, run signoff run signoff/{block}.toml first")
    try:
        figures = json.loads(path.read_text())["figures"]
    except (ValueError, KeyError, TypeError):
        figures = None
    if not isinstance(figures, dict):
        fail(f"{path} is not a sign-off report with figures")
    found = []
    for name in (f"{block}.area_um2", f"{block}.wiring_fF"):
        value = figures.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            fail(f"{path} holds no number for {name}, rerun signoff run signoff/{block}.toml")
        found.append(float(value))
    return tuple(found)


def frame_average_ua(wake_pc, awake_ua, powered_down_na, wake_us, awake_us=100.0, frame_us=10000.0):
    """Mean supply current of a frame that wakes, stays awake for awake_us in all
    and then sleeps. wake_pc is the charge of the first wake_us after pd falls,
    awake_ua the current once settled, powered_down_na the current asleep."""
    if not 0 < wake_us <= awake_us < frame_us:
        fail(f"the wake window ({wake_us:g} us) must lie within the awake time ({awake_us:g} us), "
             f"which must lie within the frame ({frame_us:g} us)")
    charge = (wake_pc * 1e-12 + awake_ua * 1e-6 * (awake_us - wake_us) * 1e-6
              + powered_down_na * 1e-9 * (frame_us - awake_us) * 1e-6)
    return charge / (frame_us * 1e-6) * 1e6


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------
def save(figure, output, name):
    figure.tight_layout()
    figure.savefig(output / name, dpi=DPI)
    plt.close(figure)
    return f"figures/{name}"


def linearity_plot(models, output):
    figure, (dnl_axis, inl_axis) = plt.subplots(2, 1, figsize=(SIZE[0], 4.6), sharex=True)
    record = models["tt"][min(models["tt"])]
    codes = model.CODES
    dnl_axis.plot(codes[1:], record["dnl_transistors"], "C0", lw=0.9, label="transistors")
    dnl_axis.plot(codes[1:], record["dnl_model"], "C3--", lw=0.9, label="model")
    inl_axis.plot(codes, record["inl_transistors"], "C0", lw=0.9)
    inl_axis.plot(codes, record["inl_model"], "C3--", lw=0.9)
    dnl_axis.set_ylabel("DNL (LSB)")
    inl_axis.set_ylabel("INL (LSB)")
    inl_axis.set_xlabel("code")
    dnl_axis.legend(fontsize=7)
    dnl_axis.set_title(f"End-point linearity, tt sample {min(models['tt'])} "
                       "(extracted array; model from block decks)", fontsize=9)
    return save(figure, output, "datasheet_linearity.png")


def transfer_plot(spec, output):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        time, (current,) = measure.read_wrdata(spec / "transfer" / corner / "transfer.txt", 1)
        axis.plot(time * 1e6, current * 1e6, COLOURS[corner], lw=0.8, label=corner)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("output current (uA)")
    axis.set_title("Code sequence through the logic (top level, extracted array)", fontsize=9)
    axis.legend(fontsize=7)
    return save(figure, output, "datasheet_transfer.png")


def step_plot(spec, output):
    figure, axes = plt.subplots(1, len(STEPS), figsize=(SIZE[0] + 2, 3.0))
    for corner in CORNERS:
        time, (current,) = measure.read_wrdata(spec / "step" / corner / "step_out.txt", 1)
        for axis, (name, (t0, _)) in zip(axes, STEPS.items()):
            keep = (time > t0 - 0.2e-6) & (time < t0 + 2.5e-6)
            axis.plot((time[keep] - t0) * 1e6, current[keep] * 1e6, COLOURS[corner], lw=0.8,
                      label=corner)
            axis.set_title(name, fontsize=8)
            axis.set_xlabel("time after edge (us)", fontsize=7)
            axis.tick_params(labelsize=7)
    axes[0].set_ylabel("output current (uA)")
    axes[0].legend(fontsize=6)
    return save(figure, output, "datasheet_steps.png")


def powerdown_plot(spec, output):
    """Output current through the power-down sequence at each corner."""
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        time, (current,) = measure.read_wrdata(spec / "powerdown" / corner / "powerdown_out.txt", 1)
        axis.plot(time * 1e6, current * 1e6, color=COLOURS[corner], label=corner, linewidth=0.8)
    for start, stop in PD_WINDOWS:
        axis.axvspan(start, stop, color="0.9", zorder=0)
    axis.set_xlabel("Time (us), grey while pd is high")
    axis.set_ylabel("Output current (uA)")
    axis.set_title("Power-down: codes 127, 1, 64, 127, reset")
    axis.legend(fontsize=8)
    return save(figure, output, "datasheet_powerdown.png")


def model_curve_plot(folder, models, record, limit, labels, output, dots=None):
    """A log-log curve that the model bench wrote for each corner's first sample,
    with the row's limit and, where given, the row's figures as dots."""
    xlabel, ylabel, title, name = labels
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        sample = min(models[corner])
        frequency, (curve,) = measure.read_wrdata(folder / f"{corner}_sample_{sample}" / record, 1)
        axis.loglog(frequency, curve, COLOURS[corner], lw=0.9, label=f"{corner} sample {sample}")
        for hertz, value in (dots or {}).get(corner, []):
            axis.plot(hertz, value, "o", color=COLOURS[corner], ms=4)
    axis.axhline(limit, color="k", ls=":", lw=0.8)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7)
    return save(figure, output, name)


def noise_plot(folder, models, output):
    labels = ("frequency (Hz)", "output noise (pA/rtHz)",
              "Output current noise at code 127 (.noise estimate, extracted array)",
              "datasheet_noise.png")
    return model_curve_plot(folder, models, "noise_spectrum.txt", 15, labels, output)


def ripple_plot(folder, models, values, output):
    dots = {corner: [(hertz, value) for row, hertz in (("ripple", 1e5), ("ripple_1meg", 1e6))
                     for value in values.get(row, {}).get(corner, [])] for corner in CORNERS}
    labels = ("ripple frequency (Hz)", "full-scale movement (nA peak)",
              "50 mV peak on avdd: small signal (lines), ripple bench (dots)",
              "datasheet_ripple.png")
    return model_curve_plot(folder, models, "ripple_ac.txt", 25, labels, output, dots)


def loop_plot(spec, output):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(SIZE[0], 4.6), sharex=True)
    for name, label in (("pm_out_c1", "output, code 1"), ("pm_dump_c126", "dump, code 126"),
                        ("pm_ref_outer", "reference, at y"), ("pm_ref_inner_1p", "reference, 1 pF")):
        frequency, (real, imag) = measure.read_wrdata(spec / "stability" / "tt" / f"{name}.txt", 2)
        loop = real + 1j * imag
        gain_axis.semilogx(frequency, 20 * np.log10(np.abs(loop)), lw=0.9, label=label)
        phase_axis.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop))), lw=0.9)
    gain_axis.axhline(0, color="k", lw=0.6)
    gain_axis.set_ylabel("|T| (dB)")
    phase_axis.set_ylabel("phase of T (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.legend(fontsize=7)
    gain_axis.set_title("Loop gains at tt (stability bench, extracted array)", fontsize=9)
    return save(figure, output, "datasheet_loops.png")


# ------------------------------------------------------------------------------
# Figures of the run
# ------------------------------------------------------------------------------
def glitches(spec):
    """Lobes above and below the final value, in fC, for each step and corner."""
    table = {}
    for corner in CORNERS:
        time, (current,) = measure.read_wrdata(spec / "step" / corner / "step_out.txt", 1)
        for name, (t0, until) in STEPS.items():
            above, below = measure.glitch_lobes(time, current, t0, until, until - FINAL_WINDOW)
            table.setdefault(name, {})[corner] = (above * 1e15, below * 1e15)
    return table


def area_of(gds):
    import gdstk
    if not Path(gds).is_file():
        fail(f"{gds} is missing, so its outline is not known")
    library = gdstk.read_gds(str(gds))
    (x0, y0), (x1, y1) = library.top_level()[0].bounding_box()
    return x1 - x0, y1 - y0


def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def number(value, digits=3):
    if value is None:
        return "not run"
    return f"{value:.{digits}g}"


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------
def document(run, records_path, models_folder, output):
    spec = run / "spec"
    report = json.loads((run / "report.json").read_text())
    values = read_values(spec / "values.csv")
    rows = rows_of(ROOT / "signoff" / "burca.toml")
    models = model_records(models_folder)
    records = json.loads(records_path.read_text())
    flow = printed(spec / "flow" / "tt" / "command.log")
    pending = (ROOT / "signoff" / "pending").read_text().rstrip("\n")
    figures = output / "figures"
    figures.mkdir(parents=True, exist_ok=True)

    def model_mean(corner, name):
        return float(np.mean([r["figures"][name] for r in models[corner].values()]))

    def model_range(corner, name, digits=3):
        found = [r["figures"][name] for r in models[corner].values()]
        return f"{min(found):.{digits}g} to {max(found):.{digits}g}"

    logic_gds = ROOT / "build" / "flow" / "results" / "sky130hd" / "burca_logic" / "base" / "6_final.gds"
    logic_width, logic_height = area_of(logic_gds)

    out = []
    add = out.append
    add("# BURCA 7-bit current-sinking DAC")
    add("")
    add("Generated by `make datasheet` (scripts/datasheet.py) from the last `make check` run, "
        "the model records and the logic flow run; do not edit. Verdict of that run: "
        f"SIGNOFF {report['verdict']}. Every figure names its source: *extracted* means a "
        "transistor simulation with every drawn analog block as Magic's extraction "
        "(capacitance only) and estimated routes between the blocks; *model* "
        "means the error-budget model of burca/model.py.")
    add("")

    add("## 1. Description")
    add("")
    add("BURCA sinks code x 100 nA into its output pin, 0 to 12.7 uA in 127 steps, to "
        "cancel ambient light at the transimpedance input of a photoplethysmography front "
        "end. The reference current of 1 uA enters a regulated node, the reference section of "
        "the unit array mirrors it to the unit current of 100 nA, and 127 unit cells are "
        "steered to the output or to a dump node. The three most significant bits are "
        "decoded to seven thermometer segments of 16 units, and the four least significant "
        "bits drive binary segments. A regulated cascode holds each summing node at one "
        "voltage, so every unit sees the same drain voltage whichever way it is steered, and "
        "the output resistance stays high with 0.7 V of headroom. Every bias is a copy of "
        "the unit current. pd powers the DAC down with its code held (section 8).")
    add("")
    add("    iref ─► xref ─┬─ reference section (24 series pairs) ──────┐")
    add("                  │                                            │ y (array gate line)")
    add("           A1 ─┬─► Mci (follower, y → xref)                    │")
    add("               └─► Mcc (copy cascode) ◄─ copy section (3 pairs)├─► burca_vbias")
    add("                      └─► cascoded PMOS 1:1 ─► Ib into y       │")
    add("                                                              └─ 127 unit cells ─► 11 segments")
    add("    code[6:0] ─► burca_logic (11 flops) ─► burca_steer ─┬─► xout  ─ burca_rgc ─► out")
    add("                 clk, rst_n                (level shift) └─► xdump ─ burca_rgc ─► dump")
    add("    pd ─► burca_pdctl (level shift) ─► y to avss, replica hold and wake in burca_refmirror")
    add("")

    add("## 2. Pins")
    add("")
    add("The pins of burca_top are listed in the following table.")
    add("")
    add(table(["Pin", "Direction", "Function"], [
        ["iref", "input", "Reference current, 1 uA into the pin from a PMOS source on avdd"],
        ["out", "output", "DAC output, sinks code x 100 nA, 0.7 to 1.3 V"],
        ["dump", "output", "Sinks the units that are not steered to out; tie to avdd"],
        ["clk", "input", "Update clock; the code is taken on the rising edge"],
        ["rst_n", "input", "Asynchronous reset to code 0, active low"],
        ["pd", "input", "Power-down, active high, on dvdd levels; the flops keep their code"],
        ["code[6:0]", "input", "Code, binary"],
        ["avdd, avss", "supply", "Analog supply and ground"],
        ["dvdd, dvss", "supply", "Logic supply and ground"],
    ]))
    add("")

    settle, slow = full_scale_settling(values)
    add("## 3. Operating conditions")
    add("")
    add("The DAC is specified over the following conditions. The corners of every "
        "table are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and "
        "capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low).")
    add("")
    add(table(["Parameter", "Min", "Typ", "Max", "Unit"], [
        ["avdd, dvdd", "1.62", "1.8", "1.98", "V"],
        ["Temperature", "-20", "27", "85", "C"],
        ["Reference current", "", "1", "", "uA"],
        ["Capacitance on iref", "", "0.5", "1", "pF"],
        ["Output voltage", "0.7", "0.9", "1.3", "V"],
        [f"Update rate, any code step: a full-scale step settles to 0.5 LSB within "
         f"{number(settle)} us, and at {' and '.join(slow)} not within 1 us (step rows, "
         "section 4)", "", "", "0.5", "MHz"],
        ["Logic clock, as constrained in the flow", "", "", "100", "MHz"],
    ]))
    add("")

    add("## 4. Electrical characteristics")
    add("")
    add("The following table gives the worst figure of each row at each corner (of every "
        "mismatch sample where the row takes samples) against its limit, from the last "
        "`make check` run. The last column is the netlist that signoff names for the row. "
        "signoff calls a run schematic while any block in it is one. In every run each "
        "drawn analog block is Magic's extraction of its layout (signoff names that "
        "*configured*), and only burca_amp, which is drawn inside burca_rgc and "
        "burca_refmirror, keeps a schematic that no bench uses. Rows marked *stretch* "
        "gate nothing.")
    add("")
    marks = netlist_marks(spec / "values.csv")
    body = []
    for row in rows:
        if row["name"] in ("model_agreement", "model_agreement_share", "model_gain", "logic_bench", "logic_reset",
                           "flow_route", "flow_setup", "flow_hold"):
            continue
        limit = (f"at most {row['max']:g}" if "max" in row else "") + \
                (" and " if "max" in row and "min" in row else "") + \
                (f"at least {row['min']:g}" if "min" in row else "")
        found = worst(values, row)
        about = row.get("about", row["name"]) + CONDITIONS.get(row["name"], "")
        if row.get("stretch") and "stretch" not in about:
            about += " (stretch)"
        cells = [number(found.get(corner)) if corner in row.get("corners", CORNERS)
                 else "not a corner of the row" for corner in CORNERS]
        body.append([about, f"{limit} {row.get('unit', '')}".strip()] + cells
                    + [marks.get(row["name"], "not run")])
    add(table(["Parameter", "Limit", "tt", "ss_cold", "ff_hot", "Netlist"], body))
    add("")
    add("The supply-current rows (supply current at code 0, and the current into the "
        "DAC's avdd, dvdd and dump pins at codes 0 and 127) are taken with the clock at "
        "1 MHz (section 8).")
    add("")
    add("The model's rows are in section 5, and the rows of the logic bench and the flow, "
        "which run once with no corner, are in section 12.")
    add("")

    add("## 5. Transfer function")
    add("")
    add("The zero-code current is the keep-alive stack of the output summing node, which "
        "keeps its cascode and amplifier awake. The gain error is full scale over 12.7 "
        "times the current into iref, less one. The transistor figures come from the model "
        "bench's linearity sweep of each mismatch sample (extracted), the model figures from "
        "its block decks at the same seed, both from the model bench runs of `make records` "
        "at three seeds a corner. A sample whose deck fell back to a transient operating "
        "point gives no figures and is left out.")
    add("")
    body = []
    for corner in CORNERS:
        body.append([corner, len(models[corner]),
                     model_range(corner, "zero_code_transistors_na"),
                     model_range(corner, "gain_error_transistors_pct"),
                     model_range(corner, "gain_error_signed_pct"),
                     model_range(corner, "inl_error_lsb", 2)])
    add(table(["Corner", "Samples", "Zero code, extracted (nA)", "Gain error, extracted (%)",
               "Gain error, model (%)", "Model INL error (LSB)"], body))
    add("")
    add("The model's rows are met as the following table gives (worst of the three samples, "
        "model against the model bench's sweep of the extracted array). signoff takes these "
        "rows' mismatch samples at tt alone.")
    add("")
    body = []
    for name in ("model_agreement", "model_agreement_share", "model_gain"):
        row = next(r for r in rows if r["name"] == name)
        found = worst(values, row)
        body.append([row["about"], f"at most {row['max']:g} {row.get('unit', '')}".strip()]
                    + [number(found.get("tt"))])
    add(table(["Row", "Limit", "tt"], body))
    add("")
    add(f"The model's long records ({records[CORNERS[0]]['draws']} mismatch draws a corner, "
        "`make records`) give the spread of the gain error and the linearity yield against "
        "the specification's limits.")
    add("")
    body = []
    for corner in CORNERS:
        r = records[corner]
        body.append([corner, f"{r['spread']['sigma_unit'] * 100:.2f}",
                     f"{r['gain_mean_pct']:+.3f}", f"{r['gain_sigma_pct']:.3f}",
                     f"{r['dnl_p99']:.3f}", f"{r['inl_p99']:.3f}", f"{r['yield_pct']:.2f}"])
    add(table(["Corner", "Unit sigma (%)", "Gain error mean (%)", "Gain error sigma (%)",
               "DNL 99 % (LSB)", "INL 99 % (LSB)", "Yield (%)"], body))
    add("")
    add(f"![DNL and INL]({linearity_plot(models, figures)})")
    add("")
    add(f"![Transfer]({transfer_plot(spec, figures)})")
    add("")

    add("## 6. Dynamic behaviour")
    add("")
    add("Code steps are taken through the logic into the standard load (10 kohm and 20 pF "
        "to 0.9 V). The charge is the area of the output current less its final value "
        "from the clock edge to the end of the step window (5.5 us), kept apart above and "
        "below zero so that a glitch of two lobes does not cancel. For a large step the "
        "lobe below zero holds the finite rise as well as any glitch. Step bench, "
        "extracted array.")
    add("")
    body = [[name] + [f"{charges[corner][0]:+.2f} / {charges[corner][1]:+.2f}" for corner in CORNERS]
            for name, charges in glitches(spec).items()]
    add(table(["Step", "tt (fC, above / below)", "ss_cold (fC)", "ff_hot (fC)"], body))
    add("")
    add(f"![Step responses]({step_plot(spec, figures)})")
    add("")

    add("## 7. Reference input")
    add("")
    rin = worst(values, {"name": "input_resistance", "max": 1})
    if set(rin) != set(CORNERS):
        fail("the run holds no input resistance at every corner")
    add("The input resistance at iref at 1 Hz is "
        + ", ".join(f"{rin[corner]:.1f} kohm at {corner}" for corner in CORNERS)
        + " (input bench, extracted), against the project's limit of 60 kohm. A1's bias is a copy of the unit current, so its trip "
        "point moves with the reference and the input looks like the 1/gm of a diode at 1 uA. "
        "The reference loops hold their phase margin with up to 1 pF on iref, the largest "
        "source capacitance (row pm_ref_1p in section 4).")
    add("")

    add("## 8. Supply current and power-down")
    add("")
    add("The supply current is the current into the DAC's own avdd, dvdd and dump pins, "
        "with the clock running at 1 MHz. The dump pin returns to avdd, so its current "
        "counts. The bench's reference source draws 2 uA of its own from avdd, which is "
        "not counted. Idle bench, extracted, codes 0 and 127 held 20 us each. The dvdd "
        "pin's current grows in proportion to the clock rate.")
    add("")
    low = worst(values, {"name": "supply_current_low_dvdd", "max": 1})
    body = []
    for corner in CORNERS:
        idle = printed(spec / "idle" / corner / "run.log")
        body.append([corner, number(idle.get("ivdd_ua")), number(idle.get("ivdd_127_ua")),
                     number(idle.get("idvdd_ua")), number(low.get(corner))])
    add(table(["Corner", "Code 0 (uA)", "Code 127 (uA)", "dvdd pin, code 0 (uA)",
               "Worst, dvdd at 1.62 V (uA)"], body))
    add("")
    add("pd high pulls y, the gate line of the array, to avss, which stops every unit and "
        "bias copy. A1 is cut from its capacitor, which keeps the reference loop's gate "
        "level, and the reference current runs to avss through a replica of that level. "
        "Until the first wake the replica also presets A1's capacitor and the output loops' "
        "compensation capacitors. out and dump sink no more than leakage, and the flops keep "
        "their code, so a code or a reset written while powered down is output at the wake. "
        "The clock may stop, and the reference source may stop too. On pd falling, xref is "
        "shorted to y while y charges from the reference current, the short opens on a ramp "
        "once the unit current is back, and A1 then closes the reference loop. The code "
        "stays on out through the wake, so out rises with y. Once begun, an entry completes "
        "before the wake starts, whatever the length of the pd pulse.")
    add("")
    add("    pd      ________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\\_______________________")
    add("    clk     _|‾|_|‾|_|‾|_____ may stop ______|‾|_|‾|_|‾|_|‾|_|‾|_")
    add("    code    == A ======= B (written) ================ B ==========")
    add("    out     A ‾‾‾\\                          _/‾‾‾‾‾‾‾ B ‾‾‾‾‾‾‾‾")
    add("                  \\________________________/")
    add("                  |<- entry, 2 us ->|       |<- wake, 20 us ->|")
    add("")
    add("The power-down figures are listed below. The currents come from the pdcurrent "
        "bench (pd raised at code 127 with the clock stopped, code 0 written while powered "
        "down, each figure the worse of the two codes), the timings from the powerdown "
        "bench, which wakes at each code after 202 us powered down, with the reference "
        "source off through the sleep before the code-64 wake. The framewake bench wakes "
        "at code 127 from the held levels that the frame record (doc/records/frame.md) "
        "left after 40 ms asleep with the source off. A wake is the time from pd falling "
        "until out stays within 50 nA of its final value. Every bench runs through the "
        "logic into the standard load, extracted array.")
    add("")
    body = []
    currents = {corner: printed(spec / "pdcurrent" / corner / "run.log") for corner in CORNERS}
    timing = {corner: printed(spec / "powerdown" / corner / "post.log") for corner in CORNERS}
    sequence = {corner: printed(spec / "powerdown" / corner / "run.log") for corner in CORNERS}
    for label, key in (("avdd and dump pins (nA)", "pd_avdd_na"), ("dvdd pin (nA)", "pd_dvdd_na"),
                       ("avdd, dump and dvdd pins (nA)", "pd_supply_na"),
                       ("out and dump pins, worst (nA)", "pd_output_na")):
        body.append([f"Powered down, {label}"] + [number(currents[c].get(key)) for c in CORNERS])
    low = worst(values, {"name": "pd_current_avdd_low_dvdd", "max": 1})
    body.append(["Powered down, avdd and dump pins, dvdd at 1.62 V (nA)"]
                + [number(low.get(c)) for c in CORNERS])
    body.append(["Entry from code 127 to under 50 nA (us)"] + [number(timing[c].get("enter_us")) for c in CORNERS])
    for label, key in PD_WAKES:
        body.append([f"Wake, {label} (us)"] + [number(timing[c].get(f"{key}_us")) for c in CORNERS])
        body.append([f"Overshoot, {label} (uA)"] + [number(timing[c].get(f"{key}_peak_ua")) for c in CORNERS])
    frame = {corner: printed(spec / "framewake" / corner / "post.log") for corner in CORNERS}
    body.append(["Wake, code 127 from the end-of-frame levels (us)"]
                + [number(frame[c].get("frame_us")) for c in CORNERS])
    body.append(["Overshoot, code 127 from the end-of-frame levels (uA)"]
                + [number(frame[c].get("frame_peak_ua")) for c in CORNERS])
    body.append(["out after a reset while powered down (nA)"]
                + [number(sequence[c].get("reset_wake_na")) for c in CORNERS])
    add(table(["Figure", "tt", "ss_cold", "ff_hot"], body))
    add("")
    add("The upset bench holds code 127 and raises pd for 50 ns, 300 ns, 1 us and 3 us, "
        "25 us apart, and then stops the reference source for 2 us. Each of these pulses powers "
        "the DAC down: the entry completes, and the ordinary wake follows once pd is low. "
        "A return is the time from pd falling, or from the source coming back, until out "
        "stays within 50 nA of its value, and the overshoot is counted from the same "
        "instant. The entry spike is the peak above the held value within 0.3 us of pd "
        "rising, which no row bounds.")
    add("")
    upset_post = {corner: printed(spec / "upset" / corner / "post.log") for corner in CORNERS}
    upset_run = {corner: printed(spec / "upset" / corner / "run.log") for corner in CORNERS}
    body = []
    for label, key in UPSETS:
        body.append([f"Return after a {label} (us)"] + [number(upset_post[c].get(f"{key}_us")) for c in CORNERS])
        body.append([f"Overshoot after a {label} (uA)"]
                    + [number(upset_post[c].get(f"{key}_peak_ua")) for c in CORNERS])
    body.append(["Entry spike as pd rises (uA)"] + [number(upset_run[c].get("entry_spike_ua")) for c in CORNERS])
    add(table(["Figure", "tt", "ss_cold", "ff_hot"], body))
    add("")
    shortest = shortest_pulses(ROOT / "doc" / "records" / "pulses.md")
    add("Pulses shorter than 50 ns come from the pulse record (doc/records/pulses.md, "
        "make pulses, extracted array). The shortest pulse of 3, 6, 12 and 24 ns that "
        "powered the DAC down, and so ran an entry and the ordinary wake, was "
        + ", ".join(f"{shortest[c]} at {c}" for c in CORNERS)
        + ". A shorter pulse is dropped and leaves out where it was. A stop of the "
        "reference source runs the same entry and wake once the source is back.")
    add("")
    tt = sequence["tt"]
    average = frame_average_ua(tt["wake_64_pc"], tt["awake_64_ua"], currents["tt"]["pd_supply_na"],
                               WAKE_WINDOW_US)
    add("A PPG front end that wakes the DAC for 100 us in every 10 ms at code 64, with its "
        f"reference source off while powered down, draws {average:.3f} uA on average at tt "
        "from the DAC's pins. That is the wake's charge of "
        f"{tt['wake_64_pc']:.0f} pC over the {WAKE_WINDOW_US:.0f} us after pd falls, "
        f"{tt['awake_64_ua']:.2f} uA for the rest of the 100 us, and "
        f"{currents['tt']['pd_supply_na']:.2f} nA for the remaining 9.9 ms (powerdown and "
        "pdcurrent benches at tt, extracted). The reference source's own 2 uA while awake "
        f"adds {2.0 * 100 / 10000:.3f} uA.")
    add("")
    add(f"![Power-down sequence]({powerdown_plot(spec, figures)})")
    add("")

    add("## 9. Loop stability")
    add("")
    add("The phase margins of section 4 come from the stability bench, which breaks each "
        "loop at the cascode gate (and the reference loop also at y) at the codes that "
        "load it least and most. The curves below are at tt.")
    add("")
    add(f"![Loop gains]({loop_plot(spec, figures)})")
    add("")

    add("## 10. Noise")
    add("")
    add("Output current noise at 1 kHz and code 127 is an estimate from ngspice's .noise, "
        "which has no periodic noise analysis. The split by group comes from the per-device "
        "contributions of the model bench's noise deck in the runs of `make records`, mean "
        "of each corner's mismatch samples, as many as section 5 lists (extracted). The groups add in power. The bench's reference source is included, "
        "as it is in the noise row.")
    add("")
    groups = list(model.NOISE_GROUPS)
    body = [[group] + [f"{model_mean(corner, f'noise_{group}_pa'):.2f}" for corner in CORNERS]
            for group in groups]
    body.append(["total"] + [f"{model_mean(corner, 'noise_pa'):.2f}" for corner in CORNERS])
    add(table(["Group (pA/rtHz)", "tt", "ss_cold", "ff_hot"], body))
    add("")
    add(f"![Noise spectrum]({noise_plot(models_folder, models, figures)})")
    add("")

    add("## 11. Supply rejection")
    add("")
    add("A DC step of avdd moves full scale by "
        + ", ".join(f"{model_mean(corner, 'supply_na_per_mv'):.3f} nA/mV at {corner}"
                    for corner in CORNERS)
        + " (model bench runs of `make records`, extracted core at code 127), so 50 mV of slow ripple moves it by "
        + ", ".join(f"{model_mean(corner, 'ripple_dc_na'):.1f} nA" for corner in CORNERS)
        + ". The curve gives the small-signal movement for 50 mV peak from 10 Hz to 10 MHz; "
        "the dots are the ripple bench's transient figures at 100 kHz and 1 MHz.")
    add("")
    add(f"![Supply rejection]({ripple_plot(models_folder, models, values, figures)})")
    add("")

    add("## 12. Logic")
    add("")
    add("burca_logic is checked by a self-checking Icarus testbench and a reset test (rows "
        "logic_bench and logic_reset), and placed and routed by the stock ORFS flow for "
        "sky130hd with the clock constrained at 100 MHz and a 5 % derate. The flow figures "
        "below come from the flow bench of the same run.")
    add("")
    logic = {name: worst(values, {"name": name, "max": 1}).get("tt")
             for name in ("logic_bench", "logic_reset")}
    add(f"The logic bench found {number(logic['logic_bench'])} failures, and the reset test "
        f"{number(logic['logic_reset'])} unknown output bits, on the RTL and the gate netlist "
        "together.")
    add("")
    add(table(["Figure", "Slow", "Fast"], [
        ["Setup slack (ns)", number(flow.get("setup_slack_slow_ns")), number(flow.get("setup_slack_fast_ns"))],
        ["Hold slack (ns)", number(flow.get("hold_slack_slow_ns")), number(flow.get("hold_slack_fast_ns"))],
        ["Routing violations", number(flow.get("route_violations")), ""],
    ]))
    add("")
    add("![Logic layout](figures/burca_logic_layout.png)")
    add("")

    add("## 13. Area")
    add("")
    add("Every analog block is drawn, but the top level is not yet assembled, so the area "
        "of the whole DAC is not known yet. The following table gives each drawn "
        "block's outline from its GDS, and its area and wiring capacitance from the last "
        "sign-off run of its own configuration (signoff/<block>.toml), in which Magic "
        "extracts capacitance only.")
    add("")
    body = []
    for block in DRAWN:
        area, wiring = block_figures(ROOT / "build" / "signoff" / block / "report.json", block)
        width, height = area_of(ROOT / "build" / "gds" / f"{block}.gds")
        body.append([block, f"{width:.2f}", f"{height:.2f}", f"{area:.0f}", f"{wiring:.0f}"])
    add(table(["Block", "Width (um)", "Height (um)", "Area (um2)", "Wiring capacitance (fF)"], body))
    add("")
    blocks_png = ROOT / "doc" / "figures" / "burca_blocks_layout.png"
    if not blocks_png.is_file():
        fail(f"{blocks_png} is missing, run scripts/plot_blocks.py first")
    add("![Analog block layouts](figures/burca_blocks_layout.png)")
    add("")
    add("![Unit array layout](figures/burca_units_layout.png)")
    add("")
    add(f"The logic is placed and routed on a die of {logic_width:.2f} x {logic_height:.2f} um "
        f"({logic_width * logic_height:.0f} um2).")
    add("")

    add("## 14. Open items")
    add("")
    if pending.strip():
        add("The open list of the project (signoff/pending) at the time of this datasheet, "
            "verbatim:")
        add("")
        add("\n".join("    " + line for line in pending.splitlines()))
    else:
        add("The open list of the project (signoff/pending) was empty at the time of this "
            "datasheet.")
    add("")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/datasheet.py")
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "burca"))
    parser.add_argument("--records", default=str(ROOT / "doc" / "records" / "model.json"))
    parser.add_argument("--models", default=str(ROOT / "build" / "records"),
                        help="model bench runs of make records, CORNER_sample_N")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    args = parser.parse_args(argv)
    output = Path(args.out)
    try:
        text = document(Path(args.run), Path(args.records), Path(args.models), output.parent)
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    print(f"datasheet.py: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
