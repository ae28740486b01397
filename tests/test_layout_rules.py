"""Three of the kit's layout rules, checked on the drawn core by the project itself

signoff's DRC of da_core runs the kit's KLayout decks, which report no violation of these rules on a core
that breaks them, so these checks stand in for it on build/layout/da_core.gds, which `make test` draws first:

- M1.e: Metal1 keeps 0.22 um from a line wider than 0.3 um where they run side by side for more than 1.0 um
- TV2.d: every TopVia2 lies inside TopMetal2, 0.5 um in from its edge
- LU.b: every part of N+ Activ outside NWell lies within 20 um of a substrate tie (p+ Activ outside NWell)

Each check is first tried on small cases drawn here, one that breaks its rule and one that keeps it.
"""

import importlib.util
from pathlib import Path

import gdstk
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/da_core.gds"
SPEC = importlib.util.spec_from_file_location("da_core_layout", ROOT / "layout/da_core.py")
layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(layout)

LAYERS = dict(layout.LAYERS, NWell=(31, 0))   # the core draws no NWell; (31, 0) is the kit's
M1_WIDE, M1_RUN, M1_SPACE = 0.3, 1.0, 0.22     # M1.e
TV2_INSIDE = 0.5                               # TV2.d
TIE_REACH = 20.0                               # LU.b
EPS = 1e-4


def merged(cell, name):
    number, datatype = LAYERS[name]
    return gdstk.boolean(cell.get_polygons(layer=number, datatype=datatype), [], "or", layer=number, datatype=datatype)


def where(polygons):
    return [tuple(round(float(v), 3) for v in (*p.bounding_box()[0], *p.bounding_box()[1])) for p in polygons]


def edges(polygon):
    """Each edge with its outward normal, for a polygon of axis-parallel edges."""
    points = np.asarray(polygon.points)
    following = np.roll(points, -1, axis=0)
    # counter-clockwise (positive shoelace sum) puts the outside on each edge's right
    turn = 1.0 if np.sum(points[:, 0] * following[:, 1] - following[:, 0] * points[:, 1]) > 0 else -1.0
    for a, b in zip(points, following):
        dx, dy = b - a
        yield a, b, (turn * dy, -turn * dx)


def m1_wide_space(cell):
    """Each place where Metal1 faces a line wider than M1_WIDE closer than M1_SPACE over more than M1_RUN:
    the space, the run and the gap's box, once for each gap however many wide lines see it."""
    metal = merged(cell, "M1")
    wide = gdstk.offset(gdstk.offset(metal, -M1_WIDE / 2, join="miter"), M1_WIDE / 2, join="miter")
    boxes = np.array([[*p.bounding_box()[0], *p.bounding_box()[1]] for p in metal])
    found = set()
    for part in wide:
        (x0, y0), (x1, y1) = part.bounding_box()
        near = np.nonzero((boxes[:, 0] < x1 + M1_SPACE) & (boxes[:, 2] > x0 - M1_SPACE)
                          & (boxes[:, 1] < y1 + M1_SPACE) & (boxes[:, 3] > y0 - M1_SPACE))[0]
        for k in near:
            if gdstk.boolean(part, metal[k], "and"):
                continue   # the line that the wide part belongs to
            for a, b, normal in edges(part):
                for c, d, other in edges(metal[k]):
                    if np.dot(normal, other) >= 0:
                        continue   # the edges face each other only when their normals are opposed
                    axis = 0 if abs(normal[0]) > 0 else 1   # across the gap
                    space = (c[axis] - a[axis]) * np.sign(normal[axis])
                    along = 1 - axis
                    start = max(min(a[along], b[along]), min(c[along], d[along]))
                    end = min(max(a[along], b[along]), max(c[along], d[along]))
                    if EPS < space < M1_SPACE - EPS and end - start > M1_RUN + EPS:
                        low, high = sorted((a[axis], c[axis]))
                        box = (low, start, high, end) if axis == 0 else (start, low, end, high)
                        found.add((round(float(space), 3), round(float(end - start), 3), tuple(round(float(v), 3) for v in box)))
    return sorted(found)


def tv2_outside(cell):
    """Each TopVia2 whose 0.5 um margin is not all TopMetal2."""
    metal = merged(cell, "TM2")
    number, datatype = LAYERS["TV2"]
    found = []
    for via in cell.get_polygons(layer=number, datatype=datatype):
        (x0, y0), (x1, y1) = via.bounding_box()
        margin = gdstk.rectangle((x0 - TV2_INSIDE, y0 - TV2_INSIDE), (x1 + TV2_INSIDE, y1 + TV2_INSIDE))
        if any(piece.area() > 1e-6 for piece in gdstk.boolean(margin, metal, "not")):
            found.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return found


def far_from_tie(cell):
    """The parts of N+ Activ outside NWell more than TIE_REACH from p+ Activ outside NWell."""
    activ, psd, nwell = merged(cell, "Activ"), merged(cell, "pSD"), merged(cell, "NWell")
    n_active = gdstk.boolean(gdstk.boolean(activ, psd, "not"), nwell, "not")
    ties = gdstk.boolean(gdstk.boolean(activ, psd, "and"), nwell, "not")
    reach = gdstk.offset(ties, TIE_REACH, join="round", tolerance=1e-3) if ties else []
    return where(p for p in gdstk.boolean(n_active, reach, "not") if p.area() > 1e-6)


def drawn(**shapes):
    """A cell of rectangles, given as layer=[(x0, y0, x1, y1), ...]."""
    cell = gdstk.Cell("case")
    for name, rects in shapes.items():
        number, datatype = LAYERS[name]
        for x0, y0, x1, y1 in rects:
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    return cell


@pytest.fixture(scope="module")
def core():
    if not GDS.exists():
        pytest.fail(f"{GDS.relative_to(ROOT)} is missing; `make layout` draws it")
    library = gdstk.read_gds(GDS)
    tops = library.top_level()
    assert [cell.name for cell in tops] == ["da_core"], "the GDS has one top cell, da_core"
    return tops[0]


# The checks on drawn cases

def test_m1_wide_space_flags_a_long_run_at_0p2_um():
    # a 1.35 um gate bus run out to 0.2 um from a 1.2 um wall, side by side over 1.35 um
    case = drawn(M1=[(0.0, 11.75, 2.965, 13.10), (3.165, 0.0, 4.365, 13.4)])
    found = m1_wide_space(case)
    print("M1.e case:", found)
    assert found == [(0.2, 1.35, (2.965, 11.75, 3.165, 13.1))]


def test_m1_wide_space_keeps_0p22_um_short_runs_and_narrow_lines():
    assert not m1_wide_space(drawn(M1=[(0.0, 11.75, 2.945, 13.10), (3.165, 0.0, 4.365, 13.4)]))
    # a run of 0.9 um at 0.2 um, and two 0.3 um lines at 0.2 um over 5 um
    assert not m1_wide_space(drawn(M1=[(0.0, 12.0, 2.965, 12.9), (3.165, 0.0, 4.365, 13.4)]))
    assert not m1_wide_space(drawn(M1=[(0.0, 0.0, 0.3, 5.0), (0.5, 0.0, 0.8, 5.0)]))


def test_tv2_outside_flags_a_via_off_the_plane_and_one_half_on_it():
    plane = [(0.0, 49.41, 20.0, 62.0), (0.0, 0.0, 7.13, 62.0)]
    case = drawn(TM2=plane, TV2=[(6.46, 48.27, 7.36, 49.17), (8.42, 48.27, 9.32, 49.17), (4.86, 48.27, 5.76, 49.17)])
    assert tv2_outside(case) == [(6.46, 48.27, 7.36, 49.17), (8.42, 48.27, 9.32, 49.17)]


def test_tv2_outside_wants_the_full_half_micron():
    assert tv2_outside(drawn(TM2=[(0.0, 0.0, 1.9, 1.9)], TV2=[(0.5, 0.5, 1.4, 1.4)])) == []
    assert tv2_outside(drawn(TM2=[(0.0, 0.0, 1.85, 1.9)], TV2=[(0.5, 0.5, 1.4, 1.4)])) == [(0.5, 0.5, 1.4, 1.4)]


def test_far_from_tie_flags_the_middle_of_a_long_row():
    # a row 41.1 um long between two walls, as a gain cell's M1 was drawn
    case = drawn(Activ=[(0.0, 7.0, 41.1, 8.0), (-2.4, 5.4, -1.4, 13.2), (43.6, 5.4, 44.6, 13.2)],
                 pSD=[(-2.5, 5.3, -1.3, 13.3), (43.5, 5.3, 44.7, 13.3)])
    found = far_from_tie(case)
    print("LU.b case:", found)
    # 20 um from the left wall's tie to 20 um short of the right wall's, between the row's edges
    assert found == [pytest.approx((18.6, 7.0, 23.6, 8.0), abs=0.01)]


def test_far_from_tie_keeps_a_row_with_a_tie_along_it():
    case = drawn(Activ=[(0.0, 7.0, 41.1, 8.0), (-2.4, 1.5, 43.5, 2.5)], pSD=[(-2.5, 1.4, 43.6, 2.6)])
    assert far_from_tie(case) == []
    assert far_from_tie(drawn(Activ=[(0.0, 7.0, 41.1, 8.0)], pSD=[], NWell=[(-1.0, 6.0, 42.0, 9.0)])) == []


# The checks on the drawn core

def test_core_m1_wide_space(core):
    found = m1_wide_space(core)
    print(f"M1.e on da_core: {len(found)} places", found[:5])
    assert not found


def test_core_tv2_inside_tm2(core):
    found = tv2_outside(core)
    number, datatype = LAYERS["TV2"]
    print(f"TV2.d on da_core: {len(found)} of {len(core.get_polygons(layer=number, datatype=datatype))} TopVia2", found[:5])
    assert not found


def test_core_every_n_active_near_a_tie(core):
    found = far_from_tie(core)
    print(f"LU.b on da_core: {len(found)} parts of N+ Activ over {TIE_REACH:g} um from a tie", found[:5])
    assert not found
