"""Threshold comparator layout."""

from regsyn import tech
from regsyn.cell import Cell
from regsyn.primitives import diffpair, mirror, mos, unit_array
from regsyn.route import MET3_WIRE, centre, met3, moved, place, placement, via1_stack, via2_stack

R = tech.RULES

SCHEMATIC = "xschem/comparator.sch"

# Input pair of 128 um2 a device, mirror load of 4 x 16 um a side, second stage of 1 x 4 um
PAIR = diffpair.PairSize(w=4.0, l=4.0)
LOAD = mirror.MirrorSize(w=1.0, l=16.0, pairs=2, dummy_l=1.0)
LOAD_ROWS = 4
STAGE = mos.MosSize(w=1.0, l=4.0, nf=1)

# PMOS sources on vbp, one unit of the DAC's size a row: three for the 0.3 uA tail, one for the 0.1 uA load
SOURCES = [("tail", "tail"), ("tail", "tail"), ("load", "out"), ("tail", "tail")]

# Height of the tail wire and of the out wire between the sources and the second stage, in um
TAIL_WIRE_Y = 7.6
OUT_WIRE_Y = 3.6

# Keep the pair's n+ ring in n-well this far above the p+ rings below it, past diff/tap.20 (Magic)
WELL_GAP = 400


def comparator(name="comparator"):
    """Place the blocks, load mirror and second stage below, pair above them, sources at the right.

    The blocks are joined in met3, which none of them uses, through via2 stacks on their met2 buses.
    """
    cell = Cell(name=name, ports=["vdd", "vss", "vbp", "vmem", "vth", "out"], kind="block",
                params={"schematic": SCHEMATIC})
    pair = diffpair.diffpair("p", PAIR, f"{name}_pair")
    load = mirror.mirror("n", LOAD, f"{name}_load", rows=LOAD_ROWS)
    stage = mos.mos("n", STAGE, f"{name}_stage")
    sources = unit_array.unit_column(f"{name}_sources", unit_array.SIZES["m"], SOURCES, "vbp", ("tail", "out"),
                                     ["vbp", "tail", "out", "vdd"])

    # Placement
    load_box, load_pins = place(cell, load, 0, 0)
    stage_box, stage_pins = place(cell, stage, load_box[2], 0)
    pair_box, pair_pins = place(cell, pair, 0, load_box[3] + WELL_GAP)
    sources_box, sources_pins = place(cell, sources, pair_box[2], 0)
    edge = (0, 0, max(pair_box[2], sources_box[2]), max(pair_box[3], sources_box[3]))
    cell.box("boundary", *edge)

    # Close the thick-oxide marker over the gap under the pair, which is narrower than hvi.2a
    cell.box("hvi", 0, load_box[3], pair_box[2], pair_box[1])

    # Pair drains down to the load mirror
    for pair_net, load_net in (("outp", "in"), ("outn", "out")):
        x, _ = centre(load_pins[load_net][1])
        _, y_top = centre(pair_pins[pair_net][1])
        _, y_bottom = centre(load_pins[load_net][1])
        via2_stack(cell, x, y_top)
        via2_stack(cell, x, y_bottom)
        met3(cell, x, y_bottom, x, y_top)

    # Mirror output to the second stage's gate
    x_spine, y_spine = centre(load_pins["out"][1])
    x_gate, y_gate = centre(stage_pins["g"][1])
    via1_stack(cell, x_gate, y_gate)
    met3(cell, x_spine, y_gate, x_gate, y_gate)
    met3(cell, x_spine, y_spine, x_spine, y_gate)

    # Tail from the sources up to the pair's tail bus
    x_tail, _ = centre(sources_pins["tail"][1])
    _, y_bus = centre(pair_pins["tail"][1])
    x_drop = pair_pins["tail"][1][2] - 2000
    y_wire = tech.snap(TAIL_WIRE_Y)
    spine = sources_pins["tail"][1]
    if not spine[1] + MET3_WIRE // 2 <= y_wire <= spine[3] - MET3_WIRE // 2:
        raise ValueError(f"{name}: the tail wire at {TAIL_WIRE_Y} um misses the sources' tail spine")
    via2_stack(cell, x_drop, y_bus)
    via2_stack(cell, x_tail, y_wire)
    met3(cell, x_drop, y_bus, x_drop, y_wire)
    met3(cell, x_drop, y_wire, x_tail, y_wire)

    # Second stage drain to the load source
    x_out, y_out = centre(sources_pins["out"][1])
    x_drain, y_drain = centre(stage_pins["d"][1])
    y_wire = tech.snap(OUT_WIRE_Y)
    via2_stack(cell, x_out, y_out)
    via2_stack(cell, x_drain, y_drain)
    met3(cell, x_out, y_out, x_out, y_wire)
    met3(cell, x_drain, y_wire, x_out, y_wire)
    met3(cell, x_drain, y_drain, x_drain, y_wire)

    # Second stage source down to its ring
    x1, y1, x2, _ = stage_pins["s"][1]
    ring = stage_pins["vss"][1]
    cell.box("met1", x1, ring[3] - R["met1_width"], x2, y1 + R["met1_width"])

    # Rings of one net joined in met1 where their blocks meet, and the p+ rings' implant across the seam
    joins = ((pair_pins["vdd"][1], sources_pins["vdd"][1]), (load_pins["vss"][1], stage_pins["vss"][1]))
    for left, right in joins:
        cell.box("met1", left[2] - R["met1_width"], left[1], right[0] + R["met1_width"], left[3])
    grow = R["sdm_enclose_diff"]
    load_ring = load.params["ring"].outer
    stage_ring = stage.params["ring"].outer
    seam = load_box[2]
    cell.box("psdm", seam - (load_box[2] - load_box[0] - (load_ring[2] - load_ring[0])) // 2 - grow, 0,
             seam + (stage_box[2] - stage_box[0] - (stage_ring[2] - stage_ring[0])) // 2 + grow, stage_box[3])

    # Ports
    cell.pin("met1", "vdd", *pair_pins["vdd"][1])
    cell.pin("met1", "vss", *load_pins["vss"][1])
    cell.pin("met1", "vmem", *pair_pins["inp"][1])
    cell.pin("met1", "vth", *pair_pins["inn"][1])
    cell.pin("met2", "vbp", *sources_pins["vbp"][1])
    half = 200
    cell.pin("met3", "out", x_out - half, y_wire - half, x_out + half, y_out)
    cell.params["blocks"] = {"pair": pair_box, "load": load_box, "stage": stage_box, "sources": sources_box}
    cell.params["rings"] = {key: moved(placement(block, box[0], box[1]), block.params["ring"].outer)
                            for key, block, box in (("pair", pair, pair_box), ("load", load, load_box),
                                                    ("stage", stage, stage_box), ("sources", sources, sources_box))}
    return cell


def cells():
    return [comparator()]
