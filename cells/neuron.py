"""Neuron layout."""

from cells import comparator, refractory, synapse
from cells.synapse import LINE_PITCH
from cells.refractory import MET4_WIRE, metal4, via3_stack
from regsyn import tech
from regsyn.cell import Cell
from regsyn.primitives import mim
from regsyn.primitives.mirror import VIA_PAD
from regsyn.route import MET3_WIRE, centre, met3, moved, place, placement, via1_stack, via2_stack
from regsyn.tech import snap_down

R = tech.RULES

SCHEMATIC = "xschem/neuron.sch"
PORTS = ["vdd", "vss", "ibias", "ileak", "vth", "vmem", "w3", "w2", "w1", "w0", "pre", "spike"]

# Membrane capacitor: W and L of the capm in um, as in the schematic, 1.000 pF at tt. The plate is
# narrower than the array by the half of capm.11 that it keeps inside the cell's left edge, so that
# a neighbour's met3 may run up to the edge, and taller to keep its capacitance.
CMEM = (17.7, 27.865)

# Keep half of Magic's capm.11, 1.34 um from the capm to unrelated met3, inside the left edge
CMEM_MARGIN = 670

# Lift of the capm's lower edge above the array's, clear of the vdd stack on the array's ring
CMEM_LIFT = 2600

# Blocks of a well and the substrate sit WELL_GAP apart, past diff/tap.20
WELL_GAP = 400

# Height of the cout line over the reference mirror above the synapse's lower edge, below the synapse's crossings
COUT_LINE = 2200

# Side of a met4 port pad
PIN_PAD = 600

# Width of the met4 rails, vdd along the lower edge and vss along the upper edge
RAIL = 800


def neuron(name="neuron"):
    """Place the refractory cell along the bottom, the synapse above it, the comparator turned on
    its side at the right, and the membrane capacitor over the synapse's array; then join them."""
    cell = Cell(name=name, ports=PORTS, kind="block", params={"schematic": SCHEMATIC})
    blocks = {"refractory": refractory.refractory(f"{name}_refractory"), "synapse": synapse.synapse(f"{name}_synapse"),
              "comparator": comparator.comparator(f"{name}_comparator")}
    boxes = {}
    pins = {}
    moves = {}

    def put(key, x, y, turns=0):
        moves[key] = placement(blocks[key], x, y, turns)
        boxes[key], pins[key] = place(cell, blocks[key], x, y, turns)

    # Refractory along the bottom, the synapse above it, the comparator turned a quarter clockwise,
    # its rings of vss facing the synapse and its input pair at the cell's right edge
    put("refractory", 0, 0)
    put("synapse", 0, boxes["refractory"][3] + WELL_GAP)
    put("comparator", boxes["synapse"][2] + WELL_GAP, 0, turns=3)
    edge = (0, 0, boxes["comparator"][2], max(boxes["synapse"][3], boxes["comparator"][3]))
    cell.box("boundary", *edge)
    cell.box("hvi", *edge)
    cell.params.update(blocks=boxes, moves=moves, block_cells=blocks, block_pins=pins, edge=edge)

    # Membrane capacitor over the array, its capm kept half of capm.11 inside the left edge
    array = moved(moves["synapse"], blocks["synapse"].params["blocks"]["array"])
    width, height = CMEM
    capacitor = mim.mim(width, f"{name}_cmem", height=height)
    plate = capacitor.region("capm").bbox()
    outline = capacitor.region("boundary").bbox()
    x_capm = array[0] + CMEM_MARGIN
    y_capm = array[1] + CMEM_LIFT
    _, cmem_pins = place(cell, capacitor, x_capm - plate.left + outline.left, y_capm - plate.bottom + outline.bottom)
    capm = (x_capm, y_capm, x_capm + plate.width(), y_capm + plate.height())
    if capm[2] > array[2] or capm[3] > array[3]:
        raise ValueError(f"{name}: the membrane capacitor's capm {capm} runs past the array {array}")
    cell.params.update(capm=capm, cmem_pins=cmem_pins)

    join(cell)
    return cell


def join(cell):
    """Route the placed blocks together and label the ports."""
    pins = cell.params["block_pins"]
    blocks = cell.params["block_cells"]
    moves = cell.params["moves"]
    boxes = cell.params["blocks"]
    edge = cell.params["edge"]
    synapse_pins = pins["synapse"]
    comparator_pins = pins["comparator"]
    refractory_pins = pins["refractory"]
    synapse_block = blocks["synapse"].params
    side = R["met1_width"]
    labels = {}

    # The fixed offsets below put each via stack where the block's own met2 and met3 leave room for
    # it, which signoff's drc confirms.

    def ring(key, part):
        """A block's ring, outer edge, where the neuron put it."""
        return moved(moves[key], blocks[key].params["rings"][part])

    def synapse_point(x, y):
        return moved(moves["synapse"], (x, y, x, y))[:2]

    # vss: the refractory's NMOS ring onto the reference mirror's ring across the gap
    refractory_n = ring("refractory", "n")
    mirror_ring = moved(moves["synapse"], blocks["synapse"].params["reference_ring"])
    cell.box("met1", refractory_n[0] + 2 * side, refractory_n[3] - side, refractory_n[2] - 2 * side, mirror_ring[1] + side)

    # vss: the comparator's load ring onto the synapse's dump drain line in met3
    x_dump, _ = synapse_block["drain_lines"]["dump"]
    x_dump, _ = synapse_point(x_dump, 0)
    load = ring("comparator", "load")
    x_load = load[0] + side // 2
    y_load = load[1] + (load[3] - load[1]) // 2
    via1_stack(cell, x_load, y_load)
    met3(cell, x_dump, y_load, x_load, y_load)

    # vdd: the refractory's PMOS ring up to the array's ring, in met3 left of the synapse's crossings
    refractory_p = ring("refractory", "p")
    array_ring = synapse_pins["vdd"][1]
    x_vdd = array_ring[0] + 900
    y_low = refractory_p[3] - side // 2
    y_high = centre(array_ring)[1]
    via1_stack(cell, x_vdd, y_low)
    via1_stack(cell, x_vdd, y_high)
    met3(cell, x_vdd, y_low, x_vdd, y_high)

    # Membrane capacitor: its bottom plate onto the synapse's vss line right of the array
    capm = cell.params["capm"]
    x_vss, _ = synapse_point(synapse_block["gate_x"]["vss"], 0)
    y_bridge = capm[1] - 600
    cell.box("met3", capm[0], y_bridge - MET3_WIRE // 2, x_vss, y_bridge + MET3_WIRE // 2)

    # vmem: a met4 trunk over the synapse's out line, from the refractory's vmem track up to the comparator's pair
    out_line = synapse_pins["out"][1]
    x_trunk, _ = centre(out_line)
    vmem_track = refractory_pins["vmem"][1]
    y_vmem_track = centre(vmem_track)[1]
    x_vmem_track = vmem_track[2] - 2000
    via2_stack(cell, x_vmem_track, y_vmem_track)
    via3_stack(cell, x_vmem_track, y_vmem_track)
    metal4(cell, x_trunk, y_vmem_track, x_vmem_track, y_vmem_track)
    for y in (out_line[1] + MET3_WIRE, out_line[3] - MET3_WIRE):
        via3_stack(cell, x_trunk, y)

    # vmem on the comparator: the pair's plus input, a met1 spine along the turned cell's top
    plus = comparator_pins["vmem"][1]
    x_plus = plus[0] + 1100
    y_plus = centre(plus)[1]
    via1_stack(cell, x_plus, y_plus)
    via3_stack(cell, x_plus, y_plus)
    metal4(cell, x_trunk, y_vmem_track, x_trunk, y_plus)
    metal4(cell, x_trunk, y_plus, x_plus, y_plus)

    # vmem on the capacitor's top plate, from its met4 tab across to the trunk
    top = cell.params["cmem_pins"]["top"][1]
    y_top = top[3] - MET4_WIRE // 2
    metal4(cell, centre(top)[0], y_top, x_trunk, y_top)
    labels["vmem"] = ("met4", (x_trunk - MET4_WIRE // 2, y_vmem_track, x_trunk + MET4_WIRE // 2, y_plus))

    # cout: the comparator's out wire down to a line under the synapse's crossings, across to the refractory's track
    out_pin = comparator_pins["out"][1]
    cout_track = refractory_pins["cout"][1]
    x_out, y_out = centre(out_pin)
    y_cout = boxes["synapse"][1] + COUT_LINE
    x_cout, y_cout_track = centre(cout_track)
    met3(cell, x_out, y_out, x_out, y_cout)
    met3(cell, x_cout, y_cout, x_out, y_cout)
    met3(cell, x_cout, y_cout_track, x_cout, y_cout)
    via2_stack(cell, x_cout, y_cout_track)

    # vbp: the synapse's lowest crossing, which carries vbp, on right to the comparator's sources
    _, y_crossing = synapse_point(0, synapse_block["crossings"]["vbp_out"])
    x_crossing, _ = synapse_point(synapse_block["line_x"]["vbp_dump"], 0)
    sources_vbp = comparator_pins["vbp"][1]
    x_sources = boxes["comparator"][0] + 1500
    y_sources = centre(sources_vbp)[1]
    cell.box("met2", x_sources - VIA_PAD // 2, sources_vbp[1], sources_vbp[0] + VIA_PAD, sources_vbp[3])
    via2_stack(cell, x_sources, y_sources)
    met3(cell, x_crossing, y_crossing, x_sources, y_crossing)
    met3(cell, x_sources, y_crossing, x_sources, y_sources)

    # vbp: down from the crossing onto the refractory's bypass pad
    bypass_pad = moved(moves["refractory"], blocks["refractory"].params["tracks"]["p"]["vbp"])
    x_bypass, y_bypass = centre(bypass_pad)
    met3(cell, x_bypass, y_bypass, x_bypass, y_crossing)

    # vdd rail across the lower edge, on the refractory's PMOS ring and the comparator's sources ring
    sources = ring("comparator", "sources")
    for x, y in ((refractory_p[0] + 1200, refractory_p[1] + side // 2), (sources[0] + 6000, sources[1] + side // 2)):
        via1_stack(cell, x, y)
        via3_stack(cell, x, y)
    labels["vdd"] = ("met4", (edge[0], edge[1], edge[2], edge[1] + RAIL))
    cell.box("met4", *labels["vdd"][1])

    # vss rail across the upper edge, on the synapse's NMOS logic ring
    logic_n = moved(moves["synapse"], synapse_block["blocks"]["logic_n"])
    x, y = logic_n[0] + 1500, logic_n[3] - side
    via1_stack(cell, x, y)
    via3_stack(cell, x, y)
    metal4(cell, x, y, x, edge[3] - RAIL // 2)
    labels["vss"] = ("met4", (edge[0], edge[3] - RAIL, edge[2], edge[3]))
    cell.box("met4", *labels["vss"][1])

    # Signal ports in met4 over their tracks
    for net, track, offset in (("ileak", refractory_pins["ileak"][1], -800), ("spike", refractory_pins["spike"][1], -3000)):
        x, y = track[2] + offset, centre(track)[1]
        via2_stack(cell, x, y)
        via3_stack(cell, x, y)
        labels[net] = ("met4", pad4(cell, x, y))
    track = synapse_pins["ibias"][1]
    x, y = centre(track)[0], track[1] + 600
    via2_stack(cell, x, y)
    via3_stack(cell, x, y)
    labels["ibias"] = ("met4", pad4(cell, x, y))
    track = comparator_pins["vth"][1]
    x, y = track[2] - 1500, centre(track)[1]
    via1_stack(cell, x, y)
    via3_stack(cell, x, y)
    labels["vth"] = ("met4", pad4(cell, x, y))
    x_logic, _ = synapse_point(max(synapse_block["gate_x"].values()) + 2 * LINE_PITCH, 0)
    for net in ["pre", "w0", "w1", "w2", "w3"]:
        x, y = x_logic, centre(synapse_pins[net][1])[1]
        via2_stack(cell, x, y)
        via3_stack(cell, x, y)
        labels[net] = ("met4", pad4(cell, x, y))
    for net, (metal, box) in labels.items():
        cell.pin(metal, net, *box)


def pad4(cell, x, y):
    """Draw a met4 port pad centred on a point, past m4.4a's least area; return it."""
    half = PIN_PAD // 2
    pad = (snap_down(x - half), snap_down(y - half), snap_down(x - half) + PIN_PAD, snap_down(y - half) + PIN_PAD)
    cell.box("met4", *pad)
    return pad


def cells():
    return [neuron()]
