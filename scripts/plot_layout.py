"""Plot a drawn leaf: the output array as its whole row and one slot, any other leaf whole.

usage: python3 scripts/plot_layout.py build/layout/LEAF.gds doc/plots/LEAF_layout.png
"""

import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# layer, colour, opacity, name in the legend
LAYERS = [
    ((64, 20), "#d8d8a0", 0.5, "nwell"),
    ((65, 20), "#3a9a3a", 0.8, "diff"),
    ((65, 44), "#2f6f9f", 0.8, "tap"),
    ((86, 20), "#f0c0c0", 0.6, "rpm"),
    ((66, 20), "#c03030", 0.7, "poly"),
    ((68, 20), "#4060d0", 0.35, "met1"),
    ((69, 20), "#b050c0", 0.35, "met2"),
    ((70, 20), "#30a0a0", 0.35, "met3"),
    ((89, 44), "#e07020", 0.3, "capm"),
    ((71, 20), "#a08030", 0.25, "met4"),
    ((97, 44), "#e0b020", 0.3, "cap2m"),
    ((72, 20), "#707070", 0.2, "met5"),
]


def polygons(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    scale = layout.dbu
    return [[(point.x * scale, point.y * scale) for point in polygon.each_point_hull()] for polygon in region.each()]


def draw(axis, shapes, window=None, names=None):
    for (number, colour, alpha, name), polys in zip(LAYERS, shapes):
        if names and name not in names:
            continue
        axis.add_collection(PolyCollection(polys, facecolor=colour, edgecolor="none", alpha=alpha, label=name))
    axis.set_aspect("equal")
    axis.autoscale_view()
    if window:
        axis.set_xlim(window[0], window[2])
        axis.set_ylim(window[1], window[3])
    axis.set_xlabel("um")


def plot_leaf(cell, shapes, png):
    box = cell.dbbox()
    figure, axis = plt.subplots(figsize=(8, 6))
    draw(axis, shapes)
    axis.set_title(f"{cell.name}, {box.width():.1f} um by {box.height():.1f} um")
    axis.legend(loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=8, frameon=False)
    figure.tight_layout()
    figure.savefig(png, dpi=90)


def main():
    gds, png = sys.argv[1], sys.argv[2]
    layout = db.Layout()
    layout.read(gds)
    cell = layout.top_cell()
    shapes = [polygons(layout, cell, number) for number, _, _, _ in LAYERS]
    if cell.name != "dac_array":
        plot_leaf(cell, shapes, png)
        return

    figure = plt.figure(figsize=(10, 7.5))
    grid = figure.add_gridspec(2, 3, height_ratios=[1, 2.2])
    row = figure.add_subplot(grid[0, :])
    draw(row, shapes)
    row.set_title("dac_array, 16 slots")
    row.legend(loc="upper center", bbox_to_anchor=(0.5, -0.35), ncol=10, fontsize=7, frameon=False)

    # slot 7 holds p0
    window = (20.4 * 7 - 0.5, -0.5, 20.4 * 8 + 0.5, 59)
    views = [("p0: devices and met1", ("nwell", "diff", "tap", "rpm", "poly", "met1")),
             ("p0: met2 and met3", ("rpm", "met2", "met3")),
             ("p0: met4 and met5", ("met4", "met5"))]
    for column, (title, names) in enumerate(views):
        axis = figure.add_subplot(grid[1, column])
        draw(axis, shapes, window, names)
        axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=90)


if __name__ == "__main__":
    main()
