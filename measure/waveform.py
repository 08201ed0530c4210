import dataclasses
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform that can't give the figure asked of it."""


@dataclasses.dataclass
class Waveforms:
    path: Path
    time: np.ndarray
    columns: dict

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.columns:
            raise MeasureError(f"{self.path}: no vector {name}; it has {', '.join(self.columns)}")
        return self.columns[key]


def read_wrdata(path, names=(), until=None):
    """Read a wrdata file. names are vectors that must be there; until is the time the run must reach."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")

    header = lines[0].split()
    if not header or header[0].lower() != "time":
        raise MeasureError(f"{path}: the first line must name the vectors, starting with time (set wr_vecnames)")
    header = [name.lower() for name in header]

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} columns where the header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: a value is not a number: {line.strip()[:80]}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: the waveform holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    if until is not None and time[-1] < until * (1 - 1e-6):
        raise MeasureError(f"{path}: the run stops at {time[-1]:.4g} s, before {until:.4g} s (truncated)")

    columns = {}
    for index, name in enumerate(header[1:], start=1):
        if name == "time" and np.array_equal(data[:, index], time):
            continue
        if name in columns:
            raise MeasureError(f"{path}: the vector {name} is written twice")
        columns[name] = data[:, index]
    found = Waveforms(path, time, columns)
    for name in names:
        found[name]
    return found
