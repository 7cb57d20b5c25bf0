"""Netlist and LEF writers."""

import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from regsyn import tech


@dataclass
class Capacitor:
    """One netlist line of a capacitor subcircuit, top plate first, sides in um."""

    name: str
    top: str
    bottom: str
    model: str
    w_um: float
    l_um: float
    mf: int = 1


def netlist(cell, source):
    """Return the SPICE subcircuit of a cell, one line per finger group and no m=."""
    lines = [f"* {cell.name}: written by regsyn.build from {source}; do not edit",
             f".subckt {cell.name} {' '.join(cell.ports)}"]
    for device in cell.devices:
        if isinstance(device, Capacitor):
            lines.append(f"X{device.name} {device.top} {device.bottom} {device.model} "
                         f"W={device.w_um:g} L={device.l_um:g} MF={device.mf}")
            continue
        model = tech.MODELS[device.polarity]
        lines.append(
            f"X{device.name} {device.drain} {device.gate} {device.source} {device.body} {model} "
            f"L={device.l_um:g} W={device.w_um:g} nf={device.nf} "
            f"ad={device.ad:g} as={device.as_:g} pd={device.pd:g} ps={device.ps:g}")
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"


def write_gds(cell, folder):
    path = Path(folder) / f"{cell.name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    cell.layout.write(str(path))
    return path


def write_netlist(cell, folder, source):
    path = Path(folder) / f"{cell.name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist(cell, source))
    return path


def magic_rcfile():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk = os.environ.get("PDK", "sky130A")
    rcfile = Path(pdk_root) / pdk / "libs.tech" / "magic" / f"{pdk}.magicrc"
    if not rcfile.is_file():
        raise FileNotFoundError(f"Magic start-up file {rcfile} is missing; set PDK_ROOT and PDK")
    return rcfile


def write_lef(name, gds, folder, workdir):
    """Write CELL.lef with Magic from the cell's GDS, hiding everything but the pins."""
    if shutil.which("magic") is None:
        raise FileNotFoundError("magic is not on PATH")
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise FileNotFoundError(f"{gds} is missing; run make layout")
    lef = Path(folder).resolve() / f"{name}.lef"
    lef.parent.mkdir(parents=True, exist_ok=True)
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    script = workdir / f"{name}_lef.tcl"
    script.write_text(
        "gds readonly true\n"
        f"gds read {gds}\n"
        f"load {name}\n"
        f"lef write {lef} -hide\n"
        "quit -noprompt\n")
    if lef.exists():
        lef.unlink()
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(magic_rcfile()), str(script)],
        cwd=workdir, capture_output=True, text=True, timeout=300)
    (workdir / f"{name}_lef.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not lef.is_file():
        raise RuntimeError(f"Magic wrote no {lef} (exit {result.returncode}); see {workdir / (name + '_lef.out')}")
    return lef
