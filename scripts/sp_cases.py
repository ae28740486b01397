"""S-parameter test cases"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ladder.errors import MeasurementError  # noqa: E402
from ladder.report import signoff_sim  # noqa: E402
from ladder.touchstone import read_s2p, write_s2p  # noqa: E402

CONFIG = "signoff/pearl_ladder.toml"
CORNERS = ("tt", "slow_hot", "fast_cold", "slow_cold")
RUN_FOLDER = ROOT / "build/signoff/pearl_ladder.sim.sp/spec/sp"
TARGET = "tests/cases/sp_{corner}_extracted.s2p"
EXTRACTED_MARK = "* da_core, extracted by the project"

# The sp bench sweeps 0.1 to 40 GHz in 0.1 GHz steps
SWEEP_STEP_HZ = 0.1e9
SWEEP_POINTS = 400

# Keep the first point and every 0.5 GHz, which keeps both window edges and the spot frequencies
KEEP_STEP_HZ = 0.5e9


def progress(text):
    print(f"sp_cases: {text}", flush=True)


def fail(text):
    raise SystemExit(f"sp_cases: {text}")


def simulate(corner):
    arguments = [CONFIG, "sp", "--corner", corner, "--samples", "0"]
    (RUN_FOLDER / corner / "pearl_ladder.s2p").unlink(missing_ok=True)
    progress(f"running signoff sim {' '.join(arguments)}")
    try:
        signoff_sim(ROOT, arguments)
    except MeasurementError as error:
        fail(str(error))
    return ["signoff", "sim"] + arguments


def check_extracted(corner):
    cells = RUN_FOLDER / corner / "cells.spice"
    if not cells.exists():
        fail(f"{cells} is missing")
    if EXTRACTED_MARK not in cells.read_text().splitlines():
        fail(f"{cells} does not hold the extracted core, run make extracted")


def decimate(source, network):
    freq = network.f
    expected = np.arange(1, SWEEP_POINTS + 1) * SWEEP_STEP_HZ
    if len(freq) != SWEEP_POINTS or not np.allclose(freq, expected, rtol=1e-9, atol=0):
        fail(f"{source}: {len(freq)} points from {freq[0]:g} to {freq[-1]:g} Hz, "
             f"expected {SWEEP_POINTS} in {SWEEP_STEP_HZ:g} Hz steps")
    steps = freq / KEEP_STEP_HZ
    keep = np.abs(steps - np.round(steps)) < 1e-6
    keep[0] = True
    return freq[keep], network.s[keep]


def copy_case(corner, command):
    source = RUN_FOLDER / corner / "pearl_ladder.s2p"
    target = ROOT / TARGET.format(corner=corner)
    try:
        network = read_s2p(source)
    except MeasurementError as error:
        fail(str(error))
    freq, s = decimate(source, network)

    # write with the command and the netlist in its comment lines
    notes = [
        f"pearl-ladder sp bench at {corner}, extracted core with the line models",
        f"made by {' '.join(command)}",
        f"copied by scripts/sp_cases.py (make sp-cases), {len(freq)} of {len(network.f)} points, "
        f"{freq[0] / 1e9:g} GHz and every {KEEP_STEP_HZ / 1e9:g} GHz to {freq[-1] / 1e9:g} GHz",
    ]
    write_s2p(target, freq, s, notes=notes)
    progress(f"wrote {target.relative_to(ROOT)}, {len(freq)} points")


def main():
    # copy each corner before the next run clears the run folder
    for corner in CORNERS:
        command = simulate(corner)
        check_extracted(corner)
        copy_case(corner, command)


if __name__ == "__main__":
    main()
