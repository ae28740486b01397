"""Gate resistance netlist tests"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("gate_resistance", ROOT / "scripts/gate_resistance.py")
gate_resistance = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(gate_resistance)


def merged(skip=()):
    """Gain cells as scripts/merge_fingers.py writes them: each device after its restored fringe."""
    lines = [".subckt da_core g1 g2 g3 g4 d1 d2 d3 d4 vg2 vss"]
    for k in range(1, 5):
        devices = {
            "xm1": (f"x{k}.x", f"g{k}", f"x{k}.s", "w=8e-05", "1.58e-14"),
            "xm2": (f"d{k}", f"x{k}.gate2m", f"x{k}.x", "w=0.00016", "3.16e-14"),
        }
        for device, (drain, gate, source, width, fringe) in devices.items():
            name = f"x{k}.{device}"
            if (name, "fgs") not in skip:
                lines.append(f"C{name}.fgs {gate} {source} {fringe}")
            if (name, "fgd") not in skip:
                lines.append(f"C{name}.fgd {gate} {drain} {fringe}")
            lines.append(f"{name} {drain} {gate} {source} vss sg13_lv_nmos {width} l=0.13u ng=80 pre_layout=0")
        lines.append(f"Cw{k} g{k} vss 1.27e-14")
    lines.append(".ends da_core")
    return lines


def elements(lines):
    return {line.split()[0]: line.split() for line in lines if line and not line.startswith(".")}


def test_each_gate_gets_its_resistor():
    out = elements(gate_resistance.add_gate_resistors(merged()))
    for k in range(1, 5):
        for device, gate, ohm in (("xm1", f"g{k}", 1.9), ("xm2", f"x{k}.gate2m", 2.2)):
            name = f"x{k}.{device}"
            inner = f"{name}_gate"
            assert out[f"Rgate_x{k}_{device}"][1:] == [gate, inner, str(ohm)]
            assert out[name][2] == inner


def test_fringe_sits_behind_the_resistor():
    # the restored fringe lies along each finger, so the resistor must drive it with the rest of the gate
    out = elements(gate_resistance.add_gate_resistors(merged()))
    for k in range(1, 5):
        for device, drain, source in (("xm1", f"x{k}.x", f"x{k}.s"), ("xm2", f"d{k}", f"x{k}.x")):
            name = f"x{k}.{device}"
            assert out[f"C{name}.fgs"][1:3] == [f"{name}_gate", source]
            assert out[f"C{name}.fgd"][1:3] == [f"{name}_gate", drain]


def test_wiring_stays_on_the_gate_net():
    out = elements(gate_resistance.add_gate_resistors(merged()))
    for k in range(1, 5):
        assert out[f"Cw{k}"][1:3] == [f"g{k}", "vss"]


def test_missing_fringe_fails():
    with pytest.raises(SystemExit, match="fringe"):
        gate_resistance.add_gate_resistors(merged(skip={("x3.xm2", "fgd")}))


def test_missing_device_fails():
    lines = [line for line in merged() if not line.startswith("x2.xm1 ")]
    with pytest.raises(SystemExit, match="found 7 gain-cell transistors"):
        gate_resistance.add_gate_resistors(lines)
