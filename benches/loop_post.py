#!/usr/bin/env python3
"""Phase margins and bandwidth of the loop bench."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from cupchop import rawfile  # noqa: E402
from cupchop.benchio import main, run_folder, vector  # noqa: E402
from cupchop.loops import bandwidth, phase_margin  # noqa: E402


def loop_gain(record, drive, returned):
    """Minus the returned over the injected signal; each side is a node or a (p, n) pair of nodes."""
    def signal(nodes):
        if isinstance(nodes, str):
            return vector(record, nodes)
        return vector(record, nodes[0]) - vector(record, nodes[1])
    return vector(record, "frequency").real, -signal(drive) / signal(returned)


def loop_figures(record, vdd):
    folder = run_folder()
    figures = {"pm_diff_deg": phase_margin(*loop_gain(record, ("v(o2p)", "v(o2n)"), ("v(fbsp)", "v(fbsn)")))}
    for figure, name, drive, returned in (("pm_cm1_deg", "loop_cm1.raw", "v(vcmc_drv)", "v(vcmc)"),
                                          ("pm_cm1_cal_deg", "loop_cm1_cal.raw", "v(vcmc_drv)", "v(vcmc)"),
                                          ("pm_cm2_deg", "loop_cm2.raw", "v(vcms_drv)", "v(vcms)")):
        figures[figure] = phase_margin(*loop_gain(rawfile.read(folder / name), drive, returned))
    figures["pm_cm_deg"] = min(figures["pm_cm1_deg"], figures["pm_cm1_cal_deg"], figures["pm_cm2_deg"])

    closed = rawfile.read(folder / "loop_closed.raw")
    gain = (vector(closed, "v(outp)") - vector(closed, "v(outn)")) / (vector(closed, "v(srcp)") - vector(closed, "v(srcn)"))
    figures["bw_khz"] = bandwidth(vector(closed, "frequency").real, np.abs(gain), at=10e3) / 1e3
    return figures


if __name__ == "__main__":
    main(loop_figures, "loop_diff.raw")
