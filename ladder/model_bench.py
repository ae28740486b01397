"""Model against transistors"""

import os

import numpy as np

from ladder.block import read_block, run_block, run_deck
from ladder.cell import CELL_PARAMETERS, check_fit, fit_cell
from ladder.errors import MeasurementError
from ladder.model import amplifier_s, db
from ladder.plan import read_plan
from ladder.post_sp import read_sweep
from ladder.report import print_figures, progress, run, signoff_dir
from ladder.touchstone import write_s2p

SCRIPT = "model"
AMPLIFIER_DECK = os.path.join("benches", "model_amp.sp")
COMPARED_HZ = (1e9, 6e9, 12e9)
PORTS = ("rfin", "rfout")


def environment_file(name):
    path = os.environ.get(name, "").strip()
    if not path:
        raise MeasurementError(f"{name} is not set")
    if not os.path.isfile(path):
        raise MeasurementError(f"{name} is {path}, which is not a file")
    return path


def fit_block(root, folder, header, netlist, plan, label, held=None):
    """Simulate the block, then fit each cell; returns (block, [parameters of cells 1 to 4]).

    The cells are fitted over the degeneration and gate network of held, where it is
    given, so that a mismatch sample's spread lands in the cell parameters.
    """
    run_block(root, folder, header, netlist, plan, label)
    block = read_block(folder)
    passives = held or block
    cells = []
    for k, y in enumerate(block.cells, start=1):
        parameters, worst = fit_cell(block.freq, y, passives.degeneration, passives.gate_network)
        check_fit(f"{label} cell {k}", worst)
        cells.append(parameters)
    return block, cells


def index_of(freq, target):
    index = int(np.argmin(np.abs(freq - target)))
    if abs(freq[index] - target) > 1e-6 * target:
        raise MeasurementError(f"no point at {target / 1e9:g} GHz in the sweep")
    return index


def simulate_amplifier(root, folder, header, netlist):
    run_deck(root, folder, header, netlist, AMPLIFIER_DECK, ["amplifier.dat"], "amplifier")
    return read_sweep(os.path.join(folder, "amplifier.dat"), ("S_1_1", "S_2_1", "S_1_2", "S_2_2"))


def parameter_figures(cells, block):
    figures = {}

    # each fitted parameter, mean of the four cells and its spread
    for name, unit, scale in CELL_PARAMETERS:
        values = np.array([cell[name] for cell in cells]) * scale
        figures[f"{name}_{unit}"] = float(np.mean(values))
    gm = np.array([cell["gm"] for cell in cells])
    figures["gm_spread_pct"] = float(100 * (gm.max() - gm.min()) / gm.mean())

    # the fixed parts
    figures["rs_ohm"] = block.degeneration.rs
    figures["cs_pf"] = block.degeneration.cs * 1e12
    figures["rgd_ohm"] = block.gate_network.rgd
    figures["rgx_ohm"] = block.gate_network.rgx
    figures["cl_pf"] = block.gate_network.cl * 1e12
    figures["rsn_ohm"] = block.gate_network.rsn
    figures["csn_pf"] = block.gate_network.csn * 1e12
    figures["rterm_gate_ohm"] = block.termination_gate.rt
    figures["rterm_drain_ohm"] = block.termination_drain.rt
    figures["cport_pf"] = block.port_in.series.c * 1e12
    figures["cport_plate_ff"] = block.port_in.c_line * 1e15
    return figures


def command_inputs():
    """Run folder, project root, corner header, core netlist and the plan, as signoff gives them."""
    root = os.getcwd()
    return (signoff_dir(), root, environment_file("SIGNOFF_HEADER"), environment_file("SIGNOFF_NETLIST"),
            read_plan(root))


def main():
    folder, root, header, netlist, plan = command_inputs()

    # fit the cells from the block
    block, cells = fit_block(root, os.path.join(folder, "block"), header, netlist, plan, "block")
    progress(SCRIPT, f"fitted four cells from {len(block.freq)} points, "
                     f"{block.freq[0] / 1e9:g} to {block.freq[-1] / 1e9:g} GHz")

    # run the model and the transistors
    s_model = amplifier_s(2 * np.pi * block.freq, plan, block, cells)
    write_s2p(os.path.join(folder, "model.s2p"), block.freq, s_model, ports=PORTS,
              notes=["pearl-ladder model, cells fitted from the block at this corner"])
    freq, s_transistors = simulate_amplifier(root, os.path.join(folder, "amplifier"), header, netlist)
    if len(freq) != len(block.freq) or np.any(np.abs(freq - block.freq) > 1e-6 * freq):
        raise MeasurementError("the amplifier's sweep differs from the block's")
    write_s2p(os.path.join(folder, "transistors.s2p"), freq, s_transistors, ports=PORTS,
              notes=["pearl-ladder transistors, extracted core with line models"])
    progress(SCRIPT, "wrote model.s2p and transistors.s2p")

    # compare S21
    figures = {}
    errors = []
    for target in COMPARED_HZ:
        index = index_of(freq, target)
        model_db, transistor_db = db(s_model[index, 1, 0]), db(s_transistors[index, 1, 0])
        label = f"{target / 1e9:g}g"
        figures[f"s21_{label}_db"] = float(model_db)
        figures[f"transistor_s21_{label}_db"] = float(transistor_db)
        errors.append(abs(model_db - transistor_db))
    figures["s21_error_db"] = float(max(errors))
    figures.update(parameter_figures(cells, block))
    print_figures(figures)


if __name__ == "__main__":
    run(SCRIPT, main)
