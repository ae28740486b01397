"""Distributed-amplifier model"""

import numpy as np

from ladder.cell import cell_admittance

Z0 = 50.0
CELLS = 4


# Elements

def inductor_q10(inductance, omega):
    """circuits/inductor_q10.sp: L with 0.07 ohm/nH in series, shunted so that Q is 10 at 10 GHz."""
    r_dc = 0.07 * inductance / 1e-9
    reactance_10g = 2 * np.pi * 10e9 * inductance
    r_shunt = (r_dc ** 2 + reactance_10g ** 2) / (reactance_10g / 10 - r_dc)
    z_series = r_dc + 1j * omega * inductance
    return z_series * r_shunt / (z_series + r_shunt)


def _identity(shape, size):
    return np.broadcast_to(np.eye(size, dtype=complex), shape + (size, size)).copy()


def series(z_gate, z_drain):
    """Chain matrix of a series impedance in each line."""
    z_gate, z_drain = np.broadcast_arrays(z_gate, z_drain)
    chain = _identity(z_gate.shape, 4)
    chain[..., 0, 2] = z_gate
    chain[..., 1, 3] = z_drain
    return chain


def shunt(y):
    """Chain matrix of a shunt two-port y (gate, drain) between the lines."""
    chain = _identity(y.shape[:-2], 4)
    chain[..., 2:, :2] = y
    return chain


def diagonal(y_gate, y_drain):
    y_gate, y_drain = np.broadcast_arrays(y_gate, y_drain)
    y = np.zeros(y_gate.shape + (2, 2), dtype=complex)
    y[..., 0, 0] = y_gate
    y[..., 1, 1] = y_drain
    return y


# Conversions

def chain_to_admittance(chain):
    """Y of the four line ends (gate left, drain left, gate right, drain right) from the 4x4 chain matrix."""
    a, b = chain[..., :2, :2], chain[..., :2, 2:]
    c, d = chain[..., 2:, :2], chain[..., 2:, 2:]
    b_inverse = np.linalg.inv(b)
    y = np.zeros(chain.shape, dtype=complex)
    y[..., :2, :2] = d @ b_inverse
    y[..., :2, 2:] = c - d @ b_inverse @ a
    y[..., 2:, :2] = -b_inverse
    y[..., 2:, 2:] = b_inverse @ a
    return y


def reduce(y, keep, loads):
    """Y of the kept ports once the others are loaded with the given admittances."""
    drop = [index for index in range(y.shape[-1]) if index not in keep]
    if len(loads) != len(drop):
        raise ValueError(f"{len(loads)} loads for {len(drop)} loaded ports")
    y = y.copy()
    for index, load in zip(drop, loads):
        y[..., index, index] += load
    y_kk = y[..., keep, :][..., :, keep]
    y_kd = y[..., keep, :][..., :, drop]
    y_dk = y[..., drop, :][..., :, keep]
    y_dd = y[..., drop, :][..., :, drop]
    return y_kk - y_kd @ np.linalg.solve(y_dd, y_dk)


def admittance_to_abcd(y):
    y11, y12, y21, y22 = y[..., 0, 0], y[..., 0, 1], y[..., 1, 0], y[..., 1, 1]
    abcd = np.empty(y.shape, dtype=complex)
    abcd[..., 0, 0] = -y22 / y21
    abcd[..., 0, 1] = -1 / y21
    abcd[..., 1, 0] = -(y11 * y22 - y12 * y21) / y21
    abcd[..., 1, 1] = -y11 / y21
    return abcd


def abcd_to_s(abcd, z0=Z0):
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    denominator = a + b / z0 + c * z0 + d
    s = np.empty(abcd.shape, dtype=complex)
    s[..., 0, 0] = (a + b / z0 - c * z0 - d) / denominator
    s[..., 0, 1] = 2 * (a * d - b * c) / denominator
    s[..., 1, 0] = 2 / denominator
    s[..., 1, 1] = (-a + b / z0 - c * z0 + d) / denominator
    return s


def series_abcd(z):
    abcd = _identity(np.shape(z), 2)
    abcd[..., 0, 1] = z
    return abcd


# Amplifier

def amplifier_s(omega, plan, block, cells):
    """S of the whole amplifier, 50 ohm ports, from the plan's lines and the block's fitted parts.

    cells holds each cell's parameters, cell 1 nearest the input; values may be arrays
    that broadcast against omega, such as one draw of a Monte Carlo run per element.
    """
    omega = np.asarray(omega, dtype=float)
    gate, drain = plan.gate, plan.drain

    # m-derived arms at the terminated ends: the drain line's next to cell 1, the gate line's past cell 4
    arm_gate = 1 / (inductor_q10(gate.arm_inductance, omega) + block.arm_gate.impedance(omega))
    arm_drain = 1 / (inductor_q10(drain.arm_inductance, omega) + block.arm_drain.impedance(omega))
    none = np.zeros_like(arm_gate)

    # cascade the sections from the input end
    chain = shunt(diagonal(none, arm_drain))
    for k in range(CELLS):
        chain = chain @ series(inductor_q10(gate.series[k], omega), inductor_q10(drain.series[k], omega))
        y_cell = cell_admittance(cells[k], omega, block.degeneration, block.gate_network)
        chain = chain @ shunt(y_cell)
    chain = chain @ series(inductor_q10(gate.series[CELLS], omega), inductor_q10(drain.series[CELLS], omega))
    chain = chain @ shunt(diagonal(arm_gate, none))

    # close the drain line's reverse end and the gate line's far end
    y_ends = chain_to_admittance(chain)
    drain_end = block.termination_drain.admittance(omega) + 1 / inductor_q10(plan.choke, omega)
    gate_end = block.termination_gate.admittance(omega)
    y_amplifier = reduce(y_ends, keep=[0, 3], loads=[drain_end, gate_end])

    # add the port blocks, each bottom plate's capacitance on the line side
    return abcd_to_s(block.port_in.abcd(omega) @ admittance_to_abcd(y_amplifier)
                     @ block.port_out.abcd(omega, line_first=True))


def db(value):
    return 20 * np.log10(np.abs(value))
