import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import figures, netlist, stress
from .__main__ import BAND
from .waveform import MeasureError, read_wrdata

ERRORS = re.compile(r"(?im)^(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector")


ROOT = Path(__file__).resolve().parent.parent


# A plain deck can't save every device terminal of the flattened netlist, so the deck is written here.
def inline(path, parents=()):
    """The deck's lines with the project's own includes read in; title, control section and .end left out.

    $ROOT, which signoff replaces in a plain deck (the co-simulated registers' image), becomes the project's folder.
    """
    lines, control = [], False
    text = path.read_text(errors="replace").splitlines()
    for line in text[0 if parents else 1:]:
        word = line.strip().split()[0].lower() if line.strip() else ""
        if word == ".control":
            control = True
        if control:
            control = word != ".endc"
            continue
        if word == ".end":
            continue
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            target = (path.parent / match[1]).resolve()
            if "build/spice" in str(target):
                continue
            if target in parents:
                raise MeasureError(f"{path} includes {target} in a loop")
            lines += inline(target, (*parents, path.resolve()))
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def write_deck(bench, header, cells, folder):
    body = inline(bench)
    body_file = folder / "stress_body.spice"
    body_file.write_text("\n".join(body) + "\n")
    devices = netlist.flatten(*netlist.read([cells, body_file]))
    nodes = sorted({node for device in devices for node in device.nodes.values()} - {"0"})
    saves = [".save " + " ".join(f"v({node})" for node in nodes[k:k + 8]) for k in range(0, len(nodes), 8)]
    deck = ["* stress run, written by measure.stress_run", f".include {header}", f".include {cells}", *body, *saves,
            ".control", "set num_threads=1", "run", "set wr_singlescale", "set wr_vecnames", "wrdata stress.txt all", "rusage time",
            ".endc", ".end"]
    (folder / "stress.sp").write_text("\n".join(deck) + "\n")
    return devices


def pulses(waves, vdd):
    """Peak and time back in the band after each release of pd, and the parked output at the end of each pulse."""
    t, vout, pd = waves.time, waves["vout"], waves["pd"]
    crossings = figures.edges(t, pd, vdd / 2)
    releases, entries = crossings[0::2], crossings[1::2]
    for number, release in enumerate(releases):
        later = entries[entries > release]
        end = later[0] if later.size else t[-1]
        kept = t <= end
        print(f"vout_peak_{number}_v = {vout[kept & (t >= release)].max():.4f}")
        settled = figures.settle_time(t[kept], vout[kept], *BAND, release)
        if settled is None:
            print(f"note: after release {number} vout is outside the band when pd rises again or the run ends")
        else:
            print(f"t_reenter_{number}_us = {settled * 1e6:.4f}")
    for number, entry in enumerate(entries):
        later = releases[releases > entry]
        if later.size:
            park = figures.average(t, np.abs(vout - waves["vdd"]), later[0] - 0.2e-6, later[0])
            print(f"vpark_entry_{number}_mv = {park * 1e3:.6f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.stress_run")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--until", type=float, required=True)
    arguments = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, cells, vdd = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"stress_run: Error: {missing} is not set; run it as a signoff command bench", file=sys.stderr)
        return 1
    try:
        devices = write_deck(arguments.deck, header, cells, folder)
        before = os.times()
        with open(folder / "stress.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "stress.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        after = os.times()
        print(f"cpu_s = {after.children_user + after.children_system - before.children_user - before.children_system:.2f}")
        text = (folder / "stress.log").read_text(errors="replace")
        if done.returncode or ERRORS.search(text):
            raise MeasureError(f"ngspice failed; see {folder / 'stress.log'}")
        waves = read_wrdata(folder / "stress.txt", until=arguments.until)
        volts, device, pair, when = stress.worst_pair(devices, waves)
        print(f"note: {len(devices)} devices; worst {device} {pair} at {when * 1e6:.4f} us")
        print(f"vmax_v = {volts:.4f}")
        pulses(waves, vdd)
    except MeasureError as error:
        print(f"stress_run: Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
