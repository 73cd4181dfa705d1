#!/usr/bin/env python3
# Gate netlist to SPICE

import argparse
import json
import re
import sys
from collections import Counter
from pathlib import Path

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}

# Leakage groups of the logic
# Flops and the latch are grouped by the register whose name they carry.
GROUPS = ("register", "search", "sync")
REGISTER_GROUPS = {
    "bank0": "register",
    "bank1": "register",
    "select": "register",
    "ready_reg": "register",
    "state": "search",
    "count": "search",
    "bit_under_trial": "search",
    "trial": "search",
    "finished": "search",
    "en_sync": "sync",
    "slice_sync": "sync",
    "request_held": "sync",
}
OUTPUT_GROUPS = {"trim": "register", "cal": "register", "ready": "register"}

# Flops and latches of the kit; the delay cells (dlygate) are not latches.
SEQUENTIAL = re.compile(r"^sg13g2_(s?df|dl[hl])")


def subcircuit_ports(spice_text):
    """Return {cell: [ports]} from the .subckt lines of a SPICE library."""
    ports = {}
    for line in spice_text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def port_name(name):
    """trim[3] becomes trim3, so the subcircuit has plain node names."""
    return re.sub(r"\[(\d+)\]$", r"\1", name)


def pin_direction(netlist, cell, pin):
    """Direction of a cell's pin, from the cell or from the library's blackbox module."""
    direction = cell.get("port_directions", {}).get(pin)
    if direction is None:
        module = netlist.get("modules", {}).get(cell["type"], {})
        direction = module.get("ports", {}).get(pin, {}).get("direction")
    return direction


def register_group(label, register_groups):
    """Group of a flop or latch, from the register name at the start of its instance name."""
    match = re.match(r"\\?([A-Za-z_][A-Za-z0-9_]*)", label)
    group = register_groups.get(match.group(1)) if match else None
    if group is None:
        raise ValueError(f"register cell {label} belongs to no group")
    return group


def assign_groups(netlist, top, register_groups=REGISTER_GROUPS, output_groups=OUTPUT_GROUPS,
                  order=GROUPS):
    """Return {cell label: group} for a flat Yosys JSON netlist of kit cells.

    A combinational cell takes the group of the registers and outputs in its fan-out cone. A
    cell whose cone reaches several groups goes to the one with the most registers and outputs
    in it, ties to the earlier group in order. A cell that drives nothing (a dummy clock load)
    takes the cone of the net on its inputs instead.
    """
    try:
        module = netlist["modules"][top]
    except KeyError:
        raise ValueError(f"module {top} is not in the netlist") from None
    cells = module["cells"]

    # endpoints that the output ports stand for
    port_endpoints = {}
    for name, port in module["ports"].items():
        if port["direction"] != "output":
            continue
        base = re.sub(r"\[\d+\]$", "", name)
        if base not in output_groups:
            raise ValueError(f"output port {name} belongs to no group")
        for bit in port["bits"]:
            port_endpoints.setdefault(str(bit), []).append((f"port {name}", output_groups[base]))

    # sinks and outputs of every cell
    sinks = {}
    outputs = {}
    sequential = {}
    for label, cell in cells.items():
        if SEQUENTIAL.match(cell["type"]):
            sequential[label] = register_group(label, register_groups)
        outputs[label] = []
        for pin, bits in cell["connections"].items():
            direction = pin_direction(netlist, cell, pin)
            if direction not in ("input", "output"):
                raise ValueError(f"cell {label} ({cell['type']}) has no direction on pin {pin}")
            for bit in bits:
                if direction == "input":
                    sinks.setdefault(str(bit), []).append(label)
                else:
                    outputs[label].append(str(bit))

    # registers and outputs reached from a net
    reached = {}

    def cone(net, path=()):
        if net in reached:
            return reached[net]
        if net in path:
            raise ValueError(f"combinational loop through net {net}")
        found = set(port_endpoints.get(net, []))
        for sink in sinks.get(net, []):
            if sink in sequential:
                found.add((sink, sequential[sink]))
            else:
                for output in outputs[sink]:
                    found |= cone(output, path + (net,))
        reached[net] = frozenset(found)
        return reached[net]

    groups = dict(sequential)
    for label, cell in cells.items():
        if label in groups:
            continue
        found = set()
        for net in outputs[label]:
            found |= cone(net)
        if not found:
            for pin, bits in cell["connections"].items():
                if pin_direction(netlist, cell, pin) == "input":
                    for bit in bits:
                        found |= cone(str(bit))
        if not found:
            raise ValueError(f"cell {label} reaches no register and no output")
        counts = Counter(group for _, group in found)
        groups[label] = max(order, key=lambda group: (counts[group], -order.index(group)))
    return groups


def to_spice(netlist, top, library_ports, port_order=None, groups=None):
    """Return the text of one subcircuit for a flat Yosys JSON netlist of kit cells.

    port_order fixes the order of the subcircuit's signal ports. With groups ({cell: group}),
    each group gets its own supply port, vdd_GROUP, and the cells are listed a group at a time.
    """
    try:
        module = netlist["modules"][top]
    except KeyError:
        raise ValueError(f"module {top} is not in the netlist") from None

    # name every bit, ports first
    names = {"0": "vss", "1": "vdd"}
    ports = []
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            node = port_name(name) + (str(index) if len(bits) > 1 else "")
            if isinstance(bit, str) or str(bit) in names:
                raise ValueError(f"port {name} is tied to a constant or to another port")
            names[str(bit)] = node
            ports.append(node)
    if {"vdd", "vss"} & set(ports):
        raise ValueError("a port is named vdd or vss")
    if port_order is not None:
        if sorted(port_order) != sorted(ports):
            raise ValueError(f"port order {' '.join(port_order)} does not match the ports {' '.join(ports)}")
        ports = list(port_order)

    # supplies
    if groups is None:
        supplies = ["vdd", "vss"]
        sections = [(None, sorted(module["cells"]))]
    else:
        missing = set(module["cells"]) - set(groups)
        if missing:
            raise ValueError(f"cells without a group: {sorted(missing)}")
        used = set(groups.values())
        order = [group for group in GROUPS if group in used] + sorted(used - set(GROUPS))
        supplies = [f"vdd_{group}" for group in order] + ["vss"]
        sections = [(group, sorted(label for label in module["cells"] if groups[label] == group))
                    for group in order]
        names = {key: value for key, value in names.items() if key != "1"}

    # write each cell in the library's port order
    lines = [f".subckt {top} {' '.join(ports + supplies)}"]
    number = 0
    for group, labels in sections:
        if group is not None:
            lines.append(f"* {group}")
        for label in labels:
            cell = module["cells"][label]
            kind = cell["type"]
            if kind not in library_ports:
                raise ValueError(f"cell {label} is a {kind}, which the library does not hold")
            nodes = []
            for pin in library_ports[kind]:
                if pin in SUPPLIES:
                    if pin == "VDD" and group is not None:
                        nodes.append(f"vdd_{group}")
                    else:
                        nodes.append(SUPPLIES[pin])
                    continue
                bits = cell["connections"].get(pin)
                if bits is None and pin_direction(netlist, cell, pin) == "output":
                    # an output that drives nothing gets a node of its own
                    nodes.append(f"u{number}_{pin.lower()}")
                    continue
                if bits is None or len(bits) != 1:
                    raise ValueError(f"cell {label} ({kind}) has no single connection on pin {pin}")
                if str(bits[0]) not in names and isinstance(bits[0], str):
                    raise ValueError(f"cell {label} ({kind}) has a constant on pin {pin}")
                nodes.append(names.setdefault(str(bits[0]), f"n{bits[0]}"))
            unused = set(cell["connections"]) - set(library_ports[kind])
            if unused:
                raise ValueError(f"cell {label} ({kind}) connects pins the library lacks: {sorted(unused)}")
            lines.append(f"x{number} {' '.join(nodes)} {kind}")
            number += 1
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Yosys JSON netlist of kit cells as a SPICE subcircuit.")
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("library", help="the kit's cell SPICE, for the port order")
    parser.add_argument("output")
    parser.add_argument("--top", default="umbraslicer_cal")
    parser.add_argument("--ports", help="signal ports of the subcircuit in order, separated by spaces")
    parser.add_argument("--groups", action="store_true",
                        help="give the code register, the search and the synchronisers a supply each")
    args = parser.parse_args(argv)

    try:
        netlist = json.loads(Path(args.netlist).read_text())
        groups = assign_groups(netlist, args.top) if args.groups else None
        text = to_spice(netlist, args.top, subcircuit_ports(Path(args.library).read_text()),
                        port_order=args.ports.split() if args.ports else None, groups=groups)
    except (OSError, ValueError) as error:
        print(f"gate_netlist: error: {error}", file=sys.stderr)
        return 1

    # mark the output as generated
    header = f"* {args.top} as kit cells\n* Generated by scripts/gate_netlist.py from a Yosys netlist, do not edit\n"
    Path(args.output).write_text(header + text)
    cells = sum(1 for line in text.splitlines() if line.startswith("x"))
    print(f"gate_netlist: wrote {cells} cells to {args.output}", file=sys.stderr)
    if groups is not None:
        counts = Counter(groups.values())
        print("gate_netlist: " + ", ".join(f"{group} {counts[group]} cells" for group in GROUPS),
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
