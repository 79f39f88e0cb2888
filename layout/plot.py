#!/usr/bin/env python3
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawn in this order, contacts and implants left out
STYLE = [
    ((64, 20), "nwell", "#f2e6c9"),
    ((65, 20), "diff", "#3a9a3a"),
    ((65, 44), "tap", "#7a5a2a"),
    ((66, 20), "poly", "#d23030"),
    ((86, 20), "rpm", "#f0a0d0"),
    ((67, 20), "li", "#8a5ad0"),
    ((68, 20), "met1", "#3060e0"),
    ((69, 20), "met2", "#e07020"),
    ((70, 20), "met3", "#20a0a0"),
    ((89, 44), "capm", "#606060"),
    ((71, 20), "met4", "#a0a020"),
]


def main():
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/capmult.gds")
    png = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/capmult_layout.png")
    lib = gdstk.read_gds(str(gds))
    top = lib.top_level()[0]
    shapes = {}
    for polygon in top.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    (x0, y0), (x1, y1) = top.bounding_box()
    height = 7.0
    figure, axes = plt.subplots(figsize=(height * (x1 - x0) / (y1 - y0) + 1.6, height))
    for key, name, colour in STYLE:
        if key in shapes:
            axes.add_collection(PolyCollection(shapes[key], facecolors=colour, edgecolors="none",
                                               alpha=0.55, label=name))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{top.name}, {(x1 - x0):.0f} x {(y1 - y0):.0f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=110, bbox_inches="tight")


if __name__ == "__main__":
    main()
