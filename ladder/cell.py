"""Gain-cell two-port"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from ladder.errors import MeasurementError

# Fitted parameters with the unit and scale they print in
CELL_PARAMETERS = (
    ("ri", "ohm", 1.0),
    ("cgs", "ff", 1e15),
    ("cgd", "ff", 1e15),
    ("gm", "ms", 1e3),
    ("cx", "ff", 1e15),
    ("cgs2", "ff", 1e15),
    ("cgd2", "ff", 1e15),
    ("gm2", "ms", 1e3),
    ("gout", "ms", 1e3),
    ("cout", "ff", 1e15),
    ("cf", "ff", 1e15),
)
NAMES = tuple(name for name, _, _ in CELL_PARAMETERS)

# A fit whose worst point misses by more than this, against each Y's rms, fails
MAX_RESIDUAL = 0.03
MAX_EVALUATIONS = 3000
START_HZ = 2e9


@dataclass
class Degeneration:
    """Rs with Cs across it, from M1's source to ground"""

    rs: float
    cs: float

    def admittance(self, omega):
        return 1 / self.rs + 1j * omega * self.cs


@dataclass
class GateNetwork:
    """Rgd into M2's gate from the local bypass Cl, fed through Rgx from an AC-grounded vg2,
    with the snubber Rsn and Csn from M2's gate to ground"""

    rgd: float
    rgx: float
    cl: float
    rsn: float
    csn: float

    def impedance(self, omega):
        bias = self.rgd + self.rgx / (1 + 1j * omega * self.rgx * self.cl)
        snubber = self.rsn + 1 / (1j * omega * self.csn)
        return 1 / (1 / bias + 1 / snubber)


def _stamp(y, a, b, value):
    y[..., a, a] += value
    if b is not None:
        y[..., b, b] += value
        y[..., a, b] -= value
        y[..., b, a] -= value


def _transconductance(y, source, sink, positive, negative, gm):
    # current gm (v(positive) - v(negative)) leaves node source and enters node sink
    for node, sign in ((source, 1), (sink, -1)):
        y[..., node, positive] += sign * gm
        y[..., node, negative] -= sign * gm


def cell_admittance(parameters, omega, degeneration, gate_network):
    """Y of one cell between its gate (port 1) and drain (port 2).

    M1 is gm behind ri and cgs, with cgd to the cascode node x and Rs with Cs in its
    source. M2 takes the current from x with gm2, cgs2 and cgd2, its gate on the
    Rgd, Rgx and Cl network with the Rsn and Csn snubber across it. The drain sees
    gout and cout, and cf couples drain to gate.
    """
    omega = np.asarray(omega, dtype=float)
    values = {name: np.asarray(parameters[name], dtype=float) for name in NAMES}
    shape = np.broadcast(omega, *values.values()).shape
    p = {name: np.broadcast_to(value, shape) for name, value in values.items()}
    omega = np.broadcast_to(omega, shape)
    jw = 1j * omega
    y = np.zeros(shape + (6, 6), dtype=complex)
    gate, drain, inner, source, cascode, gate2 = range(6)

    # M1 and its degeneration
    _stamp(y, gate, inner, 1 / p["ri"])
    _stamp(y, inner, source, jw * p["cgs"])
    _stamp(y, inner, cascode, jw * p["cgd"])
    _stamp(y, source, None, degeneration.admittance(omega))
    _transconductance(y, cascode, source, inner, source, p["gm"])

    # M2 and its gate network
    _stamp(y, cascode, None, jw * p["cx"])
    _stamp(y, gate2, None, 1 / gate_network.impedance(omega))
    _stamp(y, gate2, cascode, jw * p["cgs2"])
    _stamp(y, gate2, drain, jw * p["cgd2"])
    _transconductance(y, drain, cascode, gate2, cascode, p["gm2"])

    # output and feedback
    _stamp(y, drain, None, p["gout"] + jw * p["cout"])
    _stamp(y, gate, drain, jw * p["cf"])

    # fold the inner nodes into the two ports
    y_oo = y[..., :2, :2]
    y_oi = y[..., :2, 2:]
    y_io = y[..., 2:, :2]
    y_ii = y[..., 2:, 2:]
    return y_oo - y_oi @ np.linalg.solve(y_ii, y_io)


def _start(freq, y, degeneration):
    # read capacitances and gm near 2 GHz, then split them as a cascode would
    index = int(np.argmin(np.abs(freq - START_HZ)))
    omega = 2 * np.pi * freq[index]
    c_in = y[index, 0, 0].imag / omega
    c_out = y[index, 1, 1].imag / omega
    gm_seen = abs(y[index, 1, 0])
    if c_in <= 0 or c_out <= 0 or gm_seen * degeneration.rs >= 1:
        raise MeasurementError(
            f"cell Y at {freq[index] / 1e9:g} GHz is not a cascode's: input {c_in * 1e15:.1f} fF, "
            f"output {c_out * 1e15:.1f} fF, |Y21| {gm_seen * 1e3:.2f} mS"
        )
    gm = gm_seen / (1 - gm_seen * degeneration.rs)
    c_feedback = max(-y[index, 0, 1].imag / omega, 0.01 * c_in)
    return {
        "ri": 3.0, "cgs": 0.8 * c_in, "cgd": 0.2 * c_in, "gm": gm, "cx": c_in,
        "cgs2": 1.6 * c_in, "cgd2": 0.3 * c_out, "gm2": 2 * gm,
        "gout": max(y[0, 1, 1].real, 1e-6), "cout": 0.7 * c_out, "cf": c_feedback,
    }


def fit_cell(freq, y, degeneration, gate_network):
    """Fit the cell's parameters to Y (n x 2 x 2) over freq; returns (parameters, worst residuals)."""
    freq = np.asarray(freq, dtype=float)
    y = np.asarray(y, dtype=complex)
    if y.shape != (len(freq), 2, 2):
        raise MeasurementError(f"cell Y has shape {y.shape}, expected ({len(freq)}, 2, 2)")
    omega = 2 * np.pi * freq
    scale = np.sqrt(np.mean(np.abs(y) ** 2, axis=0))
    if np.any(scale == 0):
        raise MeasurementError("cell Y has an element that is zero at every frequency")
    start = _start(freq, y, degeneration)

    # fit the logarithms, so every parameter stays positive
    def residual(logs):
        parameters = dict(zip(NAMES, np.exp(logs)))
        error = (cell_admittance(parameters, omega, degeneration, gate_network) - y) / scale
        return np.concatenate([error.real.ravel(), error.imag.ravel()])

    solution = least_squares(residual, np.log([start[name] for name in NAMES]), method="trf",
                             max_nfev=MAX_EVALUATIONS)
    parameters = dict(zip(NAMES, np.exp(solution.x)))
    error = np.abs(cell_admittance(parameters, omega, degeneration, gate_network) - y) / scale
    worst = error.max(axis=0)
    return parameters, worst


def check_fit(label, worst):
    names = (("y11", 0, 0), ("y12", 0, 1), ("y21", 1, 0), ("y22", 1, 1))
    misses = [f"{name} {worst[i, j]:.3f}" for name, i, j in names if worst[i, j] > MAX_RESIDUAL]
    if misses:
        raise MeasurementError(
            f"{label}: the cell fit misses the block's Y by more than {MAX_RESIDUAL:g} of its rms: {', '.join(misses)}"
        )
