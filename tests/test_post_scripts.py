"""Post script tests"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from amplifier_models import TANH_SWEEP_DBM, tanh_headroom_v, tanh_op1db_dbm, tanh_pin_dbm, tanh_pout_dbm
from ladder.post_p1db import nearest_index

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE_LINE = re.compile(r"^(\w+) = (-?\d+\.\d{4})$")
ANY_FIGURE = re.compile(r"^\s*\w+\s*=\s*[-+0-9.eEinfa]+\s*$")
ENVIRONMENT = {"SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.2"}

ZOUT_AT_100_GHZ = 50 / (1 + (2 * math.pi * 100e9 * 50 * 50e-15) ** 2)

# Round the input for 0 dBm output to the 0.25 dB sweep
HEADROOM_PIN_DBM = round(float(tanh_pin_dbm(0.0)) * 4) / 4
HEADROOM_V = tanh_headroom_v(HEADROOM_PIN_DBM)

POSTS = {
    "post_sp": ({"sp_tt_first_cut.dat": "sp.dat"}, {"s21_6g_db": (6.8208, 1e-3), "s21_12g_db": (5.8106, 1e-3)}),
    "post_noise": ({"noise_27c.dat": "noise.dat"}, {
        "nf_max_db": (10 * math.log10(1 + 10 / 6), 1e-4),
        "nf_2g_db": (10 * math.log10(1 + 2 / 6), 1e-4),
        "nf_6g_db": (10 * math.log10(2), 1e-4),
        "nf_10g_db": (10 * math.log10(1 + 10 / 6), 1e-4),
    }),
    "post_power": ({"power_settled.dat": "power.dat"}, {"p_mw": (24.0, 1e-4)}),
    "post_p1db": ({"p1db_tanh.dat": "p1db.dat"}, {
        "op1db_dbm": (tanh_op1db_dbm(TANH_SWEEP_DBM), 5e-3),
        "drain_drift_mv": (-2.0, 1e-4),
        "headroom_pout_dbm": (float(tanh_pout_dbm(HEADROOM_PIN_DBM)), 1e-4),
        "m1_margin_0dbm_v": (float(HEADROOM_V["m1_margin_v"]), 1e-4),
        "m2_margin_0dbm_v": (float(HEADROOM_V["m2_margin_v"]), 1e-4),
        "m2_vds_peak_0dbm_v": (float(HEADROOM_V["m2_vds_peak_v"]), 1e-4),
    }),
    "post_cell_stab": ({"zloop_negative_r.dat": "zloop.dat", "zout_rc.dat": "zout.dat"}, {
        "gate_loop_r_ohm": (-5.0, 1e-4),
        "gate_loop_f_ghz": (20.0, 0.2),
        "zout_re_min_ohm": (ZOUT_AT_100_GHZ, 1e-4),
    }),
}
FIGURE_NAMES = {
    "post_sp": ["s21_min_db", "s21_max_db", "s11_max_db", "s12_max_db", "s22_max_db",
                "k_min", "delta_max", "s21_1g_db", "s21_2g_db", "s21_6g_db", "s21_12g_db"],
    "post_noise": ["nf_max_db", "nf_2g_db", "nf_6g_db", "nf_10g_db"],
    "post_power": ["p_mw"],
    "post_p1db": ["op1db_dbm", "drain_drift_mv", "headroom_pout_dbm", "m1_margin_0dbm_v", "m2_margin_0dbm_v", "m2_vds_peak_0dbm_v"],
    "post_cell_stab": ["gate_loop_r_ohm", "gate_loop_f_ghz", "zout_re_min_ohm"],
}


def run_post(script, folder, environment=ENVIRONMENT):
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    env.update(environment)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", f"ladder.{script}"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def copy_case(files, folder):
    for case, name in files.items():
        shutil.copy(CASES / case, folder / name)


def figures_of(stdout):
    return dict(FIGURE_LINE.match(line).groups() for line in stdout.splitlines() if FIGURE_LINE.match(line))


@pytest.mark.parametrize("script", list(POSTS))
def test_post_prints_its_figures(script, tmp_path):
    files, expected = POSTS[script]
    copy_case(files, tmp_path)
    result = run_post(script, tmp_path)
    assert result.returncode == 0, result.stderr

    # check names, order and values
    figures = figures_of(result.stdout)
    assert list(figures) == FIGURE_NAMES[script]
    for name, (value, tolerance) in expected.items():
        assert float(figures[name]) == pytest.approx(value, abs=tolerance), name

    # check progress lines are not figures
    progress = [line for line in result.stdout.splitlines() if not FIGURE_LINE.match(line)]
    assert progress and all(line.startswith(f"{script}: ") for line in progress)
    assert not any(ANY_FIGURE.match(line) for line in progress)


@pytest.mark.parametrize("script", list(POSTS))
def test_post_without_data_file_fails_with_no_figure(script, tmp_path):
    result = run_post(script, tmp_path)
    assert result.returncode == 2
    assert "no such file" in result.stderr
    assert not any(ANY_FIGURE.match(line) for line in result.stdout.splitlines())


@pytest.mark.parametrize("script", list(POSTS))
def test_post_without_signoff_dir_fails(script):
    result = run_post(script, None)
    assert result.returncode == 2
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_post_sp_writes_touchstone_with_ports(tmp_path):
    copy_case({"sp_tt_first_cut.dat": "sp.dat"}, tmp_path)
    assert run_post("post_sp", tmp_path).returncode == 0
    lines = (tmp_path / "pearl_ladder.s2p").read_text().splitlines()
    assert lines[:3] == ["! port 1 = rfin", "! port 2 = rfout", "# HZ S RI R 50"]
    assert len(lines) == 403


def test_post_power_unsettled_prints_no_power(tmp_path):
    copy_case({"power_unsettled.dat": "power.dat"}, tmp_path)
    result = run_post("post_power", tmp_path)
    assert result.returncode == 2
    assert "not settled" in result.stderr
    assert "p_mw" not in result.stdout


def test_post_p1db_reports_the_cell_and_power_of_the_largest_drift(tmp_path):
    copy_case({"p1db_tanh.dat": "p1db.dat"}, tmp_path)
    result = run_post("post_p1db", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "post_p1db: largest drain drift -2.0000 mV, cell 2 at -10 dBm in" in result.stdout.splitlines()


def test_post_p1db_without_drain_means_fails(tmp_path):
    lines = (CASES / "p1db_tanh.dat").read_text().splitlines()
    kept = [" ".join(line.split()[:-2]) for line in lines]
    (tmp_path / "p1db.dat").write_text("\n".join(kept) + "\n")
    result = run_post("post_p1db", tmp_path)
    assert result.returncode == 2
    assert "no column drain4_first_v, drain4_second_v;" in result.stderr
    assert not figures_of(result.stdout)


def test_post_noise_without_temperature_fails(tmp_path):
    copy_case({"noise_27c.dat": "noise.dat"}, tmp_path)
    result = run_post("post_noise", tmp_path, environment={})
    assert result.returncode == 2
    assert "SIGNOFF_TEMP is not set" in result.stderr
    assert not figures_of(result.stdout)


def test_post_sp_on_garbled_data_fails(tmp_path):
    copy_case({"wrdata_word.dat": "sp.dat"}, tmp_path)
    result = run_post("post_sp", tmp_path)
    assert result.returncode == 2
    assert "not numeric" in result.stderr
    assert not figures_of(result.stdout)


@pytest.mark.parametrize("values, target, index", [
    ([-3.0, -1.5, 0.25, 2.0, 6.0], 0.0, 2),
    ([6.0, 2.0, 0.25, -1.5, -3.0], 0.0, 2),
    ([-3.0, -1.5, 0.25, 2.0, 6.0], -7.0, 0),
    ([6.0, 2.0, 0.25, -1.5, -3.0], -7.0, 4),
    ([-3.0, -1.5, 0.25, 2.0, 6.0], 5.0, 4),
    ([6.0, 2.0, 0.25, -1.5, -3.0], 5.0, 0),
])
def test_nearest_index_finds_closest_value_in_either_order(values, target, index):
    assert nearest_index(np.array(values), target) == index
