"""Synapse layout and schematic tests."""

import klayout.db as db
import pytest

from cells import synapse
from conftest import ROOT, load_writer, port_labels, schematic_devices
from regsyn import route, views
from regsyn.cell import Cell
from regsyn.checks import layout
from regsyn.devices import Finger, draw_row

AREA_LINE_UM2 = 2900


writer = load_writer("synapse")


@pytest.fixture(scope="module")
def cell():
    return synapse.synapse()


def largest_empty_rectangle(outline, boxes, step=100):
    """Area, in nm2, of the largest rectangle of the outline that no box covers, on a grid of step nm.

    Each box is grown to the grid cells it touches, so the answer errs small, never large.
    """
    x0, y0, x1, y1 = outline
    columns = -(-(x1 - x0) // step)
    rows = -(-(y1 - y0) // step)
    covered = [[False] * columns for _ in range(rows)]
    for bx1, by1, bx2, by2 in boxes:
        for row in range(max(0, (by1 - y0) // step), min(rows, -(-(by2 - y0) // step))):
            for column in range(max(0, (bx1 - x0) // step), min(columns, -(-(bx2 - x0) // step))):
                covered[row][column] = True

    # Run the largest rectangle under a histogram up the rows
    heights = [0] * columns
    best = 0
    for row in covered:
        heights = [0 if full else height + 1 for height, full in zip(heights, row)]
        stack = []
        for index, height in enumerate(heights + [0]):
            start = index
            while stack and stack[-1][1] >= height:
                start, top = stack.pop()
                best = max(best, top * (index - start))
            stack.append((start, height))
    return best * step * step


# Area and floor plan


def test_the_cell_stays_within_its_area_line(cell):
    box = cell.region("boundary").bbox()
    area = box.width() * box.height() / 1e6
    print(f"synapse: {box.width() / 1000:.3f} x {box.height() / 1000:.3f} um, {area:.1f} um2")
    assert area <= AREA_LINE_UM2


def test_no_empty_region_passes_a_tenth_of_the_cell(cell):
    box = cell.region("boundary").bbox()
    outline = (box.left, box.bottom, box.right, box.top)
    largest = largest_empty_rectangle(outline, cell.params["blocks"].values()) / 1e6
    print(f"largest empty rectangle between blocks {largest:.1f} um2 of {box.width() * box.height() / 1e6:.1f} um2")
    assert largest <= box.width() * box.height() / 1e6 / 10


def test_the_largest_empty_rectangle_reads_on_hand_cases():
    # A 10 x 10 outline with a 6 x 10 block on its left and a 4 x 4 block at its top right leaves 4 x 6.
    blocks = [(0, 0, 6000, 10000), (6000, 6000, 10000, 10000)]
    assert largest_empty_rectangle((0, 0, 10000, 10000), blocks) == 4000 * 6000
    assert largest_empty_rectangle((0, 0, 10000, 10000), blocks[::-1]) == 4000 * 6000

    # An L of free space keeps its larger arm: 10 x 3 along the bottom against 3 x 10 up the side
    blocks = [(0, 3000, 7000, 10000)]
    assert largest_empty_rectangle((0, 0, 10000, 10000), blocks) == 10000 * 3000
    blocks = [(0, 2000, 7000, 10000)]
    assert largest_empty_rectangle((0, 0, 10000, 10000), blocks) == 3000 * 10000

    # A box that covers everything leaves nothing, and one off the grid is grown, not shrunk
    assert largest_empty_rectangle((0, 0, 10000, 10000), [(0, 0, 10000, 10000)]) == 0
    assert largest_empty_rectangle((0, 0, 1000, 1000), [(0, 0, 450, 1000)]) == 500 * 1000


def test_every_port_is_labelled_on_metal(cell):
    labels = port_labels(cell)
    print(labels)
    assert labels == {"vdd": "met1", "vss": "met1", "ibias": "met2", "vbp": "met2", "w3": "met2", "w2": "met2",
                      "w1": "met2", "w0": "met2", "pre": "met2", "out": "met3"}


def test_blocks_do_not_overlap(cell):
    blocks = list(cell.params["blocks"].items())
    for index, (name, (x1, y1, x2, y2)) in enumerate(blocks):
        for other, (u1, v1, u2, v2) in blocks[index + 1:]:
            assert x2 <= u1 or u2 <= x1 or y2 <= v1 or v2 <= y1, f"{name} overlaps {other}"


def test_wells_of_different_nets_keep_two_microns_apart(cell):
    boxes = cell.params["blocks"]
    wells = [key for key in boxes if isinstance(key, tuple)] + ["switches", "logic_p"]
    for index, first in enumerate(wells):
        for second in wells[index + 1:]:
            a, b = boxes[first], boxes[second]
            gap = max(b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3])
            assert gap >= synapse.NWELL_GAP, f"{first} and {second} sit {gap} nm apart"


def test_no_met3_runs_over_the_unit_array(cell):
    # The membrane capacitor's met3 plate will sit over the array.
    array = db.Region(db.Box(*cell.params["blocks"]["array"]))
    overlap = cell.region("met3") & array
    print(f"met3 over the array: {overlap.area() / 1e6:.3f} um2")
    assert overlap.is_empty()


def test_layout_passes_the_ring_check(cell, tmp_path):
    assert layout.check_layout(views.write_gds(cell, tmp_path), matched=False) == []


# Switch pairs


def test_each_pair_sits_on_its_cascodes_rings(cell):
    local = cell.params["local"]
    blocks = cell.params["cascode_blocks"]
    plan = {tag: bit for tag, _, bit in switch_plan()}
    for (tag, role), (_, pad) in local["switches"].items():
        if plan[tag] == "bias" or role not in ("out_source", "dump_source"):
            continue
        path = role.split("_")[0]
        ring, side = synapse.ring_at(cell, (path, plan[tag]), blocks[(path, plan[tag])])
        _, y = route.centre(pad)
        print(f"pair {tag} {path} source at {y} nm, ring side from {ring[1] + side} to {ring[3] - side} nm")
        assert ring[1] + side <= y - synapse.VIA_HALF and y + synapse.VIA_HALF <= ring[3] - side


def switch_plan():
    return synapse.switch_plan()


def test_the_switch_plan_holds_every_unit():
    units = {}
    for _, count, bit in switch_plan():
        assert count <= synapse.STRIP_UNITS
        units[bit] = units.get(bit, 0) + count
    print(units)
    assert units == {3: 8, 2: 4, 1: 2, 0: 1, "bias": synapse.BIAS_UNITS // 2}


def test_pairs_closer_than_the_pitch_are_refused():
    pitch = synapse.switch_pitch()
    offsets = {tag: index * pitch for index, (tag, _, _) in enumerate(switch_plan())}
    synapse.switch_block("pitch_ok", offsets)
    tags = list(offsets)
    offsets[tags[1]] = offsets[tags[0]] + pitch - synapse.tech.GRID
    with pytest.raises(ValueError, match=f"pairs {tags[0]} and {tags[1]} sit closer than the {pitch} nm pitch"):
        synapse.switch_block("pitch_short", offsets)


@pytest.mark.parametrize("first_gap, second_gap", [(1, 3), (3, 1)])
def test_the_replica_takes_the_lowest_gaps_that_hold_it(first_gap, second_gap):
    # Gaps are counted in free slots of one pitch between the bits' pairs, 3a and 3b at 0 and 1.
    # The replica's two pairs take the lowest free slots.
    pitch = synapse.switch_pitch()
    bit2 = 2 + first_gap
    bit1 = bit2 + 1 + second_gap
    targets = {3: pitch // 2, 2: bit2 * pitch, 1: bit1 * pitch, 0: (bit1 + 10) * pitch}
    offsets = synapse.pair_offsets(targets, pitch)
    print(offsets)
    taken = sorted(offsets.values())
    assert all(above - below >= pitch for below, above in zip(taken, taken[1:]))
    assert offsets["bias0"] == 2 * pitch
    expected = 3 * pitch if first_gap >= 2 else (bit2 + 1) * pitch
    assert offsets["bias1"] == expected


def test_bits_whose_pairs_would_meet_are_refused():
    pitch = synapse.switch_pitch()
    with pytest.raises(ValueError, match="switch pairs 3b and 2 would sit"):
        synapse.pair_offsets({3: 0, 2: pitch, 1: 10 * pitch, 0: 20 * pitch}, pitch)


# Schematic


def test_the_schematic_is_what_its_writer_types(tmp_path):
    text = (ROOT / "xschem" / "synapse.sch").read_text()
    assert text == writer.schematic(), "xschem/synapse.sch differs from xschem/synapse_schematic.py; run it again"


def test_schematic_holds_the_planned_devices(tmp_path):
    devices = schematic_devices(synapse.SCHEMATIC, tmp_path, ".subckt synapse vdd vss ibias w3 w2 w1 w0 pre out vbp")
    print(f"{len(devices)} devices")
    assert len(devices) == 2 + 25 + 4 * 15 + 2 * 10 + 9 + 8 + 10

    # Reference mirror, bias branch and its replica switches
    assert devices["XMRA"] == (["ibias", "ibias", "vss", "vss"], 4.8, 19.4, 8)
    assert devices["XMRB"] == (["vbp", "ibias", "vss", "vss"], 4.8, 19.4, 8)
    assert devices["XMCB"] == (["vbp", "vbp", "bias_source", "bias_source"], 20.0, 0.5, 10)
    for index in range(10):
        assert devices[f"XMUB_{index}"] == (["bias", "vbp", "vdd", "vdd"], 0.75, 13.3, 1)
        assert devices[f"XMRW_{index}"][0] == [f"bias_link{index}", "vss", "bias", "vdd"]
        assert devices[f"XMRP_{index}"][0] == ["bias_source", "vss", f"bias_link{index}", "vdd"]

    # Each bit: units, two paths of series switches, a cascode a path on its own source
    for bit in range(synapse.BITS):
        units = 2 ** bit
        for index in range(units):
            assert devices[f"XMU{bit}_{index}"] == ([f"d{bit}", "vbp", "vdd", "vdd"], 0.75, 13.3, 1)
            for path, letter, phase in (("out", "O", "phase_out"), ("dump", "D", "phase_dump")):
                link = f"{path}_link{bit}_{index}"
                assert devices[f"XMW{letter}{bit}_{index}"][0] == [link, f"wb{bit}", f"d{bit}", "vdd"]
                assert devices[f"XMP{letter}{bit}_{index}"][0] == [f"{path}_source{bit}", phase, link, "vdd"]
        assert devices[f"XMCO{bit}"] == (["out", "vbp", f"out_source{bit}", f"out_source{bit}"], 2.0 * units, 0.55,
                                        units)
        assert devices[f"XMCD{bit}"] == (["vss", "vbp", f"dump_source{bit}", f"dump_source{bit}"], 2.0 * units,
                                        0.55, units)
        assert devices[f"XMWP{bit}"][0] == [f"wb{bit}", f"w{bit}", "vdd", "vdd"]
        assert devices[f"XMWN{bit}"][0] == [f"wb{bit}", f"w{bit}", "vss", "vss"]

    # Phases: each NOR pulls its output down through either input
    assert devices["XMNA1"][0] == ["phase_dump", "preb", "vss", "vss"]
    assert devices["XMNA2"][0] == ["phase_dump", "phase_out", "vss", "vss"]
    assert devices["XMNB1"][0] == ["phase_out", "pre", "vss", "vss"]
    assert devices["XMNB2"][0] == ["phase_out", "phase_dump", "vss", "vss"]

    # Hold the layout's sizes to the schematic's
    w, l = synapse.SWITCH
    assert (w / 1000, l / 1000) == devices["XMWO3_0"][1:3] == devices["XMRP_0"][1:3]
    assert synapse.CASCODE_UNIT_W / 1000 * 8 == devices["XMCO3"][1]
    assert synapse.CASCODE_L / 1000 == devices["XMCO3"][2] == devices["XMCD0"][2]
    assert synapse.DIODE_L / 1000 == devices["XMCB"][2]
    for name in ("XMIP", "XMPA1", "XMPB2", "XMWP0"):
        assert tuple(value / 1000 for value in synapse.LOGIC["p"]) == devices[name][1:3]
    for name in ("XMIN", "XMNA1", "XMNB2", "XMWN3"):
        assert tuple(value / 1000 for value in synapse.LOGIC["n"]) == devices[name][1:3]


# Routing helpers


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
