"""Distributed amplifier core layout"""

import json
import math
import os
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/da_core.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0),
    "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0),
    "TV2": (133, 0), "TM2": (134, 0), "MIM": (36, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
CUTS = ["V1", "V2", "V3", "V4", "TV1", "TV2"]

# Cut size, space across x and across y, and the inset that meets both metals' enclosure; an array
# of more than three rows and columns needs the wider space in one direction only (V1.b1, Vn.b1)
VIA_RULES = {"V1": (0.19, 0.22, 0.29, 0.05), "V2": (0.19, 0.22, 0.29, 0.05), "V3": (0.19, 0.22, 0.29, 0.05),
             "V4": (0.19, 0.22, 0.29, 0.05), "TV1": (0.42, 0.42, 0.42, 0.42), "TV2": (0.9, 1.06, 1.06, 0.5)}

GRID = 0.005
MIM_MAX_AREA = 5625.0  # um2 for one MIM device (MIM.g)

# Finger geometry of the kit's nmos PCell
PITCH = 0.51
STRIP_CENTRE = 0.15
FINGER_CENTRE = 0.405
ROW_END = 0.3
DUMMY_GAP = 0.21

# Strip floorplan, in um
BAND = 4.0          # vss band along the gate edge
WALL = 1.2          # substrate-tie wall beside each device column
BAND_TIE = 1.0      # substrate tie under the middle of the vss band, along each device column (LU.b)
GATE_BUS = 1.6      # gate bus depth below or above a row
LOWER_BUS = 1.0     # M1's gate bus depth away from its tap, less wiring on g
UPPER_BUS = 0.51    # M2's gate bus depth, just enclosing its contacts
ROW_GAP = 1.5       # lower row top to upper row bottom, across the x bus
TAP = 6.0           # width of the g and d taps
CROSSING = 2.0      # width of a g tap where it crosses the vss band
DRAIN_RUN = 2.0     # TopMetal2 from the drain collector to the edge, at its least width
STACK = 2.2         # side of a via stack from a plate to the wiring
CAP_GAP = 1.9       # between MIM edges, for the top plates' TopMetal1 space
ARM_GAP = 1.5       # from an arm capacitor's bottom plate to the next block
M1_WIDE_SPACE = 0.22    # Metal1 space beside a line wider than 0.3 um on a run over 1.0 um (M1.e)
TM1_SPACE = 1.64    # TopMetal1 space (TM1.b)
TM2_WIDE_SPACE = 5.0    # TopMetal2 space beside wide metal on a long run (TM2.bR)
M5_SPACE = 0.6      # Metal5 beside a wide plate, past its wide-metal space
PLANE_BRIDGE_PITCH = 40.0   # slit along the plane, bridged this often
PLANE_BRIDGE = 6.0
SNUBBER_OFFSET = 3.5    # from the middle of M2's gate bus to the snubber rsil's right edge
VDD_TRACK = 2.0     # width of the clamp's supply track along the strip
VDD_RISER = 1.0     # width of its risers at the cascode bias and at the clamp
FEED_RISE = 12.0    # the clamp feed's lower contact above the cascode bias's vdd pad


class LayoutError(Exception):
    pass


def progress(text):
    print(f"da_core layout: {text}", flush=True)


def snap(value):
    return round(value / GRID) * GRID


# Netlists

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise LayoutError(f"cannot read the value {text!r}")
    return float(match[1]) * UNITS.get(match[2], 1.0)


class Element:
    def __init__(self, name, nodes, model, params):
        self.name, self.nodes, self.model, self.params = name, nodes, model.lower(), params

    def um(self, key):
        return snap(number(self.params[key]) * 1e6)

    def __repr__(self):
        return f"{self.name} {' '.join(self.nodes)} {self.model}"


def read_circuits(folder):
    """{subcircuit: (ports, [Element])} from every deck in folder."""
    circuits = {}
    for path in sorted(folder.glob("*.sp")):
        lines = []
        for raw in path.read_text().splitlines()[1:]:
            line = raw.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                current = (words[2:], [])
                circuits[words[1].lower()] = current
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and not words[0].startswith("."):
                if words[0][0].lower() != "x":
                    current[1].append(Element(words[0], words[1:3], "ideal", {}))
                    continue
                params = dict(word.split("=", 1) for word in words if "=" in word)
                positional = [word for word in words if "=" not in word]
                current[1].append(Element(positional[0], positional[1:-1], positional[-1], params))
    return circuits


def only(items, what):
    if len(items) != 1:
        raise LayoutError(f"expected one {what}, found {len(items)}: {items}")
    return items[0]


def between(elements, model, a, b):
    return [e for e in elements if e.model == model and {a, b} == set(e.nodes[:2])]


class CellPlan:
    """The drawn roles of one gain cell's devices, found by their nets."""

    def __init__(self, ports, elements):
        gate, drain, vg2, vss = ports
        for element in elements:
            if element.model not in ("sg13_lv_nmos", "rsil", "rppd", "cap_cmim"):
                raise LayoutError(f"da_cell: {element} has no layout; estimated wire loads leave the schematic once drawn")
        mos = [e for e in elements if e.model == "sg13_lv_nmos"]
        self.m1 = only([e for e in mos if e.nodes[1] == gate], "transistor gated by g")
        self.m2 = only([e for e in mos if e.nodes[0] == drain], "transistor draining into d")
        self.x = self.m1.nodes[0]
        if self.m2.nodes[2] != self.x:
            raise LayoutError("M2's source is not M1's drain")
        self.source = self.m1.nodes[2]
        self.degeneration = self.source_cap = None
        if self.source != vss:
            self.degeneration = only(between(elements, "rppd", self.source, vss), "source resistor")
            self.source_cap = only(between(elements, "cap_cmim", self.source, vss), "source capacitor")
        self.rgx = only([e for e in elements if e.model == "rsil" and vg2 in e.nodes[:2]], "Rgx")
        self.gate2 = [n for n in self.rgx.nodes[:2] if n != vg2][0]
        # Accept the local bypass on gate2 or, ahead of Rgx, on vg2, which is drawn in the same place
        bypasses = between(elements, "cap_cmim", self.gate2, vss) + between(elements, "cap_cmim", vg2, vss)
        self.local_bypass = only(bypasses, "local bypass on gate2 or vg2")
        self.local_net = self.gate2 if self.gate2 in self.local_bypass.nodes[:2] else vg2
        self.stopper = self.snubber = self.snubber_cap = None
        if self.m2.nodes[1] != self.gate2:
            self.stopper = only(between(elements, "rsil", self.gate2, self.m2.nodes[1]), "M2 gate resistor")
            snubbers = [e for e in elements if e.model == "rsil" and self.m2.nodes[1] in e.nodes[:2] and e is not self.stopper]
            if snubbers:
                self.snubber = only(snubbers, "snubber resistor on M2's gate")
                node = [n for n in self.snubber.nodes[:2] if n != self.m2.nodes[1]][0]
                self.snubber_cap = only(between(elements, "cap_cmim", node, vss), "snubber capacitor")
        used = {id(e) for e in (self.m1, self.m2, self.degeneration, self.source_cap, self.rgx, self.local_bypass,
                                self.stopper, self.snubber, self.snubber_cap) if e}
        rest = [e for e in elements if id(e) not in used]
        if rest:
            raise LayoutError(f"da_cell: no place for {rest}")


class MirrorPlan:
    def __init__(self, ports, elements):
        ibias, vg2, gbias, vss = ports
        mos = [e for e in elements if e.model == "sg13_lv_nmos"]
        self.m1 = only([e for e in mos if e.nodes[1] == ibias], "replica M1")
        self.m2 = only([e for e in mos if e.nodes[1] == vg2], "replica M2")
        if self.m2.nodes[0] != ibias or self.m2.nodes[2] != self.m1.nodes[0]:
            raise LayoutError("mirror_bias: the replica is not a cascode from ibias")
        self.source = self.m1.nodes[2]
        self.degeneration = None
        if self.source != vss:
            self.degeneration = only(between(elements, "rppd", self.source, vss), "replica source resistor")
        self.cap = only(between(elements, "cap_cmim", ibias, vss), "ibias bypass")
        self.feed = only(between(elements, "rppd", ibias, gbias), "Rfeed")
        used = {id(e) for e in (self.m1, self.m2, self.degeneration, self.cap, self.feed) if e}
        rest = [e for e in elements if id(e) not in used]
        if rest:
            raise LayoutError(f"mirror_bias: no place for {rest}")


class CascodePlan:
    def __init__(self, ports, elements):
        vdd, vg2, vss = ports
        self.pullup = only(between(elements, "rppd", vdd, vg2), "vg2 pull-up")
        # Each cell's bypass hangs from the vg2 line behind its own damping resistor
        self.dampers = [e for e in elements if e.model == "rsil" and vg2 in e.nodes[:2]]
        self.bypasses = []
        for damper in self.dampers:
            node = [n for n in damper.nodes[:2] if n != vg2][0]
            self.bypasses.append(only(between(elements, "cap_cmim", node, vss), f"bypass behind {damper.name}"))
        diodes = [e for e in elements if e.model == "sg13_lv_nmos"]
        for diode in diodes:
            if diode.nodes[0] != diode.nodes[1]:
                raise LayoutError(f"cascode_bias: {diode} is not diode-connected")
        # Order the clamp from vg2 down to vss
        self.diodes, node = [], vg2
        while node != vss:
            self.diodes.append(only([d for d in diodes if d.nodes[0] == node], f"diode from {node}"))
            node = self.diodes[-1].nodes[2]
        if len(self.diodes) != len(diodes) or 2 * len(self.bypasses) + len(diodes) + 1 != len(elements):
            raise LayoutError("cascode_bias: devices left over")


class ClampPlan:
    """The bias input clamp: a stacked pair on ibias, its gate held up from ibias, and the comparator
    that pulls the gate down to a reference below ibias."""

    def __init__(self, ports, elements):
        ibias, vg2, vdd, vss = ports
        for element in elements:
            if element.model not in ("sg13_lv_nmos", "rhigh", "cap_cmim"):
                raise LayoutError(f"ibias_clamp: {element} has no layout")
        mos = [e for e in elements if e.model == "sg13_lv_nmos"]
        self.upper = only([e for e in mos if e.nodes[0] == ibias], "clamp transistor draining ibias")
        self.gate, self.mid = self.upper.nodes[1], self.upper.nodes[2]
        self.lower = only([e for e in mos if e.nodes[0] == self.mid], "clamp transistor under the upper one")
        if self.lower.nodes[1:3] != [self.gate, vss]:
            raise LayoutError("ibias_clamp: the clamp pair does not share its gate or does not end on vss")
        self.follower = only([e for e in mos if e.nodes[:2] == [vdd, ibias]], "follower from vdd gated by ibias")
        self.ref = self.follower.nodes[2]
        self.release = only([e for e in mos if e.nodes[1] == vg2], "release transistor gated by vg2")
        self.series = only([e for e in mos if e.nodes[1] == vdd and e.nodes[0] == self.release.nodes[2]],
                           "transistor gated by vdd under the release transistor")
        if self.release.nodes[0] != self.gate or self.series.nodes[2] != self.ref:
            raise LayoutError("ibias_clamp: the release path does not pull the clamp gate to the reference")
        self.reference = only(between(elements, "rhigh", self.ref, vss), "reference resistor")
        self.pullup = only(between(elements, "rhigh", ibias, self.gate), "clamp gate pull-up")
        self.speedup = only([e for e in elements if e.model == "cap_cmim" and e.nodes[:2] == [ibias, self.gate]],
                            "capacitor with its top plate on ibias and its bottom plate on the clamp gate")
        used = {id(e) for e in (self.upper, self.lower, self.follower, self.release, self.series, self.reference,
                                self.pullup, self.speedup)}
        rest = [e for e in elements if id(e) not in used]
        if rest:
            raise LayoutError(f"ibias_clamp: no place for {rest}")


class TerminationPlan:
    def __init__(self, ports, elements):
        line, vss = ports
        self.resistor = only([e for e in elements if e.model == "rppd" and line in e.nodes[:2]], "termination resistor")
        self.mid = [n for n in self.resistor.nodes[:2] if n != line][0]
        self.cap = only(between(elements, "cap_cmim", self.mid, vss), "termination block")
        if len(elements) != 2:
            raise LayoutError("termination: devices left over")


# Kit PCells, drawn by KLayout and copied into gdstk cells

class Kit:
    def __init__(self, library):
        # Load KLayout and the kit's PCell library only when drawing
        pcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
        sys.path[:0] = [str(pcells), str(pcells / "pycell4klayout-api/source/python")]
        import klayout.db
        import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

        self.library = library
        self.layout = klayout.db.Layout()
        self.cells = {}

    def cell(self, pcell, **params):
        name = pcell + "_" + "_".join(f"{key}{value}" for key, value in sorted(params.items()))
        name = re.sub(r"[^A-Za-z0-9_]", "p", name)
        if name in self.cells:
            return self.cells[name]
        drawn = self.layout.create_cell(pcell, "SG13_dev", {key: str(value) if key in "wl" else value for key, value in params.items()})
        if drawn is None:
            raise LayoutError(f"the kit has no PCell {pcell}")
        copy = gdstk.Cell(name)
        dbu = self.layout.dbu
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            shapes = drawn.begin_shapes_rec(index)
            while not shapes.at_end():
                shape, trans = shapes.shape(), shapes.trans()
                if shape.is_text():
                    point = trans * shape.text.trans.disp
                    copy.add(gdstk.Label(shape.text.string, (point.x * dbu, point.y * dbu), layer=info.layer, texttype=info.datatype))
                elif shape.is_box() or shape.is_polygon() or shape.is_path() or shape.is_simple_polygon():
                    polygon = shape.polygon.transformed(trans)
                    points = [(p.x * dbu, p.y * dbu) for p in polygon.each_point_hull()]
                    copy.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
                shapes.next()
        self.library.add(copy)
        self.cells[name] = copy
        return copy


def boxes(cell, layer):
    number, datatype = LAYERS[layer] if isinstance(layer, str) else layer
    found = []
    for polygon in cell.polygons:
        if polygon.layer == number and polygon.datatype == datatype:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return sorted(found, key=lambda box: (box[1], box[0]))


class Placed:
    """A kit cell placed with its origin at (x, y), turned by quarter turns."""

    def __init__(self, cell, x, y, turns=0):
        self.cell, self.x, self.y, self.turns = cell, snap(x), snap(y), turns

    def box(self, layer, index):
        x0, y0, x1, y1 = boxes(self.cell, layer)[index]
        corners = [(x0, y0), (x1, y1)]
        for _ in range(self.turns % 4):
            corners = [(-y, x) for x, y in corners]
        (ax, ay), (bx, by) = corners
        return (self.x + min(ax, bx), self.y + min(ay, by), self.x + max(ax, bx), self.y + max(ay, by))

    def moved(self, box):
        """A box of the cell, unturned, where this placement puts it."""
        return (self.x + box[0], self.y + box[1], self.x + box[2], self.y + box[3])


# Drawing

class Canvas:
    def __init__(self, cell):
        self.cell = cell
        self.drawn = {}

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID / 2 or y1 - y0 < GRID / 2:
            raise LayoutError(f"empty {layer} rectangle at ({x0}, {y0})")
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        self.drawn.setdefault(layer, []).append((x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def vias(self, cut, x0, y0, x1, y1, inset_x=None, inset_y=None):
        size, space_x, space_y, inset = VIA_RULES[cut]
        inset_x = inset if inset_x is None else inset_x
        inset_y = inset if inset_y is None else inset_y
        spans = []
        for low, high, margin, space in ((x0, x1, inset_x, space_x), (y0, y1, inset_y, space_y)):
            room = high - low - 2 * margin
            count = int(math.floor((room - size) / (size + space) + 1e-9)) + 1
            if count < 1:
                raise LayoutError(f"no room for {cut} in ({x0:.3f}, {y0:.3f}, {x1:.3f}, {y1:.3f})")
            start = (low + high) / 2 - (count * size + (count - 1) * space) / 2
            spans.append([snap(start + k * (size + space)) for k in range(count)])
        for x in spans[0]:
            for y in spans[1]:
                self.rect(cut, x, y, x + size, y + size)
        return len(spans[0]) * len(spans[1])

    def stack(self, low, high, x0, y0, x1, y1):
        """Metals low to high over one box, with cuts between each pair; the cut counts by layer."""
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last + 1):
            self.rect(METALS[level], x0, y0, x1, y1)
        return {CUTS[level]: self.vias(CUTS[level], x0, y0, x1, y1) for level in range(first, last)}

    def place(self, cell, x, y, turns=0):
        placed = Placed(cell, x, y, turns)
        self.cell.add(gdstk.Reference(cell, (placed.x, placed.y), rotation=turns * math.pi / 2))
        return placed

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.rect(layer, x, y, x + size, y + size)

    def label(self, text, metal, x, y):
        number, _ = LAYERS[metal]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=25))


def row_length(fingers):
    return PITCH * fingers + ROW_END


def mos(kit, element):
    fingers = int(number(element.params.get("ng", "1")))
    width = element.um("w")
    finger = snap(width / fingers)
    if abs(finger * fingers - width) > 1e-6:
        raise LayoutError(f"{element.name}: w={width} um does not split into {fingers} fingers on the grid")
    if element.um("l") != 0.13:
        raise LayoutError(f"{element.name}: the row geometry assumes l=0.13u")
    return kit.cell("nmos", w=f"{snap(width):g}u", l="0.13u", ng=fingers), finger, fingers


class Row:
    """One transistor row: fingers at the kit's pitch, a dummy at each end, a gate bus on one side.

    Strips of parity `over` reach an M2 strap through vias over the active area; the others
    run out of the active area on the side away from the gate to an M2 bus.
    """

    def __init__(self, canvas, kit, element, x, y, gate_side, over, ends=(True, True)):
        self.cell, self.finger, self.fingers = mos(kit, element)
        self.x, self.y, self.gate_side, self.over = snap(x), snap(y), gate_side, over
        self.length = row_length(self.fingers)
        self.top = self.y + self.finger
        self.canvas, self.kit = canvas, kit
        canvas.place(self.cell, self.x, self.y)
        self.dummy = kit.cell("nmos", w=f"{self.finger:g}u", l="0.13u", ng=1)
        self.dummies = [self.x - 2 * PITCH if ends[0] else None, self.x + self.length + DUMMY_GAP if ends[1] else None]
        for xd in self.dummies:
            if xd is not None:
                canvas.place(self.dummy, xd, self.y)

    def side(self, near, far):
        """The interval of y from near to far beyond the row's gate edge."""
        if self.gate_side == "bottom":
            return (self.y - far, self.y - near)
        return (self.top + near, self.top + far)

    def away(self, near, far):
        """The same beyond the other edge."""
        if self.gate_side == "bottom":
            return (self.top + near, self.top + far)
        return (self.y - far, self.y - near)

    def strip(self, j):
        return self.x + STRIP_CENTRE + PITCH * j

    def draw_gate(self, strap_span=None, depth=GATE_BUS, strap=True):
        """Poly heads, a contact on each finger, the Metal1 bus, and an M2 strap over strap_span (default all).

        A bus shallower than GATE_BUS keeps the full depth under the strap, for its vias.
        """
        c, x, right = self.canvas, self.x, self.x + self.length
        poly = self.side(0.18, 0.53)
        cont = self.side(0.30, 0.46)
        # Give each finger its own poly head, which has less fringe to the substrate than a poly bus
        for i in range(self.fingers):
            centre = x + FINGER_CENTRE + PITCH * i
            c.rect("GatPoly", centre - 0.15, poly[0], centre + 0.15, poly[1])
            c.rect("Cont", centre - 0.08, cont[0], centre + 0.08, cont[1])
        bus = self.side(0.25, depth)
        c.rect("M1", x + 0.245, bus[0], right - 0.245, bus[1])
        full = self.side(0.25, GATE_BUS)
        self.gate_m1 = (x + 0.245, full[0], right - 0.245, full[1])
        if not strap:
            return
        band = self.side(0.6, GATE_BUS)
        low, high = strap_span or (x + 0.245, right - 0.245)
        low, high = max(low, x + 0.245), min(high, right - 0.245)
        c.rect("M1", low, full[0], high, full[1])
        self.gate_strap = (low, band[0], high, band[1])
        c.rect("M2", *self.gate_strap)
        c.vias("V1", *self.gate_strap)

    def draw_gate_exit(self, reach):
        """Carry the Metal1 bus past the end dummy to an M2 pad ending at reach."""
        c, right = self.canvas, self.x + self.length
        bus = self.side(0.25, GATE_BUS)
        c.rect("M1", right - 0.245, bus[0], reach, bus[1])
        self.gate_strap = (right + 0.2, bus[0], reach, bus[1])
        c.rect("M2", *self.gate_strap)
        c.vias("V1", *self.gate_strap)

    def draw_over(self):
        """Vias on the over strips, and the extent of the M2 strap that the caller draws over them."""
        c = self.canvas
        low, high = self.y + 0.2, self.top - 0.2
        count = max(1, int(math.floor((high - low - 0.19) / 0.41 + 1e-9)) + 1)
        first = snap((low + high) / 2 - (count * 0.19 + (count - 1) * 0.22) / 2)
        self.over_strips = 0
        for j in range(self.over, self.fingers + 1, 2):
            centre = self.strip(j)
            c.rect("M1", centre - 0.105, first - 0.05, centre + 0.105, first + count * 0.41 - 0.22 + 0.05)
            for k in range(count):
                c.square("V1", centre - 0.095, first + 0.41 * k, 0.19)
            self.over_strips += 1
        self.over_vias = count
        self.over_strap = (self.x, self.y + 0.15, self.x + self.length, self.top - 0.15)

    def draw_out(self):
        """Run the other strips out of the active area to an M2 bus."""
        c = self.canvas
        strip = self.away(0.0, 0.9)
        pad = self.away(0.605, 0.895)
        via = self.away(0.655, 0.845)
        for j in range(1 - self.over, self.fingers + 1, 2):
            centre = self.strip(j)
            c.rect("M1", centre - 0.08, strip[0], centre + 0.08, strip[1])
            c.rect("M1", centre - 0.105, pad[0], centre + 0.105, pad[1])
            c.square("V1", centre - 0.095, via[0], 0.19)
        bus = self.away(0.4, 1.1)
        self.out_bus = (self.x, bus[0], self.x + self.length, bus[1])

    def draw_over_stack(self, top):
        """Via stacks on the over strips from Metal1 up to metal top, each on a narrow pad over its strip."""
        c = self.canvas
        low, high = self.y + 0.2, self.top - 0.2
        count = max(1, int(math.floor((high - low - 0.19) / 0.41 + 1e-9)) + 1)
        first = snap((low + high) / 2 - (count * 0.19 + (count - 1) * 0.22) / 2)
        pad = (first - 0.05, first + count * 0.41 - 0.22 + 0.05)
        self.stack_cuts, self.stack_strips = {"V1": 0}, 0
        for j in range(self.over, self.fingers + 1, 2):
            centre = self.strip(j)
            c.rect("M1", centre - 0.105, pad[0], centre + 0.105, pad[1])
            for k in range(count):
                c.square("V1", centre - 0.095, first + 0.41 * k, 0.19)
            self.stack_cuts["V1"] += count
            self.stack_strips += 1
            for level in range(1, METALS.index(top) + 1):
                c.rect(METALS[level], centre - 0.13, pad[0], centre + 0.13, pad[1])
                if level > 1:
                    cut = CUTS[level - 1]
                    self.stack_cuts[cut] = self.stack_cuts.get(cut, 0) + c.vias(cut, centre - 0.13, pad[0], centre + 0.13, pad[1], inset_x=0.035)
        self.stack_span = pad

    def draw_dummies(self, left_wall, right_wall, tie="gate"):
        """Tie both dummies' gates, sources and drains to the walls on Metal1, the gates on the tie side."""
        c = self.canvas
        edge = self.side if tie == "gate" else self.away
        pad = edge(0.18, 0.53)
        cont = edge(0.30, 0.46)
        link = edge(0.25, 0.51)
        for xd, wall in zip(self.dummies, (left_wall, right_wall)):
            if xd is None:
                continue
            c.rect("GatPoly", xd + 0.25, pad[0], xd + 0.56, pad[1])
            c.rect("Cont", xd + 0.325, cont[0], xd + 0.485, cont[1])
            if wall < xd:
                c.rect("M1", wall, link[0], xd + 0.535, link[1])
                c.rect("M1", wall, self.y, xd + 0.74, self.top)
            else:
                c.rect("M1", xd + 0.275, link[0], wall, link[1])
                c.rect("M1", xd + 0.07, self.y, wall, self.top)


def ptap(canvas, kit, x0, y0, x1, y1):
    width, length = snap(x1 - x0), snap(y1 - y0)
    canvas.place(kit.cell("ptap1", w=f"{width:g}u", l=f"{length:g}u"), x0, y0)


class Column:
    """M1 below M2 with their straps, dummies, substrate-tie walls and a substrate tie under the vss band.

    The lower row's gate bus faces the gate edge and its sources reach an over-active strap.
    Its drains and the upper row's sources meet on the x bus between the rows. The upper row's
    gate bus is on top, and its drains rise in via stacks to a Metal5 collector over the row.
    With gate_exit the upper gate bus runs out to the right; otherwise the caller feeds it.
    """

    def __init__(self, canvas, kit, lower, upper, x0, a1, source_is_vss, gate_exit=False, wide_source=False):
        c = self.canvas = canvas
        self.x0 = x0
        x = x0 + WALL + 1.4
        self.lower = Row(c, kit, lower, x, a1, "bottom", over=0)
        self.g_centre = snap(x + self.lower.length / 2)
        self.lower.draw_gate((self.g_centre - TAP / 2, self.g_centre + TAP / 2), depth=LOWER_BUS)
        self.lower.draw_over()
        self.lower.draw_out()
        a2 = self.lower.top + ROW_GAP
        self.upper = Row(c, kit, upper, x, a2, "top", over=1)
        self.upper.draw_gate(depth=UPPER_BUS, strap=False)
        self.upper.draw_out()
        longest = max(self.lower.length, self.upper.length)
        self.wall_right = snap(x + longest + DUMMY_GAP + 0.81 + 1.9)
        self.right = self.wall_right + WALL

        # Drain stacks to a Metal5 collector over the row, clear of the gate bus
        self.upper.draw_over_stack("M4")
        low, high = self.upper.stack_span
        self.d_plane = (x, snap(low - 0.05), x + self.upper.length, snap(high + 0.05))
        c.rect("M5", *self.d_plane)
        self.upper.stack_cuts["V4"] = 0
        for j in range(self.upper.over, self.upper.fingers + 1, 2):
            centre = self.upper.strip(j)
            self.upper.stack_cuts["V4"] += c.vias("V4", centre - 0.13, low, centre + 0.13, high, inset_x=0.035)
        self.d_centre = snap(x + self.upper.length / 2)
        self.gate2_y = None
        if gate_exit:
            self.upper.draw_gate_exit(self.wall_right - M1_WIDE_SPACE)
            u = self.upper.gate_strap
            self.gate2_y = (u[1], u[3])
        self.top = snap(self.upper.top + GATE_BUS + 0.3)
        self.lower.draw_dummies(x0 + WALL, self.wall_right)
        self.upper.draw_dummies(x0 + WALL, self.wall_right, tie="away")

        # Substrate ties: a wall each side, and a tie under the vss band along the column, which keeps the
        # middle of a row longer than 40 um within 20 um of a tie (LU.b)
        tie_bottom = self.lower.gate_m1[1]
        for wall in (x0, self.wall_right):
            ptap(c, kit, wall + 0.1, tie_bottom, wall + WALL - 0.1, self.top - 0.2)
        ptap(c, kit, x0 + 0.1, BAND / 2 - BAND_TIE / 2, self.right - 0.1, BAND / 2 + BAND_TIE / 2)

        # x bus
        c.rect("M2", x, self.lower.out_bus[1], x + longest, self.lower.out_bus[3])

        # Gate bus reaches Metal2 and Metal3 only under the tap
        g = self.lower.gate_strap
        self.g_strap = g
        c.rect("M3", *g)
        c.vias("V2", *g)

        # Source strap
        s = self.lower.over_strap
        start, end = (x0, self.right) if source_is_vss else (x - 0.2, self.right + 1.0)
        # Stop Metal4 at the x bus, whose coupling to s and d it would add
        self.source_m4 = (start, s[1], end, self.lower.out_bus[1])
        for metal in ("M2", "M3"):
            c.rect(metal, start, s[1], end, s[3])
        c.rect("M4", *self.source_m4)
        self.source_cuts = {cut: c.vias(cut, x, s[1], x + self.lower.length, s[3]) for cut in ("V2", "V3")}
        if wide_source and not source_is_vss:
            # a Metal5 layer over Metal4 keeps the strap's DC current density at two thirds of its limit
            c.rect("M5", *self.source_m4)
            self.source_cuts["V4"] = c.vias("V4", x, self.source_m4[1], x + self.lower.length, self.source_m4[3])
        self.source_strap = (start, s[1], end, s[3])

        # Walls on Metal1 to Metal4, open on the right where straps leave
        for metal in ("M1", "M2", "M3", "M4"):
            c.rect(metal, x0, 0, x0 + WALL, self.top)
        right_gaps = {"M1": [], "M2": [], "M3": [], "M4": []}
        if gate_exit:
            right_gaps["M2"].append((self.gate2_y[0] - 0.3, self.top + 1))
        if not source_is_vss:
            for metal in ("M2", "M3"):
                right_gaps[metal].append((s[1] - 0.3, s[3] + 0.3))
            right_gaps["M4"].append((self.source_m4[1] - 0.3, self.source_m4[3] + 0.3))
        pieces = {}
        for metal, gaps in right_gaps.items():
            y, pieces[metal] = 0.0, []
            for low, high in sorted(gaps) + [(self.top, self.top)]:
                if min(low, self.top) - y > 0.5:
                    pieces[metal].append((y, min(low, self.top)))
                    c.rect(metal, self.wall_right, y, self.right, min(low, self.top))
                y = max(y, high)
        self.wall_pieces = {x0: {metal: [(0.0, self.top)] for metal in right_gaps}, self.wall_right: pieces}
        for level in range(3):
            for low, high in pieces[METALS[level]]:
                for upper_low, upper_high in pieces[METALS[level + 1]]:
                    y0, y1 = max(low, upper_low, BAND + 0.2), min(high, upper_high)
                    if y1 - y0 > 0.5:
                        c.vias(CUTS[level], self.wall_right, y0, self.right, y1)
        for level in range(3):
            c.vias(CUTS[level], x0, BAND + 0.2, x0 + WALL, self.top)


class PortPlan:
    """Port blocks and m-derived arm capacitors drawn in da_core itself."""

    def __init__(self, ports, elements):
        caps = [e for e in elements if e.model == "cap_cmim"]
        self.port_in = only([e for e in caps if e.nodes[0] == "rfin"], "port block with its top plate on rfin")
        self.port_out = only([e for e in caps if e.nodes[0] == "rfout"], "port block with its top plate on rfout")
        self.gin, self.dout = self.port_in.nodes[1], self.port_out.nodes[1]
        self.arms = {}
        for end in ("gend", "dend"):
            self.arms[end] = only([e for e in caps if e.nodes[:2] == [f"{end}_arm", "vss"]], f"arm capacitor from {end}_arm to vss")
        used = {id(e) for e in [self.port_in, self.port_out, *self.arms.values()]}
        rest = [e for e in caps if id(e) not in used]
        if rest:
            raise LayoutError(f"da_core: no place for {rest}")


# Kit names of the drawn layers, as the ground and wire records give them
KIT_NAMES = {"M1": "Metal1", "M2": "Metal2", "M3": "Metal3", "M4": "Metal4", "M5": "Metal5", "TM1": "TopMetal1",
             "TM2": "TopMetal2", "V1": "Via1", "V2": "Via2", "V3": "Via3", "V4": "Via4", "TV1": "TopVia1", "TV2": "TopVia2"}


class Record:
    """The drawn ground and the wires that carry DC, written beside the GDS."""

    def __init__(self):
        self.band, self.cuts, self.plane, self.returns, self.pins = [], [], [], [], []
        self.wires, self.wire_cuts = [], []

    def band_rect(self, layer, box):
        self.band.append({"layer": KIT_NAMES[layer], "box": [round(v, 4) for v in box]})

    def band_cuts(self, layer, box, count):
        if count:
            self.cuts.append({"layer": KIT_NAMES[layer], "box": [round(v, 4) for v in box], "count": count})

    def ground_return(self, name, x0, x1, path=(), pin=None, substrate=()):
        """A return reaching the band between x0 and x1 through the pieces of path, or a pin of its own;
        substrate lists the MIM plates (w, l in um) whose capacitance reaches it through the substrate."""
        entry = {"name": name, "x": [round(x0, 4), round(x1, 4)], "path": list(path)}
        if pin is not None:
            entry["pin"] = [round(v, 4) for v in pin]
        if substrate:
            entry["substrate"] = [{"w": round(w, 4), "l": round(l, 4)} for w, l in substrate]
        self.returns.append(entry)

    def extend_return(self, name, path):
        only([entry for entry in self.returns if entry["name"] == name], f"return {name}")["path"] += list(path)

    def wire(self, name, layer, width, load, share=1.0):
        self.wires.append({"name": name, "layer": KIT_NAMES.get(layer, layer), "width": round(width, 4), "load": load, "share": share})

    def wire_cut(self, name, layer, count, load, share=1.0):
        self.wire_cuts.append({"name": name, "layer": KIT_NAMES.get(layer, layer), "count": count, "load": load, "share": share})

    def write(self, folder, extent):
        ground = {"cell": "da_core", "unit": "um", "extent": [round(v, 4) for v in extent], "band": self.band,
                  "cuts": self.cuts, "plane": self.plane, "returns": self.returns, "pins": self.pins}
        (folder / "da_core.ground.json").write_text(json.dumps(ground, indent=1) + "\n")
        wires = {"cell": "da_core", "unit": "um", "wires": self.wires, "cuts": self.wire_cuts}
        (folder / "da_core.wires.json").write_text(json.dumps(wires, indent=1) + "\n")


def piece(layers, box, direction, to="lower", cuts=None):
    """One conductor of a return's path to the band's lower metals or to the plane over them: a box on the
    metals from layers[0] to layers[1], carrying current along y or z, behind the cuts that reach it."""
    return {"layers": [KIT_NAMES[layer] for layer in layers], "box": [round(v, 4) for v in box],
            "direction": direction, "to": to, "cuts": {KIT_NAMES[cut]: count for cut, count in (cuts or {}).items()}}


class Strip:
    """The core drawn left to right along the vss band, its rows under a TopMetal2 ground plane."""

    def __init__(self, canvas, kit, circuits):
        self.c, self.kit, self.circuits = canvas, kit, circuits
        self.cell_plan = CellPlan(*circuits["da_cell"])
        self.mirror_plan = MirrorPlan(*circuits["mirror_bias"])
        self.cascode_plan = CascodePlan(*circuits["cascode_bias"])
        self.clamp_plan = ClampPlan(*circuits["ibias_clamp"])
        self.termination_plan = TerminationPlan(*circuits["termination"])
        self.core_ports, core = circuits["da_core"]
        self.port_plan = PortPlan(self.core_ports, core)
        self.instances = {e.name.lower(): e for e in core}
        self.record = Record()
        self.crossings, self.open_band, self.pins, self.cells = [], [], [], {}
        self.supply_ends = []
        self.a1 = snap(BAND + 1.4 + GATE_BUS)
        self.cap_bottom = snap(BAND + 0.21 + 0.6 + 0.2)
        caps = [self.mirror_plan.cap] + self.cascode_plan.bypasses
        if self.cell_plan.source_cap:
            caps.append(self.cell_plan.source_cap)
        self.cap_height = max(e.um("l") for e in caps)

        # Local bypass over the gain cell's rows, its top plate on the gate2 strap at M2's gate resistor
        plan = self.cell_plan
        m1_fingers, m2_fingers = (int(number(e.params.get("ng", "1"))) for e in (plan.m1, plan.m2))
        row_top = self.a1 + plan.m1.um("w") / m1_fingers + ROW_GAP + plan.m2.um("w") / m2_fingers
        longest = max(row_length(m1_fingers), row_length(m2_fingers))
        self.column_width = snap(WALL + 1.4 + longest + DUMMY_GAP + 0.81 + 1.9 + WALL)
        self.strap_y = snap(self.stopper_centre(row_top))
        self.local_y = snap(self.strap_y - 0.5 + STACK + 1.11)

        # M2's gate snubber: its rsil stands on the gate bus left of Rgd, its MIM over the row's left half
        if plan.snubber:
            d_offset = WALL + 1.4 + row_length(m2_fingers) / 2
            self.snubber_x = snap(-SNUBBER_OFFSET - plan.snubber.um("w"))
            right = d_offset + self.snubber_x - 0.1 - 1.11
            self.snubber_w = snap(right - 0.6)
            area = plan.snubber_cap.um("w") * plan.snubber_cap.um("l")
            self.snubber_l = snap(area / self.snubber_w)
            self.snubber_y = snap(row_top + 1.3)
            self.local_y = max(self.local_y, snap(self.snubber_y + self.snubber_l + CAP_GAP))
        area = plan.local_bypass.um("w") * plan.local_bypass.um("l")
        self.local_w = snap(self.column_width - 1.2)
        self.local_l = snap(area / self.local_w)
        cell = self.kit.cell("cmim", w=f"{self.local_w:g}u", l=f"{self.local_l:g}u")
        clear = max(0.6, boxes(cell, "TM1")[0][3] - boxes(cell, "MIM")[0][3] + TM1_SPACE) + 0.05
        stitch_top = self.local_y + self.local_l + clear + STACK + 0.1
        top = max(self.cap_bottom + self.cap_height + 0.6, stitch_top)
        self.vg2_y = snap(top + 0.3 + STACK / 2)
        self.height = snap(self.vg2_y + STACK / 2 + 0.5)

    def stopper_centre(self, row_top):
        """Height of the gate2 strap, on the far contact of M2's gate resistor standing on the gate bus."""
        if not self.cell_plan.stopper:
            return row_top + UPPER_BUS + 0.75
        cell = self.resistor(self.cell_plan.stopper)
        head = min(box[1] for box in boxes(cell, "GatPoly"))
        far = boxes(cell, "M1")[1]
        return row_top + 0.53 + 0.3 - head + (far[1] + far[3]) / 2

    # Capacitors

    def cmim(self, element, x, w=None, l=None, y=None, tie=True):
        w = element.um("w") if w is None else w
        l = element.um("l") if l is None else l
        if w * l > MIM_MAX_AREA:
            raise LayoutError(f"{element.name}: {w} x {l} um is over the MIM area limit")
        placed = self.c.place(self.kit.cell("cmim", w=f"{w:g}u", l=f"{l:g}u"), x, self.cap_bottom if y is None else y)
        if tie:
            self.tie_plate(placed)
        return placed

    def tie_plate(self, placed):
        """Join the bottom plate (Metal5, vss) to the band below it."""
        m5 = placed.box("M5", 0)
        self.c.rect("M5", m5[0], 0.4, m5[2], m5[1] + 0.1)
        return m5[0], m5[2]

    def stitch_plate(self, placed, side, avoid=()):
        """Bottom plate (Metal5, vss) up to the TopMetal2 plane over its top or bottom edge, clear of avoid;
    the box from the stitch's first TopMetal1 piece to its last, and its cut counts."""
        c = self.c
        m5, mim, plate = placed.box("M5", 0), placed.box("MIM", 0), placed.box("TM1", 0)
        if side == "top":
            y0 = snap(max(mim[3] + 0.6, plate[3] + TM1_SPACE) + 0.05)
            c.rect("M5", m5[0], m5[3] - 0.1, m5[2], y0 + STACK + 0.1)
        else:
            y0 = snap(min(mim[1] - 0.6, plate[1] - TM1_SPACE) - 0.05 - STACK)
            c.rect("M5", m5[0], y0 - 0.1, m5[2], m5[1] + 0.1)
        cuts, drawn = {"TV1": 0, "TV2": 0}, []
        for x0, x1 in spans_between(m5[0] + 0.3, m5[2] - 0.3, avoid):
            if x1 - x0 < 2.0:
                continue
            drawn.append(c.rect("TM1", x0, y0, x1, y0 + STACK))
            for cut in cuts:
                cuts[cut] += c.vias(cut, x0, y0, x1, y0 + STACK)
        if not all(cuts.values()):
            raise LayoutError(f"no room to stitch the plate at ({m5[0]:.1f}, {y0:.1f}) to the plane")
        return (drawn[0][0], y0, drawn[-1][2], y0 + STACK), cuts

    def top_plate_stack(self, placed, x0, y0, low):
        """A via stack from the top plate (TopMetal1) down to metal low, in a box at (x0, y0) beside the plate."""
        c = self.c
        x1, y1 = x0 + STACK, y0 + STACK
        c.stack(low, "M5", x0, y0, x1, y1)
        c.vias("TV1", x0, y0, x1, y1)
        px0, py0, px1, py1 = placed.box("TM1", 0)
        if x1 < px0:
            c.rect("TM1", x0, y0, px0 + 2, y1)
        elif x0 > px1:
            c.rect("TM1", px1 - 2, y0, x1, y1)
        elif y0 > py1:
            c.rect("TM1", x0, py1 - 2, x1, y1)
        else:
            c.rect("TM1", x0, y0, x1, py0 + 2)

    # Blocks

    def resistor(self, element):
        bends = int(number(element.params.get("b", "0")))
        return self.kit.cell(element.model, w=f"{element.um('w'):g}u", l=f"{element.um('l'):g}u", b=bends)

    def contact_vias(self, box):
        """Via1 on a resistor contact strip, widening Metal1 to 0.5 um where it is thinner."""
        x0, y0, x1, y1 = box
        if y1 - y0 < 0.5:
            grow = (0.5 - (y1 - y0)) / 2
            y0, y1 = y0 - grow, y1 + grow
        if x1 - x0 < 0.5:
            grow = (0.5 - (x1 - x0)) / 2
            x0, x1 = x0 - grow, x1 + grow
        self.c.rect("M1", x0, y0, x1, y1)
        self.c.rect("M2", x0, y0, x1, y1)
        self.contact_count = self.c.vias("V1", x0, y0, x1, y1)
        return (x0, y0, x1, y1)

    def degeneration(self, column, element, x, load):
        """A source resistor laid along the band, its far contact on the band's Metal1."""
        c, record = self.c, self.record
        cell = self.resistor(element)
        resistor = c.place(cell, x, BAND + 0.43)
        near = self.contact_vias(resistor.box("M1", 1))
        record.wire_cut(f"{load} degeneration contact Via1", "V1", self.contact_count, load)
        # the head's contact is one bar, rated as the square contacts that its length would hold
        head = [box for box in boxes(cell, "Cont") if box[1] < 0][0]
        contacts = int((head[2] - head[0] + 0.18) / (0.16 + 0.18))
        record.wire_cut(f"{load} degeneration head contacts", "Cont", contacts, load)
        record.wire(f"{load} degeneration rppd", "rppd", element.um("w"), load)
        right = resistor.box("M1", 1)[2]
        s = column.source_strap
        m4 = column.source_m4
        c.rect("M2", s[2] - 0.5, min(near[1], s[1]), right, max(near[3], s[3]))
        c.rect("M3", s[2] - 0.5, s[1], right, s[3])
        c.rect("M4", m4[2] - 0.5, m4[1], right, m4[3])
        for cut in ("V2", "V3"):
            record.wire_cut(f"{load} degeneration link {KIT_NAMES[cut]}", cut, c.vias(cut, s[2], s[1], right, s[3]), load)
        column.source_m4 = (m4[0], m4[1], right, m4[3])
        return right

    def cell_wires(self, column, load):
        """The DC path of one gain cell, from its drain tap to its source strap, in the wire record."""
        record = self.record
        upper, lower = column.upper, column.lower
        record.wire(f"{load} drain collector", "M5", column.d_plane[3] - column.d_plane[1], load, 0.5)
        for cut, count in upper.stack_cuts.items():
            record.wire_cut(f"{load} drain stacks {KIT_NAMES[cut]}", cut, count, load)
        strips = min(upper.stack_strips, lower.over_strips)
        record.wire(f"{load} drain stack pads", "M2", 0.26, load, 1 / upper.stack_strips)
        record.wire(f"{load} source and drain strips", "M1", 0.16, load, 1 / strips)
        for row, name in ((lower, "M1"), (upper, "M2")):
            contacts = len(boxes(row.cell, "Cont")) // (row.fingers + 1)
            record.wire_cut(f"{load} {name} strip contacts", "Cont", contacts, load, 1 / strips)
        record.wire_cut(f"{load} source strips Via1", "V1", lower.over_vias * lower.over_strips, load)
        strap, m4 = column.source_strap, column.source_m4
        widths = {"M2": strap[3] - strap[1], "M3": strap[3] - strap[1], "M4": m4[3] - m4[1], "M5": m4[3] - m4[1]}
        for metal, width in widths.items():
            record.wire(f"{load} source strap {KIT_NAMES[metal]}", metal, width, load, round(width / sum(widths.values()), 4))
        for cut, count in column.source_cuts.items():
            record.wire_cut(f"{load} source strap {KIT_NAMES[cut]}", cut, count, load)

    def column_walls(self, column, top):
        """Carry both substrate-tie walls up to top on Metal3 to Metal5, so the plate over the rows meets them."""
        c = self.c
        m4 = column.source_m4
        for wall in (column.x0, column.wall_right):
            # leave the source strap's Metal5 its way out through the right wall
            for low, high in ([(BAND - 0.5, m4[1] - 0.3), (m4[3] + 0.3, top)] if wall == column.wall_right else [(BAND - 0.5, top)]):
                c.rect("M5", wall, low, wall + WALL, high)
            for metal in ("M3", "M4"):
                c.rect(metal, wall, column.top - 1.0, wall + WALL, top)
            c.vias("V3", wall, column.top + 0.3, wall + WALL, top)
            c.vias("V4", wall, column.top + 0.3, wall + WALL, top)
            for low, high in column.wall_pieces[wall]["M4"]:
                if high - low > 1.0:
                    c.vias("V4", wall, max(low, BAND + 0.2), wall + WALL, min(high, column.top))

    def local_bypass(self, column, d, y_lo):
        """The 2 pF bypass over the rows; its top plate stacks onto the gate2 strap right at M2's gate resistor."""
        c, plan = self.c, self.cell_plan
        cap = self.cmim(plan.local_bypass, column.x0 + 0.6, self.local_w, self.local_l, y=self.local_y, tie=False)
        m5 = cap.box("M5", 0)
        self.column_walls(column, m5[1] + 0.5)
        avoid = [(d - DRAIN_RUN / 2 - TM2_WIDE_SPACE - 0.5, d + DRAIN_RUN / 2 + TM2_WIDE_SPACE + 0.5)]
        if plan.local_net == plan.gate2:
            self.top_plate_stack(cap, d - STACK / 2, y_lo, "M2")
        else:
            # a bypass wired ahead of Rgx reaches the vg2 line over its top edge, beside the drain tap
            stack_x = snap(d + DRAIN_RUN / 2 + TM2_WIDE_SPACE + 3.0)
            self.top_plate_stack(cap, stack_x, self.vg2_y - STACK / 2, "M2")
            avoid.append((stack_x - TM1_SPACE - 0.3, stack_x + STACK + TM1_SPACE + 0.3))
        return cap, m5, avoid

    def gate_snubber(self, column, d, row_top):
        """M2's gate snubber: its rsil on the gate bus, the MIM over the row reaching the left wall."""
        c, plan = self.c, self.cell_plan
        if column.d_plane[3] + 0.6 + 0.6 > self.snubber_y:
            raise LayoutError("the snubber's plate would reach the drain collector")
        cell = self.resistor(plan.snubber)
        head = min(box[1] for box in boxes(cell, "GatPoly"))
        rsil = c.place(cell, d + self.snubber_x, row_top + 0.53 + 0.3 - head)
        near = rsil.box("M1", 0)
        c.rect("M1", near[0], row_top + 0.25, near[2], near[3])
        far = self.contact_vias(rsil.box("M1", 1))
        stack_x = snap((far[0] + far[2]) / 2 - STACK / 2)
        cap = self.cmim(plan.snubber_cap, column.x0 + 0.6, self.snubber_w, self.snubber_l, y=self.snubber_y, tie=False)
        plate = cap.box("TM1", 0)
        if not plate[1] <= far[1] and far[1] + STACK <= plate[3]:
            raise LayoutError("the snubber's top plate does not reach its resistor's contact")
        self.top_plate_stack(cap, stack_x, far[1], "M2")
        return cap

    def gain_cell(self, x0, number):
        c, plan, record = self.c, self.cell_plan, self.record
        load = f"cell{number}"
        column = Column(c, self.kit, plan.m1, plan.m2, x0, self.a1, plan.source == "vss", wide_source=True)
        if abs(column.right - x0 - self.column_width) > GRID:
            raise LayoutError(f"gain cell {number}: column is {column.right - x0:.3f} um wide, {self.column_width:.3f} um planned")
        instance = self.instances[f"x{number}"]
        gate_net, drain_net = instance.nodes[0], instance.nodes[1]

        # Gate and drain taps
        g, d = column.g_centre, column.d_centre
        # Cross the vss band narrow, to keep g's coupling to it small
        c.rect("M3", g - CROSSING / 2, 0, g + CROSSING / 2, BAND + 0.5)
        self.crossings.append((g - CROSSING / 2, g + CROSSING / 2))
        c.rect("M3", g - TAP / 2, BAND + 0.5, g + TAP / 2, column.g_strap[3])
        c.label(gate_net, "M3", g, 0.5)
        # Lift the drain tap to TopMetal2 straight from the collector over the row
        rise = snap((column.d_plane[1] + column.d_plane[3]) / 2 - STACK / 2)
        tap_cuts = c.stack("M5", "TM2", d - TAP / 2, rise, d + TAP / 2, rise + STACK)
        c.rect("TM2", d - DRAIN_RUN / 2, rise, d + DRAIN_RUN / 2, self.height)
        c.label(drain_net, "TM2", d, self.height - 1.0)
        record.wire(f"{load} drain tap", "TM2", DRAIN_RUN, load)
        for cut, count in tap_cuts.items():
            record.wire_cut(f"{load} drain tap {KIT_NAMES[cut]}", cut, count, load)
        self.cell_wires(column, load)

        cursor = source_left = source_end = column.right + 1.0
        if plan.degeneration:
            source_end = self.degeneration(column, plan.degeneration, cursor, load)

        # M2 gate resistor standing on the middle of M2's gate bus, so the bus is fed at its middle
        row_top = column.upper.top
        if plan.stopper:
            width = plan.stopper.um("w")
            cell = self.resistor(plan.stopper)
            head = min(box[1] for box in boxes(cell, "GatPoly"))
            stopper = c.place(cell, d - width / 2, row_top + 0.53 + 0.3 - head)
            near = stopper.box("M1", 0)
            c.rect("M1", near[0], row_top + 0.25, near[2], near[3])
            far = self.contact_vias(stopper.box("M1", 1))
        else:
            far = (d - 1.0, row_top + UPPER_BUS + 0.5, d + 1.0, row_top + UPPER_BUS + 1.0)
            c.rect("M1", far[0], row_top + 0.25, far[2], far[3])
            c.rect("M2", *far)
            c.vias("V1", *far)
        gate_end = far[0]
        y_lo, y_hi = (far[1] + far[3]) / 2 - 0.5, (far[1] + far[3]) / 2 + 0.5
        if plan.snubber:
            self.gate_snubber(column, d, row_top)
        if abs((y_lo + y_hi) / 2 - self.strap_y) > GRID:
            raise LayoutError(f"gain cell {number}: the gate2 strap is at {(y_lo + y_hi) / 2:.3f} um, {self.strap_y:.3f} um planned")

        # Local bypass over the rows, on the walls and stitched to the plane over its top edge
        local, local_m5, avoid = self.local_bypass(column, d, y_lo)
        record.ground_return(f"{load}.local", x0, column.right, [
            piece(("M3", "M5"), (x0, BAND, x0 + WALL, local_m5[1]), "y"),
            piece(("M3", "M5"), (column.wall_right, BAND, column.right, local_m5[1]), "y")])
        record.ground_return(f"{load}.substrate", x0, column.right)

        # Source capacitor with its stack on the left, on the source strap's Metal4
        source_right = cursor
        if plan.source_cap:
            m4 = column.source_m4
            stack_y = (m4[1] + m4[3]) / 2 - STACK / 2
            cap = self.cmim(plan.source_cap, cursor + STACK + 0.21 + 0.6 + 0.3)
            self.top_plate_stack(cap, cursor, stack_y, "M4")
            c.rect("M4", m4[2], m4[1], cursor + STACK, m4[3])
            source_right = cap.box("M5", 0)[2]
            cursor = source_right + 1.0
        # Rs is wider than its capacitor and lands on the band past the plate's right edge, so the return runs
        # to its far contact. The pin stays at the middle of the plate's span.
        record.ground_return(f"{load}.source", source_left, max(source_right, source_end))

        # Rgx from the gate2 strap up, and the strap from M2's gate resistor to it
        rgx = c.place(self.resistor(plan.rgx), cursor + 0.5, (y_lo + y_hi) / 2 + 0.2)
        bottom = self.contact_vias(rgx.box("M1", 0))
        top = self.contact_vias(rgx.box("M1", 1))
        c.rect("M2", top[0], top[1], top[2], self.vg2_y)
        c.rect("M2", gate_end, y_lo, bottom[2], y_hi)
        cursor = bottom[2] + 1.0

        # vg2 bypass beside the cell, its damping rsil standing over it up to the vg2 line
        bypass_element = self.cascode_plan.bypasses[number - 1]
        bypass = self.cmim(bypass_element, cursor + 0.9)
        mim, plate = bypass.box("MIM", 0), bypass.box("M5", 0)
        damper_element = self.cascode_plan.dampers[number - 1]
        damper, width = self.resistor(damper_element), damper_element.um("w")
        # keep the stack under the lower contact clear of the bottom plate's Metal5
        stack_y = snap(plate[3] + M5_SPACE)
        resistor = c.place(damper, snap((mim[0] + mim[2] - width) / 2), stack_y + STACK - 0.05)
        low = self.contact_vias(resistor.box("M1", 0))
        high = self.contact_vias(resistor.box("M1", 1))
        if high[3] + 0.5 > self.vg2_y - 0.5:
            raise LayoutError(f"gain cell {number}: the vg2 bypass's damping resistor reaches the vg2 line")
        self.top_plate_stack(bypass, snap((low[0] + low[2]) / 2 - STACK / 2), low[3] - STACK, "M2")
        c.rect("M2", high[0], high[1], high[2], self.vg2_y)
        record.ground_return(f"{load}.vg2", plate[0], plate[2])
        self.pin_vss((source_left + source_right) / 2, BAND / 2)
        self.cells[number] = {"span": (x0, plate[2]), "local": local, "avoid": avoid, "column": column, "d": d}
        return snap(plate[2] + 1.0)

    def termination(self, x0, line_net, at_top):
        """50 ohm rppd and its DC block, split into MIM devices under the area limit."""
        c, plan = self.c, self.termination_plan
        length = plan.resistor.um("l")
        y0 = self.height - 2.0 - 0.43 - length if at_top else BAND + 0.6 + 0.43
        resistor = c.place(self.resistor(plan.resistor), x0, y0)
        line_contact = resistor.box("M1", 1 if at_top else 0)
        mid_contact = resistor.box("M1", 0 if at_top else 1)

        # Line contact to its tap on the edge
        line = self.contact_vias(line_contact)
        c.rect("M3", *line)
        c.vias("V2", *line)
        tap_x = (line[0] + line[2]) / 2
        if at_top:
            c.rect("M3", tap_x - TAP / 2, line[1], tap_x + TAP / 2, self.height)
            c.label(line_net, "M3", tap_x, self.height - 0.5)
        else:
            c.rect("M3", tap_x - TAP / 2, 0, tap_x + TAP / 2, line[3])
            self.crossings.append((tap_x - TAP / 2, tap_x + TAP / 2))
            c.label(line_net, "M3", tap_x, 0.5)

        # Mid node up to TopMetal2 over the capacitors' top edge, clear of the plane below
        mid = self.contact_vias(mid_contact)
        mx0, mx1 = mid[0], mid[2]
        my1 = self.cap_bottom + self.cap_height - 0.6
        my0 = my1 - STACK
        c.rect("M2", mx0, min(mid[1], my0), mx1, max(mid[3], my1))
        c.stack("M2", "TM2", mx0, my0, mx1, my1)

        # Split the block into equal pieces of the strip's capacitor height
        area = plan.cap.um("w") * plan.cap.um("l")
        pieces = math.ceil(area / min(MIM_MAX_AREA, self.cap_height * 200.0) - 1e-9)
        piece_w = snap(area / pieces / self.cap_height)
        while piece_w * self.cap_height > MIM_MAX_AREA:
            pieces += 1
            piece_w = snap(area / pieces / self.cap_height)
        x = mx1 + 2.3
        plates = []
        for _ in range(pieces):
            placed = self.cmim(plan.cap, x, piece_w, self.cap_height)
            plate = placed.box("TM1", 0)
            c.vias("TV2", plate[0] + 0.1, my0, plate[2] - 0.1, my1)
            plates.append(placed.box("M5", 0))
            x = placed.box("MIM", 0)[2] + CAP_GAP
        c.rect("TM2", mx0, my0, x - CAP_GAP - 0.2, my1)
        self.record.ground_return(f"term.{line_net}", plates[0][0], plates[-1][2])
        self.pin_vss((plates[0][0] + plates[-1][2]) / 2, BAND / 2)
        return snap(x - CAP_GAP + 0.6 + 1.0), line

    def port_block(self, x0, element, line_at_top):
        """A 10 pF port block as MIM pieces with the top plates on the port and the bottom plates on the line."""
        c = self.c
        port, line_net = element.nodes[0], element.nodes[1]
        area = element.um("w") * element.um("l")
        pieces = math.ceil(area / MIM_MAX_AREA - 1e-9)
        piece_w = snap(area / pieces / self.cap_height)
        while piece_w * self.cap_height > MIM_MAX_AREA:
            pieces += 1
            piece_w = snap(area / pieces / self.cap_height)
        start = x0 + TM2_WIDE_SPACE + 1.0
        x, placed = start + 0.6, []
        for _ in range(pieces):
            cap = self.cmim(element, x, piece_w, self.cap_height, tie=False)
            placed.append(cap)
            x = cap.box("MIM", 0)[2] + CAP_GAP
        first, last = placed[0].box("M5", 0), placed[-1].box("M5", 0)

        # Bottom plates joined on Metal5 between the pieces
        c.rect("M5", first[0], first[1], last[2], first[1] + 2.0)
        c.rect("M5", first[0], first[3] - 2.0, last[2], first[3])

        # Top plates joined on TopMetal2 along the edge away from the line's pin
        strip_y = first[3] - 0.6 - 2.0 - STACK if line_at_top else first[1] + 0.6 + 2.0
        for cap in placed:
            plate = cap.box("TM1", 0)
            c.vias("TV2", plate[0] + 0.1, strip_y, plate[2] - 0.1, strip_y + STACK)
        c.rect("TM2", first[0] + 0.6, strip_y, last[2] - 0.6, strip_y + STACK)

        # Port pin at the far end, line pin at the end next to the cells
        if line_at_top:
            port_x, line_x = last[2] - 0.6 - TAP / 2, first[0] + TAP / 2
            c.rect("TM2", port_x - TAP / 2, strip_y, port_x + TAP / 2, self.height)
            c.label(port, "TM2", port_x, self.height - 1.0)
            c.rect("M5", line_x - TAP / 2, first[3] - 1.0, line_x + TAP / 2, self.height)
            c.stack("M5", "TM2", line_x - TAP / 2, self.height - STACK - 0.2, line_x + TAP / 2, self.height)
            c.label(line_net, "TM2", line_x, self.height - 1.0)
        else:
            port_x, line_x = first[0] + 0.6 + TAP / 2, last[2] - TAP / 2
            c.rect("TM2", port_x - TAP / 2, 0, port_x + TAP / 2, strip_y + STACK)
            c.label(port, "TM2", port_x, 1.0)
            c.rect("M5", line_x - TAP / 2, 0, line_x + TAP / 2, first[1] + 1.0)
            c.stack("M5", "TM2", line_x - TAP / 2, 0.2, line_x + TAP / 2, 0.2 + STACK)
            c.label(line_net, "TM2", line_x, 1.0)
        end = snap(last[2] + TM2_WIDE_SPACE + 1.0)
        self.open_band.append((x0, end))
        # the bottom plates' substrate capacitance returns through the band's lower metals at the block
        plates = [(cap.box("MIM", 0)[2] - cap.box("MIM", 0)[0], cap.box("MIM", 0)[3] - cap.box("MIM", 0)[1]) for cap in placed]
        self.record.ground_return(f"port.{line_net}", first[0], last[2], substrate=plates)
        return end

    def arm_cap(self, x0, end, at_top):
        """An m-derived arm capacitor; its top plate goes to a Metal3 pin at the line's edge. The next block
        starts ARM_GAP right of the bottom plate and may draw TopMetal2 from there."""
        c = self.c
        element = self.port_plan.arms[end]
        net = element.nodes[0]
        w, l = element.um("w"), element.um("l")
        cap_x = x0 + STACK + 0.21 + 0.6 + 0.3
        if at_top:
            cap_y = snap(self.height - 1.0 - STACK - 1.11 - l)
            cap = self.cmim(element, cap_x, y=cap_y, tie=False)
            stack_y = cap_y + l + 1.11 - STACK
            self.top_plate_stack(cap, x0, stack_y, "M3")
            c.rect("M3", x0, stack_y, x0 + STACK, self.height)
            c.label(net, "M3", x0 + STACK / 2, self.height - 0.5)
            # The plane keeps TM2_WIDE_SPACE from the next block's TopMetal2, so the stitch ends that far
            # before the next block, where its TopVia2 still lie inside the plane
            m5 = cap.box("M5", 0)
            next_block = snap(m5[2] + ARM_GAP)
            stitch, _ = self.stitch_plate(cap, "bottom", [(next_block - TM2_WIDE_SPACE, next_block)])
            pin = (m5[0] + m5[2]) / 2, self.height - 1.0
            self.record.ground_return(f"arm.{end}", m5[0], m5[2], [piece(("TM1", "TM2"), stitch, "z")], pin=pin)
            self.pin_vss(*pin, on_band=False)
        else:
            cap = self.cmim(element, cap_x)
            stack_y = snap(BAND - 0.3 + TM1_SPACE + 0.1)
            self.top_plate_stack(cap, x0, stack_y, "M3")
            c.rect("M3", x0, 0, x0 + STACK, stack_y + STACK)
            self.crossings.append((x0, x0 + STACK))
            c.label(net, "M3", x0 + STACK / 2, 0.5)
            m5 = cap.box("M5", 0)
            self.record.ground_return(f"arm.{end}", m5[0], m5[2])
            self.pin_vss((m5[0] + m5[2]) / 2, BAND / 2)
        return snap(cap.box("M5", 0)[2] + ARM_GAP)

    def small_column(self, x0, rows):
        """Walls and substrate ties around one row of devices."""
        c = self.c
        top = max(max(r.out_bus[3], r.gate_m1[3]) for r in rows) + 0.6
        right = rows[-1].dummies[1] + 0.81 + 0.48
        for row in rows:
            row.draw_dummies(x0 + WALL, right)
        tie_bottom = min(min(r.gate_m1[1], r.out_bus[1]) for r in rows)
        for wall in (x0, right):
            ptap(c, self.kit, wall + 0.1, tie_bottom, wall + WALL - 0.1, top - 0.2)
            c.rect("M1", wall, 0, wall + WALL, top)
            c.rect("M2", wall, 0, wall + WALL, top)
            c.vias("V1", wall, BAND + 0.2, wall + WALL, top)
        return right + WALL, top

    def cascode(self, x0):
        """The vg2 clamp: diodes in one row from vg2 down to vss, and the pull-up beside them."""
        c, plan = self.c, self.cascode_plan
        x = x0 + WALL + 1.4
        rows = []
        for k, diode in enumerate(plan.diodes):
            ends = (k == 0, k == len(plan.diodes) - 1)
            row = Row(c, self.kit, diode, x, self.a1, "bottom", over=0, ends=ends)
            row.draw_gate()
            row.draw_over()
            row.draw_out()
            c.rect("M2", *row.out_bus)
            rows.append(row)
            x = row.x + row.length + 2.6
        right, top = self.small_column(x0, rows)
        link_top = top + 0.2
        for k, row in enumerate(rows):
            centre = row.x + row.length / 2
            # Gate to drain on Metal3
            c.rect("M3", centre - 0.4, row.gate_strap[1], centre + 0.4, link_top + 0.8)
            c.vias("V2", centre - 0.4, row.gate_strap[1], centre + 0.4, row.gate_strap[3])
            c.vias("V2", centre - 0.4, row.out_bus[1], centre + 0.4, row.out_bus[3])
            strap = row.over_strap
            if k + 1 < len(rows):
                # Source to the next diode's drain
                gap = row.x + row.length + 1.0
                c.rect("M2", strap[0], strap[1], gap + 0.8, strap[3])
                c.rect("M3", gap, strap[1], gap + 0.8, link_top + 0.8)
                c.vias("V2", gap, strap[1], gap + 0.8, strap[3])
                nxt = rows[k + 1].x + rows[k + 1].length / 2
                c.rect("M3", gap, link_top, nxt + 0.4, link_top + 0.8)
            else:
                c.rect("M2", strap[0], strap[1], right, strap[3])
        first = rows[0].x + rows[0].length / 2
        c.rect("M3", first - 0.4, link_top, first + 0.4, self.vg2_y + 0.5)
        c.vias("V2", first - 0.4, self.vg2_y - 0.5, first + 0.4, self.vg2_y + 0.5)
        self.vg2_start = x0
        self.record.ground_return("cascode", x0, right)

        # Pull-up from vdd at the gate edge to the vg2 line
        pullup = c.place(self.resistor(plan.pullup), right + 1.0, BAND + 0.6 + 0.43)
        vdd = self.contact_vias(pullup.box("M1", 0))
        c.rect("M3", *vdd)
        c.vias("V2", *vdd)
        centre = (vdd[0] + vdd[2]) / 2
        c.rect("M3", centre - 1.0, 0, centre + 1.0, vdd[3])
        self.crossings.append((centre - 1.0, centre + 1.0))
        c.label("vdd", "M3", centre, 0.5)
        self.supply_ends.append(("cascode bias", (centre - 1.0, centre + 1.0), centre, vdd[3]))
        upper = self.contact_vias(pullup.box("M1", 1))
        c.rect("M2", upper[0], upper[1], upper[2], self.vg2_y)
        self.pin_vss((x0 + right) / 2, BAND / 2)
        return snap(max(upper[2], vdd[2]) + 1.5)

    def mirror(self, x0):
        """Cascoded replica, its ibias bypass and the feed resistor to the gate line's end."""
        c, plan, record = self.c, self.mirror_plan, self.record
        column = Column(c, self.kit, plan.m1, plan.m2, x0, self.a1, plan.source == "vss", gate_exit=True)
        source_left = column.right + 1.0
        if plan.degeneration:
            self.degeneration(column, plan.degeneration, source_left, "replica")
        ibias = self.instances["xmirror"].nodes[0]

        # ibias on the gate edge
        g = column.g_centre
        c.rect("M3", g - 1.5, 0, g + 1.5, column.g_strap[3])
        self.crossings.append((g - 1.5, g + 1.5))
        c.label(ibias, "M3", g, 0.5)

        # Replica gate to replica drain on Metal5
        half = 1.1
        lower = (g - half, column.g_strap[1], g + half, column.g_strap[3])
        c.stack("M3", "M5", *lower)
        c.rect("M5", g - half, lower[1], g + half, column.d_plane[3])

        # ibias line above the column, reached from the collector on Metal5
        line = (column.top + 0.8, column.top + 1.8)
        d = column.d_centre
        c.rect("M5", d - 0.5, column.d_plane[1], d + 0.5, line[1])
        c.stack("M3", "M5", d - 0.5, line[0], d + 0.5, line[1])

        # Replica cascode gate to the vg2 line
        y_lo, y_hi = column.gate2_y
        vx = column.right + 0.5
        c.rect("M2", column.upper.gate_strap[0], y_lo, vx + 1.0, y_hi)
        c.rect("M2", vx, y_lo, vx + 1.0, self.vg2_y + 0.5)
        self.vg2_end = vx + 1.0

        # ibias bypass with its stack on the left
        stack_x = vx + 1.0 + 1.0
        cap = self.cmim(plan.cap, stack_x + STACK + 0.21 + 0.6 + 0.3)
        line_mid = (line[0] + line[1]) / 2
        self.top_plate_stack(cap, stack_x, line_mid - STACK / 2, "M3")
        plate = cap.box("M5", 0)
        record.ground_return("replica", x0, plate[2])

        # Rfeed from the ibias line down toward the termination
        feed_x = plate[2] + 1.0
        feed = c.place(self.resistor(plan.feed), feed_x, BAND + 0.6 + 0.43)
        top = self.contact_vias(feed.box("M1", 1))
        c.rect("M3", *top)
        c.vias("V2", *top)
        c.rect("M3", d - 0.5, line[0], top[2], line[1])
        c.rect("M3", top[0], min(top[1], line[0]), top[2], max(top[3], line[1]))
        self.ibias_line = (top[2], line[0], line[1])
        self.feed_bottom = self.contact_vias(feed.box("M1", 0))
        self.pin_vss((source_left + plate[2]) / 2, BAND / 2)
        return snap(max(top[2], self.feed_bottom[2]) + 1.5)

    def follower(self, element, x, y):
        """A long-channel transistor of one finger from the PCell's own shapes, its gate on a poly head
        under the middle; the gate's pad and each end's pad, left first, on Metal2 and Metal3."""
        c = self.c
        if int(number(element.params.get("ng", "1"))) != 1:
            raise LayoutError(f"{element.name}: the follower is drawn with one finger")
        cell = self.kit.cell("nmos", w=f"{element.um('w'):g}u", l=f"{element.um('l'):g}u", ng=1)
        c.place(cell, x, y)
        top = y + max(box[3] for box in boxes(cell, "Activ"))
        poly = boxes(cell, "GatPoly")[0]
        centre = x + (poly[0] + poly[2]) / 2

        # Contact the gate on a poly head below the middle of the channel
        c.rect("GatPoly", centre - 0.15, y - 0.53, centre + 0.15, y - 0.18)
        c.rect("Cont", centre - 0.08, y - 0.46, centre + 0.08, y - 0.30)
        c.rect("M1", centre - 0.5, y - GATE_BUS, centre + 0.5, y - 0.25)
        gate = (centre - 0.5, y - GATE_BUS, centre + 0.5, y - 0.6)
        for metal in ("M2", "M3"):
            c.rect(metal, *gate)
        c.vias("V1", *gate)
        c.vias("V2", *gate)

        # Run each end's strip out of the active area, away from the gate head
        ends = []
        for strip in sorted(boxes(cell, "M1")):
            middle = x + (strip[0] + strip[2]) / 2
            c.rect("M1", middle - 0.08, top - 0.1, middle + 0.08, top + 0.9)
            c.rect("M1", middle - 0.105, top + 0.605, middle + 0.105, top + 0.895)
            c.square("V1", middle - 0.095, top + 0.655, 0.19)
            pad = (middle - 0.4, top + 0.4, middle + 0.4, top + 1.1)
            for metal in ("M2", "M3"):
                c.rect(metal, *pad)
            c.vias("V2", *pad)
            ends.append(pad)
        if len(ends) != 2:
            raise LayoutError(f"{element.name}: expected two diffusion strips in the PCell, found {len(ends)}")
        return gate, ends

    def clamp(self, x0):
        """The bias input clamp: the stacked pair in its own walls, the gate riser, the release transistor in
        its walls beside the follower, the pull-up meander over the pair, the speed-up MIM over the comparator
        and the reference meander last."""
        c, plan, kit = self.c, self.clamp_plan, self.kit
        line_end, line_low, line_high = self.ibias_line

        # Place the stacked pair, the lower device beside the wall that takes its source
        lower = Row(c, kit, plan.lower, x0 + WALL + 1.4, self.a1, "bottom", over=0, ends=(True, False))
        upper = Row(c, kit, plan.upper, lower.x + lower.length + 2.6, self.a1, "bottom", over=0, ends=(False, True))
        for row in (lower, upper):
            row.draw_gate()
            row.draw_over()
            row.draw_out()
        pair_right, _ = self.small_column(x0, [lower, upper])
        c.rect("M2", lower.gate_strap[0], lower.gate_strap[1], upper.gate_strap[2], lower.gate_strap[3])
        source = lower.over_strap
        c.rect("M2", x0, source[1], source[2], source[3])

        # Join the lower drains and the upper sources on a bar in the gap
        gap = lower.x + lower.length
        bar = (gap + 0.8, upper.over_strap[1], gap + 1.8, lower.out_bus[3])
        c.rect("M2", *bar)
        c.rect("M2", lower.out_bus[0], lower.out_bus[1], bar[2], lower.out_bus[3])
        c.rect("M2", bar[0], upper.over_strap[1], upper.over_strap[2], upper.over_strap[3])

        # Lift the upper drains to the ibias line
        c.rect("M2", *upper.out_bus)
        drain = upper.x + upper.length / 2
        c.rect("M3", drain - 0.4, upper.out_bus[1], drain + 0.4, line_high)
        c.vias("V2", drain - 0.4, upper.out_bus[1], drain + 0.4, upper.out_bus[3])

        # Stand the pull-up meander over the pair, its contacts just above the ibias line
        cell = self.resistor(plan.pullup)
        contacts = sorted(boxes(cell, "M1"))
        if len(contacts) != 2 or max(box[3] for box in contacts) > 0:
            raise LayoutError(f"{plan.pullup.name}: a meander needs an odd b to end both contacts at its foot")
        foot = min((box[1] + box[3]) / 2 for box in contacts)
        reach = contacts[1][0] + contacts[1][2]
        pullup_x = snap(max(x0 + 0.2, pair_right + 0.8 - reach / 2))
        pullup_y = snap(line_high + 0.6 - foot)
        pullup = c.place(cell, pullup_x, pullup_y)
        pullup_top = pullup_y + cell.bounding_box()[1][1]
        if pullup_top > self.vg2_y - 1.0:
            raise LayoutError(f"{plan.pullup.name}: the meander reaches {pullup_top:.2f} um, over the vg2 line")
        ibias_contact, gate_contact = (self.contact_vias(pullup.moved(box)) for box in contacts)
        c.rect("M3", ibias_contact[0], line_low, ibias_contact[2], ibias_contact[3])
        c.vias("V2", *ibias_contact)

        # Raise the clamp gate in the channel right of the pair to the meander's other contact
        gate_y = (upper.gate_strap[1], upper.gate_strap[1] + 0.7)
        middle = (gate_contact[0] + gate_contact[2]) / 2
        riser = (middle - 0.5, gate_y[0], middle + 0.5, gate_contact[3])
        if riser[0] < pair_right + 0.21:
            raise LayoutError("the clamp gate riser touches the pair's wall")
        c.rect("M2", *riser)
        c.vias("V2", riser[0], gate_y[0], riser[2], gate_y[1])
        c.vias("V2", upper.gate_strap[0], gate_y[0], upper.gate_strap[2], gate_y[1])
        plate_stack = (riser[0], line_low - 0.4 - 2.0, riser[2], line_low - 0.4)
        c.stack("M2", "M5", *plate_stack)

        # Place the release transistor and the one under it, gates up toward vg2 and vdd, the release's
        # drains down on the clamp gate and its source across the gap to the lower one's drains
        xc = snap(riser[2] + 0.5)
        release = Row(c, kit, plan.release, xc + WALL + 1.4, gate_y[1] + 0.4, "top", over=0, ends=(True, False))
        series = Row(c, kit, plan.series, release.x + release.length + 2.6, gate_y[1] + 0.4, "top", over=0,
                     ends=(False, True))
        for row in (release, series):
            row.draw_gate()
            row.draw_over()
            row.draw_out()
        release_right, _ = self.small_column(xc, [release, series])
        c.rect("M2", *release.out_bus)
        c.vias("V2", *release.out_bus)
        c.rect("M3", upper.gate_strap[0], gate_y[0], release.out_bus[2], gate_y[1])
        link = snap(release.x + release.length + 1.0)
        c.rect("M2", *release.over_strap)
        c.rect("M2", release.over_strap[2] - 0.2, release.over_strap[1], link + 0.6, release.over_strap[3])
        c.rect("M2", link, series.out_bus[1], link + 0.6, release.over_strap[3])
        c.rect("M2", link, series.out_bus[1], series.out_bus[2], series.out_bus[3])
        c.rect("M2", *series.over_strap)
        c.vias("V2", *series.over_strap)
        strap = release.gate_strap
        vg2_x = (strap[0] + strap[2]) / 2
        c.rect("M2", vg2_x - 0.25, strap[1], vg2_x + 0.25, self.vg2_y + 0.5)
        self.vg2_end = max(self.vg2_end, vg2_x + 0.25)

        # Place the follower beside that wall, its pads level with the release transistor's source
        width = plan.follower.um("w")
        follower_y = snap(release.over_strap[1] - 0.4 - width)
        gate, (ref_pad, vdd_pad) = self.follower(plan.follower, release_right + 0.6, follower_y)
        c.rect("M3", series.over_strap[0], ref_pad[1], ref_pad[2], ref_pad[3])
        c.rect("M3", gate[0], gate[1], gate[2], line_high)

        # Bring vdd to the lower release transistor's gate on Metal4, over the wall and the follower
        supply = series.gate_strap
        hop = (supply[0], supply[1], supply[0] + 0.8, supply[1] + 0.8)
        c.stack("M2", "M4", *hop)
        c.rect("M4", hop[0], hop[1], vdd_pad[2], hop[3])
        c.stack("M3", "M4", vdd_pad[0], hop[1], vdd_pad[2], hop[3])
        c.rect("M3", vdd_pad[0], vdd_pad[1], vdd_pad[2], hop[3])

        # The supply comes only from the join, so it has no pin on the gate edge
        pin = (vdd_pad[0] + vdd_pad[2]) / 2

        # Lay the speed-up MIM over the comparator, its top plate down to the ibias line
        line_middle = (line_low + line_high) / 2
        cap = self.cmim(plan.speedup, xc + 0.6, y=snap(line_middle + STACK / 2 + 1.11), tie=False)
        stack_x = snap((gate[0] + gate[2]) / 2 - STACK / 2)
        self.top_plate_stack(cap, stack_x, line_middle - STACK / 2, "M3")
        c.rect("M3", line_end - 0.5, line_low, stack_x + STACK, line_high)

        # Tie its bottom plate to the riser's stack through a Metal5 tab
        plate = cap.box("M5", 0)
        c.rect("M5", plate_stack[0], plate_stack[1], plate_stack[2], plate[1] + 0.6)
        c.rect("M5", plate_stack[0], plate[1], plate[0] + 0.6, plate[1] + 0.6)

        # End with the reference meander, one contact on the band and one back to the follower's source
        cell = self.resistor(plan.reference)
        contacts = sorted(boxes(cell, "M1"))
        if len(contacts) != 2 or max(box[3] for box in contacts) > 0:
            raise LayoutError(f"{plan.reference.name}: a meander needs an odd b to end both contacts at its foot")
        reference_x = snap(max(vdd_pad[2] + 1.5, plate[2] + 0.5))
        # Lift the supply to its track beside the reference meander, as far from XCup's plate as the gap allows. The plate
        # is the clamp gate, which hangs on 1.1 Mohm, so a falling supply pulls it down through any coupling.
        self.supply_ends.append(("bias clamp", (pin - 1.0, pin + 1.0), reference_x - 0.3 - VDD_RISER / 2, hop[3]))
        reference = c.place(cell, reference_x, BAND + 0.6 + 0.43)
        near = self.contact_vias(reference.moved(contacts[0]))
        far = reference.moved(contacts[1])
        c.rect("M1", far[0], 0, far[2], far[3])
        ref_y = (ref_pad[3] + 0.45, ref_pad[3] + 0.95)
        c.rect("M2", reference_x - 1.0, near[1], near[2], near[3])
        c.rect("M2", reference_x - 1.0, near[1], reference_x - 0.5, ref_y[1])
        c.rect("M2", ref_pad[0], ref_y[0], reference_x - 0.5, ref_y[1])
        c.rect("M2", ref_pad[0], ref_pad[1], ref_pad[2], ref_y[1])

        right = snap(reference_x + cell.bounding_box()[1][0])
        self.record.ground_return("clamp", x0, right)
        self.pin_vss((x0 + right) / 2, BAND / 2)
        return snap(right + 1.0)

    def vdd_join(self):
        """The clamp's supply: a Metal4 riser from the cascode bias's vdd pin through the feed resistor, and one from
        the clamp, to a Metal3 track under the gain cells' local bypasses."""
        c, record = self.c, self.record
        if len(self.supply_ends) != 2:
            raise LayoutError(f"the clamp's supply expects the cascode bias's pin and the clamp, found {len(self.supply_ends)}")
        clamp_vdd = self.instances["xclamp"].nodes[2]
        feeds = [e for e in self.instances.values() if e.model == "rppd" and set(e.nodes[:2]) == {"vdd", clamp_vdd}]
        if clamp_vdd == "vdd" or len(feeds) != 1:
            raise LayoutError(f"the clamp's supply {clamp_vdd} has {len(feeds)} feed resistors from vdd, expected 1")

        # Keep the track under the bypasses' bottom plates, which shield it from the drain taps, and below
        # the plates' top edge, where the plane's stitches come down
        plate = self.cells[1]["local"].box("M5", 0)
        top = snap(plate[3] - 1.1)
        bottom = snap(top - VDD_TRACK)

        # Check the risers against what is drawn
        ends = []
        for name, pin, centre, pin_top in self.supply_ends:
            x0, x1 = snap(centre - VDD_RISER / 2), snap(centre + VDD_RISER / 2)
            pad = (x0, snap(pin_top + 0.4), x1, snap(pin_top + 2.4))
            self.clear_of("M4", (x0, pad[1], x1, top), f"the vdd riser at the {name}")
            ends.append([name, pin, x0, x1, pad])

        # Lift each pin to the track, the first through the feed resistor
        for number, (name, pin, x0, x1, pad) in enumerate(ends):
            column = c.rect("M3", min(pin[0], x0), BAND + 0.5, max(pin[1], x1), pad[3])
            lower = c.stack("M3", "M4", *pad)["V3"]
            load = "core_vdd"
            record.wire(f"vdd join, Metal3 up from the {name}'s pin", "M3", column[2] - column[0], load)
            record.wire_cut(f"vdd join, Via3 on the {name}'s pin", "V3", lower, load)
            riser_bottom = pad[1]
            if number == 0:
                x0, x1, riser_bottom = self.feed_resistor(feeds[0], x0, x1, pad, top)
                ends[0][2:4] = x0, x1
            self.clear_of("M3", (x0, bottom, x1, top), f"the vdd track's end at the {name}")
            c.rect("M4", x0, riser_bottom, x1, top)
            upper = c.stack("M3", "M4", x0, bottom, x1, top)["V3"]
            record.wire(f"vdd join, riser at the {name}", "M4", x1 - x0, load)
            record.wire_cut(f"vdd join, Via3 at the {name}'s end of the track", "V3", upper, load)

        # Run the track between the risers, checked clear of all but their own stacks
        self.clear_of("M3", (ends[0][3] + 0.35, bottom, ends[-1][2] - 0.35, top), "the vdd track")
        self.vdd_track = c.rect("M3", ends[0][2], bottom, ends[-1][3], top)
        record.wire("vdd join, track", "M3", VDD_TRACK, "core_vdd")

    def feed_resistor(self, element, x0, x1, pad, top):
        """The clamp's feed resistor standing left of the cascode bias's vdd riser, which jogs to its lower contact
        on Metal4; the span of the riser from its upper contact to top, and where that riser starts."""
        c = self.c
        cell = self.resistor(element)
        width = element.um("w")
        # keep clear of the pull-up's Metal2 to the vg2 line, which runs under the riser
        left = snap(x0 - 0.8 - width)
        resistor = c.place(cell, left, snap(pad[3] + FEED_RISE))
        ends = [resistor.box("M1", 0), resistor.box("M1", 1)]
        self.clear_of("M4", (ends[0][0], pad[3] + 0.35, x1, ends[0][3] + 0.1), "the clamp feed's jog")
        self.clear_of("M4", (ends[1][0], ends[1][1], ends[1][2], top), "the clamp feed's riser")
        for box in ends:
            for layer in ("M2", "M3"):
                self.clear_of(layer, box, "the clamp feed's contacts")
        low, high = (self.contact_vias(box) for box in ends)
        for box in (low, high):
            c.stack("M2", "M4", *box)
        c.rect("M4", x0, pad[1], x1, low[3])
        c.rect("M4", low[0], low[1], x1, low[3])
        self.record.wire("vdd join, clamp feed rppd", "rppd", width, "core_vdd")
        return high[0], high[2], high[1]

    def clear_of(self, layer, box, what, space=0.3):
        """Stop if box comes within space of anything drawn on layer."""
        x0, y0, x1, y1 = box
        for other in self.c.drawn.get(layer, []):
            if other[0] < x1 + space and other[2] > x0 - space and other[1] < y1 + space and other[3] > y0 - space:
                raise LayoutError(f"{what} would touch {KIT_NAMES[layer]} at ({other[0]:.2f}, {other[1]:.2f}, "
                                  f"{other[2]:.2f}, {other[3]:.2f})")

    def pin_vss(self, x, y, on_band=True):
        """A vss pin on the TopMetal2 plane, where the level above joins the ground."""
        self.pins.append((snap(x), snap(y)))
        self.record.pins.append({"x": round(snap(x), 4), "y": round(snap(y), 4), "layer": "TopMetal2", "band": on_band})

    def pin_ends(self):
        """Give each vss pin the end of the core that it belongs to, split between gain cells 2 and 3, so a
        level above whose rfin and rfout pads bring their own grounds can join each end's pins apart."""
        middle = (self.cells[2]["span"][1] + self.cells[3]["span"][0]) / 2
        for pin in self.record.pins:
            pin["end"] = "in" if pin["x"] < middle else "out"

    # Ground

    def band(self, left, right):
        """The vss band on Metal1 to TopMetal2, open above Metal2 at the port blocks and on Metal3 at crossings."""
        c, record = self.c, self.record
        closed = spans_between(left, right, [(x0 - 0.5, x1 + 0.5) for x0, x1 in self.open_band])
        tops = {"TM1": BAND - 0.3}
        for metal in ("M1", "M2"):
            record.band_rect(metal, c.rect(metal, left, 0, right, BAND))
        record.band_cuts("V1", (left + 0.5, 0.4, right - 0.5, BAND - 0.4), c.vias("V1", left + 0.5, 0.4, right - 0.5, BAND - 0.4))
        for x0, x1 in closed:
            for metal in ("M4", "M5", "TM1"):
                record.band_rect(metal, c.rect(metal, x0, 0, x1, tops.get(metal, BAND)))
            for x2, x3 in spans_between(x0, x1, [(a - 0.5, b + 0.5) for a, b in self.crossings]):
                if x3 - x2 < 1.5:
                    continue
                record.band_rect("M3", c.rect("M3", x2, 0, x3, BAND))
                for cut in ("V2", "V3"):
                    box = (x2 + 0.3, 0.4, x3 - 0.3, BAND - 0.4)
                    record.band_cuts(cut, box, c.vias(cut, *box))
            box = (x0 + 0.5, 0.4, x1 - 0.5, BAND - 0.4)
            record.band_cuts("V4", box, c.vias("V4", *box))
            for x2, x3 in spans_between(x0, x1, [cell["span"] for cell in self.cells.values()]):
                self.stitch_band(x2, x3)
        return closed

    def stitch_band(self, x0, x1):
        """TopVia1 and TopVia2 from the band's Metal5 through its TopMetal1 to the plane."""
        if x1 - x0 < 3.0:
            return
        for cut in ("TV1", "TV2"):
            box = (x0 + 0.5, 0.0, x1 - 0.5, BAND - 0.3)
            self.record.band_cuts(cut, box, self.c.vias(cut, *box))

    def stitch_cell(self, number):
        """The plane over one gain cell, stitched to the band and to the top edge of the cell's local bypass."""
        cell = self.cells[number]
        x0, x1 = cell["span"]
        self.stitch_band(x0, x1)

        # the cell's current climbs the band's cut arrays over its span to the plane's pin
        for cut in ("V1", "V2", "V3", "V4", "TV1", "TV2"):
            count = sum(entry["count"] * max(0.0, min(x1, entry["box"][2]) - max(x0, entry["box"][0]))
                        / (entry["box"][2] - entry["box"][0]) for entry in self.record.cuts if entry["layer"] == KIT_NAMES[cut])
            self.record.wire_cut(f"cell{number} band {KIT_NAMES[cut]}", cut, int(count), f"cell{number}")
        stitch, cuts = self.stitch_plate(cell["local"], "top", cell["avoid"])
        column, d = cell["column"], cell["d"]
        slot = DRAIN_RUN / 2 + TM2_WIDE_SPACE
        # the plane beside the drain tap's slot carries the plate's current down to the band, half each side
        half = {cut: count / 2 for cut, count in cuts.items()}
        self.record.extend_return(f"cell{number}.local", [
            piece(("TM2", "TM2"), (column.x0, BAND, d - slot, stitch[3]), "y", to="upper", cuts=half),
            piece(("TM2", "TM2"), (d + slot, BAND, column.right, stitch[3]), "y", to="upper", cuts=half)])

    def plane(self, closed):
        """TopMetal2 over the band's closed spans, kept clear of every other TopMetal2 shape."""
        c, record = self.c, self.record
        number, datatype = LAYERS["TM2"]
        keep = [gdstk.rectangle((x0 - TM2_WIDE_SPACE, y0 - TM2_WIDE_SPACE), (x1 + TM2_WIDE_SPACE, y1 + TM2_WIDE_SPACE))
                for x0, y0, x1, y1 in c.drawn.get("TM2", [])]
        # Slit the plane along its length, so no piece is wider than the slitting rule allows
        slit_low, slit_high = snap(self.height / 2 - TM2_WIDE_SPACE / 2), snap(self.height / 2 + TM2_WIDE_SPACE / 2)
        for x0, x1 in closed:
            region = [gdstk.rectangle((x0, 0), (x1, self.height))]
            slits = [gdstk.rectangle((a, slit_low), (min(a + PLANE_BRIDGE_PITCH - PLANE_BRIDGE, x1), slit_high))
                     for a in [x0 + k * PLANE_BRIDGE_PITCH for k in range(int((x1 - x0) // PLANE_BRIDGE_PITCH) + 1)]
                     if a < x1]
            shapes = gdstk.boolean(region, keep + slits, "not", layer=number, datatype=datatype)
            # Open the shapes by half the minimum width, so no neck is narrower than TM2.a allows
            shapes = gdstk.offset(gdstk.offset(shapes, -1.05, join="miter"), 1.05, join="miter", layer=number, datatype=datatype)
            for shape in shapes:
                (bx0, by0), (bx1, by1) = shape.bounding_box()
                if bx1 - bx0 < 2.5 or by1 - by0 < 2.5:
                    continue
                c.cell.add(shape)
                record.plane.append({"layer": "TopMetal2", "polygon": [[round(float(x), 4), round(float(y), 4)] for x, y in shape.points]})
        for x, y in self.pins:
            c.label("vss", "TM2", x, y)

    def draw(self):
        c, ports = self.c, self.port_plan
        dend, gend = self.core_net("xtermd"), self.core_net("xtermg")
        x = self.arm_cap(0.5, "dend", at_top=True)
        x, _ = self.termination(x, dend, at_top=True)
        progress(f"drain-line termination on {dend} with its arm, to x = {x:.1f} um")
        x = self.port_block(x, ports.port_in, line_at_top=False)
        progress(f"input port block, to x = {x:.1f} um")
        x = self.cascode(x)
        progress(f"cascode bias, to x = {x:.1f} um")
        pitch = None
        for number in range(1, 5):
            right = self.gain_cell(x, number)
            pitch = pitch or snap(right - x)
            progress(f"gain cell {number}, to x = {right:.1f} um")
            x = x + pitch
        x = self.port_block(x, ports.port_out, line_at_top=True)
        progress(f"output port block, to x = {x:.1f} um")
        x = self.mirror(x)
        progress(f"current mirror, to x = {x:.1f} um")
        x = self.clamp(x)
        progress(f"bias input clamp, to x = {x:.1f} um")
        x = self.arm_cap(x, "gend", at_top=False)
        right, line = self.termination(x, gend, at_top=False)
        progress(f"gate line's end arm and termination on {gend}, to x = {right:.1f} um")

        # Rfeed to the gate line's end on Metal4, which passes under the clamp's walls and pins
        f = self.feed_bottom
        start = (f[0], f[1], f[0] + 1.5, f[3])
        c.stack("M2", "M4", *start)
        c.rect("M4", *line)
        c.vias("V3", *line)
        c.rect("M4", start[0], start[1] - 0.1, line[2], start[3] + 0.1)

        # vg2 line along the drain edge
        c.rect("M2", self.vg2_start, self.vg2_y - 0.5, self.vg2_end, self.vg2_y + 0.5)

        # Clamp supply from the cascode bias's vdd pin
        self.vdd_join()
        progress(f"clamp supply from the {self.supply_ends[0][0]}'s vdd pin to the {self.supply_ends[-1][0]} on Metal3 at y = {self.vdd_track[1]:.2f} um")

        # vss band along the gate edge and the plane over it, which return every cell's current
        closed = self.band(0, right)
        for number in range(1, 5):
            self.stitch_cell(number)
        self.plane(closed)
        self.pin_ends()
        ends = [pin["end"] for pin in self.record.pins]
        progress(f"band and plane over {len(closed)} spans, {len(self.pins)} vss pins, "
                 f"{ends.count('in')} at the input end and {ends.count('out')} at the output end")
        self.pitch, self.right = pitch, right

    def core_net(self, instance):
        return self.instances[instance].nodes[0]


def spans_between(low, high, avoid):
    """The parts of (low, high) outside every interval of avoid."""
    spans, start = [], low
    for a, b in sorted(avoid):
        if b <= start or a >= high:
            continue
        if a > start:
            spans.append((start, a))
        start = max(start, b)
    if start < high:
        spans.append((start, high))
    return spans



def main():
    circuits = read_circuits(ROOT / "circuits")
    for name in ("da_core", "da_cell", "cascode_bias", "mirror_bias", "ibias_clamp", "termination"):
        if name not in circuits:
            raise LayoutError(f"circuits/ has no .subckt {name}")
        for element in circuits[name][1]:
            if element.model in ("ideal", "cparasitic"):
                raise LayoutError(f"{name}: {element.name} is an ideal element, which neither has a layout nor passes LVS")
    progress(f"read {len(circuits)} subcircuits from circuits/")
    library = gdstk.Library("pearl_ladder", unit=1e-6, precision=1e-9)
    top = library.new_cell("da_core")
    kit = Kit(library)
    strip = Strip(Canvas(top), kit, circuits)
    strip.draw()
    GDS.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(GDS)
    (x0, y0), (x1, y1) = top.bounding_box()
    strip.record.write(GDS.parent, (x0, y0, x1, y1))
    progress(f"{x1 - x0:.1f} x {y1 - y0:.1f} um, cell pitch {strip.pitch:.2f} um, wrote {GDS.relative_to(ROOT)} "
             f"and its ground and wire records")


if __name__ == "__main__":
    try:
        main()
    except LayoutError as error:
        sys.exit(f"da_core layout: {error}")
