#!/usr/bin/env python3
# ==============================================================================
# gmid.py  gm/ID sizing tables from ngspice sweeps
# ==============================================================================
"""Writes build/gmid/DEVICE_L.csv and build/gmid/tables.md.

Usage: python3 scripts/gmid.py [--corner tt] [--temp 27] [--out build/gmid]
"""

import argparse
import os
import subprocess
import sys
import tempfile

import numpy as np

PDK = os.environ.get("PDK_ROOT", "/opt/pdk") + "/sky130A/libs.tech/combined"

# ------------------------------------------------------------------------------
# Devices and sweep grid
# ------------------------------------------------------------------------------
DEVICES = {
    "nfet_01v8":     {"polarity": +1, "lengths": [0.15, 0.5, 1, 2, 4, 8, 16]},
    "nfet_01v8_lvt": {"polarity": +1, "lengths": [0.15, 0.5, 1, 2, 4]},
    "pfet_01v8":     {"polarity": -1, "lengths": [0.15, 0.5, 1, 2, 4, 8]},
}
WIDTH = 2.0          # um, above the lvt minimum of 0.42 um
VDS = 0.5            # V, magnitude, near the unit and cascode operating points
VGS = np.round(np.arange(0.10, 1.2001, 0.025), 4)
NOISE_POINTS = np.round(np.arange(0.20, 1.2001, 0.10), 4)


def header(corner, temp):
    res_cap = {"tt": "res_typical__cap_typical", "ss": "res_high__cap_high",
               "ff": "res_low__cap_low"}[corner]
    lines = [
        ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
        ".param process_mc_factor=1", ".param mismatch_factor=1",
        f".include {PDK}/continuous/parameters_fet_{corner}.spice",
        f".include {PDK}/continuous/parameters_res_nom.spice",
        f".include {PDK}/continuous/parameters_cap_nom.spice",
    ]
    for part in ["global", "fet", "bjt", "diodes", "resistors", "capacitors"]:
        lines.append(f".include {PDK}/continuous/models_{part}.spice")
    lines += [
        f".include {PDK}/corners/{corner}.spice",
        f".include {PDK}/corners/{corner}/specialized_cells.spice",
        f".include {PDK}/rescap/{res_cap}.spice",
        f".include {PDK}/rescap/{res_cap}__lin.spice",
        f".temp {temp}",
    ]
    return "\n".join(lines)


def deck(device, length, corner, temp, folder):
    polarity = DEVICES[device]["polarity"]
    area = WIDTH * 0.29
    perimeter = 2 * (WIDTH + 0.29)
    inst = f"m.xm1.msky130_fd_pr__{device}"
    dc_file = os.path.join(folder, "dc.txt")
    noise_file = os.path.join(folder, "noise.txt")
    noise_loop = "\n".join(
        f"alter vg dc = {polarity * v}\nnoise v(nout) vg lin 2 1k 1meg\n"
        f"setplot noise1\nlet low = onoise_spectrum[0]\nlet high = onoise_spectrum[1]\n"
        f"echo {v} $&low $&high >> {noise_file}\n"
        "destroy all"
        for v in NOISE_POINTS)
    return f"""gm/ID sweep {device} L={length}
{header(corner, temp)}
vd d 0 {polarity * VDS}
vg g 0 dc 0 ac 1
vp d dp 0
xm1 dp g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} ad={area} as={area} pd={perimeter} ps={perimeter}
hsense nout 0 vp 1
.control
set num_threads=1
{noise_loop}
save i(vp) @{inst}[gm] @{inst}[gds] @{inst}[vdsat] @{inst}[vth] @{inst}[cgg]
alter vg dc = 0
dc vg 0 {polarity * VGS[-1]} {polarity * 0.025}
wrdata {dc_file} i(vp) @{inst}[gm] @{inst}[gds] @{inst}[vdsat] @{inst}[vth] @{inst}[cgg]
quit
.endc
.end
"""


def run(device, length, corner, temp):
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "sweep.sp")
        with open(path, "w") as handle:
            handle.write(deck(device, length, corner, temp, folder))
        result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True)
        if result.returncode != 0 or not os.path.exists(os.path.join(folder, "noise.txt")):
            sys.exit(f"gmid: ngspice failed for {device} L={length}\n{result.stdout[-2000:]}")
        dc = np.loadtxt(os.path.join(folder, "dc.txt"))
        noise = np.loadtxt(os.path.join(folder, "noise.txt"))
    return dc, noise


# ------------------------------------------------------------------------------
# Table assembly
# ------------------------------------------------------------------------------
def table(device, length, corner, temp):
    dc, noise = run(device, length, corner, temp)
    vgs = np.abs(dc[:, 0])
    current = np.abs(dc[:, 1])
    gm, gds, vdsat, vth, cgg = (np.abs(dc[:, k]) for k in (3, 5, 7, 9, 11))
    keep = (vgs >= VGS[0] - 1e-9) & (current > 0)
    rows = []
    for k in np.flatnonzero(keep):
        at_1k = np.interp(vgs[k], noise[:, 0], noise[:, 1])
        thermal = np.interp(vgs[k], noise[:, 0], noise[:, 2])
        rows.append((vgs[k], current[k], current[k] / WIDTH, gm[k] / current[k],
                     gm[k] / gds[k], vdsat[k], vth[k], cgg[k] / WIDTH, at_1k, thermal))
    return np.array(rows)


COLUMNS = ("vgs_v", "id_a", "id_per_w_a_um", "gm_id_per_v", "gm_gds",
           "vdsat_v", "vth_v", "cgg_per_w_f_um", "in_1k_a_rthz", "in_1meg_a_rthz")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)

    summary = ["# gm/ID tables", "",
               f"Generated by scripts/gmid.py at {args.corner}, {args.temp} C, "
               f"W = {WIDTH} um, |VDS| = {VDS} V. Noise is the drain current noise density at W = {WIDTH} um.", "",
               "| device | L (um) | gm/ID | ID/W (A/um) | gm/gds | VDSAT (V) | in 1 kHz (A/rtHz) |",
               "|---|---|---|---|---|---|---|"]
    for device, spec in DEVICES.items():
        for length in spec["lengths"]:
            rows = table(device, length, args.corner, args.temp)
            name = os.path.join(args.out, f"{device}_L{length:g}.csv")
            np.savetxt(name, rows, delimiter=",", header=",".join(COLUMNS),
                       comments="# generated by scripts/gmid.py\n")
            for target in (8, 12, 16, 20):
                k = np.argmin(np.abs(rows[:, 3] - target))
                summary.append(f"| {device} | {length:g} | {rows[k, 3]:.1f} | {rows[k, 2]:.3g} | "
                               f"{rows[k, 4]:.0f} | {rows[k, 5]:.3f} | {rows[k, 8]:.3g} |")
    with open(os.path.join(args.out, "tables.md"), "w") as handle:
        handle.write("\n".join(summary) + "\n")


if __name__ == "__main__":
    main()
