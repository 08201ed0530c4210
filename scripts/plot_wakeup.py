#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import read_wrdata  # noqa: E402


def main():
    waves = read_wrdata(sys.argv[1], names=["v(vout)", "v(ready)"])
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.plot(waves.time * 1e6, waves["v(vout)"], label="VOUT", linewidth=1)
    axis.plot(waves.time * 1e6, waves["v(ready)"], label="READY", linewidth=1)
    axis.axhspan(2.15, 2.65, color="0.9", label="2.15 to 2.65 V")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
