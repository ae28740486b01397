"""Sizes of the planned amplifier, read from its circuits"""

import os
import re
from dataclasses import dataclass

from ladder.errors import MeasurementError

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
NUMBER = re.compile(r"^([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)([a-z]*)$", re.IGNORECASE)
SCALED = re.compile(r"^\{\s*(?:([\d.]+)\s*\*\s*)?(\w+)\s*\}$")
WORD = re.compile(r"\S+=\{[^}]*\}|\S+")
SECTIONS = ["XL0", "XL1", "XL2", "XL3", "XL4"]
ARM = "XLb"


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise MeasurementError(f"{text!r} is not a SPICE number")
    value, suffix = float(match.group(1)), match.group(2).lower()
    if suffix.startswith("meg"):
        return value * 1e6
    if suffix and suffix[0] not in SUFFIXES:
        raise MeasurementError(f"{text!r} has an unknown suffix")
    return value * SUFFIXES.get(suffix[:1], 1.0)


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    params: dict


def read_subcircuit(path, name):
    """(ports, {element name: Element}, {parameter: text}) of one subcircuit in a deck."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path, encoding="utf-8") as stream:
        lines = []
        for raw in stream.read().splitlines()[1:]:
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
    ports, elements, parameters, inside = None, {}, {}, False
    for raw in lines:
        words = WORD.findall(raw)
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports, inside = words[2:], True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword == ".param":
            for word in words[1:]:
                key, _, value = word.partition("=")
                parameters[key] = value
        elif inside and keyword.startswith("x"):
            positional = [word for word in words if "=" not in word]
            params = dict(word.split("=", 1) for word in words if "=" in word)
            elements[words[0].lower()] = Element(words[0], positional[1:-1], positional[-1], params)
    if ports is None:
        raise MeasurementError(f"{path}: no subcircuit {name}")
    return ports, elements, parameters


def _element(path, elements, name, model):
    element = elements.get(name.lower())
    if element is None or element.model != model:
        raise MeasurementError(f"{path}: no {model} named {name}")
    return element


def _inductance(path, element, parameters):
    text = element.params.get("l", "")
    scaled = SCALED.match(text)
    if scaled:
        if scaled.group(2) not in parameters:
            raise MeasurementError(f"{path}: {element.name} scales {scaled.group(2)}, which is not a parameter")
        factor = float(scaled.group(1)) if scaled.group(1) else 1.0
        return factor * spice_number(parameters[scaled.group(2)])
    if not text:
        raise MeasurementError(f"{path}: {element.name} has no l")
    return spice_number(text)


def _size(element):
    return element.params.get("w", ""), element.params.get("l", "")


@dataclass
class Line:
    """Inductances of one line from the end nearest cell 1 to the far end, and its arm's inductor,
    which stands at the line's terminated end; the arm's capacitor is in the core."""

    series: list
    arm_inductance: float


@dataclass
class Plan:
    gate: Line
    drain: Line
    choke: float
    degeneration: dict
    gate_network: dict


def _line(path, name):
    _, elements, parameters = read_subcircuit(path, name)
    series = [_inductance(path, _element(path, elements, e, "inductor_q10"), parameters) for e in SECTIONS]
    arm = _inductance(path, _element(path, elements, ARM, "inductor_q10"), parameters)
    return Line(series, arm), elements, parameters


def read_plan(root):
    """Line, port and cell sizes that the model needs, from circuits/ under root."""
    circuits = os.path.join(root, "circuits")

    # lines, both listed from the end nearest cell 1
    gate_path = os.path.join(circuits, "gate_line.sp")
    gate, _, _ = _line(gate_path, "gate_line")
    drain_path = os.path.join(circuits, "drain_line.sp")
    drain, elements, parameters = _line(drain_path, "drain_line")
    choke = _inductance(drain_path, _element(drain_path, elements, "XLchoke", "inductor_q10"), parameters)

    # the cell's own passives
    cell_path = os.path.join(circuits, "da_cell.sp")
    _, elements, _ = read_subcircuit(cell_path, "da_cell")
    degeneration = {"rs": _size(_element(cell_path, elements, "XRs", "rppd")),
                    "cs": _size(_element(cell_path, elements, "XCs", "cap_cmim"))}
    gate_network = {"rgx": _size(_element(cell_path, elements, "XRgx", "rsil")),
                    "cl": _size(_element(cell_path, elements, "XCl", "cap_cmim")),
                    "rgd": _size(_element(cell_path, elements, "XRgd", "rsil")),
                    "rsn": _size(_element(cell_path, elements, "XRsn", "rsil")),
                    "csn": _size(_element(cell_path, elements, "XCsn", "cap_cmim"))}
    return Plan(gate, drain, choke, degeneration, gate_network)
