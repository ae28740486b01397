"""S-parameter figures"""

import numpy as np

from ladder.errors import MeasurementError

EDGE_TOLERANCE = 1e-9
BAND_HZ = (1e9, 12e9)
STABILITY_BAND_HZ = (0.1e9, 40e9)


# Sweep checks

def check_frequency(freq):
    if len(freq) < 2:
        raise MeasurementError(f"{len(freq)} points, at least 2 needed")
    if not np.all(np.isfinite(freq)) or np.any(np.diff(freq) <= 0):
        raise MeasurementError("sweep is not finite and strictly increasing")


def _check_sweep(freq, values):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or values.shape != freq.shape:
        raise MeasurementError(f"sweep of {freq.shape} points against values of {values.shape}")
    check_frequency(freq)
    if np.any(np.isnan(values)):
        raise MeasurementError(f"values hold NaN at {freq[np.isnan(values)][0]:g}")
    return freq, values


def _check_real(values):
    if np.iscomplexobj(values):
        raise MeasurementError("worst-case pick of complex values; pass a real quantity")


def _two_port(s):
    s = np.asarray(s)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise MeasurementError(f"S has shape {s.shape}, expected (N, 2, 2)")
    return s


# Equations

def db(x):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(x))


def delta(s):
    s = _two_port(s)
    return s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]


def rollett_k(s):
    s = _two_port(s)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    numerator = 1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta(s)) ** 2
    with np.errstate(divide="ignore"):
        return numerator / (2 * np.abs(s12 * s21))


# Windows and picks

def window(freq, values, f_lo, f_hi):
    freq, values = _check_sweep(freq, values)
    if not f_lo < f_hi:
        raise MeasurementError(f"window {f_lo:g} to {f_hi:g} is empty")
    low_slack = EDGE_TOLERANCE * abs(f_lo)
    high_slack = EDGE_TOLERANCE * abs(f_hi)

    # check the data reach both edges
    if freq[0] > f_lo + low_slack or freq[-1] < f_hi - high_slack:
        raise MeasurementError(
            f"window {f_lo:g} to {f_hi:g} is not covered by data from {freq[0]:g} to {freq[-1]:g}"
        )

    inside = (freq >= f_lo - low_slack) & (freq <= f_hi + high_slack)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"window {f_lo:g} to {f_hi:g} holds {np.count_nonzero(inside)} points")
    return values[inside]


def worst_max(freq, values, f_lo, f_hi):
    _check_real(values)
    return float(np.max(window(freq, values, f_lo, f_hi)))


def worst_min(freq, values, f_lo, f_hi):
    _check_real(values)
    return float(np.min(window(freq, values, f_lo, f_hi)))


def value_at(freq, values, f):
    freq, values = _check_sweep(freq, values)
    tolerance = EDGE_TOLERANCE * abs(f)
    if f < freq[0] - tolerance or f > freq[-1] + tolerance:
        raise MeasurementError(f"{f:g} lies outside the data from {freq[0]:g} to {freq[-1]:g}")
    f = min(max(f, freq[0]), freq[-1])
    if np.iscomplexobj(values):
        return complex(np.interp(f, freq, values.real), np.interp(f, freq, values.imag))
    return float(np.interp(f, freq, values))


# Amplifier figures

def _check_network(network):
    if network.nports != 2:
        raise MeasurementError(f"network has {network.nports} ports, expected 2")
    return network.f, network.s


def stability_figures(network):
    freq, s = _check_network(network)
    return {
        "k_min": worst_min(freq, rollett_k(s), *STABILITY_BAND_HZ),
        "delta_max": worst_max(freq, np.abs(delta(s)), *STABILITY_BAND_HZ),
    }


def worse_stability(first, second):
    return {
        "k_min": min(first["k_min"], second["k_min"]),
        "delta_max": max(first["delta_max"], second["delta_max"]),
    }


def sp_figures(network):
    freq, s = _check_network(network)
    s11, s21, s12, s22 = s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1]
    s21_db = db(s21)
    return {
        "s21_min_db": worst_min(freq, s21_db, *BAND_HZ),
        "s21_max_db": worst_max(freq, s21_db, *BAND_HZ),
        "s11_max_db": worst_max(freq, db(s11), *BAND_HZ),
        "s12_max_db": worst_max(freq, db(s12), *BAND_HZ),
        "s22_max_db": worst_max(freq, db(s22), *BAND_HZ),
        **stability_figures(network),
        "s21_1g_db": value_at(freq, s21_db, 1e9),
        "s21_2g_db": value_at(freq, s21_db, 2e9),
        "s21_6g_db": value_at(freq, s21_db, 6e9),
        "s21_12g_db": value_at(freq, s21_db, 12e9),
    }
