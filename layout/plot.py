#!/usr/bin/env python3
"""Draw the flattened top cell of a GDS file on the SG13G2 layers to a PNG."""
import argparse
import sys
import time
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]

# name, (layer, datatype), colour, opacity
LAYERS = (
    ("NWell", (31, 0), "#7fbf7f", 0.15),
    ("pSD", (14, 0), "#e6d96b", 0.12),
    ("Activ", (1, 0), "#2ca02c", 0.35),
    ("GatPoly", (5, 0), "#d62728", 0.55),
    ("Cont", (6, 0), "#202020", 0.6),
    ("EmWind", (33, 0), "#e020c0", 0.8),
    ("Metal1", (8, 0), "#1f77b4", 0.35),
    ("Metal2", (10, 0), "#ff7f0e", 0.35),
    ("Metal3", (30, 0), "#9467bd", 0.35),
    ("Metal4", (50, 0), "#17becf", 0.35),
    ("Metal5", (67, 0), "#8c564b", 0.35),
    ("MIM", (36, 0), "#ff69b4", 0.45),
    ("TopMetal1", (126, 0), "#7f7f7f", 0.3),
    ("TopMetal2", (134, 0), "#bcbd22", 0.25),
)
# fine layers left out first when a drawing is crowded
DROP_ORDER = ("Cont", "GatPoly", "Activ", "pSD")
POLYGON_BUDGET = 100_000
OUTLINE_LIMIT = 20_000
LABEL_LIMIT = 300
FIGURE_WIDTH = 10.0
DPI = 110


def read_top(path, name=None):
    """Top cell of a GDS file (or the named cell), with coordinates in um."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"no GDS file {path}")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except (OSError, RuntimeError, ValueError) as error:
        raise SystemExit(f"{path} is not a readable GDS file ({error})")
    if not library.cells:
        raise SystemExit(f"{path} holds no cell")

    if name is not None:
        cells = [cell for cell in library.cells if cell.name == name]
        if not cells:
            raise SystemExit(f"{path} has no cell {name}")
        return cells[0]
    tops = library.top_level()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)[:12])
        raise SystemExit(f"{path} has {len(tops)} top cells ({names}); pick one with --cell")
    return tops[0]


def flatten(cell):
    """A flattened copy of the cell without its labels."""
    flat = cell.copy(cell.name).flatten()
    flat.remove(*flat.labels)
    if not flat.polygons and not flat.paths:
        raise SystemExit(f"cell {cell.name} holds no shape")
    return flat


def extent(flat):
    """Bounding box of the shapes on all layers, its width, height and area in um and um^2."""
    (x0, y0), (x1, y1) = flat.bounding_box()
    width, height = x1 - x0, y1 - y0
    return ((x0, y0), (x1, y1)), width, height, width * height


def measure(path, name=None):
    """Bounding box, width, height and area of a GDS file's top cell (labels do not count)."""
    return extent(flatten(read_top(path, name)))


def layer_shapes(flat):
    """Outlines on the SG13G2 layers we draw, grouped by (layer, datatype); this empties the others."""
    flat.filter([layer[1] for layer in LAYERS], remove=False)
    shapes = {}
    polygons = list(flat.polygons)
    for path in flat.paths:
        polygons.extend(path.to_polygons())
    for polygon in polygons:
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    return shapes


def drawn_layers(shapes):
    """Layers to draw and the fine layers left out to stay within the polygon budget."""
    present = [layer for layer in LAYERS if layer[1] in shapes]
    left_out = []
    for name in DROP_ORDER:
        total = sum(len(shapes[layer[1]]) for layer in present)
        if total <= POLYGON_BUDGET:
            break
        if any(layer[0] == name for layer in present):
            present = [layer for layer in present if layer[0] != name]
            left_out.append(name)
    return present, left_out


def source_name(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def draw(path, png, name=None, title=None):
    """Write the PNG and return the cell's extent as measure() does."""
    started = time.monotonic()
    cell = read_top(path, name)
    flat = flatten(cell)
    box, width, height, area = extent(flat)
    shapes = layer_shapes(flat)
    layers, left_out = drawn_layers(shapes)
    if not layers:
        raise SystemExit(f"cell {cell.name} has no shape on a drawn SG13G2 layer")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    from matplotlib.patches import Patch

    # outlines only help where shapes are a few pixels wide or more
    drawn = sum(len(shapes[layer[1]]) for layer in layers)
    outline = 0.3 if drawn <= OUTLINE_LIMIT else 0.0

    # a long block gets a wide, short figure rather than a square one
    figure_height = min(7.0, max(2.8, 1.8 + (FIGURE_WIDTH - 2.5) * height / max(width, 1e-9)))
    figure, axis = plt.subplots(figsize=(FIGURE_WIDTH, figure_height))
    handles = []
    for order, (layer_name, key, colour, opacity) in enumerate(layers):
        outlines = shapes[key]
        collection = PolyCollection(
            outlines, facecolors=colour, edgecolors=colour, linewidths=outline, alpha=opacity, zorder=order
        )
        axis.add_collection(collection)
        handles.append(Patch(facecolor=colour, edgecolor=colour, alpha=max(opacity, 0.3),
                             label=f"{layer_name} {key[0]}/{key[1]} ({len(outlines)})"))
    for layer_name in left_out:
        handles.append(Patch(facecolor="none", edgecolor="none", label=f"{layer_name} not drawn"))

    # port names
    labels = cell.get_labels(apply_repetitions=True, depth=0)
    if len(labels) <= LABEL_LIMIT:
        for label in labels:
            axis.text(*label.origin, label.text, fontsize=5, ha="center", va="center",
                      zorder=len(layers) + 1, clip_on=True)

    (x0, y0), (x1, y1) = box
    margin = 0.02 * max(width, height)
    axis.set_xlim(x0 - margin, x1 + margin)
    axis.set_ylim(y0 - margin, y1 + margin)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.tick_params(labelsize=7)
    axis.legend(handles=handles, fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1.0), borderaxespad=0.0)

    heading = f"{cell.name}: {width:.2f} x {height:.2f} um, {area:.1f} um^2"
    if title:
        heading += f"\n{title}"
    axis.set_title(heading, fontsize=9)
    figure.text(0.01, 0.01, f"Drawn by layout/plot.py from {source_name(path)}", fontsize=6, color="#505050")
    figure.tight_layout(rect=(0.0, 0.03, 1.0, 1.0))

    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=DPI)
    plt.close(figure)

    note = f", left out {', '.join(left_out)}" if left_out else ""
    print(f"wrote {png}: {drawn} polygons in {time.monotonic() - started:.1f} s{note}", file=sys.stderr)
    return box, width, height, area


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="cell to draw instead of the single top cell")
    parser.add_argument("--title", help="second title line")
    args = parser.parse_args(argv)
    draw(args.gds, args.png, args.cell, args.title)


if __name__ == "__main__":
    main()
