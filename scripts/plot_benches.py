#!/usr/bin/env python3
"""Datasheet plots from the raw files of signoff sim runs of the wake, gain and acquire benches."""
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import acquire_post  # noqa: E402
from cupchop import measure, rawfile  # noqa: E402


def trim_code(record, vdd):
    return sum((record[f"v(trim{bit})"] > vdd / 2).astype(int) << bit for bit in range(6))


def finish(figure, axes, title, out):
    axes[-1].set_xlabel("time (us)")
    axes[0].set_title(title)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def plot_wake(raw, out, vdd, title):
    record = rawfile.read(raw)
    time = record["time"] * 1e6
    figure, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    axes[0].plot(time, (record["v(outp)"] - record["v(outn)"]) * 1e3)
    axes[0].set_ylabel("outp - outn (mV)")
    axes[1].plot(time, trim_code(record, vdd), drawstyle="steps-post")
    axes[1].set_ylabel("trim code")
    for name, label in (("v(en)", "en"), ("v(xdut.cal)", "cal"), ("v(ready)", "ready")):
        axes[2].plot(time, record[name], label=label)
    axes[2].set_ylabel("V")
    axes[2].legend(loc="upper right", fontsize=8)
    finish(figure, axes, title, out)


def plot_gain(raw, out, title):
    record = rawfile.read(raw)
    time = record["time"] * 1e6
    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    axes[0].plot(time, (record["v(outp)"] - record["v(outn)"]) * 1e3, label="output")
    axes[0].plot(time, (record["v(srcp)"] - record["v(srcn)"]) * 20e3, "--", label="20 x source")
    axes[0].set_ylabel("mV")
    axes[0].legend(loc="upper right", fontsize=8)
    axes[1].plot(time, (record["v(outp)"] + record["v(outn)"]) / 2, label="output common mode")
    axes[1].plot(time, (record["v(xdut.xcore.o1p)"] + record["v(xdut.xcore.o1n)"]) / 2, label="o1 common mode")
    axes[1].set_ylabel("V")
    axes[1].legend(loc="lower right", fontsize=8)
    finish(figure, axes, title, out)


def plot_edge(raws, out, title):
    """Pins and G2's internal outputs around the first chopper edge after ready, at full scale."""
    figure, axes = plt.subplots(len(raws), 1, figsize=(7, 2.6 * len(raws)), sharex=True, squeeze=False)
    axes = axes[:, 0]
    for axis, (label, raw, vdd) in zip(axes, raws):
        record = rawfile.read(raw)
        time = record["time"]
        ready = time[np.flatnonzero(record["v(ready)"] > vdd / 2)[0]]
        chop = record["v(xdut.chop)"] > vdd / 2
        edges = time[1:][chop[1:] != chop[:-1]]
        edge = edges[edges > ready][0]
        window = (time > edge - 0.1e-6) & (time < edge + 0.5e-6)
        shown = (time[window] - edge) * 1e9
        pins = record["v(outp)"] - record["v(outn)"]
        internal = record["v(xdut.xcore.o2p)"] - record["v(xdut.xcore.o2n)"]
        axis.plot(shown, internal[window] * 1e3, label="o2p - o2n")
        axis.plot(shown, pins[window] * 1e3, label="outp - outn")
        axis.set_ylabel(f"{label} (mV)")
        axis.legend(loc="lower right", fontsize=8)
    axes[-1].set_xlabel("time from the chopper edge (ns)")
    axes[0].set_title(title)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def plot_acquire(raw, out, vdd, title):
    """Sampled less static output after each connection, at the instants where sampling is allowed."""
    record = rawfile.read(raw)
    time = record["time"]
    error = (record["v(adcp)"] - record["v(adcn)"]) - (record["v(refp)"] - record["v(refn)"])
    allowed = acquire_post.sampling_allowed(time, record["v(chop)"], vdd)
    ready_at = measure.first_crossing(time, record["v(ready)"], vdd / 2)
    figure, axis = plt.subplots(figsize=(7, 3.4))
    for start, stop in acquire_post.acquisitions(time, record["v(acq)"], ready_at):
        window = (time >= start) & (time <= stop)
        shown = np.where(allowed[window], error[window] * 1e3, np.nan)
        axis.plot((time[window] - start) * 1e6, shown, label=f"from {start * 1e6:.2f} us")
    for level in (-0.5, 0.5):
        axis.axhline(level, color="grey", linewidth=0.8, linestyle="--")
    axis.set_ylim(-3, 12)
    axis.set_ylabel("sampled - static (mV)")
    axis.legend(fontsize=7)
    finish(figure, [axis], title, out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wake", type=Path)
    parser.add_argument("--gain", type=Path)
    parser.add_argument("--edge", nargs=3, action="append", metavar=("LABEL", "RAW", "VDD"),
                        help="a wake record with o2 saved, for the edge plot; give it once per corner")
    parser.add_argument("--acquire", type=Path, help="an acquire record")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--label", default="tt, schematic")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    if arguments.wake:
        plot_wake(arguments.wake, arguments.out / "wake.png", arguments.vdd, f"wake bench, {arguments.label}")
    if arguments.gain:
        plot_gain(arguments.gain, arguments.out / "gain.png", f"gain bench, {arguments.label}")
    if arguments.acquire:
        plot_acquire(arguments.acquire, arguments.out / "acquire.png", arguments.vdd,
                     f"ADC capacitors reset and reconnected at full scale, {arguments.label}")
    if arguments.edge:
        raws = [(label, Path(raw), float(vdd)) for label, raw, vdd in arguments.edge]
        plot_edge(raws, arguments.out / "edge.png", "output hold at a chopper edge, +25 mV, vcm 0.9 V, extracted core")


if __name__ == "__main__":
    main()
