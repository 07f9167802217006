#!/usr/bin/env python3
# ==============================================================================
# logic_to_spice.py  Yosys JSON netlist to standard-cell SPICE
# ==============================================================================

import argparse
import json
import os
import re
import sys

SUPPLIES = {"VPWR": "dvdd", "VPB": "dvdd", "VGND": "dvss", "VNB": "dvss"}


def fail(message):
    sys.exit(f"logic_to_spice.py: error: {message}")


# Kit subcircuits
def read_kit(path):
    cells = {}
    name = None
    with open(path) as kit:
        for line in kit:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                name = words[1]
                cells[name] = {"ports": words[2:], "lines": [line]}
                header = True
            elif name is not None:
                cells[name]["lines"].append(line)
                header = header and words[:1] == ["+"]
                if header:
                    cells[name]["ports"] += words[1:]
                if words and words[0].lower() == ".ends":
                    name = None
    return cells


# Net names
def flat_name(name, index, width):
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name if width == 1 else f"{name}{index}"


def name_nets(module):
    names = {}
    ports = []
    for port, data in module["ports"].items():
        if data.get("upto"):
            fail(f"port {port} is declared ascending, which is not supported")
        bits = data["bits"]
        offset = data.get("offset", 0)
        for position in reversed(range(len(bits))):
            bit = bits[position]
            net = flat_name(port, offset + position, len(bits))
            if not isinstance(bit, int):
                fail(f"port bit {net} is tied to constant {bit!r}; map constants to tie cells")
            if bit in names:
                fail(f"port bits {names[bit]} and {net} share one net")
            names[bit] = net
            ports.append(net)

    taken = set(names.values()) | set(SUPPLIES.values())
    for wire, data in sorted(module["netnames"].items(), key=lambda item: item[1]["hide_name"]):
        bits = data["bits"]
        offset = data.get("offset", 0)
        for position, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            net = flat_name(wire, offset + position, len(bits)) if not data["hide_name"] else f"n{bit}"
            if net in taken:
                net = f"n{bit}"
            names[bit] = net
            taken.add(net)
    return ports, names


# Instances
def pin_direction(cell, port, modules):
    """Yosys lists no direction for a pin left open (conb_1's unused LO, say),
    so the cell's own blackbox module in the same netlist is asked too."""
    direction = cell.get("port_directions", {}).get(port)
    if direction is None:
        direction = modules.get(cell["type"], {}).get("ports", {}).get(port, {}).get("direction")
    return direction


def instance_line(cell_name, cell, kit_cell, names, modules):
    connections = cell["connections"]
    for pin in connections:
        if pin not in kit_cell["ports"]:
            fail(f"{cell['type']} pin {pin} (instance {cell_name}) is not a port of the kit subcircuit")
    nodes = []
    for port in kit_cell["ports"]:
        if port in SUPPLIES:
            nodes.append(SUPPLIES[port])
        elif port in connections:
            bits = connections[port]
            if len(bits) != 1 or not isinstance(bits[0], int):
                fail(f"{cell['type']} pin {port} (instance {cell_name}) is connected to {bits}")
            nodes.append(names.get(bits[0], f"n{bits[0]}"))
        elif pin_direction(cell, port, modules) == "output":
            nodes.append(f"{cell_name}_{port}_open")
        else:
            fail(f"{cell['type']} pin {port} (instance {cell_name}) has no connection")
    return f"X{cell_name} " + " ".join(nodes) + f" {cell['type']}"


def main():
    parser = argparse.ArgumentParser(description="Write a Yosys JSON netlist as SPICE of kit cells.")
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="burca_logic")
    parser.add_argument("--cells", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"),
        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    args = parser.parse_args()

    with open(args.netlist) as netlist:
        design = json.load(netlist)
    if args.top not in design["modules"]:
        fail(f"module {args.top} is not in {args.netlist}")
    module = design["modules"][args.top]
    kit = read_kit(args.cells)
    if not kit:
        fail(f"no subcircuits found in {args.cells}")

    ports, names = name_nets(module)
    lines = []
    used = []
    for index, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        if cell["type"] not in kit:
            fail(f"cell type {cell['type']} (instance {cell_name}) is not in {args.cells}")
        local = cell_name if not cell["hide_name"] else f"U{index}"
        local = re.sub(r"[^A-Za-z0-9_]", "_", local)
        lines.append(instance_line(local, cell, kit[cell["type"]], names, design["modules"]))
        if cell["type"] not in used:
            used.append(cell["type"])

    # Cells instanced inside used cells
    for cell_type in used:
        for line in kit[cell_type]["lines"][1:]:
            words = line.split()
            if words and words[0][0] in "Xx" and words[-1] in kit and words[-1] not in used:
                used.append(words[-1])

    rule = "* " + "=" * 78
    with open(args.output, "w") as output:
        output.write(f"{rule}\n* {os.path.basename(args.output)}  generated by "
                     f"scripts/logic_to_spice.py, do not edit\n{rule}\n\n")
        output.write(f"* Source netlist {args.netlist}, cells {args.cells}\n\n")
        output.write(f".subckt {args.top} " + " ".join(ports) + " dvdd dvss\n")
        output.write("\n".join(lines) + "\n.ends\n\n")
        output.write(f"{rule}\n* Kit cells\n{rule}\n\n")
        for cell_type in sorted(used):
            output.write("".join(kit[cell_type]["lines"]) + "\n")
    print(f"logic_to_spice.py: {len(lines)} instances of {len(used)} cell types written to {args.output}")


if __name__ == "__main__":
    main()
