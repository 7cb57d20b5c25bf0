"""MIM capacitor plate."""

import math
import os
import re
from pathlib import Path

from regsyn import tech
from regsyn.cell import Cell
from regsyn.views import Capacitor

R = tech.RULES

MODEL = "sky130_fd_pr__cap_mim_m3_1"

# Capacitance of sizes s, m and l at tt, in pF
SIZES = {"s": 0.5, "m": 1.0, "l": 2.0}

# Reach of the met3 and met4 tabs past the bottom plate
TAB = 1000

# Keep met4 off most of the plate and contact it through a small array at its top edge. Magic
# counts met4 over met3 at 84 aF/um2 even where capm shields it, so a full met4 plate reads 4 % high.
TOP_CUTS = 3

# Keep half the bottom plate spacing inside the boundary, so that two cells placed side by side
# hold capm.2b between their plates and Magic's 1.34 um from each capm to the other's met3.
MARGIN = R["capm_bottom_plate_space"] // 2

# The kit's lib sections set corner_factor to 1 and MC_PR_SWITCH to 0 for every corner.
CORNER_FACTOR = 1.0

# A kit parameter line: a value plus corner_factor times a corner step
PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*\{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}")


def parameter_file(corner):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk = os.environ.get("PDK", "sky130A")
    return Path(pdk_root) / pdk / "libs.tech" / "combined" / "continuous" / f"parameters_cap_{corner}.spice"


def kit_parameters(corner="nom", path=None):
    """Read the MIM capacitance per area in F/um2 and the side offset in um from the kit.

    corner is the kit's capacitor corner, "nom", "high" or "low". The kit gives the side offset
    sw_cap_mim_dw in metres, and its model adds it to W and L in um times 1e6.
    """
    if corner not in ("nom", "high", "low"):
        raise ValueError(f"unknown capacitor corner {corner!r}; use nom, high or low")
    path = Path(path) if path else parameter_file(corner)
    if not path.is_file():
        raise FileNotFoundError(f"the kit's capacitor parameters {path} are missing; set PDK_ROOT and PDK")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        name = line.split("=", 1)[0].split()
        if len(name) != 2 or name[0] != ".param" or name[1] not in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
            continue
        match = PARAMETER.match(line)
        if not match:
            raise ValueError(f"{path}:{number}: cannot read {name[1]} from {line.strip()!r}")
        try:
            base, step = float(match.group(2)), float(match.group(3))
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot read {name[1]} from {line.strip()!r}") from None
        values[name[1]] = base + CORNER_FACTOR * step
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        if name not in values:
            raise ValueError(f"{path}: no .param {name}")
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6


def capacitance_pf(side_nm, corner="nom"):
    """The kit model's capacitance in pF of a square plate of side_nm at a capacitor corner."""
    ca, dw = kit_parameters(corner)
    return ca * (side_nm / 1000 + dw) ** 2 * 1e12


def plate_side(target_pf, corner="nom"):
    """The smallest side in nm on the grid whose square plate reaches target_pf."""
    ca, dw = kit_parameters(corner)
    side = tech.snap(math.sqrt(target_pf * 1e-12 / ca) - dw)

    # Take the grid point above when rounding fell short of the target
    if capacitance_pf(side, corner) < target_pf:
        side += tech.GRID
    return side


def mim(side, name="mim", height=None):
    """Draw one plate of side um, square or height um tall, with its bottom plate, via array and met4 top connection.

    The bottom plate reaches out below the plate in a met3 tab, and the top plate above it in a
    met4 tab, so that a router reaches both ports without crossing the plate.
    """
    side_nm = tech.snap(side)
    height_nm = side_nm if height is None else tech.snap(height)
    if min(side_nm, height_nm) < R["capm_width"]:
        raise ValueError(f"{name}: plate side {min(side_nm, height_nm) / 1000:g} um is under the "
                         f"{R['capm_width'] / 1000:g} um capm.1 minimum")
    cell = Cell(name=name, ports=["top", "bottom"], kind="mim", params={"side": side_nm, "height": height_nm})

    # Top plate and bottom plate with its tab
    cell.box("capm", 0, 0, side_nm, height_nm)
    surround = R["met3_enclose_capm"]
    bottom = (-surround, -surround - TAB, side_nm + surround, height_nm + surround)
    cell.box("met3", *bottom)

    # Via array at the top edge, centred in x, of fewer cuts on a plate too small for all
    via = R["via3_size"]
    pitch = via + R["via3_space"]
    margin = R["capm_enclose_via3"]
    cuts = min(TOP_CUTS, (min(side_nm, height_nm) - 2 * margin - via) // pitch + 1)
    span = via + (cuts - 1) * pitch
    x0 = (side_nm - span) // 2 // tech.GRID * tech.GRID
    y0 = height_nm - margin - span
    for column in range(cuts):
        for row in range(cuts):
            x = x0 + column * pitch
            y = y0 + row * pitch
            cell.box("via3", x, y, x + via, y + via)

    # Met4 over the array, out past the bottom plate
    reach = R["met4_enclose_via3"]
    top = (x0 - reach, y0 - reach, x0 + span + reach, bottom[3] + TAB)
    cell.box("met4", *top)

    # Netlist line, top plate first
    cell.add(Capacitor(name="C1", top="top", bottom="bottom", model=MODEL,
                       w_um=side_nm / 1000, l_um=height_nm / 1000))

    # Ports on the tabs, and the boundary
    cell.pin("met4", "top", top[0], bottom[3], top[2], top[3])
    cell.pin("met3", "bottom", bottom[0], bottom[1], bottom[2], -surround)
    cell.box("boundary", bottom[0] - MARGIN, bottom[1] - MARGIN, bottom[2] + MARGIN, top[3] + MARGIN)
    return cell


def cells():
    """The plates of 0.5, 1 and 2 pF at tt."""
    return [mim(plate_side(target) / 1000, f"mim_{size}") for size, target in SIZES.items()]
