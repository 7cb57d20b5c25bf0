"""Interdigitated current mirror."""

from dataclasses import dataclass

from regsyn import tech
from regsyn.cell import Cell
from regsyn.devices import Finger, draw_row, polycon_space
from regsyn.guard import TAP_WIDTH, draw_ring

R = tech.RULES

# Clearances that the rules allow smaller, kept round so that the cell survives small changes
RING_GAP_X = 500      # diffusion to ring tap, at least diff/tap.15b
RING_GAP_Y = 300      # poly end or met1 pad to ring tap
BUS_HEIGHT = 360
BUS_GAP = 200
VIA_PAD = R["via_size"] + 2 * R["met1_enclose_via_end"]


@dataclass(frozen=True)
class MirrorSize:
    """Finger width and length in um, finger pairs of the input device, and the ratio 1:N."""

    w: float
    l: float
    pairs: int
    ratio: int = 1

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


def mirror(polarity, size, name=None):
    """Draw a 1:N mirror: one diffusion strip, a dummy at each end, inside the ring of its well."""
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

    # Fingers and diffusion regions
    pattern = pair_pattern(size.pairs, size.ratio)
    fingers = [Finger(device="D", gate=rail, drain=rail, dummy=True)]
    regions = [rail, rail]
    for net in pattern:
        device = "A" if net == "in" else "B"
        fingers += [Finger(device=device, gate="in", drain=net)] * 2
        regions += [net, rail]
    fingers.append(Finger(device="D", gate=rail, drain=rail, dummy=True))
    regions.append(rail)
    row = draw_row(cell, polarity, w, l, fingers, regions)
    cell.params["pattern"] = pattern

    # Gate strap over the active gate contacts
    active = [(x1, x2) for x1, x2, finger in row.fingers if not finger.dummy]
    gy1, gy2 = row.top_contact
    cell.box("li", active[0][0], gy1, active[-1][1], gy2)

    # Drain buses in met2 above the gate strap
    bus_out = (gy2 + BUS_GAP, gy2 + BUS_GAP + BUS_HEIGHT)
    bus_in = (bus_out[1] + BUS_GAP, bus_out[1] + BUS_GAP + BUS_HEIGHT)
    buses = {"out": bus_out, "in": bus_in}
    bus_x = {"in": [], "out": []}

    # Drain columns: up to their bus, and the input drain to the gate strap
    mcon = R["mcon_size"]
    for (rx1, rx2, net), column in zip(row.regions, row.column_met1):
        x1, y1, x2, y2 = column
        if net == rail:
            continue
        by1, by2 = buses[net]
        centre_y = (by1 + by2) // 2
        pad_y1 = centre_y - VIA_PAD // 2 // tech.GRID * tech.GRID
        cell.box("met1", x1, y1, x2, pad_y1 + VIA_PAD)
        centre_x = (x1 + x2) // 2
        pad_x1 = centre_x - VIA_PAD // 2 // tech.GRID * tech.GRID
        cell.box("met1", pad_x1, pad_y1, pad_x1 + VIA_PAD, pad_y1 + VIA_PAD)
        via_x1 = pad_x1 + R["met1_enclose_via_end"]
        via_y1 = pad_y1 + R["met1_enclose_via_end"]
        cell.box("via", via_x1, via_y1, via_x1 + R["via_size"], via_y1 + R["via_size"])
        bus_x[net] += [pad_x1, pad_x1 + VIA_PAD]
        if net == "in":
            cx = x1 + R["met1_enclose_mcon"]
            cell.box("mcon", cx, gy1, cx + mcon, gy2)
    for net, (by1, by2) in buses.items():
        cell.box("met2", min(bus_x[net]), by1, max(bus_x[net]), by2)

    # Dummy gates to the rail, through the met1 of the regions beside them
    by1, by2 = row.bottom_contact
    for index, (fx1, fx2, finger) in enumerate(row.fingers):
        if not finger.dummy:
            continue
        cx = fx1 + (fx2 - fx1 - mcon) // 2 // tech.GRID * tech.GRID
        cell.box("mcon", cx, by1, cx + mcon, by2)
        left = row.column_met1[index]
        right = row.column_met1[index + 1]
        cell.box("met1", left[0], by1 - R["met1_enclose_mcon_end"], right[2], by2 + R["met1_enclose_mcon_end"])

    # Guard ring of the well, and rail columns down to it
    dx1, dy1, dx2, dy2 = row.diff_box
    top = bus_in[1] + RING_GAP_Y
    bottom = row.poly_bottom - RING_GAP_Y
    inner = (dx1 - RING_GAP_X, bottom, dx2 + RING_GAP_X, top)
    ring = draw_ring(cell, "p" if polarity == "n" else "n", rail, inner)
    for (rx1, rx2, net), column in zip(row.regions, row.column_met1):
        if net == rail:
            x1, y1, x2, y2 = column
            cell.box("met1", x1, bottom - TAP_WIDTH, x2, y2)

    # Well and thick-oxide marker
    ox1, oy1, ox2, oy2 = ring.outer
    if polarity == "p":
        grow = R["nwell_enclose_ntap_mv"]
        well = (ox1 - grow, oy1 - grow, ox2 + grow, oy2 + grow)
        cell.box("nwell", *well)
        cell.box("hvi", *well)
        edge = well
    else:
        grow = R["hvi_enclose_diff"]
        edge = (ox1 - grow, oy1 - grow, ox2 + grow, oy2 + grow)
        cell.box("hvi", *edge)
    cell.box("boundary", *edge)

    # Ports
    cell.pin("met1", rail, ox1, oy1, ox2, oy1 + TAP_WIDTH)
    for net, (by1, by2) in buses.items():
        cell.pin("met2", net, min(bus_x[net]), by1, max(bus_x[net]), by2)
    cell.params["ring"] = ring
    cell.params["row"] = row
    return cell


# Reference mirror of the neuron: 1:1 at 1 uA. At W/L this low the fingers sit in strong inversion,
# where sigma(dI/I) falls as 1/L alone, so L is the longest that one model bin covers.
REFERENCE = MirrorSize(w=0.65, l=20.0, pairs=2)


def reference():
    return mirror("n", REFERENCE, "mirror_ref")


def cells():
    """The signed-off mirrors: both polarities at every size, and the reference mirror."""
    return [mirror(polarity, size, f"mirror_{polarity}_{size}") for polarity in ("n", "p") for size in SIZES] + [
        reference()]
