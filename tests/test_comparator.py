"""Comparator layout and schematic tests."""

import pytest

from cells import comparator
from conftest import port_labels, schematic_devices
from regsyn import route, views
from regsyn.cell import Cell
from regsyn.checks import layout


@pytest.fixture(scope="module")
def cell():
    return comparator.comparator()


def test_every_port_is_labelled_on_metal(cell):
    labels = port_labels(cell)
    assert labels == {"vdd": "met1", "vss": "met1", "vmem": "met1", "vth": "met1", "vbp": "met2", "out": "met3"}


def test_blocks_do_not_overlap_and_fit_the_area_line(cell):
    blocks = list(cell.params["blocks"].items())
    for index, (name, (x1, y1, x2, y2)) in enumerate(blocks):
        for other, (u1, v1, u2, v2) in blocks[index + 1:]:
            assert x2 <= u1 or u2 <= x1 or y2 <= v1 or v2 <= y1, f"{name} overlaps {other}"
    box = cell.region("boundary").bbox()
    area = box.width() * box.height() / 1e6
    print(f"comparator: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um, {area:.1f} um2")
    assert area <= 1600.0


def test_layout_passes_the_ring_check(cell, tmp_path):
    assert layout.check_layout(views.write_gds(cell, tmp_path), matched=False) == []


def test_schematic_holds_the_planned_devices(tmp_path):
    devices = schematic_devices(comparator.SCHEMATIC, tmp_path, ".subckt comparator vdd vss vbp vmem vth out")
    devices = {name: device[:3] for name, device in devices.items()}
    assert devices["XMA"] == (["xd", "vmem", "tail", "vdd"], 32.0, 4.0)
    assert devices["XMB"] == (["x", "vth", "tail", "vdd"], 32.0, 4.0)
    assert devices["XML1"] == (["xd", "xd", "vss", "vss"], 4.0, 16.0)
    assert devices["XML2"] == (["x", "xd", "vss", "vss"], 4.0, 16.0)
    assert devices["XMT"] == (["tail", "vbp", "vdd", "vdd"], 2.25, 13.3)
    assert devices["XMP"] == (["out", "vbp", "vdd", "vdd"], 0.75, 13.3)
    assert devices["XMN"] == (["out", "x", "vss", "vss"], 1.0, 4.0)

    # Hold the layout's sizes to the schematic's
    pair = comparator.PAIR
    assert 8 * pair.w * pair.l == pytest.approx(devices["XMA"][1] * devices["XMA"][2])
    assert comparator.LOAD.w * comparator.LOAD.fingers_in == pytest.approx(devices["XML1"][1])
    assert (comparator.STAGE.w, comparator.STAGE.l) == devices["XMN"][1:]


def test_met3_wires_run_along_one_axis_only():
    wire = Cell(name="wire", ports=[])
    route.met3(wire, 0, 0, 0, 5000)
    assert wire.region("met3").bbox().height() == 5000 + route.MET3_WIRE
    with pytest.raises(ValueError, match="neither along x nor along y"):
        route.met3(wire, 0, 0, 1000, 5000)
