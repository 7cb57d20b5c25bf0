"""Synapse layout and schematic tests."""

import klayout.db as db
import pytest

from cells import synapse
from conftest import port_labels, schematic_devices
from regsyn import route, views
from regsyn.cell import Cell
from regsyn.devices import Finger, draw_row
from regsyn.checks import layout


@pytest.fixture(scope="module")
def cell():
    return synapse.synapse()


def test_every_port_is_labelled_on_metal(cell):
    labels = port_labels(cell)
    print(labels)
    assert labels == {"vdd": "met1", "vss": "met1", "ibias": "met2", "vbp": "met2", "w3": "met1", "w2": "met1",
                      "w1": "met1", "w0": "met1", "pre": "met2", "out": "met1"}


def test_blocks_do_not_overlap(cell):
    blocks = list(cell.params["blocks"].items())
    for index, (name, (x1, y1, x2, y2)) in enumerate(blocks):
        for other, (u1, v1, u2, v2) in blocks[index + 1:]:
            assert x2 <= u1 or u2 <= x1 or y2 <= v1 or v2 <= y1, f"{name} overlaps {other}"
    box = cell.region("boundary").bbox()
    print(f"synapse: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um, "
          f"{box.width() * box.height() / 1e6:.1f} um2")


def test_no_met3_runs_over_the_unit_array(cell):
    # The membrane capacitor's met3 plate will sit over the array.
    array = db.Region(db.Box(*cell.params["blocks"]["array"]))
    overlap = cell.region("met3") & array
    print(f"met3 over the array: {overlap.area() / 1e6:.3f} um2")
    assert overlap.is_empty()


def test_each_cascode_drain_meets_its_switch_strip_level(cell):
    cascodes = synapse.cascode_block("probe_cascodes")
    switches = synapse.switch_block("probe_switches")
    steps = []
    for bit in range(synapse.BITS):
        _, strap_y = route.centre(cascodes.params["pins"][f"c{bit}"][1])
        _, pad_y = route.centre(switches.params["pins"][f"c{bit}"][1])
        steps.append(strap_y - pad_y)
    print(f"strap above pad, by bit: {steps}")
    assert len(set(steps)) == 1


def test_layout_passes_the_ring_check(cell, tmp_path):
    assert layout.check_layout(views.write_gds(cell, tmp_path), matched=False) == []


def test_schematic_holds_the_planned_devices(tmp_path):
    devices = schematic_devices(synapse.SCHEMATIC, tmp_path, ".subckt synapse vdd vss ibias w3 w2 w1 w0 pre out vbp")
    print(f"{len(devices)} devices")
    assert len(devices) == 38

    # Reference mirror, bias branch and units
    assert devices["XMRA"] == (["ibias", "ibias", "vss", "vss"], 4.8, 19.4, 8)
    assert devices["XMRB"] == (["vbp", "ibias", "vss", "vss"], 4.8, 19.4, 8)
    assert devices["XMUB"] == (["bias", "vbp", "vdd", "vdd"], 7.5, 13.3, 10)
    assert devices["XMCB"] == (["vbp", "vbp", "bias", "vdd"], 10.0, 1.5, 10)
    for bit in range(synapse.BITS):
        units = 2 ** bit
        assert devices[f"XMU{bit}"] == ([f"d{bit}", "vbp", "vdd", "vdd"], 0.75 * units, 13.3, units)
        assert devices[f"XMC{bit}"] == ([f"c{bit}", "vbp", f"d{bit}", "vdd"], 1.0 * units, 1.5, units)

        # Switches: c to out through A and WO, c to vss through B and WV
        assert devices[f"XMA{bit}"][0] == [f"p{bit}", "a", f"c{bit}", "vss"]
        assert devices[f"XMWO{bit}"][0] == ["out", f"w{bit}", f"p{bit}", "vss"]
        assert devices[f"XMB{bit}"][0] == [f"c{bit}", "b", f"q{bit}", "vss"]
        assert devices[f"XMWV{bit}"][0] == [f"q{bit}", f"w{bit}", "vss", "vss"]

    # Hold the layout's sizes to the schematic's
    w, l = synapse.CASCODE
    assert (w / 1000, l / 1000) == devices["XMC0"][1:3]
    w, l = synapse.SWITCH
    assert (w / 1000, l / 1000) == devices["XMA0"][1:3]
    for name in ("XMIP", "XMPA1", "XMPB2"):
        assert tuple(value / 1000 for value in synapse.LOGIC["p"]) == devices[name][1:3]
    for name in ("XMIN", "XMNA1", "XMNB2"):
        assert tuple(value / 1000 for value in synapse.LOGIC["n"]) == devices[name][1:3]


def test_channel_joins_terminals_on_their_tracks_in_order():
    block = Cell(name="channel", ports=[])
    tracks = route.channel(block, [("b", 0, 230, 500), ("a", 1000, 1230, 500), ("b", 2000, 2230, 500)], 1000,
                           ["a", "b"])
    print(tracks)
    assert tracks["a"][1] < tracks["b"][1]
    assert tracks["b"][0] < 115 < 2115 < tracks["b"][2]


def test_channel_refuses_a_net_without_a_track():
    block = Cell(name="channel", ports=[])
    with pytest.raises(ValueError, match="net c has no track"):
        route.channel(block, [("a", 0, 230, 500), ("c", 1000, 1230, 500)], 1000, ["a", "b"])


def test_a_finger_contacted_on_the_dummies_side_takes_band_0():
    block = Cell(name="row", ports=[], params={"body": "vss"})
    fingers = [Finger(device="A", gate="g", drain="d", opposite=True, band=1)]
    with pytest.raises(ValueError, match="finger 0 has band 1"):
        draw_row(block, "n", 420, 600, fingers, ["s", "d"])
    fingers = [Finger(device="A", gate="g", drain="d", opposite=True)]
    row = draw_row(block, "n", 420, 600, fingers, ["s", "d"])
    contact = block.region("licon") & db.Region(db.Box(row.fingers[0][0], row.dummy_contact[0], row.fingers[0][1],
                                                         row.dummy_contact[1]))
    print(f"gate contact on the dummies' side: {contact.count()} licon")
    assert contact.count() == 1
