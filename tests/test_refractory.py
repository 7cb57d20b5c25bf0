"""Refractory layout and schematic tests."""

import re

import klayout.db as db
import pytest

from cells import refractory
from cells.logic import Strip, logic_block
from conftest import ROOT, load_writer, port_labels, schematic_devices
from regsyn import views
from regsyn.checks import layout
from regsyn.primitives import mim

AREA_LINE_UM2 = 500


writer = load_writer("refractory")


@pytest.fixture(scope="module")
def cell():
    return refractory.refractory()


def schematic_capacitors(text):
    """Each cap_mim_m3_1 line of a netlist by name: its two nets, W and L."""
    found = {}
    for line in text.splitlines():
        if "cap_mim_m3_1" in line:
            fields = line.split()
            sizes = dict(re.findall(r"(\w+)=([0-9.]+)", line))
            found[fields[0]] = (fields[1:3], float(sizes["W"]), float(sizes["L"]))
    return found


# Area and floor plan


def test_the_cell_stays_within_its_area_line(cell):
    box = cell.region("boundary").bbox()
    area = box.width() * box.height() / 1e6
    print(f"refractory: {box.width() / 1000:.3f} x {box.height() / 1000:.3f} um, {area:.1f} um2")
    assert area <= AREA_LINE_UM2


def test_blocks_do_not_overlap(cell):
    p_box, n_box = cell.params["blocks"]["logic_p"], cell.params["blocks"]["logic_n"]
    print(f"PMOS logic {p_box}, NMOS logic {n_box}")
    assert p_box[2] + refractory.WELL_GAP <= n_box[0]


def test_layout_passes_the_ring_check(cell, tmp_path):
    gds = views.write_gds(cell, tmp_path)
    findings = layout.check_layout(gds, matched=False)
    print(findings)
    assert findings == []


def test_each_plate_lies_over_its_block(cell):
    blocks = cell.params["blocks"]
    capm = cell.region("capm")
    for key, spec in refractory.CAPACITORS.items():
        block = db.Box(*blocks[f"logic_{spec['block']}"])
        plates = capm & db.Region(db.Box(*cell.params["plates"][key]))
        print(f"{key}: capm {plates.bbox()} inside {block}")
        assert plates.count() == 1
        assert block.contains(plates.bbox().p1) and block.contains(plates.bbox().p2)


def test_the_top_plate_pads_clear_the_plates(cell):
    # Magic's capm.11 asks 1.34 um from capm to unrelated met3
    capm = cell.region("capm")
    met3 = cell.region("met3")
    met3.merge()
    pads = [db.Region(polygon) for polygon in met3.each() if (db.Region(polygon) & capm).is_empty()]
    print(f"{len(pads)} met3 pads off the plates: {[pad.bbox() for pad in pads]}")
    assert len(pads) == len(refractory.CAPACITORS)
    for pad in pads:
        assert (pad & capm.sized(1339)).is_empty()


def test_the_signal_ports_lie_on_met2_outside_the_plates(cell):
    labels = port_labels(cell)
    print(labels)
    assert labels == {"vdd": "met1", "vss": "met1", "vbp": "met2", "cout": "met2", "vmem": "met2", "ileak": "met2",
                      "spike": "met2"}
    plates = db.Region()
    for box in cell.params["plates"].values():
        plates.insert(db.Box(*box))
    pins = cell.region("met2_pin")
    print(f"met2 pins under a plate's boundary: {(pins & plates).area()} nm2")
    assert (pins & plates).is_empty()


# Logic block


def test_a_strip_taller_than_the_block_is_refused():
    strips = [Strip(("a", "vss", "b"), ("x", "y"), w=1005)]
    with pytest.raises(ValueError, match="W 1005 nm is taller than the block's 1000 nm"):
        logic_block("n", "tall", [(strips, ["a", "b", "x", "y"])], (420, 650), height=1000)


def test_strips_of_one_height_meet_on_level_tracks():
    low = logic_block("n", "low", [([Strip(("a", "vss"), ("x",), w=420)], ["a", "x"])], (420, 650), height=1000)
    high = logic_block("p", "high", [([Strip(("a", "vdd"), ("x",), w=1000)], ["a", "x"])], (840, 650), height=1000)
    for net in ("a", "x"):
        print(f"{net}: {low.params['pins'][net][1][1]} and {high.params['pins'][net][1][1]}")
        assert low.params["pins"][net][1][1] == high.params["pins"][net][1][1]


def test_an_internal_net_takes_no_track():
    strips = [Strip(("vdd", "mid", "b"), ("x", "y"))]
    block = logic_block("p", "series", [(strips, ["b", "x", "y"])], (840, 650), internal={"mid"})
    print(sorted(block.params["pins"]))
    assert sorted(block.params["pins"]) == ["b", "x", "y"]
    with pytest.raises(ValueError, match="net mid has no track"):
        logic_block("p", "series", [(strips, ["b", "x", "y"])], (840, 650))


# Capacitor plates


def test_a_tall_plate_keeps_its_width_and_height():
    plate = mim.mim(9.8, "wide", height=4.4)
    capm = plate.region("capm").bbox()
    print(f"capm {capm.width()} x {capm.height()} nm, netlist {plate.devices[0]}")
    assert (capm.width(), capm.height()) == (9800, 4400)
    assert (plate.devices[0].w_um, plate.devices[0].l_um) == (9.8, 4.4)


def test_a_plate_under_the_minimum_height_is_refused():
    with pytest.raises(ValueError, match="plate side 0.995 um is under the 1 um capm.1 minimum"):
        mim.mim(5.0, "thin", height=0.995)


# Schematic


def test_the_schematic_is_what_its_writer_types():
    text = (ROOT / "xschem" / "refractory.sch").read_text()
    assert text == writer.schematic(), "xschem/refractory.sch differs from xschem/refractory_schematic.py; run it again"


def test_schematic_holds_the_planned_devices(tmp_path):
    devices = schematic_devices(refractory.SCHEMATIC, tmp_path, ".subckt refractory vdd vss vbp cout vmem ileak spike")
    print(f"{len(devices)} devices")
    assert len(devices) == 22

    # Reset = NOT(cout) OR the one-shot, as resetb = NOR(coutb, timerb) and its inverter
    assert devices["XMI1P"][0] == ["coutb", "cout", "vdd", "vdd"]
    assert devices["XMNP1"][0] == ["nor_series", "coutb", "vdd", "vdd"]
    assert devices["XMNP2"][0] == ["resetb", "timerb", "nor_series", "vdd"]
    assert devices["XMNN1"][0] == ["resetb", "coutb", "vss", "vss"]
    assert devices["XMNN2"][0] == ["resetb", "timerb", "vss", "vss"]
    assert devices["XMI3N"][0] == ["reset", "resetb", "vss", "vss"]

    # One-shot held at vss while cout is low, charged from one short PMOS on vbp once it is high
    assert devices["XMTD"][0] == ["timer", "coutb", "vss", "vss"]
    assert devices["XMTS"] == (["timer_source", "vbp", "vdd", "vdd"], 0.42, 1.3, 1)
    assert devices["XMTW"][0] == ["timer", "coutb", "timer_source", "vdd"]
    assert devices["XMI2N"][0] == ["timerb", "timer", "vss", "vss"]

    # Reset switch of L 1 um, boost onto cout while resetb is low, buffer, leak mirror of L 4 um
    assert devices["XMRS"] == (["vmem", "reset", "vss", "vss"], 1.0, 1.0, 1)
    assert devices["XMBS"] == (["boost_source", "vbp", "vdd", "vdd"], 0.42, 2.35, 1)
    assert devices["XMBW"][0] == ["cout", "resetb", "boost_source", "vdd"]
    assert devices["XMI4P"][0] == ["spikeb", "reset", "vdd", "vdd"]
    assert devices["XMI5P"] == (["spike", "spikeb", "vdd", "vdd"], 2.0, 0.65, 2)
    assert devices["XMI5N"] == (["spike", "spikeb", "vss", "vss"], 1.0, 0.65, 2)
    assert devices["XMLA"] == (["ileak", "ileak", "vss", "vss"], 1.0, 4.0, 1)
    assert devices["XMLB"] == (["vmem", "ileak", "vss", "vss"], 1.0, 4.0, 1)
    for name in ("XMLA", "XMLB"):
        assert devices[name][2] >= 4.0
    assert devices["XMRS"][2] >= 1.0


def test_schematic_holds_the_two_plates(tmp_path):
    from regsyn.char.netlist import xschem_netlist

    text = xschem_netlist(refractory.SCHEMATIC, tmp_path, subcircuit=True).read_text()
    found = schematic_capacitors(text)
    print(found)
    assert found == {"XCT": (["timer", "vss"], 4.4, 4.4), "XCB": (["vbp", "vdd"], 11.6, 4.4)}

    # Hold the layout's plates to the schematic's, and the timer to 30 to 50 fF
    for key, name in (("timer", "XCT"), ("bypass", "XCB")):
        assert refractory.CAPACITORS[key]["plate"] == found[name][1:]
    ca, dw = mim.kit_parameters()
    timer_ff = ca * (4.4 + dw) ** 2 * 1e15
    print(f"timer plate {timer_ff:.1f} fF at tt")
    assert 30 <= timer_ff <= 50


def test_the_layout_draws_the_schematic_sizes(cell):
    strips = {strip.regions: strip for strip in refractory.STRIPS["p"] + refractory.STRIPS["n"]}
    sources = strips[("timer", "timer_source", "vdd", "boost_source", "cout")]
    print(sources)
    assert (sources.w, sources.lengths) == (420, (650, 1300, 2350, 650))
    leak = strips[("vss", "vmem", "vss", "ileak")]
    assert (leak.w, leak.lengths) == (1000, (1000, 4000, 4000))


def test_the_bias_tracks_span_only_their_own_gates(cell):
    # No riser of another net may cross vbp or ileak, so each track ends at its own block's gates
    for polarity, net in refractory.BIAS.items():
        track = cell.params["tracks"][polarity][net]
        block = cell.params["blocks"][f"logic_{polarity}"]
        others = [box for name, box in cell.params["tracks"][polarity].items() if name != net]
        print(f"{net}: {track}, lowest of {len(others) + 1}")
        assert all(track[3] < box[1] for box in others)
        assert track[2] - track[0] < (block[2] - block[0]) // 2
    assert tuple(value / 1000 for value in refractory.LOGIC["p"]) == writer.LOGIC["p"][:2]
    assert tuple(value / 1000 for value in refractory.LOGIC["n"]) == writer.LOGIC["n"][:2]
