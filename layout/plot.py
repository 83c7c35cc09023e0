#!/usr/bin/env python3
# ==============================================================================
# plot.py  pictures of the drawn blocks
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


BLOCKS = ("vref", "refassist", "cref", "enbuf", "bias", "ea", "passfet", "fbdiv")


def shapes_of(path):
    cell = gdstk.read_gds(str(path)).top_level()[0]
    by_layer = {}
    for polygon in cell.get_polygons():
        by_layer.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    return by_layer, cell.bounding_box()


def draw_layers(axes, by_layer, offset=(0.0, 0.0)):
    handles, names = [], []
    for key, name, face, edge, alpha in LAYERS:
        shapes = by_layer.get(key, [])
        if not shapes:
            continue
        moved = [points + offset for points in shapes]
        axes.add_collection(PolyCollection(moved, facecolors=face, edgecolors=edge, alpha=alpha,
                                           linewidths=0.6 if edge != "none" else 0))
        handles.append(plt.Rectangle((0, 0), 1, 1, facecolor=face, edgecolor=edge, alpha=alpha))
        names.append(name)
    return handles, names


def finish(figure, axes, handles, names, title, out):
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)", fontsize=8)
    axes.set_ylabel("y (um)", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.set_title(title, fontsize=9)
    axes.legend(handles, names, fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False)
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)


def one_block(gds, out):
    by_layer, ((x0, y0), (x1, y1)) = shapes_of(gds)
    figure, axes = plt.subplots(figsize=(6.6, 5.4), dpi=120)
    handles, names = draw_layers(axes, by_layer)
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    name = Path(gds).stem
    finish(figure, axes, handles, names, f"{name} layout, {x1 - x0:.1f} x {y1 - y0:.1f} um (SKY130)", out)


def all_blocks(folder, out):
    """Every drawn block in one row at one scale, each with its size."""
    figure, axes = plt.subplots(figsize=(9.0, 3.0), dpi=110)
    handles, x, top = {}, 0.0, 0.0
    for block in BLOCKS:
        by_layer, ((x0, y0), (x1, y1)) = shapes_of(Path(folder) / f"{block}.gds")
        drawn, labels = draw_layers(axes, by_layer, offset=(x - x0, -y0))
        for handle, name in zip(drawn, labels):
            handles.setdefault(name, handle)
        axes.text(x + (x1 - x0) / 2, -6.0, f"{block}\n{x1 - x0:.0f} x {y1 - y0:.0f}", ha="center", va="top",
                  fontsize=7)
        top = max(top, y1 - y0)
        x += (x1 - x0) + 12.0
    axes.set_xlim(-4, x - 8)
    axes.set_ylim(-22, top + 4)
    finish(figure, axes, list(handles.values()), list(handles.keys()),
           "Drawn blocks at one scale, sizes in um (SKY130)", out)


def macro(gds, out):
    """The assembled macro, blocks flattened, with its pin names."""
    lib = gdstk.read_gds(str(gds))
    cell = lib.top_level()[0]
    by_layer = {}
    for polygon in cell.get_polygons():
        by_layer.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(6.4, 6.6), dpi=100)
    handles, names = draw_layers(axes, by_layer)
    for key, name, colour in (((71, 20), "met4", "#8e44ad"),):
        shapes = by_layer.get(key, [])
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.3))
        handles.append(plt.Rectangle((0, 0), 1, 1, facecolor=colour, alpha=0.3))
        names.append(name)
    seen = set()
    for label in cell.labels:
        if label.text in seen:
            continue
        seen.add(label.text)
        x, y = label.origin
        axes.text(x, y + (4 if y > (y0 + y1) / 2 else -4), label.text, fontsize=5, ha="center",
                  va="bottom" if y > (y0 + y1) / 2 else "top", rotation=90)
    axes.set_xlim(-2, 315)
    axes.set_ylim(-30, y1 + 33)
    finish(figure, axes, handles, names, f"orrtrimwake, two rails, {x1 - x0:.0f} x {y1 - y0:.0f} um drawn "
           f"(SKY130)", out)


def main():
    parser = argparse.ArgumentParser(description="Plot the drawn layouts.")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds" / "vref.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "vref_layout.png"))
    parser.add_argument("--blocks", action="store_true",
                        help="every block of build/gds side by side (default out doc/blocks_layout.png)")
    parser.add_argument("--macro", action="store_true",
                        help="the assembled macro build/gds/orrtrimwake.gds (default out doc/macro_layout.png)")
    args = parser.parse_args()
    if args.macro:
        out = args.out if args.out != parser.get_default("out") else str(ROOT / "doc" / "macro_layout.png")
        macro(Path(args.gds).parent / "orrtrimwake.gds", out)
    elif args.blocks:
        out = args.out if args.out != parser.get_default("out") else str(ROOT / "doc" / "blocks_layout.png")
        all_blocks(Path(args.gds).parent, out)
    else:
        one_block(args.gds, args.out)


if __name__ == "__main__":
    main()
