"""S-parameter figure tests"""

from pathlib import Path

import numpy as np
import pytest

from ladder.errors import MeasurementError
from ladder.sparams import (db, delta, rollett_k, sp_figures, stability_figures, value_at, window, worse_stability,
                            worst_max, worst_min)
from ladder.touchstone import read_s2p, read_wrdata, write_s2p

CASES = Path(__file__).parent / "cases"
GHZ = 1e9
SP_CORNERS = ("tt", "slow_hot", "fast_cold", "slow_cold")


def lossless_line(freq, tau):
    s = np.zeros((len(freq), 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = np.exp(-1j * 2 * np.pi * freq * tau)
    return s


def worst_cases():
    # band 1 to 12 GHz, with more extreme values just outside it
    freq = np.concatenate(([0.5], np.arange(1.0, 13.0), [13.0])) * GHZ
    inner = freq[1:-1] / GHZ
    cases = {
        "increasing": (np.concatenate(([-100], inner, [100])), 12.0, 1.0),
        "decreasing": (np.concatenate(([100], inner[::-1], [-100])), 12.0, 1.0),
        "peak_in_middle": (np.concatenate(([50], -(inner - 6) ** 2, [50])), 0.0, -36.0),
        "valley_in_middle": (np.concatenate(([-50], (inner - 6) ** 2, [-50])), 36.0, 0.0),
    }
    return freq, cases


FREQ, CASES_BY_ORDER = worst_cases()


# Equations

def test_lossless_line_has_0_db_s21():
    freq = np.linspace(0.1, 40, 400) * GHZ
    s = lossless_line(freq, 25e-12)
    assert np.max(np.abs(db(s[:, 1, 0]))) < 1e-9


def test_lossless_line_has_k_of_1_and_delta_of_1():
    freq = np.linspace(0.1, 40, 400) * GHZ
    s = lossless_line(freq, 25e-12)
    assert np.max(np.abs(rollett_k(s) - 1)) < 1e-12
    assert np.max(np.abs(np.abs(delta(s)) - 1)) < 1e-12


def test_k_and_delta_follow_their_equations():
    s = np.array([[[0.3 + 0.1j, 0.05j], [2.0 - 1.0j, -0.2 + 0.4j]]])
    s11, s12, s21, s22 = 0.3 + 0.1j, 0.05j, 2.0 - 1.0j, -0.2 + 0.4j
    expected_delta = s11 * s22 - s12 * s21
    expected_k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(expected_delta) ** 2) / (2 * abs(s12 * s21))
    assert delta(s)[0] == pytest.approx(expected_delta, abs=1e-15)
    assert rollett_k(s)[0] == pytest.approx(expected_k, rel=1e-12)


def test_shunt_stub_of_q_10_gives_closed_form_s11_at_10_ghz(tmp_path):
    freq = np.linspace(8, 12, 41) * GHZ
    omega = 2 * np.pi * freq
    resonance = 2 * np.pi * 10 * GHZ
    inductance = 1e-9
    resistance = resonance * inductance / 10
    capacitance = 1 / (resonance ** 2 * inductance)

    # series R L C to ground at each 50 ohm port
    z = resistance + 1j * omega * inductance + 1 / (1j * omega * capacitance)
    s = np.zeros((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0] = s[:, 1, 1] = (z - 50) / (z + 50)

    # round trip through Touchstone
    path = tmp_path / "stub.s2p"
    write_s2p(path, freq, s)
    network = read_s2p(path)

    expected = (resistance - 50) / (resistance + 50)
    assert value_at(network.f, network.s[:, 0, 0], 10 * GHZ) == pytest.approx(expected, abs=1e-6)
    assert value_at(network.f, db(network.s[:, 0, 0]), 10 * GHZ) == pytest.approx(db(expected), abs=1e-6)


# Windows and picks

@pytest.mark.parametrize("order", list(CASES_BY_ORDER))
def test_worst_max_picks_greatest_in_window(order):
    values, greatest, _ = CASES_BY_ORDER[order]
    assert worst_max(FREQ, values, 1 * GHZ, 12 * GHZ) == greatest


@pytest.mark.parametrize("order", list(CASES_BY_ORDER))
def test_worst_min_picks_least_in_window(order):
    values, _, least = CASES_BY_ORDER[order]
    assert worst_min(FREQ, values, 1 * GHZ, 12 * GHZ) == least


def test_window_edge_on_sample_is_included():
    freq = np.arange(1.0, 13.0) * GHZ
    assert len(window(freq, freq, 1 * GHZ, 12 * GHZ)) == 12
    assert len(window(freq, freq, 1 * GHZ * (1 + 5e-10), 12 * GHZ * (1 - 5e-10))) == 12
    assert len(window(freq, freq, 1 * GHZ * (1 + 2e-9), 12 * GHZ)) == 11


@pytest.mark.parametrize("edges", [(0.5, 12.0), (1.0, 12.5), (0.5, 13.0)])
def test_window_outside_data_fails(edges):
    freq = np.arange(1.0, 13.0) * GHZ
    with pytest.raises(MeasurementError, match="not covered"):
        window(freq, freq, edges[0] * GHZ, edges[1] * GHZ)


def test_window_with_one_point_fails():
    freq = np.array([1.0, 5.0, 12.0]) * GHZ
    with pytest.raises(MeasurementError, match="holds 1 points"):
        window(freq, freq, 4 * GHZ, 6 * GHZ)


def test_window_with_nan_fails():
    freq = np.arange(1.0, 13.0) * GHZ
    values = np.ones(12)
    values[5] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        worst_max(freq, values, 1 * GHZ, 12 * GHZ)


def test_value_at_interpolates_and_fails_outside():
    freq = np.array([1.0, 2.0]) * GHZ
    assert value_at(freq, np.array([4.0, 8.0]), 1.25 * GHZ) == pytest.approx(5.0, abs=1e-12)
    assert value_at(freq, np.array([4.0, 8.0]), 2 * GHZ) == 8.0
    with pytest.raises(MeasurementError, match="outside"):
        value_at(freq, np.array([4.0, 8.0]), 2.1 * GHZ)


# Stability figures

def constant_network(tmp_path, s11, s21, s12, s22, name):
    freq = np.linspace(0.1, 40, 400) * GHZ
    s = np.empty((400, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    write_s2p(tmp_path / f"{name}.s2p", freq, s)
    return read_s2p(tmp_path / f"{name}.s2p")


def test_stability_figures_of_a_constant_two_port(tmp_path):
    # K = (1 - 0.25 - 0.25 + 0.05^2) / (2 * 0.2), delta = 0.25 - 0.2
    figures = stability_figures(constant_network(tmp_path, 0.5, 2.0, 0.1, 0.5, "constant"))
    assert figures == {"k_min": pytest.approx(1.25625, rel=1e-9), "delta_max": pytest.approx(0.05, rel=1e-9)}


def test_stability_figures_ignore_values_past_40_ghz(tmp_path):
    freq = np.linspace(0.1, 50, 500) * GHZ
    s = np.zeros((500, 2, 2), dtype=complex)
    s[:, 0, 0] = s[:, 1, 1] = np.where(freq > 40.05 * GHZ, 0.99, 0.5)
    s[:, 1, 0], s[:, 0, 1] = 2.0, 0.1
    write_s2p(tmp_path / "edge.s2p", freq, s)
    figures = stability_figures(read_s2p(tmp_path / "edge.s2p"))
    assert figures["k_min"] == pytest.approx(1.25625, rel=1e-9)


@pytest.mark.parametrize("first, second", [
    ({"k_min": 3.0, "delta_max": 0.9}, {"k_min": 1.5, "delta_max": 0.2}),
    ({"k_min": 1.5, "delta_max": 0.2}, {"k_min": 3.0, "delta_max": 0.9}),
])
def test_worse_stability_takes_least_k_and_greatest_delta_in_either_order(first, second):
    assert worse_stability(first, second) == {"k_min": 1.5, "delta_max": 0.9}


# First cut at the typical corner

def test_first_cut_s21_at_6_ghz_is_near_6_8_db_with_s12_25_db_below(tmp_path):
    names = ["S_1_1", "S_2_1", "S_1_2", "S_2_2"]
    freq, vectors = read_wrdata(CASES / "sp_tt_first_cut.dat", names, scale_name="frequency")
    s = np.empty((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = (vectors[name] for name in names)
    write_s2p(tmp_path / "first_cut.s2p", freq, s)
    figures = sp_figures(read_s2p(tmp_path / "first_cut.s2p"))

    assert list(figures) == [
        "s21_min_db", "s21_max_db", "s11_max_db", "s12_max_db", "s22_max_db",
        "k_min", "delta_max", "s21_1g_db", "s21_2g_db", "s21_6g_db", "s21_12g_db",
    ]
    assert 6.5 < figures["s21_6g_db"] < 7.2
    assert value_at(freq, db(vectors["S_1_2"]), 6 * GHZ) < figures["s21_6g_db"] - 25
    assert figures["s21_min_db"] <= figures["s21_12g_db"] <= figures["s21_max_db"]


# Extracted core against scikit-rf

@pytest.mark.parametrize("corner", SP_CORNERS)
def test_extracted_case_names_its_run(corner):
    comments = read_s2p(CASES / f"sp_{corner}_extracted.s2p").comments
    assert f"sp bench at {corner}, extracted core" in comments
    assert f"made by signoff sim signoff/pearl_ladder.toml sp --corner {corner} --samples 0" in comments


@pytest.mark.parametrize("corner", SP_CORNERS)
def test_scikit_rf_figures_agree_with_ladder_at_extracted_corner(corner):
    network = read_s2p(CASES / f"sp_{corner}_extracted.s2p")
    figures = sp_figures(network)

    # take K, abs(delta) and the S21 window from scikit-rf's own network and slicing
    stability_band = network["0.1-40ghz"]
    band = network["1-12ghz"]
    assert band.f[0] == 1 * GHZ and band.f[-1] == 12 * GHZ
    scikit_figures = {
        "k_min": float(np.min(stability_band.stability)),
        "delta_max": float(np.max(np.abs(np.linalg.det(stability_band.s)))),
        "s21_min_db": float(np.min(band.s_db[:, 1, 0])),
        "s21_max_db": float(np.max(band.s_db[:, 1, 0])),
    }
    print(f"{corner}: " + ", ".join(f"{name} {value:.4f} against {figures[name]:.4f}"
                                    for name, value in scikit_figures.items()))
    for name, value in scikit_figures.items():
        assert figures[name] == pytest.approx(value, abs=5e-5), name
