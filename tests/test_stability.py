"""Loop and port impedance tests"""

import math

import numpy as np
import pytest

from ladder.errors import MeasurementError
from ladder.stability import least_conductance, least_loop_resistance, least_resistance, series_resonances

GHZ = 1e9


def series_rlc(freq, resistance, inductance=1e-9, capacitance=60e-15):
    omega = 2 * np.pi * freq
    return resistance + 1j * omega * inductance + 1 / (1j * omega * capacitance)


def two_resonances(resistance):
    # reactance rises through zero at 8 and 16 GHz and falls through it at 4 and 12 GHz
    freq = np.linspace(1, 20, 191) * GHZ
    return freq, resistance(freq / GHZ) + 100j * np.sin(2 * np.pi * freq / (8 * GHZ))


# Series resonances

@pytest.mark.parametrize("resistance", [-5.0, 20.0])
def test_series_rlc_resonates_at_its_resistance(resistance):
    freq = np.linspace(1, 60, 591) * GHZ
    crossings = series_resonances(freq, series_rlc(freq, resistance))
    expected = 1 / (2 * math.pi * math.sqrt(1e-9 * 60e-15))
    assert len(crossings) == 1
    assert crossings[0][0] == pytest.approx(expected, rel=0.01)
    assert crossings[0][1] == pytest.approx(resistance, abs=1e-9)


def test_parallel_resonance_is_not_a_series_resonance():
    freq = np.linspace(1, 60, 591) * GHZ
    omega = 2 * np.pi * freq
    z = 1 / (1 / 1e3 + 1j * omega * 60e-15 + 1 / (1j * omega * 1e-9))
    assert series_resonances(freq, z) == []


# Least loop resistance

@pytest.mark.parametrize("resistance, least", [
    (lambda f: f, 8.0),
    (lambda f: 20 - f, 4.0),
    (lambda f: 1 + 0.5 * np.abs(f - 13), 2.5),
])
def test_least_loop_resistance_picks_least_crossing(resistance, least):
    freq, z = two_resonances(resistance)
    value, at_crossing = least_loop_resistance(freq, z)
    assert at_crossing
    assert value == pytest.approx(least, abs=1e-6)


def test_least_loop_resistance_without_crossing_takes_whole_sweep():
    freq = np.linspace(1, 20, 191) * GHZ
    z = (30 - freq / GHZ) + 1j * freq / GHZ
    assert least_loop_resistance(freq, z) == (pytest.approx(10.0, abs=1e-9), False)


def test_non_finite_impedance_fails():
    freq = np.linspace(1, 20, 191) * GHZ
    z = series_rlc(freq, 5.0)
    z[7] = complex(math.nan, 0)
    with pytest.raises(MeasurementError, match="not finite"):
        series_resonances(freq, z)


# Least real part

@pytest.mark.parametrize("real, least, where", [
    (lambda f: f, 0.1, 0.1),
    (lambda f: 100 - f, 0.0, 100.0),
    (lambda f: 10 + np.abs(f - 50), 10.0, 50.0),
])
def test_least_resistance_picks_least_in_window(real, least, where):
    # window 0.1 to 100 GHz, with -100 ohm just outside it
    freq = np.concatenate(([0.05], np.linspace(0.1, 100, 1000), [110.0])) * GHZ
    resistance = real(freq / GHZ)
    resistance[0] = resistance[-1] = -100.0
    z = resistance + 1j * freq / GHZ
    value, frequency = least_resistance(freq, z, 0.1 * GHZ, 100 * GHZ)
    assert value == pytest.approx(least, abs=1e-9)
    assert frequency == pytest.approx(where * GHZ, abs=0.06 * GHZ)


def dipping_output(centre_ghz, depth):
    # 2 mS less a Gaussian dip, in parallel with 100 fF
    freq = np.linspace(0.1, 100, 1000) * GHZ
    conductance = 2e-3 - depth * np.exp(-(((freq / GHZ - centre_ghz) / 5) ** 2))
    return freq, 1 / (conductance + 1j * 2 * np.pi * freq * 100e-15)


@pytest.mark.parametrize("centre, depth, least", [(20.0, 3e-3, -1e-3), (80.0, 1e-3, 1e-3)])
def test_least_conductance_finds_the_dip(centre, depth, least):
    freq, z = dipping_output(centre, depth)
    value, frequency = least_conductance(freq, z, 0.1 * GHZ, 100 * GHZ)
    assert value == pytest.approx(least, abs=1e-7)
    assert frequency == pytest.approx(centre * GHZ, abs=0.06 * GHZ)


def test_capacitive_output_reads_its_conductance_where_resistance_fades():
    # 50 ohm in parallel with 50 fF: resistance falls toward 100 GHz, conductance stays 20 mS
    freq = np.linspace(0.1, 100, 1000) * GHZ
    z = 50 / (1 + 1j * 2 * np.pi * freq * 50 * 50e-15)
    resistance, at = least_resistance(freq, z, 0.1 * GHZ, 100 * GHZ)
    conductance, _ = least_conductance(freq, z, 0.1 * GHZ, 100 * GHZ)
    assert at == 100 * GHZ
    assert resistance == pytest.approx(50 / (1 + (2 * math.pi * 100 * GHZ * 50 * 50e-15) ** 2), rel=1e-9)
    assert conductance == pytest.approx(20e-3, rel=1e-9)


def test_zero_impedance_has_no_conductance():
    freq = np.linspace(0.1, 100, 1000) * GHZ
    z = np.full(1000, 5.0 + 0j)
    z[10] = 0
    with pytest.raises(MeasurementError, match="zero"):
        least_conductance(freq, z, 0.1 * GHZ, 100 * GHZ)
