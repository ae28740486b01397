"""Data file tests"""

from pathlib import Path

import numpy as np
import pytest

from ladder.errors import MeasurementError
from ladder.touchstone import read_s2p, read_table, read_wrdata, write_s2p

CASES = Path(__file__).parent / "cases"
SP_NAMES = ["S_1_1", "S_2_1", "S_1_2", "S_2_2"]


def sample_s(points=5):
    freq = np.linspace(1e9, 5e9, points)
    s = np.empty((points, 2, 2), dtype=complex)
    s[:, 0, 0] = 0.1 + 0.2j
    s[:, 1, 0] = 2.0 * np.exp(-1j * freq / 1e9)
    s[:, 0, 1] = 0.01 - 0.02j
    s[:, 1, 1] = -0.3 + 0.05j
    return freq, s


# ngspice wrdata

def test_wrdata_pairs_real_and_imaginary_columns():
    freq, vectors = read_wrdata(CASES / "sp_tt_first_cut.dat", SP_NAMES, scale_name="frequency")
    assert len(freq) == 400
    assert freq[0] == 0.1e9 and freq[-1] == 40e9
    assert vectors["S_1_1"][0] == 8.487272780e-01 - 3.611833924e-01j
    assert vectors["S_1_2"][-1] == -4.412128889e-02 + 5.123033418e-03j


def test_wrdata_single_column_is_real():
    _, vectors = read_wrdata(CASES / "noise_27c.dat", ["inoise_spectrum"])
    assert not np.iscomplexobj(vectors["inoise_spectrum"])


def test_wrdata_missing_name_fails():
    with pytest.raises(MeasurementError, match="no column S_3_1"):
        read_wrdata(CASES / "sp_tt_first_cut.dat", ["S_2_1", "S_3_1"])


def test_wrdata_other_scale_fails():
    with pytest.raises(MeasurementError, match="scale is frequency, expected time"):
        read_wrdata(CASES / "sp_tt_first_cut.dat", ["S_2_1"], scale_name="time")


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_wrdata(tmp_path / "sp.dat", ["S_2_1"])


@pytest.mark.parametrize("case, message", [
    ("empty.dat", "empty file"),
    ("wrdata_word.dat", "not numeric"),
    ("wrdata_truncated.dat", "has 2 values, the header has 3"),
    ("wrdata_nan.dat", "not finite"),
    ("wrdata_decreasing.dat", "not strictly increasing"),
])
def test_garbled_wrdata_fails(case, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(CASES / case, ["S_2_1"])


def test_headerless_wrdata_fails(tmp_path):
    path = tmp_path / "headerless.dat"
    path.write_text(" 1.0e9  0.5  0.1\n 2.0e9  0.4  0.2\n")
    with pytest.raises(MeasurementError, match="not a header"):
        read_wrdata(path, ["S_2_1"])


# Plain tables

def test_table_reads_named_columns():
    columns = read_table(CASES / "p1db_tanh.dat", ["pin_dbm", "pout_dbm"])
    assert columns["pin_dbm"][0] == -40.0
    assert len(columns["pout_dbm"]) == 181


def test_table_missing_column_fails():
    with pytest.raises(MeasurementError, match="no column gain_db"):
        read_table(CASES / "p1db_tanh.dat", ["pin_dbm", "gain_db"])


# Touchstone

def test_s2p_round_trip_keeps_s_and_ports(tmp_path):
    freq, s = sample_s()
    write_s2p(tmp_path / "dut.s2p", freq, s)
    network = read_s2p(tmp_path / "dut.s2p")
    assert np.array_equal(network.f, freq)
    assert np.max(np.abs(network.s - s)) < 1e-11
    assert np.all(network.z0 == 50)
    lines = (tmp_path / "dut.s2p").read_text().splitlines()
    assert lines[:2] == ["! port 1 = rfin", "! port 2 = rfout"]
    assert lines[2].split() == ["#", "Hz", "S", "RI", "R", "50.0"]


def test_s2p_notes_follow_the_port_lines(tmp_path):
    freq, s = sample_s()
    write_s2p(tmp_path / "dut.s2p", freq, s, notes=["made by a test"])
    lines = (tmp_path / "dut.s2p").read_text().splitlines()
    assert lines[:3] == ["! port 1 = rfin", "! port 2 = rfout", "! made by a test"]
    assert "made by a test" in read_s2p(tmp_path / "dut.s2p").comments


def test_s2p_without_its_suffix_fails(tmp_path):
    freq, s = sample_s()
    with pytest.raises(MeasurementError, match="does not end in .s2p"):
        write_s2p(tmp_path / "dut", freq, s)
    assert not list(tmp_path.iterdir())


def test_swapped_port_order_fails(tmp_path):
    freq, s = sample_s()
    write_s2p(tmp_path / "dut.s2p", freq, s, ports=("rfout", "rfin"))
    with pytest.raises(MeasurementError, match="ports are swapped"):
        read_s2p(tmp_path / "dut.s2p", ports=("rfin", "rfout"))


def test_other_port_names_fail(tmp_path):
    freq, s = sample_s()
    write_s2p(tmp_path / "dut.s2p", freq, s, ports=("in", "out"))
    with pytest.raises(MeasurementError, match="do not match"):
        read_s2p(tmp_path / "dut.s2p")


def test_missing_touchstone_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_s2p(tmp_path / "pearl_ladder.s2p")


@pytest.mark.parametrize("case, message", [
    ("touchstone_empty.s2p", "empty file"),
    ("touchstone_truncated.s2p", "scikit-rf cannot read it: ValueError"),
    ("touchstone_word.s2p", "scikit-rf cannot read it: ValueError: .*'minus'"),
    ("touchstone_no_ports.s2p", "no port comment lines"),
    ("touchstone_three_ports.s2p", r"name ports \[1, 2, 3\]"),
    ("touchstone_one_port.s2p", "scikit-rf cannot read it: ValueError"),
    ("touchstone_one_port_three_rows.s2p", "3 data lines read as 1 frequency points"),
    ("touchstone_falling.s2p", r"frequency falls after 2e\+09 Hz, so the rest reads as noise data"),
    ("touchstone_repeated.s2p", "not monotonously increasing"),
    ("touchstone_nan.s2p", "not finite"),
    ("touchstone_no_option.s2p", "0 option lines"),
    ("touchstone_ports_swapped_in_brackets.s2p", r"reads port names rfout, rfin from '! Port\[n\]' lines"),
])
def test_garbled_touchstone_fails(case, message):
    with pytest.raises(MeasurementError, match=message) as error:
        read_s2p(CASES / case)
    assert str(error.value).startswith(f"{CASES / case}: ")


def test_touchstone_of_other_port_count_fails(tmp_path):
    path = tmp_path / "dut.s3p"
    path.write_text((CASES / "touchstone_three_ports.s2p").read_text())
    with pytest.raises(MeasurementError, match="3-port file"):
        read_s2p(path)


def test_touchstone_in_magnitude_angle_and_ghz_reads(tmp_path):
    path = tmp_path / "dut.s2p"
    path.write_text("! port 1 = rfin\n! port 2 = rfout\n# GHZ S MA R 50\n"
                    "1 0.5 90 2 180 0.1 -90 0.25 0\n2 0.5 0 2 0 0.1 0 0.25 0\n")
    network = read_s2p(path)
    assert network.f[0] == 1e9
    assert network.s[0, 0, 0] == pytest.approx(0.5j, abs=1e-15)
    assert network.s[0, 1, 0] == pytest.approx(-2.0, abs=1e-15)
    assert network.s[0, 0, 1] == pytest.approx(-0.1j, abs=1e-15)
