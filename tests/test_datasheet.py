"""Datasheet generator tests"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts/datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)


def test_table_escapes_pipes():
    text = datasheet.table(["Row", "Value"], [["Greatest |delta|", "0.92"]])
    print(text)
    assert "Greatest \\|delta\\|" in text
    assert text.splitlines()[1] == "|---|---|"


def test_limit_text_reads_the_row():
    assert datasheet.limit_text({"min": 5.5, "max": 9.5, "unit": "dB"}) == "5.5 to 9.5 dB"
    assert datasheet.limit_text({"max": -7.0, "unit": "dB"}) == "at most -7 dB"
    assert datasheet.limit_text({"min": 1.0}) == "at least 1"
    assert datasheet.limit_text({}) == "reported"


def test_template_placeholders_are_all_known():
    template = (ROOT / "doc" / "datasheet_template.md").read_text()
    names = set(datasheet.PLACEHOLDER.findall(template))
    print("placeholders", sorted(names))
    assert names == {"run", "core_area", "power", "corners", "results", "s21_points", "own_rows",
                     "model_parameters", "yield", "pending"}


def test_own_rows_all_name_their_netlist():
    config = datasheet.read_toml(datasheet.CONFIG)
    rows = [row["name"] for row in config.get("spec", [])]
    print("own rows", rows)
    assert set(rows) <= set(datasheet.OWN_ROW_NETLISTS)


def test_missing_run_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts/datasheet.py"), "--spec", str(tmp_path)],
                            capture_output=True, text=True, check=False)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "values.csv: no such file" in result.stderr


def test_corner_value_reads_rows_run_at_set_parameters():
    values = {("split_k_min", "fast_cold lcommon=0 lsplit=25p"): (3.1, "", "configured"),
              ("split_k_min", "fast_cold_rc_high lcommon=0 lsplit=25p"): (2.9, "", "configured"),
              ("kick", "fast_cold"): (0.005, "", "configured")}
    assert datasheet.corner_value(values, "split_k_min", "fast_cold") == 3.1
    assert datasheet.corner_value(values, "split_k_min", "fast_cold_rc_high") == 2.9
    assert datasheet.corner_value(values, "kick", "fast_cold") == 0.005
    with pytest.raises(datasheet.DatasheetError, match="0 values of kick at tt"):
        datasheet.corner_value(values, "kick", "tt")
