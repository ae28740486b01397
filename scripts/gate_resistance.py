"""Gate resistance run"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MERGED = ROOT / "build/extracted/da_core_merged.spice"
FOLDER = ROOT / "build/gate_resistance"
CONFIG = ROOT / "signoff/pearl_ladder.toml"

# Worked from the drawn devices in doc/da_core_layout.md
GATE_OHM = {"xm1": 1.9, "xm2": 2.2}


def progress(text):
    print(f"gate_resistance: {text}", flush=True)


def add_gate_resistors(lines):
    """A resistor in front of every gain-cell gate, with the device's restored fringe behind it."""
    gates = {}
    for line in lines:
        words = line.split()
        if words and re.fullmatch(r"x[1-4]\.xm[12]", words[0]):
            gates[words[0]] = words[2]
    if len(gates) != 8:
        raise SystemExit(f"gate_resistance: found {len(gates)} gain-cell transistors in {MERGED}, expected 8")

    # merge_fingers.py puts the fringe that the merged card loses on the gate net, but on silicon it lies
    # along each finger, behind the gate resistance
    out = []
    moved = {name: 0 for name in gates}
    for line in lines:
        words = line.split()
        if words and words[0] in gates:
            name = words[0]
            cell, device = name.split(".")
            out.append(f"Rgate_{cell}_{device} {gates[name]} {name}_gate {GATE_OHM[device]}")
            words[2] = f"{name}_gate"
            line = " ".join(words)
        elif words and (fringe := re.fullmatch(r"C(.+)\.fg[sd]", words[0])) and fringe[1] in gates:
            name = fringe[1]
            if words[1] != gates[name]:
                raise SystemExit(f"gate_resistance: {words[0]} is not on {name}'s gate net {gates[name]}")
            words[1] = f"{name}_gate"
            line = " ".join(words)
            moved[name] += 1
        out.append(line)
    short = sorted(name for name, count in moved.items() if count != 2)
    if short:
        raise SystemExit(f"gate_resistance: {short} do not each have a gate-source and a gate-drain fringe capacitor")
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="slow_hot")
    corner = parser.parse_args().corner

    # netlist with a resistor in every gain-cell gate
    if not MERGED.exists():
        raise SystemExit(f"gate_resistance: {MERGED} is missing, run make extracted")
    FOLDER.mkdir(parents=True, exist_ok=True)
    netlist = FOLDER / "da_core.spice"
    netlist.write_text("\n".join(add_gate_resistors(MERGED.read_text().splitlines())) + "\n")
    progress(f"wrote {netlist.relative_to(ROOT)}, {GATE_OHM['xm1']} ohm at each M1 and {GATE_OHM['xm2']} ohm at each M2,"
             " each with its device's fringe capacitors behind it")

    # configuration that names it as the core's netlist
    text = CONFIG.read_text()
    key = 'extracted = "build/extracted/{cell}_merged.spice"'
    if key not in text:
        raise SystemExit(f"gate_resistance: {CONFIG} does not name the merged extraction")
    config = FOLDER / "gate_resistance.toml"
    config.write_text(text.replace(key, 'netlist = "build/gate_resistance/{cell}.spice"'))
    progress(f"running the sp bench at {corner}")
    result = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), "sp", "--corner", corner,
                             "--samples", "0"], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, end="")
    # rows may miss here, but the bench must have printed its figures
    if f"sp {corner}:" not in result.stdout:
        print(result.stderr, file=sys.stderr)
        raise SystemExit("gate_resistance: the sp run failed")


if __name__ == "__main__":
    main()
