"""Finger merge of the extracted core"""

import argparse
import importlib.util
import re
import sys
from collections import OrderedDict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MOS_MODEL = "sg13_lv_nmos"

# The kit's card (rfmode=0) sets the outer fringe to 0.2 fF a side per um of
# finger but divides it by ng, so a merged device keeps one finger's worth.
# Each merged device gets the rest back as gate-source and gate-drain capacitors.
FRINGE_F_PER_UM = 2e-16
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class MergeError(Exception):
    pass


def progress(text):
    print(f"merge_fingers: {text}", flush=True)


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise MergeError(f"cannot read the value {text!r}")
    return float(match[1]) * UNITS.get(match[2], 1.0)


def logical_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return lines


# Schematic

def read_subcircuits(folder):
    """The layout script's own reading of the circuits, so that both see the same netlist."""
    spec = importlib.util.spec_from_file_location("da_core_layout", ROOT / "layout/da_core.py")
    layout = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(layout)
    return layout.read_circuits(Path(folder))


def schematic_devices(subcircuits, top):
    """Each transistor of the top cell, one level down, with Magic's flat net names."""
    if top not in subcircuits:
        raise MergeError(f"the circuits hold no .subckt {top}")
    devices = {}
    for element in subcircuits[top][1]:
        if element.model not in subcircuits:
            continue
        instance = element.name.lower()
        child_ports, child_elements = subcircuits[element.model]
        ports = dict(zip((port.lower() for port in child_ports), (node.lower() for node in element.nodes)))
        for child in child_elements:
            if child.model != MOS_MODEL:
                continue
            name, params = child.name.lower(), {key.lower(): value for key, value in child.params.items()}
            drain, gate, source, bulk = (ports.get(node.lower(), f"{instance}_{node.lower()}") for node in child.nodes)
            devices[f"{instance}.{name}"] = {"drain": drain, "gate": gate, "source": source,
                                             "channel": frozenset((drain, source)), "bulk": bulk,
                                             "finger": number(params["w"]) / int(params.get("ng", "1"))}
    return devices


# Extraction

def read_extraction(path):
    lines = logical_lines(path)
    header = [line for line in lines if line.lower().startswith(".subckt")]
    if len(header) != 1:
        raise MergeError(f"{path}: expected one .subckt, found {len(header)}")
    return lines


def merge(lines, devices, instances):
    groups = OrderedDict()
    order = []
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[5].lower() == MOS_MODEL:
            drain, gate, source, bulk = (word.lower() for word in words[1:5])
            params = dict(word.lower().split("=", 1) for word in words[6:])
            key = (frozenset((drain, source)), gate, bulk, params["w"], params["l"])
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append((drain, source, params))
        else:
            order.append(line)

    # name each finger group after its schematic device
    names = {}
    dummies = 0
    for key in (item for item in order if isinstance(item, tuple)):
        channel, gate, bulk, width, _ = key
        matches = [name for name, device in devices.items()
                   if device["gate"] == gate and device["channel"] == channel and device["bulk"] == bulk
                   and abs(device["finger"] - number(width)) < 1e-9]
        if len(matches) > 1:
            raise MergeError(f"fingers on {sorted(channel)} and gate {gate} fit {matches}")
        if matches:
            names[key] = matches[0]
        elif len(channel) == 1 and gate in channel:
            dummies += 1
            names[key] = f"xdummy{dummies}"
        else:
            raise MergeError(f"fingers on {sorted(channel)} and gate {gate} have no schematic device")
    missing = sorted(set(devices) - set(names.values()))
    if missing:
        raise MergeError(f"no fingers found for {missing}")

    # flat names back to the schematic's hierarchy
    prefixes = tuple(f"{instance}_" for instance in instances)

    def rename(word):
        if "=" not in word and word.lower().startswith(prefixes):
            instance, net = word.lower().split("_", 1)
            return f"{instance}.{net}"
        return word

    output = []
    fingers = 0
    for item in order:
        if isinstance(item, str):
            words = item.split()
            output.append(" ".join([words[0]] + [rename(word) for word in words[1:]]) if words else item)
            continue
        channel, gate, bulk, width, length = item
        members = groups[item]

        # take the schematic's drain where there is one
        device = devices.get(names[item])
        drain, source = (device["drain"], device["source"]) if device else (members[0][0], members[0][1])

        def total(same, other):
            return sum(number(params[same] if finger_drain == drain else params[other])
                       for finger_drain, _, params in members)

        count = len(members)
        fingers += count
        fringe = (count - 1) * FRINGE_F_PER_UM * number(width) / 1e-6
        if fringe > 0 and len(channel) == 2:
            output.append(f"C{names[item]}.fgs {rename(gate)} {rename(source)} {fringe:.6g}")
            output.append(f"C{names[item]}.fgd {rename(gate)} {rename(drain)} {fringe:.6g}")
        output.append(
            f"{names[item]} {rename(drain)} {rename(gate)} {rename(source)} {rename(bulk)} {MOS_MODEL}"
            f" w={number(width) * count:.6g} l={length} ng={count}"
            f" ad={total('ad', 'as'):.6g} as={total('as', 'ad'):.6g}"
            f" pd={total('pd', 'ps'):.6g} ps={total('ps', 'pd'):.6g} pre_layout=0")
    return output, fingers, len(groups)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extraction")
    parser.add_argument("output")
    parser.add_argument("--circuits", default="circuits")
    parser.add_argument("--top", default="da_core")
    arguments = parser.parse_args()

    try:
        subcircuits = read_subcircuits(arguments.circuits)
        devices = schematic_devices(subcircuits, arguments.top)
        instances = [element.name.lower() for element in subcircuits[arguments.top][1]]
        progress(f"read {len(devices)} transistors of {arguments.top} from {arguments.circuits}")
        lines = read_extraction(arguments.extraction)
        merged, fingers, count = merge(lines, devices, instances)
    except (MergeError, OSError, KeyError, ValueError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(2)

    # write with a generated-file header
    header = [f"* Generated by scripts/merge_fingers.py from {arguments.extraction}, do not edit",
              "* parallel fingers of each transistor merged into one device, nets named as in the schematic"]
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text("\n".join(header + merged) + "\n")
    progress(f"merged {fingers} fingers into {count} devices, wrote {arguments.output}")


if __name__ == "__main__":
    main()
