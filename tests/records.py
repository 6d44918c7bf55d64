"""Synthetic bench records with known answers, in the shape the benches write."""
import numpy as np

VDD = 1.2
STEP = 5e-9
CHOP_START = 12.25e-6  # first chopper edge, after calibration


def chop_wave(time, start=CHOP_START):
    """Chopper clock: low (phase A) from start, toggling every 1 us, low before start."""
    # the small term keeps edges on grid points from rounding one sample late at random
    phase = np.floor((time - start) / 1e-6 + 1e-6).astype(int) % 2 == 1
    return np.where(time >= start, np.where(phase, VDD, 0.0), 0.0)


def logic_step(time, at, rising=True):
    high = time >= at if rising else time < at
    return np.where(high, VDD, 0.0)


def gain_record(gain=20.0, tau=2e-6, ripple=2e-3, invert=False, stop=126.5e-6, level_gains=None):
    """The gain bench: 25, -25, 2.5, -2.5 mV, first-order settling from release, ripple at the chop rate.

    level_gains gives each of the four levels its own gain in place of gain.
    """
    time = np.arange(0, stop, STEP)
    enable_at, release, ready_at = 1e-6, CHOP_START, 30.25e-6
    changes = [54.5e-6, 78.5e-6, 102.5e-6]
    levels = [25e-3, -25e-3, 2.5e-3, -2.5e-3]
    source = np.select([time < changes[0], time < changes[1], time < changes[2]], levels[:3], levels[3])
    per_level = list(level_gains) if level_gains else [gain] * 4
    gains = np.select([time < changes[0], time < changes[1], time < changes[2]], per_level[:3], per_level[3])
    target = gains * source * (-1 if invert else 1)
    output = np.zeros_like(time)
    value = 0.0
    for index in range(1, time.size):
        if time[index] >= release:
            value += (target[index] - value) * STEP / tau
        output[index] = value
    chop = chop_wave(time)
    output += np.where(time >= release, ripple / 2 * np.sin(2 * np.pi * (time - CHOP_START) / 2e-6), 0.0)
    return {
        "time": time,
        "v(en)": logic_step(time, enable_at),
        "v(ready)": logic_step(time, ready_at),
        "v(xdut.chop)": chop,
        "v(xdut.cal)": logic_step(time, release, rising=False) * (time >= enable_at),
        "v(outp)": 0.6 + output / 2,
        "v(outn)": 0.6 - output / 2,
        "v(srcp)": 0.6 + source / 2,
        "v(srcn)": 0.6 - source / 2,
        "i(vdd)": np.full_like(time, -100e-6),
        "i(@n.xdut.xcore.xota.xptail.nsg13_lv_pmos[ids])": -24e-6 * (1 - np.exp(-np.clip(time - enable_at, 0, None) / 0.5e-6)),
        "v(xdut.xcore.o1p)": np.full_like(time, 0.75),
        "v(xdut.xcore.o1n)": np.full_like(time, 0.75),
    }


def wake_record(offset=10e-6, ripple=4e-3, tau=0.6e-6, step_at=40e-6, stop=72.5e-6, wakes=1):
    """The wake bench: output at 20 x 25 mV from release, a step to 0 mV, then offset and ripple.

    Ripple is a sine at the chopping rate, peak to peak as given; the step settles with tau.
    With wakes=2 the record holds a first wake that ends before the step, as in the rewake bench.
    """
    time = np.arange(0, stop, STEP)
    first_enable = 2e-6
    enable_at = first_enable if wakes == 1 else step_at + 3.5e-6
    release = enable_at + 11.25e-6
    ready_at = enable_at + 29.5e-6
    source = np.where(time < step_at, 25e-3, 0.0)
    target = 20 * source + 20 * offset
    output = np.where(time < step_at, target,
                      20 * offset + 0.5 * np.exp(-np.clip(time - step_at, 0, None) / tau))
    output = np.where(time >= release, output, 0.0)
    output = output + np.where(time >= release, ripple / 2 * np.sin(2 * np.pi * (time - release) / 2e-6), 0.0)
    enable = logic_step(time, first_enable)
    if wakes == 2:
        enable = np.where((time >= step_at - 1.5e-6) & (time < enable_at), 0.0, enable)
    chop = chop_wave(time, start=release)
    cal = np.where((time >= enable_at) & (time < release), VDD, 0.0)
    record = {
        "time": time,
        "v(en)": enable,
        "v(ready)": logic_step(time, ready_at),
        "v(xdut.chop)": chop,
        "v(xdut.cal)": cal,
        "v(outp)": 0.6 + output / 2,
        "v(outn)": 0.6 - output / 2,
        "v(srcp)": 0.6 + source / 2,
        "v(srcn)": 0.6 - source / 2,
    }
    for bit in range(6):
        record[f"v(trim{bit})"] = np.full_like(time, VDD if bit == 5 else 0.0)
    return record
