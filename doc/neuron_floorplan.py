"""Neuron floor plan picture."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.patches as patches  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cells import neuron  # noqa: E402
from regsyn import tech  # noqa: E402

# Layers drawn from the GDS, bottom first, with their colour and opacity
LAYERS = [("nwell", "#9ccc9c", 0.35), ("diff", "#2e8b57", 0.6), ("poly", "#c0392b", 0.5), ("met3", "#17a2b8", 0.35),
          ("capm", "#e67e22", 0.45), ("met4", "#8e44ad", 0.6)]

LABELS = {"synapse": "synapse", "comparator": "comparator", "refractory": "refractory"}


def draw(gds, output):
    """Draw the neuron's GDS layers with the block outlines of its generator over them."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cells()[0]
    unit = layout.dbu
    figure, axes = plt.subplots(figsize=(6.4, 6.4), dpi=110)

    # Layers from the GDS
    for name, colour, alpha in LAYERS:
        index = layout.find_layer(*tech.LAYERS[name])
        if index is None:
            raise SystemExit(f"neuron_floorplan: {gds} holds no {name} layer")
        region = db.Region(top.begin_shapes_rec(index)).merged()
        for polygon in region.each():
            points = [(point.x * unit, point.y * unit) for point in polygon.each_point_hull()]
            axes.add_patch(patches.Polygon(points, closed=True, facecolor=colour, edgecolor="none", alpha=alpha))

    # Block outlines and names from the generator
    cell = neuron.neuron()
    for key, box in cell.params["blocks"].items():
        x1, y1, x2, y2 = (value / 1000 for value in box)
        axes.add_patch(patches.Rectangle((x1, y1), x2 - x1, y2 - y1, fill=False, edgecolor="black", linewidth=1.2))
        axes.text((x1 + x2) / 2, y2 - 1.5, LABELS[key], ha="center", va="top", fontsize=9,
                  bbox={"facecolor": "white", "alpha": 0.8, "edgecolor": "none"})
    x1, y1, x2, y2 = (value / 1000 for value in cell.params["capm"])
    axes.text((x1 + x2) / 2, (y1 + y2) / 2, "Cmem", ha="center", va="center", fontsize=9,
              bbox={"facecolor": "white", "alpha": 0.8, "edgecolor": "none"})
    edge = [value / 1000 for value in cell.params["edge"]]
    axes.add_patch(patches.Rectangle(edge[:2], edge[2] - edge[0], edge[3] - edge[1], fill=False, edgecolor="black",
                                     linewidth=2))
    axes.set_xlim(edge[0] - 1, edge[2] + 1)
    axes.set_ylim(edge[1] - 1, edge[3] + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("neuron: nwell, diff, poly, met3, capm and met4")
    figure.tight_layout()
    figure.savefig(output)
    print(f"neuron_floorplan: wrote {output} from {gds}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the neuron's floor plan from its GDS.")
    parser.add_argument("--gds", default="build/gds/neuron.gds")
    parser.add_argument("--out", default="doc/neuron_floorplan.png")
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        raise SystemExit(f"neuron_floorplan: {args.gds} is missing; run make layout first")
    draw(args.gds, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
