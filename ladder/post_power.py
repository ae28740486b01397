"""Supply power post step"""

import os

from ladder.errors import MeasurementError
from ladder.report import environment_number, print_figures, progress, run, signoff_dir, waveform
from ladder.touchstone import read_wrdata
from ladder.transient import settled_mean

SCRIPT = "post_power"
DATA_FILE = "power.dat"
WINDOW_S = 100e-9


def main():
    folder = signoff_dir()
    vdd = environment_number("SIGNOFF_VDD")

    # read the supply current
    data_path = os.path.join(folder, DATA_FILE)
    time, vectors = read_wrdata(data_path, ["supply_current"], scale_name="time")
    current = waveform(data_path, vectors, "supply_current")
    progress(SCRIPT, f"read {DATA_FILE}, {len(time)} points to {time[-1] * 1e9:g} ns")

    # average the last window once settled
    mean = settled_mean(time, current, "supply current", WINDOW_S)
    if mean <= 0:
        raise MeasurementError(
            f"supply current averages {mean * 1e3:.4f} mA; current drawn from the supply must be positive"
        )
    progress(SCRIPT, f"supply current settled at {mean * 1e3:.4f} mA from {vdd:g} V")

    print_figures({"p_mw": vdd * mean * 1e3})


if __name__ == "__main__":
    run(SCRIPT, main)
