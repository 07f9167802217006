#!/usr/bin/env python3
# ==============================================================================
# crossings.py  crossing corners and mismatch runs, outside CI
# ==============================================================================
"""Runs the short benches at the crossing corners and the mismatch samples of the
step and stability benches, each in its own scratch configuration and run folder,
and writes build/crossings/results.csv and an RST table of every run.

Usage: python3 scripts/crossings.py [--jobs N] [--only NAME,...]
"""

import argparse
import csv
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

CONFIG = "signoff/burca.toml"
OUT    = "build/crossings"

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
# name: (corner keys, benches, samples)
CROSSINGS = {
    "ff_hot_1v62":    (dict(process="ff", vdd=1.62, temp=85, res="low", cap="low", dvdd=1.62),
                       ["linearity", "compliance", "noise", "stability", "step", "transfer", "startup", "input",
                        "idle", "pdcurrent", "powerdown"], 0),
    "ss_cold_caplow": (dict(process="ss", vdd=1.62, temp=-20, res="high", cap="low", dvdd=1.62),
                       ["stability", "step", "powerdown"], 0),
    "ff_hot_caphigh": (dict(process="ff", vdd=1.98, temp=85, res="low", cap="high", dvdd=1.98),
                       ["step", "powerdown"], 0),
    "tt_avdd_high":   (dict(process="tt", vdd=1.98, temp=27, dvdd=1.62),
                       ["transfer", "step", "idle", "pdcurrent", "powerdown"], 0),
    "tt_dvdd_high":   (dict(process="tt", vdd=1.62, temp=27, dvdd=1.98),
                       ["transfer", "step", "idle", "pdcurrent", "powerdown"], 0),
    "ff_hot_dvdd_low": (dict(process="ff", vdd=1.98, temp=85, res="low", cap="low", dvdd=1.62),
                       ["transfer", "step", "powerdown"], 0),
    "ss_cold_dvdd_high": (dict(process="ss", vdd=1.62, temp=-20, res="high", cap="high", dvdd=1.98),
                       ["transfer", "step", "idle", "pdcurrent", "powerdown"], 0),
    "tt_rc_high":     (dict(process="tt", vdd=1.8, temp=27, res="high", cap="high", dvdd=1.8),
                       ["stability", "step", "noise", "powerdown"], 0),
    "tt_rc_low":      (dict(process="tt", vdd=1.8, temp=27, res="low", cap="low", dvdd=1.8),
                       ["stability", "step", "noise", "powerdown"], 0),
}

# Mismatch runs on the configuration's own corners, through rows of their own
SAMPLED = {
    "mismatch_ss_cold": ("ss_cold", ["step", "stability", "powerdown"], 5),
    "mismatch_ff_hot":  ("ff_hot", ["step", "stability", "powerdown"], 5),
}
SAMPLED_FIGURES = {
    "step":      ["settle_us", "wake_out_us", "wake_dump_us", "out_0_127_us", "out_127_0_us",
                  "out_0_64_us", "dump_0_127_us", "dump_127_0_us"],
    "stability": ["pm_out_deg", "pm_dump_deg", "pm_ref_deg", "pm_ref_1p_deg"],
    "powerdown": ["enter_us", "wake_us", "wake_peak_ua", "powerup_us", "powerup_peak_ua"],
}
# Bounds of the sampled rows: the project's limits, so that a sample's verdict reads as the sign-off's
SAMPLED_BOUNDS = {"pm_out_deg": "min = 55", "pm_dump_deg": "min = 55", "pm_ref_deg": "min = 55",
                  "pm_ref_1p_deg": "min = 55", "settle_us": "max = 2", "enter_us": "max = 2",
                  "wake_us": "max = 20", "powerup_us": "max = 20", "wake_peak_ua": "max = 1.27",
                  "powerup_peak_ua": "max = 1.27"}
LINEARITY_SAMPLES = 2       # the fewest that signoff runs


def corner_text(name, keys):
    lines = ["", "[[corner]]", f'name    = "{name}"', f'process = "{keys["process"]}"',
             f'vdd     = {keys["vdd"]}', f'temp    = {keys["temp"]}']
    for key in ("res", "cap"):
        if key in keys:
            lines.append(f'{key:<7} = "{keys[key]}"')
    lines.append(f'params  = {{dvdd = {keys["dvdd"]}}}')
    return "\n".join(lines) + "\n"


def sampled_rows(benches, samples):
    """Rows with samples on every figure of the benches, minima for margins."""
    lines = []
    for bench in benches:
        for figure in SAMPLED_FIGURES[bench]:
            unit = {"ua": "uA"}.get(figure.rsplit("_", 1)[1], figure.rsplit("_", 1)[1])
            bound = SAMPLED_BOUNDS.get(figure, "max = 2")
            lines += ["", "[[spec]]", f'name    = "{figure}_mc"', f'figure  = "{bench}.{figure}"',
                      bound, f'unit    = "{unit}"', f"samples = {samples}"]
    return "\n".join(lines) + "\n"


def scratch_config(run, corner=None, sampled=None):
    """A copy of the configuration under its own name, with the crossing corner added."""
    text = open(CONFIG).read()
    text, count = re.subn(r'^name\s*=\s*"burca"', f'name    = "{run}"', text, flags=re.M)
    if count != 1:
        sys.exit(f"crossings: no name line in {CONFIG}")
    if corner is not None:
        text += corner_text(*corner)
    if sampled is not None:
        text += sampled_rows(*sampled)
    os.makedirs(OUT, exist_ok=True)
    path = os.path.join(OUT, f"{run}.toml")
    with open(path, "w") as handle:
        handle.write(text)
    return path


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------
ROW = re.compile(r"^row (\S+), (met|missed|not measured)[^:]*: (.*)$")


def simulate(job):
    run, config, bench, corner, samples = job
    folder = os.path.join(OUT, run, bench)
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", folder, "-j", "1",
               "--samples", str(samples)]
    # wait4 gives this run's own CPU time, its reaped simulations included, where
    # the process-wide children's time would also count the other workers.
    os.makedirs(os.path.dirname(folder), exist_ok=True)
    start = time.time()
    with open(folder + ".log", "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, text=True)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    with open(folder + ".log") as log:
        output = log.read()
    result = subprocess.CompletedProcess(command, process.returncode, output, "")

    rows = []
    for line in result.stdout.splitlines():
        match = ROW.match(line)
        if match:
            rows.append((match.group(1), match.group(2), match.group(3)))
    if not rows:
        printed = [line.split(": ", 1)[1] for line in result.stdout.splitlines()
                   if line.startswith(f"{bench} {corner}: ")]
        if printed and result.returncode == 0:
            rows.append(("(figures only)", "recorded", printed[0]))
        else:
            rows.append(("(none)", "no result", (result.stdout + result.stderr).strip()[-300:]))
    return [dict(run=run, corner=corner, bench=bench, samples=samples, row=row, state=state,
                 figure=figure, cpu_s=round(cpu, 1), wall_s=round(time.time() - start, 1))
            for row, state, figure in rows]


def jobs(only, only_benches):
    for run, (keys, benches, samples) in CROSSINGS.items():
        if only and run not in only:
            continue
        config = scratch_config(run, (run, keys))
        for bench in benches:
            if not only_benches or bench in only_benches:
                yield run, config, bench, run, LINEARITY_SAMPLES if bench == "linearity" else samples
    for run, (corner, benches, samples) in SAMPLED.items():
        if only and run not in only:
            continue
        config = scratch_config(run, sampled=(benches, samples))
        for bench in benches:
            if not only_benches or bench in only_benches:
                yield run, config, bench, corner, samples


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
NUMBER = re.compile(r"^(-?[0-9.e+-]+) ?([A-Za-z%][^\s(]*)?")
SPREAD = re.compile(r"values from (-?[0-9.e+-]+) to (-?[0-9.e+-]+)")


def conditions(run):
    if run in CROSSINGS:
        keys = CROSSINGS[run][0]
        text = f'{keys["process"]}, avdd {keys["vdd"]} V, dvdd {keys["dvdd"]} V, {keys["temp"]} C'
        passives = [f"{key} {keys[key]}" for key in ("res", "cap") if key in keys]
        return text + (", " + ", ".join(passives) if passives else "")
    corner, _, samples = SAMPLED[run]
    return f"{corner}, {samples} mismatch samples"


def rst_table(results):
    """One line a run of a bench: its conditions, each row's figure, the verdict and CPU time."""
    runs = {}
    for record in results:
        if record["run"] in SAMPLED and not record["row"].endswith("_mc"):
            continue
        runs.setdefault((record["run"], record["bench"]), []).append(record)
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 22 10 46 8 8", "",
             "   * - Conditions", "     - Bench", "     - Figures (worst)", "     - Result", "     - CPU s"]
    for (run, bench), records in runs.items():
        figures = []
        for record in records:
            match = NUMBER.match(record["figure"])
            if record["state"] == "recorded":
                figures.append(record["figure"].replace(", transient_fallback=0", ""))
            elif match:
                text = f'{record["row"]} {float(match.group(1)):.4g} {match.group(2) or ""}'.strip()
                spread = SPREAD.search(record["figure"])
                if spread:
                    text += f" ({float(spread.group(1)):.4g} to {float(spread.group(2)):.4g})"
                figures.append(text)
            else:
                figures.append(f'{record["row"]}: {record["figure"]}')
        states = {record["state"] for record in records}
        verdict = "met" if states <= {"met", "recorded"} else "missed" if "missed" in states else "no result"
        lines += [f"   * - {conditions(run)}", f"     - {bench}", "     - " + "; ".join(figures),
                  f"     - {verdict}", f'     - {records[0]["cpu_s"]:g}']
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--only", default="", help="runs to do, with commas between them")
    parser.add_argument("--benches", default="", help="benches to do, with commas between them")
    args = parser.parse_args()
    only = {name for name in args.only.split(",") if name}
    only_benches = {name for name in args.benches.split(",") if name}

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = [row for rows in pool.map(simulate, list(jobs(only, only_benches))) for row in rows]
    if not results:
        sys.exit("crossings: nothing was run")

    # Earlier results of runs and benches not done again are kept
    path = os.path.join(OUT, "results.csv")
    if (only or only_benches) and os.path.exists(path):
        done = {(record["run"], record["bench"]) for record in results}
        with open(path, newline="") as handle:
            kept = [record for record in csv.DictReader(handle) if (record["run"], record["bench"]) not in done]
        for record in kept:
            record["samples"], record["cpu_s"], record["wall_s"] = (
                int(record["samples"]), float(record["cpu_s"]), float(record["wall_s"]))
        results = kept + results
        order = list(CROSSINGS) + list(SAMPLED)
        results.sort(key=lambda record: order.index(record["run"]))

    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(results[0]))
        writer.writeheader()
        writer.writerows(results)
    with open(os.path.join(OUT, "table.rst"), "w") as handle:
        handle.write(rst_table(results))
    missed = [r for r in results if r["state"] not in ("met", "recorded")]
    print(f"crossings: {len(results)} rows, {len(missed)} not met; see {OUT}/results.csv")
    for record in missed:
        print(f'  {record["run"]} {record["bench"]} {record["row"]}: {record["state"]} {record["figure"]}')


if __name__ == "__main__":
    main()
