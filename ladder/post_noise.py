"""Noise post step"""

import os

from ladder.noise import nf_figures
from ladder.report import environment_number, print_figures, progress, real_vector, run, signoff_dir
from ladder.touchstone import read_wrdata

SCRIPT = "post_noise"
DATA_FILE = "noise.dat"
SOURCE_OHM = 50.0


def main():
    folder = signoff_dir()
    temp_c = environment_number("SIGNOFF_TEMP")

    # read the input-referred noise
    data_path = os.path.join(folder, DATA_FILE)
    freq, vectors = read_wrdata(data_path, ["inoise_spectrum"], scale_name="frequency")
    noise = real_vector(data_path, vectors, "inoise_spectrum")
    progress(SCRIPT, f"read {DATA_FILE}, {len(freq)} points, {freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz")
    progress(SCRIPT, f"source {SOURCE_OHM:g} ohm at {temp_c:g} C, figure referred to 290 K")

    print_figures(nf_figures(freq, noise, SOURCE_OHM, temp_c))


if __name__ == "__main__":
    run(SCRIPT, main)
