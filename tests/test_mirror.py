"""Mirror generator and netlist tests."""

import re

import pytest

from conftest import cell_centre, gate_centroids
from regsyn import views
from regsyn.checks import layout
from regsyn.devices import Finger
from regsyn.primitives import mirror


def centroid(pattern, net):
    places = [index for index, name in enumerate(pattern) if name == net]
    return sum(places) / len(places)


@pytest.mark.parametrize("size", ["s", "m", "l"])
@pytest.mark.parametrize("polarity", ["n", "p"])
def test_finger_and_dummy_count_per_size(polarity, size):
    cell = mirror.mirror(polarity, size)
    spec = mirror.SIZES[size]
    fingers = [finger for _, _, finger in cell.params["row"].fingers]
    dummies = [finger for finger in fingers if finger.dummy]
    assert len(dummies) == 2
    assert fingers[0].dummy and fingers[-1].dummy
    assert sum(1 for f in fingers if f.device == "A") == spec.fingers_in
    assert sum(1 for f in fingers if f.device == "B") == spec.fingers_out
    assert len(fingers) == spec.fingers_in + spec.fingers_out + 2


@pytest.mark.parametrize("size, area", [("s", 8.0), ("m", 25.0), ("l", 70.0)])
def test_gate_area_per_side_follows_the_plan(size, area):
    assert mirror.SIZES[size].area_in == pytest.approx(area, rel=0.01)


@pytest.mark.parametrize("pairs, ratio", [(2, 1), (4, 1), (2, 3), (4, 2)])
def test_pair_pattern_is_common_centroid(pairs, ratio):
    pattern = mirror.pair_pattern(pairs, ratio)
    assert pattern.count("in") == pairs
    assert pattern.count("out") == pairs * ratio
    assert pattern == pattern[::-1]
    assert centroid(pattern, "in") == pytest.approx(centroid(pattern, "out"))


@pytest.mark.parametrize("pairs, ratio", [(1, 1), (3, 1), (2, 0)])
def test_pair_pattern_refuses_sizes_that_cannot_be_common_centroid(pairs, ratio):
    with pytest.raises(ValueError):
        mirror.pair_pattern(pairs, ratio)


def test_unknown_size_and_polarity_are_refused():
    with pytest.raises(ValueError, match="size"):
        mirror.mirror("n", "xl")
    with pytest.raises(ValueError, match="polarity"):
        mirror.mirror("x", "s")


def test_finger_just_under_the_minimum_is_refused():
    mirror.mirror("n", mirror.MirrorSize(w=0.42, l=0.5, pairs=2))
    with pytest.raises(ValueError, match="minimum"):
        mirror.mirror("n", mirror.MirrorSize(w=0.415, l=0.5, pairs=2))
    with pytest.raises(ValueError, match="minimum"):
        mirror.mirror("n", mirror.MirrorSize(w=0.42, l=0.495, pairs=2))


@pytest.mark.parametrize("polarity, rail", [("n", "vss"), ("p", "vdd")])
def test_netlist_port_order_and_terminals(polarity, rail):
    cell = mirror.mirror(polarity, "s", f"mirror_{polarity}_s")
    text = views.netlist(cell, "regsyn/primitives/mirror.py")
    lines = text.splitlines()
    assert lines[1] == f".subckt mirror_{polarity}_s in out {rail}"
    assert lines[-1] == f".ends mirror_{polarity}_s"
    assert " m=" not in text and "\nm=" not in text
    devices = [line.split() for line in lines if line.startswith("X")]
    for fields in devices:
        drain, gate, source, body = fields[1:5]
        assert body == rail and source == rail
        if fields[0].startswith("XD"):
            assert drain == gate == rail
        else:
            assert gate == "in"
            assert drain == ("in" if fields[0].startswith("XA") else "out")


def test_netlist_width_sums_to_the_drawn_fingers():
    cell = mirror.mirror("n", "m")
    spec = mirror.SIZES["m"]
    text = views.netlist(cell, "test")
    widths = {"A": 0.0, "B": 0.0, "D": 0.0}
    for line in text.splitlines():
        if line.startswith("X"):
            widths[line[1]] += float(re.search(r" W=([0-9.]+)", line).group(1))
            assert float(re.search(r" L=([0-9.]+)", line).group(1)) == spec.l
    assert widths["A"] == pytest.approx(spec.w * spec.fingers_in)
    assert widths["B"] == pytest.approx(spec.w * spec.fingers_out)
    assert widths["D"] == pytest.approx(2 * spec.w)


@pytest.mark.parametrize("polarity, rail, bus_layer", [("n", "vss", "met2_pin"), ("p", "vdd", "met2_pin")])
def test_every_port_is_labelled_on_metal(polarity, rail, bus_layer):
    cell = mirror.mirror(polarity, "s")
    labels = {}
    for name in ("met1_pin", "met2_pin"):
        for shape in cell.top.shapes(cell.layer(name)).each():
            if shape.is_text():
                labels[shape.text.string] = name
    assert labels == {rail: "met1_pin", "in": bus_layer, "out": bus_layer}


# Centroids and folded rows


CENTROID_CASES = [("n", "s", 1), ("p", "m", 1), ("n", "l", 1), ("n", mirror.REFERENCE, mirror.REFERENCE_ROWS),
                  ("p", mirror.MirrorSize(w=1.0, l=4.0, pairs=2), 4),
                  ("n", mirror.MirrorSize(w=1.0, l=4.0, pairs=2, ratio=3), 8),
                  ("p", mirror.MirrorSize(w=0.5, l=6.0, pairs=1, ratio=2, dummy_l=0.5), 3)]


@pytest.mark.parametrize("polarity, size, rows", CENTROID_CASES)
def test_both_gate_centroids_lie_at_the_cells_centre(polarity, size, rows):
    cell = mirror.mirror(polarity, size, rows=rows)
    centroids = gate_centroids(cell)
    assert set(centroids) == {"A", "B"}
    for device, (x, y) in centroids.items():
        assert (x, y) == pytest.approx(cell_centre(cell), abs=0.5), device


def test_centroid_measure_sees_rows_in_plain_order_off_centre():
    # Draw the reference mirror with its rows in plain A A A A B B B B order; the check must see it.
    cell = mirror.mirror("n", mirror.REFERENCE, rows=8)
    for row, net in zip(cell.params["rows"], ["in"] * 4 + ["out"] * 4):
        for index, (x1, x2, finger) in enumerate(row.fingers):
            if not finger.dummy:
                row.fingers[index] = (x1, x2, Finger(device="A" if net == "in" else "B", gate="in", drain=net))
    centroids = gate_centroids(cell)
    assert centroids["A"][1] < cell_centre(cell)[1] < centroids["B"][1]


@pytest.mark.parametrize("polarity, size, rows", CENTROID_CASES[3:])
def test_every_folded_row_ends_in_rail_dummies_and_passes_the_layout_check(tmp_path, polarity, size, rows):
    cell = mirror.mirror(polarity, size, rows=rows)
    for row in cell.params["rows"]:
        assert row.fingers[0][2].dummy and row.fingers[-1][2].dummy
        assert [finger.dummy for _, _, finger in row.fingers].count(True) == 2
        assert row.regions[0][2] == row.regions[1][2] == row.regions[-1][2] == mirror.RAIL[polarity]
    assert layout.check_layout(views.write_gds(cell, tmp_path), matched=True) == []


def test_folded_netlist_keeps_the_ratio_and_ties_every_dummy_to_the_rail():
    cell = mirror.mirror("n", mirror.MirrorSize(w=1.0, l=4.0, pairs=2, ratio=3, dummy_l=1.0), rows=8)
    widths = {"A": 0.0, "B": 0.0}
    for line in views.netlist(cell, "test").splitlines():
        if not line.startswith("X"):
            continue
        fields = line.split()
        if fields[0].startswith("XD"):
            assert fields[1:5] == ["vss"] * 4 and " L=1 " in line
        else:
            widths[fields[0][1]] += float(re.search(r" W=([0-9.]+)", line).group(1))
            assert fields[2:5] == ["in", "vss", "vss"]
    assert widths == {"A": pytest.approx(4.0), "B": pytest.approx(12.0)}


def test_reference_mirror_meets_its_outline():
    cell = mirror.reference()
    box = cell.region("boundary").bbox()
    width, height = box.width() / 1000, box.height() / 1000
    print(f"mirror_ref: {width:.2f} x {height:.2f} um, {width * height:.1f} um2")
    assert width * height <= 500.0
    assert max(width, height) / min(width, height) <= 4.0


@pytest.mark.parametrize("rows", [2, 4, 9])
def test_rows_other_than_one_pair_a_row_are_refused(rows):
    with pytest.raises(ValueError, match="rows is 1 or 8"):
        mirror.mirror("n", mirror.MirrorSize(w=1.0, l=4.0, pairs=4), rows=rows)


def test_fingers_too_short_for_the_spines_are_refused():
    mirror.mirror("n", mirror.MirrorSize(w=1.0, l=0.75, pairs=2), rows=4)
    with pytest.raises(ValueError, match="no room for the spines"):
        mirror.mirror("n", mirror.MirrorSize(w=1.0, l=0.7, pairs=2), rows=4)


def first_moment(pattern, net):
    rows = [index for index, name in enumerate(pattern) if name == net]
    return sum(rows) / len(rows)


@pytest.mark.parametrize("pairs, ratio", [(4, 1), (2, 1), (2, 3), (1, 2), (3, 2), (6, 1)])
def test_row_pattern_puts_both_devices_on_the_middle_row(pairs, ratio):
    pattern = mirror.row_pattern(pairs, ratio)
    assert pattern.count("in") == pairs and pattern.count("out") == pairs * ratio
    middle = (len(pattern) - 1) / 2
    assert first_moment(pattern, "in") == pytest.approx(middle)
    assert first_moment(pattern, "out") == pytest.approx(middle)


def test_row_pattern_of_the_reference_mirror_cancels_a_curved_gradient_and_shares_the_edges():
    pattern = mirror.row_pattern(4, 1)
    assert pattern == ["in", "out", "out", "in", "out", "in", "in", "out"]
    squares = {net: sum(i * i for i, name in enumerate(pattern) if name == net) for net in ("in", "out")}
    assert squares["in"] == squares["out"]


@pytest.mark.parametrize("pairs, ratio", [(1, 1), (3, 1), (5, 1), (2, 0), (0, 1), (7, 2)])
def test_row_pattern_refuses_what_cannot_share_a_centroid(pairs, ratio):
    with pytest.raises(ValueError):
        mirror.row_pattern(pairs, ratio)
