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
