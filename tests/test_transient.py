"""Transient figure tests"""

import math

import numpy as np
import pytest

from amplifier_models import tanh_op1db_dbm, tanh_pout_dbm
from ladder.errors import MeasurementError
from ladder.transient import compression_point, largest_drift, ring_envelope, ring_ratio, settled_average, settled_mean

NS = 1e-9


# Settled average

def test_constant_is_settled_at_its_value():
    time = np.linspace(0, 300 * NS, 301)
    mean, settled = settled_average(time, np.full(301, 21.5e-3))
    assert mean == pytest.approx(21.5e-3, rel=1e-12)
    assert settled


def test_settled_mean_gives_the_average_or_names_what_has_not_settled():
    time = np.linspace(0, 300 * NS, 30001)
    assert settled_mean(time, np.full(30001, 21.5e-3), "supply current") == pytest.approx(21.5e-3, rel=1e-12)
    with pytest.raises(MeasurementError, match="cell2 current not settled: the last 100 ns"):
        settled_mean(time, 1 - np.exp(-time / (100 * NS)), "cell2 current")


def test_100_ns_exponential_over_300_ns_is_not_settled():
    time = np.linspace(0, 300 * NS, 30001)
    mean, settled = settled_average(time, 1 - np.exp(-time / (100 * NS)))
    assert mean == pytest.approx(1 - (math.exp(-2) - math.exp(-3)), abs=1e-7)
    assert not settled


def test_uneven_steps_are_weighted_by_time():
    # a ramp sampled sparsely, then densely in its last 10 ns
    time = np.concatenate((np.linspace(0, 290, 30), np.linspace(290.1, 300, 100))) * NS
    ramp = time / NS
    mean, _ = settled_average(time, ramp)
    last = ramp[time >= 200 * NS]
    assert mean == pytest.approx(250.0, abs=1e-9)
    assert abs(np.mean(last) - 250.0) > 10


def test_tolerance_is_relative_to_the_last_window():
    time = np.linspace(0, 200 * NS, 2001)
    steps = np.where(time < 100 * NS, 1.0, 1.004)
    assert settled_average(time, steps)[1]
    assert not settled_average(time, np.where(time < 100 * NS, 1.0, 1.006))[1]


def test_record_shorter_than_two_windows_fails():
    time = np.linspace(0, 150 * NS, 151)
    with pytest.raises(MeasurementError, match="shorter than two windows"):
        settled_average(time, np.ones(151))


# Compression point

def test_tanh_compression_point_matches_bisection():
    pin = np.arange(-40.0, 5.01, 0.25)
    assert compression_point(pin, tanh_pout_dbm(pin)) == pytest.approx(tanh_op1db_dbm(pin), abs=2e-3)


def test_compression_point_interpolates_between_bracketing_points():
    pin = np.array([-30.0, -20.0, -10.0, 0.0, 10.0])
    pout = pin + np.array([12.0, 12.0, 12.0, 11.5, 10.0])
    assert compression_point(pin, pout) == pytest.approx(10 / 3 + 11.0, abs=1e-12)


def test_sweep_that_never_compresses_fails():
    pin = np.arange(-40.0, 0.5, 1.0)
    with pytest.raises(MeasurementError, match="never falls 1 dB"):
        compression_point(pin, pin + 10 - 0.02 * (pin + 40))


def test_unsorted_input_power_fails():
    pin = np.array([-30.0, -20.0, -25.0, 0.0, 10.0])
    with pytest.raises(MeasurementError, match="not strictly increasing"):
        compression_point(pin, pin + 10)


def test_fewer_than_5_powers_fail():
    pin = np.array([-30.0, -20.0, -10.0, 0.0])
    with pytest.raises(MeasurementError, match="at least 5"):
        compression_point(pin, pin + np.array([10.0, 10.0, 10.0, 5.0]))


# Drain drift

@pytest.mark.parametrize("rise, fall, expected", [
    (3e-3, -1e-3, (3e-3, 2, 0)),
    (1e-3, -3e-3, (-3e-3, 0, 1)),
])
def test_largest_drift_keeps_the_sign_of_the_larger_change(rise, fall, expected):
    # a rise in cell 1 at the last point and a fall in cell 2 at the first, in both orders of size
    first = np.full((3, 2), 1.1)
    second = first.copy()
    second[2, 0] += rise
    second[0, 1] += fall
    drift, point, cell = largest_drift(first, second)
    assert drift == pytest.approx(expected[0], abs=1e-12)
    assert (point, cell) == expected[1:]


def test_largest_drift_is_second_half_less_first():
    first = np.array([[1.0, 1.2]])
    second = np.array([[1.0, 1.15]])
    assert largest_drift(first, second) == (pytest.approx(-0.05, abs=1e-12), 0, 1)
    assert largest_drift(second, first) == (pytest.approx(0.05, abs=1e-12), 0, 1)


def test_largest_drift_of_unequal_shapes_fails():
    with pytest.raises(MeasurementError, match="first-half means"):
        largest_drift(np.ones((3, 4)), np.ones((3, 3)))


def test_largest_drift_with_nan_fails():
    second = np.ones((2, 4))
    second[1, 3] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        largest_drift(np.ones((2, 4)), second)


# Ring-down

RING_HZ = 30e9
EARLY = (2 * NS, 4 * NS)
LATE = (9 * NS, 11 * NS)
SMOOTHING = 0.5 * NS


def uneven_time(stop=11.5 * NS):
    # alternate 0.3 and 0.7 ps steps, as an adaptive step would
    steps = np.resize([0.3e-12, 0.7e-12], int(stop / 0.5e-12))
    return np.concatenate(([0.0], np.cumsum(steps)))


def ringing(time, tau, amplitude=0.05, start=1 * NS):
    # decaying (tau > 0), undamped (None) or growing (tau < 0) sine over a drifting level
    after = np.clip(time - start, 0, None)
    envelope = amplitude * (np.exp(-after / tau) if tau else 1.0)
    ring = np.where(time >= start, envelope * np.sin(2 * np.pi * RING_HZ * after), 0.0)
    return 0.4 + 0.03 * np.exp(-time / (90 * NS)) + 0.01 * time / (11 * NS) + ring


@pytest.mark.parametrize("tau, expected", [
    (2 * NS, math.exp(-3.5)),
    (4 * NS, math.exp(-7 / 4)),
    (-20 * NS, math.exp(7 / 20)),
])
def test_ring_ratio_follows_the_envelope(tau, expected):
    time = uneven_time()
    ratio, early, late = ring_ratio(time, ringing(time, tau), EARLY, LATE, SMOOTHING)
    assert ratio == pytest.approx(expected, rel=0.02)

    # a decaying ring peaks at the start of each window, a growing one at its end
    peak = EARLY[0] if tau > 0 else EARLY[1]
    assert early == pytest.approx(0.05 * math.exp(-(peak - 1 * NS) / tau), rel=0.02)


def test_undamped_ringing_keeps_a_ratio_of_1():
    time = uneven_time()
    ratio, early, late = ring_ratio(time, ringing(time, None), EARLY, LATE, SMOOTHING)
    assert ratio == pytest.approx(1.0, abs=0.01)
    assert early == pytest.approx(0.05, rel=0.01)


def test_slow_drift_alone_does_not_ring():
    time = uneven_time()
    level = 0.4 + 0.03 * np.exp(-time / (90 * NS)) + 0.01 * time / (11 * NS)
    assert ring_envelope(time, level, *EARLY, SMOOTHING) < 1e-6


def test_floor_stands_in_for_a_quiet_early_window():
    time = uneven_time()
    values = ringing(time, 0.3 * NS, amplitude=1e-3)
    ratio, early, _ = ring_ratio(time, values, EARLY, LATE, SMOOTHING, floor_v=1e-4)
    assert early < 1e-4
    assert ratio < 1e-3


def test_flat_record_has_nothing_to_compare():
    time = uneven_time()
    with pytest.raises(MeasurementError, match="no ringing"):
        ring_ratio(time, np.full(len(time), 0.4), EARLY, LATE, SMOOTHING)


def test_late_window_before_the_early_one_fails():
    time = uneven_time()
    with pytest.raises(MeasurementError, match="does not end before"):
        ring_ratio(time, ringing(time, 2 * NS), LATE, EARLY, SMOOTHING)


def test_record_short_of_the_late_window_fails():
    time = uneven_time(stop=11.1 * NS)
    with pytest.raises(MeasurementError, match="does not cover"):
        ring_ratio(time, ringing(time, 2 * NS), EARLY, LATE, SMOOTHING)


def test_ringing_with_nan_fails():
    time = uneven_time()
    values = ringing(time, 2 * NS)
    values[5000] = math.nan
    with pytest.raises(MeasurementError, match="not finite"):
        ring_envelope(time, values, *EARLY, SMOOTHING)
