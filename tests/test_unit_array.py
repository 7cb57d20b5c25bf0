"""Unit array generator tests."""

import re
from itertools import combinations

import pytest

from conftest import cell_centre, gate_centroids
from regsyn import views
from regsyn.checks import layout
from regsyn.primitives import unit_array

DRAIN = {group: drain for group, (drain, _) in unit_array.GROUPS.items()}


def square_means(order):
    """Mean square distance from the middle row of each group's rows."""
    sums = {}
    for distance, group in enumerate(order):
        if distance:
            sums.setdefault(group, []).append(distance * distance)
    return {group: sum(values) / len(values) for group, values in sums.items()}


def test_rows_hold_every_group_mirror_symmetric_about_the_unit_of_one():
    groups = unit_array.row_groups()
    assert len(groups) == 25 and groups[12] == "one"
    assert groups == groups[::-1]
    for group, (_, count) in unit_array.GROUPS.items():
        assert groups.count(group) == count


def test_row_order_is_the_one_whose_groups_best_share_a_curved_gradient():
    # Search every split of the distances 1 to 12 among the groups' pairs of rows, and compare.
    target = sum(j * j for j in range(1, 13)) / 12
    ours = max(abs(value - target) for value in square_means(unit_array.ORDER_FROM_CENTRE).values())
    distances = range(1, 13)
    best = None
    for two in combinations(distances, 1):
        rest = [j for j in distances if j not in two]
        for four in combinations(rest, 2):
            left = [j for j in rest if j not in four]
            for eight in combinations(left, 4):
                bias = [j for j in left if j not in eight]
                spread = max(abs(sum(j * j for j in part) / len(part) - target) for part in (two, four, eight, bias))
                best = spread if best is None else min(best, spread)
    print(f"largest departure of a group's mean square distance: ours {ours:.3f}, best {best:.3f}")
    assert ours == pytest.approx(best)


@pytest.mark.parametrize("size", ["s", "m", "l"])
def test_every_group_centroid_lies_at_the_cells_centre(size):
    cell = unit_array.unit_array(size)
    centroids = gate_centroids(cell)
    assert set(centroids) == set(unit_array.GROUPS)
    for group, point in centroids.items():
        assert point == pytest.approx(cell_centre(cell), abs=0.5), group


def test_every_unit_row_is_the_same_strip_moved_up():
    cell = unit_array.unit_array("m")
    units = cell.params["rows"][1:-1]
    shapes = {tuple((x1, x2, finger.dummy) for x1, x2, finger in row.fingers) for row in units}
    assert len(shapes) == 1
    pitches = {b.y0 - a.y0 for a, b in zip(cell.params["rows"], cell.params["rows"][1:])}
    assert len(pitches) == 1


@pytest.mark.parametrize("size", ["s", "m", "l"])
def test_netlist_has_25_units_of_the_size_and_dummies_on_the_net_they_share(size):
    cell = unit_array.unit_array(size, f"unit_array_{size}")
    spec = unit_array.SIZES[size]
    lines = views.netlist(cell, "test").splitlines()
    assert lines[1] == f".subckt unit_array_{size} gate d0 d1 d2 d3 bias vdd"
    units = {}
    for line in lines:
        if not line.startswith("X"):
            continue
        fields = line.split()
        if fields[0].startswith("XD"):
            assert fields[1] == fields[2] == fields[3] and fields[4] == "vdd"
            continue
        group = re.match(r"X([a-z]+)\d+$", fields[0]).group(1)
        assert fields[1:5] == [DRAIN[group], "gate", "vdd", "vdd"]
        assert f" W={spec.w:g} " in line and f" L={spec.l:g} " in line and " nf=1 " in line
        units[group] = units.get(group, 0) + 1
    assert units == {group: count for group, (_, count) in unit_array.GROUPS.items()}


@pytest.mark.parametrize("size", ["s", "m", "l"])
def test_clean_array_passes_the_layout_check(tmp_path, size):
    path = views.write_gds(unit_array.unit_array(size, f"unit_array_{size}"), tmp_path)
    assert layout.check_layout(path, matched=True) == []


@pytest.mark.parametrize("above", [True, False])
def test_an_msb_unit_swapped_with_its_neighbouring_bias_unit_breaks_the_centroid(tmp_path, monkeypatch, above):
    # Swap on either side of the middle row, so that the check sees the groups cross both ways.
    groups = unit_array.row_groups()
    index = 13 if above else 11
    neighbour = index + 1 if above else index - 1
    assert (groups[index], groups[neighbour]) == ("eight", "bias")
    groups[index], groups[neighbour] = groups[neighbour], groups[index]
    monkeypatch.setattr(unit_array, "row_groups", lambda order=None: groups)
    path = views.write_gds(unit_array.unit_array("m", "unit_array_m"), tmp_path)
    findings = layout.check_layout(path, matched=True)
    assert len(findings) == 1
    assert "bias and d3 groups" in findings[0] or "d3 and bias groups" in findings[0]
    assert "centroid broken" in findings[0] and " in y" in findings[0]


def test_units_too_short_for_the_spines_are_refused():
    unit_array.unit_array(unit_array.UnitSize(w=0.5, l=3.15))
    with pytest.raises(ValueError, match="no room for the 6 spines"):
        unit_array.unit_array(unit_array.UnitSize(w=0.5, l=3.1))


def test_an_order_missing_a_unit_and_an_unknown_size_are_refused():
    with pytest.raises(ValueError, match="not the units of every group"):
        unit_array.unit_array("m", order=("one",) + unit_array.ORDER_FROM_CENTRE[1:-1] + ("eight",))
    with pytest.raises(ValueError, match="size"):
        unit_array.unit_array("xl")


def test_every_port_is_labelled_on_metal():
    cell = unit_array.unit_array("s")
    labels = {}
    for name in ("met1_pin", "met2_pin"):
        for shape in cell.top.shapes(cell.layer(name)).each():
            if shape.is_text():
                labels[shape.text.string] = name
    assert labels == {"gate": "met2_pin", "d0": "met2_pin", "d1": "met2_pin", "d2": "met2_pin", "d3": "met2_pin",
                      "bias": "met2_pin", "vdd": "met1_pin"}
