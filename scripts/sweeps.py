#!/usr/bin/env python3
# Longer transistor sweeps for the datasheet, outside CI. Each runs signoff sim on one bench over a list
# of values and the figures go to doc/sweeps.rst, a generated file; rerun with 'make sweeps'. Names after
# the core count rerun only those sweeps and keep the other runs.

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/medboost.toml"
OUT = ROOT / "build/sweeps"

# name, bench, corners, swept setting, values, figures, title
SWEEPS = [
    ("load", "regulation", "tt,slow_cold,fast_hot", "iload", ["2.5e-6", "5e-6", "1e-5", "1.5e-5", "2e-5"],
     ["vavg_v", "vavg_min_v", "vavg_max_v", "ripple_mv"], "Regulated output against load"),
    ("efficiency", "efficiency", "tt", "iload", ["5e-6", "1e-5", "2e-5"],
     ["ivdd_ua", "eta_pct"], "Efficiency against load"),
    ("supply", "wakeup", "tt", "vdd", ["1.08", "1.2", "1.32"],
     ["t_wake_us", "vout_ready_v", "ripple_mv"], "Wake-up against supply"),
    ("temperature", "wakeup", "tt", "temp", ["0", "27", "85"],
     ["t_wake_us", "vout_ready_v", "ripple_mv"], "Wake-up against temperature"),
    ("pdpulse", "pdpulse", "fast_hot", "tpd", ["2e-9", "5e-9", "1e-8", "2e-8", "5e-8", "1e-7", "2e-7", "5e-7"],
     ["vpeak_v", "t_back_us", "vavg_v"], "Power-down pulse length"),
]

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run(name, bench, corners, setting, values, jobs):
    out = OUT / name
    command = ["signoff", "sim", CONFIG, bench, "--corner", corners, "--samples", "0", "-j", str(jobs),
               "--at", f"{setting}={','.join(values)}", "--out", str(out)]
    print(" ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT, check=False)
    return out


def figures(folder):
    """The figures that the bench's measurement printed, or None where the run gave none."""
    log = folder / "post.log"
    if not log.exists():
        return None
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = match.group(2)
    return found or None


def table(title, bench, corners, setting, values, names, out):
    rows = []
    for corner in corners.split(","):
        for value in values:
            folders = [path for path in (out / "spec" / bench).glob(f"{corner}_{setting}_*")
                       if float(path.name.rsplit("_", 1)[1]) == float(value)]
            found = figures(folders[0]) if len(folders) == 1 else None
            cells = [found.get(key, "none") if found else "no value" for key in names]
            rows.append([corner, value] + cells)
    header = ["corner", setting] + names
    widths = [max(len(str(row[i])) for row in rows + [header]) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [title, "-" * len(title), "",
             f"``signoff sim {CONFIG} {bench} --corner {corners} --at {setting}={','.join(values)}``", "",
             rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return lines + [rule, ""]


def main():
    jobs = int(sys.argv[1]) if len(sys.argv) > 1 else 6
    chosen = sys.argv[2:] or [sweep[0] for sweep in SWEEPS]
    text = ["Transistor sweeps", "=================", "",
            "These sweeps run the whole macro on transistors, with the pump core extracted and the other blocks",
            "from their schematics, outside CI. This file is written by scripts/sweeps.py (``make sweeps``) from",
            "the figures that each run's measurement printed. 'no value' marks a run that stopped or printed",
            "nothing, which stays in the table as a miss.", ""]
    for name, bench, corners, setting, values, names, title in SWEEPS:
        out = run(name, bench, corners, setting, values, jobs) if name in chosen else OUT / name
        text += table(title, bench, corners, setting, values, names, out)
    (ROOT / "doc/sweeps.rst").write_text("\n".join(text))
    print("doc/sweeps.rst written")


if __name__ == "__main__":
    main()
