import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawing order, bottom first
STYLE = [
    ((64, 20), "nwell", "#c8c8f0"),
    ((65, 20), "diff", "#4caf50"),
    ((65, 44), "tap", "#2e7d32"),
    ((86, 20), "rpm", "#f3e0c0"),
    ((66, 20), "poly", "#d32f2f"),
    ((67, 20), "li", "#8d6e63"),
    ((68, 20), "met1", "#1e88e5"),
    ((69, 20), "met2", "#ab47bc"),
    ((70, 20), "met3", "#26a69a"),
    ((89, 44), "capm", "#ffca28"),
    ((71, 20), "met4", "#ef6c00"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    library = gdstk.read_gds(args.gds)
    top = library.top_level()[0]
    shapes = {}
    for polygon in top.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    figure, axes = plt.subplots(figsize=(9, 6), dpi=110)
    for key, name, colour in STYLE:
        if key in shapes:
            axes.add_collection(PolyCollection(shapes[key], facecolors=colour, edgecolors="none", alpha=0.45, label=name))
    (x1, y1), (x2, y2) = top.bounding_box()
    axes.set_xlim(x1 - 1, x2 + 1)
    axes.set_ylim(y1 - 1, y2 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(args.title or top.name, fontsize=9)
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
