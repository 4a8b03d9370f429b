#!/usr/bin/env python3
"""Picture of the drawn blocks"""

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
from meeva_layout import CORE_BUDGET_UM2  # noqa: E402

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

    figure, axes = plt.subplots(2, 3, figsize=(10, 6.6))
    total = 0.0
    for name, ax in zip(ORDER, axes.flat):
        path = os.path.join(args.gds, f"{name}.gds")
        if not os.path.exists(path):
            raise SystemExit(f"plot_layout: {path} is missing (run make layout)")
        layout = db.Layout()
        layout.read(path)
        cell = layout.top_cell()
        box = cell.bbox()
        area = box.width() * box.height() / 1e6
        total += area
        print(f"plot_layout: {name}, {area:.0f} um2")

        # Draw the layers bottom first
        for layer, colour, alpha in SHOWN:
            patches = rectangles(layout, cell, layer)
            if patches:
                ax.add_collection(PatchCollection(patches, facecolor=colour, edgecolor="none", alpha=alpha))
        ax.set_xlim(box.left / 1000, box.right / 1000)
        ax.set_ylim(box.bottom / 1000, box.top / 1000)
        ax.set_aspect("equal")
        ax.set_title(f"{name}, {box.width() / 1000:.0f} x {box.height() / 1000:.0f} um", fontsize=9)
        ax.tick_params(labelsize=7)
    figure.suptitle(f"meeva blocks as drawn (make layout), {total:.0f} um2 against the {CORE_BUDGET_UM2} um2 budget",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(args.out, dpi=110)
    print(f"plot_layout: wrote {args.out}")


if __name__ == "__main__":
    main()
