#!/usr/bin/env python3
"""Long duty-cycled records of the model: reading errors over many wakes, linearity and the output spectrum."""
import argparse
import json
import sys
from pathlib import Path

import numpy as np
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parent))

import cupchop_model as model  # noqa: E402

SEED = 20261225
WAKES = 1000
# G1 and G2 offsets before calibration, one draw a wake. G1's sigma is read off the OTA offset
# at code 32 (8 samples at tt, -0.56 to 1.02 mV, sigma 0.54 mV), G2's is the 2 mV three-sigma of
# the hand estimate.
G1_OFFSET_SIGMA = 0.54e-3
G2_OFFSET_SIGMA = 2e-3 / 3
# Input chopper charge mismatch a side (a third of the hand estimate's 0.3 fC) and its
# (Ron + 50 ohm) x Cin, the chopper_in row's worst over the corners
INJECTION_SIGMA = 0.1e-15
INPUT_TIME_CONSTANT = 35.5e-9
# The SAR's comparator follows 4 clock cycles of G1 integrating its own offset onto o1.
INTEGRATION = 4 / model.CLOCK
# The ADC samples outside the blank and the 10 ns after it.
SAMPLE_GUARD = 10e-9
OFFSET_ROW = 20e-6
SPECTRUM_SECONDS = 4e-3
SPECTRUM_STEP = 12.5e-9


def load(path):
    return model.Parameters(**json.loads(Path(path).read_text()))


def sar_code(p, offset, rng):
    """The SAR's search with G1's own noise on every decision, bit by bit from the reset code."""
    sigma = p.noise_g1 * np.sqrt(1 / (2 * INTEGRATION))
    trim, probe = model.TRIM_RESET, model.TRIM_RESET
    for _ in range(model.SAR_BITS):
        residual = offset - (trim - model.TRIM_RESET) * p.trim_step
        keep = residual + rng.normal(0.0, sigma) > 0
        trim = (trim if keep else trim & ~probe) | (probe >> 1)
        probe >>= 1
    return trim


def sample_phase(rng, count):
    """Chopper phases where the ADC may sample: outside each blank and its guard."""
    half = model.CHOP_PERIOD / 2
    allowed = half - model.BLANK - SAMPLE_GUARD
    offset_in_half = model.BLANK + SAMPLE_GUARD + rng.uniform(0, allowed, count)
    which_half = rng.integers(0, 2, count)
    return (offset_in_half + which_half * half) / model.CHOP_PERIOD


def duty_cycled(p, rng, wakes=WAKES):
    """Wake, calibrate, sample once and sleep, over many wakes with a seeded input record.

    Each wake draws its own offsets and input, since sleeping clears every state that the next
    wake would see.
    """
    vin = rng.uniform(-model.FULL_SCALE, model.FULL_SCALE, wakes)
    g1_offset = rng.normal(0.0, G1_OFFSET_SIGMA, wakes)
    g2_offset = rng.normal(0.0, G2_OFFSET_SIGMA, wakes)
    injection = rng.normal(0.0, INJECTION_SIGMA, wakes)
    phase = sample_phase(rng, wakes)
    noise_rms = model.noise_density(p) * np.sqrt(np.pi / 2 * model.closed_loop_bandwidth(p))
    # A reading averaged over one chopper period loses the ripple, and its noise bandwidth
    # shrinks to that of the 2 us average.
    averaged_rms = model.noise_density(p) * np.sqrt(min(np.pi / 2 * model.closed_loop_bandwidth(p),
                                                        1 / (2 * model.CHOP_PERIOD)))

    rows = []
    for k in range(wakes):
        code = sar_code(p, g1_offset[k], rng)
        residual = g1_offset[k] - (code - model.TRIM_RESET) * p.trim_step
        gain_part = (model.gain(p, vin[k]) / 20 - 1) * vin[k]
        offset_part = (model.g2_offset_term(p, g2_offset[k])
                       + model.injection_term(p, injection[k], INPUT_TIME_CONSTANT))
        ripple_part = model.ripple_wave(p, residual, phase[k]) / 20
        noise_part = rng.normal(0.0, noise_rms) * model.gain(p, vin[k]) / 20
        averaged_noise = rng.normal(0.0, averaged_rms) * model.gain(p, vin[k]) / 20
        rows.append((vin[k], code, residual, gain_part, offset_part, ripple_part, noise_part,
                     averaged_noise))
    names = ("vin", "code", "residual", "gain", "offset", "ripple", "noise", "averaged_noise")
    table = {name: np.array([row[i] for row in rows]) for i, name in enumerate(names)}
    table["error"] = table["gain"] + table["offset"] + table["ripple"] + table["noise"]
    table["averaged_error"] = table["gain"] + table["offset"] + table["averaged_noise"]
    return table


def linearity(p, points=101):
    """Static transfer over full scale, and its deviation from the end-point line."""
    vin = np.linspace(-model.FULL_SCALE, model.FULL_SCALE, points)
    out = np.array([model.gain(p, v) * v for v in vin])
    line = np.polyval(np.polyfit(vin[[0, -1]], out[[0, -1]], 1), vin)
    return vin, out, (out - line) / (out[-1] - out[0]) * 100


def output_record(p, rng, vin=10e-3):
    """Output of one long awake stretch: signal, ripple of a typical residual, noise in the loop's band."""
    count = int(SPECTRUM_SECONDS / SPECTRUM_STEP)
    time = np.arange(count) * SPECTRUM_STEP
    residual = p.trim_step / 4
    bandwidth = model.closed_loop_bandwidth(p)
    white = rng.normal(0.0, model.noise_density(p) * np.sqrt(1 / (2 * SPECTRUM_STEP)), count)
    b, a = signal.butter(1, bandwidth, fs=1 / SPECTRUM_STEP)
    noise = signal.lfilter(b, a, white)
    g = model.gain(p, vin)
    out = g * (vin + noise) + model.ripple_wave(p, residual, time / model.CHOP_PERIOD)
    return time, out


def report(p, table, lin, spectrum, tones):
    error_uv = table["error"] * 1e6
    parts = {name: table[name] * 1e6 for name in ("gain", "offset", "ripple", "noise")}
    frequency, density = spectrum
    band = (frequency >= 1e3) & (frequency <= 10e3)
    tone = np.argmin(np.abs(frequency - 1 / model.CHOP_PERIOD))
    codes = table["code"]
    return {
        "wakes": int(table["vin"].size),
        "error_mean_uv": float(error_uv.mean()),
        "error_sigma_uv": float(error_uv.std()),
        "error_worst_uv": float(np.abs(error_uv).max()),
        "error_p99_uv": float(np.percentile(np.abs(error_uv), 99)),
        **{f"{name}_worst_uv": float(np.abs(values).max()) for name, values in parts.items()},
        **{f"{name}_sigma_uv": float(values.std()) for name, values in parts.items()},
        "averaged_error_sigma_uv": float(table["averaged_error"].std() * 1e6),
        "averaged_error_worst_uv": float(np.abs(table["averaged_error"]).max() * 1e6),
        # readings whose error beside the gain's lies outside the offset row's 20 uV
        "single_beyond_20uv": int(np.sum(np.abs(table["error"] - table["gain"]) > OFFSET_ROW)),
        "averaged_beyond_20uv": int(np.sum(np.abs(table["averaged_error"] - table["gain"]) > OFFSET_ROW)),
        "residual_worst_uv": float(np.abs(table["residual"]).max() * 1e6),
        "codes_at_end": int(np.sum((codes == 0) | (codes == 2 ** model.SAR_BITS - 1))),
        "inl_worst_pct_fs": float(np.abs(lin[2]).max()),
        "gain_full_scale_vv": float(model.gain(p)),
        "gain_small_signal_vv": float(model.gain(p, 1e-6)),
        "output_noise_1_10khz_uv_rthz": float(np.sqrt(density[band].mean()) * 1e6),
        "input_noise_1_10khz_nv_rthz": float(np.sqrt(density[band].mean()) / model.gain(p, 10e-3) * 1e9),
        "model_noise_nv_rthz": float(model.noise_density(p) * 1e9),
        "chopper_tone_mv_rms": float(np.sqrt(tones[tone]) * 1e3),
    }


def plot(table, lin, spectrum, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(11, 3.2))
    axes[0].hist(table["error"] * 1e6, bins=40, color="tab:blue")
    axes[0].set_xlabel("reading error, input-referred (uV)")
    axes[0].set_ylabel("wakes")
    axes[1].plot(lin[0] * 1e3, lin[2] * 1e4, color="tab:green")
    axes[1].set_xlabel("input (mV)")
    axes[1].set_ylabel("deviation from end-point line (ppm FS)")
    frequency, density = spectrum
    keep = frequency > 0
    axes[2].loglog(frequency[keep], np.sqrt(density[keep]) * 1e6, color="tab:red", linewidth=0.6)
    axes[2].set_xlabel("frequency (Hz)")
    axes[2].set_ylabel("output density (uV/rtHz)")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("parameters", help="parameters.json written by the model bench")
    parser.add_argument("--json", help="write the figures here")
    parser.add_argument("--plot", help="write the records' plot here")
    args = parser.parse_args()

    p = load(args.parameters)
    rng = np.random.default_rng(SEED)
    table = duty_cycled(p, rng)
    lin = linearity(p)
    time, out = output_record(p, rng)
    frequency, density = signal.welch(out, fs=1 / SPECTRUM_STEP, nperseg=2 ** 16)
    _, tones = signal.welch(out, fs=1 / SPECTRUM_STEP, nperseg=2 ** 16, scaling="spectrum")
    figures = report(p, table, lin, (frequency, density), tones)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.json:
        Path(args.json).write_text(json.dumps(figures, indent=1) + "\n")
    if args.plot:
        plot(table, lin, (frequency, density), args.plot)


if __name__ == "__main__":
    main()
