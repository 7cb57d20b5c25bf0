"""Single thick-oxide device in its guard ring."""

from dataclasses import dataclass

from regsyn import tech
from regsyn.cell import Cell
from regsyn.devices import Finger, draw_row
from regsyn.guard import RING_SIZES, enclose
from regsyn.primitives.mirror import BUS_GAP, BUS_HEIGHT, VIA_HALF, VIA_PAD, via_pad

R = tech.RULES

# Reach of the gate strap past the strip, to the gate's met1 pad, and the clearance to the ring
GATE_REACH = 1000
RING_GAP = 500


@dataclass(frozen=True)
class MosSize:
    """Finger width and length in um, finger count, and the ring size that holds the device, or None
    for a ring drawn close around it."""

    w: float
    l: float
    nf: int
    ring: str = None


# Sizes s, m and l: the smallest device, a switch and a wide load, in rings of 10, 20 and 40 um
SIZES = {
    "s": MosSize(w=0.42, l=0.5, nf=1, ring="s"),
    "m": MosSize(w=2.0, l=1.0, nf=4, ring="m"),
    "l": MosSize(w=10.0, l=4.0, nf=8, ring="l"),
}

RAIL = {"n": "vss", "p": "vdd"}


def mos(polarity, size, name=None):
    """Draw one device of nf fingers at the centre of a square ring of its well's type.

    Sources and drains alternate along the strip, sources first. The gate is strapped in li1 and
    reached in met1 left of the strip, the drains join a met2 bus above and the sources one below.
    """
    if isinstance(size, str):
        if size not in SIZES:
            raise ValueError(f"unknown device size {size!r}; use one of {', '.join(SIZES)}")
        size = SIZES[size]
    rail = RAIL.get(polarity)
    if rail is None:
        raise ValueError(f"unknown polarity {polarity!r}; use 'n' or 'p'")
    if size.nf < 1:
        raise ValueError(f"a device needs at least one finger; got {size.nf}")
    name = name or f"mos_{polarity}"
    cell = Cell(name=name, ports=["d", "g", "s", rail], kind="mos",
                params={"body": rail, "polarity": polarity, "size": size})
    w = tech.snap(size.w)
    l = tech.snap(size.l)

    # Fingers and alternating source and drain regions
    fingers = [Finger(device="M", gate="g", drain="d") for _ in range(size.nf)]
    regions = ["s" if index % 2 == 0 else "d" for index in range(size.nf + 1)]
    row = draw_row(cell, polarity, w, l, fingers, regions)
    dx1, dy1, dx2, dy2 = row.diff_box

    # Gate strap, carried left of the strip to a met1 pad
    gy1, gy2 = row.gate_contact
    strap_x1 = dx1 - GATE_REACH
    cell.box("li", strap_x1, gy1, row.fingers[-1][1], gy2)
    mcon = R["mcon_size"]
    cell.box("mcon", strap_x1, gy1, strap_x1 + mcon, gy2)
    pad_y1 = tech.snap_down((gy1 + gy2) // 2) - VIA_HALF
    gate_pad = (strap_x1 - (VIA_PAD - mcon) // 2 // tech.GRID * tech.GRID, pad_y1)
    gate_pad += (gate_pad[0] + VIA_PAD, pad_y1 + VIA_PAD)
    cell.box("met1", *gate_pad)

    # Drain bus above the gate strap, source bus below the strip
    low = row.dummy_contact[0]
    buses = {"d": (gy2 + BUS_GAP, gy2 + BUS_GAP + BUS_HEIGHT), "s": (low - BUS_GAP - BUS_HEIGHT, low - BUS_GAP)}
    bus_x = {"d": [], "s": []}
    half = VIA_HALF
    for (_, _, net), column in zip(row.regions, row.column_met1):
        x1, y1, x2, y2 = column
        by1, by2 = buses[net]
        centre_y = (by1 + by2) // 2 // tech.GRID * tech.GRID
        if net == "d":
            cell.box("met1", x1, y1, x2, centre_y - half + VIA_PAD)
        else:
            cell.box("met1", x1, centre_y - half, x2, y2)
        bus_x[net] += list(via_pad(cell, (x1 + x2) // 2, centre_y))
    for net, (by1, by2) in buses.items():
        cell.box("met2", min(bus_x[net]), by1, max(bus_x[net]), by2)

    # Ring of the well's type around the strip, centred in x. Keep the strip low in the ring, so
    # that all its diffusion stays within the latch-up reach of the ring's bottom side.
    if size.ring is None:
        inner = (gate_pad[0] - RING_GAP, buses["s"][0] - RING_GAP, dx2 + RING_GAP, buses["d"][1] + RING_GAP)
    else:
        side = tech.snap(RING_SIZES[size.ring])
        x1 = (dx1 + dx2) // 2 // tech.GRID * tech.GRID - side // 2 // tech.GRID * tech.GRID
        y1 = buses["s"][0] - RING_GAP
        inner = (x1, y1, x1 + side, y1 + side)
    if gate_pad[0] - inner[0] < RING_GAP or inner[2] - dx2 < RING_GAP or inner[3] - buses["d"][1] < RING_GAP:
        raise ValueError(f"{name}: the device does not fit its {RING_SIZES[size.ring]:g} um ring")
    if dy2 - inner[1] >= R["tap_reach"]:
        raise ValueError(f"{name}: the strip reaches past the {R['tap_reach'] / 1000:g} um latch-up reach of its ring")
    ring = enclose(cell, "p" if polarity == "n" else "n", rail, inner)

    # Ports
    cell.pin("met1", "g", *gate_pad)
    for net, (by1, by2) in buses.items():
        cell.pin("met2", net, min(bus_x[net]), by1, max(bus_x[net]), by2)
    cell.params["ring"] = ring
    cell.params["row"] = row
    return cell


def cells():
    """The signed-off single devices: both polarities at every size."""
    return [mos(polarity, size, f"mos_{polarity}_{size}") for polarity in ("n", "p") for size in SIZES]
