#!/usr/bin/env python3
import argparse
import json
import re
import sys
from pathlib import Path

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
REGISTER = re.compile(r"^sg13g2_(dfr|dll|sdf|edf|sl)")
CLOCK_GATE = re.compile(r"^sg13g2_lgcp")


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


def pins(cell, direction):
    return [pin for pin, way in cell["port_directions"].items() if way == direction]


def single_bit(cell, pin, instance):
    bits = cell["connections"].get(pin)
    if not bits or len(bits) != 1 or not isinstance(bits[0], int):
        sys.exit(f"cells_to_spice: pin {pin} of {instance} ({cell['type']}) is unconnected or tied to a constant")
    return bits[0]


def split(module):
    """Instances that run in Icarus: the registers and the cells whose outputs reach nothing but them.

    The clock gate, and every cell that drives a port or a cell left on transistors, stays a kit-cell
    subcircuit, so that the clock gate and the gates of en and hold are timed by the kit's transistors.
    """
    cells = module["cells"]
    port_bits = {bit for port in module["ports"].values() for bit in port["bits"]}
    readers = {}
    for instance, cell in cells.items():
        for pin in pins(cell, "input"):
            readers.setdefault(single_bit(cell, pin, instance), set()).add(instance)

    logic = {instance for instance, cell in cells.items() if REGISTER.match(cell["type"])}
    grown = True
    while grown:
        grown = False
        for instance, cell in cells.items():
            if instance in logic or CLOCK_GATE.match(cell["type"]) or REGISTER.match(cell["type"]):
                continue
            outputs = [single_bit(cell, pin, instance) for pin in pins(cell, "output")]
            if all(bit not in port_bits and readers.get(bit) and readers[bit] <= logic for bit in outputs):
                logic.add(instance)
                grown = True
    return logic


def label(number, instance, cell):
    return f"u{number}" if cell.get("hide_name") else re.sub(r"\W", "_", instance)


def write(module_name, module, ports, spice_out, verilog_out):
    names = net_names(module)
    cells = sorted(module["cells"].items())
    numbers = {instance: number for number, (instance, _) in enumerate(cells)}
    logic = split(module)
    registers = f"{module_name}_registers"

    # nets that cross between the transistors and Icarus
    driven_in_logic, read_in_logic, driven_outside, read_outside = set(), set(), set(), set()
    for instance, cell in cells:
        inside = instance in logic
        for pin in pins(cell, "output"):
            (driven_in_logic if inside else driven_outside).add(single_bit(cell, pin, instance))
        for pin in pins(cell, "input"):
            (read_in_logic if inside else read_outside).add(single_bit(cell, pin, instance))
    for port in module["ports"].values():
        for bit in port["bits"]:
            (read_outside if port["direction"] == "output" else driven_outside).add(bit)
    inputs = sorted(read_in_logic & driven_outside, key=lambda bit: names[bit])
    outputs = sorted(driven_in_logic & read_outside, key=lambda bit: names[bit])

    lines = [f"* {module_name}: written by scripts/cells_to_spice.py from the Yosys netlist; do not edit",
             f".subckt {module_name} {' '.join(module['ports'])} vdd vss"]
    for instance, cell in cells:
        if instance in logic:
            continue
        kind = cell["type"]
        if kind not in ports:
            sys.exit(f"cells_to_spice: {instance} is a {kind}, which is no kit cell")
        nodes = [SUPPLIES[pin] if pin in SUPPLIES else names[single_bit(cell, pin, instance)] for pin in ports[kind]]
        lines.append(f"x{label(numbers[instance], instance, cell)} {' '.join(nodes)} {kind}")

    if logic:
        # The bench's initial-state file defines the models of the co-simulated registers and of the
        # latches that hold their outputs at the start: d_cosim gives no output at the operating
        # point, so each output is held at its start level until the registers are loaded.
        analog_in = " ".join(names[bit] for bit in inputs)
        digital_in = " ".join(f"{names[bit]}_d" for bit in inputs)
        digital_out = " ".join(f"{names[bit]}_d" for bit in outputs)
        analog_out = " ".join(names[bit] for bit in outputs)
        lines += ["",
                  "* registers and their next-state logic in Icarus",
                  f"asense [{analog_in}] [{digital_in}] logic_sense",
                  f"aregisters [{digital_in}] [{digital_out} loaded] {registers}"]
        lines += [f"astart_{names[bit]} {names[bit]}_d loaded null null {names[bit]}_s {names[bit]}_sb "
                  f"{registers}_start_{names[bit]}" for bit in outputs]
        lines += [f"adrive [{' '.join(f'{names[bit]}_s' for bit in outputs)}] [{analog_out}] logic_drive",
                  ".model logic_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
                  ".model logic_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p"]
    lines.append(f".ends {module_name}")
    spice_out.write_text("\n".join(lines) + "\n")

    write_verilog(registers, cells, numbers, logic, names, inputs, outputs, verilog_out)


def write_verilog(registers, cells, numbers, logic, names, inputs, outputs, out):
    port_list = [f"input {names[bit]}" for bit in inputs] + [f"output logic {names[bit]}" for bit in outputs]
    port_list.append("output logic loaded")
    wires = sorted({single_bit(cell, pin, instance) for instance, cell in cells if instance in logic
                    for pin in pins(cell, "output")} - set(inputs), key=lambda bit: names[bit])
    internal = {bit: f"{names[bit]}_q" if bit in outputs else names[bit] for bit in wires}
    internal.update({bit: names[bit] for bit in inputs})

    lines = [f"// {registers}: written by scripts/cells_to_spice.py from the Yosys netlist; do not edit",
             "`timescale 1ns/10ps", f"module {registers} (", "  " + ",\n  ".join(port_list), ");", ""]
    lines += [f"  wire {internal[bit]};" for bit in wires]
    lines.append("")
    register_cells = []
    for instance, cell in cells:
        if instance not in logic:
            continue
        name = label(numbers[instance], instance, cell)
        connections = ", ".join(f".{pin}({internal[single_bit(cell, pin, instance)]})"
                                for pin in sorted(cell["connections"]))
        lines.append(f"  {cell['type']} {name} ({connections});")
        if REGISTER.match(cell["type"]):
            register_cells.append((name, names[single_bit(cell, "Q", instance)]))

    # d_cosim reports an output only when it changes after the first call, so the ports follow the
    # cells through processes that run once at time zero
    lines.append("")
    lines += [f"  always_comb {names[bit]} = {internal[bit]};" for bit in outputs]

    # start state: +NET=0 or 1 loads the register whose output is NET, for runs that start from a
    # settled state rather than from a power-down
    lines += ["", "  integer level;", "", "  initial begin", "    loaded = 1'b0;", "    #0.01;"]
    for name, net in register_cells:
        lines += [f"    if ($value$plusargs(\"{net}=%d\", level)) begin",
                  f"      force {name}.D = level[0];", f"      force {name}.RESET_B = 1'b1;",
                  f"      force {name}.CLK = 1'b0;", "    end"]
    lines.append("    #0.01;")
    lines += [f"    if ($test$plusargs(\"{net}=\")) force {name}.CLK = 1'b1;" for name, net in register_cells]
    lines.append("    #0.01;")
    for name, net in register_cells:
        lines += [f"    if ($test$plusargs(\"{net}=\")) begin", f"      release {name}.D;",
                  f"      release {name}.RESET_B;", f"      release {name}.CLK;", "    end"]
    lines += ["    loaded = 1'b1;", "  end", "", "endmodule"]
    out.write_text("\n".join(lines) + "\n")

    # The outputs, by which an initial state names the registers' start. A cell joins the co-simulated
    # logic only when every reader of its output is there too, so each output is a register's, and a
    # power-down, which clears every register, starts them all low.
    out.with_suffix(".nets").write_text("".join(f"{names[bit]}\n" for bit in outputs))
    parked = [f"* {registers}: written by scripts/cells_to_spice.py; do not edit",
              *start_models(registers, [names[bit] for bit in outputs], {})]
    out.with_name(f"{registers}_parked.spice").write_text("\n".join(parked) + "\n")


def start_models(registers, nets, levels):
    """Model lines of the co-simulated registers and their output latches, loaded with levels (all low: cleared by PD)."""
    starts = "".join(f' "+{net}={levels[net]}"' for net in nets if net in levels)
    lines = [f'.model {registers} d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/{registers}.vvp"{starts}]'
             " delay=0.2n"]
    lines += [f".model {registers}_start_{net} d_dlatch ic={levels.get(net, 0)} data_delay=1p enable_delay=1p"
              " set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p" for net in nets]
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("json")
    parser.add_argument("top")
    parser.add_argument("kit_spice")
    parser.add_argument("out")
    parser.add_argument("verilog_out")
    arguments = parser.parse_args()
    modules = json.loads(Path(arguments.json).read_text())["modules"]
    if arguments.top not in modules:
        sys.exit(f"cells_to_spice: no module {arguments.top} in {arguments.json}")
    write(arguments.top, modules[arguments.top], kit_ports(Path(arguments.kit_spice).read_text()),
          Path(arguments.out), Path(arguments.verilog_out))


if __name__ == "__main__":
    main()
