"""Synapse layout."""

from regsyn import tech
from regsyn.cell import Cell
from regsyn.devices import Finger, draw_row, fill_implants
from regsyn.guard import enclose
from regsyn.primitives import mirror, unit_array
from regsyn.primitives.mirror import VIA_HALF, VIA_PAD, via_pad
from regsyn.route import MET3_WIRE, centre, channel, met3, place, via1_stack, via2_stack
from regsyn.tech import snap_down

R = tech.RULES

SCHEMATIC = "xschem/synapse.sch"
BITS = 4

# Switches: L of 0.6 um leaves room for a via pad between a region's column and a gate's line.
# The logic's columns pass beside each other's via pads on their way up to the tracks, which needs 0.65 um.
SWITCH = (420, 600)
LOGIC = {"p": (840, 650), "n": (420, 650)}

# Cascodes: one finger of 1 x 1.5 um a unit of current
CASCODE = (1000, 1500)
CASCODES = [("bias", "vbp", 10)] + [(f"d{bit}", f"c{bit}", 2 ** bit) for bit in range(BITS)]

# Reach of a gate strap past its strip to the met1 pad, of a and b past the top strip to their vias,
# the ring clearance, and the gap between cascode strips past their gate contacts
GATE_REACH = 1000
LINE_REACH = 900
RING_GAP = 500
CASCODE_GAP = 1500
CASCODE_PITCH = CASCODE[0] + 2 * R["polycon_pdiff_space"] + CASCODE_GAP

# Keep blocks of different wells this far apart, past diff/tap.20 (Magic), and blocks of one well at 0
WELL_GAP = 400
MCON = R["mcon_size"]


def ringed(cell, kind, net, drawn):
    """Close a block: its ring around what is drawn."""
    x1, y1, x2, y2 = drawn
    inner = (snap_down(x1 - RING_GAP), snap_down(y1 - RING_GAP),
             snap_down(x2 + RING_GAP) + tech.GRID, snap_down(y2 + RING_GAP) + tech.GRID)
    return enclose(cell, kind, net, inner)


def gate_pad(cell, x, y1, y2):
    """Draw an mcon on a gate strap's li with a met1 pad over it; return the pad."""
    cx = snap_down(x - MCON // 2)
    cell.box("mcon", cx, y1, cx + MCON, y2)
    pad = (cx - R["met1_enclose_mcon_end"], y1 - R["met1_enclose_mcon_end"],
           cx + MCON + R["met1_enclose_mcon_end"], y2 + R["met1_enclose_mcon_end"])
    cell.box("met1", *pad)
    return pad


def switch_block(name):
    """Four strips, one a bit, of out, p, c, q and vss regions with the switches WO, A, B and WV between.

    A and B are contacted above their strips and joined across the strips by one met1 line each.
    WO and WV share the bit's weight and are contacted below, through one li strap to a pad on the left.
    """
    ports = ["out", "vss", "a", "b"] + [f"w{bit}" for bit in range(BITS)] + [f"c{bit}" for bit in range(BITS)]
    cell = Cell(name=name, ports=ports, kind="block", params={"body": "vss"})
    w, l = SWITCH
    rows = []
    for bit in range(BITS):
        fingers = [Finger(device="WO", gate=f"w{bit}", drain="out", opposite=True),
                   Finger(device="A", gate="a", drain=f"p{bit}"),
                   Finger(device="B", gate="b", drain=f"c{bit}"),
                   Finger(device="WV", gate=f"w{bit}", drain=f"q{bit}", opposite=True)]
        regions = ["out", f"p{bit}", f"c{bit}", f"q{bit}", "vss"]
        rows.append(draw_row(cell, "n", w, l, fingers, regions, y0=bit * CASCODE_PITCH))
    first, last = rows[0], rows[-1]
    dx1, _, dx2, _ = first.diff_box
    fill_implants(cell, "n", rows)
    pins = {}

    # Weight straps below each strip to a pad left of it
    for bit, row in enumerate(rows):
        y1, y2 = row.dummy_contact
        reach = dx1 - GATE_REACH
        cell.box("li", reach, y1, row.fingers[3][1], y2)
        pins[f"w{bit}"] = ("met1", gate_pad(cell, reach + MCON // 2, y1, y2))

    # Lines of a and b over their fingers through every strip
    for net, index in (("a", 1), ("b", 2)):
        fx1, fx2, _ = first.fingers[index]
        x = snap_down((fx1 + fx2) // 2)
        for row in rows:
            y1, y2 = row.gate_contact
            gate_pad(cell, x, y1, y2)
        line = (snap_down(x - MCON // 2) - R["met1_enclose_mcon"], first.gate_contact[0] - R["met1_enclose_mcon_end"],
                snap_down(x - MCON // 2) + MCON + R["met1_enclose_mcon"], last.gate_contact[1] + LINE_REACH)
        cell.box("met1", *line)
        via_pad(cell, x, line[3] - VIA_HALF)
        top = (x - VIA_HALF, line[3] - VIA_PAD, x - VIA_HALF + VIA_PAD, line[3])
        cell.box("met2", *top)
        pins[net] = ("met2", top)

    # Lines of out and vss over the end regions, and pads on the inner regions
    for net, index in (("out", 0), ("vss", 4)):
        column = first.column_met1[index]
        line = (column[0], first.column_met1[index][1], column[2], last.column_met1[index][3])
        cell.box("met1", *line)
        pins[net] = ("met1", line)
    for bit, row in enumerate(rows):
        for index in (1, 3):
            column = row.column_met1[index]
            x, y = centre(column)
            cell.box("met1", x - VIA_HALF, y - VIA_HALF, x - VIA_HALF + VIA_PAD, y - VIA_HALF + VIA_PAD)
        column = row.column_met1[2]
        x, y = centre(column)
        via_pad(cell, x, y)
        stub = (x - VIA_HALF, y - VIA_HALF, x - VIA_HALF + VIA_PAD, y - VIA_HALF + VIA_PAD)
        cell.box("met2", *stub)
        pins[f"c{bit}"] = ("met2", stub)

    # Ring, with the vss line run down to it
    drawn = (dx1 - GATE_REACH - VIA_HALF, first.poly_bottom, dx2, last.gate_contact[1] + LINE_REACH)
    ring = ringed(cell, "p", "vss", drawn)
    line = pins["vss"][1]
    cell.box("met1", line[0], ring.outer[1], line[2], line[3])
    cell.params.update(pins=pins, ring=ring)
    return cell


def cascode_block(name):
    """One strip a cascode, sources joined below it and drains above, gates all on vbp.

    The bias cascode's drain joins the vbp line, which makes it the diode stacked in the bias branch.
    """
    ports = ["vbp", "vdd", "bias"] + [f"d{bit}" for bit in range(BITS)] + [f"c{bit}" for bit in range(BITS)]
    cell = Cell(name=name, ports=ports, kind="block", params={"body": "vdd"})
    w, l = CASCODE
    pitch = CASCODE_PITCH
    rows = []
    pins = {}
    for index, (source, drain, fingers_count) in enumerate(CASCODES):
        fingers = [Finger(device=f"C{source}", gate="vbp", drain=drain)] * fingers_count
        regions = [source if region % 2 == 0 else drain for region in range(fingers_count + 1)]
        rows.append(draw_row(cell, "p", w, l, fingers, regions, y0=index * pitch))

    # Run every strap across the widest strip, so that a wire from outside can land anywhere along it
    span = (min(row.column_met1[0][0] for row in rows), max(row.column_met1[-1][2] for row in rows))
    for row, (source, drain, _) in zip(rows, CASCODES):

        # Gate strap to the vbp line on the left
        gy1, gy2 = row.gate_contact
        reach = row.diff_box[0] - GATE_REACH
        cell.box("li", reach, gy1, row.fingers[-1][1], gy2)
        gate_pad(cell, reach + MCON // 2, gy1, gy2)

        # Sources down to a strap below the strip, drains up to one above the gate strap
        below = (row.y0 - 210 - VIA_PAD, row.y0 - 210)
        above = (row.poly_top + R["met1_space"], row.poly_top + R["met1_space"] + VIA_PAD)
        for (_, _, net), column in zip(row.regions, row.column_met1):
            y1, y2 = below if net == source else above
            cell.box("met1", column[0], min(y1, column[1]), column[2], max(y2, column[3]))
        for net, (y1, y2) in ((source, below), (drain, above)):
            strap = (span[0], y1, span[1], y2)
            if net == "vbp":
                strap = (reach + MCON // 2 - VIA_HALF, y1, strap[2], y2)
            cell.box("met1", *strap)
            pins[net] = ("met1", strap)

    # The vbp line through every gate pad and the bias cascode's drain strap
    first, last = rows[0], rows[-1]
    x = first.diff_box[0] - GATE_REACH + MCON // 2
    line = (x - VIA_HALF, first.gate_contact[0] - R["met1_enclose_mcon_end"], x - VIA_HALF + VIA_PAD,
            last.gate_contact[1] + R["met1_enclose_mcon_end"])
    cell.box("met1", *line)
    pins["vbp_line"] = ("met1", line)

    # Fill the implant across the gaps between strips
    fill_implants(cell, "p", rows)
    right = max(row.diff_box[2] for row in rows)

    # Ring
    drawn = (line[0], min(pins["bias"][1][1], first.poly_bottom), right, last.poly_top + R["met1_space"] + VIA_PAD)
    ring = ringed(cell, "n", "vdd", drawn)
    cell.params.update(pins=pins, ring=ring)
    return cell


# Logic: a = NOR(preb, b) and b = NOR(pre, a) give two phases that never overlap, and preb = NOT pre
LOGIC_STRIPS = {
    "p": [(["a", "ma", "vdd", "mb", "b"], ["b", "preb", "pre", "a"]), (["vdd", "preb"], ["pre"])],
    "n": [(["vss", "a", "vss", "b", "vss"], ["b", "preb", "pre", "a"]), (["vss", "preb"], ["pre"])],
}
LOGIC_INTERNAL = {"ma", "mb"}
LOGIC_TRACKS = ["a", "b", "preb", "pre"]


def logic_block(polarity, name):
    """The phase logic's devices of one type in one row, gates contacted above, joined in a channel above."""
    rail = "vdd" if polarity == "p" else "vss"
    cell = Cell(name=name, ports=["a", "b", "pre", "preb", rail], kind="block", params={"body": rail})
    w, l = LOGIC[polarity]
    x0 = 0
    terminals = []
    rows = []
    for regions, gates in LOGIC_STRIPS[polarity]:
        fingers = [Finger(device=f"L{gate}", gate=gate, drain=regions[index + 1]) for index, gate in enumerate(gates)]
        row = draw_row(cell, polarity, w, l, fingers, regions, x0=x0)
        rows.append(row)
        gy1, gy2 = row.gate_contact
        for (fx1, fx2, finger) in row.fingers:
            pad = gate_pad(cell, snap_down((fx1 + fx2) // 2), gy1, gy2)
            terminals.append((finger.gate, pad[0], pad[2], pad[3]))
        for (_, _, net), column in zip(row.regions, row.column_met1):
            if net in LOGIC_INTERNAL:
                x, y = centre(column)
                cell.box("met1", x - VIA_HALF, y - VIA_HALF, x - VIA_HALF + VIA_PAD, y - VIA_HALF + VIA_PAD)
            else:
                terminals.append((net, column[0], column[2], column[3]))
        x0 = row.diff_box[2] + R["diff_space_mv"] + R["poly_space"]
    fill_implants(cell, polarity, rows)
    tracks = channel(cell, terminals, rows[0].poly_top + R["met1_space"], LOGIC_TRACKS + [rail])

    # Ring, with the rail's track run down to it
    top = max(box[3] for box in tracks.values())
    right = max(max(box[2] for box in tracks.values()), rows[-1].diff_box[2])
    left = min(min(box[0] for box in tracks.values()), rows[0].diff_box[0])
    ring = ringed(cell, "n" if polarity == "p" else "p", rail, (left, rows[0].poly_bottom, right, top))
    track = tracks.pop(rail)
    x = track[0] + VIA_HALF
    via_pad(cell, x, snap_down((track[1] + track[3]) // 2))
    cell.box("met1", x - VIA_HALF, ring.outer[1], x - VIA_HALF + VIA_PAD, track[3])
    cell.params.update(pins={net: ("met2", box) for net, box in tracks.items()}, ring=ring)
    return cell


def shifted(block, x, y):
    """Return a function that moves a box of block's own coordinates to where place put it at (x, y)."""
    edge = block.region("boundary").bbox()
    dx, dy = x - edge.left, y - edge.bottom

    def move(box):
        x1, y1, x2, y2 = box
        return (x1 + dx, y1 + dy, x2 + dx, y2 + dy)

    return move


def local_pins(block, x, y):
    """A block's unlabelled pins by net, moved to where place put it at (x, y)."""
    move = shifted(block, x, y)
    return {net: (metal, move(box)) for net, (metal, box) in block.params["pins"].items()}


def ring_box(block, x, y):
    """A block's ring, outer edge and side width, moved to where place put it at (x, y)."""
    ring = block.params["ring"]
    return shifted(block, x, y)(ring.outer), ring.inner[0] - ring.outer[0]


def synapse(name="synapse"):
    """Place the blocks: the reference mirror at the bottom, the unit array above it at the left,
    the cascodes right of the array, the switches right of them and the phase logic above both.

    The array's drain spines run down out of it in met2 and cross to the cascodes in met3 over the
    mirror, so that no met3 runs over the array, where the membrane capacitor will sit.
    """
    cell = Cell(name=name, ports=["vdd", "vss", "ibias", "w3", "w2", "w1", "w0", "pre", "out", "vbp"],
                kind="block", params={"schematic": SCHEMATIC})
    reference = mirror.mirror("n", mirror.REFERENCE, f"{name}_reference", rows=mirror.REFERENCE_ROWS)
    array = unit_array.unit_array(unit_array.SIZES["m"], f"{name}_array")
    cascodes = cascode_block(f"{name}_cascodes")
    switches = switch_block(f"{name}_switches")
    logic = {polarity: logic_block(polarity, f"{name}_logic_{polarity}") for polarity in ("p", "n")}

    # Mirror, array and cascodes
    reference_box, reference_pins = place(cell, reference, 0, 0)
    array_box, array_pins = place(cell, array, 0, reference_box[3] + WELL_GAP)
    cascodes_at = (array_box[2], array_box[1])
    cascodes_box, _ = place(cell, cascodes, *cascodes_at)
    cascode_pins = local_pins(cascodes, *cascodes_at)

    # Switches, each strip's c pad level with its cascode's drain strap
    edge = switches.region("boundary").bbox()
    pad_y = centre(switches.params["pins"]["c0"][1])[1] - edge.bottom
    switches_at = (cascodes_box[2] + WELL_GAP, centre(cascode_pins["c0"][1])[1] - pad_y)
    switches_box, _ = place(cell, switches, *switches_at)
    switch_pins = local_pins(switches, *switches_at)

    # Logic above, both channels at one height so that their tracks join straight across
    offsets = {polarity: block.params["pins"]["a"][1][1] - block.region("boundary").bbox().bottom
               for polarity, block in logic.items()}
    track = max(cascodes_box[3] + offsets["p"], switches_box[3] + offsets["n"])
    width_p = logic["p"].region("boundary").bbox().width()
    logic_at = {"p": (cascodes_box[2] - width_p, track - offsets["p"]),
                "n": (switches_box[0], track - offsets["n"])}
    logic_boxes = {}
    logic_pins = {}
    for polarity, block in logic.items():
        logic_boxes[polarity], _ = place(cell, block, *logic_at[polarity])
        logic_pins[polarity] = local_pins(block, *logic_at[polarity])

    # Boundary, with the thick-oxide marker over every gap between blocks
    boxes = [reference_box, array_box, cascodes_box, switches_box] + list(logic_boxes.values())
    edge = (0, 0, max(box[2] for box in boxes), max(box[3] for box in boxes))
    cell.box("boundary", *edge)
    cell.box("hvi", *edge)

    # Close the n-well between the cascodes and the p logic, which sit closer than nwell.2a
    cell.box("nwell", logic_boxes["p"][0], cascodes_box[3], logic_boxes["p"][2], logic_boxes["p"][1])

    # Close the p+ implant between the switches' ring and the n logic's, which meet closer than psdm.1
    switches_ring, width = ring_box(switches, *switches_at)
    logic_ring, _ = ring_box(logic["n"], *logic_at["n"])
    grow = R["sdm_enclose_diff"]
    cell.box("psdm", max(switches_ring[0], logic_ring[0]) - grow, switches_ring[3] - width - grow,
             min(switches_ring[2], logic_ring[2]) + grow, logic_ring[1] + width + grow)

    # Array spines down over the mirror, then across in met3 and up to the cascode straps.
    # Nets nearer the mirror's out spine cross higher, so that no two met3 wires meet.
    x_vbp, _ = centre(reference_pins["out"][1])
    y_top = reference_pins["out"][1][3] - MET3_WIRE
    pitch = MET3_WIRE + R["met3_space"]
    for index, (spine, strap) in enumerate((("gate", "vbp"), ("bias", "bias"), ("d0", "d0"), ("d1", "d1"),
                                            ("d2", "d2"), ("d3", "d3"))):
        y = y_top - index * pitch
        x_spine, _ = centre(array_pins[spine][1])
        x1, y1, x2, _ = array_pins[spine][1]
        cell.box("met2", x1, y - MET3_WIRE // 2, x2, y1)
        via2_stack(cell, x_spine, y)
        x = x_vbp + index * pitch
        _, y_strap = centre(cascode_pins[strap][1])
        met3(cell, x_spine, y, x, y)
        met3(cell, x, y, x, y_strap)
        via1_stack(cell, x, y_strap)
        if strap == "vbp":
            via2_stack(cell, x, y)

    # Cascode drains straight across to the switches in met2
    for bit in range(BITS):
        x1, y1, x2, y2 = cascode_pins[f"c{bit}"][1]
        x, y = centre(switch_pins[f"c{bit}"][1])
        via_pad(cell, x2 - VIA_HALF, y)
        cell.box("met2", x2 - VIA_PAD, y - VIA_HALF, x + VIA_HALF, y - VIA_HALF + VIA_PAD)

    # Phase tracks joined across both logic rows, and run on to the switches' a and b lines
    reach = {net: [] for net in LOGIC_TRACKS}
    for pins in logic_pins.values():
        for net in LOGIC_TRACKS:
            x1, y1, x2, y2 = pins[net][1]
            reach[net] += [x1, x2]
    for net in ("a", "b"):
        x, y = centre(switch_pins[net][1])
        _, y_track = centre(logic_pins["n"][net][1])
        via2_stack(cell, x, y)
        via2_stack(cell, x, y_track)
        met3(cell, x, y, x, y_track)
        reach[net] += [x - MET3_WIRE // 2, x + MET3_WIRE // 2]
    tracks = {}
    for net in LOGIC_TRACKS:
        _, y1, _, y2 = logic_pins["n"][net][1]
        tracks[net] = (min(reach[net]), y1, max(reach[net]), y2)
        cell.box("met2", *tracks[net])

    # Rings of one net joined in met1
    array_ring, width = ring_box(array, 0, reference_box[3] + WELL_GAP)
    cascodes_ring, _ = ring_box(cascodes, *cascodes_at)
    cell.box("met1", array_ring[2] - width, array_ring[1], cascodes_ring[0] + width, array_ring[1] + width)
    logic_ring, _ = ring_box(logic["p"], *logic_at["p"])
    cell.box("met1", logic_ring[2] - width, cascodes_ring[3] - width, logic_ring[2], logic_ring[1] + width)
    reference_ring, _ = ring_box(reference, 0, 0)
    switches_ring, _ = ring_box(switches, *switches_at)
    cell.box("met1", switches_ring[0], reference_ring[3] - width, switches_ring[0] + width, switches_ring[1] + width)
    logic_ring, _ = ring_box(logic["n"], *logic_at["n"])
    cell.box("met1", logic_ring[0], switches_ring[3] - width, logic_ring[0] + width, logic_ring[1] + width)

    # Ports
    cell.pin("met1", "vdd", *array_pins["vdd"][1])
    cell.pin("met1", "vss", *reference_pins["vss"][1])
    cell.pin("met2", "ibias", *reference_pins["in"][1])
    cell.pin("met2", "vbp", *reference_pins["out"][1])
    for bit in range(BITS):
        cell.pin("met1", f"w{bit}", *switch_pins[f"w{bit}"][1])
    cell.pin("met2", "pre", *tracks["pre"])
    cell.pin("met1", "out", *switch_pins["out"][1])
    cell.params["blocks"] = {"reference": reference_box, "array": array_box, "cascodes": cascodes_box,
                             "switches": switches_box, "logic_p": logic_boxes["p"], "logic_n": logic_boxes["n"]}
    return cell


def cells():
    return [synapse()]
