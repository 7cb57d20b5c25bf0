"""Logic blocks."""

from dataclasses import dataclass

from regsyn import tech
from regsyn.cell import Cell
from regsyn.devices import Finger, draw_row, fill_implants, polycon_space
from regsyn.guard import enclose
from regsyn.primitives.mirror import BUS_WIDTH, VIA_HALF, VIA_PAD, via_pad
from regsyn.route import centre, channel
from regsyn.tech import snap_down

R = tech.RULES
MCON = R["mcon_size"]

# Clearances from what a block draws to its ring: past diff/tap.3's 0.27 um to the tap, and the
# met1 and li spacings to a gate pad
RING_GAP_X = 500
RING_GAP_Y = 300


@dataclass(frozen=True)
class Strip:
    """One diffusion strip of a logic block: the net of each region, the gate of each finger, the
    strip's W in nm, and each finger's L in nm where it is not the block's."""

    regions: tuple
    gates: tuple
    w: int = None
    lengths: tuple = None


def ringed(cell, kind, net, drawn, gap_x=RING_GAP_X, gap_y=RING_GAP_Y):
    """Close a block: its ring around what is drawn."""
    x1, y1, x2, y2 = drawn
    inner = (snap_down(x1 - gap_x), snap_down(y1 - gap_y), snap_down(x2 + gap_x) + tech.GRID,
             snap_down(y2 + gap_y) + tech.GRID)
    return enclose(cell, kind, net, inner)


def gate_pad(cell, x, y1, y2):
    """Draw an mcon on a gate strap's li with a met1 pad over it; return the pad."""
    cx = snap_down(x - MCON // 2)
    cell.box("mcon", cx, y1, cx + MCON, y2)
    pad = (cx - R["met1_enclose_mcon_end"], y1 - R["met1_enclose_mcon_end"],
           cx + MCON + R["met1_enclose_mcon_end"], y2 + R["met1_enclose_mcon_end"])
    cell.box("met1", *pad)
    return pad


def logic_block(polarity, name, rows, size, height=None, internal=()):
    """Logic devices of one type in rows, gates contacted above, each row joined in a channel above it.

    rows lists (strips, track order) from the bottom, each strip a Strip or a (regions, gates) pair.
    size gives the block's W and L in nm, which a Strip may override. Each channel starts at the
    same height above its row whatever the strips' W, the height of the tallest strip allowed, so
    that the tracks of a PMOS and an NMOS block of one height placed side by side meet. The rail
    takes the top track unless a row's order places it. Nets in internal join only the regions
    they share and take no track.
    """
    rail = "vdd" if polarity == "p" else "vss"
    rows = [(strips, order if rail in order else order + [rail]) for strips, order in rows]
    ports = [net for _, order in rows for net in order if net != rail]
    cell = Cell(name=name, ports=ports + [rail], kind="block", params={"body": rail})
    block_w, block_l = size
    height = block_w if height is None else height
    head = polycon_space("p") + R["licon_size"] + R["licon_poly_enclose_end"]
    pitch = BUS_WIDTH + R["met2_space"]
    drawn = []
    tracks = {}
    rails = []
    y0 = 0
    for strips, order in rows:
        x0 = 0
        terminals = []
        for strip in strips:
            if not isinstance(strip, Strip):
                strip = Strip(*strip)
            w = block_w if strip.w is None else strip.w
            if w > height:
                raise ValueError(f"{name}: a strip of W {w} nm is taller than the block's {height} nm")
            lengths = strip.lengths or [None] * len(strip.gates)
            fingers = [Finger(device=f"L{gate}", gate=gate, drain=strip.regions[index + 1],
                              length=None if length in (None, block_l) else length)
                       for index, (gate, length) in enumerate(zip(strip.gates, lengths))]
            row = draw_row(cell, polarity, w, block_l, fingers, list(strip.regions), x0=x0, y0=y0)
            drawn.append(row)
            gy1, gy2 = row.gate_contact
            for (fx1, fx2, finger) in row.fingers:
                pad = gate_pad(cell, snap_down((fx1 + fx2) // 2), gy1, gy2)
                terminals.append((finger.gate, pad[0], pad[2], pad[3]))
            for (_, _, net), column in zip(row.regions, row.column_met1):
                if net in internal:
                    x, y = centre(column)
                    cell.box("met1", x - VIA_HALF, y - VIA_HALF, x - VIA_HALF + VIA_PAD, y - VIA_HALF + VIA_PAD)
                else:
                    terminals.append((net, column[0], column[2], column[3]))
            x0 = row.diff_box[2] + R["diff_space_mv"] + R["poly_space"]
        base = y0 + height + head + R["met1_space"]
        found = channel(cell, terminals, base, order)
        rails.append(found.pop(rail))
        tracks.update(found)
        y0 = base + len(order) * pitch + head + R["poly_space"]
    fill_implants(cell, polarity, drawn)

    # Ring, with each rail track run left onto its side
    boxes = list(tracks.values()) + rails
    top = max(box[3] for box in boxes)
    right = max(max(box[2] for box in boxes), max(row.diff_box[2] for row in drawn))
    left = min(min(box[0] for box in boxes), min(row.diff_box[0] for row in drawn))
    ring = ringed(cell, "n" if polarity == "p" else "p", rail, (left, drawn[0].poly_bottom, right, top))
    side = ring.outer[0] + (ring.inner[0] - ring.outer[0]) // 2
    for x1, y1, x2, y2 in rails:
        y = snap_down((y1 + y2) // 2)
        cell.box("met2", side - VIA_HALF, y1, x2, y2)
        via_pad(cell, side, y)
    cell.params.update(pins={net: ("met2", box) for net, box in tracks.items()}, ring=ring, rows=drawn)
    return cell
