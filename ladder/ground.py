"""Drawn ground of the core as an R-L network"""

import json
import math
import os
from dataclasses import dataclass, field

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
BUDGET_HZ = 10e9

# The band's lower metals, stitched along its whole length, and the plane's metals above them. A return
# lands on Metal1, so the stitch up to the plane passes every cut level.
LOWER = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
UPPER = ("TopMetal1", "TopMetal2")
STITCH = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")

# Ground port of each end of the core
GROUNDS = {"in": "vss_in", "out": "vss_out"}

# Longest segment, closest bin edges and farthest coupled centres along the band, in um
BIN_UM = 60.0
MERGE_UM = 1.0
COUPLING_UM = 120.0
TINY_OHM = 1e-4


@dataclass
class Network:
    """Branches of the ground network (name, node, node, resistance in ohm, inductance in H), their couplings,
    the substrate under plates with no metal below them (name, node, node, resistance, capacitance in F), and
    the returns spread along the band (node: [(node, share), ...])."""

    ports: list
    branches: list
    couplings: list
    substrates: list = field(default_factory=list)
    spreads: dict = field(default_factory=dict)

    def metal_node(self, port):
        """Where a return's drawn metal path starts, past any substrate element."""
        for _, a, b, _, _ in self.substrates:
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
    for pin in record["pins"]:
        if pin.get("end") not in GROUNDS:
            raise MeasurementError(f"{path}: vss pin {pin} has no end, 'in' or 'out'")
    for end in GROUNDS:
        if not any(pin.get("band") and pin["end"] == end for pin in record["pins"]):
            raise MeasurementError(f"{path}: no vss pin on the band at the {end} end")
    for entry in record["returns"]:
        if "pin" in entry and pin_of(record, entry) is None:
            raise MeasurementError(f"{path}: return {entry['name']} has its pin at {entry['pin']}, where no vss pin is")
    if not record["returns"]:
        raise MeasurementError(f"{path}: no returns")
    return record


def pin_of(record, entry):
    """The vss pin that a return with a pin of its own reaches."""
    for pin in record["pins"]:
        if all(math.isclose(pin[axis], value, abs_tol=1e-3) for axis, value in zip("xy", entry["pin"])):
            return pin
    return None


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
    """Bin edges along the band: wherever the plane's or a band metal's cross-section changes, at every
    return's ends and every band pin, and no wider than BIN_UM."""
    band = [entry["box"] for entry in record["band"] if entry["layer"] == "Metal1"]
    if not band:
        raise MeasurementError("the band has no Metal1")
    left, right = min(box[0] for box in band), max(box[2] for box in band)
    marks = {left, right}
    marks.update(x for entry in record["plane"] for x, _ in entry["polygon"])
    marks.update(x for entry in record["band"] for x in (entry["box"][0], entry["box"][2]))
    marks.update(x for entry in record["returns"] for x in entry["x"])
    marks.update(pin["x"] for pin in record["pins"] if pin["band"])
    edges = [left]
    for mark in sorted(min(max(x, left), right) for x in marks):
        if mark - edges[-1] < MERGE_UM:
            continue
        steps = math.ceil((mark - edges[-1]) / BIN_UM - 1e-9)
        start = edges[-1]
        edges += [start + (mark - start) * k / steps for k in range(1, steps + 1)]
    if right - edges[-1] > 1e-9:
        edges[-1] = right
    return edges


def overlap(low, high, box):
    return max(0.0, min(high, box[2]) - max(low, box[0]))


def section(polygons, low, high):
    """Narrowest cross-section in y of the polygons between low and high, in um, taken over each stretch
    between their corners."""
    breaks = sorted({low, high} | {x for points in polygons for x, _ in points if low < x < high})
    return min(sum(clipped_area(points, a, b) for points in polygons) / (b - a)
               for a, b in zip(breaks, breaks[1:]) if b - a > 1e-9)


def rectangle(box):
    x0, y0, x1, y1 = box
    return [[x0, y0], [x1, y0], [x1, y1], [x0, y1]]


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
    """Narrowest drawn width in y of each band metal, the plane included, between low and high."""
    shapes = {layer: [] for layer in LOWER + UPPER}
    for entry in record["band"]:
        shapes[entry["layer"]].append(rectangle(entry["box"]))
    shapes["TopMetal2"] += [entry["polygon"] for entry in record["plane"]]
    return {layer: section(polygons, low, high) if polygons else 0.0 for layer, polygons in shapes.items()}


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
    """The band as two tracks (the lower metals and the plane above them) joined by stitches, with the returns.

    Each track runs from node to node in segments of at most BIN_UM, with a node at every return's ends and
    every band pin. A segment is the series of its bins, each drawn with its own narrowest section, and its
    inductance is the sum of its bins' partial self and mutual inductances. Each node gathers the stitches
    and returns from the middle of the segment on its left to the middle of the segment on its right."""
    edges = bin_edges(record)
    bins = list(zip(edges, edges[1:]))
    tracks = []
    for index, (low, high) in enumerate(bins):
        widths = layer_widths(record, low, high)
        tracks.append({prefix: track_bar(f"{prefix}{index}", layers, widths, low, high)
                       for layers, prefix in ((LOWER, "lo"), (UPPER, "up"))})
    joints = segment_joints(record, edges, tracks)
    places = [edges[joint] for joint in joints]
    middles = [places[0]] + [(a + b) / 2 for a, b in zip(places, places[1:])] + [places[-1]]
    stretches = list(zip(middles, middles[1:]))
    branches = []

    # tracks along the band
    for index, (first, last) in enumerate(zip(joints, joints[1:])):
        for prefix in ("lo", "up"):
            parts = [tracks[k][prefix] for k in range(first, last)]
            if parts[0] is not None:
                branches.append((f"{prefix}{index}", f"{prefix}{index}", f"{prefix}{index + 1}",
                                 sum(resistance for resistance, _ in parts), [bar for _, bar in parts]))

    # stitches from Metal1 up to the plane, where the stretch has cuts of every level
    band_y = max(entry["box"][3] for entry in record["band"] if entry["layer"] == "Metal1")
    for index, (low, high) in enumerate(stretches):
        counts = cut_counts(record, low, high)
        if not all(counts[cut] > 0 for cut in STITCH):
            continue
        resistance = sum(CUT[cut] / counts[cut] for cut in STITCH)
        x0, x1 = cut_extent(record, low, high)
        z_low, z_high = HEIGHTS["Metal1"][0], HEIGHTS["TopMetal2"][1]
        bar = Bar(f"st{index}", "z", z_low * UM, z_high * UM, ((x0 * UM, x1 * UM), (0.0, band_y * UM)))
        branches.append((f"st{index}", f"lo{index}", f"up{index}", resistance, [bar]))

    # band pins join the plane to their end's vss
    for number, pin in enumerate(record["pins"]):
        if pin["band"]:
            branches.append((f"pin{number}", f"up{nearest(places, pin['x'])}", GROUNDS[pin["end"]], TINY_OHM, []))

    # returns: each lands along its span, or reaches a pin of its own; a plate over bare substrate reaches
    # its metal through the substrate's resistance and capacitance
    ports, substrates, spreads = [], [], {}
    for entry in record["returns"]:
        node = port_name(entry["name"])
        ports.append(node)
        if entry.get("substrate"):
            resistance, capacitance = substrate(entry["substrate"])
            substrates.append((f"{node}_sub", node, f"{node}_tie", resistance, capacitance))
            node = f"{node}_tie"
        if "pin" in entry:
            ground = GROUNDS[pin_of(record, entry)["end"]]
            if not entry["path"]:
                branches.append((node, node, ground, TINY_OHM, []))
            for number, piece in enumerate(entry["path"]):
                resistance, bar = piece_branch(f"{node}_{number}", piece)
                branches.append((f"{node}_{number}", node, ground, resistance, [bar]))
            continue

        # A return with no path of its own enters the band along its span, each node taking the share that
        # its stretch covers. Resistors there would bridge the band through the return's node, so a current
        # divider holds the shares (spread_lines).
        if not entry["path"]:
            shares = spread(stretches, places, *entry["x"])
            if len(shares) == 1:
                branches.append((node, node, f"lo{shares[0][0]}", TINY_OHM, []))
            else:
                spreads[node] = [(f"lo{index}", share) for index, share in shares]
        for number, piece in enumerate(entry["path"]):
            for index, share in spread(stretches, places, piece["box"][0], piece["box"][2]):
                name = f"{node}_{number}_{index}"
                resistance, bar = piece_branch(name, part(piece, stretches[index], share))
                branches.append((name, node, f"{piece['to'][:2]}{index}", resistance, [bar]))

    groups = {name: bars for name, _, _, _, bars in branches if bars}
    selfs = {name: group_inductance(bars, bars) for name, bars in groups.items()}
    branches = [(name, a, b, resistance, selfs.get(name, 0.0)) for name, a, b, resistance, _ in branches]
    return Network(ports, branches, couple(groups, selfs), substrates, spreads)


def segment_joints(record, edges, tracks):
    """Indices of the bin edges where segments meet: the band's ends, every return's ends, every band pin,
    wherever a track starts or stops, and often enough that no segment is longer than BIN_UM."""
    marks = [x for entry in record["returns"] for x in entry["x"]]
    marks += [pin["x"] for pin in record["pins"] if pin["band"]]
    wanted = {nearest(edges, x) for x in marks} | {0, len(edges) - 1}
    drawn = [{prefix for prefix, track in bin_tracks.items() if track} for bin_tracks in tracks]
    wanted |= {k for k in range(1, len(edges) - 1) if drawn[k - 1] != drawn[k]}
    joints = [0]
    for k in range(1, len(edges)):
        if k in wanted or (k + 1 < len(edges) and edges[k + 1] - edges[joints[-1]] > BIN_UM + 1e-9):
            joints.append(k)
    return joints


def track_bar(name, layers, widths, low, high):
    """Resistance and bar of one track over one bin, or None where the track is not drawn there."""
    resistance = parallel([SHEET[layer] * (high - low) / widths[layer] if widths[layer] > 0 else None
                           for layer in layers])
    if resistance is None:
        return None
    z_low, z_high = z_span(layers)
    across = max(widths[layer] for layer in layers)
    return resistance, Bar(name, "x", low * UM, high * UM, ((0.0, across * UM), (z_low * UM, z_high * UM)))


def cut_extent(record, low, high):
    """Where the stitch stands between low and high: the stretch that every level's cut arrays cover."""
    extent = [low, high]
    for cut in STITCH:
        boxes = [entry["box"] for entry in record["cuts"]
                 if entry["layer"] == cut and overlap(low, high, entry["box"]) > 0]
        extent = [max(extent[0], min(box[0] for box in boxes)), min(extent[1], max(box[2] for box in boxes))]
    return extent if extent[1] > extent[0] else [low, high]


def part(piece, interval, share):
    """The part of a return's piece over one stretch, with its share of the piece's cuts."""
    x0, y0, x1, y1 = piece["box"]
    low, high = max(x0, interval[0]), min(x1, interval[1])
    box = [low, y0, high, y1] if high > low else piece["box"]
    return dict(piece, box=box, cuts={cut: count * share for cut, count in piece.get("cuts", {}).items()})


def spread(stretches, places, low, high):
    """Each node whose stretch (low, high) covers, with its share of the length; the nearest node takes it
    all where none does."""
    covered = [(index, overlap(a, b, (low, 0.0, high, 0.0))) for index, (a, b) in enumerate(stretches)]
    covered = [(index, length) for index, length in covered if length > 1e-9]
    if not covered:
        return [(nearest(places, (low + high) / 2), 1.0)]
    total = sum(length for _, length in covered)
    return [(index, length / total) for index, length in covered]


def substrate(plates):
    """Resistance and capacitance of the substrate under MIM plates in parallel, from the kit's cap_rfcmim
    model (its Csub and Rsub), w and l in um."""
    conductance, capacitance = 0.0, 0.0
    for plate in plates:
        w, l = plate["w"], plate["l"]
        capacitance += (50.1021 + 0.277881 * (w + l) + 1.25023e-5 * w * l) * 1e-15
        conductance += 1 / (610.132 - 1.11685 * (w + l) + 0.00434371 * w * l)
    return 1 / conductance, capacitance


def nearest(points, x):
    return min(range(len(points)), key=lambda k: abs(points[k] - x))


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


def group_inductance(first, second):
    """Partial mutual inductance of two series runs of parallel bars, or the self inductance of one."""
    return sum(mutual_inductance(a, b) for a in first for b in second)


def couple(groups, selfs):
    """Coupling coefficients between parallel runs of bars whose centres are closer than COUPLING_UM, the
    smallest ones left out."""
    names = list(groups)
    centres = {name: centre(groups[name]) for name in names}
    couplings = []
    for index, a in enumerate(names):
        for b in names[index + 1:]:
            if groups[a][0].axis != groups[b][0].axis or math.dist(centres[a], centres[b]) > COUPLING_UM * UM:
                continue
            k = group_inductance(groups[a], groups[b]) / math.sqrt(selfs[a] * selfs[b])
            if abs(k) >= 0.01:
                couplings.append((a, b, k))
    return couplings


def centre(bars):
    """Middle of the box around a run of parallel bars, along its axis first, in metres."""
    middle = [(min(bar.start for bar in bars) + max(bar.end for bar in bars)) / 2]
    for side in range(2):
        middle.append((min(bar.section[side][0] for bar in bars) + max(bar.section[side][1] for bar in bars)) / 2)
    return middle


# Budget figures

def impedances(network, ports, grounded, frequency):
    """Impedance from each port to the grounded nodes at one frequency, by nodal analysis with the couplings.
    A spread port drives its nodes with its shares of the current and sees their potentials so weighted."""
    nodes = sorted({node for branch in network.branches for node in branch[1:3]} - set(grounded))
    floating = set(nodes) - reached(network.branches, grounded)
    if floating:
        raise MeasurementError(f"{len(floating)} nodes of the ground network, such as {min(floating)}, "
                               "have no path to a grounded node")
    index = {node: k for k, node in enumerate(nodes)}
    drives = np.zeros((len(nodes), len(ports)), dtype=complex)
    for column, port in enumerate(ports):
        for node, share in network.spreads.get(port, [(port, 1.0)]):
            if node not in index:
                raise MeasurementError(f"{port} is not joined to the ground network")
            drives[index[node], column] += share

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
    voltages = np.linalg.solve(admittance, drives)
    return {port: drives[:, column] @ voltages[:, column] for column, port in enumerate(ports)}


def reached(branches, grounded):
    """Nodes joined to the grounded ones through the branches."""
    neighbours = {}
    for _, a, b, _, _ in branches:
        neighbours.setdefault(a, set()).add(b)
        neighbours.setdefault(b, set()).add(a)
    found, frontier = set(grounded), list(grounded)
    while frontier:
        for node in neighbours.get(frontier.pop(), ()):
            if node not in found:
                found.add(node)
                frontier.append(node)
    return found


def between_pins(network, first, second, frequency=BUDGET_HZ, temp_c=BUDGET_C):
    """Impedance from one band pin to another along the band and the plane alone, at temp_c; pins are
    numbered as in the record."""
    network = at_temperature(network, temp_c)
    nodes = {name: a for name, a, _, _, _ in network.branches if name.startswith("pin")}
    for number in (first, second):
        if f"pin{number}" not in nodes:
            raise MeasurementError(f"vss pin {number} is not on the band")
    grounds = set(GROUNDS.values())
    branches = [branch for branch in network.branches if not set(branch[1:3]) & grounds]
    kept = {branch[0] for branch in branches}
    couplings = [coupling for coupling in network.couplings if coupling[0] in kept and coupling[1] in kept]
    alone = Network(network.ports, branches, couplings, network.substrates)
    start = nodes[f"pin{first}"]
    return impedances(alone, [start], {nodes[f"pin{second}"]}, frequency)[start]


def budget(network, frequency=BUDGET_HZ, temp_c=BUDGET_C):
    """Resistance and inductance from each return to the plane and to the nearest vss pin of either end,
    at temp_c."""
    grounds = set(GROUNDS.values())
    plane = {node for branch in network.branches for node in branch[1:3] if node.startswith("up")} | grounds
    network = at_temperature(network, temp_c)
    nodes = [network.metal_node(port) for port in network.ports]
    to_plane = impedances(network, nodes, plane, frequency)
    to_pin = impedances(network, nodes, grounds, frequency)
    figures = {}
    for port, node in zip(network.ports, nodes):
        figures[port] = {"plane_ohm": to_plane[node].real, "plane_ph": henry(to_plane[node], frequency) * 1e12,
                         "pin_ohm": to_pin[node].real, "pin_ph": henry(to_pin[node], frequency) * 1e12}
    return figures


def at_temperature(network, temp_c):
    scale = 1 + TC1 * (temp_c - NOMINAL_C)
    return Network(network.ports, [(name, a, b, resistance * scale, inductance)
                                   for name, a, b, resistance, inductance in network.branches],
                   network.couplings, network.substrates, network.spreads)


def henry(impedance, frequency):
    return impedance.imag / (2 * math.pi * frequency)


def subcircuit(network, name, source):
    """SPICE text of the network with the returns and each end's vss as ports."""
    grounds = [GROUNDS[end] for end in ("in", "out")]
    lines = [f"* Generated by {source}, do not edit", "", f".subckt {name} {' '.join(network.ports + grounds)}"]
    for branch, a, b, resistance, inductance in network.branches:
        if not inductance:
            lines.append(f"R{branch} {a} {b} {resistance:.6g} tc1={TC1}")
            continue
        lines.append(f"R{branch} {a} {branch}_i {max(resistance, TINY_OHM):.6g} tc1={TC1}")
        lines.append(f"L{branch} {branch}_i {b} {inductance:.6g}")
    for element, a, b, resistance, capacitance in network.substrates:
        lines.append(f"R{element} {a} {b} {resistance:.6g}")
        lines.append(f"C{element} {a} {b} {capacitance:.6g}")
    for node, shares in network.spreads.items():
        lines += spread_lines(node, shares)
    lines += [f"K{index} L{a} L{b} {k:.6f}" for index, (a, b, k) in enumerate(network.couplings)]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def spread_lines(node, shares):
    """A return spread along the band: the sensed current enters the first node and each other node's
    share is carried over to it, and the return sees the shares' weighted potential."""
    (first, _), rest = shares[0], shares[1:]
    terms = [f"{share:.6g}*v({other},{first})" for other, share in rest]
    lines = [f"V{node}_sense {node} {node}_m 0", f"B{node} {node}_m {first} v = " + terms[0]]
    lines += [f"+ + {term}" for term in terms[1:]]
    lines += [f"F{node}_{other} {first} {other} V{node}_sense {share:.6g}" for other, share in rest]
    return lines
