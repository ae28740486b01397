"""Reference amplifier models"""

import numpy as np
from scipy.optimize import brentq

TANH_GAIN_DB = 10.0
TANH_SATURATION_DBM = 6.0
TANH_SWEEP_DBM = np.arange(-40.0, 5.01, 0.25)


def tanh_pout_dbm(pin_dbm):
    amplitude_in = np.sqrt(10 ** (np.asarray(pin_dbm) / 10))
    saturation = np.sqrt(10 ** (TANH_SATURATION_DBM / 10))
    gain = 10 ** (TANH_GAIN_DB / 20)
    return 20 * np.log10(saturation * np.tanh(gain * amplitude_in / saturation))


def tanh_pin_dbm(pout_dbm):
    amplitude_out = np.sqrt(10 ** (np.asarray(pout_dbm) / 10))
    saturation = np.sqrt(10 ** (TANH_SATURATION_DBM / 10))
    gain = 10 ** (TANH_GAIN_DB / 20)
    return 20 * np.log10(saturation * np.arctanh(amplitude_out / saturation) / gain)


def tanh_op1db_dbm(pin_sweep_dbm):
    # take the small-signal gain as the sweep does, from its three lowest powers
    lowest = np.sort(pin_sweep_dbm)[:3]
    target = np.mean(tanh_pout_dbm(lowest) - lowest) - 1.0

    # bisect the continuous gain for 1 dB down
    pin = brentq(lambda p: tanh_pout_dbm(p) - p - target, lowest[0], 30.0, xtol=1e-12)
    return pin + target


def tanh_headroom_v(pin_dbm):
    # margins fall and the peak rises along straight lines in input power
    pin = np.asarray(pin_dbm, dtype=float)
    return {
        "m1_margin_v": 0.2 - 0.01 * pin,
        "m2_margin_v": 0.05 - 0.005 * pin,
        "m2_vds_peak_v": 1.4 + 0.01 * pin,
    }


# Drain means: cell k sits at 1.15 - 0.01 k V and drifts most at -10 dBm in, cell 2 by -2 mV
DRAIN_DRIFT_PEAK_V = [0.5e-3, -2.0e-3, 1.0e-3, 1.5e-3]
DRAIN_DRIFT_PIN_DBM = -10.0


def tanh_drain_means_v(pin_dbm):
    pin = np.asarray(pin_dbm, dtype=float)
    shape = np.exp(-(((pin - DRAIN_DRIFT_PIN_DBM) / 10.0) ** 2))
    columns = {}
    for cell, peak in enumerate(DRAIN_DRIFT_PEAK_V, start=1):
        first = np.full_like(pin, 1.15 - 0.01 * cell)
        columns[f"drain{cell}_first_v"] = first
        columns[f"drain{cell}_second_v"] = first + peak * shape
    return columns
