"""Drawn-ground power post step tests"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ladder.errors import MeasurementError
from ladder.post_power_ground import CURRENTS, GROUNDS, ground_spread

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))
from generate import write_wrdata  # noqa: E402

FIGURE_LINE = re.compile(r"^(\w+) = (-?\d+\.\d{4})$")

# Settled currents and source-return potentials: cell 3 sits 0.8 mV above the replica
CELL_A = [5.00e-3, 5.02e-3, 5.04e-3, 4.98e-3]
REPLICA_A = 0.5e-3
CORE_VDD_A = 2.0e-6
GROUND_V = [0.30e-3, 0.35e-3, 0.90e-3, 0.40e-3, 0.10e-3]

# One Metal2 wire of 5 um for each cell: 2.5 mA of room at 2 mA/um, so cell 3's 5.04 mA is ratio 0.504
WIRES = {"cell": "da_core", "unit": "um",
         "wires": [{"name": f"cell{k} strap", "layer": "Metal2", "width": 5.0, "load": f"cell{k}", "share": 1.0}
                   for k in range(1, 5)],
         "cuts": [{"name": "replica Via1", "layer": "Via1", "count": 4, "load": "replica", "share": 1.0},
                  {"name": "vdd join Via3", "layer": "Via3", "count": 1, "load": "core_vdd", "share": 1.0}]}


def write_case(folder, cell=CELL_A, grounds=GROUND_V, wires=WIRES, unsettled=False, core_vdd=CORE_VDD_A):
    time = np.linspace(0, 1e-6, 1001)
    ramp = 1 - np.exp(-time / 20e-9) if not unsettled else time / 1e-6
    values = [sum(cell) + REPLICA_A + core_vdd] + list(cell) + [REPLICA_A, core_vdd] + list(grounds)
    vectors = {name: value * ramp for name, value in zip(CURRENTS + GROUNDS, values)}
    write_wrdata(folder, "power_ground.dat", "time", time, vectors)
    if wires is not None:
        (folder / "build" / "layout").mkdir(parents=True, exist_ok=True)
        (folder / "build" / "layout" / "da_core.wires.json").write_text(json.dumps(wires))


def run_post(folder):
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "ladder.post_power_ground"], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=60)


def figures_of(stdout):
    return {name: float(value) for name, value in (FIGURE_LINE.match(line).groups()
            for line in stdout.splitlines() if FIGURE_LINE.match(line))}


def test_post_prints_currents_spread_and_wire_ratio(tmp_path):
    write_case(tmp_path)
    result = run_post(tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    for number, current in enumerate(CELL_A, start=1):
        assert figures[f"cell{number}_ma"] == pytest.approx(current * 1e3, abs=1e-4)
    assert figures["ground_spread_mv"] == pytest.approx(0.8, abs=1e-4)
    assert figures["wire_current_ratio"] == pytest.approx(5.04e-3 / 10e-3, abs=1e-4)


def test_vdd_join_takes_the_core_vdd_current(tmp_path):
    # 0.3 mA through one Via3 is 0.75 of its 0.4 mA, above cell 3's strap at 0.504
    write_case(tmp_path, core_vdd=0.3e-3)
    result = run_post(tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["wire_current_ratio"] == pytest.approx(0.75, abs=1e-4)
    assert "vdd join Via3" in result.stdout


@pytest.mark.parametrize("order", [1, -1])
def test_spread_picks_the_extremes_in_either_order(order):
    potentials = dict(list(zip(GROUNDS, GROUND_V))[::order])
    spread, high, low = ground_spread(potentials)
    assert spread == pytest.approx(0.8e-3, rel=1e-12)
    assert (high, low) == ("ground_cell3", "ground_replica")


def test_spread_of_one_potential_fails():
    with pytest.raises(MeasurementError, match="two ground potentials"):
        ground_spread({"ground_cell1": 0.0})


@pytest.mark.parametrize("damage, message", [
    ({"wires": None}, "no such file|cannot read|unreadable|not"),
    ({"unsettled": True}, "not settled"),
    ({"grounds": GROUND_V[:-1]}, "ground_replica"),
])
def test_missing_or_broken_input_fails(tmp_path, damage, message):
    arguments = dict(damage)
    if "grounds" in arguments:
        # drop the replica's potential from the file, as a deck that forgot to write it would
        time = np.linspace(0, 1e-6, 101)
        values = [sum(CELL_A) + REPLICA_A + CORE_VDD_A] + CELL_A + [REPLICA_A, CORE_VDD_A] + GROUND_V[:-1]
        vectors = {name: value + 0 * time for name, value in zip(CURRENTS + GROUNDS[:-1], values)}
        write_wrdata(tmp_path, "power_ground.dat", "time", time, vectors)
        (tmp_path / "build" / "layout").mkdir(parents=True)
        (tmp_path / "build" / "layout" / "da_core.wires.json").write_text(json.dumps(WIRES))
    else:
        write_case(tmp_path, **arguments)
    result = run_post(tmp_path)
    print(result.stderr)
    assert result.returncode == 2
    assert re.search(message, result.stderr)
    assert not figures_of(result.stdout)


def test_missing_core_vdd_current_fails(tmp_path):
    # a deck that forgot the core's vdd current leaves the vdd join's wire without a load
    time = np.linspace(0, 1e-6, 101)
    names = [name for name in CURRENTS if name != "core_vdd"] + GROUNDS
    values = [sum(CELL_A) + REPLICA_A] + CELL_A + [REPLICA_A] + GROUND_V
    write_wrdata(tmp_path, "power_ground.dat", "time", time, {name: value + 0 * time for name, value in zip(names, values)})
    (tmp_path / "build" / "layout").mkdir(parents=True)
    (tmp_path / "build" / "layout" / "da_core.wires.json").write_text(json.dumps(WIRES))
    result = run_post(tmp_path)
    print(result.stderr)
    assert result.returncode == 2
    assert "core_vdd" in result.stderr
    assert not figures_of(result.stdout)
