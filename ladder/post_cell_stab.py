"""Cell stability post step"""

import os

from ladder.report import complex_vector, print_figures, progress, run, signoff_dir
from ladder.stability import least_conductance, least_loop_resistance, least_resistance, series_resonances
from ladder.touchstone import read_wrdata

SCRIPT = "post_cell_stab"
YOUT_BAND_HZ = (0.1e9, 100e9)

# Wiring from the local bypass to M2's gate, as benches/cell_stab.sp sweeps it
GATE_WIRING_PH = (0, 100, 200)


def read_impedance(folder, file_name, name):
    path = os.path.join(folder, file_name)
    freq, vectors = read_wrdata(path, [name], scale_name="frequency")
    progress(SCRIPT, f"read {file_name}, {len(freq)} points, {freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz")
    return freq, complex_vector(path, vectors, name)


def gate_loop(folder, wiring):
    freq, zloop = read_impedance(folder, f"zloop_{wiring}ph.dat", "zloop")
    resistance, at_crossing = least_loop_resistance(freq, zloop)
    if not at_crossing:
        progress(SCRIPT, f"zloop at {wiring} pH has no series resonance, least resistance taken over the sweep")
        return resistance, None
    crossings = series_resonances(freq, zloop)
    frequency = min(crossings, key=lambda crossing: crossing[1])[0]
    progress(SCRIPT, f"zloop at {wiring} pH: {len(crossings)} series resonances, least {resistance:.4g} ohm")
    return resistance, frequency


def output_conductance(folder, wiring):
    freq, zout = read_impedance(folder, f"zout_{wiring}ph.dat", "zout")
    least, frequency = least_conductance(freq, zout, *YOUT_BAND_HZ)
    resistance, at = least_resistance(freq, zout, *YOUT_BAND_HZ)
    progress(SCRIPT, f"yout at {wiring} pH: least real part {least * 1e3:.4g} mS at {frequency / 1e9:.4g} GHz")
    return least, frequency, resistance, at


def main():
    folder = signoff_dir()
    loops = {wiring: gate_loop(folder, wiring) for wiring in GATE_WIRING_PH}
    outputs = {wiring: output_conductance(folder, wiring) for wiring in GATE_WIRING_PH}

    # judge the weakest gate loop and the least output conductance over the sweep
    loop_worst = min(GATE_WIRING_PH, key=lambda wiring: loops[wiring][0])
    output_worst = min(GATE_WIRING_PH, key=lambda wiring: outputs[wiring][0])
    resistance_worst = min(GATE_WIRING_PH, key=lambda wiring: outputs[wiring][2])
    figures = {"gate_loop_r_ohm": loops[loop_worst][0]}
    if loops[loop_worst][1] is not None:
        figures["gate_loop_f_ghz"] = loops[loop_worst][1] / 1e9
    figures["yout_re_min_ms"] = outputs[output_worst][0] * 1e3
    figures["yout_re_min_ghz"] = outputs[output_worst][1] / 1e9
    for wiring in GATE_WIRING_PH:
        figures[f"yout_re_min_ms_{wiring}ph"] = outputs[wiring][0] * 1e3

    # report the least output resistance too, which without a dip sits at 100 GHz where the output is capacitive
    figures["zout_re_min_ohm"] = outputs[resistance_worst][2]
    figures["zout_re_min_ghz"] = outputs[resistance_worst][3] / 1e9
    print_figures(figures)


if __name__ == "__main__":
    run(SCRIPT, main)
