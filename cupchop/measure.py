"""Figures of the wake and gain benches, from transient records.

Every figure is taken over whole chopping periods, between consecutive rising
edges of the chopper clock, so the chopping ripple averages out of means.
"""
import numpy as np

GAIN = 20.0
CHOP_PERIOD = 2e-6


class MeasureError(ValueError):
    pass


def crossings(time, signal, level, rising=True):
    """Times where signal crosses level in one direction, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    y0, y1 = signal[index], signal[index + 1]
    return t0 + (level - y0) * (t1 - t0) / (y1 - y0)


def first_crossing(time, signal, level, after=0.0, rising=True):
    found = crossings(time, signal, level, rising)
    found = found[found >= after]
    if found.size == 0:
        edge = "rise" if rising else "fall"
        raise MeasureError(f"no {edge} through {level:g} after {after * 1e6:.3f} us")
    return found[0]


def window_mean(time, signal, start, stop):
    """Time average of a piecewise-linear record over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start * 1e6:.3f} to {stop * 1e6:.3f} us lies outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.interp(t, time, signal)
    return np.trapezoid(y, t) / (stop - start)


def window_peak_to_peak(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    y = np.concatenate((signal[inside], np.interp([start, stop], time, signal)))
    return float(y.max() - y.min())


def periods(time, chop, vdd, start, stop):
    """Whole chopping periods (start, end) lying inside [start, stop]."""
    edges = crossings(time, chop, vdd / 2, rising=True)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        raise MeasureError(f"no whole chopping period between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    spans = np.diff(edges)
    if np.any(np.abs(spans - CHOP_PERIOD) > 0.05 * CHOP_PERIOD):
        raise MeasureError(f"chopping periods of {spans.min() * 1e6:.3f} to {spans.max() * 1e6:.3f} us, not 2 us")
    return list(zip(edges[:-1], edges[1:]))


def half_period_error(time, chop, vdd, start, stop, tolerance=1e-9):
    """Largest distance of a chopper half period from 1 us between start and stop.

    Fails beyond tolerance: a late clock edge leaves a residual G1 offset in the output mean.
    """
    edges = np.sort(np.concatenate((crossings(time, chop, vdd / 2, rising=True),
                                    crossings(time, chop, vdd / 2, rising=False))))
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        raise MeasureError(f"no whole chopper half period between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    error = np.abs(np.diff(edges) - CHOP_PERIOD / 2)
    worst = float(error.max())
    if worst > tolerance:
        at = edges[int(np.argmax(error)) + 1]
        raise MeasureError(f"a chopper half period ending at {at * 1e6:.4f} us is off 1 us by {worst * 1e9:.2f} ns")
    return worst


def period_grid(time, chop, vdd, enable, stop):
    """Periods from enable to stop: the chopper's own, extended back to enable in whole periods."""
    chopped = periods(time, chop, vdd, enable, stop)
    first = chopped[0][0]
    count = int(np.floor((first - enable) / CHOP_PERIOD + 1e-9))
    before = [(first - (k + 1) * CHOP_PERIOD, first - k * CHOP_PERIOD) for k in reversed(range(count))]
    return before + chopped


def offset_uv(time, differential, spans, count=8):
    """Input-referred offset: mean output over the first count whole periods, divided by the gain."""
    if len(spans) < count:
        raise MeasureError(f"{len(spans)} whole periods after ready, {count} needed")
    start, stop = spans[0][0], spans[count - 1][1]
    return window_mean(time, differential, start, stop) / GAIN * 1e6


def first_step(time, source, after):
    """(start, stop) of the first change of a piecewise-constant input after a time, or None."""
    found = segments(time, source)
    for (_, stop, _), (start, _, _) in zip(found, found[1:]):
        if stop >= after:
            return stop, start
    return None


def settled_periods(time, differential, spans, after, count=8, tolerance_uv=2.0):
    """The last count whole periods after a time, once the output has settled.

    The mean of the first half and of the second half must agree within tolerance_uv
    input-referred, or the record is too short for an offset reading. At reltol 1e-3 the
    period means of a settled output still step by up to 2 uV, so a finer check would judge
    the simulator rather than the circuit.
    """
    later = [span for span in spans if span[0] >= after]
    if len(later) < count:
        raise MeasureError(f"{len(later)} whole periods after {after * 1e6:.3f} us, {count} needed")
    chosen = later[-count:]
    half = count // 2
    early = window_mean(time, differential, chosen[0][0], chosen[half - 1][1])
    late = window_mean(time, differential, chosen[half][0], chosen[-1][1])
    drift_uv = abs(late - early) / GAIN * 1e6
    if drift_uv > tolerance_uv:
        raise MeasureError(f"the output has not settled: its mean moves {drift_uv:.2f} uV input-referred")
    return chosen


def worst_ripple_mvpp(time, differential, spans):
    """Largest peak-to-peak of the differential output in any one whole period."""
    if not spans:
        raise MeasureError("no whole period to take ripple over")
    return max(window_peak_to_peak(time, differential, a, b) for a, b in spans) * 1e3


def settle_time(time, differential, spans, enable, tolerance=1e-3, tail=4):
    """Enable until every later period mean lies within tolerance of the mean of the last tail periods."""
    if len(spans) <= tail:
        raise MeasureError(f"{len(spans)} periods, more than {tail} needed to settle against")
    means = np.array([window_mean(time, differential, a, b) for a, b in spans])
    final = means[-tail:].mean()
    band = tolerance * abs(final)
    if band == 0:
        raise MeasureError("final value is zero, so a relative band has no meaning")
    outside = np.flatnonzero(np.abs(means - final) > band)
    if outside.size == 0:
        return spans[0][1] - enable
    last = outside[-1]
    if last >= len(spans) - tail:
        raise MeasureError("the output has not settled within the record")
    return spans[last][1] - enable


def entry_time(time, inside, after, hold):
    """First time at or after 'after' from which a condition holds for at least 'hold' seconds."""
    start = None
    for moment, ok in zip(time, inside):
        if moment < after:
            continue
        if not ok:
            start = None
        elif start is None:
            start = moment
        elif moment - start >= hold:
            return start
    raise MeasureError(f"the condition never holds for {hold * 1e6:.2f} us after {after * 1e6:.3f} us")


def worst_gain(gains, nominal=GAIN):
    """The gain farthest from nominal, sign kept, so a swapped phase reads negative."""
    gains = list(gains)
    if not gains:
        raise MeasureError("no gain to pick from")
    return max(gains, key=lambda gain: abs(gain - nominal))


def segments(time, level, step=0.5e-3, edge=50e-9):
    """(start, stop, value) of the intervals where a piecewise-constant input holds still.

    Changes closer than edge belong to one source step; neighbours closer than step in value merge.
    """
    jumps = np.flatnonzero(np.abs(np.diff(level)) > 1e-9)
    changes = []
    for index in jumps:
        if changes and time[index] - changes[-1][1] <= edge:
            changes[-1][1] = time[index + 1]
        else:
            changes.append([time[index], time[index + 1]])
    starts = [time[0]] + [stop for _, stop in changes]
    stops = [start for start, _ in changes] + [time[-1]]
    merged = []
    for start, stop in zip(starts, stops):
        if stop <= start:
            continue
        inside = (time >= start) & (time <= stop)
        value = float(np.median(level[inside]))
        if merged and abs(merged[-1][2] - value) < step:
            merged[-1] = (merged[-1][0], stop, merged[-1][2])
        else:
            merged.append((start, stop, value))
    return merged


def mean_power_uw(time, supply_current, vdd, start, stop):
    """Mean power drawn from the supply pin; ngspice gives a source's current flowing into its + node."""
    return -window_mean(time, supply_current, start, stop) * vdd * 1e6
