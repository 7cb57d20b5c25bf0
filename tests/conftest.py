"""Shared test helpers."""

import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from regsyn import tech  # noqa: E402


def rewrite_layer(path, name, change):
    """Read a GDS file, replace one layer's shapes by change(region), and write it back."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    index = layout.find_layer(*tech.LAYERS[name])
    region = db.Region(top.shapes(index))
    top.shapes(index).clear()
    top.shapes(index).insert(change(region))
    layout.write(str(path))


def gate_centroids(cell):
    """Gate-area centroid of each active device of a cell's drawn rows, in nm, after checking that each gate is drawn."""
    gates = cell.region("poly") & cell.region("diff")
    sums = {}
    for row in cell.params["rows"]:
        for x1, x2, finger in row.fingers:
            if finger.dummy:
                continue
            box = db.Box(x1, row.y0, x2, row.y0 + row.w)
            assert (db.Region(box) - gates).is_empty(), f"gate {box} is not drawn"
            area = box.width() * box.height()
            total = sums.setdefault(finger.device, [0.0, 0.0, 0.0])
            total[0] += area
            total[1] += area * (x1 + x2) / 2
            total[2] += area * (row.y0 + row.w / 2)
    return {device: (sx / a, sy / a) for device, (a, sx, sy) in sums.items()}


def cell_centre(cell):
    edge = cell.region("boundary").bbox()
    return (edge.left + edge.right) / 2, (edge.bottom + edge.top) / 2


@pytest.fixture
def cases():
    return CASES
