import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure import figures
from measure.__main__ import BAND
from measure.waveform import MeasureError

from . import characterise
from .simulate import Runner, deck_params, wakeup_schedule

# deck and the vectors it writes; the wake-up keeps the tap, decision and strobe to set a decision beside the model's
PUMP = ("bench/model_pump.spice", "v(clk) v(p1) v(p2) v(strobe) v(cmp) v(inp) v(inn) v(vout) i(vhold) i(vvin) i(vdrv) i(vcmp)")
DIVIDER = ("bench/model_divider.spice", "v(vout) v(tap) i(vout) i(vparked) i(vload)")
WAKEUP = ("bench/model_wakeup.spice", "v(vout) v(ready) v(pd) i(vdd) v(xdut.tap) v(xdut.cmp) v(xdut.strobe) v(xdut.p1) v(clk)")

VREF = 0.6
WINDOW = 1e-6
# the corner of the model's row (the specification compares the model with the transistors at typical)
COMPARED = "tt"


def characterise_blocks(runner, vdd):
    pump, deck = runner.spice("pump", *PUMP), deck_params(PUMP[0])
    scalars, pumping = characterise.timing(pump, vdd, deck)
    rows, scalars["output_capacitance"] = characterise.output_capacitance(characterise.pump(pump, vdd, deck))
    driver, comparator = characterise.idle_supply(pump, deck["tend"] + 25e-9)
    rows[:, 2] -= driver
    points = characterise.table(rows)
    scalars["packet_time_constant"] = characterise.packet_time_constant(pump, vdd, pumping, scalars["phase_delay"])
    scalars["running_supply_current"] = driver + comparator

    divider = runner.spice("divider", *DIVIDER)
    scalars.update(characterise.divider(divider, deck_params(DIVIDER[0])))

    at = lambda volts: float(np.interp(volts, points[:, 0], points[:, 1]))
    print(f"pump_1v5_ua = {at(1.5) * 1e6:.3f}")
    print(f"pump_2v15_ua = {at(2.15) * 1e6:.3f}")
    print(f"pump_2v4_ua = {at(2.4) * 1e6:.3f}")
    print(f"output_capacitance_pf = {scalars['output_capacitance'] * 1e12:.4f}")
    print(f"pump_supply_2v4_ua = {float(np.interp(2.4, points[:, 0], points[:, 2])) * 1e6:.3f}")
    print(f"packet_time_constant_ns = {scalars['packet_time_constant'] * 1e9:.3f}")
    print(f"phase_delay_ns = {scalars['phase_delay'] * 1e9:.3f}")
    print(f"strobe_delay_ns = {scalars['strobe_delay'] * 1e9:.3f}")
    print(f"comparator_delay_ns = {scalars['comparator_delay'] * 1e9:.3f}")
    print(f"comparator_offset_mv = {scalars['comparator_offset'] * 1e3:.3f}")
    print(f"divider_ratio = {scalars['divider_ratio']:.5f}")
    print(f"divider_coupling = {scalars['divider_coupling']:.5f}")
    print(f"divider_mohm = {scalars['divider_resistance'] * 1e-6:.4f}")
    print(f"divider_time_constant_us = {scalars['divider_time_constant'] * 1e6:.4f}")
    print(f"divider_lag_ns = {scalars['divider_lag'] * 1e9:.3f}")
    print(f"divider_capacitance_pf = {scalars['divider_capacitance'] * 1e12:.4f}")
    print(f"park_resistance_ohm = {scalars['park_resistance']:.1f}")
    print(f"load_pf = {scalars['load_capacitance'] * 1e12:.3f}")
    print(f"running_supply_ua = {scalars['running_supply_current'] * 1e6:.3f}")
    print(f"threshold_v = {(VREF + scalars['comparator_offset']) / scalars['divider_ratio']:.4f}")
    scalars.pop("divider_tap_resistance")
    load = scalars.pop("load_capacitance")
    return scalars, points, load


def wakeup_figures(waves, vdd, release, supply):
    """Wake-up time, VOUT when READY rises, and the average, ripple and supply current over the run's last microsecond."""
    t, vout = waves.time, waves["v(vout)"]
    settled = figures.settle_time(t, vout, *BAND, release)
    if settled is None:
        print(f"note: {waves.path.name}: vout is outside {BAND[0]} to {BAND[1]} V at the end; its wake-up time is the run's length")
    start = t[-1] - WINDOW
    if settled is None or start < release + settled:
        print(f"note: {waves.path.name}: vout settles inside the last microsecond, so its average and ripple include the wake-up")
    ready = figures.rising_crossing(t, waves["v(ready)"], vdd / 2, after=release)
    if ready is None:
        raise MeasureError(f"{waves.path}: ready never rises after release")
    return {
        "t_wake_us": (t[-1] - release if settled is None else settled) * 1e6,
        "settled": settled is not None,
        "t_ready_us": (ready - release) * 1e6,
        "vready_v": float(np.interp(ready, t, vout)),
        "vavg_v": figures.average(t, vout, start, t[-1]),
        "ripple_mv": figures.peak_to_peak(t, vout, start, t[-1]) * 1e3,
        "ivdd_ua": supply(start, t[-1]) * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model")
    parser.add_argument("--params", type=Path, help="also copy the include file written here")
    arguments = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, cells = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        vdd, corner = float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"model: Error: {missing} is not set; run it as a signoff command bench", file=sys.stderr)
        return 1
    runner = Runner(folder, header, cells)
    try:
        scalars, points, load = characterise_blocks(runner, vdd)
        params = folder / "medboost_params.svh"
        characterise.write_params(params, scalars, points, f"the {corner} block runs of the model bench")
        if arguments.params:
            arguments.params.write_text(params.read_text())

        wakeup = deck_params(WAKEUP[0])
        release, stop = wakeup["trelease"], wakeup["tstop"]
        measured = None
        if corner == COMPARED:
            transistors = runner.spice("wakeup", *WAKEUP)
            if transistors.time[-1] < stop * (1 - 1e-6):
                raise MeasureError(f"the transistor wake-up ends at {transistors.time[-1] * 1e6:.3f} us, short of {stop * 1e6:.3f} us")
            spice_supply = lambda start, stop: -figures.average(transistors.time, transistors["i(vdd)"], start, stop)
            measured = wakeup_figures(transistors, vdd, release, spice_supply)

        program = runner.compile(folder, load_capacitance=load)
        model = runner.schedule(program, "model", vdd, stop, wakeup_schedule(release, wakeup["iload"]), vref=VREF)
        model_supply = lambda start, stop: (np.interp(stop, model.time, model["supply"])
                                            - np.interp(start, model.time, model["supply"])) / (stop - start)
        modelled = wakeup_figures(model, vdd, release, model_supply)
    except MeasureError as error:
        print(f"model: Error: {error}", file=sys.stderr)
        return 1

    for name in modelled:
        if name != "settled":
            print(f"{name} = {modelled[name]:.4f}")
            if measured:
                print(f"{name.rsplit('_', 1)[0]}_transistors_{name.rsplit('_', 1)[1]} = {measured[name]:.4f}")
    if not measured:
        print(f"note: the transistor wake-up runs at {COMPARED} only, where the model's row compares; at {corner} the wakeup bench's figures stand beside the model's")
    elif modelled["settled"] and measured["settled"]:
        error = abs(modelled["t_wake_us"] - measured["t_wake_us"]) / measured["t_wake_us"]
        print(f"wakeup_error_pct = {error * 100:.2f}")
    else:
        print("note: a wake-up that does not settle within the run has no time to compare, so wakeup_error_pct is left out")
    print(f"cpu_s = {runner.cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
