"""Single device generator tests."""

import re

import pytest

from regsyn import guard, views
from regsyn.checks import layout
from regsyn.primitives import mos


@pytest.mark.parametrize("size", ["s", "m", "l"])
@pytest.mark.parametrize("polarity, rail", [("n", "vss"), ("p", "vdd")])
def test_netlist_sums_to_the_drawn_device(polarity, rail, size):
    cell = mos.mos(polarity, size, f"mos_{polarity}_{size}")
    spec = mos.SIZES[size]
    lines = views.netlist(cell, "test").splitlines()
    assert lines[1] == f".subckt mos_{polarity}_{size} d g s {rail}"
    devices = [line.split() for line in lines if line.startswith("X")]
    assert all(fields[1:5] == ["d", "g", "s", rail] for fields in devices)
    width = sum(float(re.search(r"W=([0-9.]+)", " ".join(fields)).group(1)) for fields in devices)
    fingers = sum(int(re.search(r"nf=(\d+)", " ".join(fields)).group(1)) for fields in devices)
    assert width == pytest.approx(spec.w * spec.nf)
    assert fingers == spec.nf


@pytest.mark.parametrize("size", ["s", "m", "l"])
def test_ring_has_the_size_of_the_ring_cell(size):
    cell = mos.mos("n", size)
    x1, y1, x2, y2 = cell.params["ring"].inner
    side = guard.RING_SIZES[mos.SIZES[size].ring] * 1000
    assert (x2 - x1, y2 - y1) == (side, side)


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_every_port_is_labelled_on_metal(polarity):
    cell = mos.mos(polarity, "m")
    labels = {}
    for name in ("met1_pin", "met2_pin"):
        for shape in cell.top.shapes(cell.layer(name)).each():
            if shape.is_text():
                labels[shape.text.string] = name
    assert labels == {mos.RAIL[polarity]: "met1_pin", "g": "met1_pin", "d": "met2_pin", "s": "met2_pin"}


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_clean_device_passes_the_layout_check(tmp_path, polarity):
    for size in mos.SIZES:
        path = views.write_gds(mos.mos(polarity, size, f"mos_{polarity}_{size}"), tmp_path)
        assert layout.check_layout(path, matched=False) == []


def test_strip_just_within_the_latch_up_reach_is_drawn_and_one_step_past_it_is_refused():
    # An nfet strip of W stands W + 1.42 um above the ring's inner bottom edge, which LU.2 holds under 15 um.
    mos.mos("n", mos.MosSize(w=13.575, l=1.0, nf=2, ring="l"))
    with pytest.raises(ValueError, match="latch-up reach"):
        mos.mos("n", mos.MosSize(w=13.58, l=1.0, nf=2, ring="l"))


def test_device_one_step_too_long_for_its_ring_is_refused():
    # Five fingers of L sit between 1.74 um of contacted diffusion. The gate pad takes 1.075 um on the left
    # and the ring stands 0.5 um clear on both sides, so 5 L + 1.74 must stay within 6.85 um.
    mos.mos("n", mos.MosSize(w=1.0, l=1.02, nf=5, ring="s"))
    with pytest.raises(ValueError, match="does not fit"):
        mos.mos("n", mos.MosSize(w=1.0, l=1.025, nf=5, ring="s"))


def test_unknown_size_polarity_and_no_finger_are_refused():
    with pytest.raises(ValueError, match="size"):
        mos.mos("n", "xl")
    with pytest.raises(ValueError, match="polarity"):
        mos.mos("x", "s")
    with pytest.raises(ValueError, match="finger"):
        mos.mos("n", mos.MosSize(w=1.0, l=1.0, nf=0, ring="s"))
