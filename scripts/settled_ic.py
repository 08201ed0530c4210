#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import read_wrdata  # noqa: E402


# The tap, the divider's inner nodes and the comparator's filtered tap are left to the operating
# point, so that each mismatch sample starts from its own resistor ratio instead of the nominal one.
TAP = {"xdut.tap", "xdut.xcompare.gp"}


def main():
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    waves = read_wrdata(source)
    # The macro's own nets and its output. Nodes that a bench source drives are left to the source, and
    # numbered nodes inside kit devices are left out, since an extracted block has other ones.
    nodes = [name for name in waves.columns if "#" not in name and (name.startswith("xdut.") or name == "vout")
             and not name.rsplit(".", 1)[-1].isdigit() and name not in TAP and not name.startswith("xdut.xdivide.")]
    lines = [f"* written by scripts/settled_ic.py from {source.name}, the last point of bench/settle.spice at tt;"
             " run 'make settled' after any change to a block"]
    lines += [f".ic v({name})={waves[name][-1]:.6g}" for name in sorted(nodes)]
    target.write_text("\n".join(lines) + "\n")
    print(f"{target}: {len(nodes)} nodes at {waves.time[-1] * 1e6:.4f} us")


if __name__ == "__main__":
    main()
