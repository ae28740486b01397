"""Noise figure"""

import math

import numpy as np
from scipy.constants import Boltzmann, zero_Celsius

from ladder.errors import MeasurementError
from ladder.sparams import value_at, worst_max

REFERENCE_KELVIN = 290.0
NOISE_BAND_HZ = (2e9, 10e9)

# Allow the input noise to sit this far below the source's own noise, because
# the simulator's Boltzmann constant may differ from the SI value in its last digits.
SOURCE_TOLERANCE = 1e-6


def noise_figure_db(inoise_v_per_rthz, source_ohm, temp_c):
    noise = np.asarray(inoise_v_per_rthz, dtype=float)
    if not np.all(np.isfinite(noise)) or np.any(noise < 0):
        raise MeasurementError("input noise density holds a value that is negative or not finite")
    if not math.isfinite(source_ohm) or source_ohm <= 0:
        raise MeasurementError(f"source resistance {source_ohm} is not positive")
    if not math.isfinite(temp_c) or temp_c + zero_Celsius <= 0:
        raise MeasurementError(f"temperature {temp_c} C is not a physical temperature")

    # compute source noise at both temperatures
    source_noise = 4 * Boltzmann * (temp_c + zero_Celsius) * source_ohm
    reference_noise = 4 * Boltzmann * REFERENCE_KELVIN * source_ohm

    # refuse noise below the source's own
    power = noise ** 2
    short = power < source_noise * (1 - SOURCE_TOLERANCE)
    if np.any(short):
        ratio = float(np.min(power / source_noise))
        raise MeasurementError(
            f"input noise is {ratio:.6g} times the noise of a {source_ohm:g} ohm source at {temp_c:g} C; "
            "the amplifier looks noiseless, so the source is not what the deck claims"
        )

    excess = np.maximum(power - source_noise, 0.0)
    figure = 10 * np.log10(1 + excess / reference_noise)
    return float(figure) if figure.ndim == 0 else figure


def nf_figures(freq, vn, source_ohm, temp_c):
    figure = noise_figure_db(vn, source_ohm, temp_c)
    if np.ndim(figure) != 1:
        raise MeasurementError("noise figures need a noise density per frequency")
    return {
        "nf_max_db": worst_max(freq, figure, *NOISE_BAND_HZ),
        "nf_2g_db": value_at(freq, figure, 2e9),
        "nf_6g_db": value_at(freq, figure, 6e9),
        "nf_10g_db": value_at(freq, figure, 10e9),
    }
