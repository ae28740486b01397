"""Synthetic test cases"""

import math
import sys
from pathlib import Path

import numpy as np
from scipy.constants import Boltzmann, zero_Celsius

HERE = Path(__file__).resolve().parent

# Share the tanh amplifier with the tests one folder up.
sys.path.insert(0, str(HERE.parent))
from amplifier_models import (TANH_SWEEP_DBM, tanh_drain_means_v, tanh_headroom_point,  # noqa: E402
                              tanh_headroom_waveforms, tanh_pout_dbm)

# Noise: NF = 10 log10(1 + f / 6 GHz) from a 50 ohm source at 27 C
NOISE_TEMP_C = 27.0
SOURCE_OHM = 50.0
REFERENCE_KELVIN = 290.0
NOISE_CORNER_HZ = 6e9

# Supply current: 20 mA reached through one time constant
SUPPLY_A = 20e-3
SETTLED_TAU_S = 5e-9
SETTLED_STEPS_S = (0.1e-9, 0.7e-9, 0.3e-9)
SETTLED_STOP_S = 400e-9
UNSETTLED_TAU_S = 100e-9
UNSETTLED_STEP_S = 0.5e-9
UNSETTLED_STOP_S = 300e-9

# Gate loop: series RLC resonating at 20 GHz with R = -5 ohm
LOOP_OHM = -5.0
LOOP_HENRY = 1e-9
LOOP_RESONANCE_HZ = 20e9

# Gate loop: series RLC resonating at 30 GHz with R = +8 ohm
POSITIVE_LOOP_OHM = 8.0
POSITIVE_LOOP_RESONANCE_HZ = 30e9

# Output port: 50 ohm in parallel with 50 fF
ZOUT_OHM = 50.0
ZOUT_FARAD = 50e-15

# Output port: 100 fF with a conductance of 2 mS that dips by a Gaussian 5 GHz wide
DIP_FARAD = 100e-15
DIP_BASE_S = 2e-3
DIP_WIDTH_HZ = 5e9
DIPS = {"zout_dip_positive.dat": (40e9, 1e-3), "zout_dip_negative.dat": (60e9, 3e-3)}

# Kick: ringing at 10 GHz from 1 ns on, over a level with a slow drift, uneven steps to 11.5 ns
KICK_STEPS_S = (4e-12, 6e-12)
KICK_STOP_S = 11.5e-9
KICK_AT_S = 1e-9
KICK_RING_HZ = 10e9
KICK_LEVEL_V = 0.3
KICK_DRIFT_V = 0.02
KICK_DRIFT_TAU_S = 100e-9
TANK_V = 0.25

# Each output rings from its amplitude with its time constant, none for undamped
KICKS = {
    "kick_damped.dat": {"out_q10": (0.05, 2e-9), "out_skin": (0.05, 2.5e-9), "tank": (TANK_V, None)},
    "kick_undamped.dat": {"out_q10": (0.1, None), "out_skin": (0.05, 2e-9), "tank": (TANK_V, None)},
    "kick_tank_damped.dat": {"out_q10": (0.05, 2e-9), "out_skin": (0.05, 4e-9), "tank": (TANK_V, 5e-9)},
}

# Two-port of constant S on ports 3 and 4, as the sp bench sweeps it
SKIN_S = {"S_3_3": 0.5, "S_4_3": 2.0, "S_3_4": 0.1, "S_4_4": 0.5}
SP_POINTS = 400
SP_SWEEP_HZ = (0.1e9, 40e9)

# Start-up: five sequences on uneven 1, 2.5 and 1.5 ns steps to 500 ns; in each one gate bumps to its peak
# at 100 ns and the others to 90% of it, the cells and the replica rise to their currents and vg2 to its
# operating point plus an offset
STARTUP_STEPS_S = (1.0e-9, 2.5e-9, 1.5e-9)
STARTUP_STOP_S = 500e-9
STARTUP_TAU_S = 10e-9
STARTUP_UNSETTLED_TAU_S = 300e-9
STARTUP_PEAK_S = 100e-9
STARTUP_WIDTH_S = 20e-9
STARTUP_VG2_V = 1.2
STARTUP_GATES = ["gate_replica", "gate1", "gate2", "gate3", "gate4"]
STARTUP_SEQUENCES = {
    # name: gate that peaks, its peak in V, the four cell currents in mA, vg2 offset in mV,
    # bias current in mA and the part of it that misses the replica in uA
    "early": ("gate_replica", 1.25, (5.10, 4.90, 5.00, 4.80), 2.0, 0.5, 0.25),
    "early_1us": ("gate2", 1.30, (5.15, 5.05, 4.95, 4.90), -3.0, 0.5, 0.5),
    "late": ("gate3", 0.80, (4.85, 5.00, 5.00, 5.10), 1.0, 0.5, 0.75),
    "early_1ma": ("gate4", 1.40, (10.2, 9.9, 10.0, 10.0), -1.0, 1.0, 1.5),
    "early_1ma_1us": ("gate_replica", 1.35, (9.7, 10.1, 10.0, 10.0), 2.5, 1.0, 2.0),
}

# Start-up sweeps: supply 0 to 1.2 V in 5 mV steps, one gate peaking at a given supply
STARTUP_SUPPLY_STEP_V = 5e-3
STARTUP_SUPPLY_POINTS = 241
STARTUP_SUPPLY_WIDTH_V = 0.1
STARTUP_SWEEPS = {"sweep": ("gate_replica", 1.10, 0.60), "sweep_1ma": ("gate1", 1.45, 0.90)}
# Supply falls with the bias held: gate with the peak, its height and when, in s
STARTUP_FALLS = {"fall": ("gate_replica", 1.20, 150e-9), "fall_1us": ("gate2", 1.05, 300e-9),
                 "fall_1ma": ("gate_replica", 1.42, 200e-9), "fall_1ma_1us": ("gate3", 1.15, 400e-9),
                 "fall_1ma_10ns": ("gate1", 1.38, 250e-9), "fall_1ma_1ns": ("gate4", 1.48, 120e-9)}

# Broken files: two good rows, then each damaged one way
GOOD_WRDATA = [[1e9, 0.5, 0.1], [2e9, 0.4, 0.2]]
BROKEN_WRDATA = {
    "wrdata_decreasing.dat": [[2e9, 0.5, 0.1], [1e9, 0.4, 0.2]],
    "wrdata_nan.dat": [GOOD_WRDATA[0], [2e9, math.nan, 0.2]],
    "wrdata_truncated.dat": [GOOD_WRDATA[0], [2e9, 0.4]],
    "wrdata_word.dat": [GOOD_WRDATA[0], [2e9, 0.4, "two"]],
}
PORT_LINES = ["! port 1 = rfin", "! port 2 = rfout"]
OPTION_LINE = "# HZ S RI R 50"

# Datasheet S-parameters: constant magnitudes, S21 set by corner and delayed 100 ps, 0.1 GHz and 1 to 40 GHz
DATASHEET_S21_DB = {"tt": 8.0, "slow_hot": 6.0, "fast_cold": 9.0, "slow_cold": 7.0, "fast_cold_rc_high": 9.25}
DATASHEET_S = {"S11": 0.3, "S22": 0.2, "S12": 0.05}
DATASHEET_DELAY_S = 100e-12
DATASHEET_FREQ_HZ = [0.1e9] + [ghz * 1e9 for ghz in range(1, 41)]
GOOD_S2P = ["1.0e9 0.1 0.0 0.9 -0.1 0.01 0.0 0.2 0.0", "2.0e9 0.1 0.0 0.8 -0.2 0.01 0.0 0.2 0.0"]
ONE_PORT_S1P = ["1.0e9 0.1 0.0", "2.0e9 0.1 0.0", "3.0e9 0.1 0.0"]
BROKEN_S2P = {
    "touchstone_empty.s2p": [],
    "touchstone_no_ports.s2p": [OPTION_LINE] + GOOD_S2P,
    "touchstone_one_port.s2p": PORT_LINES + [OPTION_LINE] + ONE_PORT_S1P[:2],
    "touchstone_three_ports.s2p": PORT_LINES + ["! port 3 = bias", OPTION_LINE] + GOOD_S2P,
    "touchstone_truncated.s2p": PORT_LINES + [OPTION_LINE, GOOD_S2P[0], GOOD_S2P[1].rsplit(" ", 1)[0]],
    "touchstone_word.s2p": PORT_LINES + [OPTION_LINE, GOOD_S2P[0], GOOD_S2P[1].replace("-0.2", "minus")],
    "touchstone_one_port_three_rows.s2p": PORT_LINES + [OPTION_LINE] + ONE_PORT_S1P,
    "touchstone_falling.s2p": PORT_LINES + [OPTION_LINE, GOOD_S2P[1], GOOD_S2P[0]],
    "touchstone_repeated.s2p": PORT_LINES + [OPTION_LINE, GOOD_S2P[0], GOOD_S2P[0]],
    "touchstone_nan.s2p": PORT_LINES + [OPTION_LINE, GOOD_S2P[0], GOOD_S2P[1].replace("-0.2", "nan")],
    "touchstone_no_option.s2p": PORT_LINES + GOOD_S2P,
    "touchstone_ports_swapped_in_brackets.s2p": ["! Port[1] = rfout", "! Port[2] = rfin"] + PORT_LINES
    + [OPTION_LINE] + GOOD_S2P,
}


# Writing

def write_text(folder, name, lines):
    text = "".join(line + "\n" for line in lines)
    (folder / name).write_text(text, encoding="ascii")
    print(f"generate: wrote {name}, {len(lines)} lines", flush=True)


def wrdata_line(values):
    return "".join(f"{value: .9e} " if isinstance(value, float) else f" {value} " for value in values)


def write_wrdata(folder, name, scale_name, scale, vectors):
    # lay out columns as ngspice wrdata does, complex as real then imaginary
    names, columns = [scale_name], [scale]
    for vector_name, vector in vectors.items():
        if np.iscomplexobj(vector):
            names += [vector_name, vector_name]
            columns += [vector.real, vector.imag]
        else:
            names.append(vector_name)
            columns.append(vector)
    header = "".join(f" {column_name:<16}" for column_name in names)
    rows = [wrdata_line([float(value) for value in row]) for row in zip(*columns)]
    write_text(folder, name, [header] + rows)


# Cases

def noise(folder):
    freq = np.arange(2, 41) * 0.5e9
    kelvin = NOISE_TEMP_C + zero_Celsius + REFERENCE_KELVIN * freq / NOISE_CORNER_HZ
    spectrum = np.sqrt(4 * Boltzmann * kelvin * SOURCE_OHM)
    write_wrdata(folder, "noise_27c.dat", "frequency", freq, {"inoise_spectrum": spectrum})


def p1db(folder):
    pin = TANH_SWEEP_DBM
    pout = tanh_pout_dbm(pin)
    drains = tanh_drain_means_v(pin)
    lines = ["point pin_dbm pout_dbm " + " ".join(drains)]
    for index in range(len(pin)):
        means = " ".join(f"{column[index]:.9f}" for column in drains.values())
        lines.append(f"{index + 1} {pin[index]:.4f} {pout[index]:.9f} {means}")
    write_text(folder, "p1db_tanh.dat", lines)

    # waveforms of the point nearest 0 dBm output only, which the post step reads
    time, vectors = tanh_headroom_waveforms(pin[tanh_headroom_point() - 1])
    write_wrdata(folder, "p1db_headroom_tanh.dat", "time", time, vectors)


def power(folder):
    # step unevenly, 0.1, 0.7 and 0.3 ns in turn, without passing the stop
    time = [0.0]
    while time[-1] + SETTLED_STEPS_S[(len(time) - 1) % 3] <= SETTLED_STOP_S:
        time.append(time[-1] + SETTLED_STEPS_S[(len(time) - 1) % 3])
    time = np.array(time)
    current = SUPPLY_A * (1 - np.exp(-time / SETTLED_TAU_S))
    write_wrdata(folder, "power_settled.dat", "time", time, {"supply_current": current})

    # step evenly, too slow to settle
    time = np.arange(round(UNSETTLED_STOP_S / UNSETTLED_STEP_S) + 1) * UNSETTLED_STEP_S
    current = SUPPLY_A * (1 - np.exp(-time / UNSETTLED_TAU_S))
    write_wrdata(folder, "power_unsettled.dat", "time", time, {"supply_current": current})


def startup(folder):
    # step unevenly, 1, 2.5 and 1.5 ns in turn, so every third point lands on a multiple of 5 ns
    steps = np.resize(np.array(STARTUP_STEPS_S), int(round(STARTUP_STOP_S / sum(STARTUP_STEPS_S))) * 3)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    bump = np.exp(-(((time - STARTUP_PEAK_S) / STARTUP_WIDTH_S) ** 2))

    def rise(final, tau=STARTUP_TAU_S):
        return final * (1 - np.exp(-time / tau))

    def sequence(peak_gate, peak_v, cells_ma, offset_mv, bias_ma, loss_ua, cell_tau):
        vectors = {gate: (1.0 if gate == peak_gate else 0.9) * peak_v * bump for gate in STARTUP_GATES}
        vectors["vg2"] = rise(STARTUP_VG2_V + offset_mv * 1e-3)
        vectors["vg2_op"] = np.full_like(time, STARTUP_VG2_V)
        for cell, current_ma in enumerate(cells_ma, start=1):
            vectors[f"cell{cell}"] = rise(current_ma * 1e-3, cell_tau)
        vectors["replica"] = rise(bias_ma * 1e-3 - loss_ua * 1e-6)
        return vectors

    for name, values in STARTUP_SEQUENCES.items():
        write_wrdata(folder, f"startup_{name}.dat", "time", time, sequence(*values, STARTUP_TAU_S))

    # the first sequence with the cells still rising at the end
    vectors = sequence(*STARTUP_SEQUENCES["early"], STARTUP_UNSETTLED_TAU_S)
    write_wrdata(folder, "startup_unsettled.dat", "time", time, vectors)

    # supply falls with the bias held, gates only
    for name, (peak_gate, peak_v, at_s) in STARTUP_FALLS.items():
        shape = np.exp(-(((time - at_s) / STARTUP_WIDTH_S) ** 2))
        vectors = {gate: (1.0 if gate == peak_gate else 0.9) * peak_v * shape for gate in STARTUP_GATES}
        write_wrdata(folder, f"startup_{name}.dat", "time", time, vectors)

    # supply sweeps
    supply = np.arange(STARTUP_SUPPLY_POINTS) * STARTUP_SUPPLY_STEP_V
    for name, (peak_gate, peak_v, at_v) in STARTUP_SWEEPS.items():
        shape = np.exp(-(((supply - at_v) / STARTUP_SUPPLY_WIDTH_V) ** 2))
        vectors = {gate: (1.0 if gate == peak_gate else 0.9) * peak_v * shape for gate in STARTUP_GATES}
        write_wrdata(folder, f"startup_{name}.dat", "v-sweep", supply, vectors)


def impedances(folder):
    # series RLC gate loop
    freq = np.arange(10, 601) * 0.1e9
    omega = 2 * np.pi * freq
    capacitance = 1 / ((2 * np.pi * LOOP_RESONANCE_HZ) ** 2 * LOOP_HENRY)
    zloop = LOOP_OHM + 1j * omega * LOOP_HENRY + 1 / (1j * omega * capacitance)
    write_wrdata(folder, "zloop_negative_r.dat", "frequency", freq, {"zloop": zloop})

    capacitance = 1 / ((2 * np.pi * POSITIVE_LOOP_RESONANCE_HZ) ** 2 * LOOP_HENRY)
    zloop = POSITIVE_LOOP_OHM + 1j * omega * LOOP_HENRY + 1 / (1j * omega * capacitance)
    write_wrdata(folder, "zloop_positive_r.dat", "frequency", freq, {"zloop": zloop})

    # parallel RC output
    freq = np.arange(1, 1201) * 0.1e9
    zout = ZOUT_OHM / (1 + 1j * 2 * np.pi * freq * ZOUT_OHM * ZOUT_FARAD)
    write_wrdata(folder, "zout_rc.dat", "frequency", freq, {"zout": zout})

    # outputs whose conductance dips inside the band
    freq = np.arange(1, 1001) * 0.1e9
    for name, (centre, depth) in DIPS.items():
        conductance = DIP_BASE_S - depth * np.exp(-(((freq - centre) / DIP_WIDTH_HZ) ** 2))
        zout = 1 / (conductance + 1j * 2 * np.pi * freq * DIP_FARAD)
        write_wrdata(folder, name, "frequency", freq, {"zout": zout})


def constant_two_port(folder):
    freq = np.linspace(*SP_SWEEP_HZ, SP_POINTS)
    vectors = {name: np.full(SP_POINTS, value, dtype=complex) for name, value in SKIN_S.items()}
    write_wrdata(folder, "sp_skin_constant.dat", "frequency", freq, vectors)


def kicks(folder):
    # step unevenly, 4 and 6 ps in turn
    count = int(KICK_STOP_S / sum(KICK_STEPS_S)) * 2 + 1
    steps = np.resize(np.array(KICK_STEPS_S), count - 1)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    after = np.clip(time - KICK_AT_S, 0, None)
    started = time >= KICK_AT_S
    level = KICK_LEVEL_V + KICK_DRIFT_V * np.exp(-time / KICK_DRIFT_TAU_S)

    for name, outputs in KICKS.items():
        vectors = {}
        for output, (amplitude, tau) in outputs.items():
            envelope = amplitude * (np.exp(-after / tau) if tau else np.ones_like(after))
            ringing = np.where(started, envelope * np.sin(2 * np.pi * KICK_RING_HZ * after), 0.0)
            vectors[output] = ringing if output == "tank" else level + ringing
        write_wrdata(folder, name, "time", time, vectors)


def datasheet(folder):
    for corner, gain_db in DATASHEET_S21_DB.items():
        lines = PORT_LINES + [OPTION_LINE]
        for frequency in DATASHEET_FREQ_HZ:
            s21 = 10 ** (gain_db / 20) * np.exp(-2j * np.pi * frequency * DATASHEET_DELAY_S)
            values = [DATASHEET_S["S11"], s21, DATASHEET_S["S12"], DATASHEET_S["S22"]]
            words = [f"{frequency:.9e}"] + [f"{part: .9e}" for value in values for part in (value.real, value.imag)]
            lines.append(" ".join(words))
        write_text(folder, f"datasheet_sp_{corner}.s2p", lines)


def broken(folder):
    write_text(folder, "empty.dat", [])
    header = "".join(f" {name:<16}" for name in ["frequency", "S_2_1", "S_2_1"])
    for name, rows in BROKEN_WRDATA.items():
        write_text(folder, name, [header] + [wrdata_line(row) for row in rows])
    for name, lines in BROKEN_S2P.items():
        write_text(folder, name, lines)


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE
    folder.mkdir(parents=True, exist_ok=True)
    for case in (noise, p1db, power, startup, impedances, constant_two_port, kicks, datasheet, broken):
        case(folder)


if __name__ == "__main__":
    main()
