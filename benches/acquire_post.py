#!/usr/bin/env python3
"""Acquisition time of the ADC's sampling capacitors, against the core with a static load."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from cupchop import measure  # noqa: E402
from cupchop.benchio import main, vector  # noqa: E402

FULL_SCALE = 0.5
TOLERANCE = 1e-3 * FULL_SCALE
ACQUISITIONS = 4
# The hold opens a little before chop crosses vdd/2 and recloses about 8 ns after the blank, and
# the pins then settle with the ADC on them, so no sample is taken over this span of each edge.
GUARD = (-5e-9, 300e-9)


def acquisitions(time, control, ready_at):
    """Connect and disconnect times of the sampling switches after ready."""
    starts = measure.crossings(time, control, 0.5, rising=True)
    stops = measure.crossings(time, control, 0.5, rising=False)
    windows = []
    for start in starts[starts > ready_at]:
        later = stops[stops > start]
        if later.size:
            windows.append((start, later[0]))
    if len(windows) != ACQUISITIONS:
        raise measure.MeasureError(f"{len(windows)} whole acquisitions after ready, {ACQUISITIONS} expected")
    return windows


def sampling_allowed(time, chop, vdd):
    """False over GUARD around each chopper edge."""
    edges = np.concatenate([measure.crossings(time, chop, vdd / 2, rising=True),
                            measure.crossings(time, chop, vdd / 2, rising=False)])
    allowed = np.ones(time.size, dtype=bool)
    for edge in edges:
        allowed &= ~((time >= edge + GUARD[0]) & (time <= edge + GUARD[1]))
    return allowed


def acquisition_time(time, error, allowed, start, stop):
    """Connection until the error stays within TOLERANCE at every allowed instant to the end."""
    inside = (time >= start) & (time <= stop) & allowed
    window_time, window_error = time[inside], np.abs(error[inside])
    if window_error[-1] > TOLERANCE:
        raise measure.MeasureError(
            f"acquisition at {start * 1e6:.3f} us still {window_error[-1] * 1e3:.2f} mV off at its end")
    outside = np.flatnonzero(window_error > TOLERANCE)
    if outside.size == 0:
        return 0.0
    return window_time[outside[-1] + 1] - start


def acquire_figures(record, vdd):
    time = vector(record, "time")
    enable = vector(record, "v(en)")
    chop = vector(record, "v(chop)")
    sampled = vector(record, "v(adcp)") - vector(record, "v(adcn)")
    static = vector(record, "v(refp)") - vector(record, "v(refn)")

    enable_at = measure.first_crossing(time, enable, vdd / 2)
    ready_at = measure.first_crossing(time, vector(record, "v(ready)"), vdd / 2, after=enable_at)
    # Both cores share the controls, so the chopper's timing cannot enter the difference. The
    # half periods are printed, not judged: a switch event just before a clock edge can move the
    # controller's edge by up to 1 ns here (doc/failures.rst, 'Chopper edges from the oscillator').
    half_period_error = measure.half_period_error(time, chop, vdd, ready_at, time[-1], tolerance=np.inf)
    error = sampled - static

    allowed = sampling_allowed(time, chop, vdd)
    times, errors_1us = [], []
    for start, stop in acquisitions(time, vector(record, "v(acq)"), ready_at):
        times.append(acquisition_time(time, error, allowed, start, stop))
        errors_1us.append(abs(np.interp(start + 1e-6, time, error)))

    return {
        "acquire_us": max(times) * 1e6,
        "acquire_best_us": min(times) * 1e6,
        "error_1us_mv": max(errors_1us) * 1e3,
        "static_mv": measure.window_mean(time, static, ready_at, time[-1]) * 1e3,
        "half_period_error_ns": half_period_error * 1e9,
    }


if __name__ == "__main__":
    main(acquire_figures, "acquire.raw")
