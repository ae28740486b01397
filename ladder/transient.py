"""Transient figures"""

import numpy as np

from ladder.errors import MeasurementError

SMALL_SIGNAL_POINTS = 3
LEAST_SWEEP_POINTS = 5
COMPRESSION_DB = 1.0

# Ringing under a picovolt is rounding in the trend removal
ROUNDING_V = 1e-12


def _check_record(time, values, label):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise MeasurementError(f"{label} of {time.shape} points against values of {values.shape}")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)):
        raise MeasurementError(f"{label} holds a value that is not finite")
    if len(time) >= 2 and np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{label} is not strictly increasing")
    return time, values


def _time_mean(time, values, start, stop):
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    samples_time = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([edges[0]], values[inside], [edges[1]]))
    return float(np.trapezoid(samples, samples_time) / (stop - start))


def settled_average(time, values, window_s=100e-9, tolerance=0.005):
    time, values = _check_record(time, values, "time")
    if not window_s > 0 or not tolerance >= 0:
        raise MeasurementError(f"window {window_s:g} s or tolerance {tolerance:g} is not positive")
    if len(time) < 2 or time[-1] - time[0] < 2 * window_s * (1 - 1e-9):
        span = time[-1] - time[0] if len(time) else 0.0
        raise MeasurementError(f"record of {span:g} s is shorter than two windows of {window_s:g} s")

    # compare the last window with the one before
    stop = time[-1]
    last = _time_mean(time, values, stop - window_s, stop)
    before = _time_mean(time, values, stop - 2 * window_s, stop - window_s)
    settled = abs(last - before) <= tolerance * abs(last)
    return last, settled


def settled_mean(time, values, what, window_s=100e-9, tolerance=0.005):
    """The last window's average, or an error naming what has not settled."""
    mean, settled = settled_average(time, values, window_s=window_s, tolerance=tolerance)
    if not settled:
        raise MeasurementError(
            f"{what} not settled: the last {window_s * 1e9:g} ns average {mean:.6g} differs from the "
            f"{window_s * 1e9:g} ns before by more than {tolerance * 100:g} %"
        )
    return mean


def compression_point(pin_dbm, pout_dbm):
    pin, pout = _check_record(pin_dbm, pout_dbm, "input power")
    if len(pin) < LEAST_SWEEP_POINTS:
        raise MeasurementError(f"{len(pin)} input powers, at least {LEAST_SWEEP_POINTS} needed")

    # take small-signal gain from the lowest powers
    gain = pout - pin
    small_signal = float(np.mean(gain[:SMALL_SIGNAL_POINTS]))
    target = small_signal - COMPRESSION_DB

    # find the first point 1 dB down
    down = np.nonzero(gain <= target)[0]
    if not down.size:
        raise MeasurementError(
            f"gain never falls 1 dB: small-signal {small_signal:.4f} dB, least {np.min(gain):.4f} dB "
            f"up to {pin[-1]:.4f} dBm in"
        )
    index = int(down[0])
    if index < SMALL_SIGNAL_POINTS:
        raise MeasurementError(f"gain is already 1 dB down at {pin[index]:.4f} dBm, among the small-signal points")

    # interpolate gain against input power
    fraction = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
    pin_compressed = pin[index - 1] + fraction * (pin[index] - pin[index - 1])
    return float(pin_compressed + target)


def largest_drift(first, second):
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape or first.ndim != 2 or not first.size:
        raise MeasurementError(f"first-half means of {first.shape} against second-half means of {second.shape}")
    if not np.all(np.isfinite(first)) or not np.all(np.isfinite(second)):
        raise MeasurementError("a half-window mean is not finite")

    # keep the sign of the largest change, point by point and cell by cell
    drift = second - first
    point, cell = np.unravel_index(int(np.argmax(np.abs(drift))), drift.shape)
    return float(drift[point, cell]), int(point), int(cell)


# Ring-down

def _uniform(time, values, start, stop):
    # resample at the record's median step, which ngspice keeps near its maximum step
    step = float(np.median(np.diff(time)))
    count = int(np.floor((stop - start) / step)) + 1
    grid = start + step * np.arange(count)
    return grid, np.interp(grid, time, values), step


def ring_envelope(time, values, start, stop, smoothing_s):
    time, values = _check_record(time, values, "time")
    if not (smoothing_s > 0 and start < stop):
        raise MeasurementError(f"window {start:g} to {stop:g} s or smoothing {smoothing_s:g} s is empty")
    half = smoothing_s / 2
    if len(time) < 2 or time[0] > start - half or time[-1] < stop + half:
        span = (time[0], time[-1]) if len(time) else (0.0, 0.0)
        raise MeasurementError(
            f"record from {span[0]:g} to {span[1]:g} s does not cover {start - half:g} to {stop + half:g} s"
        )

    # take out what varies slower than the smoothing span
    grid, samples, step = _uniform(time, values, start - half, stop + half)
    width = 2 * int(round(half / step)) + 1
    if width < 3 or width > len(samples):
        raise MeasurementError(f"smoothing of {width} samples at a {step:g} s step does not fit the window")
    kernel = np.ones(width) / width
    trend = np.convolve(samples, kernel, mode="valid")
    offset = width // 2
    ringing = samples[offset:len(samples) - offset] - trend
    centre = grid[offset:len(grid) - offset]

    inside = (centre >= start) & (centre <= stop)
    return float(np.max(np.abs(ringing[inside])))


def ring_ratio(time, values, early, late, smoothing_s, floor_v=0.0):
    if not early[1] <= late[0]:
        raise MeasurementError(f"early window {early} does not end before the late window {late}")
    first = ring_envelope(time, values, *early, smoothing_s)
    last = ring_envelope(time, values, *late, smoothing_s)

    # compare with the floor where the early window is quieter
    reference = max(first, floor_v)
    if not reference > ROUNDING_V:
        raise MeasurementError(f"no ringing between {early[0]:g} and {early[1]:g} s to compare with")
    return last / reference, first, last
