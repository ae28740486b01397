"""Bench-local variants of the product circuits"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
TARGET = ROOT / "benches" / "netlists"
SCRIPT = "scripts/bench_netlists.py"

CELL_GATE_PARAMETER = "lgate"
CORE_VG2_PARAMETER = "lvg2"
VG2_PORT = "vg2"
M2_NAME = "XM2"
M2_MODEL = "sg13_lv_nmos"

# The extracted core with its drawn ground, which scripts/split_ground.py writes in the build
GROUNDED_CORE = "da_core_grounded"


class NetlistError(Exception):
    pass


# Reading

def logical_lines(path):
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path.name}:{number}: continuation with nothing to continue")
            lines[-1] = lines[-1] + " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuit(name):
    path = CIRCUITS / f"{name}.sp"
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    lines = logical_lines(path)

    # find the one definition and its end
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise NetlistError(f"{path.name}: {len(starts)} definitions of .subckt {name}, expected 1")
    ends = [index for index, line in enumerate(lines) if line.split()[:1] == [".ends"] and index > starts[0]]
    if not ends:
        raise NetlistError(f"{path.name}: .subckt {name} has no .ends")
    return path.name, lines[starts[0]:ends[0] + 1]


def header_ports(header):
    words = header.split()
    return [word for word in words[2:] if "=" not in word]


def split_words(line):
    # keep a braced expression such as l={0.8 * lg} in one word
    words, word, depth = [], "", 0
    for character in line:
        if character.isspace() and depth == 0:
            if word:
                words.append(word)
            word = ""
            continue
        depth += {"{": 1, "}": -1}.get(character, 0)
        if depth < 0:
            raise NetlistError(f"unbalanced braces: {line!r}")
        word += character
    if depth:
        raise NetlistError(f"unbalanced braces: {line!r}")
    return words + [word] if word else words


def instance_parts(line):
    # split an X line into name, nodes, subcircuit and parameters
    words = split_words(line)
    plain = [word for word in words if "=" not in word]
    parameters = [word for word in words if "=" in word]
    return plain[0], plain[1:-1], plain[-1], parameters


def instance_line(name, nodes, subcircuit, parameters):
    return " ".join([name, *nodes, subcircuit, *parameters])


def is_instance(line):
    return line[:1] in ("X", "x")


# Renaming

def renamed(lines, old, new, parameters=()):
    header = lines[0].split()
    header[1] = new
    header += list(parameters)
    ends = lines[-1].split()
    if len(ends) > 1:
        if ends[1] != old:
            raise NetlistError(f".subckt {old} ends with .ends {ends[1]}")
        ends[1] = new
    return [" ".join(header), *lines[1:-1], " ".join(ends)]


def substituted(lines, replacements):
    result = list(lines)
    for index, line in enumerate(result[1:-1], start=1):
        if not is_instance(line):
            continue
        name, nodes, subcircuit, parameters = instance_parts(line)
        if subcircuit in replacements:
            new, extra = replacements[subcircuit]
            result[index] = instance_line(name, nodes, new, parameters + list(extra))
    return result


# Variants

def wired_cell():
    source, lines = read_subcircuit("da_cell")
    lines = renamed(lines, "da_cell", "da_cell_wired", [f"{CELL_GATE_PARAMETER}=0"])

    # find M2
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [M2_NAME]]
    if len(found) != 1:
        raise NetlistError(f"{source}: {len(found)} instances named {M2_NAME}, expected 1")
    index = found[0]
    words = split_words(lines[index])
    if M2_MODEL not in words:
        raise NetlistError(f"{source}: {M2_NAME} is not an {M2_MODEL}: {lines[index]!r}")
    if len(words) < 6:
        raise NetlistError(f"{source}: {M2_NAME} has no four terminals: {lines[index]!r}")
    gate = words[2]
    if gate == VG2_PORT:
        raise NetlistError(f"{source}: {M2_NAME}'s gate is the {VG2_PORT} pin, with no bypass ahead of it")

    # put the wiring between whatever drives M2's gate and the gate itself
    words[2] = "m2_gate"
    wiring = [
        "",
        "* wiring from the local bypass to M2's gate bus",
        f"Lgate {gate} m2_gate {{{CELL_GATE_PARAMETER}}}",
    ]
    return source, lines[:index] + [" ".join(words)] + wiring + lines[index + 1:]


def wired_core():
    source, lines = read_subcircuit("da_core")
    _, cell_lines = read_subcircuit("da_cell")
    cell_ports = header_ports(cell_lines[0])
    if VG2_PORT not in cell_ports:
        raise NetlistError(f"da_cell has no {VG2_PORT} port: {cell_lines[0]!r}")
    vg2_index = cell_ports.index(VG2_PORT)

    lines = renamed(lines, "da_core", "da_core_wired", [f"{CORE_VG2_PARAMETER}=0.3n", f"{CELL_GATE_PARAMETER}=0"])

    # reach each cell's vg2 pin through its own wiring
    result = []
    cells = 0
    for line in lines:
        if is_instance(line) and instance_parts(line)[2] == "da_cell":
            name, nodes, _, parameters = instance_parts(line)
            if len(nodes) != len(cell_ports):
                raise NetlistError(f"{source}: {name} has {len(nodes)} nodes, da_cell has {len(cell_ports)} ports")
            pin = f"{VG2_PORT}_{name.lower()}"
            result.append(f"L{VG2_PORT}_{name.lower()} {nodes[vg2_index]} {pin} {{{CORE_VG2_PARAMETER}}}")
            nodes[vg2_index] = pin
            parameters = parameters + [f"{CELL_GATE_PARAMETER}={{{CELL_GATE_PARAMETER}}}"]
            result.append(instance_line(name, nodes, "da_cell_wired", parameters))
            cells += 1
        else:
            result.append(line)
    if cells == 0:
        raise NetlistError(f"{source}: no da_cell instance")
    return source, result


def skin_line(name):
    source, lines = read_subcircuit(name)
    lines = renamed(lines, name, f"{name}_skin")
    if not any(is_instance(line) and instance_parts(line)[2] == "inductor_q10" for line in lines):
        raise NetlistError(f"{source}: no inductor_q10 instance")
    return source, substituted(lines, {"inductor_q10": ("inductor_skin", [])})


def amplifier(new, wired, skin, grounded=False):
    source, lines = read_subcircuit("pearl_ladder")
    parameters = [f"{CORE_VG2_PARAMETER}=0.3n", f"{CELL_GATE_PARAMETER}=0"] if wired else []
    lines = renamed(lines, "pearl_ladder", new, parameters)
    replacements = {}
    if grounded:
        replacements["da_core"] = (GROUNDED_CORE, [])
    if wired:
        replacements["da_core"] = ("da_core_wired", [
            f"{CORE_VG2_PARAMETER}={{{CORE_VG2_PARAMETER}}}",
            f"{CELL_GATE_PARAMETER}={{{CELL_GATE_PARAMETER}}}",
        ])
    if skin:
        replacements["gate_line"] = ("gate_line_skin", [])
        replacements["drain_line"] = ("drain_line_skin", [])
    for old in replacements:
        if not any(is_instance(line) and instance_parts(line)[2] == old for line in lines):
            raise NetlistError(f"{source}: no {old} instance")
    return source, substituted(lines, replacements)


VARIANTS = {
    "da_cell_wired.sp": wired_cell,
    "da_core_wired.sp": wired_core,
    "gate_line_skin.sp": lambda: skin_line("gate_line"),
    "drain_line_skin.sp": lambda: skin_line("drain_line"),
    "pearl_ladder_skin.sp": lambda: amplifier("pearl_ladder_skin", wired=False, skin=True),
    "pearl_ladder_wired.sp": lambda: amplifier("pearl_ladder_wired", wired=True, skin=False),
    "pearl_ladder_wired_skin.sp": lambda: amplifier("pearl_ladder_wired_skin", wired=True, skin=True),
    "pearl_ladder_ground.sp": lambda: amplifier("pearl_ladder_ground", wired=False, skin=False, grounded=True),
    "pearl_ladder_ground_skin.sp": lambda: amplifier("pearl_ladder_ground_skin", wired=False, skin=True, grounded=True),
}


# Writing

def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else TARGET
    target.mkdir(parents=True, exist_ok=True)
    try:
        for name, build in VARIANTS.items():
            source, lines = build()
            text = f"* Generated by {SCRIPT} from circuits/{source}, do not edit\n\n" + "\n".join(lines) + "\n"
            (target / name).write_text(text, encoding="ascii")
            print(f"bench_netlists: wrote {name} from {source}", flush=True)
    except NetlistError as error:
        print(f"bench_netlists: {error}", file=sys.stderr, flush=True)
        sys.exit(2)


if __name__ == "__main__":
    main()
