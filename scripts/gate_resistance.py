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
    out = []
    added = 0
    for line in lines:
        words = line.split()
        match = re.fullmatch(r"(x[1-4])\.(xm[12])", words[0]) if words else None
        if match:
            cell, device = match.groups()
            inner = f"{cell}.{device}_gate"
            out.append(f"Rgate_{cell}_{device} {words[2]} {inner} {GATE_OHM[device]}")
            words[2] = inner
            line = " ".join(words)
            added += 1
        out.append(line)
    if added != 8:
        raise SystemExit(f"gate_resistance: found {added} gain-cell transistors in {MERGED}, expected 8")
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
    progress(f"wrote {netlist.relative_to(ROOT)}, {GATE_OHM['xm1']} ohm at each M1 and {GATE_OHM['xm2']} ohm at each M2")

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
