import numpy as np

from .waveform import MeasureError


def _inside(t, start, stop):
    if not start < stop:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s is empty")
    if start < t[0] or stop > t[-1] * (1 + 1e-9):
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s reaches outside the run ({t[0]:.4g} to {t[-1]:.4g} s)")


def _segment(t, v, start, stop):
    """The samples inside [start, stop], with both ends interpolated."""
    inner = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inner], [stop]))
    return times, np.interp(times, t, v)


def average(t, v, start, stop):
    """Time average of v over [start, stop] (trapezoidal, so uneven steps weigh right)."""
    _inside(t, start, stop)
    times, values = _segment(t, v, start, stop)
    return float(np.trapezoid(values, times) / (stop - start))


def peak_to_peak(t, v, start, stop):
    _inside(t, start, stop)
    _, values = _segment(t, v, start, stop)
    return float(values.max() - values.min())


def window_averages(t, v, start, stop, length, points=200):
    """Averages over windows of the given length whose starts run evenly from start to stop - length."""
    _inside(t, start, stop)
    if length > stop - start:
        raise MeasureError(f"a {length:.4g} s window does not fit in {start:.4g} to {stop:.4g} s")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    starts = np.linspace(start, stop - length, points)
    return (np.interp(starts + length, t, integral) - np.interp(starts, t, integral)) / length


def rising_crossing(t, v, level, after=None):
    """First time v rises through level, after the given time; None if it never does."""
    begin = 0 if after is None else int(np.searchsorted(t, after))
    below = v[begin:] < level
    rises = np.nonzero(below[:-1] & ~below[1:])[0]
    if not rises.size:
        return None
    k = begin + rises[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def settle_time(t, v, low, high, start):
    """Time from start until v enters [low, high] and stays there to the end of the run.

    None when the last sample is outside the band, since the run then never shows it settled."""
    if not low < high:
        raise MeasureError(f"the band {low:g} to {high:g} is empty")
    if start < t[0] or start >= t[-1]:
        raise MeasureError(f"the start {start:.4g} s lies outside the run")
    after = t >= start
    times, values = t[after], v[after]
    outside = (values < low) | (values > high)
    if outside[-1]:
        return None
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    level = low if values[last] < low else high
    step = values[last + 1] - values[last]
    entry = times[last] + (level - values[last]) * (times[last + 1] - times[last]) / step if step else times[last + 1]
    return float(entry - start)


def edges(t, v, level):
    """Times at which v crosses level, in either direction."""
    above = v > level
    k = np.nonzero(above[:-1] != above[1:])[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def transitions(t, v, low, high):
    """Times at which v completes a swing from below low to above high or back, each taken where it
    crosses the level it enters; a bounce that stays between the two levels is not a transition."""
    if not low < high:
        raise MeasureError(f"the levels {low:g} and {high:g} leave no band between them")
    zone = np.where(v < low, -1, np.where(v > high, 1, 0))
    outside = np.nonzero(zone)[0]
    if not outside.size:
        return np.array([])
    zones = zone[outside]
    k = outside[np.nonzero(zones[1:] != zones[:-1])[0] + 1]
    level = np.where(zone[k] > 0, high, low)
    return t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1])


def burst_lengths(packet_times, clock_half_period):
    """Numbers of packets in each run of packets on consecutive clock edges."""
    times = np.sort(np.asarray(packet_times, dtype=float))
    if not times.size:
        return []
    gaps = np.diff(times) > 1.5 * clock_half_period
    return [len(run) for run in np.split(times, np.nonzero(gaps)[0] + 1)]


def whole_periods(packet_times, clock_half_period, start, stop):
    """The span from the first to the last burst start inside [start, stop], so it holds whole skip periods."""
    times = np.sort(np.asarray(packet_times, dtype=float))
    if not times.size:
        return None
    first = np.concatenate(([True], np.diff(times) > 1.5 * clock_half_period))
    starts = times[first & (times >= start) & (times <= stop)]
    if starts.size < 2:
        return None
    return float(starts[0]), float(starts[-1])


def forward_bias(t, wells, start, stop):
    """Largest forward bias over [start, stop] of the (anode, cathode) pairs, each a pair of sampled voltages."""
    _inside(t, start, stop)
    worst = -np.inf
    for anode, cathode in wells:
        _, values = _segment(t, anode - cathode, start, stop)
        worst = max(worst, float(values.max()))
    return worst
