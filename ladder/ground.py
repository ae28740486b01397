"""Drawn ground of the core as an R-L network"""

import json
import math
import os
from dataclasses import dataclass

import numpy as np

from ladder.errors import MeasurementError
from ladder.inductance import Bar, mutual_inductance, self_inductance

UM = 1e-6

# Heights of the metals above the substrate in um, from the kit's cross-section for EM work
HEIGHTS = {
    "Metal1": (1.04, 1.46), "Metal2": (2.00, 2.49), "Metal3": (3.03, 3.52), "Metal4": (4.06, 4.55),
    "Metal5": (5.09, 5.58), "TopMetal1": (6.43, 8.43), "TopMetal2": (11.23, 14.23),
}

# Typical sheet resistance in ohm/sq and resistance of one cut in ohm, SG13G2 Process Specification
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
         "TopMetal1": 0.018, "TopMetal2": 0.011}
CUT = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}

# Temperature coefficient of the metals, as the kit's parasitic resistor gives it; the budget is taken hot
TC1 = 0.00353
NOMINAL_C = 27.0
BUDGET_C = 85.0

# The band's lower metals, stitched along its whole length, and the plane's metals above them
LOWER = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
UPPER = ("TopMetal1", "TopMetal2")
STITCH = ("TopVia1", "TopVia2")

# Bins along the band: no wider than this, and a mutual inductance is kept only between closer bars
BIN_UM = 60.0
COUPLING_UM = 60.0
TINY_OHM = 1e-4


@dataclass
class Network:
    """Branches of the ground network (name, node, node, resistance in ohm, inductance in H), their couplings,
    and the substrate under plates with no metal below them (name, node, node, resistance, capacitance in F)."""

    ports: list
    branches: list
    couplings: list
    substrates: list = None

    def metal_node(self, port):
        """Where a return's drawn metal path starts, past any substrate element."""
        for _, a, b, _, _ in self.substrates or []:
            if a == port:
                return b
        return port


def read_ground(path):
    """The ground record that the layout script writes beside the GDS, checked."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    try:
        with open(path, encoding="utf-8") as stream:
            record = json.load(stream)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: not a ground record: {error}") from None
    if not isinstance(record, dict):
        raise MeasurementError(f"{path}: not a ground record")
    for key in ("extent", "band", "cuts", "plane", "returns", "pins"):
        if key not in record:
            raise MeasurementError(f"{path}: no {key}")
    if record.get("unit") != "um":
        raise MeasurementError(f"{path}: unit is {record.get('unit')!r}, expected 'um'")
    for entry in record["band"]:
        _layer(path, entry, HEIGHTS)
        _box(path, entry)
    for entry in record["cuts"]:
        _layer(path, entry, CUT)
        _box(path, entry)
        if not isinstance(entry.get("count"), int) or entry["count"] <= 0:
            raise MeasurementError(f"{path}: cut array {entry} has no count")
    for entry in record["plane"]:
        if entry.get("layer") != "TopMetal2" or len(entry.get("polygon", [])) < 3:
            raise MeasurementError(f"{path}: plane piece {entry} is not a TopMetal2 polygon")
    names = set()
    for entry in record["returns"]:
        name = entry.get("name")
        if not name or name in names:
            raise MeasurementError(f"{path}: return {entry} has no name of its own")
        names.add(name)
        low, high = entry.get("x", (0, 0))
        if not high > low:
            raise MeasurementError(f"{path}: return {name} has no extent")
        for piece in entry.get("path", []):
            for layer in piece.get("layers", []):
                if layer not in HEIGHTS:
                    raise MeasurementError(f"{path}: return {name} has a piece on {layer!r}")
            _box(path, piece)
            if piece.get("direction") not in ("y", "z"):
                raise MeasurementError(f"{path}: return {name} has a piece along {piece.get('direction')!r}")
            if piece.get("to") not in ("lower", "upper"):
                raise MeasurementError(f"{path}: return {name} has a piece to {piece.get('to')!r}")
            for cut, count in piece.get("cuts", {}).items():
                if cut not in CUT or not count > 0:
                    raise MeasurementError(f"{path}: return {name} has {count} of {cut!r}")
        for plate in entry.get("substrate", []):
            if not (plate.get("w", 0) > 0 and plate.get("l", 0) > 0):
                raise MeasurementError(f"{path}: return {name} has a substrate plate {plate} with no size")
    if not any(pin.get("band") for pin in record["pins"]):
        raise MeasurementError(f"{path}: no vss pin on the band")
    if not record["returns"]:
        raise MeasurementError(f"{path}: no returns")
    return record


def _layer(path, entry, table):
    if entry.get("layer") not in table:
        raise MeasurementError(f"{path}: {entry} is on an unknown layer")


def _box(path, entry):
    box = entry.get("box")
    if not isinstance(box, list) or len(box) != 4 or not all(isinstance(v, (int, float)) for v in box):
        raise MeasurementError(f"{path}: {entry} has no box")
    if not (box[2] > box[0] and box[3] > box[1]):
        raise MeasurementError(f"{path}: {entry} has an empty box")


# Geometry along the band

def bin_edges(record):
    """Bin edges along the band: at every return's ends and every band pin, and no wider than BIN_UM."""
    band = [entry["box"] for entry in record["band"] if entry["layer"] == "Metal1"]
    if not band:
        raise MeasurementError("the band has no Metal1")
    left, right = min(box[0] for box in band), max(box[2] for box in band)
    marks = {left, right}
    for entry in record["returns"]:
        marks.update(min(max(x, left), right) for x in entry["x"])
    for pin in record["pins"]:
        if pin["band"]:
            marks.add(min(max(pin["x"] - 1.0, left), right))
            marks.add(min(max(pin["x"] + 1.0, left), right))
    edges = [left]
    for mark in sorted(marks)[1:]:
        if mark - edges[-1] < 1.0:
            continue
        steps = math.ceil((mark - edges[-1]) / BIN_UM - 1e-9)
        start = edges[-1]
        edges += [start + (mark - start) * k / steps for k in range(1, steps + 1)]
    return edges


def overlap(low, high, box):
    return max(0.0, min(high, box[2]) - max(low, box[0]))


def plane_height(plane, low, high):
    """Mean TopMetal2 cross-section in y of the plane between low and high, in um."""
    area = 0.0
    for entry in plane:
        points = entry["polygon"]
        area += clipped_area(points, low, high)
    return area / (high - low)


def clipped_area(points, low, high):
    """Area of a polygon between two vertical lines, by clipping each edge (Sutherland-Hodgman)."""
    def clip(polygon, keep, cross):
        result = []
        for index, current in enumerate(polygon):
            previous = polygon[index - 1]
            if keep(current):
                if not keep(previous):
                    result.append(cross(previous, current))
                result.append(current)
            elif keep(previous):
                result.append(cross(previous, current))
        return result

    def at(x):
        return lambda a, b: (x, a[1] + (b[1] - a[1]) * (x - a[0]) / (b[0] - a[0]))

    polygon = clip(points, lambda p: p[0] >= low, at(low))
    polygon = clip(polygon, lambda p: p[0] <= high, at(high)) if polygon else []
    if len(polygon) < 3:
        return 0.0
    return abs(sum(a[0] * b[1] - b[0] * a[1] for a, b in zip(polygon, polygon[1:] + polygon[:1]))) / 2


def layer_widths(record, low, high):
    """Drawn width in y of each band metal that runs through the whole bin from low to high."""
    widths = {layer: 0.0 for layer in LOWER + UPPER}
    for entry in record["band"]:
        box = entry["box"]
        if box[0] <= low + 1e-6 and box[2] >= high - 1e-6:
            widths[entry["layer"]] += box[3] - box[1]
    widths["TopMetal2"] += plane_height(record["plane"], low, high)
    return widths


def cut_counts(record, low, high):
    """Cuts of each kind inside the bin, taking each array's cuts in proportion to its overlap."""
    counts = {layer: 0.0 for layer in CUT}
    for entry in record["cuts"]:
        box = entry["box"]
        counts[entry["layer"]] += entry["count"] * overlap(low, high, box) / (box[2] - box[0])
    return counts


def parallel(resistances):
    finite = [r for r in resistances if r is not None]
    return 1.0 / sum(1.0 / r for r in finite) if finite else None


def z_span(layers):
    return HEIGHTS[layers[0]][0], HEIGHTS[layers[-1]][1]


# Network

def build_network(record):
    """The band as two tracks (the lower metals and the plane above them) joined by stitches, with the returns."""
    edges = bin_edges(record)
    bins = list(zip(edges, edges[1:]))
    centres = [(low + high) / 2 for low, high in bins]
    widths = [layer_widths(record, low, high) for low, high in bins]
    counts = [cut_counts(record, low, high) for low, high in bins]
    branches = []

    # horizontal segments of each track between neighbouring bins
    for layers, prefix in ((LOWER, "lo"), (UPPER, "up")):
        z_low, z_high = z_span(layers)
        for index in range(len(bins) - 1):
            length = centres[index + 1] - centres[index]
            common = {layer: min(widths[index][layer], widths[index + 1][layer]) for layer in layers}
            resistance = parallel([SHEET[layer] * length / width if width > 0 else None for layer, width in common.items()])
            if resistance is None:
                continue
            bar = Bar(f"{prefix}{index}", "x", centres[index] * UM, centres[index + 1] * UM,
                      ((0.0, max(common.values()) * UM), (z_low * UM, z_high * UM)))
            branches.append((f"{prefix}{index}", f"{prefix}{index}", f"{prefix}{index + 1}", resistance, bar))

    # stitches from the lower metals up to the plane, where the bin has cuts of every stitching level
    band_y = max(entry["box"][3] for entry in record["band"] if entry["layer"] == "Metal1")
    for index, (low, high) in enumerate(bins):
        if not all(counts[index][cut] >= 1.0 for cut in STITCH):
            continue
        resistance = sum(CUT[cut] / counts[index][cut] for cut in STITCH)
        z_low, z_high = HEIGHTS["Metal1"][0], HEIGHTS["TopMetal2"][1]
        bar = Bar(f"st{index}", "z", z_low * UM, z_high * UM, ((low * UM, high * UM), (0.0, band_y * UM)))
        branches.append((f"st{index}", f"lo{index}", f"up{index}", resistance, bar))

    # band pins join the plane to vss
    for pin in record["pins"]:
        if pin["band"]:
            index = nearest(centres, pin["x"])
            branches.append((f"pin{index}", f"up{index}", "vss", TINY_OHM, None))

    # returns: each lands on the lower track at its middle, or on a pin of its own; a plate over bare
    # substrate reaches its metal through the substrate's resistance and capacitance
    ports, substrates = [], []
    for entry in record["returns"]:
        node = port_name(entry["name"])
        ports.append(node)
        if entry.get("substrate"):
            resistance, capacitance = substrate(entry["substrate"])
            substrates.append((f"{node}_sub", node, f"{node}_tie", resistance, capacitance))
            node = f"{node}_tie"
        index = nearest(centres, sum(entry["x"]) / 2)
        if not entry["path"]:
            branches.append((node, node, "vss" if "pin" in entry else f"lo{index}", TINY_OHM, None))
        for number, piece in enumerate(entry["path"]):
            target = "vss" if "pin" in entry else f"{piece['to'][:2]}{index}"
            branches.append((f"{node}_{number}", node, target, *piece_branch(f"{node}_{number}", piece)))

    bars = [branch[4] for branch in branches if branch[4] is not None]
    selfs = {bar.name: self_inductance(bar) for bar in bars}
    branches = [(name, a, b, resistance, selfs[bar.name] if bar is not None else 0.0)
                for name, a, b, resistance, bar in branches]
    return Network(ports, branches, couple(bars, selfs), substrates)


def substrate(plates):
    """Resistance and capacitance of the substrate under MIM plates in parallel, from the kit's cap_rfcmim
    model (its Csub and Rsub), w and l in um."""
    conductance, capacitance = 0.0, 0.0
    for plate in plates:
        w, l = plate["w"], plate["l"]
        capacitance += (50.1021 + 0.277881 * (w + l) + 1.25023e-5 * w * l) * 1e-15
        conductance += 1 / (610.132 - 1.11685 * (w + l) + 0.00434371 * w * l)
    return 1 / conductance, capacitance


def nearest(centres, x):
    return min(range(len(centres)), key=lambda k: abs(centres[k] - x))


def piece_branch(name, piece):
    """Resistance and bar of one piece of a return's path."""
    layers = between(piece["layers"])
    x0, y0, x1, y1 = piece["box"]
    z_low, z_high = z_span(piece["layers"])
    if piece["direction"] == "y":
        resistance = parallel([SHEET[layer] * (y1 - y0) / (x1 - x0) for layer in layers])
        resistance += sum(CUT[cut] / count for cut, count in piece.get("cuts", {}).items())
        return resistance, Bar(name, "y", y0 * UM, y1 * UM, ((x0 * UM, x1 * UM), (z_low * UM, z_high * UM)))
    # a stitch through the plate's margin: TopVia1 and TopVia2 at their rules' pitch
    cuts = {"TopVia1": (x1 - x0) * (y1 - y0) / 0.84 ** 2, "TopVia2": (x1 - x0) * (y1 - y0) / 1.96 ** 2}
    resistance = sum(CUT[cut] / max(1.0, count) for cut, count in cuts.items())
    return resistance, Bar(name, "z", z_low * UM, z_high * UM, ((x0 * UM, x1 * UM), (y0 * UM, y1 * UM)))


def between(layers):
    names = list(HEIGHTS)
    return names[names.index(layers[0]):names.index(layers[-1]) + 1]


def port_name(name):
    return "ret_" + name.replace(".", "_")


def couple(bars, selfs):
    """Coupling coefficients between parallel bars closer than COUPLING_UM, the smallest ones left out."""
    couplings = []
    for first, a in enumerate(bars):
        for b in bars[first + 1:]:
            if a.axis != b.axis or distance(a, b) > COUPLING_UM * UM:
                continue
            k = mutual_inductance(a, b) / math.sqrt(selfs[a.name] * selfs[b.name])
            if abs(k) >= 0.01:
                couplings.append((a.name, b.name, k))
    return couplings


def distance(a, b):
    """Centre-to-centre distance of two parallel bars, in metres."""
    def centre(bar):
        return [(bar.start + bar.end) / 2] + [(low + high) / 2 for low, high in bar.section]
    return math.dist(centre(a), centre(b))


# Budget figures

def impedance(network, port, grounded, frequency):
    """Impedance from port to the grounded nodes at one frequency, by nodal analysis with the couplings."""
    nodes = sorted({node for branch in network.branches for node in branch[1:3]} - set(grounded))
    if port not in nodes:
        raise MeasurementError(f"{port} is not a node of the ground network")
    index = {node: k for k, node in enumerate(nodes)}
    omega = 2 * math.pi * frequency
    count = len(network.branches)
    z = np.zeros((count, count), dtype=complex)
    position = {}
    for k, (name, _, _, resistance, inductance) in enumerate(network.branches):
        z[k, k] = resistance + 1j * omega * inductance
        position[name] = k
    for a, b, k in network.couplings:
        i, j = position[a], position[b]
        z[i, j] = z[j, i] = 1j * omega * k * math.sqrt(network.branches[i][4] * network.branches[j][4])
    incidence = np.zeros((len(nodes), count))
    for k, (_, a, b, _, _) in enumerate(network.branches):
        if a in index:
            incidence[index[a], k] = 1.0
        if b in index:
            incidence[index[b], k] = -1.0
    admittance = incidence @ np.linalg.solve(z, incidence.T)
    current = np.zeros(len(nodes), dtype=complex)
    current[index[port]] = 1.0
    return np.linalg.solve(admittance, current)[index[port]]


def budget(network, frequency=10e9, temp_c=BUDGET_C):
    """Resistance and inductance from each return to the plane and to the nearest vss pin, at temp_c."""
    plane = [node for branch in network.branches for node in branch[1:3] if node.startswith("up")] + ["vss"]
    scale = 1 + TC1 * (temp_c - NOMINAL_C)
    network = Network(network.ports, [(name, a, b, resistance * scale, inductance)
                                      for name, a, b, resistance, inductance in network.branches], network.couplings,
                      network.substrates)
    figures = {}
    for port in network.ports:
        node = network.metal_node(port)
        to_plane = impedance(network, node, set(plane), frequency)
        to_pin = impedance(network, node, {"vss"}, frequency)
        figures[port] = {"plane_ohm": to_plane.real, "plane_ph": to_plane.imag / (2 * math.pi * frequency) * 1e12,
                         "pin_ohm": to_pin.real, "pin_ph": to_pin.imag / (2 * math.pi * frequency) * 1e12}
    return figures


def subcircuit(network, name, source):
    """SPICE text of the network with the returns and vss as ports."""
    lines = [f"* Generated by {source}, do not edit", "", f".subckt {name} {' '.join(network.ports)} vss"]
    for branch_name, a, b, resistance, inductance in network.branches:
        if not inductance:
            lines.append(f"R{branch_name} {a} {b} {resistance:.6g} tc1={TC1}")
            continue
        lines.append(f"R{branch_name} {a} {branch_name}_i {max(resistance, TINY_OHM):.6g} tc1={TC1}")
        lines.append(f"L{branch_name} {branch_name}_i {b} {inductance:.6g}")
    for name, a, b, resistance, capacitance in network.substrates or []:
        lines.append(f"R{name} {a} {b} {resistance:.6g}")
        lines.append(f"C{name} {a} {b} {capacitance:.6g}")
    lines += [f"K{index} L{a} L{b} {k:.6f}" for index, (a, b, k) in enumerate(network.couplings)]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
