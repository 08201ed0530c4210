#!/usr/bin/env python3
# The mismatch samples of the row regulation_mismatch (10 uA), rerun at slow_cold and fast_hot outside CI.
# Writes doc/mismatch_corners.rst, a generated file; rerun with 'make mismatch_corners'. Names after the
# core count rerun only those corners and keep the other runs. Exits 1 when a sample gave no figure.

import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/medboost.toml"
OUT = ROOT / "build/mismatch_corners"
RECORD = ROOT / "doc/mismatch_corners.rst"
CORNERS = ["slow_cold", "fast_hot"]
SAMPLES = 30
LOAD = "1e-5"
FIGURE = "vavg_v"

PRINTED = re.compile(rf"^{FIGURE} = (\S+)$")
STOP = re.compile(r"Timestep too small; time = (\S+?)[,;]")


def command(corner, jobs):
    return ["signoff", "sim", CONFIG, "regulation", "--corner", corner, "--at", f"iload={LOAD}",
            "--samples", str(SAMPLES), "-j", str(jobs), "--out", str(OUT / corner)]


def sample_folder(out, corner, sample):
    pattern = re.compile(rf"^{corner}(_.+)?_sample_{sample}$")
    found = [path for path in (out / "spec/regulation").glob(f"{corner}*") if pattern.match(path.name)]
    return found[0] if len(found) == 1 else None


def outcome(folder):
    """The sample's figure, or None and the reason it has none."""
    if folder is None:
        return None, "not run"
    log = folder / "post.log"
    if log.exists():
        for line in log.read_text().splitlines():
            match = PRINTED.match(line.strip())
            if match:
                try:
                    return float(match.group(1)), ""
                except ValueError:
                    return None, f"unread figure {match.group(1)}"
    run_log = folder / "run.log"
    stop = STOP.search(run_log.read_text(errors="replace")) if run_log.exists() else None
    if stop:
        return None, f"stopped at {float(stop.group(1)) * 1e6:.4f} us"
    return None, "no figure"


def results(out, corner):
    return [(sample, *outcome(sample_folder(out, corner, sample))) for sample in range(1, SAMPLES + 1)]


def misses(found):
    return [(corner, sample, note) for corner in CORNERS for sample, value, note in found[corner] if value is None]


def table(header, rows):
    widths = [max(len(str(row[i])) for row in rows + [header]) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def record(found):
    text = ["Mismatch samples at the extreme corners", "=======================================", "",
            f"The row regulation_mismatch judges the 1 us average of VOUT ({FIGURE}) over {SAMPLES} fixed-seed",
            f"mismatch samples at tt and 10 uA. The same samples are run here at slow_cold and fast_hot, outside",
            "CI. This file is written by scripts/mismatch_corners.py (``make mismatch_corners``) from the figure",
            "that each sample's measurement printed. A sample without a figure is listed with the reason and",
            "left out of the statistics, and the script then fails. Sigma is the sample standard deviation.", ""]
    summary = []
    for corner in CORNERS:
        rows = found[corner]
        values = [value for _, value, _ in rows if value is not None]
        missing = len(rows) - len(values)
        if len(values) > 1:
            mean, sigma = statistics.mean(values), statistics.stdev(values)
            summary.append([corner, len(values), missing, f"{mean:.4f}", f"{sigma * 1e3:.1f}",
                            f"{mean - 3 * sigma:.4f}", f"{mean + 3 * sigma:.4f}",
                            f"{min(values):.4f}", f"{max(values):.4f}"])
        else:
            summary.append([corner, len(values), missing] + ["none"] * 6)
    text += table(["corner", "samples", "without figure", "mean (V)", "sigma (mV)", "mean - 3 sigma (V)",
                   "mean + 3 sigma (V)", "least (V)", "greatest (V)"], summary)
    text += ["Samples", "-------", "", "Each corner's samples come from one run:", ""]
    text += [f"- ``{' '.join(command(corner, 1)[:-4])}``" for corner in CORNERS] + [""]
    text += ["Where a sample has no figure, its cell gives the reason.", ""]
    text += table(["sample"] + [f"{corner} {FIGURE} (V)" for corner in CORNERS],
                  [[sample] + [f"{found[corner][sample - 1][1]:.4f}" if found[corner][sample - 1][1] is not None
                               else found[corner][sample - 1][2] for corner in CORNERS]
                   for sample in range(1, SAMPLES + 1)])
    return "\n".join(text)


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: mismatch_corners.py CORES [CORNER ...]")
    jobs = int(sys.argv[1])
    chosen = sys.argv[2:] or CORNERS
    unknown = set(chosen) - set(CORNERS)
    if unknown:
        sys.exit(f"mismatch_corners: unknown corner {', '.join(sorted(unknown))}")

    for corner in chosen:
        print(" ".join(command(corner, jobs)), flush=True)
        subprocess.run(command(corner, jobs), cwd=ROOT, check=False)

    found = {corner: results(OUT / corner, corner) for corner in CORNERS}
    RECORD.write_text(record(found))
    print(f"{RECORD.relative_to(ROOT)} written")

    missed = misses(found)
    for corner, sample, note in missed:
        print(f"{corner} sample {sample}: {note}")
    if missed:
        sys.exit(f"mismatch_corners: {len(missed)} of {SAMPLES * len(CORNERS)} samples gave no figure")


if __name__ == "__main__":
    main()
