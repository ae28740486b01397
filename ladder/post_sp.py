"""S-parameter post step"""

import os

import numpy as np

from ladder.report import complex_vector, print_figures, progress, run, signoff_dir
from ladder.sparams import sp_figures
from ladder.touchstone import read_s2p, read_wrdata, write_s2p

SCRIPT = "post_sp"
DATA_FILE = "sp.dat"
TOUCHSTONE_FILE = "pearl_ladder.s2p"
PORTS = ("rfin", "rfout")
NAMES = ("S_1_1", "S_2_1", "S_1_2", "S_2_2")


def main():
    folder = signoff_dir()

    # read the sweep
    data_path = os.path.join(folder, DATA_FILE)
    freq, vectors = read_wrdata(data_path, NAMES, scale_name="frequency")
    s11, s21, s12, s22 = (complex_vector(data_path, vectors, name) for name in NAMES)
    progress(SCRIPT, f"read {DATA_FILE}, {len(freq)} points, {freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz")

    # assemble the S matrix
    s = np.empty((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22

    # write and read back the Touchstone file
    touchstone_path = os.path.join(folder, TOUCHSTONE_FILE)
    write_s2p(touchstone_path, freq, s, ports=PORTS)
    network = read_s2p(touchstone_path, ports=PORTS)
    progress(SCRIPT, f"wrote {TOUCHSTONE_FILE}, port 1 {PORTS[0]}, port 2 {PORTS[1]}")

    print_figures(sp_figures(network))


if __name__ == "__main__":
    run(SCRIPT, main)
