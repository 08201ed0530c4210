#!/usr/bin/env python3
# Runs the block benches once at the crossings of the specification's ranges and writes doc/crossings.rst
# from signoff's own values.csv. Generated output; rerun with 'make crossings'.

import csv
import subprocess
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build/signoff/crossings"
# each configuration with the block benches it holds
BENCHES = {"medboost": ["comparator", "divider", "powerdown"], "pump_core": ["pump"]}

# name, process, vdd, temp, rhigh, MIM, what it crosses
CORNERS = [
    ("slow_hot", "ss", 1.08, 85, None, None, "slow devices, low supply, hot"),
    ("fast_lowv_hot", "ff", 1.08, 85, None, None, "fast devices at the low supply, hot"),
    ("fast_cold", "ff", 1.32, 0, None, None, "fast devices, high supply, cold"),
    ("slow_passives_fast", "ss", 1.08, 0, "bcs", "wcs", "slow_cold with low rhigh and high MIM"),
    ("fast_passives_slow", "ff", 1.32, 85, "wcs", "bcs", "fast_hot with high rhigh and low MIM"),
]


def write_config(config):
    path = ROOT / f"build/crossings_{config}.toml"
    lines = [f'include = "signoff/{config}.toml"', f'name = "crossings_{config}"', ""]
    for name, process, vdd, temp, res, cap, _ in CORNERS:
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        lines += [f'res = "{res}"'] if res else []
        lines += [f'cap = "{cap}"'] if cap else []
        lines.append("")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def limits():
    rows = {}
    for path in [ROOT / f"signoff/{config}{kind}.toml" for config in BENCHES for kind in ("", ".limits")]:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            bound = " and ".join(f"{word} {row[key]}" for key, word in (("min", "at least"), ("max", "at most")) if key in row)
            rows[row["name"]] = (bound, row.get("unit", ""), row.get("about", ""))
    return rows


def write_table(log):
    values = defaultdict(dict)
    for config in BENCHES:
        with open(OUT / config / "spec/values.csv") as table:
            for record in csv.DictReader(table):
                corner, _, at = record["where"].partition(" ")
                values[(record["row"], at)][corner] = (record["value"], record["netlist"])
    bounds = limits()
    names = [corner[0] for corner in CORNERS]
    text = ["Corner crossings", "================", "",
            "The block benches were run once at the crossings of the specification's ranges, outside CI, by",
            "``make crossings`` (scripts/crossings.py, ``signoff sim`` on each bench at each corner). This file is",
            "written by that script from signoff's values. signoff labels a run 'schematic' when any block in it",
            "is simulated from its schematic; the pump core in these runs is its extraction, the other blocks",
            "their schematics.", "",
            ".. list-table::", "   :header-rows: 1", "", "   * - corner", "     - process", "     - VDD",
            "     - temperature", "     - rhigh", "     - MIM", "     - crossing"]
    for name, process, vdd, temp, res, cap, what in CORNERS:
        text += [f"   * - {name}", f"     - {process}", f"     - {vdd} V", f"     - {temp} C",
                 f"     - {res or 'typical'}", f"     - {cap or 'typical'}", f"     - {what}"]
    text += ["", ".. list-table::", "   :header-rows: 1", "", "   * - row", "     - limit",
             *[f"     - {name}" for name in names], "     - netlist"]
    for (row, at), found in sorted(values.items()):
        bound, unit, _ = bounds.get(row, ("", "", ""))
        netlists = sorted({netlist for _, netlist in found.values()})
        text += [f"   * - {row}" + (f" ({at})" if at else ""), f"     - {bound} {unit}".rstrip(),
                 *[f"     - {found[name][0] if name in found else 'no value'}" for name in names],
                 f"     - {', '.join(netlists)}"]
    verdicts = [line for line in log.splitlines() if line.startswith("row ")]
    text += ["", "signoff's own lines for each row:", ""] + [f"- {line}" for line in verdicts]
    (ROOT / "doc/crossings.rst").write_text("\n".join(text) + "\n")


def main():
    jobs = sys.argv[1] if len(sys.argv) > 1 else "4"
    log, status = "", 0
    for config, benches in BENCHES.items():
        command = ["signoff", "sim", str(write_config(config).relative_to(ROOT)), *benches,
                   "--corner", ",".join(c[0] for c in CORNERS), "--samples", "0", "-j", jobs,
                   "--out", str((OUT / config).relative_to(ROOT))]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        log += done.stdout + done.stderr
        status = status or done.returncode
        if not (OUT / config / "spec/values.csv").is_file():
            (ROOT / "build/crossings.log").write_text(log)
            print(f"crossings: signoff wrote no values for {config}; see build/crossings.log", file=sys.stderr)
            return 1
    (ROOT / "build/crossings.log").write_text(log)
    print(log[-3000:])
    write_table(log)
    return status


if __name__ == "__main__":
    sys.exit(main())
