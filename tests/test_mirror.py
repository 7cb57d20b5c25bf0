"""Mirror generator and netlist tests."""

import re

import pytest

from regsyn import views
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
