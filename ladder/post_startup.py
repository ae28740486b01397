"""Start-up post step"""

import os

import numpy as np

from ladder.errors import MeasurementError
from ladder.report import print_figures, progress, real_vector, run, signoff_dir, waveform
from ladder.touchstone import read_wrdata
from ladder.transient import settled_mean

SCRIPT = "post_startup"

# Each transient sequence with its bias current and the current every cell must reach, in mA
SEQUENCES = {"early": (0.5, 5.0), "early_1us": (0.5, 5.0), "late": (0.5, 5.0), "early_1ma": (1.0, 10.0),
             "early_1ma_1us": (1.0, 10.0)}
SWEEPS = ("sweep", "sweep_1ma")

# Supply falls with the bias held, judged on the gates alone, since nothing is left to settle
FALLS = ("fall", "fall_1us", "fall_1ma", "fall_1ma_1us", "fall_1ma_10ns", "fall_1ma_1ns")

GATES = ["gate_replica", "gate1", "gate2", "gate3", "gate4"]
CELLS = ["cell1", "cell2", "cell3", "cell4"]
VG2 = "vg2"
VG2_OP = "vg2_op"
REPLICA = "replica"
WINDOW_S = 100e-9


def data_file(sequence):
    return f"startup_{sequence}.dat"


def highest_gate(scale, vectors):
    """Highest value over every gate column: (volts, gate, scale value)."""
    peaks = [(float(np.max(vectors[name])), name, float(scale[int(np.argmax(vectors[name]))])) for name in GATES]
    return max(peaks, key=lambda peak: peak[0])


def signed_worst(values):
    """The value farthest from zero, with its sign."""
    values = [float(value) for value in values]
    if not values:
        raise MeasurementError("no values to pick the worst from")
    return max(values, key=abs)


def read_sequence(folder, sequence, names, scale_name):
    path = os.path.join(folder, data_file(sequence))
    scale, vectors = read_wrdata(path, names, scale_name=scale_name)

    # vg2_op is the operating point written down its column, the one column that must not move
    return scale, {name: real_vector(path, vectors, name) if name == VG2_OP else waveform(path, vectors, name)
                   for name in names}


def transient_figures(folder, sequence, bias_ma, nominal_ma):
    time, vectors = read_sequence(folder, sequence, GATES + [VG2, VG2_OP] + CELLS + [REPLICA], "time")
    progress(SCRIPT, f"{sequence}: read {data_file(sequence)}, {len(time)} points to {time[-1] * 1e9:g} ns")

    # find the highest M1 gate
    peak, gate, at = highest_gate(time, vectors)
    progress(SCRIPT, f"{sequence}: highest M1 gate {peak:.4f} V on {gate} at {at * 1e9:.1f} ns")
    figures = {f"gate_max_v_{sequence}": peak}

    # average each cell once settled
    errors = []
    for name in CELLS:
        current_ma = settled_mean(time, vectors[name], f"{sequence} {name} current", WINDOW_S) * 1e3
        figures[f"{name}_ma_{sequence}"] = current_ma
        errors.append(100 * (current_ma / nominal_ma - 1))
    figures[f"cell_error_pct_{sequence}"] = signed_worst(errors)

    # take what the replica does not carry of the bias current
    replica_ma = settled_mean(time, vectors[REPLICA], f"{sequence} replica current", WINDOW_S) * 1e3
    figures[f"bias_loss_ua_{sequence}"] = (bias_ma - replica_ma) * 1e3

    # compare vg2 with its operating point
    vg2 = settled_mean(time, vectors[VG2], f"{sequence} vg2", WINDOW_S)
    reference = vectors[VG2_OP]
    if np.ptp(reference) > 0:
        raise MeasurementError(f"{data_file(sequence)}: {VG2_OP} is not one constant operating point")
    figures[f"vg2_v_{sequence}"] = vg2
    figures[f"vg2_offset_mv_{sequence}"] = (vg2 - float(reference[0])) * 1e3
    progress(SCRIPT, f"{sequence}: vg2 settles at {vg2:.4f} V against {float(reference[0]):.4f} V at the operating point")
    return figures


def fall_figures(folder, fall):
    time, vectors = read_sequence(folder, fall, GATES, "time")
    progress(SCRIPT, f"{fall}: read {data_file(fall)}, {len(time)} points to {time[-1] * 1e9:g} ns")
    peak, gate, at = highest_gate(time, vectors)
    progress(SCRIPT, f"{fall}: highest M1 gate {peak:.4f} V on {gate} at {at * 1e9:.1f} ns")
    return {f"gate_max_v_{fall}": peak}


def sweep_figures(folder, sweep):
    supply, vectors = read_sequence(folder, sweep, GATES, "v-sweep")
    progress(SCRIPT, f"{sweep}: read {data_file(sweep)}, supply {supply[0]:g} to {supply[-1]:g} V")
    peak, gate, at = highest_gate(supply, vectors)
    progress(SCRIPT, f"{sweep}: highest M1 gate {peak:.4f} V on {gate} at a supply of {at:.3f} V")
    return {f"gate_max_v_{sweep}": peak}


def main():
    folder = signoff_dir()

    figures = {}
    for sequence, (bias_ma, nominal_ma) in SEQUENCES.items():
        figures.update(transient_figures(folder, sequence, bias_ma, nominal_ma))
    for fall in FALLS:
        figures.update(fall_figures(folder, fall))
    for sweep in SWEEPS:
        figures.update(sweep_figures(folder, sweep))

    # worst over every sequence
    figures["gate_max_v"] = max(figures[f"gate_max_v_{name}"] for name in list(SEQUENCES) + list(FALLS) + list(SWEEPS))
    figures["vg2_offset_mv"] = signed_worst(figures[f"vg2_offset_mv_{name}"] for name in SEQUENCES)
    print_figures(figures)


if __name__ == "__main__":
    run(SCRIPT, main)
