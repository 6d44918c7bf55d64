#!/usr/bin/env python3
"""Offset, ripple, ready order and trim code of the wake and rewake benches."""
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
    """Figures of the last wake in the record: the wake bench has one, the rewake bench two."""
    time = vector(record, "time")
    enable = vector(record, "v(en)")
    chop = vector(record, "v(xdut.chop)")
    differential = vector(record, "v(outp)") - vector(record, "v(outn)")
    source = vector(record, "v(srcp)") - vector(record, "v(srcn)")

    start = measure.crossings(time, enable, vdd / 2, rising=True)
    if start.size == 0:
        raise measure.MeasureError("en never rises")
    start = start[-1]
    if np.any(measure.crossings(time, enable, vdd / 2, rising=False) > start):
        raise measure.MeasureError("en falls in the last wake")
    ready_at = measure.first_crossing(time, vector(record, "v(ready)"), vdd / 2, after=start)
    cal_end = measure.first_crossing(time, vector(record, "v(xdut.cal)"), vdd / 2, after=start, rising=False)

    half_period_error = measure.half_period_error(time, chop, vdd, ready_at, time[-1])
    step = measure.first_step(time, source, after=ready_at)
    spans = measure.periods(time, chop, vdd, ready_at, time[-1])
    settled = measure.settled_periods(time, differential, spans, after=step[1] if step else ready_at)
    before_step = [span for span in spans if step is None or span[1] <= step[0]]
    ripple_spans = sorted(set(before_step) | set(settled))

    return {
        "offset_uv": measure.offset_uv(time, differential, settled),
        "ripple_mvpp": measure.worst_ripple_mvpp(time, differential, ripple_spans),
        "ready_after_cal_us": (ready_at - cal_end) * 1e6,
        "trim_code": trim_code(record, vdd, time[-1]),
        "half_period_error_ns": half_period_error * 1e9,
    }


if __name__ == "__main__":
    main(wake_figures, sys.argv[1] if len(sys.argv) > 1 else "wake.raw")
