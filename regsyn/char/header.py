"""Standalone model header from the locked corners."""

import os
import re
import tomllib
from pathlib import Path

from regsyn.char import EngineError

LIMITS = Path("signoff/neuron.limits.toml")

# How a corner's res and cap settings name the kit's files
PARAMETER_NAME = {None: "nom", "nom": "nom", "high": "high", "low": "low"}
RESCAP_NAME = {None: "typical", "nom": "typical", "high": "high", "low": "low"}


def kit_models():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    return root / "libs.tech" / "combined"


def corners(limits=LIMITS):
    """The [[corner]] entries of a limits file, by name."""
    path = Path(limits)
    if not path.is_file():
        raise EngineError(f"{path}: limits file is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise EngineError(f"{path}: {error}") from None
    found = {entry["name"]: entry for entry in data.get("corner", [])}
    if not found:
        raise EngineError(f"{path}: no [[corner]] entry")
    return found


def point_name(process, passives, temp, vdd):
    """The name of a corner that the options change, as ss_high_-40c_3v0."""
    supply = f"{vdd:.1f}".replace(".", "v")
    return f"{process}_{passives}_{temp:g}c_{supply}"


def lib_section(library, section):
    """The lines of one .lib section of the kit's model library."""
    text = Path(library).read_text()
    match = re.search(rf"^\.lib {re.escape(section)}\s*$(.*?)^\.endl {re.escape(section)}\s*$", text, re.M | re.S)
    if not match:
        raise EngineError(f"{library}: no .lib section {section}")
    return match.group(1).splitlines()


def header(corner, mismatch=False, seed=1, models=None):
    """Write a model header for one corner from the kit's parameter files, in its tt section's order.

    The kit's lib sections pair ss and ff devices only with nominal passives, so the tt section is
    taken as the pattern and its parameter, corner and rescap files are swapped for the corner's.
    """
    models = Path(models or kit_models())
    library = models / "sky130.lib.spice"
    if not library.is_file():
        raise EngineError(f"{library}: the kit's model library is missing")
    process = corner["process"]
    res = corner.get("res")
    cap = corner.get("cap")
    if res not in PARAMETER_NAME or cap not in PARAMETER_NAME:
        raise EngineError(f"corner {corner['name']}: res {res!r} or cap {cap!r} is not high, low or nominal")
    swaps = [
        ("parameters_fet_tt", f"parameters_fet_{process}"),
        ("parameters_res_nom", f"parameters_res_{PARAMETER_NAME[res]}"),
        ("parameters_cap_nom", f"parameters_cap_{PARAMETER_NAME[cap]}"),
        ("corners/tt/", f"corners/{process}/"),
        ("corners/tt.spice", f"corners/{process}.spice"),
        ("res_typical__cap_typical", f"res_{RESCAP_NAME[res]}__cap_{RESCAP_NAME[cap]}"),
    ]
    lines = [f"* regsyn standalone header: corner {corner['name']}, {process}, {corner['vdd']} V, "
             f"{corner['temp']} C, res {res or 'nominal'}, cap {cap or 'nominal'}"
             + (f", mismatch seed {seed}" if mismatch else "")]
    for line in lib_section(library, "tt"):
        stripped = line.strip()
        if stripped.startswith(".param MC_MM_SWITCH"):
            lines.append(f".param MC_MM_SWITCH={1 if mismatch else 0}")
            continue
        if stripped.startswith(".include"):
            name = stripped.split(None, 1)[1]
            for old, new in swaps:
                name = name.replace(old, new)
            path = models / name
            if not path.is_file():
                raise EngineError(f"corner {corner['name']}: the kit has no {path}")
            lines.append(f".include {path}")
        elif stripped.startswith(".param"):
            lines.append(stripped)
    lines += [f".option seed={int(seed)}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"
