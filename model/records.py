import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from measure import figures
from measure.__main__ import BAND
from measure.waveform import MeasureError

from .simulate import ROOT, Runner, wakeup_schedule

HALF_PERIOD = 25e-9
RELEASE = 0.2e-6
VDD = 1.2
COMMAND = "make records"


def packet_times(waves):
    count = waves["packets"]
    return waves.time[1:][np.diff(count) > 0]


def supply_current(waves, start, stop):
    charge = np.interp([start, stop], waves.time, waves["supply"])
    return (charge[1] - charge[0]) / (stop - start)


def regulation_rows(waves, iload, start, stop):
    """Figures of one load over [start, stop]."""
    t, vout = waves.time, waves["v(vout)"]
    means = figures.window_averages(t, vout, start, stop, 1e-6)
    packets = packet_times(waves)
    packets = packets[(packets >= start) & (packets <= stop)]
    bursts = figures.burst_lengths(packets, HALF_PERIOD)
    ivdd = supply_current(waves, start, stop)
    average = figures.average(t, vout, start, stop)
    return {
        "iload_ua": iload * 1e6,
        "vavg_v": average,
        "vavg_min_v": means.min(),
        "vavg_max_v": means.max(),
        "ripple_mv": figures.peak_to_peak(t, vout, start, stop) * 1e3,
        "packets_per_us": len(packets) / ((stop - start) * 1e6),
        "burst_max": max(bursts) if bursts else 0,
        "ivdd_ua": ivdd * 1e6,
        "eta_pct": 100 * average * iload / (VDD * ivdd) if iload else 0.0,
    }


def regulation(runner, program, folder):
    """Regulation against load, 100 us at 1 ns resolution after a 5 us settling, one run per load."""
    rows, shown = [], {}
    for iload in (0.0, 0.1e-6, 1e-6, 2e-6, 5e-6, 10e-6, 15e-6, 20e-6):
        waves = runner.schedule(program, f"regulation_{iload * 1e6:g}ua", VDD, 105.25e-6, wakeup_schedule(RELEASE, iload))
        rows.append(regulation_rows(waves, iload, 5.2e-6, 105.2e-6))
        if iload in (0.0, 10e-6, 20e-6):
            shown[iload] = waves
    write_csv(folder / "model_regulation.csv", rows)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(figsize=(6.4, 3.2))
    for iload, waves in shown.items():
        kept = (waves.time >= 50e-6) & (waves.time <= 52e-6)
        axes.plot((waves.time[kept] - 50e-6) * 1e6, waves["v(vout)"][kept], label=f"{iload * 1e6:g} uA")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title("model, tt parameters: 2 us of regulation", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "model_regulation.png", dpi=80)
    pyplot.close(figure)


def pdpulse(runner, program, folder, iload=10e-6, start=5.2e-6, after=10e-6):
    """PD pulses of 2 ns to 10 us from regulation: peak, time back in the band, and the average that follows."""
    rows = []
    for width in (2e-9, 5e-9, 10e-9, 20e-9, 50e-9, 100e-9, 200e-9, 500e-9, 1e-6, 2e-6, 5e-6, 10e-6):
        events = wakeup_schedule(RELEASE, iload) + [(start, iload, 1), (start + width, iload, 0)]
        end = start + width
        waves = runner.schedule(program, f"pdpulse_{width * 1e9:g}ns", VDD, end + after + 50e-9, events)
        t, vout = waves.time, waves["v(vout)"]
        settled = figures.settle_time(t, vout, *BAND, end)
        ready = figures.rising_crossing(t, waves["v(ready)"], VDD / 2, after=end)
        rows.append({
            "tpd_ns": width * 1e9,
            "vmin_v": vout[(t >= start) & (t <= end + 0.5e-6)].min(),
            "vpeak_v": vout[t >= end].max(),
            "t_back_us": settled * 1e6 if settled is not None else float("nan"),
            "t_ready_us": (ready - end) * 1e6 if ready is not None else float("nan"),
            "vavg_v": figures.average(t, vout, end + 1.5e-6, end + 2.5e-6),
        })
    write_csv(folder / "model_pdpulse.csv", rows)


STEPS = [0.0, 20e-6, 0.0, 10e-6, 20e-6, 5e-6, 0.1e-6, 20e-6, 1e-6, 15e-6]


def steps(runner, program, folder, length=100e-6):
    """1 ms with a load step every 100 us."""
    events = wakeup_schedule(RELEASE, STEPS[0])
    for number, iload in enumerate(STEPS[1:], start=1):
        events.append((number * length, iload, 0))
    stop = len(STEPS) * length
    waves = runner.schedule(program, "steps", VDD, stop + 50e-9, events)
    t, vout = waves.time, waves["v(vout)"]
    rows = []
    for number, iload in enumerate(STEPS):
        begin = max(number * length, RELEASE + 5e-6)
        end = (number + 1) * length
        means = figures.window_averages(t, vout, begin, end, 1e-6)
        rows.append({
            "from_us": number * length * 1e6,
            "iload_ua": iload * 1e6,
            "vmin_v": vout[(t >= begin) & (t <= end)].min(),
            "vmax_v": vout[(t >= begin) & (t <= end)].max(),
            "vavg_min_v": means.min(),
            "vavg_max_v": means.max(),
            "ivdd_ua": supply_current(waves, begin, end) * 1e6,
        })
    write_csv(folder / "model_steps.csv", rows)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    means = figures.window_averages(t, vout, RELEASE + 5e-6, stop, 1e-6, points=2000)
    centres = np.linspace(RELEASE + 5e-6, stop - 1e-6, 2000) + 0.5e-6
    edges = np.searchsorted(t, np.linspace(0, stop, 2001))
    low = [vout[a:b].min() for a, b in zip(edges[:-1], edges[1:]) if b > a]
    high = [vout[a:b].max() for a, b in zip(edges[:-1], edges[1:]) if b > a]
    middle = [t[a:b].mean() for a, b in zip(edges[:-1], edges[1:]) if b > a]
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6.4, 3.8), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    top.fill_between(np.array(middle) * 1e6, low, high, color="0.8", label="VOUT, min to max")
    top.plot(centres * 1e6, means, color="C0", label="1 us average")
    top.axhspan(2.25, 2.55, color="C2", alpha=0.08)
    top.set_ylim(2.2, 2.6)
    top.set_ylabel("VOUT (V)")
    top.set_title("model, tt parameters: load steps every 100 us", fontsize=10)
    top.legend(fontsize=8, loc="lower right")
    bottom.step(t[::1000] * 1e6, waves["iload"][::1000] * 1e6, where="post", color="C1")
    bottom.set_ylabel("load (uA)")
    bottom.set_xlabel("time (us)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "model_steps.png", dpi=80)
    pyplot.close(figure)


def write_csv(path, rows):
    with open(path, "w", newline="") as table:
        table.write(f"# from the real-number model with the committed tt parameters (model/params), written by {COMMAND}\n")
        writer = csv.DictWriter(table, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.4g}" if isinstance(value, float) else value for key, value in row.items()})


RECORDS = {"regulation": regulation, "pdpulse": pdpulse, "steps": steps}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.records")
    parser.add_argument("records", nargs="*", help=f"some of {', '.join(sorted(RECORDS))} (default: all)")
    parser.add_argument("--params", type=Path, default=ROOT / "model/params", help="folder of medboost_params.svh")
    parser.add_argument("--work", type=Path, default=ROOT / "build/records", help="folder of the runs")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder of the tables and plots")
    arguments = parser.parse_args(argv)
    unknown = set(arguments.records) - set(RECORDS)
    if unknown:
        parser.error(f"no record {', '.join(sorted(unknown))}")
    try:
        runner = Runner(arguments.work)
        program = runner.compile(arguments.params)
        for name in arguments.records or sorted(RECORDS):
            RECORDS[name](runner, program, arguments.out)
            print(f"records: {name} written to {arguments.out}")
    except MeasureError as error:
        print(f"records: Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
