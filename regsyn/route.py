"""Block placement and routing."""

import klayout.db as db

from regsyn import tech
from regsyn.primitives.mirror import BUS_WIDTH, VIA_HALF, VIA_PAD, via_pad
from regsyn.tech import snap_down

R = tech.RULES

# Width of a met3 wire between blocks, wide enough to hold a via2 with its enclosure
MET3_WIRE = 400

# Layers that stay with a block when it is placed: its ports become the assembly's to label
KEPT = [name for name in tech.LAYERS if not name.endswith(("_pin", "_label")) and name != "boundary"]


def pins_of(cell):
    """The pin box and metal of each labelled port of a cell, by net."""
    pins = {}
    for metal, pin_layer in tech.PIN_LAYER.items():
        shapes = cell.top.shapes(cell.layer(pin_layer))
        boxes = [shape.box for shape in shapes.each() if shape.is_box()]
        for shape in shapes.each():
            if not shape.is_text():
                continue
            point = shape.text.trans.disp
            for box in boxes:
                if box.contains(db.Point(point.x, point.y)):
                    pins[shape.text.string] = (metal, (box.left, box.bottom, box.right, box.top))
    return pins


def place(target, block, x, y, turns=0):
    """Copy a block's shapes into target, turned by quarter turns anticlockwise, with its boundary's
    lower-left corner at (x, y).

    Return the block's outline and its port pins, moved, by net.
    """
    move = placement(block, x, y, turns)
    for name in KEPT:
        shapes = block.top.shapes(block.layer(name))
        if not shapes.is_empty():
            target.top.shapes(target.layer(name)).insert(shapes, move)
    pins = {net: (metal, moved(move, box)) for net, (metal, box) in pins_of(block).items()}
    edge = block.region("boundary").bbox().transformed(move)
    return (edge.left, edge.bottom, edge.right, edge.top), pins


def placement(block, x, y, turns=0):
    """The transformation that place gives a block turned by quarter turns to sit at (x, y)."""
    if turns not in (0, 1, 2, 3):
        raise ValueError(f"{block.name}: {turns} is no number of quarter turns; give 0 to 3")
    edge = block.region("boundary").bbox().transformed(db.Trans(turns, False, 0, 0))
    return db.Trans(turns, False, x - edge.left, y - edge.bottom)


def moved(move, box):
    """A box of a block's own coordinates where a placement puts it."""
    found = db.Box(*box).transformed(move)
    return (found.left, found.bottom, found.right, found.top)


def via2_stack(cell, x, y):
    """Draw a met2 pad, a via2 and a met3 pad centred on a point."""
    size = R["via2_size"]
    pad = size + 2 * R["met2_enclose_via2_end"]
    x1 = snap_down(x - size // 2)
    y1 = snap_down(y - size // 2)
    cell.box("via2", x1, y1, x1 + size, y1 + size)
    grow = R["met2_enclose_via2_end"]
    cell.box("met2", x1 - grow, y1 - grow, x1 - grow + pad, y1 - grow + pad)
    half = MET3_WIRE // 2
    cell.box("met3", snap_down(x - half), snap_down(y - half), snap_down(x - half) + MET3_WIRE,
             snap_down(y - half) + MET3_WIRE)


def via1_stack(cell, x, y):
    """Draw a met1 pad, a via, a met2 pad, a via2 and a met3 pad centred on a point."""
    via_pad(cell, x, y)
    half = VIA_HALF
    cell.box("met2", snap_down(x) - half, snap_down(y) - half, snap_down(x) - half + VIA_PAD, snap_down(y) - half + VIA_PAD)
    via2_stack(cell, x, y)


def met3(cell, x1, y1, x2, y2):
    """Draw a met3 wire of MET3_WIRE width from one point to another, along x or along y."""
    if x1 != x2 and y1 != y2:
        raise ValueError(f"met3 wire from ({x1}, {y1}) to ({x2}, {y2}) is neither along x nor along y")
    half = MET3_WIRE // 2
    cell.box("met3", snap_down(min(x1, x2) - half), snap_down(min(y1, y2) - half),
             snap_down(max(x1, x2) - half) + MET3_WIRE, snap_down(max(y1, y2) - half) + MET3_WIRE)


def centre(box):
    x1, y1, x2, y2 = box
    return snap_down((x1 + x2) // 2), snap_down((y1 + y2) // 2)


def channel(cell, terminals, base, order):
    """Join terminals of a block row by net in a channel of met2 tracks above base, one track a net.

    Each terminal is (net, x1, x2, top): a met1 column from x1 to x2 whose top edge is at top.
    The column runs up in met1 to its net's track and takes a via there. Tracks follow order from
    the bottom, so that two blocks with one order can join their tracks straight across.
    Return each net's track box.
    """
    half = VIA_HALF
    pitch = BUS_WIDTH + R["met2_space"]
    spans = {}
    for net, x1, x2, _ in terminals:
        if net not in order:
            raise ValueError(f"channel: net {net} has no track in the order {order}")
        centre = snap_down((x1 + x2) // 2)
        low, high = spans.get(net, (centre, centre))
        spans[net] = (min(low, centre), max(high, centre))

    # Tracks and the columns up to them
    boxes = {}
    for net, (low, high) in spans.items():
        y1 = base + order.index(net) * pitch
        boxes[net] = (low - half, y1, high - half + VIA_PAD, y1 + BUS_WIDTH)
        cell.box("met2", *boxes[net])
    for net, x1, x2, top in terminals:
        track = boxes[net]
        centre = snap_down((track[1] + track[3]) // 2)
        cell.box("met1", x1, top - R["met1_width"], x2, centre + half)
        via_pad(cell, snap_down((x1 + x2) // 2), centre)
    return boxes


def met2_pad(cell, x, y):
    """Draw a met2 pad over the via of a via pad centred on a point; return the pad."""
    pad = (x - VIA_HALF, y - VIA_HALF, x - VIA_HALF + VIA_PAD, y - VIA_HALF + VIA_PAD)
    cell.box("met2", *pad)
    return pad


def via_on_metal1(cell, x, y):
    """Draw a via from a met1 wide enough to enclose it, a ring's side, to a met2 pad."""
    size = R["via_size"]
    x1 = snap_down(x - size // 2)
    y1 = snap_down(y - size // 2)
    cell.box("via", x1, y1, x1 + size, y1 + size)
    met2_pad(cell, x1 + size // 2, y1 + size // 2)
