"""Block simulation of the core for the model"""

import os
import shutil
import subprocess
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from ladder.cell import Degeneration, GateNetwork
from ladder.errors import MeasurementError
from ladder.touchstone import read_wrdata

DECK = os.path.join("benches", "model_block.sp")
PORTS = ("g1", "g2", "g3", "g4", "d1", "d2", "d3", "d4", "gend", "dend",
         "gin", "dout", "rfin", "rfout", "gend_arm", "dend_arm")
PASSIVES = ("degeneration", "gate_network")
CELLS = 4
CAP_SERIES_OHM = 0.055
MAX_PASSIVE_RESIDUAL = 0.02
MAX_EVALUATIONS = 2000
NGSPICE_SECONDS = 600


@dataclass
class Termination:
    """rppd in series with its DC block, with the shunt load of the line end's wiring and bias"""

    rt: float
    ct: float
    cp: float
    gp: float

    def admittance(self, omega):
        return 1 / (self.rt + 1 / (1j * omega * self.ct)) + 1j * omega * self.cp + self.gp


@dataclass
class Capacitor:
    """cap_cmim as its plate resistance in series with C"""

    c: float
    r: float

    def impedance(self, omega):
        return self.r + 1 / (1j * omega * self.c)


@dataclass
class PortBlock:
    """Port block as drawn: its capacitor between the port and the line, and the shunt capacitance
    at each side, most of it the bottom plate's on the line side"""

    series: Capacitor
    c_port: float
    c_line: float

    def abcd(self, omega, line_first=False):
        def shunt(c):
            abcd = np.zeros(np.shape(omega) + (2, 2), dtype=complex)
            abcd[..., 0, 0] = abcd[..., 1, 1] = 1.0
            abcd[..., 1, 0] = 1j * omega * c
            return abcd
        series = np.zeros(np.shape(omega) + (2, 2), dtype=complex)
        series[..., 0, 0] = series[..., 1, 1] = 1.0
        series[..., 0, 1] = self.series.impedance(omega)
        if line_first:
            return shunt(self.c_line) @ series @ shunt(self.c_port)
        return shunt(self.c_port) @ series @ shunt(self.c_line)


@dataclass
class Block:
    freq: np.ndarray
    cells: list
    termination_gate: Termination
    termination_drain: Termination
    arm_gate: Capacitor
    arm_drain: Capacitor
    port_in: PortBlock
    port_out: PortBlock
    degeneration: Degeneration
    gate_network: GateNetwork
    y: np.ndarray


# Deck

def _spice_size(size):
    return f"w={size[0]} l={size[1]}"


def passives_deck(plan):
    """One-ports of the cell's own passives."""
    degeneration, gate = plan.degeneration, plan.gate_network
    return "\n".join([
        "* Passive one-ports, written by ladder.block from circuits/",
        "Vdegeneration adegeneration 0 dc 0 ac 1",
        f"XRs adegeneration 0 0 rppd {_spice_size(degeneration['rs'])}",
        f"XCs adegeneration 0 cap_cmim {_spice_size(degeneration['cs'])}",
        "Vgate_network agate_network 0 dc 0 ac 1",
        f"XRgd agate_network bgate_network 0 rsil {_spice_size(gate['rgd'])}",
        f"XCl bgate_network 0 cap_cmim {_spice_size(gate['cl'])}",
        f"XRgx 0 bgate_network 0 rsil {_spice_size(gate['rgx'])}",
        f"XRsn agate_network cgate_network 0 rsil {_spice_size(gate['rsn'])}",
        f"XCsn cgate_network 0 cap_cmim {_spice_size(gate['csn'])}",
        "",
    ])


def run_block(root, folder, header, netlist, plan, label):
    """Simulate the block in folder with the given header and core netlist; returns the folder."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "passives.sp"), "w", encoding="ascii") as stream:
        stream.write(passives_deck(plan))
    outputs = [f"drive_{port}.dat" for port in PORTS] + ["passives.dat"]
    run_deck(root, folder, header, netlist, DECK, outputs, label)
    return folder


def run_deck(root, folder, header, netlist, deck, outputs, label):
    """Run a bench deck in folder beside copies of the header and the core netlist, its old outputs removed."""
    os.makedirs(folder, exist_ok=True)
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        if not os.path.isfile(source):
            raise MeasurementError(f"{label}: {source}: no such file")
        shutil.copyfile(source, os.path.join(folder, name))
    name = os.path.basename(deck)
    shutil.copyfile(os.path.join(root, deck), os.path.join(folder, name))
    for output in outputs:
        path = os.path.join(folder, output)
        if os.path.exists(path):
            os.remove(path)
    run_ngspice(folder, name, label)


def run_ngspice(folder, deck, label):
    log = os.path.join(folder, os.path.splitext(deck)[0] + ".log")
    try:
        with open(log, "w", encoding="utf-8") as stream:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=NGSPICE_SECONDS, check=False)
    except FileNotFoundError:
        raise MeasurementError(f"{label}: ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{label}: ngspice ran over {NGSPICE_SECONDS} s on {deck}, see {log}") from None
    with open(log, encoding="utf-8", errors="replace") as stream:
        text = stream.read()
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        first = errors[0].strip() if errors else f"exit code {result.returncode}"
        raise MeasurementError(f"{label}: ngspice failed on {deck}: {first}, see {log}")


# Reading

def read_admittance(folder):
    """Y of the core between its taps, line ends, port nodes and arm nodes, and the frequencies."""
    names = [f"i(v{port})" for port in PORTS]
    freq, y = None, None
    for column, port in enumerate(PORTS):
        path = os.path.join(folder, f"drive_{port}.dat")
        scale, vectors = read_wrdata(path, names, scale_name="frequency")
        if freq is None:
            freq = scale
            y = np.zeros((len(freq), len(PORTS), len(PORTS)), dtype=complex)
        elif len(scale) != len(freq) or np.any(scale != freq):
            raise MeasurementError(f"{path}: its frequencies differ from those of drive_{PORTS[0]}.dat")
        for row, name in enumerate(names):
            if not np.iscomplexobj(vectors[name]):
                raise MeasurementError(f"{path}: {name} has one column, expected real and imaginary")

            # the source's current flows out of the block
            y[:, row, column] = -vectors[name]
    return freq, y


def _fit(label, function, start, omega, measured):
    scale = np.sqrt(np.mean(np.abs(measured) ** 2))

    def residual(logs):
        error = (function(np.exp(logs), omega) - measured) / scale
        return np.concatenate([error.real, error.imag])

    solution = least_squares(residual, np.log(start), method="trf", max_nfev=MAX_EVALUATIONS)
    values = np.exp(solution.x)
    worst = np.max(np.abs(function(values, omega) - measured)) / scale
    if worst > MAX_PASSIVE_RESIDUAL:
        raise MeasurementError(f"{label}: fit misses by {worst:.3f} of its rms, more than {MAX_PASSIVE_RESIDUAL:g}")
    return values


def _capacitor(label, omega, y):
    z = 1 / y
    c = float(np.mean(-1 / (omega * z.imag)))
    r = float(np.mean(z.real))
    if c <= 0:
        raise MeasurementError(f"{label}: capacitance {c:g} F is not positive")
    capacitor = Capacitor(c, max(r, 0.0))
    worst = np.max(np.abs(capacitor.impedance(omega) - z) / np.abs(z))
    if worst > MAX_PASSIVE_RESIDUAL:
        raise MeasurementError(f"{label}: series R and C miss its impedance by {worst:.3f}")
    return capacitor


def _shunt(label, omega, y):
    c = float(np.mean(y.imag / omega))
    if c <= 0:
        raise MeasurementError(f"{label}: capacitance {c:g} F is not positive")
    worst = np.max(np.abs(1j * omega * c - y)) / np.max(np.abs(y))
    if worst > MAX_PASSIVE_RESIDUAL:
        raise MeasurementError(f"{label}: a capacitance misses its admittance by {worst:.3f}")
    return c


def _port_block(label, omega, y, port, line):
    """The drawn port block from the block's Y between its port node and its line node."""
    p, q = PORTS.index(port), PORTS.index(line)
    y_series = -y[:, p, q]
    series = _capacitor(f"{label} {port} block", omega, y_series)
    return PortBlock(series, _shunt(f"{label} {port} side", omega, y[:, p, p] - y_series),
                     _shunt(f"{label} {line} side", omega, y[:, q, q] - y_series))


def read_block(folder):
    label = os.path.basename(os.path.normpath(folder))
    freq, y = read_admittance(folder)
    omega = 2 * np.pi * freq

    # passive one-ports
    path = os.path.join(folder, "passives.dat")
    scale, vectors = read_wrdata(path, [f"i(v{name})" for name in PASSIVES], scale_name="frequency")
    if len(scale) != len(freq) or np.any(scale != freq):
        raise MeasurementError(f"{path}: its frequencies differ from the block's")
    one_port = {name: -vectors[f"i(v{name})"] for name in PASSIVES}

    # the drawn arm capacitors and port blocks, from the block itself
    arm_gate = _capacitor(f"{label} gate-line arm", omega, y[:, PORTS.index("gend_arm"), PORTS.index("gend_arm")])
    arm_drain = _capacitor(f"{label} drain-line arm", omega, y[:, PORTS.index("dend_arm"), PORTS.index("dend_arm")])
    port_in = _port_block(label, omega, y, "rfin", "gin")
    port_out = _port_block(label, omega, y, "rfout", "dout")

    # the cell's degeneration and M2's gate network
    low = one_port["degeneration"][0]
    rs, cs = _fit(f"{label} degeneration",
                  lambda v, w: 1 / v[0] + 1 / (CAP_SERIES_OHM + 1 / (1j * w * v[1])),
                  [1 / low.real, low.imag / omega[0]], omega, one_port["degeneration"])
    degeneration = Degeneration(rs, cs)
    gate_network = GateNetwork(*_fit(f"{label} gate network",
                                     lambda v, w: 1 / GateNetwork(*v).impedance(w),
                                     [20.0, 50.0, 2e-12, 20.0, 0.3e-12], omega, one_port["gate_network"]))

    # terminations at the line ends
    terminations = []
    for index, name in ((PORTS.index("gend"), "gate"), (PORTS.index("dend"), "drain")):
        values = _fit(f"{label} {name} termination", lambda v, w: Termination(*v).admittance(w),
                      [50.0, 20e-12, 30e-15, 1e-5], omega, y[:, index, index])
        terminations.append(Termination(*values))

    # each cell between its own gate and drain taps
    cells = []
    for k in range(CELLS):
        taps = [PORTS.index(f"g{k + 1}"), PORTS.index(f"d{k + 1}")]
        cells.append(y[:, taps][:, :, taps])
    return Block(freq, cells, terminations[0], terminations[1], arm_gate, arm_drain, port_in, port_out,
                 degeneration, gate_network, y)
