# ------------------------------------------------------------------
# plot_layout.py : generates doc/layout.png from the PECFA GDS
# ------------------------------------------------------------------
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# ==================================================================
# Layers drawn, bottom up
# ==================================================================
LAYERS = [
    ((31, 0), "NWell",     "#c8e6c9"),
    ((1, 0),  "Activ",     "#4caf50"),
    ((5, 0),  "GatPoly",   "#d32f2f"),
    ((8, 0),  "Metal1",    "#1e88e5"),
    ((10, 0), "Metal2",    "#8e24aa"),
    ((30, 0), "Metal3",    "#fb8c00"),
    ((50, 0), "Metal4",    "#00897b"),
    ((67, 0), "Metal5",    "#6d4c41"),
    ((126, 0), "TopMetal1", "#546e7a"),
]

source = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pecfa.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/layout.png"
layout = db.Layout()
layout.read(source)
cell = layout.cell("pecfa")

figure, axes = plt.subplots(figsize=(7, 7))
for (number, datatype), name, colour in LAYERS:
    index = layout.find_layer(number, datatype)
    if index is None:
        continue
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    outlines = [[(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.each_point_hull()]
                for polygon in region.each()]
    axes.add_collection(PolyCollection(outlines, facecolor=colour, edgecolor="none", alpha=0.45, label=name))

box = cell.dbbox()
axes.set_xlim(box.left - 2, box.right + 2)
axes.set_ylim(box.bottom - 2, box.top + 2)
axes.set_aspect("equal")
axes.set_xlabel("x (um)")
axes.set_ylabel("y (um)")
axes.set_title("pecfa, %.0f um x %.0f um (doc/plot_layout.py)" % (box.width(), box.height()))
axes.legend(loc="upper right", fontsize=6, framealpha=0.8)
figure.tight_layout()
figure.savefig(target, dpi=110)
