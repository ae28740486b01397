"""Ground inductance sweep tests"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load_script():
    spec = importlib.util.spec_from_file_location("ground_sweep", ROOT / "scripts" / "ground_sweep.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_inductances_read_in_either_form_and_order():
    module = load_script()
    assert module.parse_at("lcommon=1e-10 lsplit=25p") == (25.0, 100.0)
    assert module.parse_at("lsplit=0.0 lcommon=150p") == (0.0, 150.0)


def test_missing_inductance_fails():
    module = load_script()
    with pytest.raises(ValueError, match="lsplit and lcommon"):
        module.parse_at("lsplit=25p")


def test_figures_read_by_name():
    module = load_script()
    figures = module.parse_figures("s21_min_db=7.4985, k_min=3.4811, delta_max=0.8951")
    assert figures == {"s21_min_db": 7.4985, "k_min": 3.4811, "delta_max": 0.8951}


def test_command_sweeps_both_inductances_without_mismatch():
    module = load_script()
    words = module.command("tt")
    assert words[:4] == ["signoff", "sim", "signoff/pearl_ladder.toml", "sp_ends"]
    assert words[words.index("--samples") + 1] == "0"
    sweeps = [words[index + 1] for index, word in enumerate(words) if word == "--at"]
    assert sweeps == ["lsplit=0,10p,25p,50p,100p", "lcommon=0,50p,100p,150p,200p"]
