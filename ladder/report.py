"""Post-step plumbing"""

import math
import os
import re
import subprocess
import sys

import numpy as np

from ladder.errors import MeasurementError


ROW_LINE = re.compile(r"^row (\w+), ([^:]+):")
JUDGED_ROWS = ("met", "missed", "measured")


def signoff_sim(root, arguments):
    """Run signoff sim; returns its result, and fails unless every row was judged and exit 1 means a miss."""
    command = ["signoff", "sim"] + list(arguments)
    result = subprocess.run(command, cwd=root, capture_output=True, text=True, check=False)

    # signoff sim exits 1 when a row is missed, which is a result and no failure
    states = [match.group(2) for match in map(ROW_LINE.match, result.stdout.splitlines()) if match]
    unjudged = [state for state in states if state not in JUDGED_ROWS]
    missed = "missed" in states
    if not states or unjudged or result.returncode not in (0, 1) or (result.returncode == 1) != missed:
        raise MeasurementError(f"{' '.join(command)} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return result


def signoff_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    if not os.path.isdir(folder):
        raise MeasurementError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def environment_number(name):
    text = os.environ.get(name, "").strip()
    if not text:
        raise MeasurementError(f"{name} is not set")
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{name} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is {text!r}, not a finite number")
    return value


def complex_vector(path, vectors, name):
    if not np.iscomplexobj(vectors[name]):
        raise MeasurementError(f"{path}: {name} has one column, expected real and imaginary")
    return vectors[name]


def real_vector(path, vectors, name):
    if np.iscomplexobj(vectors[name]):
        raise MeasurementError(f"{path}: {name} has two columns, expected one real column")
    return vectors[name]


def waveform(path, vectors, name):
    """A real column that moves. ngspice writes a device vector that reset dropped as its last value down the
    whole column, so a column that never moves is refused rather than measured."""
    values = real_vector(path, vectors, name)
    if len(values) < 2:
        raise MeasurementError(f"{path}: column {name} holds {len(values)} value, a waveform needs two or more")
    if np.ptp(values) == 0:
        raise MeasurementError(f"{path}: column {name} holds {values[0]:.9g} on all of its {len(values)} rows")
    return values


def progress(script, text):
    print(f"{script}: {text}", flush=True)


def print_figures(figures):
    # check every figure before printing any
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"figure {name} is {value}, not a finite number")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}", flush=True)


def run(script, main):
    try:
        main()
    except MeasurementError as error:
        print(f"{script}: {error}", file=sys.stderr, flush=True)
        sys.exit(2)
