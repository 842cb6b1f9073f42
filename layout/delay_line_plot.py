#!/usr/bin/env python3
# ============================================================================
# layout/delay_line_plot.py    PNG of the drawn delay line
# ============================================================================

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# layer, datatype, colour, opacity
LAYERS = [((31, 0), "#c8e6c9", 0.5),    # NWell
          ((1, 0),  "#2e7d32", 0.8),    # Activ
          ((5, 0),  "#d32f2f", 0.8),    # GatPoly
          ((8, 0),  "#1565c0", 0.45),   # Metal1
          ((10, 0), "#7b1fa2", 0.45),   # Metal2
          ((30, 0), "#ef6c00", 0.55),   # Metal3
          ((36, 0), "#616161", 0.15)]   # MIM
PANELS = 3


def main():
    source, output = sys.argv[1], sys.argv[2]
    top = gdstk.read_gds(source).top_level()[0]
    (left, bottom), (right, upper) = top.bounding_box()
    shapes = {key: top.get_polygons(layer=key[0], datatype=key[1]) for key, _, _ in LAYERS}

    # the row is long and low, so it is cut into panels stacked from the top
    length = (right - left) / PANELS
    figure, axes = plt.subplots(PANELS, 1, figsize=(9, 0.6 + 2.9 * PANELS))
    for panel, axis in enumerate(axes):
        start = left + panel * length
        for key, colour, alpha in LAYERS:
            polygons = [polygon.points for polygon in shapes[key]
                        if polygon.bounding_box()[1][0] >= start and polygon.bounding_box()[0][0] <= start + length]
            axis.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=alpha))
        axis.set_xlim(start, start + length)
        axis.set_ylim(bottom, upper)
        axis.set_aspect("equal")
        axis.tick_params(labelsize=7)
    axes[-1].set_xlabel("x (um)", fontsize=8)
    figure.suptitle(f"delay_line, {right - left:.1f} x {upper - bottom:.1f} um", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100, bbox_inches="tight")


if __name__ == "__main__":
    main()
