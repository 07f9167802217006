# ==============================================================================
# records.py  long mismatch records of the model
# ==============================================================================
"""DNL, INL, yield and gain-error spread over many mismatch draws per corner,
from the parameters that the model bench wrote at each corner and seed.

Usage: python3 -m burca.records RUNS --draws N --seed S --out FILE.md
"""

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

from burca import model
from burca.measure import MeasureError, fail

DNL_LIMIT     = 0.5     # LSB, the specification's
INL_LIMIT     = 1.0     # LSB, the specification's
INL_STRETCH   = 0.5     # LSB, the specification's stretch row
GAIN_LIMIT    = 0.03    # the project's row model_gain
FOLDER        = re.compile(r"(?P<corner>\w+?)_sample_(?P<sample>\d+)")


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
def read_runs(runs):
    """Model records by corner, from RUNS/CORNER_sample_N/model.json."""
    corners = {}
    for path in sorted(Path(runs).glob("*/model.json")):
        match = FOLDER.fullmatch(path.parent.name)
        if not match:
            fail(f"{path.parent} is not named CORNER_sample_N")
        try:
            record = json.loads(path.read_text())
            units = record["parameters"]["units"]
            core = record["parameters"]["core"]
            sigma = record["parameters"]["sigma"]
            figures = record["figures"]
        except (OSError, ValueError, KeyError, TypeError) as error:
            fail(f"{path} is not a complete model record ({error})")
        corners.setdefault(match.group("corner"), []).append(
            {"sample": int(match.group("sample")), "units": units, "core": core,
             "sigma": sigma, "figures": figures})
    if not corners:
        fail(f"{runs} holds no model records")
    return corners


def mirror_sigma(samples):
    """Relative sigma of the PMOS mirror ratio over one corner's samples. The
    model bench reads the ratio from the core's operating point and has no deck
    of its own for it, and a seed gives the same draws at every corner, so this
    rests on few samples and is a rough figure."""
    ratios = np.array([s["core"]["mirror_ratio"] for s in samples], dtype=float)
    if ratios.size < 2:
        fail("the mirror sigma needs at least two samples")
    return float(np.std(ratios, ddof=1) / ratios.mean())


def spread_of(samples, sigma_mirror):
    """Nominal currents as the mean over the samples, sigmas pooled in power."""
    def mean(values):
        values = np.array(values, dtype=float)
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            fail("a model record holds a current or sigma that is not above zero")
        return float(values.mean())

    dac = [sum(s["units"][f"seg_t{k}"] for k in range(1, 8))
           + sum(s["units"][f"seg_b{k}"] for k in range(4)) for s in samples]
    return model.Spread(
        unit=mean(dac) / model.DAC_UNITS,
        keep_out=mean([s["units"]["keep_out"] for s in samples]),
        reference_pair=mean([s["units"]["reference"] for s in samples]) / model.REFERENCE_PAIRS,
        copy_pair=mean([s["units"]["copy"] for s in samples]) / model.COPY_PAIRS,
        mirror_ratio=mean([s["core"]["mirror_ratio"] for s in samples]),
        sigma_unit=float(np.sqrt(mean([s["sigma"]["unit"] ** 2 for s in samples]))),
        sigma_pair=float(np.sqrt(mean([s["sigma"]["pair"] ** 2 for s in samples]))),
        sigma_mirror=sigma_mirror,
    )


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------
def corner_record(samples, draws, seed, sigma_mirror):
    spread = spread_of(samples, sigma_mirror)
    dnl, inl, gain = model.monte_carlo(spread, draws, seed)
    meets = (dnl <= DNL_LIMIT) & (inl <= INL_LIMIT)
    return {
        "samples": len(samples),
        "spread": spread.__dict__,
        "draws": draws,
        "dnl_mean": float(dnl.mean()), "dnl_p99": float(np.percentile(dnl, 99)),
        "dnl_max": float(dnl.max()),
        "inl_mean": float(inl.mean()), "inl_p99": float(np.percentile(inl, 99)),
        "inl_max": float(inl.max()),
        "yield_pct": float(meets.mean() * 100),
        "failures": int(np.count_nonzero(~meets)),
        "stretch_yield_pct": float(np.mean(inl <= INL_STRETCH) * 100),
        "gain_mean_pct": float(gain.mean() * 100), "gain_sigma_pct": float(gain.std(ddof=1) * 100),
        "gain_min_pct": float(gain.min() * 100), "gain_max_pct": float(gain.max() * 100),
        "gain_over_limit": int(np.count_nonzero(np.abs(gain) > GAIN_LIMIT)),
        "agreement_lsb": [float(s["figures"]["inl_error_lsb"]) for s in samples],
    }


def markdown(records, draws, seed, runs):
    lines = [
        "# BURCA model records",
        "",
        "Generated by `make records` (burca/records.py); do not edit. Every figure",
        "below comes from the model. Its parameters come from the model bench",
        f"(`signoff sim signoff/burca.toml model --samples 3`, run folders under `{runs}`),",
        "which simulates Magic's extraction of every drawn analog block at",
        "each corner and seed. The draws vary each DAC unit and each reference and copy",
        "pair about the corner's nominal current with the sigma of the bench's mismatch",
        f"deck. {draws} draws a corner, from generator seeds {seed} upward in the order",
        "of the table. The PMOS mirror ratio varies with the sigma of the three typical",
        "samples, which is a rough figure. A seed gives the same draws at every corner,",
        "so the corners' samples are not independent of each other.",
        "",
        "## 1. Linearity and yield",
        "",
        "The table gives the worst |DNL| and |INL| of a draw (end-point, LSB) and the",
        "share of draws that meet the specification's limits of 0.5 LSB DNL and 1 LSB",
        "INL, with the stretch limit of 0.5 LSB INL alone.",
        "",
        "| Corner | sigma unit | DNL mean | DNL 99 % | DNL max | INL mean | INL 99 % | INL max | Yield | Failed draws | INL 0.5 yield |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, r in records.items():
        lines.append(
            f"| {corner} | {r['spread']['sigma_unit'] * 100:.2f} % | {r['dnl_mean']:.3f} | "
            f"{r['dnl_p99']:.3f} | {r['dnl_max']:.3f} | {r['inl_mean']:.3f} | {r['inl_p99']:.3f} | "
            f"{r['inl_max']:.3f} | {r['yield_pct']:.2f} % | {r['failures']} | "
            f"{r['stretch_yield_pct']:.2f} % |")
    lines += [
        "",
        "## 2. Full-scale gain error",
        "",
        "The gain error is full scale over 12.7 times the current into iref, less one.",
        "Its spread comes from the reference and copy pairs, the PMOS mirror and the",
        "DAC units.",
        "",
        "| Corner | sigma pair | sigma mirror | Mean | Sigma | Min | Max | Draws over 3 % |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, r in records.items():
        lines.append(
            f"| {corner} | {r['spread']['sigma_pair'] * 100:.2f} % | "
            f"{r['spread']['sigma_mirror'] * 100:.2f} % | {r['gain_mean_pct']:+.3f} % | "
            f"{r['gain_sigma_pct']:.3f} % | {r['gain_min_pct']:+.3f} % | {r['gain_max_pct']:+.3f} % | "
            f"{r['gain_over_limit']} |")
    lines += [
        "",
        "## 3. Agreement of the model bench",
        "",
        "Worst |INL_model - INL_transistors| of each sample, in LSB, from the same runs.",
        "",
        "| Corner | Samples | Agreement |",
        "|---|---|---|",
    ]
    for corner, r in records.items():
        values = ", ".join(f"{value:.4f}" for value in r["agreement_lsb"])
        lines.append(f"| {corner} | {r['samples']} | {values} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m burca.records")
    parser.add_argument("runs", help="folder of CORNER_sample_N run folders")
    parser.add_argument("--draws", type=int, required=True)
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--out", required=True, help="markdown record; a .json beside it")
    args = parser.parse_args(argv)
    try:
        if args.draws < 1000:
            fail(f"a long record needs at least 1000 draws a corner, got {args.draws}")
        corners = read_runs(args.runs)
        # The typical corner's samples give the mirror sigma for every corner, and
        # each corner draws from its own generator seed.
        if "tt" not in corners:
            fail("the records need the typical corner's samples for the mirror sigma")
        sigma_mirror = mirror_sigma(corners["tt"])
        records = {corner: corner_record(samples, args.draws, args.seed + index, sigma_mirror)
                   for index, (corner, samples) in enumerate(sorted(corners.items()))}
    except MeasureError as error:
        print(f"burca.records: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(markdown(records, args.draws, args.seed, args.runs))
    out.with_suffix(".json").write_text(json.dumps(records, indent=1) + "\n")
    print(f"burca.records: wrote {out} and {out.with_suffix('.json')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
