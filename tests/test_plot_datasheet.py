"""Datasheet plot script"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "plot_datasheet.py"
CASES = Path(__file__).parent / "cases"

sys.path.insert(0, str(SCRIPT.parent))
sys.path.insert(0, str(CASES))
import plot_datasheet  # noqa: E402
from generate import DATASHEET_FREQ_HZ, DATASHEET_S, DATASHEET_S21_DB  # noqa: E402

PRODUCT_FILE = "pearl_ladder.s2p"
EXTRACTED_CELLS = "* The cells of bench sp\n* da_core, extracted by the project\n"
SCHEMATIC_CELLS = "* The cells of bench sp\n.subckt da_core g1 g2 g3 g4 d1 d2 d3 d4 gend dend ibias vdd vss\n"


def make_spec(folder):
    # lay the cases out as the sp bench leaves them, one folder per corner
    spec = folder / "spec"
    for corner in DATASHEET_S21_DB:
        target = spec / "sp" / corner
        target.mkdir(parents=True)
        shutil.copy(CASES / f"datasheet_sp_{corner}.s2p", target / PRODUCT_FILE)
        (target / "cells.spice").write_text(EXTRACTED_CELLS)
    print(f"laid out {len(DATASHEET_S21_DB)} corners in {spec}")
    return spec


def run_script(spec, doc):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--spec", str(spec), "--doc", str(doc), "--run", "test cases",
         "--figure", "sparams"],
        capture_output=True, text=True, timeout=120,
    )
    print(result.stdout + result.stderr)
    return result


def test_sparams_figure_draws_each_parameter_at_every_corner(tmp_path):
    spec = make_spec(tmp_path)
    run = plot_datasheet.load_run(spec, "test cases")
    target = tmp_path / "sparams.png"
    curves = plot_datasheet.sparams_figure(run, target)
    assert 0 < target.stat().st_size < plot_datasheet.LARGEST_PNG_BYTES

    # check every corner's curve in every panel, so a swapped port or corner shows
    assert set(curves["S21"]) == set(DATASHEET_S21_DB)
    for corner, gain_db in DATASHEET_S21_DB.items():
        ghz, values = curves["S21"][corner]
        np.testing.assert_allclose(ghz, np.array(DATASHEET_FREQ_HZ) / 1e9)
        np.testing.assert_allclose(values, gain_db, atol=1e-6)
        for name, magnitude in DATASHEET_S.items():
            np.testing.assert_allclose(curves[name][corner][1], 20 * math.log10(magnitude), atol=1e-6)
    print(f"S21 of {len(DATASHEET_S21_DB)} corners and S11, S22, S12 match the cases")


def test_script_writes_the_figure(tmp_path):
    spec = make_spec(tmp_path)
    doc = tmp_path / "doc"
    doc.mkdir()
    result = run_script(spec, doc)
    assert result.returncode == 0
    assert (doc / "sparams_corners.png").is_file()
    assert f"read sp/slow_cold/{PRODUCT_FILE}" in result.stdout


def test_missing_corner_fails(tmp_path):
    spec = make_spec(tmp_path)
    shutil.rmtree(spec / "sp" / "slow_cold")
    doc = tmp_path / "doc"
    doc.mkdir()
    result = run_script(spec, doc)
    assert result.returncode != 0
    assert "corner slow_cold" in result.stderr
    assert not (doc / "sparams_corners.png").exists()


def test_missing_touchstone_fails(tmp_path):
    spec = make_spec(tmp_path)
    (spec / "sp" / "fast_cold" / PRODUCT_FILE).unlink()
    run = plot_datasheet.load_run(spec, "test cases")
    with pytest.raises(plot_datasheet.PlotError, match=f"fast_cold wrote no {PRODUCT_FILE}"):
        plot_datasheet.sparams_figure(run, tmp_path / "sparams.png")


def test_schematic_run_fails(tmp_path):
    spec = make_spec(tmp_path)
    (spec / "sp" / "slow_hot" / "cells.spice").write_text(SCHEMATIC_CELLS)
    run = plot_datasheet.load_run(spec, "test cases")
    with pytest.raises(plot_datasheet.PlotError, match="not a run of the extracted core"):
        plot_datasheet.sparams_figure(run, tmp_path / "sparams.png")
