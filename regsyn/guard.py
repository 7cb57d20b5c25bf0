"""Tap and n-well guard rings."""

from dataclasses import dataclass

from regsyn import tech
from regsyn.devices import contact_column

R = tech.RULES

# Ring tap, li and met1 widths
TAP_WIDTH = 290
LI_INSET = (TAP_WIDTH - R["li_width"]) // 2

# Keep cuts on one side back from the corners, so that they clear the cuts of the crossing side.
CORNER_MARGIN = 130


@dataclass
class Ring:
    """A drawn ring: its opening and its outer edge, in nm."""

    kind: str
    net: str
    inner: tuple
    outer: tuple


def ring_sides(x1, y1, x2, y2, width):
    """Four boxes that close a ring of the given width around an opening."""
    return [
        (x1 - width, y1 - width, x2 + width, y1),
        (x1 - width, y2, x2 + width, y2 + width),
        (x1 - width, y1, x1, y2),
        (x2, y1, x2 + width, y2),
    ]


def draw_ring(cell, kind, net, inner):
    """Draw a closed tap ring around an opening: p+ in the substrate, or n+ in n-well.

    The ring is strapped in li1 and met1. Its n-well, for kind 'n', is left to the caller, which
    draws one well over the ring and everything inside it.
    """
    if kind not in ("p", "n"):
        raise ValueError(f"unknown ring kind {kind!r}; use 'p' or 'n'")
    x1, y1, x2, y2 = inner
    for value in inner:
        if not tech.on_grid(value):
            raise ValueError(f"ring opening {inner} is off the grid")
    if x2 - x1 < 2 * CORNER_MARGIN + R["licon_size"] or y2 - y1 < 2 * CORNER_MARGIN + R["licon_size"]:
        raise ValueError(f"ring opening {inner} is too small")
    t = TAP_WIDTH

    # Tap and met1
    for side in ring_sides(x1, y1, x2, y2, t):
        cell.box("tap", *side)
        cell.box("met1", *side)

    # Grow the implant past both edges of the tap
    sdm = "psdm" if kind == "p" else "nsdm"
    grow = R["sdm_enclose_diff"]
    for side in ring_sides(x1 + grow, y1 + grow, x2 - grow, y2 - grow, t + 2 * grow):
        cell.box(sdm, *side)

    # li over the tap
    for side in ring_sides(x1 - LI_INSET, y1 - LI_INSET, x2 + LI_INSET, y2 + LI_INSET, R["li_width"]):
        cell.box("li", *side)

    # Contacts along the bottom and top sides
    licon = R["licon_size"]
    mcon = R["mcon_size"]
    across = LI_INSET
    length = x2 - x1 + 2 * t
    end_margin = max(R["licon_tap_enclose_end"], LI_INSET + R["li_enclose_licon_end"])
    for offset in contact_column(length, licon, tech.CONTACT_PITCH, end_margin):
        for base in (y1 - t, y2):
            cell.box("licon", x1 - t + offset, base + across, x1 - t + offset + licon, base + across + licon)
    for offset in contact_column(length - 2 * across, mcon, tech.MCON_PITCH, 0):
        for base in (y1 - t, y2):
            cell.box("mcon", x1 - t + across + offset, base + across,
                     x1 - t + across + offset + mcon, base + across + mcon)

    # Contacts along the left and right sides
    height = y2 - y1
    for offset in contact_column(height, licon, tech.CONTACT_PITCH, CORNER_MARGIN):
        for base in (x1 - t, x2):
            cell.box("licon", base + across, y1 + offset, base + across + licon, y1 + offset + licon)
    for offset in contact_column(height, mcon, tech.MCON_PITCH, CORNER_MARGIN):
        for base in (x1 - t, x2):
            cell.box("mcon", base + across, y1 + offset, base + across + mcon, y1 + offset + mcon)

    return Ring(kind=kind, net=net, inner=inner, outer=(x1 - t, y1 - t, x2 + t, y2 + t))


def enclose(cell, kind, net, inner):
    """Close a cell: its ring around an opening, the n-well of an n+ ring, hvi and the boundary over all.

    The ring's bottom side carries the pin of its net. Return the ring.
    """
    ring = draw_ring(cell, kind, net, inner)
    ox1, oy1, ox2, oy2 = ring.outer
    grow = R["nwell_enclose_ntap_mv"] if kind == "n" else R["hvi_enclose_diff"]
    edge = (ox1 - grow, oy1 - grow, ox2 + grow, oy2 + grow)
    if kind == "n":
        cell.box("nwell", *edge)
    cell.box("hvi", *edge)
    cell.box("boundary", *edge)
    cell.pin("met1", net, ox1, oy1, ox2, oy1 + TAP_WIDTH)
    return ring


# Ring cells: inner side of the opening in um at sizes s, m and l
RING_SIZES = {"s": 10.0, "m": 20.0, "l": 40.0}


def ring_cell(kind, size, name=None):
    """A ring alone around an empty square opening: p+ tied to vss, or n+ in n-well tied to vdd."""
    from regsyn.cell import Cell

    if size not in RING_SIZES:
        raise ValueError(f"unknown ring size {size!r}; use one of {', '.join(RING_SIZES)}")
    net = "vss" if kind == "p" else "vdd"
    name = name or f"{'tap' if kind == 'p' else 'nwell'}_ring_{size}"
    cell = Cell(name=name, ports=[net], kind="ring", params={"body": net})
    side = tech.snap(RING_SIZES[size])
    cell.params["ring"] = enclose(cell, kind, net, (0, 0, side, side))
    return cell


def cells():
    """The signed-off rings: both kinds at every size."""
    return [ring_cell(kind, size) for kind in ("p", "n") for size in RING_SIZES]
