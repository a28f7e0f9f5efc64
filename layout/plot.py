"""Draws doc/core_layout.png from build/layout/core.gds. The PNG is a
generated file, committed for the README and the datasheet; rerun this after
`make layout` when the layout changes."""

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# bottom to top, with the colours of a layout viewer
LAYERS = [
    ("deep n-well", (64, 18), "#c8b4e6"),
    ("n-well", (64, 20), "#e6d2a0"),
    ("diffusion", (65, 20), "#5fa05f"),
    ("poly", (66, 20), "#d05050"),
    ("met2", (69, 20), "#7fa7d9"),
    ("met3", (70, 20), "#4a6fb0"),
    ("met4", (71, 20), "#9b7fc9"),
    ("MIM", (89, 44), "#d0a040"),
]


def main(gds="build/layout/core.gds", out="doc/core_layout.png"):
    lib = gdstk.read_gds(gds)
    top = next(c for c in lib.top_level() if c.name == "core")
    fig, ax = plt.subplots(figsize=(7.5, 4.4), dpi=110)
    for name, (layer, datatype), colour in LAYERS:
        polys = [p.points for p in top.get_polygons(layer=layer, datatype=datatype)]
        ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none",
                                         alpha=0.55, label=name))
    (x0, y0), (x1, y1) = top.bounding_box()
    ax.set_xlim(x0 - 5, x1 + 5)
    ax.set_ylim(y0 - 5, y1 + 5)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"iroboost core, {x1 - x0:.0f} x {y1 - y0:.0f} um")
    ax.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(*sys.argv[1:])
