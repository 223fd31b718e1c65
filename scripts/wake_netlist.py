#!/usr/bin/env python3

import argparse
import json
import re
import sys
from collections import Counter
from pathlib import Path

TOP = "wake"
TOP_PORTS = ["clk", "pd", "cmp", "dout", "ready", "vdd", "vss"]
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


def read_kit_cells(spice_path):
    """Return {cell: (ports, transistor count)} from the kit's SPICE library."""
    lines = []
    for raw in Path(spice_path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    cells = {}
    name = None
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            name = fields[1]
            cells[name] = [fields[2:], 0]
        elif keyword == ".ends":
            name = None
        elif name and fields[0][0] in "MmXx":
            cells[name][1] += 1
    return {cell: tuple(entry) for cell, entry in cells.items()}


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_").lower()


def net_names(module):
    """Give every bit one readable name: ports first, then scalar public nets."""
    names = {}
    for port, info in module["ports"].items():
        for bit in info["bits"]:
            names[bit] = spice_name(port)

    candidates = []
    for net, info in module["netnames"].items():
        if info.get("hide_name"):
            continue
        bits = info["bits"]
        for index, bit in enumerate(bits):
            label = net if len(bits) == 1 else f"{net}_{index}"
            candidates.append((len(bits), label, bit))
    for _, label, bit in sorted(candidates):
        names.setdefault(bit, spice_name(label))

    return names


def build(netlist_path, kit_path):
    module = json.loads(Path(netlist_path).read_text())["modules"][TOP]
    kit = read_kit_cells(kit_path)
    names = net_names(module)
    ports = [spice_name(p) for p in module["ports"]]
    if sorted(ports) != sorted(TOP_PORTS[:-2]):
        raise SystemExit(f"unexpected ports of {TOP}: {ports}")

    def net(bit):
        if isinstance(bit, str):
            raise SystemExit(f"constant {bit} reaches a cell pin, map it to a tie cell")
        return names.setdefault(bit, f"n{bit}")

    # Pins are ordered here from the kit's SPICE cells. Yosys's write_spice puts
    # them in Liberty order (inputs first), leaves out VDD and VSS and joins
    # aliased nets with a voltage source.
    instances = []
    for cell in module["cells"].values():
        kind = cell["type"]
        if kind not in kit:
            raise SystemExit(f"{kind} is not a kit SPICE cell")
        pins, _ = kit[kind]
        connections = cell["connections"]
        extra = set(connections) - set(pins)
        if extra:
            raise SystemExit(f"{kind}: pins {sorted(extra)} are not in the kit's cell")
        nodes = []
        for pin in pins:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in connections and len(connections[pin]) == 1:
                nodes.append(net(connections[pin][0]))
            else:
                raise SystemExit(f"{kind}: pin {pin} is not connected")
        instances.append((kind, nodes))

    # Instances are named after the net their first pin (the output) drives.
    used = Counter()
    lines = []
    for kind, nodes in sorted(instances, key=lambda item: (item[0], item[1][0])):
        label = "x" + nodes[0]
        used[label] += 1
        if used[label] > 1:
            label += f"_{used[label]}"
        lines.append(f"{label} {' '.join(nodes)} {kind}")

    cells = Counter(kind for kind, _ in instances)
    transistors = sum(kit[kind][1] * count for kind, count in cells.items())
    text = "\n".join(
        [f"* generated from rtl/wake.sv by scripts/wake_netlist.py, {transistors} transistors",
         f".subckt {TOP} {' '.join(TOP_PORTS)}", *lines, f".ends {TOP}", ""])
    return text, cells, transistors


def main():
    parser = argparse.ArgumentParser(description="Write the sequencer netlist as a SPICE subcircuit of kit cells.")
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("--kit", required=True, help="kit standard-cell SPICE library")
    parser.add_argument("--out", required=True, help="SPICE subcircuit to write")
    args = parser.parse_args()

    text, cells, transistors = build(args.netlist, args.kit)
    Path(args.out).write_text(text)
    for kind, count in sorted(cells.items()):
        print(f"{kind} {count}")
    print(f"transistors {transistors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
