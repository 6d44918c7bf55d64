"""Behavioural model of cupchop: gain, offset, ripple, noise and settling (model/records.py runs its long records)."""
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "circuits"))

from gen_cap_array import CFB_UNITS, CIN_UNITS  # noqa: E402

BOLTZMANN = 1.380649e-23
CLOCK = 8e6
CHOP_PERIOD = 16 / CLOCK
BLANK = 2 / CLOCK
SOURCE_RESISTANCE = 50.0
FULL_SCALE = 25e-3
SWING = 0.5  # differential output at which gain2_swing is read
# wake sequence in clock cycles after en: two synchroniser flops, then the step counter
RELEASE_CYCLES = 2 + 89
SAR_BITS = 6
TRIM_RESET = 32


@dataclass
class Parameters:
    """Figures of the blocks at one corner, as the model bench measures them."""

    unit_cap: float  # one cap_cmim unit of the drawn array, F
    cross_in: float  # the other side's input plate onto a virtual ground, F
    cross_fb: float  # the other side's feedback plate onto a virtual ground, F
    vg_cap: float  # virtual ground to AC ground, G1's input included, F
    gm1: float  # G1 differential transconductance, S
    gain1_db: float  # G1 open-loop gain with its own output resistance alone
    c_o1: float  # capacitance that the o1 reset discharges, per side, F
    gm2: float  # G2 differential transconductance, S
    c_g2: float  # G2 gate to AC ground, Cc left out, F
    gain2_db: float  # G2 open-loop gain into its loads
    gain2_swing: float  # share of G2's gain left at 0.5 V differential output
    miller: float  # G2 Miller capacitor, F
    trim_step: float  # input-referred offset per trim code at G1, V
    noise_g1: float  # G1 input-referred density beside the chopping frequency, V/rtHz
    temp: float  # C
    vdd: float


# Gain

def input_cap(p):
    """Cin by unit count, less the other side's plate, which drives the node in antiphase."""
    return CIN_UNITS * p.unit_cap - p.cross_in


def feedback_cap(p):
    """Cfb by unit count, less the other side's feedback plate."""
    return CFB_UNITS * p.unit_cap - p.cross_fb


def total_cap(p):
    """Everything on one virtual ground: both plates of the own side, cross plates and parasitics."""
    return CIN_UNITS * p.unit_cap + CFB_UNITS * p.unit_cap + p.cross_in + p.cross_fb + p.vg_cap


def feedback_factor(p):
    """Share of the output that reaches the virtual ground through Cfb."""
    return feedback_cap(p) / total_cap(p)


def g1_output_conductance(p):
    """G1's own output conductance, from its gain and gm."""
    return p.gm1 / 10 ** (p.gain1_db / 20)


def switched_load(p):
    """The o1 reset after every chopper edge discharges C_o1 twice a period, a resistor of 1/(2 fchop C_o1)."""
    return 2 * p.c_o1 / CHOP_PERIOD


def g1_gain(p):
    """G1 into its output conductance and the switched load."""
    return p.gm1 / (g1_output_conductance(p) + switched_load(p))


def g2_gain(p, output=0.0):
    """G2's gain falls with the output swing, taken as quadratic through its figure at 0.5 V."""
    return 10 ** (p.gain2_db / 20) * (1 - (1 - p.gain2_swing) * (output / SWING) ** 2)


def loop_gain(p, output=0.0):
    """DC loop gain of the chopped loop: G1, G2 and the capacitive feedback."""
    return feedback_factor(p) * g1_gain(p) * g2_gain(p, output)


def o2_load(p):
    """o2 carries Cfb and, through Cc, the G2 gate, which floats while CH_OUT is open."""
    return feedback_cap(p) + p.miller * p.c_g2 / (p.miller + p.c_g2)


def o2_recovery(p):
    """The floating gate follows o2 through Cc, so G2 restores o2 with gm2 Cc/(Cc + C_g2)."""
    return o2_load(p) * (p.miller + p.c_g2) / (p.gm2 * p.miller)


def closed_loop_bandwidth(p):
    """Unity-gain frequency gm1/(2 pi Cc) times the feedback factor."""
    return feedback_factor(p) * p.gm1 / (2 * np.pi * p.miller)


def chopper_term(p):
    """Gain lost in each half period to what is left of the o2 dip when the hold closes.

    Each edge recharges Cfb by twice the output from o2, the blank lets o2 recover for 250 ns,
    and the rest decays with the closed-loop time constant inside the half period.
    """
    tau = 1 / (2 * np.pi * closed_loop_bandwidth(p))
    dip = 2 * feedback_cap(p) / o2_load(p)
    left = dip * np.exp(-BLANK / o2_recovery(p))
    return left * tau / (CHOP_PERIOD / 2)


def gain(p, vin=FULL_SCALE):
    """Closed-loop gain at an input: the capacitor ratio, the finite loop gain and the chopper term."""
    ideal = input_cap(p) / feedback_cap(p)
    closed = ideal
    # the loop gain depends on the output it produces
    for _ in range(20):
        closed = ideal / (1 + 1 / loop_gain(p, closed * vin)) * (1 - chopper_term(p))
    return closed


# Offset and ripple

def g2_offset_term(p, vos2):
    """G2's offset on the switched o1 capacitance asks G1 for 2 fchop C_o1 Vos2, referred to the shunt."""
    at_g1 = switched_load(p) * vos2 / p.gm1
    return at_g1 * total_cap(p) / input_cap(p)


def injection_term(p, charge_mismatch, time_constant):
    """Input chopper charge left when the blank ends, averaged over the half period it decays in."""
    step = charge_mismatch / input_cap(p) * np.exp(-BLANK / time_constant)
    return step * time_constant / (CHOP_PERIOD / 2)


def residual_g1_offset(p, offset):
    """Offset left at G1 once the SAR has subtracted its code: the SAR keeps the last code below the offset."""
    code = np.clip(np.floor(offset / p.trim_step) + TRIM_RESET, 0, 2 ** SAR_BITS - 1)
    return offset - (code - TRIM_RESET) * p.trim_step, code


def ripple_pp(p, residual, hold_step=0.0):
    """G1's residual offset, chopped by CH_OUT, ramps the Miller integrator outside the blank."""
    return p.gm1 * np.abs(residual) * (CHOP_PERIOD / 2 - BLANK) / p.miller + np.abs(hold_step)


def ripple_wave(p, residual, phase):
    """Differential ripple at chopper phase 0..1: a triangle held flat through each blank."""
    half = CHOP_PERIOD / 2
    t = (np.asarray(phase) % 1.0) * CHOP_PERIOD
    in_half = t % half
    sign = np.where(t < half, 1.0, -1.0)
    ramp = np.clip(in_half - BLANK, 0, None)
    amplitude = ripple_pp(p, residual)
    return sign * (amplitude * ramp / (half - BLANK) - amplitude / 2)


# Noise

def noise_density(p):
    """Input-referred white density: G1 through Ctot/Cin, and the two 50 ohm source resistors."""
    g1 = p.noise_g1 * total_cap(p) / input_cap(p)
    source = np.sqrt(4 * BOLTZMANN * (p.temp + 273.15) * 2 * SOURCE_RESISTANCE)
    return np.hypot(g1, source)


# Settling

def release_time():
    """en to the release of the resets, from the wake sequence."""
    return RELEASE_CYCLES / CLOCK


def settle_time(p, tolerance=1e-3):
    """Release plus the single-pole settling of the closed loop to the tolerance."""
    tau = 1 / (2 * np.pi * closed_loop_bandwidth(p))
    return release_time() + tau * np.log(1 / tolerance)


def summary(p):
    """The model's figures at one corner."""
    return {
        "gain_vv": gain(p),
        "loop_gain": loop_gain(p),
        "loop_gain_full_scale": loop_gain(p, gain(p) * FULL_SCALE),
        "chopper_term": chopper_term(p),
        "o2_recovery_ns": o2_recovery(p) * 1e9,
        "feedback_factor": feedback_factor(p),
        "bandwidth_khz": closed_loop_bandwidth(p) / 1e3,
        "settle_us": settle_time(p) * 1e6,
        "ripple_half_step_mvpp": ripple_pp(p, p.trim_step / 2) * 1e3,
        "noise_nv_rthz": noise_density(p) * 1e9,
        "g2_term_uv_per_mv": g2_offset_term(p, 1e-3) * 1e6,
    }

