#!/usr/bin/env python3
# ==============================================================================
# plot.py  picture of the drawn reference core
# ==============================================================================
import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# drawn bottom to top: (layer, datatype), name, face, edge, alpha
LAYERS = [
    ((64, 18), "deep n-well", "none", "#7a4fa3", 1.0),
    ((64, 20), "n-well", "#f3e6a6", "none", 0.7),
    ((75, 20), "thick oxide", "none", "#c0392b", 0.8),
    ((65, 20), "diffusion", "#59b159", "none", 0.9),
    ((65, 44), "tap", "#2e7d32", "none", 0.9),
    ((66, 20), "poly", "#d64541", "none", 0.75),
    ((68, 20), "met1", "#3d6fd1", "none", 0.35),
    ((69, 20), "met2", "#e08a1e", "none", 0.35),
    ((70, 20), "met3", "#7f8c8d", "none", 0.25),
    ((89, 44), "MIM", "none", "#111111", 1.0),
]


def main():
    parser = argparse.ArgumentParser(description="Plot the reference core's layout.")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds" / "vref.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "vref_layout.png"))
    args = parser.parse_args()

    cell = gdstk.read_gds(args.gds).top_level()[0]
    by_layer = {}
    for polygon in cell.get_polygons():
        by_layer.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    (x0, y0), (x1, y1) = cell.bounding_box()

    figure, axes = plt.subplots(figsize=(6.6, 5.4), dpi=120)
    handles = []
    for key, name, face, edge, alpha in LAYERS:
        shapes = by_layer.get(key, [])
        if not shapes:
            continue
        collection = PolyCollection(shapes, facecolors=face, edgecolors=edge, alpha=alpha,
                                    linewidths=0.6 if edge != "none" else 0)
        axes.add_collection(collection)
        handles.append(plt.Rectangle((0, 0), 1, 1, facecolor=face, edgecolor=edge, alpha=alpha))
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)", fontsize=8)
    axes.set_ylabel("y (um)", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.set_title(f"vref layout, {x1 - x0:.1f} x {y1 - y0:.1f} um (SKY130)", fontsize=9)
    axes.legend(handles, [layer[1] for layer in LAYERS if by_layer.get(layer[0])],
                fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False)
    figure.tight_layout()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
