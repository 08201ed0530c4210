import argparse
import os
import sys
from pathlib import Path

from . import figures, liberty
from .waveform import MeasureError, read_wrdata

BAND = (2.15, 2.65)
# Liberty files by process. No file is at 85 C, so the hot one near 1.32 V bounds fast_hot.
LIBERTY = {"tt": ["typ_1p20V_25C"], "ss": ["slow_1p08V_125C"], "ff": ["fast_1p32V_m40C", "slow_1p35V_125C"]}
HALF_PERIOD = 25e-9
RECOVERY = 2.4e-6


def _vdd(arguments):
    if arguments.vdd is not None:
        return arguments.vdd
    if "SIGNOFF_VDD" not in os.environ:
        raise MeasureError("no supply voltage: give --vdd or run under signoff (SIGNOFF_VDD)")
    return float(os.environ["SIGNOFF_VDD"])


# each pump stage: its output (the n-wells of its PMOS), its own p-well, and its two flying nodes
STAGES = [("v(xdut.xpump.v1)", "v(xdut.xpump.w1)", "1"), ("v(xdut.xpump.v2)", "v(xdut.xpump.w2)", "2"),
          ("v(vout)", "v(xdut.xpump.w3)", "3")]


def _well_pairs(waves):
    pairs = []
    for output, well, stage in STAGES:
        for flying in (waves[f"v(xdut.xpump.a{stage})"], waves[f"v(xdut.xpump.b{stage})"]):
            pairs += [(flying, waves[output]), (waves[well], flying)]
    return pairs


def _well_junctions(waves, vdd):
    """Each p-well against its NMOS sources (the stage input) and its isolation (the stage output)."""
    inputs = [vdd + 0 * waves.time, waves["v(xdut.xpump.v1)"], waves["v(xdut.xpump.v2)"]]
    return [pair for (output, well, _), source in zip(STAGES, inputs)
            for pair in ((waves[well], source), (waves[well], waves[output]))]


def _packets(waves, vdd):
    """Phase transitions: each moves one packet. The ramped falling edge can bounce at mid supply
    while its packet passes, so a transition has to cross both a quarter and three quarters of VDD."""
    return figures.transitions(waves.time, waves["v(xdut.p1)"], 0.25 * vdd, 0.75 * vdd)


def wakeup(arguments, waves):
    vdd, t, vout = _vdd(arguments), waves.time, waves["v(vout)"]
    settled = figures.settle_time(t, vout, *BAND, arguments.release)
    if settled is None:
        print(f"note: vout is outside {BAND[0]} to {BAND[1]} V at the end of the run")
        settled = t[-1] - arguments.release
        print("note: t_wake_us is the run's length after release, a lower bound")
    print(f"t_wake_us = {settled * 1e6:.4f}")
    ready = figures.rising_crossing(t, waves["v(ready)"], vdd / 2, after=arguments.release)
    if ready is None:
        raise MeasureError("ready never rises after release")
    print(f"t_ready_us = {(ready - arguments.release) * 1e6:.4f}")
    print(f"vout_ready_v = {figures.average(t, vout, ready + 1e-6, ready + 2e-6):.4f}")
    print(f"ripple_mv = {figures.peak_to_peak(t, vout, ready + 1e-6, t[-1]) * 1e3:.2f}")
    print(f"vout_peak_v = {vout[t >= arguments.release].max():.4f}")
    _print_bursts(_packets(waves, vdd), ready + 1e-6)
    if arguments.wells:
        print(f"vfwd_mv = {figures.forward_bias(t, _well_pairs(waves), arguments.release, t[-1]) * 1e3:.1f}")
        print(f"vfwd_junction_mv = {figures.forward_bias(t, _well_junctions(waves, vdd), arguments.release, t[-1]) * 1e3:.1f}")


def pdpulse(arguments, waves):
    vdd, t, vout = _vdd(arguments), waves.time, waves["v(vout)"]
    crossings = figures.edges(t, waves["v(pd)"], vdd / 2)
    if crossings.size != 2:
        raise MeasureError(f"pd crosses half the supply {crossings.size} times; one pulse was expected")
    start, release = crossings
    if t[-1] < release + RECOVERY - 1e-12:
        raise MeasureError(f"the run ends {(t[-1] - release) * 1e6:.3f} us after the pulse, short of {RECOVERY * 1e6:g} us")
    print(f"tpd_ns = {(release - start) * 1e9:.2f}")
    print(f"vpeak_v = {vout[t >= release].max():.4f}")
    settled = figures.settle_time(t, vout, *BAND, release)
    if settled is None:
        raise MeasureError(f"vout is outside {BAND[0]} to {BAND[1]} V at the end of the run")
    print(f"t_back_us = {settled * 1e6:.4f}")
    print(f"vavg_v = {figures.average(t, vout, t[-1] - 1e-6, t[-1]):.4f}")


def regulation(arguments, waves):
    t, vout = waves.time, waves["v(vout)"]
    means = figures.window_averages(t, vout, arguments.start, t[-1], 1e-6)
    print(f"vavg_v = {figures.average(t, vout, arguments.start, t[-1]):.4f}")
    print(f"vavg_min_v = {means.min():.4f}")
    print(f"vavg_max_v = {means.max():.4f}")
    print(f"ripple_mv = {figures.peak_to_peak(t, vout, arguments.start, t[-1]) * 1e3:.2f}")
    if arguments.wells:
        print(f"vfwd_mv = {figures.forward_bias(t, _well_pairs(waves), arguments.start, t[-1]) * 1e3:.1f}")
        junctions = _well_junctions(waves, _vdd(arguments))
        print(f"vfwd_junction_mv = {figures.forward_bias(t, junctions, arguments.start, t[-1]) * 1e3:.1f}")
    _print_bursts(_packets(waves, _vdd(arguments)), arguments.start)


def _print_bursts(packets, start):
    """Packets from start on, the droops that drew them and the most packets that one droop drew."""
    bursts = figures.burst_lengths(packets[packets >= start], HALF_PERIOD)
    print(f"packets = {sum(bursts)}")
    print(f"droops = {len(bursts)}")
    if bursts:
        print(f"burst_max = {max(bursts)}")


def supply(arguments, waves):
    """Average currents and efficiency over whole skip periods."""
    vdd, t = _vdd(arguments), waves.time
    span = figures.whole_periods(_packets(waves, vdd), HALF_PERIOD, arguments.start, t[-1])
    if span is None:
        raise MeasureError("fewer than two skip periods after the start; run longer")
    start, stop = span
    print(f"window_us = {(stop - start) * 1e6:.4f}")
    ivdd = -figures.average(t, waves["i(vdd)"], start, stop)
    if arguments.leakage:
        leak = _liberty_leakage(arguments.leakage)
        print(f"ivdd_transistors_ua = {ivdd * 1e6:.4f}")
        print(f"ileak_liberty_ua = {leak * 1e6:.5f}")
        ivdd += leak
    print(f"ivdd_ua = {ivdd * 1e6:.4f}")
    for name in arguments.shares:
        print(f"i_{name}_ua = {figures.average(t, waves[f'i(v{name})'], start, stop) * 1e6:.4f}")
    if arguments.iload:
        pout = figures.average(t, waves["v(vout)"], start, stop) * arguments.iload
        print(f"eta_pct = {100 * pout / (vdd * ivdd):.3f}")


def _liberty_leakage(netlists):
    """Liberty leakage of the kit cells of netlists, the worst of the process's Liberty corners."""
    process = os.environ.get("SIGNOFF_PROCESS", "tt")
    if process not in LIBERTY:
        raise MeasureError(f"no Liberty file is named for process {process}")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
    counts = liberty.cell_counts(*netlists)
    return max(liberty.leakage_amps(kit / f"sg13g2_stdcell_{name}.lib", counts) for name in LIBERTY[process])


def powerdown(arguments, waves):
    """VDD current and the parked output over the last part of the run, plus the controller's Liberty leakage."""
    t = waves.time
    start = arguments.start if arguments.start else t[-1] - 0.2e-6
    transistors = -figures.average(t, waves["i(vdd)"], start, t[-1])
    leak = _liberty_leakage(arguments.cells)
    print(f"ivdd_transistors_ua = {transistors * 1e6:.5f}")
    print(f"ileak_liberty_ua = {leak * 1e6:.5f}")
    print(f"ivdd_ua = {(transistors + leak) * 1e6:.5f}")
    park = figures.average(t, waves["v(vout)"] - waves["v(vdd)"], start, t[-1])
    print(f"vpark_mv = {abs(park) * 1e3:.6f}")


COMMANDS = {"pdpulse": pdpulse, "powerdown": powerdown, "wakeup": wakeup, "regulation": regulation, "supply": supply}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure")
    parser.add_argument("bench", choices=sorted(COMMANDS))
    parser.add_argument("--file", help="waveform file (default: $SIGNOFF_DIR/BENCH.txt)")
    parser.add_argument("--until", type=float, help="time that the run must reach")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--release", type=float, default=0.5e-6, help="PD release time")
    parser.add_argument("--start", type=float, default=0.0, help="start of the measured window")
    parser.add_argument("--iload", type=float, default=0.0, help="load current for the efficiency")
    parser.add_argument("--shares", nargs="*", default=[], help="blocks with their own supply probe vNAME")
    parser.add_argument("--wells", action="store_true", help="print the pump's largest well forward bias")
    parser.add_argument("--cells", nargs="+", default=["build/spice/medboost_ctrl.spice", "build/cosim/medboost_ctrl_registers.v"],
                        help="the controller's kit-cell netlists, on transistors and in Icarus")
    parser.add_argument("--leakage", nargs="*", default=[],
                        help="netlists of cells that run in Icarus, whose Liberty leakage adds to the supply current")
    arguments = parser.parse_args(argv)
    path = Path(arguments.file) if arguments.file else Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{arguments.bench}.txt"
    try:
        waves = read_wrdata(path, until=arguments.until)
        COMMANDS[arguments.bench](arguments, waves)
    except MeasureError as error:
        print(f"measure {arguments.bench}: Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
