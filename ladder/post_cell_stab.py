"""Cell stability post step"""

import os

from ladder.report import complex_vector, print_figures, progress, run, signoff_dir
from ladder.stability import least_loop_resistance, least_real, series_resonances
from ladder.touchstone import read_wrdata

SCRIPT = "post_cell_stab"
ZOUT_BAND_HZ = (0.1e9, 100e9)


def read_impedance(folder, file_name, name):
    path = os.path.join(folder, file_name)
    freq, vectors = read_wrdata(path, [name], scale_name="frequency")
    progress(SCRIPT, f"read {file_name}, {len(freq)} points, {freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz")
    return freq, complex_vector(path, vectors, name)


def main():
    folder = signoff_dir()
    loop_freq, zloop = read_impedance(folder, "zloop.dat", "zloop")
    zout_freq, zout = read_impedance(folder, "zout.dat", "zout")

    # find the weakest gate-loop resonance
    resistance, at_crossing = least_loop_resistance(loop_freq, zloop)
    figures = {"gate_loop_r_ohm": resistance}
    if at_crossing:
        crossings = series_resonances(loop_freq, zloop)
        figures["gate_loop_f_ghz"] = min(crossings, key=lambda crossing: crossing[1])[0] / 1e9
        progress(SCRIPT, f"series resonances in zloop: {len(crossings)}")
    else:
        progress(SCRIPT, "zloop has no series resonance, least resistance taken over the sweep")

    figures["zout_re_min_ohm"] = least_real(zout_freq, zout, *ZOUT_BAND_HZ)
    print_figures(figures)


if __name__ == "__main__":
    run(SCRIPT, main)
