#!/usr/bin/env python3
"""Picture of the core as drawn: the top cell with its six blocks named"""

import argparse
import os
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PatchCollection  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from meeva_layout import CORE_BUDGET_UM2, TOP_CELL  # noqa: E402

ORDER = ["rectifier", "comparator", "reference", "divider", "limiter", "loadswitch"]

# Layers drawn, bottom first: (layer, datatype), colour, opacity
SHOWN = [
    ((64, 18), "#b8b8b8", 0.35),
    ((64, 20), "#9fc5e8", 0.45),
    ((65, 20), "#38a038", 0.8),
    ((65, 44), "#8fd18f", 0.8),
    ((66, 20), "#d03030", 0.7),
    ((68, 20), "#3060c0", 0.35),
    ((69, 20), "#c060c0", 0.35),
    ((70, 20), "#e0a030", 0.25),
    ((89, 44), "#606060", 0.35),
    ((71, 20), "#208080", 0.35),
]


def rectangles(layout, cell, layer):
    """Every shape of one layer in the flattened cell, as rectangles of its bounding boxes, in um."""
    index = layout.find_layer(*layer)
    if index is None:
        return []
    boxes = []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    for polygon in region.each():
        for box in db.Region(polygon).decompose_trapezoids_to_region().each():
            b = box.bbox()
            boxes.append(Rectangle((b.left / 1000, b.bottom / 1000), b.width() / 1000, b.height() / 1000))
    return boxes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="doc/layout.png")
    args = parser.parse_args()

    path = os.path.join(args.gds, f"{TOP_CELL}.gds")
    if not os.path.exists(path):
        raise SystemExit(f"plot_layout: {path} is missing (run make layout)")
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(TOP_CELL)
    if cell is None:
        raise SystemExit(f"plot_layout: {path} has no cell {TOP_CELL}")
    box = cell.bbox()
    area = box.width() * box.height() / 1e6

    figure, ax = plt.subplots(figsize=(10, 7.4))
    for layer, colour, alpha in SHOWN:
        patches = rectangles(layout, cell, layer)
        if patches:
            ax.add_collection(PatchCollection(patches, facecolor=colour, edgecolor="none", alpha=alpha))

    # Outline and name each block where the top cell places it
    named = set()
    for instance in cell.each_inst():
        child = layout.cell(instance.cell_index)
        placed = instance.bbox()
        named.add(child.name)
        ax.add_patch(Rectangle((placed.left / 1000, placed.bottom / 1000), placed.width() / 1000,
                               placed.height() / 1000, fill=False, edgecolor="black", linewidth=0.8))
        ax.text(placed.center().x / 1000, placed.center().y / 1000, child.name, ha="center", va="center",
                fontsize=10, weight="bold", bbox={"facecolor": "white", "alpha": 0.75, "edgecolor": "none"})
    missing = [name for name in ORDER if name not in named]
    if missing:
        raise SystemExit(f"plot_layout: {TOP_CELL} places no {', '.join(missing)}")
    ax.set_xlim(box.left / 1000 - 5, box.right / 1000 + 5)
    ax.set_ylim(box.bottom / 1000 - 5, box.top / 1000 + 5)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.tick_params(labelsize=8)
    ax.set_title(f"meeva core as drawn (make layout): {box.width() / 1000:.0f} x {box.height() / 1000:.0f} um, "
                 f"{area:.0f} um2 against the {CORE_BUDGET_UM2} um2 budget", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.out, dpi=100)
    print(f"plot_layout: {TOP_CELL}, {area:.0f} um2; wrote {args.out}")


if __name__ == "__main__":
    main()
