"""Synapse layout."""

from cells.logic import RING_GAP_Y, logic_block, ringed
from regsyn import tech
from regsyn.cell import Cell
from regsyn.devices import SD_WIDTH, Finger, draw_row, fill_implants, polycon_space
from regsyn.primitives import mirror, unit_array
from regsyn.primitives.mirror import BUS_GAP, BUS_HEIGHT, VIA_HALF, VIA_PAD, via_pad
from regsyn.route import (MET3_WIRE, centre, met2_pad, met3, moved, place, placement, via1_stack, via2_stack,
                          via_on_metal1)
from regsyn.tech import snap_down

R = tech.RULES
MCON = R["mcon_size"]

SCHEMATIC = "xschem/synapse.sch"
BITS = 4
BIAS_UNITS = 10

# Switches: W and L of one unit's switch, and units on one strip at most
SWITCH = (500, 500)
STRIP_UNITS = 4

# Cascodes: W of one unit's current, and L. The bits' cascodes are 0.05 um longer than the bias
# diode on purpose, which raises their gate-source voltage against the diode's and centres the gain.
CASCODE_UNIT_W = 2000
CASCODE_L = 550
DIODE_L = 500
CASCODE_FINGER_W = {0: 2000, 1: 4000, 2: 4000, 3: 4000, "bias": 4000}

# Logic: W and L of each type
LOGIC = {"p": (840, 650), "n": (420, 650)}

# Clearances. A cascode's ring sits close, past diff/tap.3's 0.27 um to the tap and the met1 and
# li spacings to its gate pad. Blocks of one well abut, blocks of a well and the substrate sit
# WELL_GAP apart, past diff/tap.20, and n-wells on different nets sit NWELL_GAP apart (nwell.8).
CASCODE_GAP = 350
CASCODE_REACH = 360
GATE_PAD_GAP = 350
LINK_WIDEN = 110
STRAP = 300
WELL_GAP = 400
NWELL_GAP = 2000

# Pitch of met3 lines
LINE_PITCH = MET3_WIRE + R["met3_space"]



# Cascodes


def cascode_block(name, source, drain, units, finger_w, length):
    """One PMOS cascode of gate vbp in an n-well of its own, with the well's ring on its source.

    Sources and drains alternate along the strip, sources at the ends, and the source columns run
    down into the ring's bottom side. The drains join a met2 bus above the gate strap, and the gate
    strap is reached in met2 left of the strip.
    """
    total = units * CASCODE_UNIT_W
    if total % finger_w:
        raise ValueError(f"{name}: {units} units of {CASCODE_UNIT_W} nm do not split into fingers of {finger_w} nm")
    count = total // finger_w
    cell = Cell(name=name, ports=[source, drain, "vbp"], kind="block", params={"body": source})
    fingers = [Finger(device="C", gate="vbp", drain=drain) for _ in range(count)]
    regions = [source if index % 2 == 0 else drain for index in range(count + 1)]
    row = draw_row(cell, "p", finger_w, length, fingers, regions)
    dx1, dy1, dx2, _ = row.diff_box
    pins = {}

    # Gate strap, carried left of the strip to a pad with a via to met2
    gy1, gy2 = row.gate_contact
    strap_x1 = dx1 - CASCODE_REACH
    cell.box("li", strap_x1, gy1, row.fingers[-1][1], gy2)
    cell.box("mcon", strap_x1, gy1, strap_x1 + MCON, gy2)
    x = strap_x1 + MCON // 2
    y = snap_down((gy1 + gy2) // 2)
    pad_x1, _ = via_pad(cell, x, y)
    pins["gate"] = ("met2", met2_pad(cell, x, y))

    # Drain bus above the gate strap, source columns down into the ring
    bus = (gy2 + BUS_GAP, gy2 + BUS_GAP + BUS_HEIGHT)
    bus_y = snap_down((bus[0] + bus[1]) // 2)
    bottom = dy1 - R["poly_extend_gate"] - RING_GAP_Y
    drains = []
    for (_, _, net), column in zip(row.regions, row.column_met1):
        x1, y1, x2, y2 = column
        if net == drain:
            cell.box("met1", x1, y1, x2, bus_y - VIA_HALF + VIA_PAD)
            drains += list(via_pad(cell, (x1 + x2) // 2, bus_y))
        else:
            cell.box("met1", x1, bottom, x2, y2)
    bus_box = (min(drains), bus[0], max(drains), bus[1])
    cell.box("met2", *bus_box)
    pins["drain"] = ("met2", bus_box)

    # Ring on the source, which holds the well at the source's voltage
    drawn = (pad_x1, dy1 - R["poly_extend_gate"], dx2, bus[1])
    ring = ringed(cell, "n", source, drawn, gap_x=CASCODE_GAP)
    pins["source"] = ("met1", ring.outer)
    cell.params.update(pins=pins, ring=ring, row=row)
    return cell


# Switches


def path_fingers(units, d, link, source, weight, phase, device, weight_above):
    """Fingers and regions of one path's strip: d, weight switch, link, phase switch, source, mirrored a unit.

    weight_above says whether the weight gates are contacted above the strip; the phase gates take the other side.
    """
    fingers = []
    regions = [d]
    for index in range(units):
        pair = [Finger(device=f"W{device}", gate=weight, drain=link, opposite=not weight_above),
                Finger(device=f"P{device}", gate=phase, drain=source, opposite=weight_above)]
        fingers += pair if index % 2 == 0 else pair[::-1]
        regions += [link, source if index % 2 == 0 else d]
    return fingers, regions


def switch_pair(cell, y0, units, nets, tag, right=None):
    """Draw one bit's two path strips, dump below and out above, on a shared d strap.

    The weight gates of both strips face the middle, where their contact bands coincide, and the
    phase gates face outward. Return the pins: a gate pad for each band on the left, and a pad for
    each source and for d on the right, keyed by (tag, role).
    """
    w, l = SWITCH
    d, weight = nets["d"], nets["weight"]
    dump_link, dump_source, dump_phase = nets["dump"]
    out_link, out_source, out_phase = nets["out"]
    fingers, regions = path_fingers(units, d, dump_link, dump_source, weight, dump_phase, f"D{tag}", True)
    low = draw_row(cell, "p", w, l, fingers, regions, y0=y0)
    top_y = y0 + w + 2 * polycon_space("p") + R["licon_size"]
    fingers, regions = path_fingers(units, d, out_link, out_source, weight, out_phase, f"O{tag}", False)
    high = draw_row(cell, "p", w, l, fingers, regions, y0=top_y)
    dx1, _, dx2, _ = low.diff_box
    pins = {}

    # Gate bands: the shared weight band between the strips, the phase bands outside
    bands = {"weight": (low, low.top_contact), "dump_phase": (low, low.bottom_contact),
             "out_phase": (high, high.top_contact)}
    pad_x = dx1 - GATE_PAD_GAP - VIA_HALF
    for role, (row, (gy1, gy2)) in bands.items():
        cell.box("li", pad_x - MCON // 2, gy1, row.fingers[-1][1], gy2)
        cx = snap_down(pad_x - MCON // 2)
        cell.box("mcon", cx, gy1, cx + MCON, gy2)
        y = snap_down((gy1 + gy2) // 2)
        via_pad(cell, pad_x, y)
        pins[(tag, role)] = ("met2", met2_pad(cell, pad_x, y))

    # Straps: d in the middle, each source outside its strip, a met1 space clear of the columns
    space = R["met1_space"]
    low_top, high_bottom = low.column_met1[0][3], high.column_met1[0][1]
    straps = {"d": (None, (low_top + space, high_bottom - space)),
              "dump_source": (low, (low.column_met1[0][1] - space - STRAP, low.column_met1[0][1] - space)),
              "out_source": (high, (high.column_met1[0][3] + space, high.column_met1[0][3] + space + STRAP))}

    # Run each strap's columns to it, and widen each link column to a legal met1 area
    nets_of = {"d": d, "dump_source": dump_source, "out_source": out_source}
    reach = {role: [] for role in straps}
    for row in (low, high):
        for (_, _, net), column in zip(row.regions, row.column_met1):
            x1, y1, x2, y2 = column
            roles = [role for role, (strip, _) in straps.items() if nets_of[role] == net and strip in (None, row)]
            if roles:
                sy1, sy2 = straps[roles[0]][1]
                cell.box("met1", x1, min(y1, sy1), x2, max(y2, sy2))
                reach[roles[0]] += [x1, x2]
            else:
                cell.box("met1", x1 - LINK_WIDEN, y1, x2 + LINK_WIDEN, y2)
    right = right or dx2 + R["met1_space"] + VIA_HALF
    for role, (_, (sy1, sy2)) in straps.items():
        y = snap_down((sy1 + sy2) // 2)
        cell.box("met1", min(reach[role]), sy1, right + VIA_HALF, sy2)
        via_pad(cell, right, y)
        pins[(tag, role)] = ("met2", met2_pad(cell, right, y))
    return pins, (low, high)


def pair_nets(bit):
    return {"d": f"d{bit}", "weight": f"wb{bit}", "dump": (f"dump_link{bit}", f"dump_source{bit}", "phase_dump"),
            "out": (f"out_link{bit}", f"out_source{bit}", "phase_out")}


# The replica's switches are held on, their gates on vss, and both strips feed the bias diode.
REPLICA_NETS = {"d": "bias", "weight": "vss", "dump": ("bias_link", "bias_source", "vss"),
                "out": ("bias_link", "bias_source", "vss")}


def switch_plan():
    """The switch pairs from the bottom as (tag, units on each strip, bit or 'bias'): the bits' strips
    hold at most STRIP_UNITS units, and the replica's units split the same way."""
    pairs = []
    for bit in reversed(range(BITS)):
        units = 2 ** bit
        for index in range(-(-units // STRIP_UNITS)):
            pairs.append((f"{bit}{'ab'[index]}" if units > STRIP_UNITS else f"{bit}", min(units, STRIP_UNITS), bit))
    left = BIAS_UNITS // 2
    index = 0
    while left:
        units = min(left, STRIP_UNITS)
        pairs.append((f"bias{index}", units, "bias"))
        left -= units
        index += 1
    return pairs


def switch_pitch():
    """Least distance between two pairs, set by the phase gates' npc on facing sides."""
    w, _ = SWITCH
    head = polycon_space("p") + R["licon_size"] + R["licon_poly_enclose_end"]
    return (2 * w + 2 * polycon_space("p") + R["licon_size"] + 2 * (head + R["npc_enclose_polycon"])
            + R["npc_space"] - 2 * R["licon_poly_enclose_end"])


def switch_block(name, offsets=None):
    """Stack the switch pairs in one n-well on vdd and close the ring.

    offsets gives each pair's y from the first's, at least the pitch apart; by default they sit at the pitch.
    """
    cell = Cell(name=name, ports=["vdd"], kind="block", params={"body": "vdd"})
    w, l = SWITCH
    head = polycon_space("p") + R["licon_size"] + R["licon_poly_enclose_end"]
    pitch = switch_pitch()
    plan = switch_plan()
    offsets = offsets or {tag: index * pitch for index, (tag, _, _) in enumerate(plan)}
    order = sorted(plan, key=lambda pair: offsets[pair[0]])
    for below, above in zip(order, order[1:]):
        if offsets[above[0]] - offsets[below[0]] < pitch:
            raise ValueError(f"{name}: pairs {below[0]} and {above[0]} sit closer than the {pitch} nm pitch")
    pins = {}
    rows = []

    # Put every pair's right pads in one column, past the longest strip, so that the gate stubs
    # from the left pads pass no pad of a short pair.
    longest = max(units for _, units, _ in plan)
    right = 2 * longest * l + (2 * longest + 1) * SD_WIDTH + R["met1_space"] + VIA_HALF
    for tag, units, bit in order:
        nets = REPLICA_NETS if bit == "bias" else pair_nets(bit)
        found, drawn = switch_pair(cell, offsets[tag], units, nets, tag, right)
        pins.update(found)
        rows += drawn
    fill_implants(cell, "p", rows)
    boxes = [box for _, box in pins.values()]
    drawn = (min(box[0] for box in boxes), rows[0].y0 - head, max(box[2] for box in boxes), rows[-1].y0 + w + head)
    ring = ringed(cell, "n", "vdd", drawn)
    cell.params.update(pins=pins, ring=ring, rows=rows, plan=plan, offsets=offsets)
    return cell


# Logic: the phases, phase_dump = NOR(preb, phase_out) and phase_out = NOR(pre, phase_dump), and
# the weights' complements. The PMOS switches conduct while their gate is low, so the two paths
# overlap at each edge of pre.
PHASE_STRIPS = {
    "p": [(["phase_dump", "dump_series", "vdd", "out_series", "phase_out"], ["phase_out", "preb", "pre", "phase_dump"]),
          (["vdd", "preb"], ["pre"])],
    "n": [(["vss", "phase_dump", "vss", "phase_out", "vss"], ["phase_out", "preb", "pre", "phase_dump"]),
          (["vss", "preb"], ["pre"])],
}
PHASE_TRACKS = ["phase_out", "phase_dump", "preb", "pre"]
WEIGHT_STRIPS = {
    polarity: [([f"wb{bit}", rail, f"wb{bit + 1}"], [f"w{bit}", f"w{bit + 1}"]) for bit in (0, 2)]
    for polarity, rail in (("p", "vdd"), ("n", "vss"))
}
WEIGHT_TRACKS = [net for bit in range(BITS) for net in (f"w{bit}", f"wb{bit}")]
LOGIC_INTERNAL = {"dump_series", "out_series"}


# Assembly


def shifted(block, x, y):
    """Return a function that moves a box of block's own coordinates to where place put it at (x, y)."""
    move = placement(block, x, y)
    return lambda box: moved(move, box)


def local_pins(block, x, y):
    """A block's unlabelled pins, moved to where place put it at (x, y)."""
    move = shifted(block, x, y)
    return {key: (metal, move(box)) for key, (metal, box) in block.params["pins"].items()}


def ring_box(block, x, y):
    """A block's ring, outer edge and side width, moved to where place put it at (x, y)."""
    ring = block.params["ring"]
    return shifted(block, x, y)(ring.outer), ring.inner[0] - ring.outer[0]


def width(block):
    return block.region("boundary").bbox().width()


def cascodes(name):
    """Every cascode block by (path, bit), and the bias diode by ('bias', 'bias')."""
    found = {}
    for bit in range(BITS):
        for path, drain in (("out", "out"), ("dump", "vss")):
            found[(path, bit)] = cascode_block(f"{name}_{path}{bit}", f"{path}_source{bit}", drain, 2 ** bit,
                                               CASCODE_FINGER_W[bit], CASCODE_L)
    found[("bias", "bias")] = cascode_block(f"{name}_diode", "bias_source", "vbp", BIAS_UNITS,
                                            CASCODE_FINGER_W["bias"], DIODE_L)
    return found


def pair_offsets(targets, pitch):
    """Offsets of the switch pairs from the first: each bit's pairs centred on its target, and the
    replica's pairs in the lowest gaps that hold them.

    targets gives, for each bit, the offset at which the centre of its pairs' pads should sit.
    """
    plan = switch_plan()
    offsets = {}
    for bit, target in targets.items():
        tags = [tag for tag, _, owner in plan if owner == bit]
        first = target - (len(tags) - 1) * pitch // 2
        for index, tag in enumerate(tags):
            offsets[tag] = tech.snap_down(first + index * pitch)
    taken = sorted(offsets.items(), key=lambda item: item[1])
    for (below, low), (above, high) in zip(taken, taken[1:]):
        if high - low < pitch:
            raise ValueError(f"switch pairs {below} and {above} would sit {high - low} nm apart, under the pitch")
    base = min(offsets.values())
    offsets = {tag: value - base for tag, value in offsets.items()}
    for tag, _, owner in plan:
        if owner != "bias":
            continue
        taken = sorted(offsets.values())
        for below, above in zip(taken, taken[1:] + [None]):
            spot = below + pitch
            if above is None or above - spot >= pitch:
                offsets[tag] = spot
                break
    return offsets


def hwire(cell, layer, x1, x2, y, width=VIA_PAD):
    """Draw a horizontal wire of a layer centred on y."""
    low, high = sorted((x1, x2))
    cell.box(layer, snap_down(low - width // 2), snap_down(y - width // 2),
             snap_down(high - width // 2) + width, snap_down(y - width // 2) + width)


def vwire(cell, layer, x, y1, y2, width=VIA_PAD):
    """Draw a vertical wire of a layer centred on x."""
    low, high = sorted((y1, y2))
    cell.box(layer, snap_down(x - width // 2), snap_down(low - width // 2),
             snap_down(x - width // 2) + width, snap_down(high - width // 2) + width)


def pad_to_line(cell, pad, x_line):
    """Join a met2 pad to a met3 line at x_line: a met2 stub along the pad's middle and a via2 stack on the line."""
    x, y = centre(pad)
    hwire(cell, "met2", x, x_line, y)
    via2_stack(cell, x_line, y)
    return y


def synapse(name="synapse"):
    """Place the blocks and join them.

    The array's drain and gate spines run down out of it in met2 and cross to the right in met3 over
    the mirror, so that no met3 runs over the array, where the membrane capacitor will sit. Each
    bit's switch pair sits level with its output and dump cascodes, so that their sources are short.
    """
    cell = Cell(name=name, ports=["vdd", "vss", "ibias", "w3", "w2", "w1", "w0", "pre", "out", "vbp"],
                kind="block", params={"schematic": SCHEMATIC})
    reference = mirror.mirror("n", mirror.REFERENCE, f"{name}_reference", rows=mirror.REFERENCE_ROWS)
    array = unit_array.unit_array(unit_array.SIZES["m"], f"{name}_array")
    wells = cascodes(name)
    logic = {polarity: logic_block(polarity, f"{name}_logic_{polarity}",
                                   [(PHASE_STRIPS[polarity], PHASE_TRACKS), (WEIGHT_STRIPS[polarity], WEIGHT_TRACKS)],
                                   LOGIC[polarity], height=LOGIC["p"][0], internal=LOGIC_INTERNAL)
             for polarity in ("p", "n")}
    boxes = {}
    pins = {}

    def put(key, block, x, y):
        boxes[key], _ = place(cell, block, x, y)
        pins[key] = local_pins(block, x, y)
        return boxes[key]

    # Mirror along the bottom, the array above it at the left
    reference_box, reference_pins = place(cell, reference, 0, 0)
    array_box, array_pins = place(cell, array, 0, reference_box[3] + WELL_GAP)
    boxes.update(reference=reference_box, array=array_box)

    # Cascode columns in rows, bit 3 lowest: the outputs, then the dumps
    probe = switch_block(f"{name}_probe")
    out_x = array_box[2] + width(probe) + NWELL_GAP
    dump_x = out_x + max(width(wells[("out", bit)]) for bit in range(BITS)) + NWELL_GAP
    y = array_box[1]
    for bit in reversed(range(BITS)):
        put(("out", bit), wells[("out", bit)], out_x, y)
        put(("dump", bit), wells[("dump", bit)], dump_x, y)
        y = max(boxes[("out", bit)][3], boxes[("dump", bit)][3]) + NWELL_GAP
    rows_top = y - NWELL_GAP

    # Switch pairs level with their cascodes: each bit's pads centred on its output ring
    edge = probe.region("boundary").bbox()
    first = probe.params["offsets"][probe.params["plan"][0][0]]
    lift = first - edge.bottom
    pad_middle = {}
    for (tag, role), (_, box) in probe.params["pins"].items():
        if role in ("dump_source", "out_source"):
            pad_middle.setdefault(tag, []).append(centre(box)[1] - probe.params["offsets"][tag])
    middle = sum(pad_middle[probe.params["plan"][0][0]]) // 2
    targets = {}
    for bit in range(BITS):
        ring, _ = ring_box(wells[("out", bit)], *boxes[("out", bit)][:2])
        targets[bit] = (ring[1] + ring[3]) // 2 - array_box[1] - lift - middle
    offsets = pair_offsets(targets, switch_pitch())
    switches = switch_block(f"{name}_switches", offsets)
    switch_box = put("switches", switches, array_box[2], array_box[1])
    switch_pins = pins["switches"]

    # Logic and the bias diode above the rows, the PMOS logic 2 um clear of the cascode wells
    logic_y = max(rows_top, switch_box[3]) + NWELL_GAP
    logic_p = put("logic_p", logic["p"], array_box[2], logic_y)
    track_p = pins["logic_p"]["pre"][1][1]
    logic_n_x = logic_p[2] + WELL_GAP
    edge_n = logic["n"].region("boundary").bbox()
    track_n = logic["n"].params["pins"]["pre"][1][1] - edge_n.bottom
    logic_n = put("logic_n", logic["n"], logic_n_x, track_p - track_n)
    put(("bias", "bias"), wells[("bias", "bias")], logic_n[2] + NWELL_GAP, logic_y)

    # Boundary, with the thick-oxide marker over every gap between blocks
    edge = (0, 0, max(box[2] for box in boxes.values()), max(box[3] for box in boxes.values()))
    cell.box("boundary", *edge)
    cell.box("hvi", *edge)
    cell.params.update(blocks=boxes, local=pins, array_pins=array_pins, reference_pins=reference_pins,
                       cascode_blocks=wells)
    join(cell, {"array": array, "reference": reference, "switches": switches, "logic_p": logic["p"],
                "logic_n": logic["n"]})
    return cell


def ring_at(cell, key, block):
    """The ring of a placed block, outer edge and side width."""
    box = cell.params["blocks"][key]
    return ring_box(block, box[0], box[1])


def join(cell, blocks):
    """Route the placed blocks together."""
    boxes = cell.params["blocks"]
    local = cell.params["local"]
    array_pins = cell.params["array_pins"]
    reference_pins = cell.params["reference_pins"]
    switch_pins = local["switches"]
    plan = blocks["switches"].params["plan"]
    owner = {tag: bit for tag, _, bit in plan}
    reference_top = boxes["reference"][3]

    # Rings of one net joined in met1
    array_ring, ring_width = ring_at(cell, "array", blocks["array"])
    switch_ring, _ = ring_at(cell, "switches", blocks["switches"])
    logic_p_ring, _ = ring_at(cell, "logic_p", blocks["logic_p"])
    logic_n_ring, _ = ring_at(cell, "logic_n", blocks["logic_n"])
    reference_ring, _ = ring_at(cell, "reference", blocks["reference"])
    low = max(array_ring[1], switch_ring[1])
    cell.box("met1", array_ring[2] - ring_width, low, switch_ring[0] + ring_width, low + 4 * ring_width)
    cell.box("met1", logic_p_ring[0], switch_ring[3] - ring_width, logic_p_ring[0] + 4 * ring_width,
             logic_p_ring[1] + ring_width)

    # Lines over the mirror: the array's spines cross right in met3 at falling heights, so that
    # a net whose line lies further right crosses lower and no two met3 wires meet.
    right_pads = [box for (tag, role), (_, box) in switch_pins.items() if role in ("d", "dump_source", "out_source")]
    line_x = {}
    start = max(centre(box)[0] for box in right_pads)
    for index, net in enumerate(["d0", "d1", "d2", "d3", "bias", "bias_source"]):
        line_x[net] = start + index * LINE_PITCH
    out_gate = local[("out", 3)]["gate"][1]
    dump_gate = local[("dump", 3)]["gate"][1]
    line_x["vbp_out"] = centre(out_gate)[0]
    line_x["vbp_dump"] = centre(dump_gate)[0]
    if line_x["bias_source"] + LINE_PITCH > line_x["vbp_out"]:
        raise ValueError(f"{cell.name}: the lines right of the switches run into the output cascodes' vbp line")
    cross_top = reference_top - 3 * LINE_PITCH
    crossings = {}
    for index, (spine, net) in enumerate([("d0", "d0"), ("d1", "d1"), ("d2", "d2"), ("d3", "d3"), ("bias", "bias"),
                                          ("gate", "vbp_out")]):
        y = cross_top - index * LINE_PITCH
        crossings[net] = y
        x_spine, _ = centre(array_pins[spine][1])
        x1, y1, x2, _ = array_pins[spine][1]
        cell.box("met2", x1, y - MET3_WIRE // 2, x2, y1)
        via2_stack(cell, x_spine, y)
        end = line_x["vbp_dump"] if net == "vbp_out" else line_x[net]
        met3(cell, x_spine, y, end, y)

    # Tie the vbp crossing to the mirror's output spine, which carries vbp up from the mirror
    x_out, _ = centre(reference_pins["out"][1])
    via2_stack(cell, x_out, crossings["vbp_out"])

    # d lines up to each pair's d pad, the replica's bias line to its d pads
    reach = {net: [crossings[net]] for net in ("d0", "d1", "d2", "d3", "bias")}
    reach["bias_source"] = []
    for (tag, role), (_, pad) in switch_pins.items():
        bit = owner[tag]
        if role == "d":
            net = "bias" if bit == "bias" else f"d{bit}"
        elif bit == "bias" and role in ("dump_source", "out_source"):
            net = "bias_source"
        else:
            continue
        reach[net].append(pad_to_line(cell, pad, line_x[net]))

    # Sources of the bits' paths onto the left side of their cascodes' rings
    for (tag, role), (_, pad) in switch_pins.items():
        bit = owner[tag]
        if bit == "bias" or role not in ("dump_source", "out_source"):
            continue
        path = role.split("_")[0]
        ring, side = ring_at(cell, (path, bit), cell.params["cascode_blocks"][(path, bit)])
        x, y = centre(pad)
        if not (ring[1] + side <= y - VIA_HALF and y + VIA_HALF <= ring[3] - side):
            raise ValueError(f"{cell.name}: pair {tag}'s {path} source pad at {y} nm misses its cascode's ring side")
        x_ring = ring[0] + side // 2
        if path == "dump":
            blocked = local[("out", bit)]["gate"][1]
            if y + VIA_HALF + R["met2_space"] > blocked[1]:
                raise ValueError(f"{cell.name}: pair {tag}'s dump source crosses the output cascode's met2")
        hwire(cell, "met2", x, x_ring, y)
        via_on_metal1(cell, x_ring, y)

    # Lines right of the switches, and the bias source on up to the gap above the cascode rows
    rows_top = max(boxes[(path, bit)][3] for path in ("out", "dump") for bit in range(BITS))
    band = {"vss": rows_top + NWELL_GAP // 4, "bias_source": rows_top + 3 * NWELL_GAP // 4}
    reach["bias_source"].append(band["bias_source"])
    for net, heights in reach.items():
        met3(cell, line_x[net], min(heights), line_x[net], max(heights))

    # Bias source across the gap to the diode's ring
    diode_ring, side = ring_at(cell, ("bias", "bias"), cell.params["cascode_blocks"][("bias", "bias")])
    x_diode = diode_ring[0] + 2 * LINE_PITCH
    y_diode = diode_ring[1] + side // 2
    met3(cell, line_x["bias_source"], band["bias_source"], x_diode, band["bias_source"])
    met3(cell, x_diode, band["bias_source"], x_diode, y_diode)
    via1_stack(cell, x_diode, y_diode)

    # Gate lines over the switches' left pads, up to the PMOS logic's tracks
    gate_nets = ["vss", "phase_dump", "phase_out"] + [f"wb{bit}" for bit in reversed(range(BITS))]
    left = min(centre(box)[0] for (tag, role), (_, box) in switch_pins.items() if role.endswith(("phase", "weight")))
    gate_x = {net: left + index * LINE_PITCH for index, net in enumerate(gate_nets)}
    gate_reach = {net: [] for net in gate_nets}
    for (tag, role), (_, pad) in switch_pins.items():
        bit = owner[tag]
        if bit == "bias":
            net = "vss" if role in ("weight", "dump_phase", "out_phase") else None
        else:
            net = {"weight": f"wb{bit}", "dump_phase": "phase_dump", "out_phase": "phase_out"}.get(role)
        if net:
            gate_reach[net].append(pad_to_line(cell, pad, gate_x[net]))

    # Run the vss line down onto the mirror's ring
    y_ring = reference_ring[3] - ring_width // 2
    via1_stack(cell, gate_x["vss"], y_ring)
    gate_reach["vss"].append(y_ring)

    # Join the logic's tracks across both blocks, and each gate line to its PMOS track
    tracks_p = local["logic_p"]
    tracks_n = local["logic_n"]
    for net, (_, box) in tracks_p.items():
        other = tracks_n[net][1]
        if other[1] != box[1]:
            raise ValueError(f"{cell.name}: the logic's {net} tracks do not meet")
        x2 = max(other[2], box[2])
        x1 = min(other[0], box[0])
        cell.box("met2", x1, box[1], x2, box[3])
        if net in gate_x:
            _, y = centre(box)
            hwire(cell, "met2", x1, gate_x[net], y, box[3] - box[1])
            via2_stack(cell, gate_x[net], y)
            gate_reach[net].append(y)
    for net, heights in gate_reach.items():
        met3(cell, gate_x[net], min(heights), gate_x[net], max(heights))

    # Cascodes' gates on the two vbp lines, the diode's gate and drain on the dump side's
    vbp_reach = {"vbp_out": [crossings["vbp_out"]], "vbp_dump": [crossings["vbp_out"]]}
    for bit in range(BITS):
        for path, line in (("out", "vbp_out"), ("dump", "vbp_dump")):
            vbp_reach[line].append(pad_to_line(cell, local[(path, bit)]["gate"][1], line_x[line]))

    # Fill the diode's gate pad up to its drain bus in met2, which joins its gate and drain, since a
    # stub from the pad would pass the bus closer than the met2 spacing.
    diode = local[("bias", "bias")]
    gate, bus = diode["gate"][1], diode["drain"][1]
    cell.box("met2", gate[0], gate[1], bus[0] + VIA_PAD, bus[3])
    if not bus[0] + VIA_HALF <= line_x["vbp_dump"] <= bus[2] - VIA_HALF:
        raise ValueError(f"{cell.name}: the diode's drain bus misses the vbp line")
    vbp_reach["vbp_dump"].append(centre(bus)[1])
    via2_stack(cell, line_x["vbp_dump"], centre(bus)[1])
    for line, heights in vbp_reach.items():
        met3(cell, line_x[line], min(heights), line_x[line], max(heights))

    # Drains: the outputs on the out line, the dumps on a vss line down to the mirror's ring
    drains = {}
    for path in ("out", "dump"):
        spans = [local[(path, bit)]["drain"][1] for bit in range(BITS)]
        x1 = max(box[0] for box in spans) + VIA_HALF
        x2 = min(box[2] for box in spans) - VIA_HALF
        if x1 > x2:
            raise ValueError(f"{cell.name}: the {path} cascodes' drain buses share no column for a line")
        x = snap_down((x1 + x2) // 2)
        heights = []
        for box in spans:
            heights.append(centre(box)[1])
            via2_stack(cell, x, centre(box)[1])
        drains[path] = (x, heights)
    x, heights = drains["out"]
    met3(cell, x, min(heights), x, max(heights))
    cell.pin("met3", "out", x - MET3_WIRE // 2, min(heights), x + MET3_WIRE // 2, max(heights))
    x, heights = drains["dump"]
    via1_stack(cell, x, y_ring)
    met3(cell, x, y_ring, x, band["vss"])

    # The NMOS logic's ring onto the vss line, in met2 across the gap above the cascode rows
    via2_stack(cell, x, band["vss"])
    x_logic = logic_n_ring[2] - 2 * ring_width
    y_logic = logic_n_ring[1] + ring_width // 2
    hwire(cell, "met2", x, x_logic, band["vss"])
    vwire(cell, "met2", x_logic, band["vss"], y_logic)
    via_on_metal1(cell, x_logic, y_logic)

    cell.params.update(crossings=crossings, line_x=line_x, gate_x=gate_x, drain_lines=drains, reference_ring=reference_ring)

    # Ports
    cell.pin("met1", "vdd", *array_pins["vdd"][1])
    cell.pin("met1", "vss", *reference_pins["vss"][1])
    cell.pin("met2", "ibias", *reference_pins["in"][1])
    cell.pin("met2", "vbp", *reference_pins["out"][1])
    for net in ["pre"] + [f"w{bit}" for bit in range(BITS)]:
        cell.pin("met2", net, *tracks_p[net][1])


def cells():
    return [synapse()]
