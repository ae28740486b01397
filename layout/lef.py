"""LEF abstract of a drawn block"""

import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

GRID = 0.005
TOUCH = 0.001

# Drawn metals by GDS layer number, named as in the kit's technology LEF
METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1", 134: "TopMetal2"}
DRAWING = 0
LABEL = 25

SUPPLIES = {"vdd": "POWER", "vss": "GROUND"}
KLAYOUT_CONTEXT = "$$$CONTEXT_INFO$$$"


class LefError(Exception):
    pass


@dataclass
class Abstract:
    name: str
    origin: tuple
    size: tuple
    pins: dict = field(default_factory=dict)  # name: [(layer number, polygon)]
    obstructions: dict = field(default_factory=dict)  # layer number: [polygon]


def progress(text):
    print(f"lef: {text}", flush=True)


def top_cell(library, name=None):
    if name:
        for cell in library.cells:
            if cell.name == name:
                return cell
        raise LefError(f"the GDS has no cell {name}")
    tops = [cell for cell in library.top_level() if cell.name != KLAYOUT_CONTEXT]
    if not tops:
        raise LefError("the GDS has no top cell")
    if len(tops) > 1:
        raise LefError(f"the GDS has {len(tops)} top cells ({', '.join(sorted(cell.name for cell in tops))}): name one")
    return tops[0]


def load(source, name=None):
    if isinstance(source, gdstk.Cell):
        return source
    path = Path(source)
    if not path.is_file():
        raise LefError(f"{path} does not exist")
    return top_cell(gdstk.read_gds(str(path), unit=1e-6), name)


def outline(cell):
    polygons = cell.get_polygons()
    if not polygons:
        raise LefError(f"{cell.name} holds no shape")
    low = [min(polygon.bounding_box()[0][axis] for polygon in polygons) for axis in (0, 1)]
    high = [max(polygon.bounding_box()[1][axis] for polygon in polygons) for axis in (0, 1)]

    # Snap outward, so a shape off the grid still lies inside
    low = [math.floor(value / GRID + 1e-6) * GRID for value in low]
    high = [math.ceil(value / GRID - 1e-6) * GRID for value in high]
    return low, high


def merged_metal(cell):
    found = {}
    for number in METALS:
        polygons = cell.get_polygons(layer=number, datatype=DRAWING)
        if polygons:
            found[number] = gdstk.boolean(polygons, [], "or", layer=number, datatype=DRAWING)
    return found


def under(point, polygons):
    hits = [index for index, polygon in enumerate(polygons) if gdstk.inside([point], polygon)[0]]
    if hits:
        return hits

    # Take a label on the very edge of its metal, where inside() may go either way
    return [index for index, polygon in enumerate(polygons)
            if any(gdstk.inside([point], grown)[0] for grown in gdstk.offset(polygon, TOUCH))]


def find_pins(cell, metal):
    pins, owners = {}, {}
    for label in cell.labels:
        x, y = label.origin
        where = f"{label.text} at ({x:.3f}, {y:.3f})"
        if label.layer not in METALS:
            raise LefError(f"the label {where} is on layer {label.layer}/{label.texttype}, which is no metal")
        if label.texttype != LABEL:
            raise LefError(f"the label {where} on {METALS[label.layer]} has texttype {label.texttype}, not {LABEL}")
        layer = METALS[label.layer]
        hits = under((x, y), metal.get(label.layer, []))
        if not hits:
            raise LefError(f"the label {where} on {layer} lies over no {layer}")
        if len(hits) > 1:
            raise LefError(f"the label {where} lies on {len(hits)} pieces of {layer}")
        key = (label.layer, hits[0])
        owner = owners.setdefault(key, label.text)
        if owner != label.text:
            raise LefError(f"the labels {owner} and {where} sit on one piece of {layer}, which shorts them")
        ports = pins.setdefault(label.text, [])
        if key not in ports:
            ports.append(key)
    if not pins:
        raise LefError(f"{cell.name} has no port label on metal")
    return {name: [(number, metal[number][index]) for number, index in keys] for name, keys in pins.items()}, set(owners)


def abstract(cell):
    low, high = outline(cell)
    metal = merged_metal(cell)
    pins, taken = find_pins(cell, metal)
    obstructions = {}
    for number, polygons in metal.items():
        rest = [polygon for index, polygon in enumerate(polygons) if (number, index) not in taken]
        if rest:
            obstructions[number] = rest
    return Abstract(cell.name, (-low[0], -low[1]), (high[0] - low[0], high[1] - low[1]), pins, obstructions)


# LEF text

def um(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def rectangles(polygon):
    """Boxes that tile a Manhattan polygon, or None for one with slanted edges."""
    points = [(round(x, 6), round(y, 6)) for x, y in polygon.points]
    edges = []
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        if x0 == x1 and y0 != y1:
            edges.append((x0, min(y0, y1), max(y0, y1), 1 if y1 > y0 else -1))
        elif y0 != y1:
            return None

    # Sweep up through the bands between vertex heights. Winding numbers are summed at each x, so the
    # zero-width cuts that gdstk leaves between a hole and the outline cancel out.
    heights = sorted({y for _, y in points})
    boxes, growing = [], {}
    for low, high in zip(heights, heights[1:]):
        winding = {}
        for x, bottom, top, sense in edges:
            if bottom <= low and top >= high:
                winding[x] = winding.get(x, 0) + sense
        spans, total, start = [], 0, None
        for x in sorted(winding):
            now = total + winding[x]
            if total == 0 and now != 0:
                start = x
            elif total != 0 and now == 0:
                spans.append((start, x))
            total = now

        # Grow a box while its span stays the same from band to band
        following = {span: growing.pop(span, low) for span in spans}
        boxes += [(span[0], bottom, span[1], low) for span, bottom in growing.items()]
        growing = following
    boxes += [(span[0], bottom, span[1], heights[-1]) for span, bottom in growing.items()]

    area = sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in boxes)
    if abs(area - polygon.area()) > 1e-6 * max(1.0, area):
        raise LefError(f"boxes of {area:.6f} um2 do not tile a polygon of {polygon.area():.6f} um2 at {polygon.points[0]}")
    return sorted(boxes, key=lambda box: (box[1], box[0]))


def shape_lines(polygon, indent):
    boxes = rectangles(polygon)
    if boxes is None:
        return [f"{indent}POLYGON {' '.join(f'{um(x)} {um(y)}' for x, y in polygon.points)} ;"]
    return [f"{indent}RECT {um(x0)} {um(y0)} {um(x1)} {um(y1)} ;" for x0, y0, x1, y1 in boxes]


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def pin_use(name):
    return SUPPLIES.get(name.lower(), "ANALOG")


def lef_text(block):
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {block.name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {block.name} 0 0 ;",
             f"  ORIGIN {um(block.origin[0])} {um(block.origin[1])} ;",
             f"  SIZE {um(block.size[0])} BY {um(block.size[1])} ;",
             "  SYMMETRY X Y ;"]

    # Write the pins, one PORT for each labelled piece
    for name in sorted(block.pins, key=natural):
        lines += [f"  PIN {name}", "    DIRECTION INOUT ;", f"    USE {pin_use(name)} ;"]
        for number, polygon in block.pins[name]:
            lines += ["    PORT", f"      LAYER {METALS[number]} ;", *shape_lines(polygon, "        "), "    END"]
        lines.append(f"  END {name}")

    # Cover every other piece of metal with OBS
    if block.obstructions:
        lines.append("  OBS")
        for number in sorted(block.obstructions, key=list(METALS).index):
            lines.append(f"    LAYER {METALS[number]} ;")
            for polygon in block.obstructions[number]:
                lines += shape_lines(polygon, "      ")
        lines.append("  END")
    lines += [f"END {block.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(source, path, name=None):
    """Write the LEF of a gdstk cell, or of a GDS file's top cell (or its cell name), and return its Abstract."""
    block = abstract(load(source, name))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(lef_text(block))
    return block


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit("usage: lef.py GDS LEF [CELL]")
    try:
        block = write_lef(argv[1], argv[2], argv[3] if len(argv) == 4 else None)
    except LefError as error:
        sys.exit(f"lef: {error}")
    ports = sum(len(ports) for ports in block.pins.values())
    layers = ", ".join(METALS[number] for number in METALS if number in block.obstructions)
    progress(f"{block.name} {um(block.size[0])} x {um(block.size[1])} um, {len(block.pins)} pins in {ports} ports, "
             f"OBS on {layers or 'no layer'}, wrote {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
