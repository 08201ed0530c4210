import re
from pathlib import Path

from .waveform import MeasureError

UNITS = {"1pw": 1e-12, "1nw": 1e-9, "1uw": 1e-6, "1mw": 1e-3, "1w": 1.0}


def cell_counts(*paths):
    """Kit-cell instances of SPICE netlists (x lines) and Verilog netlists (sg13g2 cells), by cell name."""
    counts = {}
    for path in map(Path, paths):
        text = path.read_text()
        if path.suffix == ".v":
            names = re.findall(r"(?m)^\s*(sg13g2_\w+)\s+\w+\s*\(", text)
        else:
            names = [line.split()[-1] for line in text.splitlines() if line.split() and line.split()[0][0].lower() == "x"]
        if not names:
            raise MeasureError(f"{path}: no cell instances")
        for name in names:
            counts[name] = counts.get(name, 0) + 1
    return counts


def leakage_amps(liberty_path, counts):
    """Total leakage current: each cell's cell_leakage_power over the library's nominal voltage."""
    text = Path(liberty_path).read_text(errors="replace")
    unit = re.search(r'leakage_power_unit\s*:\s*"?(\w+)"?', text)
    volts = re.search(r"nom_voltage\s*:\s*([\d.]+)", text)
    if not unit or unit[1].lower() not in UNITS or not volts:
        raise MeasureError(f"{liberty_path}: no leakage_power_unit or nom_voltage")
    total = 0.0
    for name, count in counts.items():
        cell = re.search(rf'(?m)^\s*cell\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{(.*?)^\s*cell_leakage_power\s*:\s*([\d.eE+-]+)', text, re.S)
        if not cell or re.search(r"(?m)^\s*cell\s*\(", cell[1]):
            raise MeasureError(f"{liberty_path}: no cell_leakage_power for {name}")
        total += count * float(cell[2]) * UNITS[unit[1].lower()] / float(volts[1])
    return total
