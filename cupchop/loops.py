"""Phase margin and bandwidth from AC records."""
import numpy as np

from .measure import MeasureError


def phase_margin(frequency, loop):
    """Phase margin in degrees of a loop gain whose low-frequency phase is near 0 (negative feedback)."""
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, no crossover to find")
    below = np.flatnonzero(magnitude <= 1)
    if below.size == 0:
        raise MeasureError("loop gain never falls to 1 in the swept range")
    index = below[0]
    phase = np.unwrap(np.angle(loop))
    if abs(phase[0]) > np.pi / 2:
        raise MeasureError(f"low-frequency loop phase {np.degrees(phase[0]):.0f} deg: the loop is not negative feedback")
    fraction = (0 - np.log(magnitude[index - 1])) / (np.log(magnitude[index]) - np.log(magnitude[index - 1]))
    crossing_phase = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return 180.0 + np.degrees(crossing_phase)


def bandwidth(frequency, magnitude, at):
    """Frequency where the magnitude falls 3 dB below its value at the reference frequency."""
    reference = np.interp(np.log(at), np.log(frequency), magnitude)
    above = frequency > at
    low = np.flatnonzero(above & (magnitude < reference / np.sqrt(2)))
    if low.size == 0:
        raise MeasureError("the response does not fall by 3 dB in the swept range")
    index = low[0]
    edge = reference / np.sqrt(2)
    fraction = (magnitude[index - 1] - edge) / (magnitude[index - 1] - magnitude[index])
    return float(np.exp(np.log(frequency[index - 1]) + fraction * (np.log(frequency[index]) - np.log(frequency[index - 1]))))
