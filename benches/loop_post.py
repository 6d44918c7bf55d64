#!/usr/bin/env python3
"""Phase margins and bandwidth of the loop bench."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from cupchop import rawfile  # noqa: E402
from cupchop.benchio import main, run_folder, vector  # noqa: E402
from cupchop.loops import bandwidth, phase_margin  # noqa: E402


def loop_figures(record, vdd):
    folder = run_folder()
    differential = record
    frequency = vector(differential, "frequency").real
    drive = vector(differential, "v(outp)") - vector(differential, "v(outn)")
    returned = vector(differential, "v(fbsp)") - vector(differential, "v(fbsn)")
    figures = {"pm_diff_deg": phase_margin(frequency, -drive / returned)}

    for figure, name, drive, returned in (("pm_cm1_deg", "loop_cm1.raw", "v(vcmc_drv)", "v(vcmc)"),
                                          ("pm_cm1_cal_deg", "loop_cm1_cal.raw", "v(vcmc_drv)", "v(vcmc)"),
                                          ("pm_cm2_deg", "loop_cm2.raw", "v(vcms_drv)", "v(vcms)")):
        cm = rawfile.read(folder / name)
        figures[figure] = phase_margin(vector(cm, "frequency").real, -vector(cm, drive) / vector(cm, returned))
    figures["pm_cm_deg"] = min(figures["pm_cm1_deg"], figures["pm_cm1_cal_deg"], figures["pm_cm2_deg"])

    closed = rawfile.read(folder / "loop_closed.raw")
    gain = (vector(closed, "v(outp)") - vector(closed, "v(outn)")) / (vector(closed, "v(srcp)") - vector(closed, "v(srcn)"))
    figures["bw_khz"] = bandwidth(vector(closed, "frequency").real, np.abs(gain), at=10e3) / 1e3
    return figures


if __name__ == "__main__":
    main(loop_figures, "loop_diff.raw")
