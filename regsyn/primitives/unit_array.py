"""Weighted current-source unit array."""

from dataclasses import dataclass

from regsyn import tech
from regsyn.cell import Cell
from regsyn.devices import Finger, draw_row, fill_implants, polycon_space, tie_dummy
from regsyn.guard import enclose
from regsyn.primitives.mirror import BUS_WIDTH, RING_GAP_X, RING_GAP_Y, VIA_HALF, VIA_PAD, via_pad

R = tech.RULES

# Groups: the drain net of each and its number of units
GROUPS = {"one": ("d0", 1), "two": ("d1", 2), "four": ("d2", 4), "eight": ("d3", 8), "bias": ("bias", 10)}

# Group of each unit row by its distance from the middle row, which holds the unit of 1. Each other
# group takes rows in pairs at equal distance above and below, so that every centroid lies on the
# middle row, and the distances are chosen so that the mean square distance of every group comes
# closest to that of all rows, which cancels most of a curved gradient too.
ORDER_FROM_CENTRE = ("one", "eight", "bias", "four", "eight", "bias", "bias", "two", "bias", "eight", "four",
                     "eight", "bias")

# Dummies beside each unit: short, because every unit has the same two beside it
DUMMY_L = 1.0

# Drain spines in met2 over the unit fingers, left to right after the gate's
DRAIN_SPINES = ("bias", "d3", "d2", "d1", "d0")


@dataclass(frozen=True)
class UnitSize:
    """W and L of one unit in um; each unit is one finger."""

    w: float
    l: float


# Sizes s, m and l
SIZES = {
    "s": UnitSize(w=0.5, l=4.0),
    "m": UnitSize(w=0.75, l=13.3),
    "l": UnitSize(w=1.0, l=20.0),
}


def row_groups(order=ORDER_FROM_CENTRE):
    """The group of every unit row from the bottom, mirror-symmetric about the middle row."""
    return list(reversed(order[1:])) + list(order)


def unit_row(device, drain, gate):
    """Fingers and region nets of one unit row: a dummy on vdd, the unit, and a dummy on its drain."""
    fingers = [Finger(device="D", gate="vdd", drain="vdd", dummy=True, length=tech.snap(DUMMY_L)),
               Finger(device=device, gate=gate, drain=drain),
               Finger(device="D", gate=drain, drain=drain, dummy=True, length=tech.snap(DUMMY_L))]
    return fingers, ["vdd", "vdd", drain, drain]


def dummy_row():
    """Fingers and region nets of a dummy row, drawn like a unit row with every finger on vdd."""
    fingers = [Finger(device="D", gate="vdd", drain="vdd", dummy=True, length=tech.snap(DUMMY_L)),
               Finger(device="D", gate="vdd", drain="vdd", dummy=True),
               Finger(device="D", gate="vdd", drain="vdd", dummy=True, length=tech.snap(DUMMY_L))]
    return fingers, ["vdd"] * 4


def unit_array(size, name=None, order=ORDER_FROM_CENTRE):
    """Draw the DAC's 25 PMOS units, one a row, in the row order of the groups."""
    if isinstance(size, str):
        if size not in SIZES:
            raise ValueError(f"unknown array size {size!r}; use one of {', '.join(SIZES)}")
        size = SIZES[size]
    groups = row_groups(order)
    counts = {group: groups.count(group) for group in GROUPS}
    if counts != {group: count for group, (_, count) in GROUPS.items()}:
        raise ValueError(f"row order holds {counts}, not the units of every group")
    cell = unit_column(name or "unit_array", size, [(group, GROUPS[group][0]) for group in groups], "gate",
                       DRAIN_SPINES, ["gate", "d0", "d1", "d2", "d3", "bias", "vdd"])
    cell.kind = "unit_array"
    cell.params["groups"] = groups
    return cell


def unit_column(name, size, units, gate, drains, ports):
    """Draw PMOS units of one size, one a row, between a dummy row below and one above, in an n-well ring.

    units lists the device name and drain net of each unit row from the bottom, and drains the
    order of the drain spines. Every row is the same strip moved up by one pitch: a short dummy on
    vdd, the unit, a short dummy on the unit's drain. Unit gates are contacted above their rows and
    dummies below, so that in every gap between rows one row's contact faces the other's poly end.
    """
    if set(drains) != {drain for _, drain in units}:
        raise ValueError(f"{name}: spines {drains} are not the drains of the units")
    cell = Cell(name=name, ports=ports, kind="unit_column", matched=True,
                params={"body": "vdd", "polarity": "p", "size": size})
    w = tech.snap(size.w)
    l = tech.snap(size.l)
    spines = (gate, *drains)

    # Rows: a poly end faces a gate contact across each gap
    gap = polycon_space("p") + R["licon_size"] + R["licon_poly_enclose_end"] + R["poly_space"] + R["poly_extend_gate"]
    pitch = w + gap
    rows = []
    fingers, regions = dummy_row()
    rows.append(draw_row(cell, "p", w, l, fingers, regions, y0=0))
    for index, (device, drain) in enumerate(units, 1):
        fingers, regions = unit_row(device, drain, gate)
        rows.append(draw_row(cell, "p", w, l, fingers, regions, y0=index * pitch))
    fingers, regions = dummy_row()
    rows.append(draw_row(cell, "p", w, l, fingers, regions, y0=(len(units) + 1) * pitch, flip=True))
    strips = rows[1:-1]
    first, last = rows[0], rows[-1]
    dx1, _, dx2, _ = first.diff_box

    # Fill the implant across the gaps between rows, which are narrower than its spacing rule
    fill_implants(cell, "p", rows)

    # Dummy gates to the regions beside them
    for row in rows:
        for index, (_, _, finger) in enumerate(row.fingers):
            if finger.dummy:
                tie_dummy(cell, row, index)

    # Spines over the unit fingers
    half = VIA_HALF
    spine_pitch = BUS_WIDTH + R["met2_space"]
    ux1 = strips[0].fingers[1][0]
    source_edge = strips[0].column_met1[1][2]
    start = ux1 + R["met1_space"] + half
    spine_x = {net: (start + index * spine_pitch) // tech.GRID * tech.GRID for index, net in enumerate(spines)}
    drain_edge = strips[0].column_met1[2][0]
    if spine_x[spines[-1]] + half + R["met1_space"] > drain_edge or start - half - source_edge < R["met1_space"]:
        raise ValueError(f"{name}: units of L {l / 1000:g} um leave no room for the {len(spines)} spines")
    spans = {net: [] for net in spines}

    # Unit gates to the gate spine
    mcon = R["mcon_size"]
    x = spine_x[gate]
    for row in strips:
        gy1, gy2 = row.gate_contact
        cx = x - mcon // 2 // tech.GRID * tech.GRID
        cell.box("mcon", cx, gy1, cx + mcon, gy2)
        centre = (gy1 + gy2) // 2 // tech.GRID * tech.GRID
        via_pad(cell, x, centre)
        spans[gate].append(centre)

    # Drains along each row to their spine
    for row in strips:
        net = row.regions[2][2]
        column = row.column_met1[2]
        centre = row.y0 + row.w // 2 // tech.GRID * tech.GRID
        x = spine_x[net]
        cell.box("met1", x - half, centre - half, column[2], centre - half + VIA_PAD)
        via_pad(cell, x, centre)
        spans[net].append(centre)
    pins = {}
    for net, centres in spans.items():
        box = (spine_x[net] - BUS_WIDTH // 2, min(centres) - half, spine_x[net] + BUS_WIDTH // 2,
               max(centres) - half + VIA_PAD)
        cell.box("met2", *box)
        pins[net] = box

    # Ring opening, the vdd plate on the left, and the dummy rows' columns out to the ring
    bottom = first.poly_bottom - RING_GAP_Y
    top = last.poly_top + RING_GAP_Y
    cell.box("met1", dx1 - RING_GAP_X, bottom, strips[0].column_met1[1][2], top)
    for row, edge in ((first, bottom), (last, top)):
        for column in row.column_met1:
            cell.box("met1", column[0], min(edge, column[1]), column[2], max(edge, column[3]))
    ring = enclose(cell, "n", "vdd", (dx1 - RING_GAP_X, bottom, dx2 + RING_GAP_X, top))

    # Ports
    for net, box in pins.items():
        cell.pin("met2", net, *box)
    cell.params["ring"] = ring
    cell.params["rows"] = rows
    return cell


def cells():
    """The signed-off arrays at every size."""
    return [unit_array(size, f"unit_array_{size}") for size in SIZES]
