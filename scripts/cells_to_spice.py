#!/usr/bin/env python3
import argparse
import json
import re
import sys
from pathlib import Path

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


# Pins follow the kit's own .subckt line, looked up by name, never the port order of a Verilog or Liberty view.
def kit_ports(spice_text):
    ports = {}
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)", spice_text):
        ports[match[1]] = [word for word in match[2].split() if "=" not in word]
    return ports


def net_names(module):
    """A name for each bit: its public net name where it has one, else n and the bit number."""
    names = {}
    for name, net in sorted(module["netnames"].items(), key=lambda item: (item[1].get("hide_name", 0), item[0])):
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                names[bit] = f"n{bit}" if net.get("hide_name") else name if len(bits) == 1 else f"{name}_{index}"
    return names


def write(module_name, module, ports, out):
    names = net_names(module)
    port_names = list(module["ports"])
    lines = [f"* {module_name}: written by scripts/cells_to_spice.py from the Yosys netlist; do not edit",
             f".subckt {module_name} {' '.join(port_names)} vdd vss"]
    for number, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in ports:
            sys.exit(f"cells_to_spice: {instance} is a {kind}, which is no kit cell")
        nodes = []
        for pin in ports[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits or len(bits) != 1 or not isinstance(bits[0], int):
                sys.exit(f"cells_to_spice: pin {pin} of {instance} ({kind}) is unconnected or tied to a constant")
            nodes.append(names[bits[0]])
        label = f"u{number}" if cell.get("hide_name") else re.sub(r"\W", "_", instance)
        lines.append(f"x{label} {' '.join(nodes)} {kind}")
    lines.append(f".ends {module_name}")
    out.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("json")
    parser.add_argument("top")
    parser.add_argument("kit_spice")
    parser.add_argument("out")
    arguments = parser.parse_args()
    modules = json.loads(Path(arguments.json).read_text())["modules"]
    if arguments.top not in modules:
        sys.exit(f"cells_to_spice: no module {arguments.top} in {arguments.json}")
    write(arguments.top, modules[arguments.top], kit_ports(Path(arguments.kit_spice).read_text()), Path(arguments.out))


if __name__ == "__main__":
    main()
