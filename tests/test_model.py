"""Amplifier model tests"""

import importlib.util
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from ladder.block import CAP_SERIES_OHM, PASSIVES, PORTS, Capacitor, PortBlock, Termination, read_admittance, read_block
from ladder.cell import NAMES, Degeneration, GateNetwork, cell_admittance, fit_cell
from ladder.errors import MeasurementError
from ladder.model import (CELLS, Z0, abcd_to_s, admittance_to_abcd, chain_to_admittance, db, diagonal,
                          inductor_q10, reduce, series, series_abcd, shunt)
from ladder.plan import read_plan

ROOT = Path(__file__).resolve().parent.parent
GHZ = 1e9

# Write block files exactly as the committed cases are written.
SPEC = importlib.util.spec_from_file_location("case_generator", ROOT / "tests/cases/generate.py")
generator = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(generator)

# Ideal line: 100 fF a section on 50 ohm, cutoff 1 / (pi Z0 C) near 63.7 GHz
SECTION_FARAD = 100e-15
SECTION_HENRY = Z0 ** 2 * SECTION_FARAD
CUTOFF_HZ = 1 / (math.pi * math.sqrt(SECTION_HENRY * SECTION_FARAD))
IDEAL_GM = 20e-3
M_DERIVED = 0.6

# Cell fitted from the block at tt, and every parameter moved 30% away from it
TYPICAL_CELL = {"ri": 1.2, "cgs": 82e-15, "cgd": 39e-15, "gm": 30e-3, "cx": 61e-15, "cgs2": 99e-15,
                "cgd2": 91e-15, "gm2": 45e-3, "gout": 0.15e-3, "cout": 36e-15, "cf": 2.2e-15}
MOVED_CELL = {name: value * (0.7 if index % 2 else 1.3) for index, (name, value) in enumerate(TYPICAL_CELL.items())}
DEGENERATION = Degeneration(5.5, 2.4e-12)
GATE_NETWORK = GateNetwork(22.0, 56.0, 1.95e-12, 18.0, 0.3e-12)

# Block passives near those fitted at tt
BLOCK_FREQ_HZ = np.linspace(0.5e9, 20e9, 40)
GATE_TERMINATION = Termination(50.0, 20e-12, 9e-15, 0.27e-3)
DRAIN_TERMINATION = Termination(49.9, 20.1e-12, 5e-15, 2.5e-6)
ARMS = {"gend_arm": Capacitor(51.4e-15, 0.055), "dend_arm": Capacitor(58.7e-15, 0.055)}
PORT_BLOCKS = {("rfin", "gin"): PortBlock(Capacitor(10e-12, 0.055), 23e-15, 67e-15),
               ("rfout", "dout"): PortBlock(Capacitor(10.2e-12, 0.06), 24e-15, 66e-15)}


def two_port_s(chain, keep):
    """S of two line ends of a 4x4 chain, the other two ends on Z0."""
    y = reduce(chain_to_admittance(chain), keep=keep, loads=[1 / Z0, 1 / Z0])
    return abcd_to_s(admittance_to_abcd(y))


# Ideal amplifier

def ideal_amplifier_s(freq):
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    half = 1j * omega * SECTION_HENRY / 2
    y_cell = np.zeros(omega.shape + (2, 2), dtype=complex)
    y_cell[..., 0, 0] = y_cell[..., 1, 1] = 1j * omega * SECTION_FARAD
    y_cell[..., 1, 0] = IDEAL_GM

    # half sections at both ends, full ones between the cells
    chain = series(half, half)
    for k in range(CELLS):
        chain = chain @ shunt(y_cell)
        step = half if k == CELLS - 1 else 2 * half
        chain = chain @ series(step, step)
    return two_port_s(chain, keep=[0, 3])


def test_ideal_amplifier_gain_is_n_gm_z0_over_two():
    s = ideal_amplifier_s([10e6])[0]
    expected = CELLS * IDEAL_GM * Z0 / 2
    print(f"ideal amplifier at 10 MHz: |S21| {abs(s[1, 0]):.6f} against n gm Z0 / 2 = {expected:.6f}, "
          f"S21 at {np.degrees(np.angle(s[1, 0])):.2f} deg, |S11| {abs(s[0, 0]):.2e}, |S12| {abs(s[0, 1]):.1e}")
    assert abs(s[1, 0]) == pytest.approx(expected, rel=1e-3)
    assert abs(s[0, 0]) < 1e-3
    assert abs(s[0, 1]) < 1e-12


# Matched lossless section

def constant_k_shunt(omega):
    return 1j * omega * SECTION_FARAD


def m_derived_shunt(omega):
    # m C in series with (1 - m^2) L / (4 m), the T section's shunt arm
    m = M_DERIVED
    arm = 1j * omega * (1 - m ** 2) * SECTION_HENRY / (4 * m) + 1 / (1j * omega * m * SECTION_FARAD)
    return 1 / arm


@pytest.mark.parametrize("form, series_fraction, shunt_arm", [
    ("constant-k", 1.0, constant_k_shunt),
    ("m-derived, m = 0.6", M_DERIVED, m_derived_shunt),
])
def test_lossless_matched_section_gives_0_db(form, series_fraction, shunt_arm):
    freq = np.linspace(0.1, 6.4, 64) * GHZ
    omega = 2 * np.pi * freq
    half = 1j * omega * series_fraction * SECTION_HENRY / 2

    # put a 50 ohm series pad on the drain line, so that reading the wrong line shows 3.5 dB of loss
    pad = np.full(omega.shape, Z0 / 2, dtype=complex)
    chain = series(half, pad) @ shunt(diagonal(shunt_arm(omega), 0)) @ series(half, pad)
    s = two_port_s(chain, keep=[0, 2])
    s_pad = two_port_s(chain, keep=[1, 3])

    loss = np.max(np.abs(db(s[:, 1, 0])))
    reflection = np.max(db(s[:, 0, 0]))
    print(f"{form} section, cutoff {CUTOFF_HZ / GHZ:.1f} GHz, 0.1 to 6.4 GHz: |S21| within {loss:.2e} dB of 0 dB, "
          f"S11 at most {reflection:.1f} dB; drain-line pad S21 {db(s_pad[0, 1, 0]):.3f} dB")
    assert loss < 0.01
    assert reflection < -40
    assert s_pad[:, 1, 0] == pytest.approx(2 * Z0 / (2 * Z0 + Z0), rel=1e-9)


def test_constant_k_reflection_rises_as_cube_of_frequency():
    # S11 of a lossless T section on Z0 is (f / fc)^3 to leading order
    freq = np.array([0.5, 1.0, 2.0]) * GHZ
    omega = 2 * np.pi * freq
    half = 1j * omega * SECTION_HENRY / 2
    chain = series(half, half) @ shunt(diagonal(constant_k_shunt(omega), constant_k_shunt(omega))) @ series(half, half)
    s = two_port_s(chain, keep=[0, 2])
    expected = (freq / CUTOFF_HZ) ** 3
    print("constant-k |S11| against (f / fc)^3: "
          + ", ".join(f"{f / GHZ:g} GHz {abs(value):.3e} / {target:.3e}"
                      for f, value, target in zip(freq, s[:, 0, 0], expected)))
    assert np.abs(s[:, 0, 0]) == pytest.approx(expected, rel=1e-3)


# Reciprocal sections

def reciprocal_sections(omega):
    z_gate = 1.5 + 1j * omega * 0.4e-9
    z_drain = inductor_q10(0.48e-9, omega)

    # lines coupled by 20 fF and each loaded by its own RC
    coupling = 1j * omega * 20e-15
    y = np.zeros(omega.shape + (2, 2), dtype=complex)
    y[..., 0, 0] = 1 / 30 + 1j * omega * 90e-15 + coupling
    y[..., 1, 1] = 1 / 2e3 + 1j * omega * 60e-15 + coupling
    y[..., 0, 1] = y[..., 1, 0] = -coupling
    return series(z_gate, z_drain), shunt(y)


def test_reciprocal_chain_has_unit_determinant():
    omega = 2 * np.pi * np.linspace(0.1, 40, 50) * GHZ
    line, loading = reciprocal_sections(omega)
    chain = line @ loading @ line @ loading @ line

    # the gate line's two-port, drain line on Z0, between port blocks
    y = reduce(chain_to_admittance(chain), keep=[0, 2], loads=[1 / Z0, 1 / Z0])
    port = series_abcd(1 / (1j * omega * 10e-12))
    abcd = port @ admittance_to_abcd(y) @ port

    worst = {}
    for name, matrix in (("series", line), ("shunt", loading), ("chain", chain), ("two-port ABCD", abcd)):
        worst[name] = float(np.max(np.abs(np.linalg.det(matrix) - 1)))
    print("reciprocal sections, 0.1 to 40 GHz, largest |det - 1|: "
          + ", ".join(f"{name} {value:.1e}" for name, value in worst.items()))
    assert all(value < 1e-9 for value in worst.values())


def test_reciprocal_chain_gives_symmetric_admittance():
    omega = 2 * np.pi * np.linspace(0.1, 40, 50) * GHZ
    line, loading = reciprocal_sections(omega)
    y = chain_to_admittance(line @ loading @ line)
    asymmetry = np.max(np.abs(y - np.swapaxes(y, -1, -2))) / np.max(np.abs(y))
    print(f"reciprocal chain: Y of the four line ends is symmetric to {asymmetry:.1e} of its largest element")
    assert asymmetry < 1e-9


def test_active_cell_two_port_determinant_is_y12_over_y21():
    omega = 2 * np.pi * np.linspace(0.5, 20, 40) * GHZ
    y = cell_admittance(TYPICAL_CELL, omega, DEGENERATION, GATE_NETWORK)
    determinant = np.linalg.det(admittance_to_abcd(y))
    expected = y[:, 0, 1] / y[:, 1, 0]
    print(f"gain cell: |det ABCD| from {np.min(np.abs(determinant)):.2e} to {np.max(np.abs(determinant)):.2e}, "
          f"equal to y12 / y21")
    assert determinant == pytest.approx(expected, rel=1e-9)
    assert np.all(np.abs(determinant) < 0.1)


# Gain cell

def test_cell_at_1_mhz_is_degenerated_gm_with_gout_and_cf():
    # M2 passes all of M1's current at low frequency, so y21 is gm / (1 + gm Rs)
    omega = 2 * np.pi * 1e6
    y = cell_admittance(TYPICAL_CELL, omega, DEGENERATION, GATE_NETWORK)
    gm = TYPICAL_CELL["gm"]
    expected = {"y21": gm / (1 + gm * DEGENERATION.rs), "y22 real": TYPICAL_CELL["gout"],
                "y12": -1j * omega * TYPICAL_CELL["cf"]}
    found = {"y21": y[1, 0], "y22 real": y[1, 1].real, "y12": y[0, 1]}
    print("gain cell at 1 MHz: " + ", ".join(f"{name} {abs(found[name]):.4e} against {abs(expected[name]):.4e}"
                                             for name in expected))
    for name in expected:
        assert abs(found[name] / expected[name] - 1) < 1e-3, name


# Cell fit

@pytest.mark.parametrize("label, known", [("typical", TYPICAL_CELL), ("moved 30%", MOVED_CELL)])
def test_fit_recovers_known_cell(label, known):
    freq = np.linspace(0.5, 20, 40) * GHZ
    y = cell_admittance(known, 2 * np.pi * freq, DEGENERATION, GATE_NETWORK)
    fitted, worst = fit_cell(freq, y, DEGENERATION, GATE_NETWORK)
    errors = {name: fitted[name] / known[name] - 1 for name in NAMES}
    largest = max(errors, key=lambda name: abs(errors[name]))
    print(f"{label} cell fit from 40 points, 0.5 to 20 GHz: largest error {errors[largest]:.1e} on {largest}, "
          f"worst residual {worst.max():.1e}")
    assert all(abs(error) < 0.01 for error in errors.values()), errors


# Block files

def block_admittance(freq):
    """Y of the block: known cells, terminations, arm capacitors and port blocks, nothing between them."""
    omega = 2 * np.pi * freq
    y = np.zeros((len(freq), len(PORTS), len(PORTS)), dtype=complex)
    for k in range(CELLS):
        taps = [PORTS.index(f"g{k + 1}"), PORTS.index(f"d{k + 1}")]
        cell = {name: value * (1 + 0.02 * k) for name, value in TYPICAL_CELL.items()}
        y[np.ix_(range(len(freq)), taps, taps)] = cell_admittance(cell, omega, DEGENERATION, GATE_NETWORK)
    y[:, PORTS.index("gend"), PORTS.index("gend")] = GATE_TERMINATION.admittance(omega)
    y[:, PORTS.index("dend"), PORTS.index("dend")] = DRAIN_TERMINATION.admittance(omega)
    for node, arm in ARMS.items():
        y[:, PORTS.index(node), PORTS.index(node)] = 1 / arm.impedance(omega)
    for (port, line), block in PORT_BLOCKS.items():
        p, q = PORTS.index(port), PORTS.index(line)
        y_series = 1 / block.series.impedance(omega)
        y[:, p, p] = y_series + 1j * omega * block.c_port
        y[:, q, q] = y_series + 1j * omega * block.c_line
        y[:, p, q] = y[:, q, p] = -y_series
    return y


def passive_admittances(freq):
    omega = 2 * np.pi * freq
    admittances = {}
    admittances["degeneration"] = 1 / DEGENERATION.rs + 1 / (CAP_SERIES_OHM + 1 / (1j * omega * DEGENERATION.cs))
    admittances["gate_network"] = 1 / GATE_NETWORK.impedance(omega)
    return admittances


def write_block(folder):
    """Write drive_*.dat and passives.dat as benches/model_block.sp does."""
    freq = BLOCK_FREQ_HZ
    y = block_admittance(freq)

    # each source's current flows out of the block
    for column, port in enumerate(PORTS):
        vectors = {f"i(v{name})": -y[:, row, column] for row, name in enumerate(PORTS)}
        generator.write_wrdata(folder, f"drive_{port}.dat", "frequency", freq, vectors)
    vectors = {f"i(v{name})": -admittance for name, admittance in passive_admittances(freq).items()}
    assert list(vectors) == [f"i(v{name})" for name in PASSIVES]
    generator.write_wrdata(folder, "passives.dat", "frequency", freq, vectors)
    return y


def test_block_reader_returns_known_parts(tmp_path):
    y = write_block(tmp_path)
    block = read_block(tmp_path)

    # the cells' Y as written, not transposed
    for k, cell in enumerate(block.cells):
        taps = [PORTS.index(f"g{k + 1}"), PORTS.index(f"d{k + 1}")]
        assert cell == pytest.approx(y[:, taps][:, :, taps], rel=1e-8, abs=1e-15)

    # the fitted passives within 1%
    found = {
        "gate termination": (block.termination_gate.rt, block.termination_gate.ct, block.termination_gate.cp),
        "drain termination": (block.termination_drain.rt, block.termination_drain.ct, block.termination_drain.cp),
        "gate-line arm": (block.arm_gate.c,),
        "drain-line arm": (block.arm_drain.c,),
        "input port block": (block.port_in.series.c, block.port_in.c_port, block.port_in.c_line),
        "output port block": (block.port_out.series.c, block.port_out.c_port, block.port_out.c_line),
        "degeneration": (block.degeneration.rs, block.degeneration.cs),
        "gate network": (block.gate_network.rgd, block.gate_network.rgx, block.gate_network.cl,
                         block.gate_network.rsn, block.gate_network.csn),
    }
    known = {
        "gate termination": (GATE_TERMINATION.rt, GATE_TERMINATION.ct, GATE_TERMINATION.cp),
        "drain termination": (DRAIN_TERMINATION.rt, DRAIN_TERMINATION.ct, DRAIN_TERMINATION.cp),
        "gate-line arm": (ARMS["gend_arm"].c,),
        "drain-line arm": (ARMS["dend_arm"].c,),
        "input port block": tuple(getattr(PORT_BLOCKS[("rfin", "gin")], name) if name != "series"
                                  else PORT_BLOCKS[("rfin", "gin")].series.c for name in ("series", "c_port", "c_line")),
        "output port block": tuple(getattr(PORT_BLOCKS[("rfout", "dout")], name) if name != "series"
                                   else PORT_BLOCKS[("rfout", "dout")].series.c for name in ("series", "c_port", "c_line")),
        "degeneration": (DEGENERATION.rs, DEGENERATION.cs),
        "gate network": (GATE_NETWORK.rgd, GATE_NETWORK.rgx, GATE_NETWORK.cl, GATE_NETWORK.rsn, GATE_NETWORK.csn),
    }
    errors = {name: max(abs(value / target - 1) for value, target in zip(found[name], known[name])) for name in known}
    print(f"block of {len(block.freq)} points read back, largest error of each fitted part: "
          + ", ".join(f"{name} {error:.1e}" for name, error in errors.items()))
    assert all(error < 0.01 for error in errors.values()), errors


def truncate_last_row(path):
    lines = path.read_text().splitlines()
    lines[-1] = lines[-1][:len(lines[-1]) // 2]
    path.write_text("\n".join(lines) + "\n")


def drop_last_rows(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-5]) + "\n")


def put_word_in_row(path):
    lines = path.read_text().splitlines()
    words = lines[3].split()
    words[4] = "minus"
    lines[3] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("damage, name, message", [
    (Path.unlink, "drive_g1.dat", r"drive_g1\.dat: no such file"),
    (truncate_last_row, "drive_g1.dat", r"drive_g1\.dat: line 41 has \d+ values, the header has 33 columns"),
    (drop_last_rows, "drive_g1.dat", r"drive_g2\.dat: its frequencies differ from those of drive_g1\.dat"),
    (put_word_in_row, "drive_g1.dat", r"drive_g1\.dat: line 4 is not numeric"),
    (Path.unlink, "passives.dat", r"passives\.dat: no such file"),
])
def test_damaged_block_fails_naming_its_file(tmp_path, damage, name, message):
    write_block(tmp_path)
    damage(tmp_path / name)
    with pytest.raises(MeasurementError, match=message) as error:
        read_block(tmp_path)
    print(f"{damage.__name__} {name}: {error.value}")
    assert str(tmp_path) in str(error.value)


def test_admittance_reader_needs_every_drive(tmp_path):
    write_block(tmp_path)
    (tmp_path / "drive_dend_arm.dat").unlink()
    with pytest.raises(MeasurementError, match=r"drive_dend_arm\.dat: no such file") as error:
        read_admittance(tmp_path)
    print(f"last drive missing: {error.value}")


# Circuit sizes

def parameter(path, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*([\d.]+)n\s*$", path.read_text(), re.MULTILINE)
    assert match, f"{path} has no .param {name} in nH"
    return float(match.group(1)) * 1e-9


def test_plan_reads_the_planned_sizes():
    plan = read_plan(ROOT)
    circuits = ROOT / "circuits"
    for label, line, unit in (("gate", plan.gate, parameter(circuits / "gate_line.sp", "lg")),
                              ("drain", plan.drain, parameter(circuits / "drain_line.sp", "ld"))):
        ratios = [value / unit for value in line.series]
        print(f"{label} line: sections {', '.join(f'{ratio:.3g}' for ratio in ratios)} of {unit * 1e9:g} nH, "
              f"arm {line.arm_inductance / unit:.3g} of it")
        assert ratios == pytest.approx([0.8, 1, 1, 1, 0.8], rel=1e-12)
        assert line.arm_inductance / unit == pytest.approx(0.533, rel=1e-12)
    print(f"choke {plan.choke * 1e9:g} nH")
    assert plan.choke == pytest.approx(30e-9, rel=1e-12)


def test_plan_without_gate_line_fails(tmp_path):
    shutil.copytree(ROOT / "circuits", tmp_path / "circuits")
    (tmp_path / "circuits" / "gate_line.sp").unlink()
    with pytest.raises(MeasurementError, match=r"gate_line\.sp: no such file") as error:
        read_plan(tmp_path)
    print(f"circuits without gate_line.sp: {error.value}")


# Inductor model

@pytest.mark.parametrize("inductance", [0.2e-9, 0.42e-9, 0.48e-9, 30e-9])
def test_inductor_q_is_10_at_10_ghz(inductance):
    z = inductor_q10(inductance, 2 * np.pi * 10 * GHZ)
    print(f"inductor_q10 of {inductance * 1e9:g} nH at 10 GHz: Q {z.imag / z.real:.12f}")
    assert z.imag / z.real == pytest.approx(10, rel=1e-12)
