#!/usr/bin/env python3
"""Writes the synthetic waveforms in this folder. Run it from anywhere; it overwrites them."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).parent


def triangle(t, period, amplitude):
    phase = (t / period) % 1.0
    return amplitude * (4 * np.abs(phase - 0.5) - 1)


def wakeup():
    """Release at 0.5 us, a linear rise from 1.2 V to 2.4 V over 2 us, then a 100 mV triangle about 2.4 V.

    vout enters the 2.15 V bound at 0.5 + 0.95 / 0.6 us, ready rises at 2.6 us."""
    t = np.linspace(0, 7e-6, 1401)
    vout = np.where(t < 0.5e-6, 1.2, np.minimum(1.2 + 0.6e6 * (t - 0.5e-6), 2.4))
    vout = np.where(t > 2.5e-6, 2.4 + triangle(t - 2.5e-6, 0.5e-6, 0.05), vout)
    ready = np.where(t > 2.6e-6, 1.2, 0.0)
    return t, {"v(vout)": vout, "v(ready)": ready, "v(xdut.p1)": phase(t)}


def phase(t):
    """p1 flat out from 0.5 to 2.6 us, then one transition every 200 ns from 2.6125 us, and a second one
    25 ns after the droop at 5.0125 us.

    From 1 us after ready (3.6 us) that is 17 droops with 18 packets, the longest burst two packets."""
    skips = 2.6125e-6 + 200e-9 * np.arange(22)
    toggles = np.concatenate((skips, [5.0375e-6]))
    flat_out = (t > 0.5e-6) & (t < 2.6e-6) & ((t // 25e-9) % 2 == 1)
    after = (t[:, None] > toggles[None, :]).sum(axis=1) % 2 == 1
    return np.where(flat_out | ((t >= 2.6e-6) & after), 1.2, 0.0)


def pdpulse():
    """A 20 ns pd pulse at 0.2 us from 2.4 V: vout falls to 1.2 V, then rises at 1 V/us from 0.4 us to a
    2.7 V peak at 1.9 us, and falls back at 0.5 V/us to 2.4 V at 2.5 us, where it stays until 3.22 us.

    vout enters the 2.65 V bound for good at 2.0 us, 1.78 us after the release at 0.22 us, and the last
    microsecond averages 2.4 V plus a 0.14 V by 0.28 us triangle, 2.4196 V."""
    t = np.linspace(0, 3.22e-6, 3221)
    pd = np.where((t >= 0.2e-6) & (t < 0.22e-6), 1.2, 0.0)
    rise = 1.2 + 1e6 * (t - 0.4e-6)
    fall = 2.7 - 0.5e6 * (t - 1.9e-6)
    vout = np.where(t < 0.2e-6, 2.4, np.where(t < 0.4e-6, 1.2, np.where(t < 1.9e-6, rise, np.maximum(fall, 2.4))))
    return t, {"v(vout)": vout, "v(ready)": np.where(t > 1.5e-6, 1.2, 0.0), "v(pd)": pd}


def write(path, t, columns, rows=None):
    names = ["time", *columns]
    lines = [" ".join(f"{name:<16}" for name in names)]
    data = np.column_stack([t, *columns.values()])
    for row in data[:rows]:
        lines.append(" ".join(f"{value: .8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def main():
    t, columns = wakeup()
    write(HERE / "wakeup.txt", t, columns)
    write(HERE / "wakeup_truncated.txt", t, columns, rows=600)
    t, columns = pdpulse()
    write(HERE / "pdpulse.txt", t, columns)
    write(HERE / "pdpulse_truncated.txt", t, columns, rows=2400)
    write(HERE / "wakeup_garbled.txt", t, columns, rows=40)
    with open(HERE / "wakeup_garbled.txt", "a") as garbled:
        garbled.write(" 4.0e-08  2.4e+00  nan?  0.0e+00\n 4.1e-08  2.4e+00\n")


if __name__ == "__main__":
    main()
