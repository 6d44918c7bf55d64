#!/usr/bin/env python3
"""Input-referred noise density beside the chopping frequency, from the noise bench."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from cupchop import measure  # noqa: E402
from cupchop.benchio import main, vector  # noqa: E402

BANDS = ((490e3, 499e3), (501e3, 510e3))


def noise_figures(record, vdd):
    frequency = vector(record, "frequency").real
    density = vector(record, "inoise_spectrum").real
    means = []
    for low, high in BANDS:
        inside = (frequency >= low) & (frequency <= high)
        if inside.sum() < 5:
            raise measure.MeasureError(f"{inside.sum()} points between {low:g} and {high:g} Hz")
        means.append(density[inside].mean())
    return {"en_nv_rthz": sum(means) / len(means) * 1e9}


if __name__ == "__main__":
    main(noise_figures, "noise.raw")
