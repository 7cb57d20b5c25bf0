"""Differential pair generator tests."""

import re

import pytest

from conftest import cell_centre, gate_centroids
from regsyn import views
from regsyn.checks import layout
from regsyn.primitives import diffpair


@pytest.mark.parametrize("size, area", [("s", 8.0), ("m", 32.0), ("l", 128.0)])
@pytest.mark.parametrize("polarity, rail", [("n", "vss"), ("p", "vdd")])
def test_netlist_gives_each_side_its_area_and_ties_dummies_to_the_tail(polarity, rail, size, area):
    cell = diffpair.diffpair(polarity, size, f"diffpair_{polarity}_{size}")
    lines = views.netlist(cell, "test").splitlines()
    assert lines[1] == f".subckt diffpair_{polarity}_{size} inp inn outp outn tail {rail}"
    sides = {"A": 0.0, "B": 0.0}
    for line in lines:
        if not line.startswith("X"):
            continue
        fields = line.split()
        w = float(re.search(r" W=([0-9.]+)", line).group(1))
        l = float(re.search(r" L=([0-9.]+)", line).group(1))
        if fields[0].startswith("XD"):
            assert fields[1:5] == ["tail", "tail", "tail", rail]
            continue
        device = fields[0][1]
        assert fields[1:5] == [{"A": "outp", "B": "outn"}[device], {"A": "inp", "B": "inn"}[device], "tail", rail]
        sides[device] += w * l
    assert sides == {"A": pytest.approx(area), "B": pytest.approx(area)}


@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("size", ["s", "m", "l"])
def test_both_gate_centroids_lie_at_the_cells_centre(polarity, size):
    cell = diffpair.diffpair(polarity, size)
    centroids = gate_centroids(cell)
    assert set(centroids) == {"A", "B"}
    for device, point in centroids.items():
        assert point == pytest.approx(cell_centre(cell), abs=0.5), device


def test_rows_are_abba_over_baab_and_end_on_tail_dummies():
    cell = diffpair.diffpair("n", "s")
    low, high = cell.params["rows"]
    for row, pattern in ((low, "ABBA"), (high, "BAAB")):
        devices = [finger.device for _, _, finger in row.fingers]
        assert devices[0] == devices[-1] == "D"
        assert "".join(devices[1:-1:2]) == pattern
        assert row.regions[0][2] == row.regions[1][2] == row.regions[-1][2] == "tail"


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_clean_pair_passes_the_layout_check(tmp_path, polarity):
    for size in diffpair.SIZES:
        path = views.write_gds(diffpair.diffpair(polarity, size, f"diffpair_{polarity}_{size}"), tmp_path)
        assert layout.check_layout(path, matched=True) == []


@pytest.mark.parametrize("polarity, rail", [("n", "vss"), ("p", "vdd")])
def test_every_port_is_labelled_on_metal(polarity, rail):
    cell = diffpair.diffpair(polarity, "m")
    labels = {}
    for name in ("met1_pin", "met2_pin"):
        for shape in cell.top.shapes(cell.layer(name)).each():
            if shape.is_text():
                labels[shape.text.string] = name
    assert labels == {"inp": "met1_pin", "inn": "met1_pin", "outp": "met2_pin", "outn": "met2_pin",
                      "tail": "met2_pin", rail: "met1_pin"}


def test_fingers_too_short_for_the_drain_jumpers_are_refused():
    diffpair.diffpair("n", diffpair.PairSize(w=1.0, l=0.55))
    with pytest.raises(ValueError, match="no room for the drain jumpers"):
        diffpair.diffpair("n", diffpair.PairSize(w=1.0, l=0.5))


def test_unknown_size_and_polarity_are_refused():
    with pytest.raises(ValueError, match="size"):
        diffpair.diffpair("n", "xl")
    with pytest.raises(ValueError, match="polarity"):
        diffpair.diffpair("x", "s")
