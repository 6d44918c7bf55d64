#!/usr/bin/env python3
"""Gain, full-scale error, settling, power and start-up of the gain bench."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from cupchop import measure  # noqa: E402
from cupchop.benchio import main, vector  # noqa: E402

TAIL = 4
TAIL_CURRENT = "i(@n.xdut.xcore.xota.xptail.nsg13_lv_pmos[ids])"
LEVELS = (25e-3, -25e-3, 2.5e-3, -2.5e-3)


def segment_means(time, differential, chop, vdd, source, ready_at):
    """Mean differential output over the last TAIL whole periods of each input level."""
    found = measure.segments(time, source)
    if [round(value * 1e4) for _, _, value in found] != [round(level * 1e4) for level in LEVELS]:
        levels = ", ".join(f"{value * 1e3:.2f}" for _, _, value in found)
        raise measure.MeasureError(f"input levels {levels} mV, not the bench's schedule")
    means = []
    for start, stop, value in found:
        spans = measure.periods(time, chop, vdd, max(start, ready_at), stop)
        if len(spans) < TAIL:
            raise measure.MeasureError(f"level {value * 1e3:.2f} mV holds {len(spans)} whole periods")
        means.append(measure.window_mean(time, differential, spans[-TAIL][0], spans[-1][1]))
    return found, means


def startup_time(record, time, start, stop, enable_at):
    """Enable until the G1 tail current is within 5 % and the o1 and output common modes within 20 mV of final."""
    tail = abs(vector(record, TAIL_CURRENT))
    o1_cm = (vector(record, "v(xdut.xcore.o1p)") + vector(record, "v(xdut.xcore.o1n)")) / 2
    out_cm = (vector(record, "v(outp)") + vector(record, "v(outn)")) / 2
    inside = np.ones(time.size, dtype=bool)
    for signal, band in ((tail, None), (o1_cm, 20e-3), (out_cm, 20e-3)):
        final = measure.window_mean(time, signal, start, stop)
        inside &= np.abs(signal - final) <= (0.05 * final if band is None else band)
    return measure.entry_time(time, inside, enable_at, hold=0.5e-6) - enable_at


def gain_figures(record, vdd):
    time = vector(record, "time")
    enable = vector(record, "v(en)")
    chop = vector(record, "v(xdut.chop)")
    differential = vector(record, "v(outp)") - vector(record, "v(outn)")
    source = vector(record, "v(srcp)") - vector(record, "v(srcn)")

    enable_at = measure.first_crossing(time, enable, vdd / 2)
    ready_at = measure.first_crossing(time, vector(record, "v(ready)"), vdd / 2, after=enable_at)
    half_period_error = measure.half_period_error(time, chop, vdd, ready_at, time[-1])
    found, means = segment_means(time, differential, chop, vdd, source, ready_at)
    levels = [value for _, _, value in found]
    full_scale = (means[0] - means[1]) / (levels[0] - levels[1])
    small_signal = (means[2] - means[3]) / (levels[2] - levels[3])
    fs_error = max(abs(means[index] / (measure.GAIN * levels[index]) - 1) for index in (0, 1))

    first_stop = found[0][1]
    grid = measure.period_grid(time, chop, vdd, enable_at, first_stop)
    settle = measure.settle_time(time, differential, grid, enable_at)

    startup = startup_time(record, time, grid[-TAIL][0], grid[-1][1], enable_at)

    after_ready = measure.periods(time, chop, vdd, ready_at, time[-1])
    power = measure.mean_power_uw(time, vector(record, "i(vdd)"), vdd, after_ready[0][0], after_ready[-1][1])

    return {
        "gain_vv": measure.worst_gain([full_scale, small_signal]),
        "gain_fs_vv": full_scale,
        "gain_ss_vv": small_signal,
        "fs_error_pct": fs_error * 100,
        "settle_us": settle * 1e6,
        "ready_us": (ready_at - enable_at) * 1e6,
        "ready_margin_us": (ready_at - enable_at - settle) * 1e6,
        "power_uw": power,
        "startup_us": startup * 1e6,
        "half_period_error_ns": half_period_error * 1e9,
    }


if __name__ == "__main__":
    main(gain_figures, "gain.raw")
