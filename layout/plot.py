import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawn layer, colour, opacity, bottom to top
LAYERS = [
    ((64, 20), "nwell", "#c8e6c9", 0.5),
    ((65, 20), "diff", "#4caf50", 0.7),
    ((65, 44), "tap", "#2e7d32", 0.7),
    ((66, 20), "poly", "#e53935", 0.8),
    ((67, 20), "li1", "#8e24aa", 0.35),
    ((68, 20), "met1", "#1e88e5", 0.35),
    ((69, 20), "met2", "#fb8c00", 0.35),
    ((70, 20), "met3", "#6d4c41", 0.3),
    ((89, 44), "capm", "#fdd835", 0.5),
    ((71, 20), "met4", "#546e7a", 0.4),
]
LABELS = [(68, 5), (69, 5), (70, 5), (71, 5)]


def main(gds, png):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()
    aspect = box.height() / box.width()
    figure, axes = plt.subplots(figsize=(12, max(2.5, 12 * aspect + 0.8)), dpi=110)

    for (layer, datatype), name, colour, alpha in LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        polygons = [[(p.x * layout.dbu, p.y * layout.dbu) for p in poly.each_point_hull()] for poly in region.each()]
        if polygons:
            axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors=colour, linewidths=0.2, alpha=alpha, label=name))

    for layer, datatype in LABELS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in top.each_shape(index):
            if shape.is_text():
                text = shape.text
                axes.annotate(text.string, (text.x * layout.dbu, text.y * layout.dbu), fontsize=7, ha="center", va="center", weight="bold")

    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top.name}, {box.width():.1f} x {box.height():.1f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
