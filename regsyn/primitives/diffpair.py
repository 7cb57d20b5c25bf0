"""Common-centroid differential pair."""

from dataclasses import dataclass

from regsyn import tech
from regsyn.cell import Cell
from regsyn.devices import Finger, draw_row, tie_dummy
from regsyn.guard import enclose
from regsyn.primitives.mirror import BUS_WIDTH, VIA_HALF, VIA_PAD, via_pad

R = tech.RULES

# Pairs of fingers that share a drain: A is the inp device, B the inn device
PATTERN = (("A", "B", "B", "A"), ("B", "A", "A", "B"))

# Channel between the rows: five met2 buses, bottom to top
CHANNEL = ("outp", "outn", "tail", "outp", "outn")

# Clearances that the rules allow smaller, kept round so that the cell survives small changes
RING_GAP_X = 800      # diffusion to ring tap, with the gate jumper between them
RING_GAP_Y = 300      # poly end or met1 pad to ring tap
JUMPER_X = 400        # diffusion edge to the centre of a gate jumper

RAIL = {"n": "vss", "p": "vdd"}
GATE = {"A": "inp", "B": "inn"}
DRAIN = {"A": "outp", "B": "outn"}


@dataclass(frozen=True)
class PairSize:
    """Finger width and length in um; each device has eight fingers, two pairs in each row."""

    w: float
    l: float

    @property
    def area(self):
        return 8 * self.w * self.l


# Sizes s, m and l: WL of 8, 32 and 128 um2 per side
SIZES = {
    "s": PairSize(w=1.0, l=1.0),
    "m": PairSize(w=2.0, l=2.0),
    "l": PairSize(w=4.0, l=4.0),
}


def row_fingers(pattern):
    """Fingers and region nets of one row: a tail dummy at each end, drain-sharing pairs between."""
    fingers = [Finger(device="D", gate="tail", drain="tail", dummy=True)]
    regions = ["tail", "tail"]
    for device in pattern:
        # Contact the inp gates one band out, so that both gates' straps run on the outer side.
        band = 1 if device == "A" else 0
        fingers += [Finger(device=device, gate=GATE[device], drain=DRAIN[device], band=band)] * 2
        regions += [DRAIN[device], "tail"]
    fingers.append(Finger(device="D", gate="tail", drain="tail", dummy=True))
    regions.append("tail")
    return fingers, regions


def diffpair(polarity, size, name=None):
    """Draw a pair in two rows, A B B A over B A A B, with the channel between the rows.

    Each row ends on the tail, in a dummy on the tail. The gates are contacted on the rows' outer
    sides, the drains and the tail meet in met2 buses in the channel, and one ring surrounds both.
    """
    if isinstance(size, str):
        if size not in SIZES:
            raise ValueError(f"unknown pair size {size!r}; use one of {', '.join(SIZES)}")
        size = SIZES[size]
    rail = RAIL.get(polarity)
    if rail is None:
        raise ValueError(f"unknown polarity {polarity!r}; use 'n' or 'p'")
    name = name or f"diffpair_{polarity}"
    cell = Cell(name=name, ports=["inp", "inn", "outp", "outn", "tail", rail], kind="diffpair", matched=True,
                params={"body": rail, "polarity": polarity, "size": size})
    w = tech.snap(size.w)
    l = tech.snap(size.l)

    # Channel of the buses and the rows on either side, gates outward
    half = VIA_HALF
    bus_pitch = BUS_WIDTH + R["met2_space"]
    channel = len(CHANNEL) * bus_pitch - R["met2_space"]
    rows = []
    for index, pattern in enumerate(PATTERN):
        fingers, regions = row_fingers(pattern)
        rows.append(draw_row(cell, polarity, w, l, fingers, regions, y0=index * (w + channel), flip=index == 0))
    low, high = rows
    dx1, _, dx2, _ = low.diff_box
    enclosure = R["licon_poly_enclose_end"]
    if (high.dummy_contact[0] - enclosure) - (low.dummy_contact[1] + enclosure) < R["poly_space"]:
        raise ValueError(f"{name}: the channel leaves no room between the dummy contacts")

    # Buses in the channel
    base = low.diff_box[3]
    buses = [(net, base + index * bus_pitch, base + index * bus_pitch + BUS_WIDTH) for index, net in enumerate(CHANNEL)]
    first_bus = {}
    last_bus = {}
    for net, y1, y2 in buses:
        first_bus.setdefault(net, (y1, y2))
        last_bus[net] = (y1, y2)

    # Drain columns: the lower row's to the first bus of its net, the upper row's to the last
    for row, reach in ((low, first_bus), (high, last_bus)):
        for (_, _, net), column in zip(row.regions, row.column_met1):
            if net == "tail":
                continue
            x1, y1, x2, y2 = column
            by1, by2 = reach[net]
            centre = (by1 + by2) // 2 // tech.GRID * tech.GRID
            cell.box("met1", x1, min(y1, centre - half), x2, max(y2, centre - half + VIA_PAD))
            via_pad(cell, (x1 + x2) // 2, centre)

    # Tail columns straight across the channel, with a via to the tail bus
    ty1, ty2 = first_bus["tail"]
    tail_centre = (ty1 + ty2) // 2 // tech.GRID * tech.GRID
    for (_, _, net), below, above in zip(low.regions, low.column_met1, high.column_met1):
        if net == "tail":
            cell.box("met1", below[0], below[1], below[2], above[3])
            via_pad(cell, (below[0] + below[2]) // 2, tail_centre)

    # Dummy gates to the tail columns beside them
    for row in rows:
        for index, (_, _, finger) in enumerate(row.fingers):
            if finger.dummy:
                tie_dummy(cell, row, index)

    # Join the two buses of each drain over the outer fingers: outp on the left, outn on the right
    actives = [(x1, x2) for x1, x2, finger in low.fingers if not finger.dummy]
    for net, (fx1, fx2) in (("outp", actives[0]), ("outn", actives[-1])):
        x = (fx1 + fx2) // 2 // tech.GRID * tech.GRID
        if x - half - low.column_met1[1][2] < R["met1_space"]:
            raise ValueError(f"{name}: fingers of L {l / 1000:g} um leave no room for the drain jumpers")
        (y1, y2), (y3, y4) = first_bus[net], last_bus[net]
        via_pad(cell, x, (y1 + y2) // 2 // tech.GRID * tech.GRID)
        via_pad(cell, x, (y3 + y4) // 2 // tech.GRID * tech.GRID)
        cell.box("met1", x - half, y1, x - half + VIA_PAD, y4)

    # Buses over every via pad of the columns
    first_column, last_column = low.column_met1[0], low.column_met1[-1]
    bus_x1 = (first_column[0] + first_column[2]) // 2 - half
    bus_x2 = (last_column[0] + last_column[2]) // 2 - half + VIA_PAD
    for net, y1, y2 in buses:
        cell.box("met2", bus_x1, y1, bus_x2, y2)

    # Gate straps on the outer sides, carried to a met1 jumper left for inp and right for inn
    mcon = R["mcon_size"]
    jumpers = {"inp": dx1 - JUMPER_X, "inn": dx2 + JUMPER_X}
    straps = {"inp": [], "inn": []}
    for row in rows:
        for device, band in (("A", 1), ("B", 0)):
            heads = [(x1, x2) for x1, x2, finger in row.fingers if finger.device == device]
            gy1, gy2 = row.gate_band(band)
            net = GATE[device]
            x = jumpers[net]
            cx = x - mcon // 2 // tech.GRID * tech.GRID
            cell.box("li", min(heads[0][0], cx), gy1, max(heads[-1][1], cx + mcon), gy2)
            cell.box("mcon", cx, gy1, cx + mcon, gy2)
            straps[net].append((gy1 + gy2) // 2 // tech.GRID * tech.GRID)
    pins = {}
    for net, x in jumpers.items():
        y1, y2 = min(straps[net]) - half, max(straps[net]) - half + VIA_PAD
        cell.box("met1", x - half, y1, x - half + VIA_PAD, y2)
        pins[net] = ("met1", (x - half, y1, x - half + VIA_PAD, y2))
    for net in ("outp", "outn", "tail"):
        y1, y2 = first_bus[net]
        pins[net] = ("met2", (bus_x1, y1, bus_x2, y2))

    # Ring of the well around both rows
    bottom = min(low.poly_bottom, min(straps["inp"] + straps["inn"]) - half) - RING_GAP_Y
    top = max(high.poly_top, max(straps["inp"] + straps["inn"]) - half + VIA_PAD) + RING_GAP_Y
    ring = enclose(cell, "p" if polarity == "n" else "n", rail, (dx1 - RING_GAP_X, bottom, dx2 + RING_GAP_X, top))

    # Ports
    for net, (metal, box) in pins.items():
        cell.pin(metal, net, *box)
    cell.params["ring"] = ring
    cell.params["rows"] = rows
    return cell


def cells():
    """The signed-off pairs: both polarities at every size."""
    return [diffpair(polarity, size, f"diffpair_{polarity}_{size}") for polarity in ("n", "p") for size in SIZES]
