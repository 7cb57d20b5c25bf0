"""Refractory layout."""

from cells.logic import Strip, logic_block
from regsyn import tech
from regsyn.cell import Cell
from regsyn.primitives import mim
from regsyn.primitives.mirror import VIA_HALF, VIA_PAD
from regsyn.route import MET3_WIRE, centre, place, via2_stack, via_on_metal1
from regsyn.tech import snap_down

R = tech.RULES

SCHEMATIC = "xschem/refractory.sch"

# Logic: W and L of each type, and the tallest strip, which sets where both blocks' channels start
LOGIC = {"p": (840, 650), "n": (420, 650)}
HEIGHT = 1000

# Strips from left to right. The timer's and the boost's short sources on vbp share the vdd region
# between their switches, and their drains join their switches' sources in the strip, so that the
# drains, which swing at each spike, take no riser. The leak mirror ends its strip on ileak.
STRIPS = {
    "p": [
        Strip(("timer", "timer_source", "vdd", "boost_source", "cout"), ("coutb", "vbp", "vbp", "resetb"),
              w=420, lengths=(650, 1300, 2350, 650)),
        Strip(("coutb", "vdd", "nor_series", "resetb"), ("cout", "coutb", "timerb")),
        Strip(("timerb", "vdd", "reset"), ("timer", "resetb")),
        Strip(("spikeb", "vdd", "spike", "vdd"), ("reset", "spikeb", "spikeb"), w=1000),
    ],
    "n": [
        Strip(("coutb", "vss", "timer"), ("cout", "coutb")),
        Strip(("timerb", "vss", "resetb", "vss", "reset"), ("timer", "timerb", "coutb", "resetb")),
        Strip(("spikeb", "vss", "spike", "vss"), ("reset", "spikeb", "spikeb"), w=500),
        Strip(("vss", "vmem", "vss", "ileak"), ("reset", "ileak", "ileak"), w=1000, lengths=(1000, 4000, 4000)),
    ],
}
INTERNAL = {"nor_series", "timer_source", "boost_source"}

# Tracks from the bottom. Each block's bias net, vbp or ileak, takes the lowest track and spans only
# its own gates, so that no riser of another net crosses it, and the quiet rail lies beside it.
BIAS = {"p": "vbp", "n": "ileak"}
RAILS = {"p": "vdd", "n": "vss"}
TRACKS = ["vmem", "cout", "coutb", "timerb", "resetb", "reset", "spikeb", "spike", "timer"]


# Capacitors: the net on each plate, the block it sits over, and the plate's W and L in um as in the schematic
CAPACITORS = {
    "timer": {"top": "timer", "bottom": "vss", "block": "n", "plate": (4.4, 4.4)},
    "bypass": {"top": "vbp", "bottom": "vdd", "block": "p", "plate": (11.6, 4.4)},
}

# Signal ports whose tracks run out to the cell's right side, clear of the plates, for a router above
RIGHT_PORTS = ("vmem", "ileak")

# Keep the p+ ring WELL_GAP clear of the n-well, past diff/tap.20
WELL_GAP = 400

# Clearance of a top plate's met3 pad from the capm. The pad must clear the capm by 1.34 um (Magic's
# capm.11) and the bottom plate by 1.2 um (capm.2b), more than the primitive's met4 tab reaches, so
# the tab is carried on to the pad in met4. The pad is 0.5 um square for m3.6.
PAD_CLEAR = 1400
TOP_PAD = 500
MET4_WIRE = 400


def refractory(name="refractory"):
    """Place the PMOS logic, then the NMOS logic right of it with its tracks level, and a capacitor over each."""
    cell = Cell(name=name, ports=["vdd", "vss", "vbp", "cout", "vmem", "ileak", "spike"], kind="block",
                params={"schematic": SCHEMATIC})
    blocks = {polarity: logic_block(polarity, f"{name}_logic_{polarity}",
                                    [(STRIPS[polarity], [BIAS[polarity], RAILS[polarity]] + TRACKS)],
                                    LOGIC[polarity], height=HEIGHT, internal=INTERNAL)
              for polarity in ("p", "n")}

    # Blocks side by side, tracks level
    edge_p = blocks["p"].region("boundary").bbox()
    edge_n = blocks["n"].region("boundary").bbox()
    p_box, _ = place(cell, blocks["p"], 0, 0)
    n_box, _ = place(cell, blocks["n"], p_box[2] + WELL_GAP, edge_n.bottom - edge_p.bottom)
    shifts = {"p": (-edge_p.left, -edge_p.bottom), "n": (n_box[0] - edge_n.left, -edge_p.bottom)}

    def moved(polarity, box):
        dx, dy = shifts[polarity]
        return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)

    tracks = {polarity: {net: moved(polarity, box) for net, (_, box) in blocks[polarity].params["pins"].items()}
              for polarity in ("p", "n")}
    inner = {polarity: moved(polarity, blocks[polarity].params["ring"].inner) for polarity in ("p", "n")}
    outer = {polarity: moved(polarity, blocks[polarity].params["ring"].outer) for polarity in ("p", "n")}
    side = inner["p"][0] - outer["p"][0]

    # Join each net's tracks across both blocks
    for net, box in tracks["p"].items():
        other = tracks["n"].get(net)
        if other is None:
            continue
        if other[1] != box[1]:
            raise ValueError(f"{name}: the {net} tracks of the two blocks do not meet")
        cell.box("met2", min(box[0], other[0]), box[1], max(box[2], other[2]), box[3])

    # Timer plate centred over the NMOS logic, its top plate carried up onto the timer track
    plates = {}
    track = tracks["n"]["timer"]
    x_pad, y_pad = snap_down((inner["n"][0] + inner["n"][2]) // 2), centre(track)[1]
    width, height = CAPACITORS["timer"]["plate"]
    x_plate = x_pad - tech.snap(width) // 2
    y_plate = y_pad - TOP_PAD // 2 - PAD_CLEAR - tech.snap(height)
    plates["timer"] = plate(cell, name, "timer", x_plate, y_plate, (x_pad, y_pad), outer["n"], side)
    cell.box("met2", min(track[0], x_pad - VIA_HALF), track[1], max(track[2], x_pad + VIA_HALF), track[3])

    # Bypass plate over the PMOS logic right of the sources, its top plate carried left in met4 onto vbp
    track = tracks["p"]["vbp"]
    x_pad, y_pad = centre(track)
    width, height = CAPACITORS["bypass"]["plate"]
    x_plate = x_pad + TOP_PAD // 2 + PAD_CLEAR
    y_plate = snap_down((inner["p"][1] + inner["p"][3] - tech.snap(height)) // 2)
    plates["bypass"] = plate(cell, name, "bypass", x_plate, y_plate, (x_pad, y_pad), outer["p"], side)
    if x_plate + tech.snap(width) > inner["p"][2]:
        raise ValueError(f"{name}: the bypass plate runs past the PMOS logic's ring")

    # Boundary, with the thick-oxide marker over the gap between the blocks
    edge = (0, 0, n_box[2], max(p_box[3], n_box[3]))
    cell.box("boundary", *edge)
    cell.box("hvi", *edge)

    # Ports: the rings, and each signal's track where no plate lies over it
    cell.pin("met1", "vdd", outer["p"][0], outer["p"][1], outer["p"][2], outer["p"][1] + side)
    cell.pin("met1", "vss", outer["n"][0], outer["n"][1], outer["n"][2], outer["n"][1] + side)
    for net in RIGHT_PORTS:
        x1, y1, x2, y2 = tracks["n"][net]
        cell.box("met2", x1, y1, inner["n"][2], y2)
        tracks["n"][net] = (x1, y1, inner["n"][2], y2)
    for net in ("vbp", "cout", "vmem", "ileak", "spike"):
        spans = [box for box in (tracks["p"].get(net), tracks["n"].get(net)) if box]
        whole = (min(box[0] for box in spans), spans[0][1], max(box[2] for box in spans), spans[0][3])
        cell.pin("met2", net, *open_part(whole, plates.values()))
    cell.params.update(blocks={"logic_p": p_box, "logic_n": n_box}, plates=plates, tracks=tracks, rings=outer)
    return cell


def plate(cell, name, key, x, y, pad, outer, side):
    """Place one capacitor with its capm's lower-left corner at (x, y), join its top plate in met4 to a
    via stack at pad, and its bottom plate to the ring's bottom side. Return the capacitor's outline.
    """
    width, height = CAPACITORS[key]["plate"]
    capacitor = mim.mim(width, f"{name}_{key}", height=height)
    edge = capacitor.region("boundary").bbox()
    box, pins = place(cell, capacitor, x + edge.left, y + edge.bottom)
    _, top = pins["top"]
    _, bottom = pins["bottom"]

    # Top plate: met4 from the tab's end to the pad, then down to met2
    x_pad, y_pad = pad
    capm = (x, y, x + tech.snap(width), y + tech.snap(height))
    gap = max(capm[0] - (x_pad + TOP_PAD // 2), (y_pad - TOP_PAD // 2) - capm[3])
    if gap < PAD_CLEAR:
        raise ValueError(f"{name}: the {key} plate's top pad sits {gap} nm from its capm, under {PAD_CLEAR} nm")
    y_tab = top[3] - MET4_WIRE // 2
    metal4(cell, x_pad, y_tab, centre(top)[0], y_tab)
    metal4(cell, x_pad, y_pad, x_pad, y_tab)
    via3_stack(cell, x_pad, y_pad)
    via2_stack(cell, x_pad, y_pad)

    # Bottom plate: its tab carried down over the ring's bottom side, and vias to the ring's met1
    y_ring = outer[1] + side // 2
    cell.box("met3", bottom[0], snap_down(y_ring - MET3_WIRE // 2), bottom[2], bottom[3])
    x_bottom, _ = centre(bottom)
    for x_via in (x_bottom - 2 * VIA_PAD, x_bottom, x_bottom + 2 * VIA_PAD):
        via_on_metal1(cell, x_via, y_ring)
        via2_stack(cell, x_via, y_ring)
    return box


def metal4(cell, x1, y1, x2, y2):
    """Draw a met4 wire of MET4_WIRE width from one point to another, along x or along y."""
    half = MET4_WIRE // 2
    cell.box("met4", snap_down(min(x1, x2) - half), snap_down(min(y1, y2) - half),
             snap_down(max(x1, x2) - half) + MET4_WIRE, snap_down(max(y1, y2) - half) + MET4_WIRE)


def open_part(track, covers):
    """The longest part of a track that no plate's outline covers."""
    x1, y1, x2, y2 = track
    spans = [(x1, x2)]
    for cover in covers:
        kept = []
        for low, high in spans:
            if cover[2] <= low or cover[0] >= high or cover[3] <= y1 or cover[1] >= y2:
                kept.append((low, high))
                continue
            if cover[0] > low:
                kept.append((low, cover[0]))
            if cover[2] < high:
                kept.append((cover[2], high))
        spans = kept
    if not spans:
        raise ValueError(f"a plate covers the whole track {track}")
    low, high = max(spans, key=lambda span: span[1] - span[0])
    return (low, y1, high, y2)


def via3_stack(cell, x, y):
    """Draw a via3 with a met3 pad and a met4 pad centred on a point."""
    size = R["via3_size"]
    x1 = snap_down(x - size // 2)
    y1 = snap_down(y - size // 2)
    cell.box("via3", x1, y1, x1 + size, y1 + size)
    half = TOP_PAD // 2
    cell.box("met3", snap_down(x - half), snap_down(y - half), snap_down(x - half) + TOP_PAD,
             snap_down(y - half) + TOP_PAD)
    grow = R["met4_enclose_via3"]
    cell.box("met4", x1 - grow, y1 - grow, x1 + size + grow, y1 + size + grow)


def cells():
    return [refractory()]
