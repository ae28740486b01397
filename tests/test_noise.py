"""Noise figure tests"""

import math

import numpy as np
import pytest
from scipy.constants import Boltzmann

from ladder.errors import MeasurementError
from ladder.noise import nf_figures, noise_figure_db

GHZ = 1e9
SOURCE_OHM = 50.0


def noise_of(kelvin):
    return math.sqrt(4 * Boltzmann * kelvin * SOURCE_OHM)


def noise_for_figure(nf_db, temp_c):
    excess_kelvin = 290 * (10 ** (np.asarray(nf_db) / 10) - 1)
    return np.sqrt(4 * Boltzmann * SOURCE_OHM * (temp_c + 273.15 + excess_kelvin))


# Single points

def test_noiseless_amplifier_at_290_k_is_0_db():
    assert noise_figure_db(noise_of(290), SOURCE_OHM, 290 - 273.15) == pytest.approx(0, abs=1e-9)


def test_doubled_source_noise_at_290_k_is_3_0103_db():
    figure = noise_figure_db(noise_of(2 * 290), SOURCE_OHM, 290 - 273.15)
    assert figure == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert figure == pytest.approx(3.0103, abs=1e-4)


def test_one_reference_source_added_at_17_c_is_3_0103_db():
    assert noise_figure_db(noise_of(290.15 + 290), SOURCE_OHM, 17) == pytest.approx(3.0103, abs=1e-4)


def test_doubled_290_k_noise_at_17_c_counts_the_warmer_source():
    expected = 10 * math.log10(1 + (2 * 290 - 290.15) / 290)
    assert noise_figure_db(noise_of(2 * 290), SOURCE_OHM, 17) == pytest.approx(expected, abs=1e-6)


def test_source_only_noise_at_85_c_is_0_db():
    figure = noise_figure_db(noise_of(358.15), SOURCE_OHM, 85)
    assert figure == pytest.approx(0, abs=1e-9)
    assert abs(figure - 10 * math.log10(358.15 / 290)) > 0.9


def test_one_reference_source_added_at_85_c_is_3_0103_db():
    assert noise_figure_db(noise_of(358.15 + 290), SOURCE_OHM, 85) == pytest.approx(10 * math.log10(2), abs=1e-6)


def test_ngspice_boltzmann_constant_is_within_tolerance():
    source = math.sqrt(4 * 1.38064852e-23 * 300.15 * SOURCE_OHM)
    assert noise_figure_db(source, SOURCE_OHM, 27) == pytest.approx(0, abs=1e-9)


def test_noise_below_the_source_fails():
    with pytest.raises(MeasurementError, match="looks noiseless"):
        noise_figure_db(noise_of(0.99 * 300.15), SOURCE_OHM, 27)


@pytest.mark.parametrize("noise", [math.nan, math.inf, -1e-9])
def test_bad_noise_fails(noise):
    with pytest.raises(MeasurementError):
        noise_figure_db(np.array([noise_of(600), noise]), SOURCE_OHM, 27)


# Figures over the band

NF_PROFILES = {
    "increasing": np.arange(1.0, 10.0),
    "decreasing": np.arange(9.0, 0.0, -1),
    "peak_in_middle": 9 - np.abs(np.arange(2.0, 11.0) - 6),
}


@pytest.mark.parametrize("order", list(NF_PROFILES))
def test_nf_max_picks_greatest_from_2_to_10_ghz(order):
    # band 2 to 10 GHz, 20 dB at 1 and 11 GHz just outside
    freq = np.arange(1.0, 12.0) * GHZ
    profile = NF_PROFILES[order]
    figure = np.concatenate(([20.0], profile, [20.0]))
    figures = nf_figures(freq, noise_for_figure(figure, 27), SOURCE_OHM, 27)
    assert list(figures) == ["nf_max_db", "nf_2g_db", "nf_6g_db", "nf_10g_db"]
    assert figures["nf_max_db"] == pytest.approx(9.0, abs=1e-9)
    assert figures["nf_2g_db"] == pytest.approx(profile[0], abs=1e-9)
    assert figures["nf_6g_db"] == pytest.approx(profile[4], abs=1e-9)
    assert figures["nf_10g_db"] == pytest.approx(profile[-1], abs=1e-9)
