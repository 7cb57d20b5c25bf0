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


@pytest.fixture
def cases():
    return CASES
