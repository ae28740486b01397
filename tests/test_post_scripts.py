"""Post script tests"""

import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from amplifier_models import (TANH_SWEEP_DBM, tanh_headroom_point, tanh_headroom_v, tanh_headroom_waveforms,
                              tanh_op1db_dbm, tanh_pin_dbm, tanh_pout_dbm)
from ladder.errors import MeasurementError
from ladder.post_cell_stab import GATE_WIRING_PH
from ladder.post_kick import LATE_S, PULSE_S, SMOOTHING_S, amplifier_ringing
from ladder.post_p1db import headroom_columns, nearest_index, window_headroom
from ladder.report import waveform

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE_LINE = re.compile(r"^(\w+) = (-?\d+\.\d{4})$")
ANY_FIGURE = re.compile(r"^\s*\w+\s*=\s*[-+0-9.eEinfa]+\s*$")
ENVIRONMENT = {"SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.2"}

# Output with a conductance dip to -1 mS at 60 GHz across 100 fF; its resistance dips near there
DIP_SUSCEPTANCE_S = 2 * math.pi * 60e9 * 100e-15
DIP_RESISTANCE_OHM = -1e-3 / (1e-6 + DIP_SUSCEPTANCE_S ** 2)

# Cell sweep: the worst gate loop and the worst output at the middle wiring
FIRST_PH, MIDDLE_PH, LAST_PH = (f"{wiring}ph" for wiring in GATE_WIRING_PH)
CELL_STAB_FILES = {
    f"zloop_{FIRST_PH}.dat": "zloop_positive_r.dat", f"zloop_{MIDDLE_PH}.dat": "zloop_negative_r.dat",
    f"zloop_{LAST_PH}.dat": "zloop_positive_r.dat", f"zout_{FIRST_PH}.dat": "zout_rc.dat",
    f"zout_{MIDDLE_PH}.dat": "zout_dip_negative.dat", f"zout_{LAST_PH}.dat": "zout_dip_positive.dat",
}

# Round the input for 0 dBm output to the 0.25 dB sweep
HEADROOM_PIN_DBM = round(float(tanh_pin_dbm(0.0)) * 4) / 4
HEADROOM_V = tanh_headroom_v(HEADROOM_PIN_DBM)
HEADROOM_FILE = f"p1db_headroom_{tanh_headroom_point()}.dat"
P1DB_FILES = {"p1db.dat": "p1db_tanh.dat", HEADROOM_FILE: "p1db_headroom_tanh.dat"}

POSTS = {
    "post_sp": ({"sp.dat": "sp_tt_first_cut.dat", "sp_skin.dat": "sp_skin_constant.dat"}, {
        "s21_6g_db": (6.8208, 1e-3), "s21_12g_db": (5.8106, 1e-3),
        "k_min": (1.25625, 1e-4), "delta_max": (0.8955, 1e-4),
        "k_min_q10": (7.0181, 1e-4), "delta_max_skin": (0.05, 1e-4),
    }),
    "post_sp_wired": ({"sp_wired.dat": "sp_tt_first_cut.dat", "sp_wired_skin.dat": "sp_skin_constant.dat"}, {
        "k_min": (1.25625, 1e-4), "delta_max": (0.8955, 1e-4),
        "k_min_q10": (7.0181, 1e-4), "delta_max_skin": (0.05, 1e-4),
    }),
    "post_noise": ({"noise.dat": "noise_27c.dat"}, {
        "nf_max_db": (10 * math.log10(1 + 10 / 6), 1e-4),
        "nf_2g_db": (10 * math.log10(1 + 2 / 6), 1e-4),
        "nf_6g_db": (10 * math.log10(2), 1e-4),
        "nf_10g_db": (10 * math.log10(1 + 10 / 6), 1e-4),
    }),
    "post_power": ({"power.dat": "power_settled.dat"}, {"p_mw": (24.0, 1e-4)}),
    "post_p1db": (P1DB_FILES, {
        "op1db_dbm": (tanh_op1db_dbm(TANH_SWEEP_DBM), 5e-3),
        "drain_drift_mv": (-2.0, 1e-4),
        "headroom_pout_dbm": (float(tanh_pout_dbm(HEADROOM_PIN_DBM)), 1e-4),
        "m1_margin_0dbm_v": (float(HEADROOM_V["m1_margin_v"]), 1e-4),
        "m2_margin_0dbm_v": (float(HEADROOM_V["m2_margin_v"]), 1e-4),
        "m2_vds_peak_0dbm_v": (float(HEADROOM_V["m2_vds_peak_v"]), 1e-4),
    }),
    "post_cell_stab": (CELL_STAB_FILES, {
        "gate_loop_r_ohm": (-5.0, 1e-4),
        "gate_loop_f_ghz": (20.0, 0.2),
        "yout_re_min_ms": (-1.0, 1e-4),
        "yout_re_min_ghz": (60.0, 1e-4),
        f"yout_re_min_ms_{FIRST_PH}": (20.0, 1e-4),
        f"yout_re_min_ms_{LAST_PH}": (1.0, 1e-4),
        "zout_re_min_ohm": (DIP_RESISTANCE_OHM, 3e-3),
        "zout_re_min_ghz": (60.0, 1.0),
    }),
    "post_kick": ({"kick.dat": "kick_damped.dat"}, {
        "ring_ratio": (math.exp(-7 / 2.5), 2e-3),
        "ring_ratio_q10": (math.exp(-7 / 2), 1e-3),
        "ring_ratio_skin": (math.exp(-7 / 2.5), 2e-3),
        "tank_ratio": (1.0, 1e-3),
    }),
}
FIGURE_NAMES = {
    "post_sp": ["s21_min_db", "s21_max_db", "s11_max_db", "s12_max_db", "s22_max_db",
                "k_min", "delta_max", "s21_1g_db", "s21_2g_db", "s21_6g_db", "s21_12g_db",
                "k_min_q10", "delta_max_q10", "k_min_skin", "delta_max_skin"],
    "post_sp_wired": ["k_min", "delta_max", "k_min_q10", "delta_max_q10", "k_min_skin", "delta_max_skin"],
    "post_noise": ["nf_max_db", "nf_2g_db", "nf_6g_db", "nf_10g_db"],
    "post_power": ["p_mw"],
    "post_p1db": ["op1db_dbm", "drain_drift_mv", "headroom_pout_dbm", "m1_margin_0dbm_v", "m2_margin_0dbm_v", "m2_vds_peak_0dbm_v"],
    "post_cell_stab": ["gate_loop_r_ohm", "gate_loop_f_ghz", "yout_re_min_ms", "yout_re_min_ghz",
                       f"yout_re_min_ms_{FIRST_PH}", f"yout_re_min_ms_{MIDDLE_PH}", f"yout_re_min_ms_{LAST_PH}",
                       "zout_re_min_ohm", "zout_re_min_ghz"],
    "post_kick": ["ring_ratio", "ring_ratio_q10", "ring_ratio_skin", "ring_late_mv", "tank_ratio"],
}


def run_post(script, folder, environment=ENVIRONMENT):
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    env.update(environment)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", f"ladder.{script}"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def copy_case(files, folder):
    for name, case in files.items():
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


@pytest.mark.parametrize("touchstone", ["pearl_ladder.s2p", "pearl_ladder_skin.s2p"])
def test_post_sp_writes_touchstone_with_ports(tmp_path, touchstone):
    copy_case(POSTS["post_sp"][0], tmp_path)
    assert run_post("post_sp", tmp_path).returncode == 0
    lines = (tmp_path / touchstone).read_text().splitlines()
    assert lines[:2] == ["! port 1 = rfin", "! port 2 = rfout"]
    assert lines[2].split() == ["#", "Hz", "S", "RI", "R", "50.0"]
    assert len([line for line in lines if line[0] not in "!#"]) == 400


@pytest.mark.parametrize("script, present", [
    ("post_sp", {"sp.dat": "sp_tt_first_cut.dat"}),
    ("post_sp_wired", {"sp_wired.dat": "sp_tt_first_cut.dat"}),
    ("post_cell_stab", {name: case for name, case in CELL_STAB_FILES.items() if name != f"zout_{LAST_PH}.dat"}),
])
def test_post_with_one_file_missing_fails_with_no_figure(tmp_path, script, present):
    copy_case(present, tmp_path)
    result = run_post(script, tmp_path)
    assert result.returncode == 2
    assert "no such file" in result.stderr
    assert not figures_of(result.stdout)


def test_post_power_unsettled_prints_no_power(tmp_path):
    copy_case({"power.dat": "power_unsettled.dat"}, tmp_path)
    result = run_post("post_power", tmp_path)
    assert result.returncode == 2
    assert "not settled" in result.stderr
    assert "p_mw" not in result.stdout


def test_post_p1db_reports_the_cell_and_power_of_the_largest_drift(tmp_path):
    copy_case(P1DB_FILES, tmp_path)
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


def test_post_p1db_without_the_headroom_file_fails(tmp_path):
    copy_case({"p1db.dat": "p1db_tanh.dat"}, tmp_path)
    result = run_post("post_p1db", tmp_path)
    assert result.returncode == 2
    assert f"{HEADROOM_FILE}: no such file" in result.stderr
    assert not figures_of(result.stdout)


@pytest.mark.parametrize("column", ["m1_vdsat2", "m2_vdsat4", "m1_vds1"])
def test_post_p1db_with_a_constant_column_fails(tmp_path, column):
    # write the column's last value down every row, as a device vector that reset dropped reads
    copy_case(P1DB_FILES, tmp_path)
    path = tmp_path / HEADROOM_FILE
    lines = path.read_text().splitlines()
    index = lines[0].split().index(column)
    last = lines[-1].split()[index]
    rows = [lines[0]] + [" ".join(words[:index] + [last] + words[index + 1:]) for words in map(str.split, lines[1:])]
    path.write_text("\n".join(rows) + "\n")
    print("post_p1db test: held", column, "at", last)
    result = run_post("post_p1db", tmp_path)
    assert result.returncode == 2
    assert f"{HEADROOM_FILE}: column {column} holds {float(last):.9g} on all of its {len(rows) - 1} rows" in result.stderr
    assert not figures_of(result.stdout)


def test_post_p1db_with_a_point_that_is_no_number_fails(tmp_path):
    copy_case(P1DB_FILES, tmp_path)
    path = tmp_path / "p1db.dat"
    lines = path.read_text().splitlines()
    lines[tanh_headroom_point()] = lines[tanh_headroom_point()].replace(f"{tanh_headroom_point()} ", "0.5 ", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_post("post_p1db", tmp_path)
    assert result.returncode == 2
    assert "point 0.5" in result.stderr
    assert not figures_of(result.stdout)


def headroom_case():
    time, vectors = tanh_headroom_waveforms(0.0)
    return time, {name: vectors[name].copy() for name in headroom_columns()}


@pytest.mark.parametrize("cell", [1, 4])
def test_window_headroom_finds_the_least_margin_in_any_cell(cell):
    time, vectors = headroom_case()
    vectors[f"m1_vdsat{cell}"] = vectors[f"m1_vdsat{cell}"] + 0.5
    vectors[f"m2_vds{cell}"] = vectors[f"m2_vds{cell}"] - 0.4
    least = {device: float(np.min(vectors[f"{device}_vds{cell}"] - vectors[f"{device}_vdsat{cell}"]))
             for device in ("m1", "m2")}
    headroom = window_headroom(time, vectors, "case")
    print("post_p1db test: cell", cell, "headroom", headroom)
    assert headroom["m1_margin_v"] == pytest.approx(least["m1"], abs=1e-12)
    assert headroom["m2_margin_v"] == pytest.approx(least["m2"], abs=1e-12)
    assert headroom["m1_margin_v"] < 0 and headroom["m2_margin_v"] < 0


def test_window_headroom_keeps_to_the_window():
    time, vectors = headroom_case()
    expected = window_headroom(time, vectors, "case")

    # a dip before the window is not headroom, and a record that starts late or stops early is refused
    early = np.concatenate(([8e-9], time))
    padded = {name: np.concatenate(([0.0 if "vds" in name and "vdsat" not in name else 1.0], values))
              for name, values in vectors.items()}
    assert window_headroom(early, padded, "case") == expected
    with pytest.raises(MeasurementError, match="does not cover 9 to 12 ns"):
        window_headroom(time[40:], {name: values[40:] for name, values in vectors.items()}, "case")
    with pytest.raises(MeasurementError, match="does not cover 9 to 12 ns"):
        window_headroom(time[:-40], {name: values[:-40] for name, values in vectors.items()}, "case")


# Waveform columns

def test_waveform_passes_a_moving_column_and_refuses_a_held_or_single_one():
    vectors = {"moving": np.array([0.0, 1e-3, 5e-3]), "held": np.full(3, 5.016e-3), "single": np.array([5.016e-3])}
    assert waveform("run.dat", vectors, "moving") is vectors["moving"]
    with pytest.raises(MeasurementError, match=r"run.dat: column held holds 0.005016 on all of its 3 rows"):
        waveform("run.dat", vectors, "held")
    with pytest.raises(MeasurementError, match=r"run.dat: column single holds 1 value"):
        waveform("run.dat", vectors, "single")


def test_post_noise_without_temperature_fails(tmp_path):
    copy_case({"noise.dat": "noise_27c.dat"}, tmp_path)
    result = run_post("post_noise", tmp_path, environment={})
    assert result.returncode == 2
    assert "SIGNOFF_TEMP is not set" in result.stderr
    assert not figures_of(result.stdout)


def test_post_sp_on_garbled_data_fails(tmp_path):
    copy_case({"sp.dat": "wrdata_word.dat"}, tmp_path)
    result = run_post("post_sp", tmp_path)
    assert result.returncode == 2
    assert "not numeric" in result.stderr
    assert not figures_of(result.stdout)


# Cell sweep worst cases

@pytest.mark.parametrize("order", ["first", "last"])
def test_post_cell_stab_picks_the_worst_wiring_in_either_place(tmp_path, order):
    worst, other = (FIRST_PH, LAST_PH) if order == "first" else (LAST_PH, FIRST_PH)
    copy_case({
        f"zloop_{worst}.dat": "zloop_negative_r.dat", f"zloop_{MIDDLE_PH}.dat": "zloop_positive_r.dat",
        f"zloop_{other}.dat": "zloop_positive_r.dat", f"zout_{worst}.dat": "zout_dip_negative.dat",
        f"zout_{MIDDLE_PH}.dat": "zout_dip_positive.dat", f"zout_{other}.dat": "zout_rc.dat",
    }, tmp_path)
    result = run_post("post_cell_stab", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert float(figures["gate_loop_r_ohm"]) == pytest.approx(-5.0, abs=1e-4)
    assert float(figures["yout_re_min_ms"]) == pytest.approx(-1.0, abs=1e-4)
    assert float(figures[f"yout_re_min_ms_{worst}"]) == pytest.approx(-1.0, abs=1e-4)
    assert float(figures[f"yout_re_min_ms_{other}"]) == pytest.approx(20.0, abs=1e-4)


# Kick

def kick_row_limit():
    config = tomllib.loads((ROOT / "signoff" / "pearl_ladder.toml").read_text())
    row = next(spec for spec in config["spec"] if spec["figure"] == "kick.ring_ratio")
    return row["max"]


def test_damped_kick_meets_the_row_and_undamped_fails_it(tmp_path):
    limit = kick_row_limit()
    copy_case({"kick.dat": "kick_damped.dat"}, tmp_path)
    damped = figures_of(run_post("post_kick", tmp_path).stdout)
    copy_case({"kick.dat": "kick_undamped.dat"}, tmp_path)
    result = run_post("post_kick", tmp_path)
    assert result.returncode == 0, result.stderr
    undamped = figures_of(result.stdout)

    assert float(damped["ring_ratio"]) < limit
    assert float(undamped["ring_ratio"]) == pytest.approx(1.0, abs=0.01)
    assert float(undamped["ring_ratio"]) > limit
    assert float(undamped["ring_ratio_skin"]) == pytest.approx(math.exp(-7 / 2), abs=1e-3)


def test_kick_that_damps_the_lossless_tank_fails(tmp_path):
    copy_case({"kick.dat": "kick_tank_damped.dat"}, tmp_path)
    result = run_post("post_kick", tmp_path)
    assert result.returncode == 2
    assert "integration damps" in result.stderr
    assert not figures_of(result.stdout)


def test_garbled_kick_fails(tmp_path):
    copy_case({"kick.dat": "wrdata_word.dat"}, tmp_path)
    result = run_post("post_kick", tmp_path)
    assert result.returncode == 2
    assert not figures_of(result.stdout)


def test_kick_that_never_reaches_the_output_fails():
    time = np.linspace(0, 11.5e-9, 23001)
    after = np.clip(time - 1e-9, 0, None)
    quiet = 0.3 + 1e-4 * np.exp(-after / 2e-9) * np.sin(2 * np.pi * 10e9 * after)
    with pytest.raises(MeasurementError, match="did not reach the output"):
        amplifier_ringing(time, quiet, "out_q10")


# Decks against their post steps

def test_cell_stab_deck_sweeps_the_wiring_its_post_step_reads():
    deck = (ROOT / "benches" / "cell_stab.sp").read_text()
    sweep = re.search(r"^\s*foreach ph ([\d ]+)$", deck, re.MULTILINE)
    assert sweep and tuple(int(value) for value in sweep.group(1).split()) == GATE_WIRING_PH


def test_kick_deck_pulses_and_runs_as_its_post_step_expects():
    deck = (ROOT / "benches" / "kick.sp").read_text()
    pulse = re.search(r"^Vkick .* pulse\(0 \S+ (\S+)n ", deck, re.MULTILINE)
    stop = re.search(r"^\s*tran \S+ (\S+)n ", deck, re.MULTILINE)
    assert pulse and float(pulse.group(1)) * 1e-9 == pytest.approx(PULSE_S[0])
    assert stop and float(stop.group(1)) * 1e-9 >= LATE_S[1] + SMOOTHING_S / 2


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
