"""Compression post step"""

import os

import numpy as np

from ladder.errors import MeasurementError
from ladder.report import print_figures, progress, run, signoff_dir, waveform
from ladder.touchstone import read_table, read_wrdata
from ladder.transient import compression_point, largest_drift

SCRIPT = "post_p1db"
DATA_FILE = "p1db.dat"
CELLS = 4
DRAIN_FIRST = [f"drain{cell}_first_v" for cell in range(1, CELLS + 1)]
DRAIN_SECOND = [f"drain{cell}_second_v" for cell in range(1, CELLS + 1)]
DEVICES = ("m1", "m2")
HEADROOM = ["m1_margin_v", "m2_margin_v", "m2_vds_peak_v"]

# Measurement window of every input power, in s; ngspice stores its first point one step after the start
WINDOW_S = (9e-9, 12e-9)
EDGE_S = 10e-12


def headroom_file(point):
    return f"p1db_headroom_{point}.dat"


def headroom_columns():
    return [f"{device}_{kind}{cell}" for cell in range(1, CELLS + 1) for device in DEVICES for kind in ("vds", "vdsat")]


def window_headroom(time, vectors, label):
    """Least VDS - VDSAT of M1 and of M2 over every cell, and M2's highest VDS, inside the window."""
    start, stop = WINDOW_S
    if time[0] > start + EDGE_S or time[-1] < stop - EDGE_S:
        raise MeasurementError(
            f"{label}: record from {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns does not cover "
            f"{start * 1e9:g} to {stop * 1e9:g} ns"
        )
    inside = (time >= start) & (time <= stop)

    # least margin of each device, over cells and time
    margins = {}
    for device in DEVICES:
        margins[device] = min(
            float(np.min(vectors[f"{device}_vds{cell}"][inside] - vectors[f"{device}_vdsat{cell}"][inside]))
            for cell in range(1, CELLS + 1)
        )
    peak = max(float(np.max(vectors[f"m2_vds{cell}"][inside])) for cell in range(1, CELLS + 1))
    return {"m1_margin_v": margins["m1"], "m2_margin_v": margins["m2"], "m2_vds_peak_v": peak}


def read_headroom(folder, point):
    path = os.path.join(folder, headroom_file(point))
    names = headroom_columns()
    time, vectors = read_wrdata(path, names, scale_name="time")
    return window_headroom(time, {name: waveform(path, vectors, name) for name in names}, headroom_file(point))


def main():
    folder = signoff_dir()

    # read the power sweep
    names = ["point", "pin_dbm", "pout_dbm"] + DRAIN_FIRST + DRAIN_SECOND
    columns = read_table(os.path.join(folder, DATA_FILE), names)
    pin, pout = columns["pin_dbm"], columns["pout_dbm"]
    progress(SCRIPT, f"read {DATA_FILE}, {len(pin)} input powers, {pin[0]:g} to {pin[-1]:g} dBm")
    op1db = compression_point(pin, pout)

    # compare each drain's mean over the two halves of the window
    first = np.column_stack([columns[name] for name in DRAIN_FIRST])
    second = np.column_stack([columns[name] for name in DRAIN_SECOND])
    drift, point, cell = largest_drift(first, second)
    progress(SCRIPT, f"largest drain drift {drift * 1e3:+.4f} mV, cell {cell + 1} at {pin[point]:g} dBm in")

    # take headroom at the sweep point nearest 0 dBm output
    nearest = nearest_index(pout, 0.0)
    number = columns["point"][nearest]
    if number != round(number) or number < 1:
        raise MeasurementError(f"{DATA_FILE}: point {number:g} at {pin[nearest]:g} dBm in is not a point number")
    headroom = read_headroom(folder, int(number))
    progress(SCRIPT, f"headroom taken at {pout[nearest]:.2f} dBm output from {headroom_file(int(number))}")
    figures = {"op1db_dbm": op1db, "drain_drift_mv": drift * 1e3, "headroom_pout_dbm": float(pout[nearest])}
    for name in HEADROOM:
        figures[name.removesuffix("_v") + "_0dbm_v"] = headroom[name]
    print_figures(figures)


def nearest_index(values, target):
    return int(np.argmin(np.abs(np.asarray(values) - target)))


if __name__ == "__main__":
    run(SCRIPT, main)
