"""Crossings record tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import crossings  # noqa: E402

FIGURES = "power fast_hot_low: i_cell1=0.0050547, cell1_ma=5.0547, p_mw=22.378"
MET = "row power, met on the schematic: 22.3782 mW (at most 60) at fast_hot_low"
MISSED = "row cell_current, missed on the schematic: 2.59784 mA (at least 4.75, at most 5.25) at fast_hot_low"
NO_UNIT = "row k_min, met on the schematic: 9.4105 (at least 1) at fast_hot_low"
MEASURED = "row s22, measured on the schematic: -16.9281 dB (no limit) at fast_hot_low"
NOT_MEASURED = ("row cell_gate_loop, not measured: 1 of 1 runs gave no value: at tt, the post of bench "
                "cell_stab exited with 2: no output")
FOOTER = "Not a sign-off. Schematic of da_cell; runs in build/crossings/runs/01/spec"


def run_with(bench, exit_code, *lines):
    run = crossings.Run(1, bench, "mirror_bias", "fast_hot_low", "fast_hot_low")
    run.exit_code = exit_code
    run.output = "\n".join(lines) + "\n"
    run.rows = crossings.read_rows(run)
    return run


def test_met_missed_and_unitless_rows_are_read():
    run = run_with("power", 1, FIGURES, MET, MISSED, NO_UNIT, FOOTER)
    rows = {row["name"]: row for row in run.rows}
    assert rows["power"]["value"] == "22.3782" and rows["power"]["unit"] == "mW"
    assert rows["power"]["result"] == "pass" and rows["power"]["netlist"] == "schematic"
    assert rows["cell_current"]["result"] == "miss"
    assert rows["cell_current"]["limit"] == "at least 4.75, at most 5.25"
    assert rows["k_min"]["unit"] == "" and rows["k_min"]["value"] == "9.4105"


def test_rows_on_configured_netlists_name_the_bench_netlist():
    configured = "row power, met: 24.808 mW (at most 60) at tt"
    run = run_with("power", 0, FIGURES, configured)
    assert run.rows[0]["result"] == "pass" and run.rows[0]["value"] == "24.808"
    assert run.rows[0]["netlist"] == "extracted core"
    stab = run_with("cell_stab", 0, "row cell_yout, met: 0.091 mS (at least 0) at tt")
    assert stab.rows[0]["netlist"] == "schematic, wired cell"


def test_a_miss_with_exit_1_is_no_failure():
    assert crossings.failure(run_with("power", 1, FIGURES, MET, MISSED, FOOTER)) == ""


def test_exit_1_without_a_miss_fails():
    assert "exit 1" in crossings.failure(run_with("power", 1, FIGURES, MET, FOOTER))


def test_unmeasured_row_fails_with_its_reason():
    run = run_with("cell_stab", 1, NOT_MEASURED, FOOTER)
    assert run.rows[0]["result"] == "not measured"
    assert "post of bench cell_stab exited with 2" in crossings.failure(run)


@pytest.mark.parametrize("exit_code", [0, 2])
def test_run_without_rows_fails(exit_code):
    assert crossings.failure(run_with("power", exit_code, FOOTER)) != ""


def test_time_out_fails():
    assert "timed out" in crossings.failure(run_with("power", None, FIGURES, MET, FOOTER))


def test_missing_reported_figure_fails():
    run = run_with("sp", 0, "sp fast_hot_low: s21_1g_db=6.2868", MEASURED, FOOTER)
    assert "printed no s21_12g_db" in crossings.failure(run)


def test_reported_figures_are_taken_from_the_figure_line():
    run = run_with("sp", 0, "sp fast_hot_low: s21_1g_db=6.2868, s21_12g_db=6.9442", MEASURED, FOOTER)
    rows = {row["name"]: row for row in run.rows}
    assert rows["s21_1g_db"]["value"] == "6.2868" and rows["s21_1g_db"]["result"] == "reported"
    assert rows["s21_12g_db"]["value"] == "6.9442"
    assert rows["s22"]["result"] == "reported"
