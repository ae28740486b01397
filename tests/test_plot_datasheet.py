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


def make_model_spec(folder):
    # give the model bench the same case as both model and transistors
    spec = make_spec(folder)
    for corner in DATASHEET_S21_DB:
        target = spec / "model" / corner
        target.mkdir(parents=True)
        for name in ("model.s2p", "transistors.s2p"):
            shutil.copy(CASES / f"datasheet_sp_{corner}.s2p", target / name)
        (target / "cells.spice").write_text(EXTRACTED_CELLS)
    return spec


def test_model_figure_draws_both_at_every_corner(tmp_path):
    spec = make_model_spec(tmp_path)
    run = plot_datasheet.load_run(spec, "test cases")
    curves = plot_datasheet.model_figure(run, tmp_path / "model.png")
    assert set(curves["model"]) == set(DATASHEET_S21_DB)
    for corner, gain_db in DATASHEET_S21_DB.items():
        np.testing.assert_allclose(20 * np.log10(np.abs(curves["model"][corner].s[:, 1, 0])), gain_db, atol=1e-6)
    print(f"model and transistors read at {len(curves['model'])} corners")


def test_model_figure_without_the_model_fails(tmp_path):
    spec = make_model_spec(tmp_path)
    (spec / "model" / "slow_cold" / "model.s2p").unlink()
    run = plot_datasheet.load_run(spec, "test cases")
    with pytest.raises(plot_datasheet.PlotError, match="slow_cold wrote no model.s2p"):
        plot_datasheet.model_figure(run, tmp_path / "model.png")


def make_yield_spec(folder, samples=30):
    # lay out the yield bench's draws and the sp bench's mismatch samples at slow_hot
    spec = make_spec(folder)
    target = spec / "yield" / "slow_hot"
    target.mkdir(parents=True)
    draws = np.random.default_rng(3).normal(5.8, 0.07, 2000)
    np.savetxt(target / plot_datasheet.YIELD_FILE, draws, fmt="%.6f", header="test draws")
    (target / "cells.spice").write_text(EXTRACTED_CELLS)
    for number in range(1, samples + 1):
        sample = spec / "sp" / f"slow_hot_sample_{number}"
        sample.mkdir(parents=True)
        shutil.copy(CASES / "datasheet_sp_slow_hot.s2p", sample / PRODUCT_FILE)
        (sample / "cells.spice").write_text(EXTRACTED_CELLS)
    return spec, draws


def test_yield_figure_reads_draws_and_samples(tmp_path):
    spec, draws = make_yield_spec(tmp_path)
    run = plot_datasheet.load_run(spec, "test cases")
    result = plot_datasheet.yield_figure(run, tmp_path / "yield.png")
    np.testing.assert_allclose(result["model"], draws, atol=1e-6)
    assert len(result["transistors"]) == 30
    np.testing.assert_allclose(result["transistors"], DATASHEET_S21_DB["slow_hot"], atol=1e-6)
    print(f"{len(result['model'])} draws and {len(result['transistors'])} transistor samples read")


def test_yield_figure_with_a_sample_missing_fails(tmp_path):
    spec, _ = make_yield_spec(tmp_path, samples=29)
    run = plot_datasheet.load_run(spec, "test cases")
    with pytest.raises(plot_datasheet.PlotError, match="slow_hot_sample_30"):
        plot_datasheet.yield_figure(run, tmp_path / "yield.png")
