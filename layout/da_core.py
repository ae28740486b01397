"""Distributed amplifier core layout"""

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
GATE_BUS = 1.6      # gate bus depth below or above a row
LOWER_BUS = 1.0     # M1's gate bus depth away from its tap, less wiring on g
UPPER_BUS = 0.51    # M2's gate bus depth, just enclosing its contacts
ROW_GAP = 1.5       # lower row top to upper row bottom, across the x bus
TAP = 6.0           # width of the g and d taps
CROSSING = 2.0      # width of a g tap where it crosses the vss band
DRAIN_RUN = 2.0     # TopMetal2 from the drain collector to the edge, at its least width
STACK = 2.2         # side of a via stack from a plate to the wiring
CAP_GAP = 1.9       # between MIM edges, for the top plates' TopMetal1 space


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
        self.stopper = None
        if self.m2.nodes[1] != self.gate2:
            self.stopper = only(between(elements, "rsil", self.gate2, self.m2.nodes[1]), "M2 gate resistor")
        used = {id(e) for e in (self.m1, self.m2, self.degeneration, self.source_cap, self.rgx, self.local_bypass, self.stopper) if e}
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
        self.bypasses = between(elements, "cap_cmim", vg2, vss)
        diodes = [e for e in elements if e.model == "sg13_lv_nmos"]
        for diode in diodes:
            if diode.nodes[0] != diode.nodes[1]:
                raise LayoutError(f"cascode_bias: {diode} is not diode-connected")
        # Order the clamp from vg2 down to vss
        self.diodes, node = [], vg2
        while node != vss:
            self.diodes.append(only([d for d in diodes if d.nodes[0] == node], f"diode from {node}"))
            node = self.diodes[-1].nodes[2]
        if len(self.diodes) != len(diodes) or len(self.bypasses) + len(diodes) + 1 != len(elements):
            raise LayoutError("cascode_bias: devices left over")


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


# Drawing

class Canvas:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID / 2 or y1 - y0 < GRID / 2:
            raise LayoutError(f"empty {layer} rectangle at ({x0}, {y0})")
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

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

    def stack(self, low, high, x0, y0, x1, y1):
        """Metals low to high over one box, with cuts between each pair."""
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last + 1):
            self.rect(METALS[level], x0, y0, x1, y1)
        for level in range(first, last):
            self.vias(CUTS[level], x0, y0, x1, y1)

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
        for j in range(self.over, self.fingers + 1, 2):
            centre = self.strip(j)
            c.rect("M1", centre - 0.105, first - 0.05, centre + 0.105, first + count * 0.41 - 0.22 + 0.05)
            for k in range(count):
                c.square("V1", centre - 0.095, first + 0.41 * k, 0.19)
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
        for j in range(self.over, self.fingers + 1, 2):
            centre = self.strip(j)
            c.rect("M1", centre - 0.105, pad[0], centre + 0.105, pad[1])
            for k in range(count):
                c.square("V1", centre - 0.095, first + 0.41 * k, 0.19)
            for level in range(1, METALS.index(top) + 1):
                c.rect(METALS[level], centre - 0.13, pad[0], centre + 0.13, pad[1])
                if level > 1:
                    c.vias(CUTS[level - 1], centre - 0.13, pad[0], centre + 0.13, pad[1], inset_x=0.035)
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
    """M1 below M2 with their straps, dummies and substrate-tie walls.

    The lower row's gate bus faces the gate edge and its sources reach an over-active strap.
    Its drains and the upper row's sources meet on the x bus between the rows. The upper row's
    gate bus is on top, and its drains rise in via stacks to a Metal5 collector over the row.
    With gate_exit the upper gate bus runs out to the right; otherwise the caller feeds it.
    """

    def __init__(self, canvas, kit, lower, upper, x0, a1, source_is_vss, gate_exit=False):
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
        for j in range(self.upper.over, self.upper.fingers + 1, 2):
            centre = self.upper.strip(j)
            c.vias("V4", centre - 0.13, low, centre + 0.13, high, inset_x=0.035)
        self.d_centre = snap(x + self.upper.length / 2)
        self.gate2_y = None
        if gate_exit:
            self.upper.draw_gate_exit(self.wall_right - 0.2)
            u = self.upper.gate_strap
            self.gate2_y = (u[1], u[3])
        self.top = snap(self.upper.top + GATE_BUS + 0.3)
        self.lower.draw_dummies(x0 + WALL, self.wall_right)
        self.upper.draw_dummies(x0 + WALL, self.wall_right, tie="away")

        # Substrate ties
        tie_bottom = self.lower.gate_m1[1]
        for wall in (x0, self.wall_right):
            ptap(c, kit, wall + 0.1, tie_bottom, wall + WALL - 0.1, self.top - 0.2)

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
        c.vias("V2", x, s[1], x + self.lower.length, s[3])
        c.vias("V3", x, s[1], x + self.lower.length, s[3])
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
        for level in range(3):
            for low, high in pieces[METALS[level]]:
                for upper_low, upper_high in pieces[METALS[level + 1]]:
                    y0, y1 = max(low, upper_low, BAND + 0.2), min(high, upper_high)
                    if y1 - y0 > 0.5:
                        c.vias(CUTS[level], self.wall_right, y0, self.right, y1)
        for level in range(3):
            c.vias(CUTS[level], x0, BAND + 0.2, x0 + WALL, self.top)


class Strip:
    """The core drawn left to right between the vss band and the vg2 line."""

    def __init__(self, canvas, kit, circuits):
        self.c, self.kit, self.circuits = canvas, kit, circuits
        self.cell_plan = CellPlan(*circuits["da_cell"])
        self.mirror_plan = MirrorPlan(*circuits["mirror_bias"])
        self.cascode_plan = CascodePlan(*circuits["cascode_bias"])
        self.termination_plan = TerminationPlan(*circuits["termination"])
        self.core_ports, core = circuits["da_core"]
        self.instances = {e.name.lower(): e for e in core}
        self.a1 = snap(BAND + 1.4 + GATE_BUS)
        self.cap_bottom = snap(BAND + 0.21 + 0.6 + 0.2)
        caps = [self.cell_plan.local_bypass, self.mirror_plan.cap] + self.cascode_plan.bypasses
        if self.cell_plan.source_cap:
            caps.append(self.cell_plan.source_cap)
        self.cap_height = max(e.um("l") for e in caps)
        plate_top = self.cap_bottom + self.cap_height + 0.6
        self.vg2_y = snap(plate_top + 0.3 + STACK / 2)
        self.height = snap(self.vg2_y + STACK / 2 + 0.5)

    # Capacitors

    def cmim(self, element, x, w=None, l=None):
        w = element.um("w") if w is None else w
        l = element.um("l") if l is None else l
        if w * l > MIM_MAX_AREA:
            raise LayoutError(f"{element.name}: {w} x {l} um is over the MIM area limit")
        placed = self.c.place(self.kit.cell("cmim", w=f"{w:g}u", l=f"{l:g}u"), x, self.cap_bottom)
        self.tie_plate(placed)
        return placed

    def tie_plate(self, placed):
        """Join the bottom plate (Metal5, vss) to the band below it."""
        m5 = placed.box("M5", 0)
        c = self.c
        c.rect("M5", m5[0], 0.4, m5[2], m5[1] + 0.1)
        c.stack("M2", "M5", m5[0] + 0.3, 0.4, m5[2] - 0.3, BAND - 0.4)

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
        return self.kit.cell(element.model, w=f"{element.um('w'):g}u", l=f"{element.um('l'):g}u", b=0)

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
        self.c.vias("V1", x0, y0, x1, y1)
        return (x0, y0, x1, y1)

    def degeneration(self, column, element, x):
        """A source resistor laid along the band, its far contact on the band's Metal1."""
        c = self.c
        resistor = c.place(self.resistor(element), x, BAND + 0.43)
        near = self.contact_vias(resistor.box("M1", 1))
        right = resistor.box("M1", 1)[2]
        s = column.source_strap
        m4 = column.source_m4
        c.rect("M2", s[2] - 0.5, min(near[1], s[1]), right, max(near[3], s[3]))
        c.rect("M3", s[2] - 0.5, s[1], right, s[3])
        c.rect("M4", m4[2] - 0.5, m4[1], right, m4[3])
        c.vias("V2", s[2], s[1], right, s[3])
        c.vias("V3", s[2], s[1], right, s[3])
        column.source_m4 = (m4[0], m4[1], right, m4[3])
        return right

    def gain_cell(self, x0, number):
        c, plan = self.c, self.cell_plan
        column = Column(c, self.kit, plan.m1, plan.m2, x0, self.a1, plan.source == "vss")
        instance = self.instances[f"x{number}"]
        gate_net, drain_net = instance.nodes[0], instance.nodes[1]

        # Gate and drain taps
        g, d = column.g_centre, column.d_centre
        # Cross the vss band narrow, to keep g's coupling to it small
        c.rect("M3", g - CROSSING / 2, 0, g + CROSSING / 2, BAND + 0.5)
        c.rect("M3", g - TAP / 2, BAND + 0.5, g + TAP / 2, column.g_strap[3])
        c.label(gate_net, "M3", g, 0.5)
        # Lift the drain tap to TopMetal2 straight from the collector over the row
        rise = snap((column.d_plane[1] + column.d_plane[3]) / 2 - STACK / 2)
        c.stack("M5", "TM2", d - TAP / 2, rise, d + TAP / 2, rise + STACK)
        c.rect("TM2", d - DRAIN_RUN / 2, rise, d + DRAIN_RUN / 2, self.height)
        c.label(drain_net, "TM2", d, self.height - 1.0)

        cursor = column.right + 1.0
        if plan.degeneration:
            self.degeneration(column, plan.degeneration, cursor)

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

        # Source capacitor with its stack on the left, on the source strap's Metal4
        if plan.source_cap:
            m4 = column.source_m4
            stack_y = (m4[1] + m4[3]) / 2 - STACK / 2
            cap = self.cmim(plan.source_cap, cursor + STACK + 0.21 + 0.6 + 0.3)
            self.top_plate_stack(cap, cursor, stack_y, "M4")
            c.rect("M4", m4[2], m4[1], cursor + STACK, m4[3])
            cursor = cap.box("M5", 0)[2] + 1.0

        # Rgx from the gate2 strap up
        rgx = c.place(self.resistor(plan.rgx), cursor + 0.5, (y_lo + y_hi) / 2 + 0.2)
        bottom = self.contact_vias(rgx.box("M1", 0))
        top = self.contact_vias(rgx.box("M1", 1))
        c.rect("M2", top[0], top[1], top[2], self.vg2_y)
        cursor = bottom[2] + 1.0

        # Local bypass with its stack on the left to the gate2 strap, or above it to the vg2 line
        stack_x = cursor
        cap_x = stack_x + STACK + 0.21 + 0.6 + 0.3
        cap = self.cmim(plan.local_bypass, cap_x)
        if plan.local_net == plan.gate2:
            self.top_plate_stack(cap, stack_x, (y_lo + y_hi) / 2 - STACK / 2, "M2")
            c.rect("M2", gate_end, y_lo, stack_x + STACK, y_hi)
        else:
            mim = cap.box("MIM", 0)
            self.top_plate_stack(cap, (mim[0] + mim[2]) / 2 - STACK / 2, self.vg2_y - STACK / 2, "M2")
            c.rect("M2", gate_end, y_lo, bottom[2], y_hi)

        # vg2 bypass beside the cell
        bypass_element = self.cascode_plan.bypasses[number - 1]
        bypass_x = cap.box("MIM", 0)[2] + CAP_GAP
        bypass = self.cmim(bypass_element, bypass_x)
        mim = bypass.box("MIM", 0)
        self.top_plate_stack(bypass, (mim[0] + mim[2]) / 2 - STACK / 2, self.vg2_y - STACK / 2, "M2")
        return snap(bypass.box("M5", 0)[2] + 1.0)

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
            c.label(line_net, "M3", tap_x, 0.5)

        # Mid node up to TopMetal2 across the capacitors
        mid = self.contact_vias(mid_contact)
        mx0, mx1 = mid[0], mid[2]
        my0, my1 = (mid[3] - STACK, mid[3]) if at_top else (mid[1], mid[1] + STACK)
        c.stack("M2", "TM2", mx0, my0, mx1, my1)

        # Split the block into equal pieces of the strip's capacitor height
        area = plan.cap.um("w") * plan.cap.um("l")
        pieces = math.ceil(area / min(MIM_MAX_AREA, self.cap_height * 200.0) - 1e-9)
        piece_w = snap(area / pieces / self.cap_height)
        while piece_w * self.cap_height > MIM_MAX_AREA:
            pieces += 1
            piece_w = snap(area / pieces / self.cap_height)
        x = mx1 + 2.3
        for _ in range(pieces):
            placed = self.cmim(plan.cap, x, piece_w, self.cap_height)
            plate = placed.box("TM1", 0)
            c.vias("TV2", plate[0] + 0.1, my0, plate[2] - 0.1, my1)
            x = placed.box("MIM", 0)[2] + CAP_GAP
        c.rect("TM2", mx0, my0, x - CAP_GAP - 0.2, my1)
        return snap(x - CAP_GAP + 0.6 + 1.0), line

    def small_column(self, x0, rows):
        """Walls and substrate ties around one row of devices."""
        c = self.c
        top = max(r.out_bus[3] for r in rows) + 0.6
        right = rows[-1].dummies[1] + 0.81 + 0.48
        for row in rows:
            row.draw_dummies(x0 + WALL, right)
        tie_bottom = min(r.gate_m1[1] for r in rows)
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

        # Pull-up from vdd at the gate edge to the vg2 line
        pullup = c.place(self.resistor(plan.pullup), right + 1.0, BAND + 0.6 + 0.43)
        vdd = self.contact_vias(pullup.box("M1", 0))
        c.rect("M3", *vdd)
        c.vias("V2", *vdd)
        centre = (vdd[0] + vdd[2]) / 2
        c.rect("M3", centre - 1.0, 0, centre + 1.0, vdd[3])
        c.label("vdd", "M3", centre, 0.5)
        upper = self.contact_vias(pullup.box("M1", 1))
        c.rect("M2", upper[0], upper[1], upper[2], self.vg2_y)
        return snap(max(upper[2], vdd[2]) + 1.5)

    def mirror(self, x0):
        """Cascoded replica, its ibias bypass and the feed resistor to the gate line's end."""
        c, plan = self.c, self.mirror_plan
        column = Column(c, self.kit, plan.m1, plan.m2, x0, self.a1, plan.source == "vss", gate_exit=True)
        if plan.degeneration:
            self.degeneration(column, plan.degeneration, column.right + 1.0)
        ibias = self.instances["xmirror"].nodes[0]

        # ibias on the gate edge
        g = column.g_centre
        c.rect("M3", g - 1.5, 0, g + 1.5, column.g_strap[3])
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

        # Rfeed from the ibias line down toward the termination
        feed_x = cap.box("M5", 0)[2] + 1.0
        feed = c.place(self.resistor(plan.feed), feed_x, BAND + 0.6 + 0.43)
        top = self.contact_vias(feed.box("M1", 1))
        c.rect("M3", *top)
        c.vias("V2", *top)
        c.rect("M3", d - 0.5, line[0], top[2], line[1])
        c.rect("M3", top[0], min(top[1], line[0]), top[2], max(top[3], line[1]))
        self.feed_bottom = self.contact_vias(feed.box("M1", 0))
        return snap(max(top[2], self.feed_bottom[2]) + 1.5)

    def draw(self):
        c = self.c
        dend, gend = self.core_net("xtermd"), self.core_net("xtermg")
        x, _ = self.termination(0.5, dend, at_top=True)
        progress(f"drain-line termination on {dend}, to x = {x:.1f} um")
        x = self.cascode(x)
        progress(f"cascode bias, to x = {x:.1f} um")
        pitch = None
        for number in range(1, 5):
            right = self.gain_cell(x, number)
            pitch = pitch or snap(right - x)
            progress(f"gain cell {number}, to x = {right:.1f} um")
            x = x + pitch
        x = self.mirror(x)
        progress(f"current mirror, to x = {x:.1f} um")
        right, line = self.termination(x, gend, at_top=False)
        progress(f"gate-line termination on {gend}, to x = {right:.1f} um")

        # Rfeed to the gate line's end
        f = self.feed_bottom
        c.rect("M2", f[0], line[1], f[2], f[3])
        c.rect("M2", f[0], line[1], line[2], line[3])

        # vg2 line along the drain edge
        c.rect("M2", self.vg2_start, self.vg2_y - 0.5, self.vg2_end, self.vg2_y + 0.5)

        # vss band along the gate edge, which returns every cell's current
        for metal in ("M1", "M2"):
            c.rect(metal, 0, 0, right, BAND)
        c.vias("V1", 0.5, 0.4, right - 0.5, BAND - 0.4)
        c.label("vss", "M2", right / 2, BAND / 2)
        self.pitch, self.right = pitch, right

    def core_net(self, instance):
        return self.instances[instance].nodes[0]


def main():
    circuits = read_circuits(ROOT / "circuits")
    for name in ("da_core", "da_cell", "cascode_bias", "mirror_bias", "termination"):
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
    progress(f"{x1 - x0:.1f} x {y1 - y0:.1f} um, cell pitch {strip.pitch:.2f} um, wrote {GDS.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except LayoutError as error:
        sys.exit(f"da_core layout: {error}")
