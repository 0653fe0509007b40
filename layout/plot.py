#!/usr/bin/env python3
"""PNG of the drawn quadrant: python3 layout/plot.py [GDS] [PNG]."""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/quadrant.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/quadrant_layout.png"

# bottom to top, with the colours of a usual layer view
LAYERS = [
    ((1, 0), "#2e8b57", "Activ"),
    ((5, 0), "#d62728", "GatPoly"),
    ((128, 0), "#ff9896", "PolyRes"),
    ((8, 0), "#1f77b4", "Metal1"),
    ((10, 0), "#9467bd", "Metal2"),
    ((30, 0), "#17becf", "Metal3"),
    ((50, 0), "#bcbd22", "Metal4"),
    ((36, 0), "#8c564b", "MIM"),
    ((126, 0), "#7f7f7f", "TopMetal1"),
]


def main():
    top = gdstk.read_gds(GDS).top_level()[0]
    figure, axes = plt.subplots(figsize=(6.4, 6.4), dpi=110)
    for (layer, datatype), colour, name in LAYERS:
        polygons = top.get_polygons(layer=layer, datatype=datatype)
        if not polygons:
            continue
        alpha = 0.25 if name in ("MIM", "TopMetal1") else 0.55
        axes.add_collection(
            PolyCollection([p.points for p in polygons], facecolors=colour, edgecolors="none", alpha=alpha, label=name)
        )
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"quadrant, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    axes.legend(loc="upper left", fontsize=6, ncol=3, framealpha=0.8)
    figure.tight_layout()
    figure.savefig(PNG)
    print(f"{PNG} from {GDS}")


if __name__ == "__main__":
    main()
