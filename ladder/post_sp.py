"""S-parameter post step"""

import os

import numpy as np

from ladder.report import complex_vector, print_figures, progress, run, signoff_dir
from ladder.sparams import sp_figures, stability_figures, worse_stability
from ladder.touchstone import read_s2p, read_wrdata, write_s2p

SCRIPT = "post_sp"
PORTS = ("rfin", "rfout")

# Ports 1 and 2 hold the product, 3 and 4 its copy with skin-effect inductors
PRODUCT = ("sp.dat", "pearl_ladder.s2p", ("S_1_1", "S_2_1", "S_1_2", "S_2_2"))
SKIN = ("sp_skin.dat", "pearl_ladder_skin.s2p", ("S_3_3", "S_4_3", "S_3_4", "S_4_4"))


def read_sweep(data_path, names):
    """Frequencies and the S matrix from a wrdata file of S11, S21, S12 and S22 under the given names."""
    freq, vectors = read_wrdata(data_path, names, scale_name="frequency")
    s = np.empty((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = (complex_vector(data_path, vectors, name) for name in names)
    return freq, s


def read_network(script, folder, data_file, touchstone_file, names):
    # read the sweep
    freq, s = read_sweep(os.path.join(folder, data_file), names)
    progress(script, f"read {data_file}, {len(freq)} points, {freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz")

    # write and read back the Touchstone file
    touchstone_path = os.path.join(folder, touchstone_file)
    write_s2p(touchstone_path, freq, s, ports=PORTS)
    network = read_s2p(touchstone_path, ports=PORTS)
    progress(script, f"wrote {touchstone_file}, port 1 {PORTS[0]}, port 2 {PORTS[1]}")
    return network


def stability_of_both(product, skin):
    # worse of the two inductor models, then each on its own
    product_figures = stability_figures(product)
    skin_figures = stability_figures(skin)
    figures = worse_stability(product_figures, skin_figures)
    figures.update({f"{name}_q10": value for name, value in product_figures.items()})
    figures.update({f"{name}_skin": value for name, value in skin_figures.items()})
    return figures


def main():
    folder = signoff_dir()
    product = read_network(SCRIPT, folder, *PRODUCT)
    skin = read_network(SCRIPT, folder, *SKIN)

    # S-parameters of the product, K and delta of the worse model
    figures = sp_figures(product)
    figures.update(stability_of_both(product, skin))
    print_figures(figures)


if __name__ == "__main__":
    run(SCRIPT, main)
