"""Phase margin and bandwidth from AC records."""
import numpy as np

from .measure import MeasureError


def phase_margin(frequency, loop):
    """Phase margin in degrees at the unity crossing that follows the loop gain's peak.

    The loop gain is taken as minus the returned over the injected signal, so a negative-feedback
    loop has a phase near 0 where its gain is high. The bench's DC path makes the gain rise at
    low frequencies, so the search starts at the peak.
    """
    magnitude = np.abs(loop)
    peak = int(np.argmax(magnitude))
    if magnitude[peak] <= 1:
        raise MeasureError(f"loop gain peaks at {magnitude[peak]:.3g}, no crossover to find")
    below = np.flatnonzero(magnitude[peak:] <= 1)
    if below.size == 0:
        raise MeasureError("loop gain never falls to 1 in the swept range")
    index = peak + below[0]
    phase = np.unwrap(np.angle(loop[peak:index + 1]))
    if abs(phase[0]) > np.pi / 2:
        raise MeasureError(f"loop phase {np.degrees(phase[0]):.0f} deg at the gain peak: not negative feedback")
    fraction = (0 - np.log(magnitude[index - 1])) / (np.log(magnitude[index]) - np.log(magnitude[index - 1]))
    crossing = phase[-2] + fraction * (phase[-1] - phase[-2])
    return 180.0 - abs(np.degrees(crossing))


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
