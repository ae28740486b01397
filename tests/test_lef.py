"""LEF abstract of a drawn block"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout/lef.py"
SPEC = importlib.util.spec_from_file_location("lef", SCRIPT)
lef = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lef)

METAL1, METAL2, METAL3, METAL4, VIA1, ACTIV, POLY = 8, 10, 30, 50, 19, 1, 5


def box(layer, x0, y0, x1, y1, datatype=0):
    return gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype)


def label(text, layer, x, y, texttype=25):
    return gdstk.Label(text, (x, y), layer=layer, texttype=texttype)


def comb():
    teeth = [box(METAL2, 0, 0, 20, 4), box(METAL2, 2, 4, 3, 8), box(METAL2, 16, 4, 17, 8)]
    return gdstk.boolean(teeth, box(METAL2, 8, 1, 12, 3), "not", layer=METAL2)


def block():
    """A small block: vss in two Metal2 pieces, one a comb with a hole, and an in pin on two overlapping Metal3 shapes."""
    library = gdstk.Library("test", unit=1e-6, precision=1e-9)
    stack = library.new_cell("stack")
    stack.add(box(METAL4, 0, 0, 2, 2))
    top = library.new_cell("block")

    # Lay out the vss comb, its second piece and the band's via
    top.add(*comb(), box(METAL2, 0, 16, 20, 18), box(METAL1, 0, 0, 20, 4))
    top.add(box(VIA1, 1, 1, 1.19, 1.19), box(METAL2, 0, 0, 20, 4, datatype=2))
    top.add(label("vss", METAL2, 1, 2), label("vss", METAL2, 10, 17))

    # Draw the input tap, an unlabelled wire, a supply and a placed stack
    top.add(box(METAL3, 2, 5, 4, 7), box(METAL3, 3, 6, 8, 6.5), box(METAL1, 2, 5, 4, 7))
    top.add(label("in", METAL3, 3, 6))
    top.add(box(METAL3, 10, 5, 15, 6))
    top.add(box(METAL1, 0, 10, 20, 11), label("vdd", METAL1, 5, 10.5))
    top.add(gdstk.Reference(stack, (5, 12)))

    # Put the outline's corners off the metal, on active and poly
    top.add(box(ACTIV, -1, -2, 0, 0), box(POLY, 20, 19, 21, 20))
    return library, top


def read_lef(text):
    """{size, origin, pins: {name: {use, direction, ports: [(layer, [boxes])]}}, obs: {layer: [boxes]}} of the writer's own layout."""
    found = {"pins": {}, "obs": {}}
    pin = shapes = None
    for words in (line.split() for line in text.splitlines()):
        if not words:
            continue
        if words[0] == "SIZE":
            found["size"] = (float(words[1]), float(words[3]))
        elif words[0] == "ORIGIN":
            found["origin"] = (float(words[1]), float(words[2]))
        elif words[0] == "PIN":
            pin = found["pins"][words[1]] = {"ports": []}
        elif words[0] in ("DIRECTION", "USE") and pin is not None:
            pin[words[0].lower()] = words[1]
        elif words[0] == "PORT":
            shapes = []
        elif words[0] == "OBS":
            pin, shapes = None, "obs"
        elif words[0] == "LAYER" and shapes == "obs":
            layer = words[1]
        elif words[0] == "LAYER":
            shapes = (words[1], [])
            pin["ports"].append(shapes)
        elif words[0] == "RECT":
            target = found["obs"].setdefault(layer, []) if shapes == "obs" else shapes[1]
            target.append(tuple(map(float, words[1:5])))
        elif words[0] == "POLYGON":
            raise AssertionError("a Manhattan block was written with a POLYGON")
    return found


def region(boxes):
    return gdstk.boolean([gdstk.rectangle(b[:2], b[2:]) for b in boxes], [], "or")


def same_area(boxes, polygons):
    """The boxes cover exactly the polygons."""
    difference = gdstk.boolean(region(boxes), polygons, "xor")
    return sum(polygon.area() for polygon in difference) < 1e-9


@pytest.fixture()
def written(tmp_path):
    library, top = block()
    gds = tmp_path / "block.gds"
    library.write_gds(str(gds))
    path = tmp_path / "block.lef"
    lef.write_lef(gds, path)
    print(f"wrote {path}")
    return top, read_lef(path.read_text()), path.read_text()


# Pins

def test_pins_come_from_labels(written):
    _, found, _ = written
    pins = found["pins"]
    assert sorted(pins) == ["in", "vdd", "vss"]
    assert len(pins["vss"]["ports"]) == 2
    assert len(pins["in"]["ports"]) == len(pins["vdd"]["ports"]) == 1
    assert {name: pin["use"] for name, pin in pins.items()} == {"in": "ANALOG", "vdd": "POWER", "vss": "GROUND"}
    assert {pin["direction"] for pin in pins.values()} == {"INOUT"}


def test_pin_shapes_are_on_the_label_layer_only(written):
    _, found, _ = written
    layers = {name: {layer for layer, _ in pin["ports"]} for name, pin in found["pins"].items()}
    assert layers == {"in": {"Metal3"}, "vdd": {"Metal1"}, "vss": {"Metal2"}}


def test_pin_shapes_are_the_labelled_metal(written):
    top, found, _ = written
    pins = found["pins"]
    ports = sorted(pins["vss"]["ports"], key=lambda port: port[1][0][1])
    assert same_area(ports[0][1], comb())
    assert same_area(ports[1][1], [box(METAL2, 0, 16, 20, 18)])
    assert same_area(pins["in"]["ports"][0][1], [box(METAL3, 2, 5, 4, 7), box(METAL3, 3, 6, 8, 6.5)])

    # Check that no pin covers the comb's hole, the gap between its teeth or the unlabelled wire
    assert not any(gdstk.inside([(10, 2), (10, 6), (12, 5.5)], region(ports[0][1] + pins["in"]["ports"][0][1])))


# Obstructions

def test_every_other_metal_is_under_obs(written):
    top, found, _ = written
    obs = found["obs"]
    assert sorted(obs) == ["Metal1", "Metal3", "Metal4"]
    assert same_area(obs["Metal1"], [box(METAL1, 0, 0, 20, 4), box(METAL1, 2, 5, 4, 7)])
    assert same_area(obs["Metal3"], [box(METAL3, 10, 5, 15, 6)])
    assert same_area(obs["Metal4"], [box(METAL4, 5, 12, 7, 14)])

    # Check that pins and OBS together hold every drawn metal, and nothing more
    for number, name in lef.METALS.items():
        boxes = obs.get(name, []) + [shape for pin in found["pins"].values() for layer, shapes in pin["ports"]
                                     if layer == name for shape in shapes]
        drawn = top.get_polygons(layer=number, datatype=0)
        assert (same_area(boxes, drawn) if boxes else not drawn), name


def test_pieces_joined_on_another_metal_stay_ports_of_one_pin():
    # vdd as the core draws it: a Metal3 pin at each end, joined inside on Metal4, which must stay OBS
    cell = gdstk.Cell("joined")
    cell.add(box(METAL3, 0, 0, 2, 4), box(METAL3, 30, 0, 32, 4), box(METAL4, 0, 2, 32, 4))
    cell.add(label("vdd", METAL3, 1, 0.5), label("vdd", METAL3, 31, 0.5))
    found = read_lef(lef.lef_text(lef.abstract(cell)))
    assert sorted(found["pins"]) == ["vdd"]
    ports = sorted(found["pins"]["vdd"]["ports"], key=lambda port: port[1][0][0])
    assert [layer for layer, _ in ports] == ["Metal3", "Metal3"]
    assert same_area(ports[0][1], [box(METAL3, 0, 0, 2, 4)])
    assert same_area(ports[1][1], [box(METAL3, 30, 0, 32, 4)])
    assert sorted(found["obs"]) == ["Metal4"]
    assert same_area(found["obs"]["Metal4"], [box(METAL4, 0, 2, 32, 4)])


def test_cuts_and_pin_purpose_stay_out(written):
    _, _, text = written
    assert "Via1" not in text and "Cont" not in text
    assert text.count("LAYER Metal2") == 2


# Outline

def test_size_and_origin_follow_every_layer(written):
    _, found, text = written
    assert found["size"] == (22.0, 22.0)
    assert found["origin"] == (1.0, 2.0)
    assert "CLASS BLOCK ;" in text and "MACRO block" in text and "FOREIGN block 0 0 ;" in text


def test_outline_snaps_outward_to_the_grid(tmp_path):
    cell = gdstk.Cell("odd")
    cell.add(box(METAL1, -0.002, 0.001, 3.001, 2.0), label("a", METAL1, 1, 1))
    found = read_lef(lef.lef_text(lef.abstract(cell)))
    assert found["origin"] == (0.005, 0.0)
    assert found["size"] == (3.01, 2.0)


def test_rectangles_tile_a_ring_and_an_l():
    ring = gdstk.boolean(gdstk.rectangle((0, 0), (10, 10)), gdstk.rectangle((3, 3), (7, 7)), "not")[0]
    boxes = lef.rectangles(ring)
    assert sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in boxes) == pytest.approx(84.0)
    assert not any(gdstk.inside([(5, 5)], region(boxes)))
    shape = gdstk.Polygon([(0, 0), (4, 0), (4, 1), (1, 1), (1, 3), (0, 3)])
    assert sorted(lef.rectangles(shape)) == [(0, 0, 4, 1), (0, 1, 1, 3)]
    assert lef.rectangles(gdstk.Polygon([(0, 0), (2, 0), (1, 1)])) is None


# Faults

def test_a_label_on_a_non_metal_layer_fails():
    cell = gdstk.Cell("bad")
    cell.add(box(METAL1, 0, 0, 2, 2), box(POLY, 0, 0, 2, 2), label("g", POLY, 1, 1))
    with pytest.raises(lef.LefError, match="layer 5/25, which is no metal"):
        lef.abstract(cell)


def test_a_label_over_no_metal_fails():
    cell = gdstk.Cell("bad")
    cell.add(box(METAL2, 0, 0, 2, 2), label("g", METAL3, 1, 1), label("d", METAL2, 1, 1))
    with pytest.raises(lef.LefError, match="g at .* on Metal3 lies over no Metal3"):
        lef.abstract(cell)


def test_two_names_on_one_piece_fail():
    cell = gdstk.Cell("bad")
    cell.add(box(METAL2, 0, 0, 4, 2), label("a", METAL2, 1, 1), label("b", METAL2, 3, 1))
    with pytest.raises(lef.LefError, match="the labels a and b .* shorts them"):
        lef.abstract(cell)


def test_a_gds_with_no_top_cell_fails(tmp_path):
    empty = tmp_path / "empty.gds"
    gdstk.Library("empty", unit=1e-6, precision=1e-9).write_gds(str(empty))
    with pytest.raises(lef.LefError, match="no top cell"):
        lef.write_lef(empty, tmp_path / "empty.lef")
    assert not (tmp_path / "empty.lef").exists()


def test_a_gds_with_two_top_cells_fails(tmp_path):
    library = gdstk.Library("two", unit=1e-6, precision=1e-9)
    for name in ("one", "other"):
        library.new_cell(name).add(box(METAL1, 0, 0, 1, 1), label("a", METAL1, 0.5, 0.5))
    library.write_gds(str(tmp_path / "two.gds"))
    with pytest.raises(lef.LefError, match="2 top cells"):
        lef.write_lef(tmp_path / "two.gds", tmp_path / "two.lef")
    assert lef.write_lef(tmp_path / "two.gds", tmp_path / "two.lef", "other").name == "other"


def test_a_missing_gds_fails(tmp_path):
    with pytest.raises(lef.LefError, match="does not exist"):
        lef.write_lef(tmp_path / "none.gds", tmp_path / "none.lef")


# Command

def test_command_writes_the_lef_and_reports_it(tmp_path):
    library, _ = block()
    library.write_gds(str(tmp_path / "block.gds"))
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "block.gds"), str(tmp_path / "block.lef")],
                            capture_output=True, text=True, timeout=60)
    print(result.stdout, end="")
    assert result.returncode == 0, result.stderr
    assert "block 22 x 22 um, 3 pins in 4 ports, OBS on Metal1, Metal3, Metal4" in result.stdout
    assert read_lef((tmp_path / "block.lef").read_text())["size"] == (22.0, 22.0)


def test_command_fails_on_a_bad_label(tmp_path):
    library = gdstk.Library("bad", unit=1e-6, precision=1e-9)
    library.new_cell("bad").add(box(METAL2, 0, 0, 2, 2), label("g", METAL3, 1, 1))
    library.write_gds(str(tmp_path / "bad.gds"))
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "bad.gds"), str(tmp_path / "bad.lef")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "lef: the label g" in result.stderr
    assert not (tmp_path / "bad.lef").exists()
