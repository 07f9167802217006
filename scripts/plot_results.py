#!/usr/bin/env python3
# ==============================================================================
# plot_results.py  datasheet curves from a sign-off run
# ==============================================================================
"""Usage: python3 scripts/plot_results.py [RUN_FOLDER] [OUTPUT_FOLDER]

RUN_FOLDER defaults to build/signoff/burca/spec, OUTPUT_FOLDER to doc/figures.
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from burca import measure  # noqa: E402

SIZE = (6.0, 3.4)
DPI = 80


def linearity_plot(run, output):
    figure, (dnl_axis, inl_axis) = plt.subplots(2, 1, figsize=(SIZE[0], 4.6), sharex=True)
    for corner in ("tt", "ss_cold", "ff_hot"):
        paths = sorted(run.glob(f"linearity/{corner}_sample_*/linearity.txt"))
        if not paths:
            sys.exit(f"plot_results: no linearity record for {corner} under {run}")
        for path in paths:
            codes, (currents,) = measure.read_wrdata(path, 1)
            dnl, inl = measure.linearity(codes, currents)
            style = {"tt": "C0", "ss_cold": "C1", "ff_hot": "C3"}[corner]
            label = corner if path.parent.name.endswith("_1") else None
            dnl_axis.plot(codes[1:], dnl, color=style, lw=0.7, label=label)
            inl_axis.plot(codes, inl, color=style, lw=0.7)
    dnl_axis.set_ylabel("DNL (LSB)")
    inl_axis.set_ylabel("INL (LSB)")
    inl_axis.set_xlabel("code")
    dnl_axis.legend(fontsize=7, ncol=3)
    dnl_axis.set_title("End-point linearity, 5 mismatch samples a corner (extracted array)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output / "linearity.png", dpi=DPI)


def transfer_plot(run, output):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in ("tt", "ss_cold", "ff_hot"):
        path = run / "transfer" / corner / "transfer.txt"
        if not path.exists():
            sys.exit(f"plot_results: {path} is missing")
        time, (current,) = measure.read_wrdata(path, 1)
        axis.plot(time * 1e6, current * 1e6, lw=0.8, label=corner)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("output current (uA)")
    axis.set_title("Code sequence through the logic, top level (extracted array)", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output / "transfer.png", dpi=DPI)


if __name__ == "__main__":
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/burca/spec")
    output = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/figures")
    output.mkdir(parents=True, exist_ok=True)
    linearity_plot(run, output)
    transfer_plot(run, output)
