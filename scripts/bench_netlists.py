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
GATE_RESISTOR_MODEL = "rsil"

# The extracted core with its drawn ground, which scripts/split_ground.py writes in the build;
# its wired form takes the same wiring parameters as the wired cell, and its two-ended form brings
# the input end's and the output end's vss pins out apart
GROUNDED_CORE = "da_core_grounded"
ENDS_CORE = "da_core_grounded_ends"
GROUND_PORT = "vss"
END_PORTS = ("vss_in", "vss_out")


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
    words = split_words(lines[found[0]])
    if M2_MODEL not in words:
        raise NetlistError(f"{source}: {M2_NAME} is not an {M2_MODEL}: {lines[found[0]]!r}")
    if len(words) < 6:
        raise NetlistError(f"{source}: {M2_NAME} has no four terminals: {lines[found[0]]!r}")
    gate = words[2]
    if gate == VG2_PORT:
        raise NetlistError(f"{source}: {M2_NAME}'s gate is the {VG2_PORT} pin, with no bypass ahead of it")

    # find the resistor that feeds M2's gate bus from the local bypass, apart from the gate's snubber
    resistors = [index for index, line in enumerate(lines) if is_instance(line)
                 and instance_parts(line)[2] == GATE_RESISTOR_MODEL and gate in instance_parts(line)[1][:2]]
    feeds = [index for index in resistors if not is_snubber(lines, lines[index], gate)]
    if len(feeds) != 1:
        raise NetlistError(f"{source}: {len(feeds)} resistors feed {M2_NAME}'s gate from the bypass, expected 1")
    name, nodes, subcircuit, parameters = instance_parts(lines[feeds[0]])
    bypass = [node for node in nodes[:2] if node != gate][0]

    # put the strap between the local bypass and that resistor, as the layout draws it
    nodes = ["gate2_strap" if node == bypass else node for node in nodes]
    wiring = [
        "",
        "* strap from the local bypass to M2's gate resistor",
        f"Lgate {bypass} gate2_strap {{{CELL_GATE_PARAMETER}}}",
    ]
    index = feeds[0]
    return source, lines[:index] + [instance_line(name, nodes, subcircuit, parameters)] + wiring + lines[index + 1:]


def is_snubber(lines, line, gate):
    """A resistor from M2's gate to a node that nothing but one capacitor uses."""
    far = [node for node in instance_parts(line)[1][:2] if node != gate][0]
    users = [other for other in lines if is_instance(other) and far in instance_parts(other)[1][:2]]
    return len(users) == 2 and any(instance_parts(other)[2] == "cap_cmim" for other in users)


def skin_line(name):
    source, lines = read_subcircuit(name)
    lines = renamed(lines, name, f"{name}_skin")
    if not any(is_instance(line) and instance_parts(line)[2] == "inductor_q10" for line in lines):
        raise NetlistError(f"{source}: no inductor_q10 instance")
    return source, substituted(lines, {"inductor_q10": ("inductor_skin", [])})


def amplifier(new, skin, core=None, wired=False):
    """pearl_ladder renamed, with the skin-effect lines and another form of the core where asked."""
    source, lines = read_subcircuit("pearl_ladder")
    parameters = [f"{CORE_VG2_PARAMETER}=0.3n", f"{CELL_GATE_PARAMETER}=0"] if wired else []
    lines = renamed(lines, "pearl_ladder", new, parameters)
    replacements = {}
    if core:
        replacements["da_core"] = (core, [f"{CORE_VG2_PARAMETER}={{{CORE_VG2_PARAMETER}}}",
                                          f"{CELL_GATE_PARAMETER}={{{CELL_GATE_PARAMETER}}}"] if wired else [])
    if skin:
        replacements["gate_line"] = ("gate_line_skin", [])
        replacements["drain_line"] = ("drain_line_skin", [])
    for old in replacements:
        if not any(is_instance(line) and instance_parts(line)[2] == old for line in lines):
            raise NetlistError(f"{source}: no {old} instance")
    return source, substituted(lines, replacements)


def two_ended(new, skin):
    """pearl_ladder with the two-ended core, its vss port replaced by one port for each end's pins."""
    source, lines = amplifier(new, skin, core=ENDS_CORE)
    header = lines[0].split()
    if header.count(GROUND_PORT) != 1:
        raise NetlistError(f"{source}: .subckt {new} has no single {GROUND_PORT} port")
    index = header.index(GROUND_PORT)
    lines[0] = " ".join(header[:index] + list(END_PORTS) + header[index + 1:])
    for number, line in enumerate(lines[1:-1], start=1):
        if is_instance(line) and instance_parts(line)[2] == ENDS_CORE:
            name, nodes, subcircuit, parameters = instance_parts(line)
            if nodes[-1] != GROUND_PORT:
                raise NetlistError(f"{source}: the core's last port is {nodes[-1]}, expected {GROUND_PORT}")
            lines[number] = instance_line(name, nodes[:-1] + list(END_PORTS), subcircuit, parameters)
    return source, lines


VARIANTS = {
    "da_cell_wired.sp": wired_cell,
    "gate_line_skin.sp": lambda: skin_line("gate_line"),
    "drain_line_skin.sp": lambda: skin_line("drain_line"),
    "pearl_ladder_skin.sp": lambda: amplifier("pearl_ladder_skin", skin=True),
    "pearl_ladder_ground.sp": lambda: amplifier("pearl_ladder_ground", skin=False, core=GROUNDED_CORE),
    "pearl_ladder_ground_skin.sp": lambda: amplifier("pearl_ladder_ground_skin", skin=True, core=GROUNDED_CORE),
    "pearl_ladder_ground_ends.sp": lambda: two_ended("pearl_ladder_ground_ends", skin=False),
    "pearl_ladder_ground_ends_skin.sp": lambda: two_ended("pearl_ladder_ground_ends_skin", skin=True),
    "pearl_ladder_ground_wired.sp": lambda: amplifier("pearl_ladder_ground_wired", skin=False,
                                                      core=GROUNDED_CORE + "_wired", wired=True),
    "pearl_ladder_ground_wired_skin.sp": lambda: amplifier("pearl_ladder_ground_wired_skin", skin=True,
                                                           core=GROUNDED_CORE + "_wired", wired=True),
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
