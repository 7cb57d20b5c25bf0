"""Guard ring tests."""

import klayout.db as db
import pytest

from regsyn import guard
from regsyn.cell import Cell


def tap_polygons(cell):
    tap = cell.region("tap")
    tap.merge()
    return list(tap.each())


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_is_one_closed_polygon_around_the_opening(kind):
    cell = Cell(name="ring", ports=["vss"])
    opening = (0, 0, 10000, 6000)
    ring = guard.draw_ring(cell, kind, "vss", opening)
    polygons = tap_polygons(cell)
    assert len(polygons) == 1
    assert polygons[0].holes() == 1
    hole = db.Polygon(list(polygons[0].each_point_hole(0)))
    assert hole.bbox() == db.Box(*opening)
    assert ring.outer == (-guard.TAP_WIDTH, -guard.TAP_WIDTH, 10000 + guard.TAP_WIDTH, 6000 + guard.TAP_WIDTH)


@pytest.mark.parametrize("kind, implant", [("p", "psdm"), ("n", "nsdm")])
def test_ring_implant_covers_the_tap(kind, implant):
    cell = Cell(name="ring", ports=["vss"])
    guard.draw_ring(cell, kind, "vss", (0, 0, 5000, 5000))
    assert (cell.region("tap") - cell.region(implant)).is_empty()
    other = "nsdm" if implant == "psdm" else "psdm"
    assert cell.region(other).is_empty()


@pytest.mark.parametrize("kind, implant", [("p", "psdm"), ("n", "nsdm")])
def test_ring_implant_reaches_0_125_um_past_both_edges_of_the_tap(kind, implant):
    cell = Cell(name="ring", ports=["vss"])
    ring = guard.draw_ring(cell, kind, "vss", (0, 0, 5000, 5000))
    merged = cell.region(implant)
    merged.merge()
    polygons = list(merged.each())
    assert len(polygons) == 1 and polygons[0].holes() == 1
    hole = db.Polygon(list(polygons[0].each_point_hole(0)))
    assert hole.bbox() == db.Box(125, 125, 4875, 4875)
    x1, y1, x2, y2 = ring.outer
    assert polygons[0].bbox() == db.Box(x1 - 125, y1 - 125, x2 + 125, y2 + 125)


def test_ring_is_strapped_in_li_and_met1():
    cell = Cell(name="ring", ports=["vss"])
    guard.draw_ring(cell, "p", "vss", (0, 0, 5000, 5000))
    for layer in ("li", "met1"):
        merged = cell.region(layer)
        merged.merge()
        assert [polygon.holes() for polygon in merged.each()] == [1], layer
    assert cell.region("licon").count() > 20
    assert cell.region("mcon").count() > 20


def test_ring_cells_at_three_sizes():
    sides = {}
    for cell in guard.cells():
        ring = cell.params["ring"]
        x1, y1, x2, y2 = ring.inner
        sides[cell.name] = (x2 - x1, y2 - y1)
    assert sides["tap_ring_s"] == (10000, 10000)
    assert sides["tap_ring_m"] == (20000, 20000)
    assert sides["nwell_ring_l"] == (40000, 40000)
    assert len(sides) == 6


def test_ring_opening_just_too_small_is_refused():
    cell = Cell(name="ring", ports=["vss"])
    smallest = 2 * guard.CORNER_MARGIN + 170
    guard.draw_ring(cell, "p", "vss", (0, 0, smallest, smallest))
    with pytest.raises(ValueError, match="too small"):
        guard.draw_ring(Cell(name="ring2", ports=["vss"]), "p", "vss", (0, 0, smallest - 5, smallest))


def test_ring_refuses_an_unknown_kind_and_an_off_grid_opening():
    with pytest.raises(ValueError, match="kind"):
        guard.draw_ring(Cell(name="ring", ports=["vss"]), "x", "vss", (0, 0, 5000, 5000))
    with pytest.raises(ValueError, match="off the grid"):
        guard.draw_ring(Cell(name="ring", ports=["vss"]), "p", "vss", (0, 0, 5001, 5000))


@pytest.mark.parametrize("width", [5000, 5270, 5300, 5340, 13985])
def test_end_contacts_of_a_side_keep_the_li_enclosure_of_two_adjacent_edges(width):
    # li.5 wants 0.08 um of li on two adjacent edges of a licon; the end licons of the bottom and
    # top sides get it only along the side, so they must stand 0.08 um inside the li's end.
    cell = Cell(name="ring", ports=["vss"])
    guard.draw_ring(cell, "p", "vss", (0, 0, width, 4000))
    outer_left = -guard.TAP_WIDTH
    outer_right = width + guard.TAP_WIDTH
    li_left = outer_left + guard.LI_INSET
    li_right = outer_right - guard.LI_INSET
    bottom = [box for box in (p.bbox() for p in cell.region("licon").each()) if box.top <= 0]
    assert min(box.left for box in bottom) - li_left >= 80
    assert li_right - max(box.right for box in bottom) >= 80
