"""Picture of the drawn core"""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

# Layers drawn, bottom to top, with their colours
LAYERS = [
    ("Activ", (1, 0), "#2e8b57"), ("GatPoly", (5, 0), "#d02020"), ("PolyRes", (128, 0), "#ff9900"),
    ("Metal1", (8, 0), "#3060ff"), ("Metal2", (10, 0), "#8080ff"), ("Metal3", (30, 0), "#c040c0"),
    ("Metal4", (50, 0), "#e0a000"), ("Metal5", (67, 0), "#909090"), ("MIM", (36, 0), "#406040"),
    ("TopMetal1", (126, 0), "#ff7070"), ("TopMetal2", (134, 0), "#ffc080"),
]


def draw(axis, polygons, labels, window):
    x0, y0, x1, y1 = window
    for _, key, colour in LAYERS:
        shapes = [p.points for p in polygons.get(key, []) if p.bounding_box()[1][0] >= x0 and p.bounding_box()[0][0] <= x1]
        if shapes:
            axis.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.45))
    for label in labels:
        if x0 <= label.origin[0] <= x1:
            axis.annotate(label.text, label.origin, fontsize=7, ha="center", va="center",
                          bbox={"boxstyle": "round,pad=0.15", "fc": "white", "ec": "none", "alpha": 0.8})
    axis.set_xlim(x0, x1)
    axis.set_ylim(y0, y1)
    axis.set_aspect("equal")
    axis.set_xlabel("um")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_da_core.py GDS PNG")
    gds, png = sys.argv[1:]
    library = gdstk.read_gds(gds)
    top = next((cell for cell in library.top_level() if cell.name == "da_core"), None)
    if top is None:
        sys.exit(f"{gds} has no top cell da_core")
    print(f"plot_da_core: reading {gds}")

    # Sort the flattened shapes by layer
    polygons = {}
    for polygon in top.get_polygons():
        polygons.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    labels = [label for label in top.labels if label.texttype == 25]
    (x0, y0), (x1, y1) = top.bounding_box()

    # Whole core, then the first gain cell
    first, second = (min(label.origin[0] for label in labels if label.text == name) for name in ("g1", "g2"))
    figure, (whole, zoom) = plt.subplots(2, 1, figsize=(13, 6.2), gridspec_kw={"height_ratios": [1, 2.2]})
    draw(whole, polygons, labels, (x0 - 2, y0 - 2, x1 + 2, y1 + 2))
    whole.set_title(f"da_core, {x1 - x0:.0f} x {y1 - y0:.0f} um")
    draw(zoom, polygons, labels, (first - 30, y0 - 1, second - 28, y1 + 1))
    zoom.set_title("first gain cell: M1 below M2 with their dummies, source RC, Rgx, gate2 bypass and vg2 bypass")
    figure.legend(handles=[Patch(color=colour, alpha=0.6, label=name) for name, _, colour in LAYERS],
                  loc="lower center", ncol=len(LAYERS), fontsize=7, frameon=False)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(png, dpi=90)
    print(f"plot_da_core: wrote {png}")


if __name__ == "__main__":
    main()
