"""Start-up post step tests"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ladder.errors import MeasurementError
from ladder.post_startup import FALLS, GATES, SEQUENCES, SWEEPS, highest_gate, signed_worst

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE_LINE = re.compile(r"^(\w+) = (-?\d+\.\d{4})$")
ANY_FIGURE = re.compile(r"^\s*\w+\s*=\s*[-+0-9.eEinfa]+\s*$")
NAMES = list(SEQUENCES) + list(FALLS) + list(SWEEPS)

# Known answers of the generated sequences: highest gate, worst cell error and vg2 offset
EXPECTED = {
    "gate_max_v_early": 1.25, "gate_max_v_early_1us": 1.30, "gate_max_v_late": 0.80,
    "gate_max_v_early_1ma": 1.40, "gate_max_v_early_1ma_1us": 1.35,
    "gate_max_v_sweep": 1.10, "gate_max_v_sweep_1ma": 1.45, "gate_max_v": 1.48,
    "gate_max_v_fall": 1.20, "gate_max_v_fall_1us": 1.05, "gate_max_v_fall_1ma": 1.42, "gate_max_v_fall_1ma_1us": 1.15,
    "gate_max_v_fall_1ma_10ns": 1.38, "gate_max_v_fall_1ma_1ns": 1.48,
    "cell_error_pct_early": -4.0, "cell_error_pct_early_1us": 3.0, "cell_error_pct_late": -3.0,
    "cell_error_pct_early_1ma": 2.0, "cell_error_pct_early_1ma_1us": -3.0,
    "cell1_ma_early": 5.10, "cell4_ma_early": 4.80, "cell1_ma_early_1ma_1us": 9.70,
    "vg2_v_early": 1.202, "vg2_offset_mv_early": 2.0, "vg2_offset_mv_early_1us": -3.0,
    "vg2_offset_mv_early_1ma_1us": 2.5, "vg2_offset_mv": -3.0,
    "bias_loss_ua_early": 0.25, "bias_loss_ua_late": 0.75, "bias_loss_ua_early_1ma_1us": 2.0,
}


def figure_names():
    names = []
    for sequence in SEQUENCES:
        names += [f"gate_max_v_{sequence}"] + [f"cell{cell}_ma_{sequence}" for cell in range(1, 5)]
        names += [f"cell_error_pct_{sequence}", f"bias_loss_ua_{sequence}", f"vg2_v_{sequence}",
                  f"vg2_offset_mv_{sequence}"]
    names += [f"gate_max_v_{fall}" for fall in FALLS]
    return names + [f"gate_max_v_{sweep}" for sweep in SWEEPS] + ["gate_max_v", "vg2_offset_mv"]


def copy_cases(folder, replace=None):
    for name in NAMES:
        source = (replace or {}).get(name, f"startup_{name}.dat")
        if source is not None:
            shutil.copy(CASES / source, folder / f"startup_{name}.dat")


def run_post(folder):
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "ladder.post_startup"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def figures_of(stdout):
    return dict(FIGURE_LINE.match(line).groups() for line in stdout.splitlines() if FIGURE_LINE.match(line))


def test_post_startup_prints_known_answers(tmp_path):
    copy_cases(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr

    # check names, order and values
    figures = figures_of(result.stdout)
    assert list(figures) == figure_names()
    for name, value in EXPECTED.items():
        assert float(figures[name]) == pytest.approx(value, abs=1e-4), name

    # check progress lines are not figures and name the peak
    progress = [line for line in result.stdout.splitlines() if not FIGURE_LINE.match(line)]
    assert progress and all(line.startswith("post_startup: ") for line in progress)
    assert not any(ANY_FIGURE.match(line) for line in progress)
    assert "post_startup: early_1ma: highest M1 gate 1.4000 V on gate4 at 100.0 ns" in progress
    assert "post_startup: sweep_1ma: highest M1 gate 1.4500 V on gate1 at a supply of 0.900 V" in progress
    assert "post_startup: fall_1ma: highest M1 gate 1.4200 V on gate_replica at 200.0 ns" in progress
    assert "post_startup: fall_1ma_1ns: highest M1 gate 1.4800 V on gate4 at 120.0 ns" in progress


@pytest.mark.parametrize("values, worst", [
    ([-3.0, 2.0], -3.0), ([2.0, -3.0], -3.0), ([3.0, -2.0], 3.0), ([-2.0, 3.0], 3.0),
    ([0.5, -0.25, 0.125], 0.5), ([0.125, -0.25, 0.5], 0.5),
])
def test_signed_worst_keeps_the_sign_of_the_largest(values, worst):
    print("post_startup test: worst of", values, "is", signed_worst(values))
    assert signed_worst(values) == worst


def test_signed_worst_of_nothing_fails():
    with pytest.raises(MeasurementError, match="no values"):
        signed_worst([])


@pytest.mark.parametrize("order", [GATES, GATES[::-1]])
def test_highest_gate_is_found_in_either_column_order(order):
    scale = np.array([0.0, 1.0, 2.0, 3.0])
    peaks = {name: 0.5 + 0.1 * index for index, name in enumerate(GATES)}
    vectors = {name: np.array([0.0, peaks[name], 0.2, 0.1]) for name in order}
    vectors[GATES[1]] = np.array([0.0, 0.1, 0.2, 1.5])
    peak, gate, at = highest_gate(scale, vectors)
    print("post_startup test: highest gate", peak, gate, at)
    assert (peak, gate, at) == (1.5, GATES[1], 3.0)


@pytest.mark.parametrize("name", NAMES)
def test_post_startup_without_a_data_file_fails(tmp_path, name):
    copy_cases(tmp_path, {name: None})
    result = run_post(tmp_path)
    assert result.returncode == 2
    assert f"startup_{name}.dat: no such file" in result.stderr
    assert not figures_of(result.stdout)


def test_post_startup_with_an_empty_file_fails(tmp_path):
    copy_cases(tmp_path, {"late": "empty.dat"})
    result = run_post(tmp_path)
    assert result.returncode == 2
    assert "startup_late.dat: empty file" in result.stderr
    assert not figures_of(result.stdout)


def test_post_startup_with_a_garbled_row_fails(tmp_path):
    copy_cases(tmp_path)
    path = tmp_path / "startup_early_1ma.dat"
    lines = path.read_text().splitlines()
    words = lines[40].split()
    words[3] = "volts"
    lines[40] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode == 2
    assert "startup_early_1ma.dat: line 41 is not numeric" in result.stderr
    assert not figures_of(result.stdout)


def test_post_startup_with_a_missing_column_fails(tmp_path):
    copy_cases(tmp_path)
    path = tmp_path / "startup_sweep.dat"
    lines = [" ".join(line.split()[:-1]) for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode == 2
    assert "startup_sweep.dat: no column gate4" in result.stderr
    assert not figures_of(result.stdout)


def hold_column(path, column):
    """Write a column's last value down every row, as ngspice does with a device vector that reset dropped."""
    lines = path.read_text().splitlines()
    index = lines[0].split().index(column)
    last = lines[-1].split()[index]
    rows = [lines[0]] + [" ".join(words[:index] + [last] + words[index + 1:]) for words in map(str.split, lines[1:])]
    path.write_text("\n".join(rows) + "\n")
    return float(last), len(rows) - 1


@pytest.mark.parametrize("sequence, column", [
    ("early", "cell1"), ("early_1ma_1us", "cell4"), ("late", "replica"), ("early_1us", "vg2"),
    ("fall_1ma_1ns", "gate_replica"), ("sweep_1ma", "gate3"),
])
def test_post_startup_with_a_held_column_fails(tmp_path, sequence, column):
    copy_cases(tmp_path)
    value, rows = hold_column(tmp_path / f"startup_{sequence}.dat", column)
    print("post_startup test: held", column, "of", sequence, "at", value)
    result = run_post(tmp_path)
    assert result.returncode == 2
    assert f"startup_{sequence}.dat: column {column} holds {value:.9g} on all of its {rows} rows" in result.stderr
    assert not figures_of(result.stdout)


def test_post_startup_with_cells_still_rising_fails(tmp_path):
    copy_cases(tmp_path, {"early": "startup_unsettled.dat"})
    result = run_post(tmp_path)
    assert result.returncode == 2
    assert "early cell1 current not settled" in result.stderr
    assert not figures_of(result.stdout)


def test_post_startup_without_signoff_dir_fails():
    result = run_post(None)
    assert result.returncode == 2
    assert "SIGNOFF_DIR is not set" in result.stderr
