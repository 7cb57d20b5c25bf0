"""Neuron model parameters from the sign-off tables."""

import argparse
import re
import subprocess
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from regsyn.char import EngineError  # noqa: E402
from regsyn.char import header as headers  # noqa: E402
from regsyn.char.figures import base_net, number  # noqa: E402
from regsyn.char.netlist import logical_lines  # noqa: E402
from regsyn.datasheet import DatasheetError, sources  # noqa: E402
from regsyn.primitives import mim  # noqa: E402

TABLE = Path("build/signoff/neuron/spec/values.csv")
NETLIST = Path("build/extracted/neuron.spice")
OUT = Path("va/params")

# How a corner's cap setting names the kit's capacitor parameter file
CAP_FILE = {None: "nom", "nom": "nom", "high": "high", "low": "low"}

# Input current at which every measured table is taken
IBIAS = 1e-6

# Each table row that a parameter comes from, its unit's scale to SI, and a plausible range in SI
ROWS = {
    "delay": ("comparator_delay", 1e-9, (50e-9, 5e-6)),
    "pulse": ("refractory", 1e-9, (20e-9, 5e-6)),
    "rise": ("spike_rise", 1e-9, (0.1e-9, 100e-9)),
    "fall": ("spike_fall", 1e-9, (0.1e-9, 100e-9)),
    "leak_ratio": ("leak_ratio", 1.0, (0.5, 2.0)),
    "lsb": ("dac_lsb", 1e-9, (50e-9, 200e-9)),
    "membrane": ("membrane_capacitance", 1e-12, (0.5e-12, 2e-12)),
    "static": ("static_current", 1e-6, (0.1e-6, 5e-6)),
}


class ParameterError(Exception):
    pass


def read_table(path):
    """The sign-off values as {(row, where): value}, each a finite number."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: the sign-off table is missing; run signoff run signoff/neuron.toml first")
    try:
        rows = sources.read_values(path)
    except DatasheetError as error:
        raise ParameterError(str(error)) from None
    return {(row, where): value for row, entries in rows.items() for where, value, _ in entries}


def place(where):
    """A table's where, such as tt temp=27 vdd=3.3, as its corner and its conditions as numbers."""
    fields = where.split()
    conditions = {}
    for field in fields[1:]:
        key, _, text = field.partition("=")
        try:
            conditions[key] = float(text)
        except ValueError:
            return fields[0] if fields else "", None
    return (fields[0] if fields else ""), conditions


def lookup(values, row, corner, conditions, source):
    """The one value of a row at a corner under the given conditions, or with none for a row without at."""
    found = [value for (name, where), value in values.items()
             if name == row and place(where) == (corner, conditions)]
    told = "".join(f" {key}={value:g}" for key, value in conditions.items())
    if len(found) != 1:
        raise ParameterError(f"{source}: {len(found) or 'no'} {row} at {corner}{told}, where one is needed")
    return found[0]


def parameter(values, key, corner, source):
    """One measured parameter of a corner in SI, checked to lie in its plausible range."""
    row, scale, (least, most) = ROWS[key]
    conditions = {"temp": float(corner["temp"]), "vdd": float(corner["vdd"])} if key == "static" else {}
    value = lookup(values, row, corner["name"], conditions, source) * scale
    if not least <= value <= most:
        raise ParameterError(f"{source}: {row} at {corner['name']} reads {value:.4g} in SI units, outside "
                             f"{least:g} to {most:g}")
    return value


def membrane_nets(path):
    """The plate on vmem, as (w, l) in um, and the sum of the wiring capacitors on vmem in F, from a netlist."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: the extracted neuron is missing; run make extract")
    plates = []
    wiring = 0.0
    for line_number, line in logical_lines(path.read_text()):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0][0] in "Xx" and mim.MODEL in fields and base_net(fields[1]) == "vmem":
            sizes = dict(re.findall(r"\b([wl])=(\S+)", line.lower()))
            if set(sizes) != {"w", "l"}:
                raise ParameterError(f"{path}:{line_number}: the plate on vmem has no w and l")
            plates.append((number(sizes["w"]), number(sizes["l"])))
        elif fields[0][0] in "Cc" and len(fields) >= 4:
            nets = {base_net(fields[1]), base_net(fields[2])}
            if "vmem" in nets and len(nets) == 2:
                try:
                    wiring += number(fields[3])
                except EngineError as error:
                    raise ParameterError(f"{path}:{line_number}: {error}") from None
    if len(plates) != 1:
        raise ParameterError(f"{path}: {len(plates)} MIM plates have their top on vmem, not one")
    return plates[0], wiring


def plate_capacitance(side, cap):
    """The kit's capacitance in F of a plate of (w, l) in um at a capacitor corner, from its header values."""
    ca, dw = mim.kit_parameters(CAP_FILE[cap])
    width, length = side
    return ca * (width + dw) * (length + dw)


def corner_parameters(values, corner, plate_side, wiring, source):
    """The model's parameters at one corner, each with the words that name its source."""
    cap = CAP_FILE[corner.get("cap")]
    plate = plate_capacitance(plate_side, corner.get("cap"))
    membrane = parameter(values, "membrane", corner, source)
    fixed = membrane - plate
    if not 0 <= fixed < plate:
        raise ParameterError(f"{source}: membrane_capacitance at {corner['name']} is {membrane * 1e12:.4f} pF "
                             f"against a plate of {plate * 1e12:.4f} pF, which leaves no fixed capacitance")
    ca, dw = mim.kit_parameters(cap)
    width, length = plate_side
    name = corner["name"]
    return [
        ("cmem", plate + fixed,
         f"the plate of {width:g} x {length:g} um at sw_cap_mim_ca {ca:.4g} F/um2 and sw_cap_mim_dw {dw:.4g} um "
         f"(parameters_cap_{cap}), {plate * 1e12:.5f} pF, plus the fixed capacitance on vmem, "
         f"{fixed * 1e12:.5f} pF: membrane_capacitance at {name}, {membrane * 1e12:.5f} pF, less the plate. "
         f"The extracted wiring on vmem is {wiring * 1e15:.1f} fF of it, the devices on vmem the rest."),
        ("delay", parameter(values, "delay", corner, source), f"comparator_delay at {name}"),
        ("pulse", parameter(values, "pulse", corner, source), f"refractory at {name}, the reset's width at spike"),
        ("rise", parameter(values, "rise", corner, source), f"spike_rise at {name}, into 200 fF"),
        ("fall", parameter(values, "fall", corner, source), f"spike_fall at {name}, into 200 fF"),
        ("leak_ratio", parameter(values, "leak_ratio", corner, source), f"leak_ratio at {name}"),
        ("lsb_ratio", parameter(values, "lsb", corner, source) / IBIAS,
         f"dac_lsb at {name} over the 1 uA into ibias"),
        ("static_ratio", parameter(values, "static", corner, source) / IBIAS,
         f"static_current at {name}, temp={corner['temp']:g} vdd={corner['vdd']:g}, over the 1 uA into ibias"),
    ]


def text(corner, parameters, run):
    lines = [f"* Neuron model parameters at {corner['name']}",
             f"* Generated by va/parameters.py from {run}. Run it again rather than edit this file.",
             "* None of these is fitted to the firing rates that the model bench compares.", ""]
    for key, value, words in parameters:
        lines += textwrap.wrap(f"{key}: {words}", 110, initial_indent="* ", subsequent_indent="*   ")
        lines.append(f".param neuron_model_{key} = {value:.6g}")
    return "\n".join(lines) + "\n"


def this_run():
    """The run that made the table, named by the commit it ran on."""
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    commit = result.stdout.strip() if result.returncode == 0 else "an unknown commit"
    return f"signoff run signoff/neuron.toml at {commit}"


def write(table=TABLE, netlist=NETLIST, limits=headers.LIMITS, out=OUT, run=None):
    """Write one parameter file a corner of the limits file, and return their paths."""
    values = read_table(table)
    plate_side, wiring = membrane_nets(netlist)
    try:
        corners = headers.corners(limits)
    except EngineError as error:
        raise ParameterError(str(error)) from None
    run = run or this_run()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for corner in corners.values():
        parameters = corner_parameters(values, corner, plate_side, wiring, str(table))
        path = out / f"{corner['name']}.spice"
        path.write_text(text(corner, parameters, run))
        print(f"parameters: wrote {path}", flush=True)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the neuron model's parameters at each corner.")
    parser.add_argument("--table", default=str(TABLE), help="signoff's spec/values.csv of the neuron")
    parser.add_argument("--netlist", default=str(NETLIST), help="the extracted neuron, for the plate and wiring")
    parser.add_argument("--limits", default=str(headers.LIMITS), help="locked limits file with the corners")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--run", help="the run that made the table, for the files' heading")
    args = parser.parse_args(argv)
    try:
        write(args.table, args.netlist, args.limits, args.out, args.run)
    except (ParameterError, EngineError, ValueError, FileNotFoundError) as error:
        print(f"parameters: FAIL {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
