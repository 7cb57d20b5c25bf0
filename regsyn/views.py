"""Netlist and LEF writers."""

import os
import re
import shutil
import signal
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from regsyn import tech

# Attempts at a LEF while Magic dies by a signal, and the time each may take
LEF_ATTEMPTS = 5
LEF_TIMEOUT = 300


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


# LEF direction of each xschem pin direction, and the use of the supply pins
LEF_DIRECTIONS = {"in": "input", "out": "output", "inout": "inout"}
LEF_USES = {"vdd": "power", "vss": "ground"}


def symbol_pins(symbol):
    """Each pin of an xschem symbol with its LEF direction and use, in the symbol's order."""
    symbol = Path(symbol)
    if not symbol.is_file():
        raise FileNotFoundError(f"{symbol} is missing")
    pins = {}
    for number, line in enumerate(symbol.read_text().splitlines(), 1):
        if not line.startswith("B 5 "):
            continue
        name = re.search(r"\bname=(\S+?)[\s}]", line)
        direction = re.search(r"\bdir=(\S+?)[\s}]", line)
        if not name or not direction or direction.group(1) not in LEF_DIRECTIONS:
            raise ValueError(f"{symbol}:{number}: a pin without a name and a direction of in, out or inout: {line}")
        pins[name.group(1)] = (LEF_DIRECTIONS[direction.group(1)], LEF_USES.get(name.group(1), "signal"))
    if not pins:
        raise ValueError(f"{symbol} has no pin")
    return pins


def write_lef(name, gds, folder, workdir, attempts=LEF_ATTEMPTS, pins=None):
    """Write CELL.lef with Magic from the cell's GDS, hiding everything but the pins. pins maps a pin's name to its
    LEF direction and use, as symbol_pins gives them, and the LEF must then carry both on every such pin.

    Magic's lef write -hide reads an uninitialised layer bound on a cell with nothing on the well
    plane, such as a MIM plate, and can die by a signal on it. Run Magic again when, and only when, it dies by a signal,
    up to attempts times. Any other failure fails at once.
    """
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
    # Set each pin's direction and use on its label, which findlabel puts the box on
    ports = "".join(f"findlabel {pin}\nport class {direction}\nport use {use}\n"
                    for pin, (direction, use) in (pins or {}).items())
    script.write_text(
        "gds readonly true\n"
        f"gds read {gds}\n"
        f"load {name}\n"
        "select top cell\n"
        f"{ports}"
        f"lef write {lef} -hide\n"
        "quit -noprompt\n")
    log = workdir / f"{name}_lef.out"
    log.write_text("")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magic_rcfile()), str(script)]

    crashes = []
    for attempt in range(1, attempts + 1):
        if lef.exists():
            lef.unlink()
        try:
            result = subprocess.run(command, cwd=workdir, capture_output=True, text=True, timeout=LEF_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise RuntimeError(f"Magic ran past {LEF_TIMEOUT} s writing the LEF of {name}") from None
        with log.open("a") as output:
            output.write(f"* attempt {attempt} of {attempts}: exit {result.returncode}\n{result.stdout}{result.stderr}")

        # Retry a death by a signal, and nothing else
        if result.returncode < 0:
            crashes.append(signal_name(-result.returncode))
            print(f"lef: {name}: Magic died by {crashes[-1]} on attempt {attempt} of {attempts}", file=sys.stderr,
                  flush=True)
            continue
        if result.returncode != 0 or not lef.is_file():
            raise RuntimeError(f"Magic wrote no {lef} (exit {result.returncode}); see {log}")
        check_lef_pins(lef, pins or {})
        return lef

    signals = ", ".join(sorted(set(crashes)))
    raise RuntimeError(f"Magic died by {signals} on all {attempts} attempts at the LEF of {name}; see {log}")


def check_lef_pins(lef, pins):
    """Fail when a pin of pins lacks its direction or use in the LEF, since Magic skips a label it cannot find."""
    text = Path(lef).read_text()
    for pin, (direction, use) in pins.items():
        block = re.search(rf"^\s*PIN {re.escape(pin)}\n(.*?)^\s*END {re.escape(pin)}\n", text, re.M | re.S)
        if not block:
            raise RuntimeError(f"{lef} has no pin {pin}")
        for key, value in (("DIRECTION", direction), ("USE", use)):
            if not re.search(rf"^\s*{key} {value.upper()} ;", block.group(1), re.M):
                raise RuntimeError(f"{lef}: pin {pin} lacks {key} {value.upper()}")


def signal_name(number):
    """The name of a signal, such as SIGSEGV, or its number where Python knows no name."""
    try:
        return signal.Signals(number).name
    except ValueError:
        return f"signal {number}"


def xschem_schematic(title, ports, devices, capacitors=()):
    """The text of an xschem schematic that places each device with a label on every terminal.

    ports lists (symbol, net) pairs, devices (name, polarity, drain, gate, source, body, W, L, nf) in um,
    and capacitors (name, top, bottom, W, L) of cap_mim_m3_1 in um.
    """
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{title}}} -400 -600 0 0 0.3 0.3 {{}}"]
    for index, (kind, net) in enumerate(ports, 1):
        lines.append(f"C {{{kind}.sym}} -400 {-500 + 40 * (index - 1)} 0 0 {{name=p{index} lab={net}}}")

    # Place the devices six to a row
    label = 0
    for index, (name, polarity, drain, gate, source, body, w, l, fingers) in enumerate(devices):
        x, y = 200 * (index % 6), 200 * (index // 6)
        model = f"{polarity}fet_g5v0d10v5"
        lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={l:g} W={w:g} nf={fingers} "
                     f"mult=1 model={model} spiceprefix=X}}")

        # The pfet symbol has its source on top, the nfet its drain
        top, bottom = (source, drain) if polarity == "p" else (drain, source)
        for dx, dy, flip, net in ((20, -30, 1, top), (-20, 0, 0, gate), (20, 30, 1, bottom), (20, 0, 1, body)):
            label += 1
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} sig_type=std_logic lab={net}}}")

    # Capacitors in a row of their own, top plate first
    y = 200 * (len(devices) // 6 + 1)
    for index, (name, top, bottom, w, l) in enumerate(capacitors):
        x = 200 * index
        lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} W={w:g} L={l:g} MF=1 "
                     f"model=cap_mim_m3_1 spiceprefix=X}}")
        for dy, net in ((-30, top), (30, bottom)):
            label += 1
            lines.append(f"C {{lab_pin.sym}} {x} {y + dy} 0 0 {{name=l{label} sig_type=std_logic lab={net}}}")
    return "\n".join(lines) + "\n"
