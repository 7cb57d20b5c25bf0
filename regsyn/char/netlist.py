"""Bench netlisting, checks and rendering."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from regsyn.char import EngineError

PIN_TOKEN = re.compile(r"\$\{PIN\|([^|{}]*)\|([^|{}]*)\}")
CONDITION = re.compile(r"\$\{(VOLTAGE:[A-Za-z_]\w*|CORNER|TEMPERATURE|DUT_PATH|ROOT)\}")
AUTO_NET = re.compile(r"(?<![\w.\[])net\d+(?![\w\[])")
PARAMETER_SPACES = re.compile(r"\s*=\s*")


def xschem_netlist(schematic, folder, rcfile="xschem/xschemrc", subcircuit=False):
    """Netlist a schematic with xschem and return the path of its SPICE netlist.

    A bench is netlisted as a top level. A DUT (subcircuit=True) is netlisted for LVS, wrapped in
    its .subckt and written with each symbol's lvs_format.
    """
    if shutil.which("xschem") is None:
        raise EngineError("xschem is not on PATH")
    schematic = Path(schematic)
    if not schematic.is_file():
        raise EngineError(f"{schematic}: schematic is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{schematic.stem}.spice"
    if output.exists():
        output.unlink()

    # Create $HOME/.xschem first: without it xschem can exit 1 and write no netlist.
    home = Path(os.environ.get("HOME") or "/tmp")
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    env = {**os.environ, "PDK": os.environ.get("PDK", "sky130A"), "HOME": str(home)}

    # Give every setting in one --tcl: xschem keeps only the last --tcl of a command line.
    settings = "set undo_type memory"
    extra = []
    if subcircuit:
        settings += "; set lvs_netlist 1"
        extra = ["--command", "xschem set format lvs_format"]
    command = ["xschem", "-n", "-s", "-r", "-x", "-q", "--tcl", settings, *extra, "--rcfile", str(rcfile),
               "-o", str(folder), "-N", output.name, str(schematic)]
    result = subprocess.run(command, capture_output=True, text=True, env=env, timeout=300)
    if result.returncode != 0 or not output.is_file():
        raise EngineError(f"{schematic}: xschem wrote no netlist (exit {result.returncode}): "
                          f"{result.stderr.strip()[-400:]}")

    # Check the wrapper: a bench wrapped in its .subckt would simulate nothing.
    wrapped = any(fields[:2] == [".subckt", schematic.stem]
                  for fields in (line.split() for _, line in logical_lines(output.read_text())))
    if wrapped != subcircuit:
        state = "lacks" if subcircuit else "has"
        raise EngineError(f"{output}: xschem's netlist {state} the .subckt {schematic.stem} wrapper")
    return output


def check_netlist(text, source):
    """Fail on what xschem writes with exit 0 when a bench or a DUT is broken."""
    for number, line in enumerate(text.splitlines(), 1):
        if "IS MISSING" in line:
            raise EngineError(f"{source}:{number}: symbol missing: {line.strip()}")
        if line.lstrip().startswith("*"):
            continue
        found = AUTO_NET.search(line)
        if found:
            raise EngineError(f"{source}:{number}: auto-named net {found.group(0)} (a pin touches nothing): {line.strip()}")


def check_dut(text, source):
    """Fail on a DUT netlist, schematic or extracted, that holds what check_netlist refuses or a ${ token."""
    check_netlist(text, source)
    check_substituted(text, source)


def check_substituted(text, source):
    """Fail on any ${ left after substitution."""
    for number, line in enumerate(text.splitlines(), 1):
        if "${" in line:
            raise EngineError(f"{source}:{number}: unresolved ${{ after substitution: {line.strip()}")


def substitute(text, conditions, source):
    """Replace ${VOLTAGE:name}, ${CORNER}, ${TEMPERATURE}, ${DUT_PATH} and ${ROOT}; fail on one not given."""
    def value(match):
        key = match.group(1)
        if key not in conditions:
            raise EngineError(f"{source}: no value for ${{{key}}}")
        return str(conditions[key])
    return CONDITION.sub(value, text)


def logical_lines(text):
    """Join SPICE continuation lines; yield (first line number, joined text)."""
    current = None
    start = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and current is not None:
            current += " " + line[1:].strip()
            continue
        if current is not None:
            yield start, current
        current, start = line, number
    if current is not None:
        yield start, current


def subckt_pins(text, name, source):
    """The port list of a subcircuit, continuation lines and bus bits included.

    Pins end at params: or at the first name=value field, with or without spaces around the =.
    A subcircuit defined twice fails, because ngspice would silently take one of the two.
    """
    found = None
    for number, line in logical_lines(text):
        fields = PARAMETER_SPACES.sub("=", line).split()
        if len(fields) < 2 or fields[0].lower() != ".subckt" or fields[1].lower() != name.lower():
            continue
        if found is not None:
            raise EngineError(f"{source}:{number}: .subckt {name} is defined twice (first at line {found[0]})")
        pins = []
        parameters = False
        for field in fields[2:]:
            if field.lower() == "params:" or "=" in field:
                parameters = True
            elif parameters:
                raise EngineError(f"{source}:{number}: .subckt {name} has {field} after its parameters")
            elif field.lower() in (pin.lower() for pin in pins):
                raise EngineError(f"{source}:{number}: .subckt {name} names pin {field} twice")
            else:
                pins.append(field)
        found = (number, pins)
    if found is None:
        raise EngineError(f"{source}: no .subckt {name}")
    return found[1]


def defining_text(name, dut_text, dut_source, others):
    """The text and source that define subcircuit name: the DUT netlist or the one other file that holds it.

    A name that two files define fails, because ngspice would take one of the two without a word. A name that
    none defines falls to the DUT netlist, whose reading then fails with the name.
    """
    holders = [(text, source) for text, source in [(dut_text, dut_source), *others] if has_subckt(text, name)]
    if len(holders) > 1:
        raise EngineError(f".subckt {name} is defined in both {holders[0][1]} and {holders[1][1]}")
    return holders[0] if holders else (dut_text, dut_source)


def has_subckt(text, name):
    return any(len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() == name.lower()
               for fields in (line.split() for _, line in logical_lines(text)))


def reorder_pins(text, dut_text, source, dut_source, others=()):
    """Rewrite each DUT line's ${PIN|net|pin} tokens as nets in the DUT's .subckt order.

    others holds (text, source) of further subcircuit files, such as a model's wrapper, whose subcircuits a
    bench places through the same DUT symbol.
    """
    lines = text.splitlines()
    for number, line in logical_lines(text):
        tokens = PIN_TOKEN.findall(line)
        if not tokens:
            continue
        fields = PIN_TOKEN.sub("", line).split()
        if len(fields) != 2:
            raise EngineError(f"{source}:{number}: DUT line needs an instance name and a subcircuit: {line.strip()}")
        instance, subckt = fields
        nets = {}
        for net, pin in tokens:
            if pin.lower() in nets:
                raise EngineError(f"{source}:{number}: DUT pin {pin} is named twice")
            nets[pin.lower()] = (pin, net)
        defining, defining_source = defining_text(subckt, dut_text, dut_source, others)
        pins = subckt_pins(defining, subckt, defining_source)
        for pin in pins:
            if pin.lower() not in nets:
                raise EngineError(f"{source}:{number}: DUT pin {pin} of {subckt} is not named by the bench")
        known = {pin.lower() for pin in pins}
        for key, (pin, _) in nets.items():
            if key not in known:
                raise EngineError(f"{source}:{number}: bench pin {pin} is not a pin of {subckt} in {defining_source}")
        ordered = [nets[pin.lower()][1] for pin in pins]
        lines[number - 1] = " ".join([instance] + ordered + [subckt])
        index = number
        while index < len(lines) and lines[index].startswith("+"):
            lines[index] = "*"
            index += 1
    return "\n".join(lines) + "\n"


def render(bench_text, dut_text, conditions, header, source, dut_source, others=()):
    """Turn a netlisted bench into a deck: checks, conditions, DUT pins, then the header."""
    check_netlist(bench_text, source)
    check_dut(dut_text, dut_source)
    for other_text, other_source in others:
        check_dut(other_text, other_source)
    text = substitute(bench_text, conditions, source)
    text = reorder_pins(text, dut_text, source, dut_source, others)
    check_substituted(text, source)
    title, _, body = text.partition("\n")
    return f"{title}\n{header.rstrip()}\n{body}"
