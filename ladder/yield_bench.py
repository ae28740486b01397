"""Model yield at 12 GHz"""

import os
import re

import numpy as np

from ladder.cell import NAMES
from ladder.errors import MeasurementError
from ladder.model import amplifier_s, db
from ladder.model_bench import command_inputs, fit_block
from ladder.plan import spice_number
from ladder.report import print_figures, progress, run

SCRIPT = "yield"
SAMPLES = 2000
BLOCK_SEEDS = range(1, 31)
MODEL_SEED = 1
FLOOR_DB = 5.0
YIELD_HZ = 12e9
MISMATCH_LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")
LENGTH_SIGMA_PARAMETER = "sg13g2_lv_nmos_dl_mm"
LENGTH_SIGMA_FILE = "sg13g2_moslv_mismatch.lib"
CELL_DEVICE = re.compile(r"^x([1-4])\.xm([12]) ", re.IGNORECASE)
LENGTH = re.compile(r"\bl=(\S+)")


# Headers and netlists of the extra block runs

def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch sections and the given seed."""
    lines, switched = [], set()
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and os.path.basename(words[1]) in MISMATCH_LIBRARIES:
            line = f"{words[0]} {words[1]} {words[2]}_mismatch"
            switched.add(os.path.basename(words[1]))
        elif words[:1] and words[0].lower() == ".option" and words[1:2] and words[1].lower().startswith("seed="):
            continue
        lines.append(line)
    missing = [name for name in MISMATCH_LIBRARIES if name not in switched]
    if missing:
        raise MeasurementError(f"the header has no .lib line for {', '.join(missing)}")
    lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def length_sigma(header_text):
    """The kit's mismatch sigma of an nMOS gate length, read beside its corner library."""
    for line in header_text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and os.path.basename(words[1]) == "cornerMOSlv.lib":
            path = os.path.join(os.path.dirname(words[1]), LENGTH_SIGMA_FILE)
            break
    else:
        raise MeasurementError("the header has no .lib line for cornerMOSlv.lib")
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path, encoding="utf-8") as stream:
        for line in stream:
            match = re.match(rf"\s*\.param\s+{LENGTH_SIGMA_PARAMETER}\s*=\s*(\S+)", line)
            if match:
                return spice_number(match.group(1))
    raise MeasurementError(f"{path}: no parameter {LENGTH_SIGMA_PARAMETER}")


def longer_devices(text, device, step):
    """The core netlist with every cell's M1 (device 1) or M2 (device 2) longer by step."""
    lines, changed = [], 0
    for line in text.splitlines():
        match = CELL_DEVICE.match(line)
        if match and match.group(2) == str(device):
            length = LENGTH.search(line)
            if not length:
                raise MeasurementError(f"cell device line has no l=: {line}")
            line = LENGTH.sub(f"l={spice_number(length.group(1)) + step:.6g}", line, count=1)
            changed += 1
        lines.append(line)
    if changed != 4:
        raise MeasurementError(f"found {changed} lines for M{device} of the cells in the core netlist, expected 4")
    return "\n".join(lines) + "\n"


def write(path, text):
    with open(path, "w", encoding="ascii") as stream:
        stream.write(text)
    return path


# Spread of the fitted cells

def log_parameters(cells):
    return np.log([[cell[name] for name in NAMES] for cell in cells])


def fit_sample(root, folder, header, netlist, plan, nominal, label):
    """Log parameters of the cells of one block run, fitted with the nominal degeneration and gate network."""
    _, cells = fit_block(root, folder, header, netlist, plan, label, held=nominal)
    return log_parameters(cells)


def positive_part(matrix):
    values, vectors = np.linalg.eigh((matrix + matrix.T) / 2)
    return (vectors * np.clip(values, 0, None)) @ vectors.T


def spread_terms(samples, nominal):
    """Shared and per-cell covariances of the log parameters, from samples (seeds x cells x parameters)."""
    deviation = samples - nominal[None, :, :]
    shared = deviation.mean(axis=1)
    own = deviation - shared[:, None, :]
    cells = samples.shape[1]

    # the cell mean carries a quarter of the per-cell term, so take it out of the shared one
    cell_covariance = np.cov(own.reshape(-1, own.shape[-1]), rowvar=False) * cells / (cells - 1)
    shared_covariance = positive_part(np.cov(shared, rowvar=False) - cell_covariance / cells)
    return shared_covariance, cell_covariance


def main():
    folder, root, header, netlist, plan = command_inputs()
    with open(header, encoding="utf-8") as stream:
        header_text = stream.read()
    with open(netlist, encoding="utf-8") as stream:
        netlist_text = stream.read()

    # nominal cells
    nominal, cells = fit_block(root, os.path.join(folder, "block"), header, netlist, plan, "nominal block")
    nominal_logs = log_parameters(cells)
    progress(SCRIPT, "fitted the nominal cells")

    # mismatch samples of the block, fixed seeds
    samples = []
    for seed in BLOCK_SEEDS:
        sample_folder = os.path.join(folder, f"sample_{seed}")
        os.makedirs(sample_folder, exist_ok=True)
        sample_header = write(os.path.join(sample_folder, "mismatch_header.spice"), mismatch_header(header_text, seed))
        samples.append(fit_sample(root, sample_folder, sample_header, netlist, plan, nominal, f"seed {seed}"))
    samples = np.array(samples)
    progress(SCRIPT, f"fitted {len(samples)} mismatch samples of the block")
    shared_covariance, cell_covariance = spread_terms(samples, nominal_logs)

    # gate-length sensitivity of each device, one kit sigma longer
    sigma_length = length_sigma(header_text)
    sensitivities = []
    for device in (1, 2):
        length_folder = os.path.join(folder, f"longer_m{device}")
        os.makedirs(length_folder, exist_ok=True)
        longer = write(os.path.join(length_folder, "longer_cells.spice"),
                       longer_devices(netlist_text, device, sigma_length))
        logs = fit_sample(root, length_folder, header, longer, plan, nominal, f"M{device} longer")
        sensitivities.append((logs - nominal_logs).mean(axis=0))
    length_covariance = sum(np.outer(step, step) for step in sensitivities)
    own_covariance = positive_part(cell_covariance - length_covariance)
    progress(SCRIPT, f"gate-length sigma {sigma_length * 1e9:g} nm from the kit")

    # draw the model's samples
    generator = np.random.default_rng(MODEL_SEED)
    count = len(NAMES)
    shared = generator.multivariate_normal(np.zeros(count), shared_covariance, size=SAMPLES)
    drawn = []
    for k in range(len(cells)):
        own = generator.multivariate_normal(np.zeros(count), own_covariance, size=SAMPLES)
        lengths = generator.standard_normal((SAMPLES, 2))
        logs = nominal_logs[k] + shared + own + lengths @ np.array(sensitivities)
        drawn.append({name: np.exp(logs[:, i]) for i, name in enumerate(NAMES)})

    # run the model at 12 GHz
    omega = np.full(SAMPLES, 2 * np.pi * YIELD_HZ)
    s21 = db(amplifier_s(omega, plan, nominal, drawn)[:, 1, 0])
    nominal_s21 = float(db(amplifier_s(np.array([omega[0]]), plan, nominal, cells)[0, 1, 0]))
    np.savetxt(os.path.join(folder, "yield_s21_12g.dat"), s21, fmt="%.6f",
               header=f"model S21 at 12 GHz in dB, {SAMPLES} samples, seed {MODEL_SEED}")
    progress(SCRIPT, f"ran {SAMPLES} model samples at {YIELD_HZ / 1e9:g} GHz")

    # report
    gm = NAMES.index("gm")
    print_figures({
        "yield_pct": float(100 * np.mean(s21 >= FLOOR_DB)),
        "s21_12g_nominal_db": nominal_s21,
        "s21_12g_mean_db": float(np.mean(s21)),
        "s21_12g_sigma_db": float(np.std(s21, ddof=1)),
        "s21_12g_least_db": float(np.min(s21)),
        "gm_shared_sigma_pct": float(100 * np.sqrt(shared_covariance[gm, gm])),
        "gm_cell_sigma_pct": float(100 * np.sqrt(own_covariance[gm, gm])),
        "gm_length_sigma_pct": float(100 * np.sqrt(length_covariance[gm, gm])),
        "block_samples": float(len(samples)),
        "samples": float(SAMPLES),
    })


if __name__ == "__main__":
    run(SCRIPT, main)
