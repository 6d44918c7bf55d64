#!/usr/bin/env python3
"""Offset, ripple, ready order and trim code of the wake bench."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from cupchop import measure  # noqa: E402
from cupchop.benchio import main, vector  # noqa: E402

TRIM_PINS = [f"v(trim{bit})" for bit in range(6)]


def trim_code(record, vdd, at):
    time = vector(record, "time")
    bits = [float(np.interp(at, time, vector(record, pin))) > vdd / 2 for pin in TRIM_PINS]
    return sum(bit << index for index, bit in enumerate(bits))


def wake_figures(record, vdd):
    time = vector(record, "time")
    enable = vector(record, "v(en)")
    ready = vector(record, "v(ready)")
    cal = vector(record, "v(xdut.cal)")
    chop = vector(record, "v(xdut.chop)")
    differential = vector(record, "v(outp)") - vector(record, "v(outn)")

    wake_starts = measure.crossings(time, enable, vdd / 2, rising=True)
    wake_ends = list(measure.crossings(time, enable, vdd / 2, rising=False)) + [time[-1]]
    if len(wake_starts) != 2:
        raise measure.MeasureError(f"{len(wake_starts)} wakes in the record, 2 expected")

    margins, ripples, codes = [], [], []
    for start, end in zip(wake_starts, wake_ends):
        ready_at = measure.first_crossing(time, ready, vdd / 2, after=start)
        cal_end = measure.first_crossing(time, cal, vdd / 2, after=start, rising=False)
        if ready_at > end:
            raise measure.MeasureError(f"ready did not rise in the wake at {start * 1e6:.2f} us")
        margins.append(ready_at - cal_end)
        spans = measure.periods(time, chop, vdd, ready_at, end)
        ripples.append(measure.worst_ripple_mvpp(time, differential, spans))
        codes.append(trim_code(record, vdd, end - 10e-9))
        last_spans = spans

    return {
        "offset_uv": measure.offset_uv(time, differential, last_spans),
        "ripple_mvpp": max(ripples),
        "ready_after_cal_us": min(margins) * 1e6,
        "trim_code": codes[-1],
        "trim_code_first": codes[0],
    }


if __name__ == "__main__":
    main(wake_figures, "wake.raw")
