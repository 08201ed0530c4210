#!/usr/bin/env python3
# The datasheet's curves (doc/datasheet_*.png), drawn from the run folders of a signoff run of
# signoff/medboost.toml and of 'make sweeps'. Generated output; rerun with 'make datasheet_plots'.

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import read_wrdata  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(folder):
    found = {}
    log = folder / "post.log"
    for line in log.read_text().splitlines() if log.exists() else []:
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def runs(spec, bench, corner, setting):
    """(value, folder) of each run of a bench at one corner over a swept setting, in value order."""
    found = []
    for folder in (spec / bench).glob(f"{corner}_{setting}_*"):
        value = folder.name[len(f"{corner}_{setting}_"):]
        if re.fullmatch(r"[-+0-9.eE]+", value):
            found.append((float(value), folder))
    return sorted(found, key=lambda pair: pair[0])


def axes():
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.grid(True, linewidth=0.3)
    return figure, axis


def save(figure, name):
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name)
    plt.close(figure)
    print(f"doc/{name}")


def wakeup(spec):
    figure, axis = axes()
    for corner in CORNERS:
        path = spec / "wakeup" / corner / "wakeup.txt"
        if path.exists():
            waves = read_wrdata(path, names=["v(vout)"])
            axis.plot(waves.time * 1e6, waves["v(vout)"], label=corner, linewidth=1)
    axis.axhspan(2.15, 2.65, color="0.9")
    axis.set_xlabel("time (us), PD released at 0.5 us")
    axis.set_ylabel("VOUT (V), 10 uA")
    axis.legend(loc="lower right", fontsize=8)
    save(figure, "datasheet_wakeup.png")


def ripple(spec):
    figure, axis = axes()
    for corner in CORNERS:
        folder = spec / "wakeup" / corner
        found = figures(folder)
        if "t_ready_us" not in found:
            continue
        waves = read_wrdata(folder / "wakeup.txt", names=["v(vout)"])
        start = 0.5e-6 + found["t_ready_us"] * 1e-6 + 1e-6
        inside = (waves.time >= start) & (waves.time <= start + 1e-6)
        axis.plot((waves.time[inside] - start) * 1e9, waves["v(vout)"][inside], label=corner, linewidth=1)
    axis.set_xlabel("time (ns), from 1 us after READY")
    axis.set_ylabel("VOUT (V), 10 uA")
    axis.legend(loc="upper right", fontsize=8)
    save(figure, "datasheet_ripple.png")


def load(spec, sweeps):
    figure, axis = axes()
    for corner in CORNERS:
        points = runs(spec, "regulation", corner, "iload") + runs(sweeps / "load/spec", "regulation", corner, "iload")
        rows = sorted(((value, figures(folder)) for value, folder in points), key=lambda row: row[0])
        rows = [(value, found) for value, found in rows if "vavg_v" in found]
        if not rows:
            continue
        loads = [value * 1e6 for value, _ in rows]
        middle = [found["vavg_v"] for _, found in rows]
        low = [found["vavg_v"] - found["vavg_min_v"] for _, found in rows]
        high = [found["vavg_max_v"] - found["vavg_v"] for _, found in rows]
        axis.errorbar(loads, middle, yerr=[low, high], marker="o", markersize=3, capsize=3, label=corner, linewidth=1)
    axis.axhspan(2.25, 2.55, color="0.9")
    axis.set_xlabel("load (uA)")
    axis.set_ylabel("VOUT average (V)")
    axis.legend(loc="lower left", fontsize=8)
    save(figure, "datasheet_load.png")


def efficiency(spec, sweeps):
    points = runs(sweeps / "efficiency/spec", "efficiency", "tt", "iload")
    rows = [(value * 1e6, figures(folder).get("eta_pct")) for value, folder in points]
    rows = [row for row in rows if row[1] is not None]
    if not rows:
        print("no efficiency runs; datasheet_efficiency.png not drawn")
        return
    figure, axis = axes()
    axis.plot([row[0] for row in rows], [row[1] for row in rows], marker="o", markersize=3, linewidth=1)
    axis.set_xlabel("load (uA), tt")
    axis.set_ylabel("efficiency (%)")
    save(figure, "datasheet_efficiency.png")


def supply(spec):
    labels, values = [], []
    for corner in CORNERS:
        found = figures(spec / "powerdown" / corner)
        if "ivdd_ua" in found:
            labels.append(f"power-down\n{corner}")
            values.append(found["ivdd_ua"])
    found = figures(spec / "standby" / "tt")
    if "ivdd_ua" in found:
        labels.append("standby\n100 nA, tt")
        values.append(found["ivdd_ua"])
    found = figures(spec / "efficiency" / "tt")
    if "ivdd_ua" in found:
        labels.append("20 uA load\ntt")
        values.append(found["ivdd_ua"])
    figure, axis = axes()
    axis.bar(range(len(values)), values)
    axis.set_xticks(range(len(values)), labels, fontsize=7)
    axis.set_yscale("log")
    axis.set_ylabel("VDD current (uA)")
    save(figure, "datasheet_supply.png")


def main():
    spec = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/medboost/spec"
    sweeps = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "build/sweeps"
    if not spec.is_dir():
        sys.exit(f"{spec}: no run folder of signoff/medboost.toml; run 'make check' first")
    wakeup(spec)
    ripple(spec)
    load(spec, sweeps)
    efficiency(spec, sweeps)
    supply(spec)


if __name__ == "__main__":
    main()
