# ---------------------------------------------------------------------------
# plot_layout.py  generates the core layout plot from the built GDS
# ---------------------------------------------------------------------------
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# layer, colour, opacity; drawn bottom up
STYLE = [
    ((14, 0), "#f2d7a6", 0.5),    # pSD
    ((1, 0), "#3aa655", 0.6),     # Activ
    ((5, 0), "#c0392b", 0.7),     # GatPoly (rppd bodies)
    ((8, 0), "#2f6db5", 0.45),    # Metal1
    ((10, 0), "#8e44ad", 0.45),   # Metal2
    ((30, 0), "#e67e22", 0.45),   # Metal3
    ((50, 0), "#16a085", 0.45),   # Metal4
    ((67, 0), "#7f8c8d", 0.35),   # Metal5
    ((36, 0), "#d35400", 0.5),    # MIM
    ((126, 0), "#f1c40f", 0.3),   # TopMetal1
]

gds, png = sys.argv[1], sys.argv[2]
cell = gdstk.read_gds(gds)["tacrx_core"].copy("flat").flatten()
shapes = {}
for polygon in cell.polygons:
    shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

figure, axes = plt.subplots(figsize=(7.5, 5.0), dpi=110)
for key, colour, alpha in STYLE:
    if key in shapes:
        axes.add_collection(PolyCollection(shapes[key], facecolors=colour, edgecolors="none", alpha=alpha))
for text in cell.labels:
    if text.texttype == 25:
        axes.annotate(text.text, text.origin, fontsize=6, ha="center", va="center", color="black")
(x0, y0), (x1, y1) = cell.bounding_box()
axes.set_xlim(x0 - 2, x1 + 2)
axes.set_ylim(y0 - 2, y1 + 2)
axes.set_aspect("equal")
axes.set_xlabel("x (um)")
axes.set_ylabel("y (um)")
axes.set_title("tacrx_core layout (I quad and master latch left, Q and slave right)", fontsize=9)
figure.tight_layout()
figure.savefig(png)
