# ==============================================================================
# model_bench.py  block decks, transistor sweep and model figures
# ==============================================================================
"""Command bench of the error-budget model at one corner and seed.

Usage: python3 -m burca.model_bench --header FILE --netlist FILE --dir DIR
"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from burca import model
from burca.measure import check_log, fail, print_figures, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
PARENTS = ("burca_core",)
LEAVES = ("burca_vbias", "burca_amp", "burca_units", "burca_steer", "burca_pdctl", "burca_refmirror",
          "burca_rgc")
MIRROR_PROBES = {"mirror_in": ("pin", "p1"), "mirror_out": ("y", "p3")}
HOLD_CODE = 64
SIGMA_UNITS = 256
SIGMA_PAIRS = 64
CORE_INCLUDE = ".include ../spice/burca_core.spice"

SCALAR = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------
def subcircuits(text):
    return re.findall(r"^\.subckt\s+(\S+)", text, flags=re.IGNORECASE | re.MULTILINE)


def parents_text():
    """The parent cells with their leaf includes removed, since the leaves come
    from the netlist that sign-off hands over (the array as extracted)."""
    parts = []
    for name in PARENTS:
        lines = (ROOT / "spice" / f"{name}.spice").read_text().splitlines()
        parts += [line for line in lines if not line.lower().startswith(".include")]
    return "\n".join(parts) + "\n"


def prepare(work, header, netlist):
    work.mkdir(parents=True, exist_ok=True)
    netlist_text = Path(netlist).read_text()
    missing = [cell for cell in LEAVES if cell not in subcircuits(netlist_text)]
    if missing:
        fail(f"{netlist} lacks the cells {', '.join(missing)}")
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        target = work / name
        if Path(source).resolve() != target.resolve():
            shutil.copyfile(source, target)
    (work / "parents.spice").write_text(parents_text())

    include = work / "include"
    include.mkdir(exist_ok=True)
    for path in (ROOT / "benches" / "include").glob("*.spice"):
        shutil.copyfile(path, include / path.name)

    for path in (ROOT / "benches" / "model").glob("*.sp"):
        shutil.copyfile(path, work / path.name)

    # The mirror's devices are found by their nets, since an extraction renames them
    core = (work / "core.sp").read_text()
    probes = re.findall(r"^let mirror_(?:in|out) = .*$", core, flags=re.MULTILINE)
    if len(probes) != 2:
        fail("core.sp must hold one 'let mirror_in' and one 'let mirror_out' line")
    core = core.replace(probes[0] + "\n" + probes[1], mirror_probes(netlist_text))
    if mirror_probes(netlist_text) not in core:
        fail("core.sp must hold its mirror lines next to each other")
    (work / "core.sp").write_text(core)

    # The linearity and noise benches run as they stand, with the cells that
    # sign-off hands over in place of their include of the schematic core.
    for bench, deck in (("linearity", "sweep.sp"), ("noise", "noise.sp")):
        text = (ROOT / "benches" / f"{bench}.sp").read_text()
        if text.count(CORE_INCLUDE) != 1:
            fail(f"the {bench} deck must hold exactly one line '{CORE_INCLUDE}'")
        text = text.replace(CORE_INCLUDE, ".include header.spice\n.include cells.spice\n"
                                          ".include parents.spice")
        (work / deck).write_text(text)
    return netlist_text


def run_deck(work, deck):
    log = work / f"{Path(deck).stem}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck], cwd=work, stdout=output,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"ngspice stopped with code {result.returncode} on {deck} (see {log})")
    text = log.read_text(errors="replace")
    if re.search(r"^\s*Error", text, flags=re.MULTILINE | re.IGNORECASE):
        fail(f"ngspice reported an error on {deck} (see {log})")
    check_log(log)
    return text


def scalars(text, names, deck):
    """Values printed as 'name = number'; each name exactly once."""
    found = {}
    for line in text.splitlines():
        match = SCALAR.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                fail(f"{deck} printed {match.group(1)} twice")
            try:
                value = float(match.group(2))
            except ValueError:
                fail(f"{deck} printed {match.group(1)} as {match.group(2)}, not a number")
            if not np.isfinite(value):
                fail(f"{deck} printed {match.group(1)} as a value that is not finite")
            found[match.group(1)] = value
    absent = [name for name in names if name not in found]
    if absent:
        fail(f"{deck} did not print {', '.join(absent)}")
    return found


# ------------------------------------------------------------------------------
# Noise plot
# ------------------------------------------------------------------------------
def read_ascii_raw(path):
    """Names and first-point values of an ngspice ASCII raw file."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        fail(f"cannot read {path} ({error.strerror or 'unreadable'})")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:")
        end = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        fail(f"{path} is not an ngspice ASCII raw file")
    names = [line.split()[1] for line in lines[start + 1:end] if line.strip()]
    if len(names) != count:
        fail(f"{path} lists {len(names)} variables, not {count}")
    tokens = " ".join(lines[end + 1:]).split()
    if len(tokens) < count + 1:
        fail(f"{path} holds fewer values than variables, so it is cut short")
    try:
        values = [float(token) for token in tokens[1:count + 1]]
    except ValueError:
        fail(f"{path} holds a value that is not a number")
    if not np.all(np.isfinite(values)):
        fail(f"{path} holds a value that is not finite")
    return dict(zip(names, values))


def cell_devices(netlist_text, cell):
    """Kit devices of one subcircuit as name: (drain, gate, source, model), lower case."""
    body = re.search(rf"^\.subckt\s+{cell}\b(.*?)^\.ends", netlist_text,
                     flags=re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        fail(f"the netlist has no {cell}")
    text = re.sub(r"\n\+", " ", body.group(1))
    devices = {}
    for line in text.splitlines():
        words = line.lower().split()
        models = [word for word in words if word.startswith("sky130_fd_pr__")]
        if words and words[0][0] in "xm" and models and len(words) >= 6:
            devices[words[0]] = (words[1], words[2], words[3], models[0])
    return devices


def mirror_fingers(netlist_text, drain, source):
    """Fingers of one side of the PMOS mirror's cascode: gate vbpc between
    drain and source, read either way round, as an extraction may swap them."""
    fingers = [name for name, (d, g, s, model) in cell_devices(netlist_text, "burca_refmirror").items()
               if "pfet" in model and g == "vbpc" and {d, s} == {drain, source}]
    if not fingers:
        fail(f"burca_refmirror has no cascode finger between {drain} and {source}")
    return fingers


def mirror_probes(netlist_text):
    """ngspice lines that sum the drain current of each side of the mirror."""
    lines = []
    for name, (drain, source) in MIRROR_PROBES.items():
        terms = [f"abs(@m.xdut.xref.{finger}.msky130_fd_pr__pfet_01v8[id])"
                 for finger in mirror_fingers(netlist_text, drain, source)]
        lines.append(f"let {name} = " + " + ".join(terms))
    return "\n".join(lines)


def reference_roles(netlist_text):
    """Noise group of each kit device of burca_refmirror, found from its nets,
    since an extraction renames the devices. The mirror's devices have their
    gate on pin or a channel end on p1 or p3; Mci, Mcc and A1's devices drive
    or sense the loop (gate gc or a1in, or drain aout under a bias gate)."""
    roles = {}
    for name, (drain, gate, source, model) in cell_devices(netlist_text, "burca_refmirror").items():
        ends = {drain, source}
        if "pfet" in model and (gate == "pin" or ends & {"p1", "p3"}):
            roles[name] = "mirror"
        elif gate in ("gc", "a1in") or ("aout" in ends and gate in ("vbp", "vbn")):
            roles[name] = "amplifiers"
        else:
            roles[name] = "bias"
    return roles


def array_roles(netlist_text):
    """Role of each device of burca_units, found from its nets. Drain and
    source are read either way round, since an extraction may swap them. A DAC
    cell touches a segment line, a reference or copy pair reaches xref or icopy,
    a keep-alive stack reaches kout or kdump, and a dummy has its gate on avss."""
    body = re.search(r"^\.subckt\s+burca_units\b(.*?)^\.ends", netlist_text,
                     flags=re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        fail("the netlist has no burca_units")
    devices = {}
    for line in body.group(1).splitlines():
        words = line.split()
        if words and words[0][0] in "xXmM" and len(words) >= 5:
            devices[words[0].lower()] = [word.lower() for word in words[1:4]]

    segments = {f"dt{k}" for k in range(1, 8)} | {f"db{k}" for k in range(4)}
    ends = {"xref": "reference", "icopy": "copy", "kout": "keep_alive", "kdump": "keep_alive"}
    nets = {}
    for name, (drain, _, source) in devices.items():
        for net in (drain, source):
            nets.setdefault(net, set()).add(name)

    def reach(name):
        """Section at the far end of the series chain that holds this device."""
        seen, queue = {name}, [name]
        while queue:
            drain, _, source = devices[queue.pop()]
            for net in (drain, source):
                if net in ends:
                    return ends[net]
                if net == "avss":
                    continue
                for other in nets[net] - seen:
                    seen.add(other)
                    queue.append(other)
        return None

    roles = {}
    for name, (drain, gate, source) in devices.items():
        if gate == "avss":
            roles[name] = "dummy"
        elif drain in segments or source in segments:
            roles[name] = "dac"
        else:
            role = reach(name)
            if role is None:
                fail(f"device {name} of burca_units reaches no section")
            roles[name] = role
    return roles


def device_group(path, roles, reference=None):
    """Noise group of a device path such as xdut.xref.xp2."""
    parts = path.split(".")
    if parts[0] != "xdut":
        return "bench"
    block = parts[1] if len(parts) > 1 else ""
    if block == "xunits":
        role = roles.get(parts[2]) if len(parts) > 2 else None
        if role is None:
            fail(f"the noise plot names {path}, which is not a device of burca_units")
        return role
    if block == "xref":
        device = parts[2] if len(parts) > 2 else ""
        if reference and device in reference:
            return reference[device]
        if device in ("xp1", "xp2", "xp3", "xp4"):
            return "mirror"
        if device in ("xa1", "xmci", "xmcc"):
            return "amplifiers"
        return "bias"
    if block in ("xrgco", "xrgcd"):
        return "amplifiers"
    if block == "xbias":
        return "bias"
    if block in ("xsteer", "xpd"):
        return "switches"
    fail(f"the noise plot names {path}, which belongs to no group")


def noise_groups(raw, roles, reference=None):
    """Per-device output noise at the first frequency, summed by group in power."""
    power = {group: 0.0 for group in model.NOISE_GROUPS}
    devices = 0
    for name, value in raw.items():
        match = re.fullmatch(r"onoise\.m\.(.+)\.msky130_fd_pr__\w+", name)
        if match:
            group = device_group(match.group(1), roles, reference)
        elif re.fullmatch(r"onoise_r\w+", name) and not re.search(r"_(thermal|1overf)$", name):
            group = "bench"
        else:
            continue
        if group == "dummy":
            continue
        power[group] += value ** 2
        devices += 1
    if devices == 0:
        fail("the noise plot holds no device contributions")
    total = raw.get("onoise_spectrum")
    if total is None:
        fail("the noise plot holds no onoise_spectrum")
    summed = np.sqrt(sum(power.values()))
    if abs(summed - total) > 1e-3 * total:
        fail(f"the device contributions add to {summed:.4g}, not to the total of {total:.4g}")
    return {group: float(np.sqrt(value)) for group, value in power.items()}


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------
def held_bias(work):
    """Gate, section and summing-node voltages of the sweep at the hold code."""
    codes, nodes = read_wrdata(work / "linearity_nodes.txt", 5)
    if codes.size != model.CODES.size or HOLD_CODE not in codes:
        fail("the sweep's node record does not hold codes 0 to 127")
    k = int(np.flatnonzero(codes == HOLD_CODE)[0])
    y, iref, icopy, xout = (nodes[0][k], nodes[1][k], nodes[2][k], nodes[3][k])
    held = {"y_held": y, "xref_held": iref, "icopy_held": icopy, "x_held": xout}
    lines = [f".param {name} = {value:.12g}" for name, value in held.items()]
    (work / "held.spice").write_text("\n".join(lines) + "\n")
    return held


def sigma_of(text, prefix, count, deck):
    values = scalars(text, [f"{prefix}_{k}" for k in range(count)], deck)
    currents = np.abs(np.array(list(values.values())))
    return float(np.std(currents, ddof=1) / np.mean(currents)), float(np.mean(currents))


def run(work, header, netlist):
    netlist_text = prepare(work, header, netlist)
    parameters = {}

    # Transistor sweep at this seed
    run_deck(work, "sweep.sp")
    codes, (transistors,) = read_wrdata(work / "linearity.txt", 1)
    if not np.array_equal(codes, model.CODES):
        fail("the sweep does not hold codes 0 to 127 in order")
    parameters["held"] = held_bias(work)

    # Segment, reference and copy currents
    names = ([f"seg_t{k}" for k in range(1, 8)] + [f"seg_b{k}" for k in (3, 2, 1, 0)]
             + ["keep_out", "keep_dump", "reference", "copy"])
    units = scalars(run_deck(work, "units.sp"), names, "units.sp")
    segments = model.Segments([units[f"seg_t{k}"] for k in range(1, 8)],
                              [units[f"seg_b{k}"] for k in (3, 2, 1, 0)], units["keep_out"])
    parameters["units"] = units

    # Mirror ratio, input current, supply step
    core = scalars(run_deck(work, "core.sp"),
                   ["mirror_ratio", "iin", "full_scale", "supply_slope"], "core.sp")
    parameters["core"] = core

    # Output resistance
    rout = scalars(run_deck(work, "rout.sp"), ["rout", "rout_current"], "rout.sp")
    if not rout["rout"] > 0:
        fail(f"the output resistance came out at {rout['rout']:g} ohm, not above zero")
    parameters["rout"] = rout

    # Noise by group
    noise_text = run_deck(work, "noise.sp")
    scalars(noise_text, ["in_1k_pa"], "noise.sp")
    groups = noise_groups(read_ascii_raw(work / "noise.raw"), array_roles(netlist_text),
                          reference_roles(netlist_text))
    parameters["noise"] = groups

    # Unit and pair mismatch
    sigma_text = run_deck(work, "sigma.sp")
    sigma_unit, unit_current = sigma_of(sigma_text, "unit", SIGMA_UNITS, "sigma.sp")
    sigma_pair, pair_current = sigma_of(sigma_text, "pair", SIGMA_PAIRS, "sigma.sp")
    parameters["sigma"] = {"unit": sigma_unit, "pair": sigma_pair,
                           "unit_current": unit_current, "pair_current": pair_current}

    # Model against the transistors
    currents = model.output_current(segments, rout["rout"], rout["rout_current"])
    dnl_model, inl_model = model.end_point(currents)
    dnl_transistors, inl_transistors = model.end_point(transistors)
    gain_model = model.gain_error(segments, units["reference"], units["copy"], core["mirror_ratio"])
    gain_transistors = (transistors[-1] - transistors[0]) / core["iin"] / model.IDEAL_GAIN - 1

    if not sigma_unit > 0 or not sigma_pair > 0:
        fail("the mismatch deck shows no spread, so the run has no mismatch")
    figures = [
        ("inl_error_lsb", model.agreement(currents, transistors)),
        ("inl_error_share", model.agreement_share(currents, transistors)),
        ("inl_lsb", np.max(np.abs(inl_model))),
        ("dnl_lsb", np.max(np.abs(dnl_model))),
        ("inl_transistors_lsb", np.max(np.abs(inl_transistors))),
        ("dnl_transistors_lsb", np.max(np.abs(dnl_transistors))),
        ("gain_error_pct", abs(gain_model) * 100),
        ("gain_error_signed_pct", gain_model * 100),
        ("gain_error_transistors_pct", gain_transistors * 100),
        ("zero_code_na", currents[0] * 1e9),
        ("zero_code_transistors_na", transistors[0] * 1e9),
        ("mirror_ratio", core["mirror_ratio"]),
        ("rout_gohm", rout["rout"] / 1e9),
        ("fs_shift_na", model.compliance_shift(rout["rout"]) * 1e9),
        ("supply_na_per_mv", abs(core["supply_slope"]) * 1e9 / 1e3),
        ("ripple_dc_na", model.ripple_at_dc(core["supply_slope"]) * 1e9),
        ("noise_pa", model.noise_total(groups) * 1e12),
    ]
    figures += [(f"noise_{group}_pa", value * 1e12) for group, value in groups.items()]
    figures += [("sigma_unit_pct", sigma_unit * 100), ("sigma_pair_pct", sigma_pair * 100)]

    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
        "parameters": parameters,
        "figures": {name: float(value) for name, value in figures},
        "inl_model": inl_model.tolist(),
        "inl_transistors": inl_transistors.tolist(),
        "dnl_model": dnl_model.tolist(),
        "dnl_transistors": dnl_transistors.tolist(),
        "currents_transistors": transistors.tolist(),
    }
    (work / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m burca.model_bench")
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--dir", required=True)
    args = parser.parse_args(argv)
    return print_figures("burca.model_bench", lambda: run(Path(args.dir), args.header, args.netlist))


if __name__ == "__main__":
    sys.exit(main())
