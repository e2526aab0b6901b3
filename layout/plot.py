#!/usr/bin/env python3
"""doc/plots/ilfd_layout.png: the drawn ILFD core, read from the GDS that layout/ilfd.py writes (make layout).

    python3 layout/plot.py [build/layout/ilfd.gds] [doc/plots/ilfd_layout.png]

Each layer is flattened and merged with klayout.db, then filled with matplotlib, lowest layer first.
"""
import os
import sys

import klayout.db as db

os.environ.setdefault("MPLCONFIGDIR", os.path.join(os.environ.get("TMPDIR", "/tmp"), "mystrobe-mpl"))
import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ilfd.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/ilfd_layout.png"
# (GDS layer, datatype, name, colour, alpha), drawn in this order
LAYERS = [(31, 0, "NWell", "#c8c8c8", 0.5), (1, 0, "Activ", "#2ca02c", 0.8), (5, 0, "GatPoly", "#d62728", 0.9),
          (128, 0, "rppd body", "#8c564b", 0.9), (8, 0, "Metal1", "#1f77b4", 0.5), (10, 0, "Metal2", "#9467bd", 0.5),
          (30, 0, "Metal3", "#17becf", 0.6), (50, 0, "Metal4", "#ff7f0e", 0.6), (67, 0, "Metal5", "#bcbd22", 0.5),
          (36, 0, "MIM", "#e377c2", 0.5), (126, 0, "TopMetal1", "#7f7f7f", 0.35)]

if not os.path.exists(GDS):
    sys.exit(f"plot.py: {GDS} not found: run `make layout` first")
ly = db.Layout()
ly.read(GDS)
top = ly.top_cell()
fig, ax = plt.subplots(figsize=(14, 3.6), dpi=100)
handles = []
for layer, dtype, name, colour, alpha in LAYERS:
    li = ly.find_layer(layer, dtype)
    if li is None:
        continue
    region = db.Region(top.begin_shapes_rec(li)).merged()
    polys = [[(p.x * ly.dbu, p.y * ly.dbu) for p in poly.each_point_hull()] for poly in region.each()]
    if not polys:
        continue
    ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none", alpha=alpha))
    handles.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=alpha, label=name))
box = top.dbbox()
ax.set_xlim(box.left - 2, box.right + 2)
ax.set_ylim(box.bottom - 2, box.top + 2)
ax.set_aspect("equal")
ax.set_xlabel("x (um)")
ax.set_ylabel("y (um)")
ax.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
ax.set_title(f"ILFD core as drawn by layout/ilfd.py (make layout), {box.width():.0f} x {box.height():.0f} um: "
             "bias left, core mirrored about x = 0, L2 bank right; MOS below the Metal4 channel, MIM and rppd above",
             fontsize=8)
fig.tight_layout()
os.makedirs(os.path.dirname(PNG) or ".", exist_ok=True)
fig.savefig(PNG, dpi=100)
print(f"plot.py: wrote {PNG}")
