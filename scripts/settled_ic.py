#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import read_wrdata  # noqa: E402
from measure import netlist  # noqa: E402
sys.path.insert(0, str(ROOT / "scripts"))
from cells_to_spice import start_models  # noqa: E402

CONTROLLER = ROOT / "build/spice/medboost_ctrl.spice"
REGISTER_NETS = ROOT / "build/cosim/medboost_ctrl_registers.nets"
MACRO = ROOT / "spice/medboost.spice"
DECK = ROOT / "bench/settle.spice"


# The tap, the divider's inner nodes and the comparator's filtered tap are left to the operating
# point, so that each mismatch sample starts from its own resistor ratio instead of the nominal one.
TAP = {"xdut.tap", "xdut.xcompare.gp"}


def main():
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    waves = read_wrdata(source)

    # the co-simulated registers' outputs, which their bridges drive
    subcircuits, top = netlist.read([CONTROLLER, MACRO, DECK])
    columns = {net: netlist.net_name(subcircuits, top, "medboost_ctrl", net) for net in REGISTER_NETS.read_text().split()}
    registers = {}
    for net, column in columns.items():
        if column not in waves.columns:
            sys.exit(f"settled_ic: {source} has no column {column}")
        registers[net] = int(waves[column][-1] > waves["vdd"][-1] / 2)

    # The macro's own nets and its output. Nodes that a bench source or a bridge drives are left to it, and
    # numbered nodes inside kit devices are left out, since an extracted block has other ones.
    driven = set(columns.values())
    nodes = [name for name in waves.columns if "#" not in name and (name.startswith("xdut.") or name == "vout")
             and not name.rsplit(".", 1)[-1].isdigit() and name not in driven and name not in TAP
             and not name.startswith("xdut.xdivide.")]
    lines = [f"* written by scripts/settled_ic.py from {source.name}, the last point of bench/settle.spice at tt;"
             " run 'make settled' after any change to a block"]
    lines += [f".ic v({name})={waves[name][-1]:.6g}" for name in sorted(nodes)]
    lines += ["", "* the controller's registers, loaded at the start",
              *start_models("medboost_ctrl_registers", list(registers), registers)]
    target.write_text("\n".join(lines) + "\n")
    print(f"{target}: {len(nodes)} nodes and {len(registers)} registers at {waves.time[-1] * 1e6:.4f} us")


if __name__ == "__main__":
    main()
