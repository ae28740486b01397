"""Model spread against transistor samples"""

import csv
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ladder.errors import MeasurementError  # noqa: E402
from ladder.report import signoff_sim  # noqa: E402

CONFIG = "signoff/pearl_ladder.toml"
CORNER = "slow_hot"
SAMPLES = 30
YIELD_DATA = f"build/signoff/pearl_ladder.sim.yield/spec/yield/{CORNER}/yield_s21_12g.dat"
SP_VALUES = "build/signoff/pearl_ladder.sim.sp/spec/values.csv"
ROW = "s21_12g_mismatch"
RECORD = "doc/model_spread.md"
COMMAND = "make model-spread"

# Agreement that the record calls a match
MEAN_DB = 0.2
SIGMA_RATIO = (0.5, 2.0)


def simulate(arguments):
    print(f"model_spread: signoff sim {CONFIG} {' '.join(arguments)}", flush=True)
    try:
        result = signoff_sim(ROOT, [CONFIG] + arguments)
    except MeasurementError as error:
        sys.exit(f"model_spread: {error}")
    for line in result.stdout.splitlines():
        if line.startswith("row "):
            print(f"model_spread: {line}", flush=True)


def read_model():
    if not os.path.isfile(YIELD_DATA):
        sys.exit(f"model_spread: {YIELD_DATA}: no such file")
    values = np.loadtxt(YIELD_DATA, comments="#")
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        sys.exit(f"model_spread: {YIELD_DATA}: expected one finite value a line")
    return values


def read_transistors():
    if not os.path.isfile(SP_VALUES):
        sys.exit(f"model_spread: {SP_VALUES}: no such file")
    values = []
    with open(SP_VALUES, newline="", encoding="utf-8") as stream:
        for row in csv.DictReader(stream):
            if row["row"] == ROW and row["where"].startswith(f"{CORNER} sample "):
                values.append(float(row["value"]))
    if len(values) != SAMPLES:
        sys.exit(f"model_spread: {SP_VALUES}: {len(values)} samples of {ROW} at {CORNER}, expected {SAMPLES}")
    return np.array(values)


def statistics(values):
    return float(np.mean(values)), float(np.std(values, ddof=1)), float(np.min(values))


def main():
    # run both benches
    simulate(["yield", "--corner", CORNER])
    simulate(["sp", "--corner", CORNER, "--samples", str(SAMPLES)])
    model = statistics(read_model())
    transistors = statistics(read_transistors())

    # judge the agreement
    mean_step = model[0] - transistors[0]
    ratio = model[1] / transistors[1]
    mean_ok = abs(mean_step) <= MEAN_DB
    sigma_ok = SIGMA_RATIO[0] <= ratio <= SIGMA_RATIO[1]
    verdict = "The model's spread matches the transistors'." if mean_ok and sigma_ok else \
        "The model's spread does not match the transistors'."

    # write the record
    lines = [
        "# Model spread against transistor samples",
        "",
        f"This record is written by `scripts/model_spread.py`, run by `{COMMAND}`. It compares the model's "
        f"distribution of S21 at 12 GHz at {CORNER} (the yield bench, `signoff sim {CONFIG} yield --corner {CORNER}`) "
        f"with the {SAMPLES} transistor samples of the sp bench on the extracted core "
        f"(`signoff sim {CONFIG} sp --corner {CORNER} --samples {SAMPLES}`). It runs outside CI.",
        "",
        "| S21 at 12 GHz | Model, 2000 samples | Transistors, 30 samples |",
        "|---|---|---|",
        f"| Mean | {model[0]:.3f} dB | {transistors[0]:.3f} dB |",
        f"| Sigma | {model[1]:.3f} dB | {transistors[1]:.3f} dB |",
        f"| Least | {model[2]:.3f} dB | {transistors[2]:.3f} dB |",
        "",
        f"The means differ by {mean_step:+.3f} dB (a match within {MEAN_DB:g} dB), and the model's sigma is "
        f"{ratio:.2f} times the transistors' (a match from {SIGMA_RATIO[0]:g} to {SIGMA_RATIO[1]:g} times). {verdict}",
        "",
    ]
    with open(RECORD, "w", encoding="utf-8") as stream:
        stream.write("\n".join(lines))
    print(f"model_spread: wrote {RECORD}: {verdict}", flush=True)


if __name__ == "__main__":
    main()
