"""Cell current, ground potential and wire current post step"""

import os

from ladder.errors import MeasurementError
from ladder.report import print_figures, progress, run, signoff_dir, waveform
from ladder.touchstone import read_wrdata
from ladder.transient import settled_mean
from ladder.wire_current import read_wires, wire_ratios, worst

SCRIPT = "post_power_ground"
DATA_FILE = "power_ground.dat"
WIRES = os.path.join("build", "layout", "da_core.wires.json")
WINDOW_S = 100e-9
CELLS = 4
GROUNDS = [f"ground_cell{number}" for number in range(1, CELLS + 1)] + ["ground_replica"]
CURRENTS = ["supply_current"] + [f"cell{number}" for number in range(1, CELLS + 1)] + ["replica", "core_vdd"]


def settled(time, vectors, path, name):
    return settled_mean(time, waveform(path, vectors, name), name, WINDOW_S)


def ground_spread(potentials):
    """Greatest difference between the ground potentials, and the two returns that set it."""
    if len(potentials) < 2:
        raise MeasurementError("a spread needs two ground potentials or more")
    high = max(potentials, key=potentials.get)
    low = min(potentials, key=potentials.get)
    return potentials[high] - potentials[low], high, low


def main():
    folder = signoff_dir()
    path = os.path.join(folder, DATA_FILE)
    time, vectors = read_wrdata(path, CURRENTS + GROUNDS, scale_name="time")
    progress(SCRIPT, f"read {DATA_FILE}, {len(time)} points to {time[-1] * 1e9:g} ns")

    # settled currents of each cell and of the replica
    currents = {name: settled(time, vectors, path, name) for name in CURRENTS}
    figures = {f"cell{number}_ma": currents[f"cell{number}"] * 1e3 for number in range(1, CELLS + 1)}

    # ground potentials over the last window, settled like the currents
    potentials = {name: settled(time, vectors, path, name) for name in GROUNDS}
    spread, high, low = ground_spread(potentials)
    progress(SCRIPT, f"ground spread {spread * 1e3:.3f} mV, from {low} to {high}")
    figures["ground_spread_mv"] = spread * 1e3

    # drawn wires that carry DC against the process limits
    loads = {name: currents[name] for name in CURRENTS if name != "supply_current"}
    entries = read_wires(WIRES)
    ratio, name = worst(wire_ratios(entries, loads))
    progress(SCRIPT, f"{len(entries)} drawn wires and cut arrays, worst at {ratio:.3f} of its limit: {name}")
    figures["wire_current_ratio"] = ratio
    print_figures(figures)


if __name__ == "__main__":
    run(SCRIPT, main)
