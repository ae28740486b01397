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


def tanh_headroom_point():
    """Point number, counted from 1 as the p1db bench counts, of the sweep's output nearest 0 dBm."""
    return int(np.argmin(np.abs(tanh_pout_dbm(TANH_SWEEP_DBM)))) + 1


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


# Headroom over the window: each cell's VDS swings at 6 GHz, and its VDSAT with it by a quarter of the
# swing. M1 is least in cell 3 and M2 in cell 2, at the margins of tanh_headroom_v, and M2 peaks in cell 4.
HEADROOM_HZ = 6e9
HEADROOM_WINDOW_S = (9e-9, 12e-9)
HEADROOM_STEPS_S = (5e-12, 7.5e-12)
HEADROOM_WORST_CELL = {"m1": 3, "m2": 2}
HEADROOM_PEAK_CELL = 4
HEADROOM_VDSAT_SHARE = 0.25


def tanh_headroom_waveforms(pin_dbm):
    # step unevenly from one step after the window's start, as ngspice stores it
    start, stop = HEADROOM_WINDOW_S
    count = 2 * int(round((stop - start) / sum(HEADROOM_STEPS_S)))
    time = start + np.cumsum(np.resize(np.array(HEADROOM_STEPS_S), count))
    wave = np.sin(2 * np.pi * HEADROOM_HZ * time)
    sampled_low = float(np.min(wave))
    targets = tanh_headroom_v(pin_dbm)

    # each VDS - VDSAT swings by 0.15 V above its least value, and only the worst cell reaches the target
    vectors = {}
    for cell in range(1, 5):
        for device in ("m1", "m2"):
            spare = 0.0 if cell == HEADROOM_WORST_CELL[device] else 0.02 * cell
            margin = float(targets[f"{device}_margin_v"]) + spare + 0.15 * (wave - sampled_low)
            vdsat = 0.2 + 0.01 * cell + HEADROOM_VDSAT_SHARE * 0.15 * wave
            vectors[f"{device}_vds{cell}"] = margin + vdsat
            vectors[f"{device}_vdsat{cell}"] = vdsat

    # lift each M2 so that the peak cell meets the target and the others stay under it
    for cell in range(1, 5):
        below = 0.0 if cell == HEADROOM_PEAK_CELL else 0.01 * cell
        lift = float(targets["m2_vds_peak_v"]) - below - float(np.max(vectors[f"m2_vds{cell}"]))
        vectors[f"m2_vds{cell}"] = vectors[f"m2_vds{cell}"] + lift
        vectors[f"m2_vdsat{cell}"] = vectors[f"m2_vdsat{cell}"] + lift
    return time, vectors
