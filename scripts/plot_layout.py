#!/usr/bin/env python3
# =============================================================================
# plot_layout.py    drawn column and core pictures for the datasheet
# =============================================================================
"""Usage: plot_layout.py [column | array]

Draws the bit column lying on its side, periphery for the processor port on
the left, or the array core upright, processor side down, from build/layout,
and prints the cell's size and its area per bit.
"""

import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# cell, bits, picture, title, drawn on its side
PICTURES = {
    "column": ("alyra_column", 16, "doc/column_layout.png", "ALYRA bit column", True),
    "array":  ("alyra_array", 192, "doc/array_layout.png", "ALYRA array core", False),
}

# GDS layer, name, colour, opacity; drawn in this order
LAYERS = (
    ((31, 0), "NWell", "#b8d8b0", 0.6),
    ((1, 0), "Activ", "#2e8b3a", 0.7),
    ((14, 0), "pSD", "#d9b44a", 0.25),
    ((5, 0), "GatPoly", "#c8302c", 0.8),
    ((8, 0), "Metal1", "#3a6fd8", 0.35),
    ((10, 0), "Metal2", "#a050c8", 0.35),
    ((30, 0), "Metal3", "#e08a20", 0.35),
    ((50, 0), "Metal4", "#20a0a0", 0.35),
    ((6, 0), "Cont", "#111111", 1.0),
    ((19, 0), "Via1", "#555555", 1.0),
)


def polygons(layout, cell, layer):
    """Every shape of one layer, flattened, as point lists in um."""
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return [[(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.each_point_hull()]
            for polygon in region.each()]


def main():
    which = sys.argv[1] if len(sys.argv) > 1 else "column"
    if which not in PICTURES:
        sys.exit(__doc__)
    name, bits, picture, title, sideways = PICTURES[which]
    gds = ROOT / "build/layout" / f"{name}.gds"
    out = ROOT / picture
    if not gds.exists():
        sys.exit(f"{gds}: no such file; run make layout")
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        sys.exit(f"{gds} holds no cell {name}")
    box = cell.dbbox()
    width, height = box.width(), box.height()

    if sideways:
        figure, axes = plt.subplots(figsize=(12, 1.9), dpi=110)
        turn = lambda x, y: (y, -x)  # noqa: E731
        axes.set_xlim(box.bottom - 0.5, box.top + 0.5)
        axes.set_ylim(-box.right - 0.5, -box.left + 0.5)
        axes.set_yticks([])
        axes.set_xlabel("um along the column")
        legend = {"loc": "upper center", "bbox_to_anchor": (0.5, -0.5), "ncol": len(LAYERS)}
    else:
        figure, axes = plt.subplots(figsize=(7, 7.6), dpi=110)
        turn = lambda x, y: (x, y)  # noqa: E731
        axes.set_xlim(box.left - 0.5, box.right + 0.5)
        axes.set_ylim(box.bottom - 0.5, box.top + 0.5)
        axes.set_xlabel("um")
        axes.set_ylabel("um")
        legend = {"loc": "upper center", "bbox_to_anchor": (0.5, -0.08), "ncol": 5}
    for layer, label, colour, alpha in LAYERS:
        shapes = [[turn(x, y) for x, y in points] for points in polygons(layout, cell, layer)]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=label))
    axes.set_aspect("equal")
    axes.legend(fontsize=7, frameon=False, **legend)
    axes.set_title(f"{title}, {width:.2f} x {height:.2f} um", fontsize=9)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, bbox_inches="tight")
    print(f"width_um = {width:.3f}")
    print(f"height_um = {height:.3f}")
    print(f"area_um2 = {width * height:.1f}")
    print(f"area_per_bit_um2 = {width * height / bits:.2f}")
    print(f"wrote {out.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
