"""Loop and port impedances"""

import numpy as np

from ladder.errors import MeasurementError
from ladder.sparams import check_frequency, window, worst_min


def _check_impedance(freq, z):
    freq = np.asarray(freq, dtype=float)
    z = np.asarray(z, dtype=complex)
    if freq.ndim != 1 or z.shape != freq.shape:
        raise MeasurementError(f"sweep of {freq.shape} points against impedance of {z.shape}")
    check_frequency(freq)
    if not np.all(np.isfinite(z)):
        raise MeasurementError("impedance holds a value that is not finite")
    return freq, z


def series_resonances(freq, z):
    freq, z = _check_impedance(freq, z)
    reactance = z.imag
    resistance = z.real

    # find reactance going from negative to positive
    crossings = []
    for index in np.nonzero((reactance[:-1] < 0) & (reactance[1:] >= 0))[0]:
        fraction = -reactance[index] / (reactance[index + 1] - reactance[index])
        frequency = freq[index] + fraction * (freq[index + 1] - freq[index])
        real = resistance[index] + fraction * (resistance[index + 1] - resistance[index])
        crossings.append((float(frequency), float(real)))
    return crossings


def least_loop_resistance(freq, z):
    crossings = series_resonances(freq, z)
    if crossings:
        return min(real for _, real in crossings), True
    return float(np.min(np.real(z))), False


def least_real_at(freq, values, f_lo, f_hi):
    # least real part in the window, and where it lies
    least = worst_min(freq, values.real, f_lo, f_hi)
    inside = window(freq, freq, f_lo, f_hi)
    return least, float(inside[np.argmin(window(freq, values.real, f_lo, f_hi))])


def least_conductance(freq, z, f_lo, f_hi):
    freq, z = _check_impedance(freq, z)
    if np.any(z == 0):
        raise MeasurementError("impedance is zero, so it has no admittance")
    return least_real_at(freq, 1 / z, f_lo, f_hi)


def least_resistance(freq, z, f_lo, f_hi):
    freq, z = _check_impedance(freq, z)
    return least_real_at(freq, z, f_lo, f_hi)
