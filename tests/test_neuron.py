"""Neuron layout and schematic tests."""

import re
import subprocess
import sys

import klayout.db as db
import pytest

from cells import comparator, neuron, refractory, synapse
from conftest import ROOT, port_labels
from regsyn import tech, views
from regsyn.cell import Cell
from regsyn.char.netlist import xschem_netlist
from regsyn.primitives import mim
from regsyn.route import moved, place

# Area lines of the plan's budget, in um2
TARGET_UM2 = 5500
LINES_UM2 = {"comparator": 1500, "synapse": 2900, "refractory": 500}
ROUTING_LINE_UM2 = 600


@pytest.fixture(scope="module")
def cell():
    return neuron.neuron()


def area_um2(box):
    return (box[2] - box[0]) * (box[3] - box[1]) / 1e6


# Area and floor plan


def test_the_neuron_stays_within_the_design_target(cell):
    edge = cell.region("boundary").bbox()
    area = edge.width() * edge.height() / 1e6
    print(f"neuron: {edge.width() / 1000:.3f} x {edge.height() / 1000:.3f} um = {area:.1f} um2 "
          f"against the {TARGET_UM2} um2 target")
    assert area <= TARGET_UM2


def test_each_block_stays_within_its_line(cell):
    boxes = cell.params["blocks"]
    blocks = sum(area_um2(box) for box in boxes.values())
    edge = cell.params["edge"]
    for key, box in boxes.items():
        print(f"{key}: {area_um2(box):.1f} um2 against its {LINES_UM2[key]} um2 line")
        assert area_um2(box) <= LINES_UM2[key]
    routing = area_um2(edge) - blocks
    print(f"neuron-level routing and gaps: {routing:.1f} um2 against the {ROUTING_LINE_UM2} um2 line")
    assert 0 < routing <= ROUTING_LINE_UM2


def test_blocks_do_not_overlap(cell):
    boxes = list(cell.params["blocks"].values())
    for index, first in enumerate(boxes):
        for second in boxes[index + 1:]:
            assert first[2] <= second[0] or second[2] <= first[0] or first[3] <= second[1] or second[3] <= first[1]


def test_the_comparator_lies_turned_with_its_pair_at_the_right_edge(cell):
    pair = moved(cell.params["moves"]["comparator"], cell.params["block_cells"]["comparator"].params["blocks"]["pair"])
    edge = cell.params["edge"]
    print("pair at", pair, "in", edge)
    assert pair[2] == edge[2]
    assert pair[3] - pair[1] > pair[2] - pair[0]


# Membrane capacitor


def membrane_plate(cell):
    """The capm that the neuron draws over the synapse, after checking that it is one drawn rectangle."""
    synapse_box = db.Region(db.Box(*cell.params["blocks"]["synapse"]))
    plates = list((cell.region("capm") & synapse_box).merged().each())
    assert len(plates) == 1 and plates[0].is_box(), plates
    assert plates[0].bbox() == db.Box(*cell.params["capm"])
    return plates[0].bbox()


def test_the_plate_lies_inside_the_array(cell):
    array = moved(cell.params["moves"]["synapse"], cell.params["block_cells"]["synapse"].params["blocks"]["array"])
    capm = membrane_plate(cell)
    print("capm", capm, "array", array)
    assert array[0] < capm.left and capm.right < array[2]
    assert array[1] < capm.bottom and capm.top < array[3]


def test_the_plate_keeps_half_the_met3_spacing_inside_the_left_edge(cell):
    capm = membrane_plate(cell)
    assert capm.left - cell.params["edge"][0] >= 1340 // 2


def test_the_plate_is_one_picofarad_at_tt(cell):
    # Hand value: 2.0 fF/um2 over (W + 0.15 um) x (L + 0.15 um) at the nominal capacitor corner
    capm = membrane_plate(cell)
    w, l = capm.width() / 1000, capm.height() / 1000
    hand = 2.0e-15 * (w + 0.15) * (l + 0.15) * 1e12
    ca, dw = mim.kit_parameters("nom")
    kit = ca * (w + dw) * (l + dw) * 1e12
    print(f"capm {w} x {l} um: {kit:.5f} pF from the kit, {hand:.5f} pF by hand")
    assert kit == pytest.approx(hand, rel=1e-3)
    assert kit == pytest.approx(1.0, abs=0.001)


def test_a_plate_past_the_array_is_refused(monkeypatch):
    array = synapse.synapse().params["blocks"]["array"]
    room = array[3] - array[1] - neuron.CMEM_LIFT

    # Fit the plate to the array's top exactly, then 5 nm past it
    monkeypatch.setattr(neuron, "CMEM", (neuron.CMEM[0], room / 1000))
    neuron.neuron()
    monkeypatch.setattr(neuron, "CMEM", (neuron.CMEM[0], (room + tech.GRID) / 1000))
    with pytest.raises(ValueError, match="runs past the array"):
        neuron.neuron()


def test_only_the_capacitor_s_own_met4_lies_over_the_plate(cell):
    plate = db.Region(membrane_plate(cell))
    width, height = neuron.CMEM
    own = mim.mim(width, "probe", height=height)
    own_over = (own.region("met4") & own.region("capm")).area()
    over = (cell.region("met4") & plate).area()
    print(f"met4 over the plate: {over / 1e6:.3f} um2, the capacitor's own {own_over / 1e6:.3f} um2")
    assert over == own_over


def test_no_met3_of_the_neuron_lies_over_the_array_beyond_the_bottom_plate(cell):
    array = moved(cell.params["moves"]["synapse"], cell.params["block_cells"]["synapse"].params["blocks"]["array"])
    inside = cell.region("met3") & db.Region(db.Box(*array))
    plate = db.Region(membrane_plate(cell)).sized(140)
    bridge = inside - plate
    print("met3 over the array beyond the bottom plate:", [polygon.bbox() for polygon in bridge.each()])

    # Allow only the bottom plate's bridge to the synapse's vss line, below the plate
    for polygon in bridge.each():
        assert polygon.bbox().top <= cell.params["capm"][1]


# Ports and schematic


def test_every_port_is_labelled_on_met4(cell):
    labels = port_labels(cell)
    print(labels)
    assert set(labels) == set(neuron.PORTS)
    assert set(labels.values()) == {"met4"}


def test_the_schematic_netlist_holds_the_blocks_and_the_plate(tmp_path):
    spice = xschem_netlist(ROOT / "xschem" / "neuron.sch", tmp_path, subcircuit=True).read_text()
    print(spice.splitlines()[:8])
    assert re.search(r"^\.subckt neuron vdd vss ibias ileak vth vmem w3 w2 w1 w0 pre spike$", spice, re.M)
    assert re.search(r"^xsynapse vdd vss ibias w3 w2 w1 w0 pre vmem vbp synapse$", spice, re.M)
    assert re.search(r"^xcomparator vdd vss vbp vmem vth cout comparator$", spice, re.M)
    assert re.search(r"^xrefractory vdd vss vbp cout vmem ileak spike refractory$", spice, re.M)
    plate = re.search(r"^XCmem vmem vss sky130_fd_pr__cap_mim_m3_1 W=([0-9.]+) L=([0-9.]+)", spice, re.M)
    assert plate and (float(plate.group(1)), float(plate.group(2))) == neuron.CMEM
    for block in ("synapse", "comparator", "refractory"):
        assert re.search(rf"^\.subckt {block} ", spice, re.M), f"{block} is no subcircuit of the netlist"


# Placement turned


def test_a_block_turned_a_quarter_clockwise_lands_at_its_corner():
    block = Cell(name="probe", ports=["a"])
    block.box("boundary", 0, 0, 4000, 1000)
    block.box("met1", 0, 0, 1000, 500)
    block.pin("met1", "a", 0, 0, 1000, 500)
    target = Cell(name="target", ports=[])
    outline, pins = place(target, block, 10000, 20000, turns=3)

    # By hand: (x, y) goes to (y, 4000 - x), then moves by (10000, 20000)
    assert outline == (10000, 20000, 11000, 24000)
    assert pins["a"] == ("met1", (10000, 23000, 10500, 24000))
    assert target.region("met1").bbox() == db.Box(10000, 23000, 10500, 24000)


def test_a_turn_past_three_quarters_is_refused():
    block = Cell(name="probe", ports=[])
    block.box("boundary", 0, 0, 100, 100)
    with pytest.raises(ValueError, match="quarter turns"):
        place(Cell(name="target", ports=[]), block, 0, 0, turns=4)


def test_the_blocks_draw_as_they_do_alone(cell):
    # Compare each block's poly inside its outline with the block drawn alone and moved, so that a
    # neuron-level shape never lands on a device.
    for key, make in (("comparator", comparator.comparator), ("synapse", synapse.synapse),
                      ("refractory", refractory.refractory)):
        # Keep the block, since a region read from its layout lives only as long as the layout.
        block = make()
        alone = block.region("poly").transformed(cell.params["moves"][key])
        inside = cell.region("poly") & db.Region(db.Box(*cell.params["blocks"][key]))
        assert (alone ^ inside).is_empty(), f"{key}'s poly differs inside the neuron"


# Floor plan picture


def test_the_floor_plan_is_drawn_from_the_gds(cell, tmp_path):
    gds = views.write_gds(cell, tmp_path)
    picture = tmp_path / "floorplan.png"
    command = [sys.executable, str(ROOT / "doc" / "neuron_floorplan.py"), "--gds", str(gds), "--out", str(picture)]
    print("running", " ".join(command[1:]), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert picture.stat().st_size > 10000


def test_the_floor_plan_fails_without_a_gds(tmp_path):
    command = [sys.executable, str(ROOT / "doc" / "neuron_floorplan.py"), "--gds", str(tmp_path / "none.gds"),
               "--out", str(tmp_path / "floorplan.png")]
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert not (tmp_path / "floorplan.png").exists()
