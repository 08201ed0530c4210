import numpy as np

from measure import figures
from measure.waveform import MeasureError

CLOCK_FREQUENCY = 20e6
TABLE_STEP = 0.1
# half periods left out at the start of the ramp, while the pump's inner nodes catch up
SETTLING = 3


def _next_crossing(crossings, starts, limit):
    """For each start, the first crossing later than it and within limit; NaN where there is none."""
    found = np.full(len(starts), np.nan)
    for k, start in enumerate(starts):
        later = crossings[(crossings > start) & (crossings < start + limit)]
        if later.size:
            found[k] = later[0]
    return found


def rising(t, v, level):
    above = v > level
    k = np.nonzero(~above[:-1] & above[1:])[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def timing(waves, vdd, deck):
    """Phase, strobe and comparator delays after each CLK edge, and the comparator's threshold.

    deck holds the pump deck's times: the tap ramp's start (ttap), en's fall (tend) and the first flip (tflip)."""
    tap_start, ramp_stop, flips = deck["ttap"], deck["tend"], (deck["tflip"] - 5e-9, deck["tflip"] + 80e-9)
    t = waves.time
    half = 0.5 / CLOCK_FREQUENCY
    clock = figures.edges(t, waves["v(clk)"], vdd / 2)
    clock = clock[(clock > tap_start) & (clock < t[-1] - half)]
    if clock.size < 8:
        raise MeasureError(f"{clock.size} CLK edges after {tap_start * 1e9:g} ns; the run is too short")
    strobe = _next_crossing(rising(t, waves["v(strobe)"], vdd / 2), clock, half)
    if np.isnan(strobe).any():
        raise MeasureError("a CLK edge made no strobe")

    pumping = clock < ramp_stop
    phase1 = _next_crossing(figures.edges(t, waves["v(p1)"], vdd / 2), clock[pumping], half)
    phase2 = _next_crossing(figures.edges(t, waves["v(p2)"], vdd / 2), clock[pumping], half)
    if np.isnan(phase1).any() or np.isnan(phase2).any():
        raise MeasureError("a CLK edge with en high moved no phase")
    result = {
        "phase_delay": float(np.mean((phase1 + phase2) / 2 - clock[pumping])),
        "strobe_delay": float(np.mean(strobe - clock)),
    }

    # decisions on a flipped tap: each one moves the output
    flipped = (clock > flips[0]) & (clock < flips[1])
    decided = _next_crossing(figures.edges(t, waves["v(cmp)"], vdd / 2), strobe[flipped], half)
    if not flipped.any() or np.isnan(decided).any():
        raise MeasureError(f"{int(np.isnan(decided).sum())} of {decided.size} flipped decisions left the output where it was")
    result["comparator_delay"] = float(np.mean(decided - strobe[flipped]))

    # threshold on the slow tap ramp: the input at each strobe against the decision that follows
    ramp = strobe[pumping]
    difference = np.interp(ramp, t, waves["v(inp)"] - waves["v(inn)"])
    decision = np.interp(ramp + 0.8 * half, t, waves["v(cmp)"]) > vdd / 2
    if decision.all() or not decision.any():
        raise MeasureError("the comparator's decision never changes on the tap ramp")
    last_low = np.nonzero(~decision)[0][-1]
    first_high = np.nonzero(decision)[0][0]
    low, high = sorted((last_low, first_high))
    result["comparator_offset"] = float(np.mean(difference[low:high + 1]))
    return result, clock[pumping]


def pump(waves, vdd, deck):
    """VOUT, its slope, and the pump's output and supply current, flat out, over each half period of the ramp.

    deck holds the ramp's start (tramp), bend (tbend) and end (tend)."""
    t = waves.time
    edges = figures.edges(t, waves["v(clk)"], vdd / 2)
    supply = -(waves["i(vvin)"] + waves["i(vdrv)"])
    rows = []
    for start, stop in ((deck["tramp"], deck["tbend"]), (deck["tbend"], deck["tend"])):
        inside = edges[(edges >= start) & (edges <= stop)][SETTLING:]
        if inside.size < 4:
            raise MeasureError("fewer than three half periods on a part of the VOUT ramp")
        for begin, end in zip(inside[:-1], inside[1:]):
            slope = (np.interp(end, t, waves["v(vout)"]) - np.interp(begin, t, waves["v(vout)"])) / (end - begin)
            rows.append((figures.average(t, waves["v(vout)"], begin, end), slope,
                         figures.average(t, waves["i(vhold)"], begin, end), figures.average(t, supply, begin, end)))
    return np.array(rows)


def output_capacitance(rows, span=0.3):
    """The pump's own capacitance at VOUT, from the step of the output current where the ramp's slope changes.

    Each part of the ramp is fitted with a line near the bend; a capacitance C takes C times the slope from
    the held source, so the lines part at the bend by C times the change of slope."""
    slopes = np.unique(np.round(rows[:, 1], -3))
    fast, slow = rows[rows[:, 1] > rows[:, 1].mean()], rows[rows[:, 1] <= rows[:, 1].mean()]
    if len(fast) < 3 or len(slow) < 3 or slopes.size < 2:
        raise MeasureError("the VOUT ramp needs two parts of different slope")
    bend = (fast[:, 0].max() + slow[:, 0].min()) / 2
    near = lambda part: part[np.abs(part[:, 0] - bend) <= span]
    lines = [np.polyfit(near(part)[:, 0], near(part)[:, 2], 1) for part in (fast, slow)]
    step = np.polyval(lines[1], bend) - np.polyval(lines[0], bend)
    capacitance = float(step / (fast[:, 1].mean() - slow[:, 1].mean()))
    held = rows[:, [0, 2, 3]].copy()
    held[:, 1] += capacitance * rows[:, 1]
    return held, capacitance


def idle_supply(waves, start):
    """Clock driver and comparator current with the phases at rest, from start to the end of the run."""
    t = waves.time
    driver = -figures.average(t, waves["i(vdrv)"], start, t[-1])
    comparator = -figures.average(t, waves["i(vcmp)"], start, t[-1])
    return driver, comparator


def table(rows, step=TABLE_STEP):
    """The characteristic every step volts over the span of rows (VOUT, output current, supply current), interpolated."""
    rows = rows[np.argsort(rows[:, 0])]
    volts = np.arange(np.ceil(rows[0, 0] / step) * step, rows[-1, 0], step)
    if volts.size < 2:
        raise MeasureError(f"the ramp spans {rows[0, 0]:.3f} to {rows[-1, 0]:.3f} V, less than two points of the table")
    return np.column_stack([volts, np.interp(volts, rows[:, 0], rows[:, 1]), np.interp(volts, rows[:, 0], rows[:, 2])])


def packet_time_constant(waves, vdd, clock, phase_delay, band=(2.2, 2.5)):
    """Time constant of a packet's arrival at VOUT after its phase edge, from the packet's mean arrival time.

    The current through the held VOUT carries a steady part (the ramp's charging of the output node), taken
    from the last 5 ns of each half period and left out."""
    t, current = waves.time, waves["i(vhold)"]
    half = 0.5 / CLOCK_FREQUENCY
    delays = []
    for edge in clock[(np.interp(clock, t, waves["v(vout)"]) > band[0]) & (np.interp(clock, t, waves["v(vout)"]) < band[1])]:
        if edge + half > t[-1]:
            continue
        times = np.linspace(edge, edge + half - 5e-9, 400)
        packet = np.interp(times, t, current) - figures.average(t, current, edge + half - 5e-9, edge + half)
        charge = np.trapezoid(packet, times)
        if charge > 0:
            delays.append(np.trapezoid(packet * (times - edge), times) / charge)
    if len(delays) < 4:
        raise MeasureError(f"only {len(delays)} packets between {band[0]} and {band[1]} V")
    constant = float(np.mean(delays)) - phase_delay
    if constant <= 0:
        raise MeasureError(f"packets arrive {-constant * 1e9:.2f} ns before their phase edge on average")
    return constant


def divider(waves, deck, tap_current=10e-9, settled=100e-9):
    """Ratio, resistance, time constants and series capacitance of the running divider, the park switch's
    resistance, and the bench's load capacitor at this corner.

    deck holds the held VOUT (vheld), the tap current's step (tstep) and the VOUT step (tcharge)."""
    t, tap, vout = waves.time, waves["v(tap)"], waves["v(vout)"]
    vheld, step_time, charge_time = deck["vheld"], deck["tstep"], deck["tcharge"]
    if t[-1] < charge_time + settled:
        raise MeasureError("the divider run ends too soon after the VOUT step")
    before = np.interp(step_time - 10e-9, t, tap)
    ratio = before / vheld
    resistance = vheld / -np.interp(step_time - 10e-9, t, waves["i(vout)"])

    # tap charged by a current step: a first-order rise to its final value
    final = np.interp(charge_time - 10e-9, t, tap)
    rise = final - before
    if rise <= 0:
        raise MeasureError("the tap did not rise under the injected current")
    reached = figures.rising_crossing(t, tap, before + (1 - np.exp(-1)) * rise, after=step_time)
    late = np.interp(charge_time - 10e-9 - (charge_time - step_time) / 5, t, tap)
    if reached is None or final - late > 0.02 * rise:
        raise MeasureError("the tap has not settled before the VOUT step; lengthen the run")

    # fast VOUT step: the tap follows through the capacitors after a short lag, and the source gives their charge
    jump = np.interp(charge_time + settled, t, vout) - np.interp(charge_time, t, vout)
    start = np.interp(charge_time, t, tap)
    follow = np.interp(charge_time + settled, t, tap) - start
    if jump <= 0 or follow <= 0:
        raise MeasureError("the tap does not follow the VOUT step")
    lagged = figures.rising_crossing(t, tap, start + (1 - np.exp(-1)) * follow, after=charge_time)
    charge = -figures.average(t, waves["i(vout)"], charge_time, charge_time + settled) * settled
    charge -= settled * (vheld + jump) / resistance
    park = 0.05 / -figures.average(t, waves["i(vparked)"], step_time - 100e-9, step_time - 10e-9)
    load = -figures.average(t, waves["i(vload)"], charge_time, charge_time + settled) * settled / jump
    return {
        "divider_ratio": float(ratio),
        "divider_coupling": float(follow / jump),
        "divider_resistance": float(resistance),
        "divider_time_constant": float(reached - step_time),
        "divider_lag": float(lagged - charge_time - 0.5e-9),
        "divider_capacitance": float(charge / jump),
        "divider_tap_resistance": float(rise / tap_current),
        "park_resistance": float(park),
        "load_capacitance": float(load),
    }


def write_params(path, scalars, points, source):
    """The model's include file: scalar parameters and the pump table (volts, output and supply current)."""
    lines = [f"// generated by the model bench (python3 -m model) from {source}; make model copies the tt file here",
             f"localparam real clock_frequency = {CLOCK_FREQUENCY:.6g};",
             f"localparam int pump_points = {len(points)};"]
    for name, column in (("pump_volts", 0), ("pump_amps", 1), ("pump_supply_amps", 2)):
        values = ", ".join(f"{value:.6g}" for value in points[:, column])
        lines.append(f"real {name} [0:pump_points-1] = '{{{values}}};")
    for name, value in scalars.items():
        if not np.isfinite(value):
            raise MeasureError(f"the parameter {name} is not a finite number")
        lines.append(f"localparam real {name} = {value:.6g};")
    path.write_text("\n".join(lines) + "\n")
