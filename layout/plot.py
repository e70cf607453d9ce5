import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# The picture is drawn from the GDS that make layout writes, never from a copy of it.
# LAYERS DRAWN, bottom first
LAYERS = [
    ((64, 20), "nwell", "#c8e6c9", 0.5),
    ((65, 20), "diff", "#4caf50", 0.8),
    ((65, 44), "tap", "#81c784", 0.8),
    ((66, 20), "poly", "#e53935", 0.8),
    ((67, 20), "li", "#8e24aa", 0.35),
    ((68, 20), "met1", "#1e88e5", 0.35),
    ((69, 20), "met2", "#f9a825", 0.35),
    ((70, 20), "met3", "#6d4c41", 0.35),
    ((89, 44), "capm", "#00838f", 0.5),
    ((71, 20), "met4", "#546e7a", 0.3),
]


def main(gds, png):
    library = gdstk.read_gds(gds)
    top = library.top_level()[0]
    polygons = top.get_polygons()
    figure, axes = plt.subplots(figsize=(6.4, 8.0), dpi=110)
    for (layer, datatype), name, color, alpha in LAYERS:
        shapes = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
        axes.add_collection(PolyCollection(shapes, facecolors=color, edgecolors="none", alpha=alpha, label=name))
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{top.name}: {x1 - x0:.1f} x {y1 - y0:.1f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
