#!/usr/bin/env python3
"""Draw a routed standard-cell block from its GDS: placed cells as boxes, and the wiring."""
import argparse
import io
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot  # noqa: E402

# cell classes by master name, first match wins: label, prefixes, colour
CELL_CLASSES = (
    ("fill", ("sg13g2_fill", "sg13g2_decap"), "#eeeeee"),
    ("registers", ("sg13g2_dfrbp", "sg13g2_sdfrbp", "sg13g2_sdfbbp", "sg13g2_dlh", "sg13g2_dll"), "#d62728"),
    ("buffers", ("sg13g2_buf", "sg13g2_dlygate", "sg13g2_inv_16", "sg13g2_inv_8"), "#2ca02c"),
    ("logic", ("sg13g2_",), "#7f9fbf"),
)
# routing layers: name, (layer, datatype), colour, opacity
WIRING = (
    ("Metal2", (10, 0), "#ff7f0e", 0.35),
    ("Metal3", (30, 0), "#9467bd", 0.35),
    ("Metal4", (50, 0), "#17becf", 0.6),
    ("Metal5", (67, 0), "#8c564b", 0.6),
    ("TopMetal1", (126, 0), "#7f7f7f", 0.35),
    ("TopMetal2", (134, 0), "#bcbd22", 0.3),
)
FIGURE_SIZE = (9.0, 7.6)
DPI = 100
COLOURS = 96


def cell_class(name):
    for label, prefixes, _ in CELL_CLASSES:
        if name.startswith(prefixes):
            return label
    return None


def placed_cells(cell):
    """Outlines of the standard cells placed in the top cell, by class; vias and other
    references are left out."""
    boxes = {label: [] for label, _, _ in CELL_CLASSES}
    for reference in cell.references:
        if isinstance(reference.cell, str):
            raise SystemExit(f"cell {cell.name} places {reference.cell}, which the GDS does not hold")
        label = cell_class(reference.cell.name)
        if label is None:
            continue
        box = reference.bounding_box()
        if box is None:
            continue
        (x0, y0), (x1, y1) = box
        boxes[label].append(((x0, y0), (x1, y0), (x1, y1), (x0, y1)))
    if not any(boxes[label] for label in boxes if label != "fill"):
        raise SystemExit(f"cell {cell.name} places no standard cell")
    return boxes


def wiring(cell):
    """Outlines of the top cell's own shapes on the routing layers, by (layer, datatype)."""
    keys = {key for _, key, _, _ in WIRING}
    shapes = {key: [] for key in keys}
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) in keys:
            shapes[(polygon.layer, polygon.datatype)].append(polygon.points)
    for path in cell.paths:
        for polygon in path.to_polygons():
            if (polygon.layer, polygon.datatype) in keys:
                shapes[(polygon.layer, polygon.datatype)].append(polygon.points)
    return shapes


def draw(gds, png, name=None, title=None):
    """Write the PNG and return the block's width and height in um."""
    started = time.monotonic()
    cell = plot.read_top(gds, name)
    boxes = placed_cells(cell)
    shapes = wiring(cell)
    (x0, y0), (x1, y1) = cell.bounding_box()
    width, height = x1 - x0, y1 - y0

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    from matplotlib.patches import Patch
    from PIL import Image

    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    handles = []
    for order, (label, _, colour) in enumerate(CELL_CLASSES):
        if not boxes[label]:
            continue
        axis.add_collection(PolyCollection(boxes[label], facecolors=colour, edgecolors="none", zorder=order))
        handles.append(Patch(facecolor=colour, label=f"{label} ({len(boxes[label])})"))
    for order, (layer_name, key, colour, opacity) in enumerate(WIRING, len(CELL_CLASSES)):
        if not shapes[key]:
            continue
        axis.add_collection(PolyCollection(shapes[key], facecolors=colour, edgecolors="none", alpha=opacity,
                                           zorder=order))
        handles.append(Patch(facecolor=colour, alpha=max(opacity, 0.4),
                             label=f"{layer_name} {key[0]}/{key[1]} ({len(shapes[key])})"))

    margin = 0.01 * max(width, height)
    axis.set_xlim(x0 - margin, x1 + margin)
    axis.set_ylim(y0 - margin, y1 + margin)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.tick_params(labelsize=7)
    axis.legend(handles=handles, fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0), borderaxespad=0.0)
    heading = f"{cell.name}: {width:.1f} x {height:.1f} um"
    if title:
        heading += f"\n{title}"
    axis.set_title(heading, fontsize=9)
    figure.text(0.01, 0.01, f"Drawn by layout/plot_routed.py from {plot.source_name(gds)}", fontsize=6,
                color="#505050")
    figure.tight_layout(rect=(0.0, 0.03, 1.0, 1.0))

    # A palette keeps the busy wiring to a small file
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=COLOURS)
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    image.save(png, optimize=True)

    cells = sum(len(boxes[label]) for label in boxes if label != "fill")
    print(f"wrote {png}: {cells} cells in {time.monotonic() - started:.1f} s", file=sys.stderr)
    return width, height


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
