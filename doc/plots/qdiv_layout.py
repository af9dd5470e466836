"""Plot of the drawn quadrature divider from its GDS: python3 doc/plots/qdiv_layout.py GDS PNG"""
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Patch, Polygon

# gds layer, name, colour, fill opacity, drawing order
LAYERS = [
    ((65, 20), "diffusion", "#2ca02c", 0.55),
    ((65, 44), "tap", "#98df8a", 0.7),
    ((66, 20), "poly", "#d62728", 0.6),
    ((66, 13), "poly resistor", "#ff9896", 0.8),
    ((68, 20), "metal1", "#1f77b4", 0.35),
    ((69, 20), "metal2", "#9467bd", 0.35),
    ((70, 20), "metal3", "#ff7f0e", 0.3),
    ((89, 44), "MIM", "#8c564b", 0.35),
    ((71, 20), "metal4", "#7f7f7f", 0.3),
]
LABELS = [(69, 5), (71, 5)]


def main(gds, png):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()

    fig, ax = plt.subplots(figsize=(6.4, 7.2), dpi=110)
    for (layer, datatype), _, colour, alpha in LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        for polygon in region.each():
            points = [(p.x * layout.dbu, p.y * layout.dbu) for p in polygon.to_simple_polygon().each_point()]
            ax.add_patch(Polygon(points, closed=True, facecolor=colour, edgecolor=colour,
                                 alpha=alpha, linewidth=0.3))

    # port names
    for layer, datatype in LABELS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                position = shape.text.trans.disp.to_dtype(layout.dbu)
                ax.annotate(shape.text.string, (position.x, position.y), fontsize=7, weight="bold",
                            ha="center", va="center",
                            bbox=dict(boxstyle="round,pad=0.15", facecolor="white", alpha=0.8, linewidth=0))
            shapes.next()

    # 5 um scale bar under the cell
    x0, y0 = box.left, box.bottom - 1.5
    ax.plot([x0, x0 + 5], [y0, y0], color="black", linewidth=2.5)
    ax.text(x0 + 2.5, y0 - 0.5, "5 µm", ha="center", va="top", fontsize=8)

    ax.set_xlim(box.left - 1, box.right + 1)
    ax.set_ylim(box.bottom - 3.5, box.top + 1)
    ax.set_aspect("equal")
    ax.set_xlabel("x (µm)")
    ax.set_ylabel("y (µm)")
    ax.set_title(f"qdiv, {box.width():.1f} µm × {box.height():.1f} µm", fontsize=10)
    handles = [Patch(facecolor=colour, alpha=min(1.0, alpha + 0.2), label=name)
               for _, name, colour, alpha in LAYERS]
    ax.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    fig.tight_layout()
    fig.savefig(png, dpi=110)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
