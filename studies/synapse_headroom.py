"""Synapse unit headroom."""

import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from regsyn import tables
from regsyn.char import EngineError
from regsyn.char import header as headers
from regsyn.char.netlist import PARAMETER_SPACES, logical_lines, render, subckt_pins
from regsyn.char.run import parse_values, run_ngspice, spice_init

ROOT = Path(__file__).resolve().parent.parent
NETLIST = Path("build/netlist/synapse.spice")
FOLDER = Path("build/studies/synapse_headroom")
TABLE = Path("studies/synapse_headroom.rst")
CORNERS = ("tt", "ss_cold", "ff_hot")
WORKERS = 3

# Out held at 0.1, 0.6 and 1.1 V, with code 15 and pre high
LEVELS = {"v01": 0.1, "v06": 0.6, "v11": 1.1}

# Unit groups by drain net, with their number of units
UNIT_MODEL = "sky130_fd_pr__pfet_g5v0d10v5"
UNIT_WIDTH = 0.75
UNIT_LENGTH = 13.3
GROUPS = {"bias": 10, "d0": 1, "d1": 2, "d2": 4, "d3": 8}
GROUP_NAMES = {"bias": "bias units", "d0": "bit 0", "d1": "bit 1", "d2": "bit 2", "d3": "bit 3"}

# The bench around the DUT, in the engine's bench form
BENCH = """* synapse headroom
Vdd vdd 0 DC ${VOLTAGE:vdd}
Vfeed feed 0 DC ${VOLTAGE:vdd}
Ibias feed ibias DC 1u
Vw3 w3 0 DC ${VOLTAGE:vdd}
Vw2 w2 0 DC ${VOLTAGE:vdd}
Vw1 w1 0 DC ${VOLTAGE:vdd}
Vw0 w0 0 DC ${VOLTAGE:vdd}
Vpre pre 0 DC ${VOLTAGE:vdd}
Vhold out 0 DC 0.1
XDUT ${PIN|vdd|vdd} ${PIN|0|vss} ${PIN|ibias|ibias} ${PIN|w3|w3} ${PIN|w2|w2} ${PIN|w1|w1} ${PIN|w0|w0} ${PIN|pre|pre} ${PIN|out|out}
+ ${PIN|vbp|vbp} synapse
.include ${DUT_PATH}
"""
BENCH_NETS = {"vdd": "vdd", "vss": "0", "ibias": "ibias", "w3": "w3", "w2": "w2", "w1": "w1", "w0": "w0",
              "pre": "pre", "out": "out", "vbp": "vbp"}


class StudyError(Exception):
    """The units could not be found, run or read."""


class Unit:
    """One unit device: instance, source and drain nets as written, its group and its width."""

    def __init__(self, instance, source, drain, group, width):
        self.instance, self.source, self.drain, self.group, self.width = instance, source, drain, group, width


def base_net(net):
    """A net's name without the piece suffix that Magic adds, as vdd for vdd__label1xt18."""
    return net.lower().partition("__")[0]


def parameter_number(text, key, instance, source):
    try:
        value = float(text)
    except ValueError:
        raise StudyError(f"{source}: {instance} has {key}={text}, not a number") from None
    if not math.isfinite(value):
        raise StudyError(f"{source}: {instance} has {key}={text}")
    return value


def subckt_body(text, source):
    """The logical lines of .subckt synapse, without its .subckt and .ends lines."""
    body = None
    for line_number, line in logical_lines(text):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == "synapse":
            body = []
        elif keyword == ".ends" and body is not None:
            return body
        elif body is not None:
            body.append((line_number, line))
    raise StudyError(f"{source}: no complete .subckt synapse")


def find_units(text, source):
    """Each group's units, found by model, L, gate vbp, one end on vdd and the other on the group's drain net."""
    found = {group: [] for group in GROUPS}
    for line_number, line in subckt_body(text, source):
        fields = PARAMETER_SPACES.sub("=", line).split()
        if len(fields) < 6 or not fields[0].lower().startswith("x") or fields[5].lower() != UNIT_MODEL:
            continue
        instance, drain, gate, device_source = fields[0], fields[1], fields[2], fields[3]
        where = f"{source}:{line_number}"
        parameters = {}
        for field in fields[6:]:
            key, equals, value = field.partition("=")
            if not equals:
                raise StudyError(f"{where}: {instance} has a field that is not key=value: {field}")
            parameters[key.lower()] = value
        if "l" not in parameters or "w" not in parameters:
            raise StudyError(f"{where}: {instance} gives no W or no L")
        length = parameter_number(parameters["l"], "L", instance, where)
        if base_net(gate) != "vbp" or abs(length - UNIT_LENGTH) > 1e-3:
            continue

        # Take either end as the source: an extracted netlist may write a device's ends in either order
        ends = {base_net(drain): drain, base_net(device_source): device_source}
        if "vdd" not in ends:
            continue
        other = [base for base in ends if base != "vdd"]
        if len(other) != 1 or other[0] not in GROUPS:
            continue
        multiplier = parameters.get("m", parameters.get("mult", "1"))
        width = (parameter_number(parameters["w"], "W", instance, where)
                 * parameter_number(multiplier, "m", instance, where))
        found[other[0]].append(Unit(instance, ends["vdd"], ends[other[0]], other[0], width))

    # Check that every group is there with its whole width
    for group, units in found.items():
        if not units:
            raise StudyError(f"{source}: {GROUP_NAMES[group]}: no pfet of L {UNIT_LENGTH:g} um with gate vbp, "
                             f"source vdd and drain {group}")
        width = sum(unit.width for unit in units)
        expected = GROUPS[group] * UNIT_WIDTH
        if abs(width - expected) > 1e-3:
            raise StudyError(f"{source}: {GROUP_NAMES[group]}: the units add up to W {width:g} um, not {expected:g} um "
                             f"({GROUPS[group]} units of {UNIT_WIDTH:g} um)")
    return {group: units[0] for group, units in found.items()}


def node(net, ports):
    """The bench's name of a net of the DUT: a pin's bench net, else the net inside XDUT."""
    net = net.lower()
    if net in ports:
        return BENCH_NETS[net]
    return f"xdut.{net}"


def control(units, ports):
    """The control block: one operating point a level, then each group's Vsd and vdsat."""
    lines = [".control"]
    for level, volts in LEVELS.items():
        lines += [f"alter vhold dc = {volts:g}", "op"]
        for group, unit in units.items():
            source, drain = node(unit.source, ports), node(unit.drain, ports)
            vsd, vdsat = f"vsd_{group}_{level}", f"vdsat_{group}_{level}"
            probe = f"@m.xdut.{unit.instance.lower()}.m{UNIT_MODEL}[vdsat]"
            lines += [f"let {vsd} = v({source}) - v({drain})", f"echo {vsd} = $&{vsd}",
                      f"let {vdsat} = {probe}", f"echo {vdsat} = $&{vdsat}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def raw_names():
    return [f"{quantity}_{group}_{level}" for level in LEVELS for group in GROUPS for quantity in ("vsd", "vdsat")]


def read_results(output, source):
    """Each level's and group's Vsd, vdsat and margin from what ngspice printed."""
    raw = parse_values(output, raw_names(), source)
    results = {}
    for level in LEVELS:
        for group in GROUPS:
            vsd, vdsat = raw[f"vsd_{group}_{level}"], raw[f"vdsat_{group}_{level}"]
            where = f"{GROUP_NAMES[group]} with out at {LEVELS[level]:g} V"
            if not vsd > 0:
                raise StudyError(f"{source}: {where}: Vsd {vsd:g} V, not a unit that conducts from vdd")
            if not vdsat > 0:
                raise StudyError(f"{source}: {where}: vdsat {vdsat:g} V, not a saturation voltage")
            results[(level, group)] = (vsd, vdsat, vsd - vdsat)
    return results


def run_corner(dut, dut_text, units, corner, folder):
    ports = {pin.lower() for pin in subckt_pins(dut_text, "synapse", str(dut))}
    conditions = {"VOLTAGE:vdd": corner["vdd"], "DUT_PATH": str(dut)}
    deck = render(BENCH + control(units, ports), dut_text, conditions, headers.header(corner), "headroom bench",
                  str(dut))
    init = spice_init(folder, headers.kit_models())
    output = run_ngspice(deck, folder, init)
    return read_results(output, str(folder / "run.out"))


def least_margin(results):
    """The key and values of the least margin; the first such key on a tie."""
    if not results:
        raise StudyError("no margin to pick the least from")
    key = min(results, key=lambda name: results[name][2])
    return key, results[key]


# Table

CAPTION = "Source-drain voltage and vdsat of the DAC's units at code 15 with pre high"
COLUMNS = ["Corner", "Out (V)", "Units", "Vsd (V)", "vdsat (V)", "Vsd - vdsat (V)"]


def rows(results, units, corners):
    lines = []
    for corner in corners:
        for level, volts in LEVELS.items():
            for group, unit in units.items():
                vsd, vdsat, margin = results[corner][(level, group)]
                lines.append([corner, f"{volts:.1f}", f"{GROUP_NAMES[group]} ({unit.instance})", f"{vsd:.4f}",
                              f"{vdsat:.4f}", f"{margin:+.4f}"])
    return lines


def rst_table(lines, netlist):
    return tables.rst_table(COLUMNS, lines, CAPTION, [f"Written by studies/synapse_headroom.py from {netlist}."])


def shown(path):
    return tables.shown(path, ROOT)


def table_for(dut, table):
    """The table a run writes: the schematic's by default for the schematic netlist, and for any other
    netlist the one given, which may not be the schematic's."""
    schematic = Path(dut).resolve() == (ROOT / NETLIST).resolve()
    if table is None:
        if not schematic:
            raise StudyError(f"--dut {shown(dut)}: give --table PATH for this netlist's table; "
                             f"{TABLE} is the schematic's")
        return (ROOT / TABLE).resolve()

    # Check the given table before any run
    path = Path(table).resolve()
    if not table.strip() or path.is_dir() or not path.parent.is_dir():
        raise StudyError(f"--table {table!r}: not a file in a folder that exists")
    if path == (ROOT / TABLE).resolve() and not schematic:
        raise StudyError(f"--table {TABLE} is the schematic's table; give another for {shown(dut)}")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the DAC units' source-drain voltage against vdsat.")
    parser.add_argument("--dut", default=str(ROOT / NETLIST), help="synapse netlist, schematic or extracted")
    parser.add_argument("--out", default=str(ROOT / FOLDER), help="folder for the runs")
    parser.add_argument("--table", help=f"reStructuredText table to write; {TABLE} for the schematic netlist, "
                                        "and needed for any other netlist")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    args = parser.parse_args(argv)
    dut, out = Path(args.dut).resolve(), Path(args.out).resolve()
    try:
        table = table_for(dut, args.table)
        if not dut.is_file():
            extracted = dut.parent.name == "extracted"
            remedy = "run make extract first" if extracted else "run make layout first"
            raise StudyError(f"{dut}: the synapse netlist is missing; {remedy}")
        corners = headers.corners(ROOT / headers.LIMITS)
        for name in args.corners:
            if name not in corners:
                raise StudyError(f"--corners: no corner {name} in {headers.LIMITS}")
        dut_text = dut.read_text()
        units = find_units(dut_text, str(dut))
        for group, unit in units.items():
            print(f"synapse_headroom: {GROUP_NAMES[group]}: {unit.instance}, source {unit.source}, drain {unit.drain}",
                  flush=True)

        # Run each corner in a folder of its own
        def run(name):
            start = time.monotonic()
            results = run_corner(dut, dut_text, units, corners[name], out / f"{dut.parent.name}_{name}")
            print(f"synapse_headroom: {name} done in {time.monotonic() - start:.0f} s", flush=True)
            return results

        with ThreadPoolExecutor(min(WORKERS, len(args.corners))) as pool:
            results = dict(zip(args.corners, pool.map(run, args.corners)))
        margins = {(corner, level, group): values for corner in args.corners
                   for (level, group), values in results[corner].items()}
        (corner, level, group), (_, _, margin) = least_margin(margins)
    except (StudyError, EngineError) as error:
        print(f"synapse_headroom: FAIL {error}", file=sys.stderr, flush=True)
        return 1

    # Tabulate
    lines = rows(results, units, args.corners)
    print(CAPTION, flush=True)
    print(tables.text_table(COLUMNS, lines), flush=True)
    print(f"synapse_headroom: least margin {margin:+.4f} V, {GROUP_NAMES[group]} at {corner} with out at "
          f"{LEVELS[level]:.1f} V", flush=True)
    table.write_text(rst_table(lines, shown(dut)))
    print(f"synapse_headroom: wrote {shown(table)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
