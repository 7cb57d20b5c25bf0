"""Thick-oxide MOS finger rows."""

from dataclasses import dataclass, field

from regsyn import tech
from regsyn.cell import Device

R = tech.RULES

# Contacted diffusion between two gates, and at a row end
SD_WIDTH = R["licon_size"] + 2 * R["licon_diff_enclose_end"]

# Keep diffusion contacts back from the strip's long edges, so that their li ends at the diffusion
# edge and stays a full li space from the li over the poly contacts.
CONTACT_MARGIN = 80

# Pitch of gate contact bands, so that two li straps run side by side on one side of a strip
BAND_PITCH = R["licon_size"] + R["li_space"]


@dataclass
class Finger:
    """One poly finger: the device it belongs to, its gate and drain nets, its own L when not the row's,
    the band of its gate contact, counted outward from the strip, and whether an active finger is
    contacted on the dummies' side."""

    device: str
    gate: str
    drain: str
    dummy: bool = False
    length: int = None
    band: int = 0
    opposite: bool = False


@dataclass
class Row:
    """Where a drawn finger row put its regions, fingers and contacts, in nm."""

    polarity: str
    w: int
    l: int
    x0: int
    y0: int
    regions: list = field(default_factory=list)       # (x1, x2, net) of each diffusion region
    fingers: list = field(default_factory=list)       # (x1, x2, Finger) of each poly finger
    diff_box: tuple = ()
    column_met1: list = field(default_factory=list)   # (x1, y1, x2, y2) met1 over each region
    top_contact: tuple = ()                           # (y1, y2) of the licon over top gate contacts
    bottom_contact: tuple = ()                        # (y1, y2) of the licon over bottom gate contacts
    poly_top: int = 0
    poly_bottom: int = 0
    flip: bool = False                                # active gates contacted below, dummies above

    @property
    def x1(self):
        return self.diff_box[2]

    @property
    def gate_contact(self):
        return self.bottom_contact if self.flip else self.top_contact

    def gate_band(self, band):
        """(y1, y2) of the licon over the gate contacts of one band."""
        y1, y2 = self.gate_contact
        offset = -band * BAND_PITCH if self.flip else band * BAND_PITCH
        return y1 + offset, y2 + offset

    @property
    def dummy_contact(self):
        return self.top_contact if self.flip else self.bottom_contact


def polycon_space(polarity):
    return R["polycon_pdiff_space"] if polarity == "p" else R["polycon_diff_space"]


def contact_column(length, size, pitch, margin):
    """Centre a column of square cuts in a length; return the offsets of their low edges."""
    usable = length - 2 * margin
    if usable < size:
        raise ValueError(f"no room for a {size} nm cut in {length} nm with {margin} nm margins")
    count = (usable - size) // pitch + 1
    span = size + (count - 1) * pitch
    start = margin + (usable - span) // 2 // tech.GRID * tech.GRID
    return [start + i * pitch for i in range(count)]


def check_size(polarity, w, l):
    if polarity not in tech.MODELS:
        raise ValueError(f"unknown polarity {polarity!r}; use 'n' or 'p'")
    if w < R["gate_width_mv"]:
        raise ValueError(f"W per finger {w / 1000:g} um is under the {R['gate_width_mv'] / 1000:g} um minimum")
    if l < R["gate_length_mv"]:
        raise ValueError(f"L {l / 1000:g} um is under the {R['gate_length_mv'] / 1000:g} um minimum")
    if not (tech.on_grid(w) and tech.on_grid(l)):
        raise ValueError(f"W {w} nm or L {l} nm is off the grid")


def draw_row(cell, polarity, w, l, fingers, regions, x0=0, y0=0, flip=False):
    """Draw one diffusion strip with its poly fingers, contacts and implants.

    `fingers` lists each poly finger from left to right, `regions` the net of each of the
    len(fingers) + 1 diffusion regions between and beside them. Active gates are contacted above
    the strip and dummies below it, or the other way round when flip is set.
    """
    check_size(polarity, w, l)
    if len(regions) != len(fingers) + 1:
        raise ValueError(f"{len(fingers)} fingers need {len(fingers) + 1} region nets, got {len(regions)}")
    lengths = [l if finger.length is None else finger.length for finger in fingers]
    for length in lengths:
        check_size(polarity, w, length)
    row = Row(polarity=polarity, w=w, l=l, x0=x0, y0=y0, flip=flip)

    # Diffusion and implants
    length = sum(lengths) + len(regions) * SD_WIDTH
    row.diff_box = (x0, y0, x0 + length, y0 + w)
    cell.box("diff", *row.diff_box)
    sdm = "psdm" if polarity == "p" else "nsdm"
    grow = R["sdm_enclose_diff"]
    cell.box(sdm, x0 - grow, y0 - grow, x0 + length + grow, y0 + w + grow)
    if polarity == "n":
        grow = R["hvntm_enclose_diff"]
        cell.box("hvntm", x0 - grow, y0 - grow, x0 + length + grow, y0 + w + grow)

    # Diffusion contacts, li and met1 columns
    licon = R["licon_size"]
    licon_offsets = contact_column(w, licon, tech.CONTACT_PITCH, CONTACT_MARGIN)
    li_y1 = y0 + licon_offsets[0] - R["li_enclose_licon_end"]
    li_y2 = y0 + licon_offsets[-1] + licon + R["li_enclose_licon_end"]
    mcon = R["mcon_size"]
    mcon_offsets = contact_column(li_y2 - li_y1, mcon, tech.MCON_PITCH, 0)
    starts = [x0 + sum(lengths[:index]) + index * SD_WIDTH for index in range(len(regions))]
    for rx, net in zip(starts, regions):
        row.regions.append((rx, rx + SD_WIDTH, net))
        cx = rx + R["licon_diff_enclose_end"]
        for offset in licon_offsets:
            cell.box("licon", cx, y0 + offset, cx + licon, y0 + offset + licon)
        cell.box("li", cx, li_y1, cx + licon, li_y2)
        for offset in mcon_offsets:
            cell.box("mcon", cx, li_y1 + offset, cx + mcon, li_y1 + offset + mcon)
        m1_y1 = li_y1 + mcon_offsets[0] - R["met1_enclose_mcon_end"]
        m1_y2 = li_y1 + mcon_offsets[-1] + mcon + R["met1_enclose_mcon_end"]
        enclose = R["met1_enclose_mcon"]
        column = (cx - enclose, m1_y1, cx + licon + enclose, m1_y2)
        cell.box("met1", *column)
        row.column_met1.append(column)

    # Poly fingers and gate contacts
    space = polycon_space(polarity)
    reach = space + licon + R["licon_poly_enclose_end"]
    extend = R["poly_extend_gate"]
    row.top_contact = (y0 + w + space, y0 + w + space + licon)
    row.bottom_contact = (y0 - space - licon, y0 - space)
    bands = max((finger.band for finger in fingers if not finger.dummy), default=0)
    row.poly_top = y0 + w + reach + (0 if flip else bands * BAND_PITCH)
    row.poly_bottom = y0 - reach - (bands * BAND_PITCH if flip else 0)
    npc_grow = R["npc_enclose_polycon"]
    gate_heads = []
    for index, (finger, finger_l) in enumerate(zip(fingers, lengths)):
        if finger.band < 0 or ((finger.dummy or finger.opposite) and finger.band):
            raise ValueError(f"finger {index} has band {finger.band}; dummies and fingers contacted on their side "
                             f"take band 0, the others 0 or more")
        fx = starts[index] + SD_WIDTH
        row.fingers.append((fx, fx + finger_l, finger))
        cx = fx + (finger_l - licon) // 2 // tech.GRID * tech.GRID
        below = finger.dummy or finger.opposite
        upward = below == flip
        if below:
            cy1, cy2 = row.dummy_contact
        else:
            cy1, cy2 = row.gate_band(finger.band)
        if upward:
            cell.box("poly", fx, y0 - extend, fx + finger_l, cy2 + R["licon_poly_enclose_end"])
        else:
            cell.box("poly", fx, cy1 - R["licon_poly_enclose_end"], fx + finger_l, y0 + w + extend)
        if below:
            cell.box("npc", cx - npc_grow, cy1 - npc_grow, cx + licon + npc_grow, cy2 + npc_grow)
        else:
            gate_heads.append(cx)
        cell.box("licon", cx, cy1, cx + licon, cy2)
        cell.box("li", fx, cy1, fx + finger_l, cy2)
    if gate_heads:
        near = row.gate_band(0)
        far = row.gate_band(bands)
        cy1, cy2 = min(near[0], far[0]), max(near[1], far[1])
        cell.box("npc", min(gate_heads) - npc_grow, cy1 - npc_grow, max(gate_heads) + licon + npc_grow, cy2 + npc_grow)

    # Netlist lines, one per group of fingers that share a drain
    add_devices(cell, row)
    return row


def fill_implants(cell, polarity, rows):
    """Draw one implant box over all rows, across gaps narrower than the implants' spacing rules."""
    x1 = min(row.diff_box[0] for row in rows)
    y1 = min(row.diff_box[1] for row in rows)
    x2 = max(row.diff_box[2] for row in rows)
    y2 = max(row.diff_box[3] for row in rows)
    grow = R["sdm_enclose_diff"]
    cell.box("psdm" if polarity == "p" else "nsdm", x1 - grow, y1 - grow, x2 + grow, y2 + grow)
    if polarity == "n":
        grow = R["hvntm_enclose_diff"]
        cell.box("hvntm", x1 - grow, y1 - grow, x2 + grow, y2 + grow)


def tie_dummy(cell, row, index):
    """Tie a dummy's gate contact in met1 to the columns of the two regions beside it, and carry them to it."""
    mcon = R["mcon_size"]
    fx1, fx2, _ = row.fingers[index]
    cy1, cy2 = row.dummy_contact
    cx = fx1 + (fx2 - fx1 - mcon) // 2 // tech.GRID * tech.GRID
    cell.box("mcon", cx, cy1, cx + mcon, cy2)
    strap = (cy1 - R["met1_enclose_mcon_end"], cy2 + R["met1_enclose_mcon_end"])
    left = row.column_met1[index]
    right = row.column_met1[index + 1]
    cell.box("met1", left[0], strap[0], right[2], strap[1])
    for column in (left, right):
        cell.box("met1", column[0], min(strap[0], column[1]), column[2], max(strap[1], column[3]))


def add_devices(cell, row):
    """Group the row's fingers into netlist lines and share each region's area among its groups."""
    w_um = row.w / 1000.0
    sd_um = SD_WIDTH / 1000.0
    groups = []
    for index, (_, _, finger) in enumerate(row.fingers):
        left = row.regions[index][2]
        right = row.regions[index + 1][2]
        if finger.dummy or finger.drain not in (left, right):
            drain_region = index + 1
        else:
            drain_region = index if left == finger.drain else index + 1
        source_region = index + 1 if drain_region == index else index
        last = groups[-1] if groups else None
        if (last and not finger.dummy and not last["dummy"] and last["device"] == finger.device
                and last["finger"].length == finger.length and drain_region in last["drains"]):
            last["nf"] += 1
            last["sources"].add(source_region)
        else:
            groups.append({"device": finger.device, "finger": finger, "nf": 1, "dummy": finger.dummy,
                           "drains": {drain_region}, "sources": {source_region}})

    touching = {}
    for group in groups:
        for region in group["drains"] | group["sources"]:
            touching[region] = touching.get(region, 0) + 1

    # Number the lines of each device on from those of rows drawn before
    counts = {}
    for device in cell.devices:
        prefix = device.name.rstrip("0123456789")
        counts[prefix] = counts.get(prefix, 0) + 1
    for group in groups:
        finger = group["finger"]
        counts[group["device"]] = counts.get(group["device"], 0) + 1
        name = f"{group['device']}{counts[group['device']]}"
        l_um = (row.l if finger.length is None else finger.length) / 1000.0
        area = sd_um * w_um
        perimeter = 2.0 * (sd_um + w_um)
        drain_net = row.regions[min(group["drains"])][2]
        source_net = row.regions[min(group["sources"])][2]
        cell.add(Device(
            name=name, polarity=row.polarity, drain=drain_net, gate=finger.gate, source=source_net,
            body=cell.params["body"], w_um=round(w_um * group["nf"], 3), l_um=l_um, nf=group["nf"],
            ad=round(sum(area / touching[r] for r in group["drains"]), 4),
            as_=round(sum(area / touching[r] for r in group["sources"]), 4),
            pd=round(sum(perimeter / touching[r] for r in group["drains"]), 4),
            ps=round(sum(perimeter / touching[r] for r in group["sources"]), 4),
            dummy=group["dummy"]))
