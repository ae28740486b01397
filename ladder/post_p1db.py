"""Compression post step"""

import os

import numpy as np

from ladder.report import print_figures, progress, run, signoff_dir
from ladder.touchstone import read_table
from ladder.transient import compression_point, largest_drift

SCRIPT = "post_p1db"
DATA_FILE = "p1db.dat"
HEADROOM = ["m1_margin_v", "m2_margin_v", "m2_vds_peak_v"]
CELLS = 4
DRAIN_FIRST = [f"drain{cell}_first_v" for cell in range(1, CELLS + 1)]
DRAIN_SECOND = [f"drain{cell}_second_v" for cell in range(1, CELLS + 1)]


def main():
    folder = signoff_dir()

    # read the power sweep
    names = ["pin_dbm", "pout_dbm"] + HEADROOM + DRAIN_FIRST + DRAIN_SECOND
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
    progress(SCRIPT, f"headroom taken at {pout[nearest]:.2f} dBm output")
    figures = {"op1db_dbm": op1db, "drain_drift_mv": drift * 1e3, "headroom_pout_dbm": float(pout[nearest])}
    for name in HEADROOM:
        figures[name.removesuffix("_v") + "_0dbm_v"] = float(columns[name][nearest])
    print_figures(figures)


def nearest_index(values, target):
    return int(np.argmin(np.abs(np.asarray(values) - target)))


if __name__ == "__main__":
    run(SCRIPT, main)
