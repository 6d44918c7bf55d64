#!/usr/bin/env python3
"""Datasheet plots from a signoff run of the IP: gain over corners, offsets, ripple, noise and the model."""
import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from cupchop import measure, rawfile  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def rows(values, name):
    """(where, value) of one row in a run's spec/values.csv."""
    with open(values) as handle:
        return [(row["where"], float(row["value"])) for row in csv.DictReader(handle) if row["row"] == name]


def corner_of(where):
    return next(corner for corner in sorted(CORNERS, key=len, reverse=True) if where.startswith(corner))


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def plot_gain(values, out):
    figure, axis = plt.subplots(figsize=(5.5, 3.2))
    for offset, (name, label) in enumerate((("gain", "gain, worst of full scale and 2.5 mV"),
                                             ("function", "full-scale error"))):
        found = rows(values, name)
        x = [CORNERS.index(corner_of(where)) + 0.12 * (offset - 0.5) for where, _ in found]
        y = [(value / 20 - 1) * 100 if name == "gain" else value for _, value in found]
        axis.plot(x, y, "o", label=label)
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("% (gain: against 20 V/V)")
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.legend(fontsize=8)
    axis.set_title("gain bench, vcm 0.3, 0.6 and 0.9 V, extracted core")
    save(figure, out)


def plot_offsets(values, out):
    figure, axis = plt.subplots(figsize=(5.5, 3.2))
    found = rows(values, "offset")
    x = [CORNERS.index(corner_of(where)) + np.random.default_rng(index).uniform(-0.15, 0.15)
         for index, (where, _) in enumerate(found)]
    axis.plot(x, [value for _, value in found], "o", alpha=0.7)
    for limit in (-20, 20):
        axis.axhline(limit, color="red", linewidth=0.8)
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("residual offset (uV)")
    axis.set_title(f"wake bench, {len(found)} runs: vcm 0.3 and 0.9 V, 4 samples")
    save(figure, out)


def plot_ripple(raw, out, vdd):
    """Differential output over the last whole chopper period at full scale before the step."""
    record = rawfile.read(raw)
    time = record["time"]
    differential = record["v(outp)"] - record["v(outn)"]
    source = record["v(srcp)"] - record["v(srcn)"]
    step, _ = measure.first_step(time, source, 0.0)
    spans = measure.periods(time, record["v(xdut.chop)"], vdd, 0.0, step)
    start, stop = spans[-1]
    inside = (time >= start) & (time <= stop)
    mean = measure.window_mean(time, differential, start, stop)
    figure, axis = plt.subplots(figsize=(5.5, 3.2))
    axis.plot((time[inside] - start) * 1e9, (differential[inside] - mean) * 1e3)
    axis.set_xlabel("time from the rising chopper edge (ns)")
    axis.set_ylabel("outp - outn less its mean (mV)")
    axis.set_title(f"one period at +25 mV, mean {mean * 1e3:.1f} mV")
    save(figure, out)


def plot_noise(raw, out, model_density):
    record = rawfile.read(raw)
    frequency = record["frequency"].real
    density = record["inoise_spectrum"].real
    figure, axis = plt.subplots(figsize=(5.5, 3.2))
    axis.plot(frequency / 1e3, density * 1e9, label="transistors, .noise, choppers held")
    if model_density:
        axis.axhline(model_density, color="tab:orange", linestyle="--", label="model")
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("input-referred (nV/rtHz)")
    axis.set_ylim(0, 1.3 * max(density.max() * 1e9, model_density or 0))
    axis.legend(fontsize=8, loc="lower right")
    axis.set_title("noise bench at ss_hot, beside the chopping frequency")
    save(figure, out)


def model_figures(log):
    figures = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def plot_model(logs, out):
    found = {corner: model_figures(log) for corner, log in logs}
    figure, axis = plt.subplots(figsize=(5.5, 3.2))
    x = np.arange(len(found))
    axis.plot(x, [f["model_gain_vv"] for f in found.values()], "s", label="model")
    axis.plot(x, [f["transistor_gain_vv"] for f in found.values()], "o", label="transistors, +25 mV")
    axis.set_xticks(x, list(found))
    axis.set_ylabel("gain (V/V)")
    axis.legend(fontsize=8)
    axis.set_title("model bench, extracted core")
    save(figure, out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", type=Path, help="spec/values.csv of the run")
    parser.add_argument("--wake", type=Path, help="a wake record at full scale")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--noise", type=Path, help="the noise record at ss_hot")
    parser.add_argument("--model-noise", type=float, help="the model's density at ss_hot, nV/rtHz")
    parser.add_argument("--model", nargs=2, action="append", metavar=("CORNER", "LOG"),
                        help="the model bench's output at one corner")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    arguments = parser.parse_args()
    if arguments.values:
        plot_gain(arguments.values, arguments.out / "gain_corners.png")
        plot_offsets(arguments.values, arguments.out / "offset.png")
    if arguments.wake:
        plot_ripple(arguments.wake, arguments.out / "ripple.png", arguments.vdd)
    if arguments.noise:
        plot_noise(arguments.noise, arguments.out / "noise.png", arguments.model_noise)
    if arguments.model:
        plot_model(arguments.model, arguments.out / "model.png")


if __name__ == "__main__":
    main()
