"""Interdigitated current mirror."""

from dataclasses import dataclass
from itertools import combinations

from regsyn import tech
from regsyn.cell import Cell
from regsyn.devices import Finger, draw_row, fill_implants, polycon_space, tie_dummy
from regsyn.guard import TAP_WIDTH, enclose

R = tech.RULES

# Clearances that the rules allow smaller, kept round so that the cell survives small changes
RING_GAP_X = 500      # diffusion to ring tap, at least diff/tap.15b
RING_GAP_Y = 300      # poly end or met2 bus to ring tap
BUS_HEIGHT = 360
BUS_GAP = 200
VIA_PAD = R["via_size"] + 2 * R["met1_enclose_via_end"]
VIA_HALF = tech.snap_down(VIA_PAD // 2)

# Width of a met2 bus or spine, so that a via2 lands anywhere along it with its enclosure
BUS_WIDTH = R["via2_size"] + 2 * R["met2_enclose_via2_end"]

# Rows beyond this would make the search for a row order slow
MAX_ROWS = 20


@dataclass(frozen=True)
class MirrorSize:
    """Finger width and length in um, finger pairs of the input device, the ratio 1:N, and the dummies' L."""

    w: float
    l: float
    pairs: int
    ratio: int = 1
    dummy_l: float = None

    @property
    def fingers_in(self):
        return 2 * self.pairs

    @property
    def fingers_out(self):
        return 2 * self.pairs * self.ratio

    @property
    def area_in(self):
        return self.w * self.l * self.fingers_in


# Sizes s, m and l: WL of 8, 25 and 70 um2 per side
SIZES = {
    "s": MirrorSize(w=2.0, l=1.0, pairs=2),
    "m": MirrorSize(w=2.5, l=2.5, pairs=2),
    "l": MirrorSize(w=5.0, l=3.5, pairs=2),
}

RAIL = {"n": "vss", "p": "vdd"}


def pair_pattern(pairs, ratio):
    """Order the drain-sharing finger pairs of both devices, mirror-symmetric about the centre."""
    if pairs < 2 or pairs % 2:
        raise ValueError(f"the input device needs an even number of finger pairs, at least 2; got {pairs}")
    if ratio < 1:
        raise ValueError(f"ratio 1:{ratio} is not a mirror ratio")
    half_in = pairs // 2
    half = half_in * (1 + ratio)
    positions = {((2 * j + 1) * half) // (2 * half_in) for j in range(half_in)}
    left = ["in" if i in positions else "out" for i in range(half)]
    return left + left[::-1]


def row_pattern(pairs, ratio):
    """Order the rows of a folded mirror, one finger pair a row, so that both devices share one centroid.

    Of the orders that put both devices' row centroids on the middle row, take the one whose mean
    square row index differs least between the devices, so that a curved gradient cancels too, then
    the one that gives each device its share of the two edge rows.
    """
    if pairs < 1 or ratio < 1:
        raise ValueError(f"{pairs} finger pairs at ratio 1:{ratio} is not a mirror")
    count = pairs * (1 + ratio)
    if count > MAX_ROWS:
        raise ValueError(f"{count} rows is more than the {MAX_ROWS} that a folded mirror is drawn with")
    squares = sum(index * index for index in range(count))
    best = None
    for chosen in combinations(range(count), pairs):
        if 2 * sum(chosen) != pairs * (count - 1):
            continue
        curve = abs(count * sum(index * index for index in chosen) - pairs * squares)
        edges_in = (0 in chosen) + (count - 1 in chosen)
        edges = abs(edges_in * pairs * ratio - (2 - edges_in) * pairs)
        key = (curve, edges, chosen)
        if best is None or key < best:
            best = key
    if best is None:
        raise ValueError(f"no order of {count} rows puts both devices of a 1:{ratio} mirror on one centroid")
    return ["in" if index in best[2] else "out" for index in range(count)]


def via_pad(cell, x_centre, y_centre):
    """Draw a met1 pad with a via to met2, centred on a point; return the pad's x edges."""
    pad_x1 = x_centre - VIA_HALF
    pad_y1 = y_centre - VIA_HALF
    cell.box("met1", pad_x1, pad_y1, pad_x1 + VIA_PAD, pad_y1 + VIA_PAD)
    via_x1 = pad_x1 + R["met1_enclose_via_end"]
    via_y1 = pad_y1 + R["met1_enclose_via_end"]
    cell.box("via", via_x1, via_y1, via_x1 + R["via_size"], via_y1 + R["via_size"])
    return pad_x1, pad_x1 + VIA_PAD


def single_row(cell, polarity, rail, w, l, dummy_l, pattern):
    """Draw every finger on one strip, with the in bus above it and the out bus below.

    Return the ring's opening and the port shapes. The buses sit the same distance from the strip,
    so that the strip, and both devices' centroid, lie at the cell's centre.
    """
    fingers = [Finger(device="D", gate=rail, drain=rail, dummy=True, length=dummy_l)]
    regions = [rail, rail]
    for net in pattern:
        device = "A" if net == "in" else "B"
        fingers += [Finger(device=device, gate="in", drain=net)] * 2
        regions += [net, rail]
    fingers.append(Finger(device="D", gate=rail, drain=rail, dummy=True, length=dummy_l))
    regions.append(rail)
    row = draw_row(cell, polarity, w, l, fingers, regions)

    # Gate strap over the active gate contacts
    active = [(x1, x2) for x1, x2, finger in row.fingers if not finger.dummy]
    gy1, gy2 = row.gate_contact
    cell.box("li", active[0][0], gy1, active[-1][1], gy2)

    # Drain buses in met2: in above the gate strap, out below the dummy contacts
    contact_y1 = row.dummy_contact[0]
    buses = {"in": (gy2 + BUS_GAP, gy2 + BUS_GAP + BUS_HEIGHT),
             "out": (contact_y1 - BUS_GAP - BUS_HEIGHT, contact_y1 - BUS_GAP)}
    bus_x = {"in": [], "out": []}

    # Drain columns: up or down to their bus, and the input drain to the gate strap
    mcon = R["mcon_size"]
    half = VIA_HALF
    for (_, _, net), column in zip(row.regions, row.column_met1):
        x1, y1, x2, y2 = column
        if net == rail:
            continue
        by1, by2 = buses[net]
        centre_y = (by1 + by2) // 2 // tech.GRID * tech.GRID
        if net == "in":
            cell.box("met1", x1, y1, x2, centre_y - half + VIA_PAD)
            cx = x1 + R["met1_enclose_mcon"]
            cell.box("mcon", cx, gy1, cx + mcon, gy2)
        else:
            cell.box("met1", x1, centre_y - half, x2, y2)
        bus_x[net] += list(via_pad(cell, (x1 + x2) // 2, centre_y))
    for net, (by1, by2) in buses.items():
        cell.box("met2", min(bus_x[net]), by1, max(bus_x[net]), by2)

    # Dummy gates to the rail, through the met1 of the regions beside them
    for index, (_, _, finger) in enumerate(row.fingers):
        if finger.dummy:
            tie_dummy(cell, row, index)

    # Ring opening, and rail columns down to the ring
    dx1, _, dx2, _ = row.diff_box
    bottom = buses["out"][0] - RING_GAP_Y
    top = buses["in"][1] + RING_GAP_Y
    for (_, _, net), column in zip(row.regions, row.column_met1):
        if net == rail:
            x1, y1, x2, y2 = column
            cell.box("met1", x1, bottom - TAP_WIDTH, x2, y2)
    pins = {net: (min(bus_x[net]), by1, max(bus_x[net]), by2) for net, (by1, by2) in buses.items()}
    return (dx1 - RING_GAP_X, bottom, dx2 + RING_GAP_X, top), pins, [row]


def folded_rows(cell, polarity, rail, w, l, dummy_l, pattern):
    """Draw one finger pair a row, rows stacked in the given order of devices.

    Rows face each other in twos across a shared gate strap, and the next two face these across
    shared dummy contacts. Each in drain reaches its strap in li, a met2 spine ties the straps, and
    a second spine ties the out drains. The rail takes the row ends in two met1 plates to the ring.
    Return the ring's opening and the port shapes.
    """
    gap = 2 * polycon_space(polarity) + R["licon_size"]
    pitch = w + gap
    rows = []
    for index, net in enumerate(pattern):
        device = "A" if net == "in" else "B"
        fingers = [Finger(device="D", gate=rail, drain=rail, dummy=True, length=dummy_l),
                   Finger(device=device, gate="in", drain=net), Finger(device=device, gate="in", drain=net),
                   Finger(device="D", gate=rail, drain=rail, dummy=True, length=dummy_l)]
        regions = [rail, rail, net, rail, rail]
        rows.append(draw_row(cell, polarity, w, l, fingers, regions, y0=index * pitch, flip=index % 2 == 1))
    first, last = rows[0], rows[-1]
    dx1, _, dx2, _ = first.diff_box

    # Fill the implants across the gaps between rows, which are narrower than their spacing rules
    fill_implants(cell, polarity, rows)

    # Gate straps: between the rows of each facing two, and above a last row left alone
    active = [(x1, x2) for x1, x2, finger in first.fingers if not finger.dummy]
    straps = [row.gate_contact for row in rows if not row.flip]
    for gy1, gy2 in straps:
        cell.box("li", active[0][0], gy1, active[-1][1], gy2)

    # In drains up or down to their strap in li. Widen their met1, which nothing else reaches, to
    # the pad of an out drain so that it keeps the minimum met1 area on a narrow row.
    licon = R["licon_size"]
    half = VIA_HALF
    for row in rows:
        rx1, _, net = row.regions[2]
        if net != "in":
            continue
        cx = rx1 + R["licon_diff_enclose_end"]
        gy1, gy2 = row.gate_contact
        centre = row.y0 + row.w // 2 // tech.GRID * tech.GRID
        cell.box("li", cx, min(centre, gy1), cx + licon, max(centre, gy2))
        column = row.column_met1[2]
        column_x = (column[0] + column[2]) // 2 - half
        column_y = (column[1] + column[3]) // 2 // tech.GRID * tech.GRID - half
        cell.box("met1", column_x, column_y, column_x + VIA_PAD, column_y + VIA_PAD)

    # Spines in met2: the straps' over the first active finger, the out drains' over the drains
    spine_in = (active[0][0] + active[0][1]) // 2 // tech.GRID * tech.GRID
    drain = first.column_met1[2]
    spine_out = (drain[0] + drain[2]) // 2
    if (spine_in - half - first.column_met1[1][2] < R["met1_space"]
            or spine_out - spine_in - BUS_WIDTH < R["met2_space"]):
        raise ValueError(f"fingers of L {l / 1000:g} um leave no room for the spines between rail and drain")

    # Straps to the in spine
    mcon = R["mcon_size"]
    for gy1, gy2 in straps:
        cx = spine_in - mcon // 2 // tech.GRID * tech.GRID
        cell.box("mcon", cx, gy1, cx + mcon, gy2)
        via_pad(cell, spine_in, (gy1 + gy2) // 2 // tech.GRID * tech.GRID)

    # Out drains to the out spine
    outs = [row for row in rows if row.regions[2][2] == "out"]
    for row in outs:
        column = row.column_met1[2]
        via_pad(cell, spine_out, (column[1] + column[3]) // 2 // tech.GRID * tech.GRID)
    bus = BUS_WIDTH // 2
    pins = {"in": (spine_in - bus, straps[0][0] - half, spine_in + bus, straps[-1][1] + half),
            "out": (spine_out - bus, outs[0].y0, spine_out + bus, outs[-1].diff_box[3])}
    for box in pins.values():
        cell.box("met2", *box)

    # Dummy gates, and the row ends in one met1 plate a side down to the ring
    for row in rows:
        for index, (_, _, finger) in enumerate(row.fingers):
            if finger.dummy:
                tie_dummy(cell, row, index)
    bottom = first.poly_bottom - RING_GAP_Y
    top = last.poly_top + RING_GAP_Y
    left = first.column_met1[1][2]
    right = first.column_met1[-2][0]
    cell.box("met1", dx1 - RING_GAP_X, bottom, left, top)
    cell.box("met1", right, bottom, dx2 + RING_GAP_X, top)
    return (dx1 - RING_GAP_X, bottom, dx2 + RING_GAP_X, top), pins, rows


def mirror(polarity, size, name=None, rows=1):
    """Draw a 1:N mirror inside the ring of its well, on one strip or folded into rows.

    With rows above one, each row holds one finger pair and rows = pairs x (1 + N). Every strip
    ends in a dummy on the rail at both ends, and both devices share one centroid in x and y.
    """
    if isinstance(size, str):
        if size not in SIZES:
            raise ValueError(f"unknown mirror size {size!r}; use one of {', '.join(SIZES)}")
        size = SIZES[size]
    rail = RAIL.get(polarity)
    if rail is None:
        raise ValueError(f"unknown polarity {polarity!r}; use 'n' or 'p'")
    name = name or f"mirror_{polarity}"
    cell = Cell(name=name, ports=["in", "out", rail], kind="mirror", matched=True,
                params={"body": rail, "polarity": polarity, "ratio": size.ratio, "size": size})
    w = tech.snap(size.w)
    l = tech.snap(size.l)
    dummy_l = None if size.dummy_l is None else tech.snap(size.dummy_l)

    # Fingers and rows
    if rows == 1:
        pattern = pair_pattern(size.pairs, size.ratio)
        inner, pins, drawn = single_row(cell, polarity, rail, w, l, dummy_l, pattern)
    elif rows == size.pairs * (1 + size.ratio):
        pattern = row_pattern(size.pairs, size.ratio)
        inner, pins, drawn = folded_rows(cell, polarity, rail, w, l, dummy_l, pattern)
    else:
        raise ValueError(f"a folded mirror holds one finger pair a row, so rows is 1 or "
                         f"{size.pairs * (1 + size.ratio)}; got {rows}")
    cell.params["pattern"] = pattern

    # Guard ring of the well, with the well and the thick-oxide marker
    ring = enclose(cell, "p" if polarity == "n" else "n", rail, inner)

    # Ports
    for net, box in pins.items():
        cell.pin("met2", net, *box)
    cell.params["ring"] = ring
    cell.params["rows"] = drawn
    cell.params["row"] = drawn[0]
    return cell


# Reference mirror of the neuron: 1:1 at 1 uA. At W/L this low the fingers sit in strong inversion,
# where sigma(dI/I) falls as 1/L, so the fingers are long and the mirror is folded into rows.
REFERENCE = MirrorSize(w=0.6, l=19.4, pairs=4, dummy_l=1.0)
REFERENCE_ROWS = 8


def reference():
    return mirror("n", REFERENCE, "mirror_ref", rows=REFERENCE_ROWS)


def cells():
    """The signed-off mirrors: both polarities at every size, and the reference mirror."""
    return [mirror(polarity, size, f"mirror_{polarity}_{size}") for polarity in ("n", "p") for size in SIZES] + [
        reference()]
