"""Characterization engine command line."""

import argparse
import importlib.util
import math
import os
import sys
from pathlib import Path

from regsyn.char import EngineError
from regsyn.char import header as headers
from regsyn.char.netlist import render, xschem_netlist
from regsyn.char.run import parse_values, run_ngspice, spice_init

BENCHES = Path("benches")
BUILD = Path("build")


def load_bench(name, folder=BENCHES):
    """Import the figure code of benches/NAME.py, or of NAME.py in another folder."""
    path = Path(folder) / f"{name}.py"
    if not path.is_file():
        raise EngineError(f"{path}: no figure code for bench {name}")
    spec = importlib.util.spec_from_file_location(f"bench_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bench_names():
    return sorted(path.stem for path in BENCHES.glob("*.sch"))


def netlist_benches(folder):
    """Netlist every bench schematic once, at build time."""
    for name in bench_names():
        path = xschem_netlist(BENCHES / f"{name}.sch", folder)
        print(f"char: netlisted {BENCHES / name}.sch to {path}", file=sys.stderr, flush=True)


# The make target that builds each kind of library a bench loads
BUILT_BY = {".so": "make verilog", ".osdi": "make va"}


def check_libraries(name, bench):
    """Fail when a shared library that the bench loads, a d_cosim or an OSDI model, is not built."""
    for library in getattr(bench, "LIBRARIES", []):
        if not Path(library).is_file():
            target = BUILT_BY.get(Path(library).suffix, "make")
            raise EngineError(f"{library}: bench {name} loads this library, which is not built; run {target}")


def subcircuit_files(name, bench):
    """(text, path) of each subcircuit file that the bench places beside its DUT, such as a model's wrapper."""
    files = []
    for path in getattr(bench, "SUBCIRCUITS", []):
        if not Path(path).is_file():
            raise EngineError(f"{path}: bench {name} places a subcircuit from this file, which is missing")
        files.append((Path(path).read_text(), str(path)))
    return files


def characterize(name, bench, conditions, header_text, dut_path, folder, standalone=True, bench_text=None,
                 bench_source=None):
    """Render one bench against one DUT netlist, run it, and return its figures.

    The bench is build/benches/NAME.spice, or bench_text, a study's variant of it, read from bench_source.
    """
    if bench_text is None:
        bench_netlist = BUILD / "benches" / f"{name}.spice"
        if not bench_netlist.is_file():
            raise EngineError(f"{bench_netlist}: bench is not netlisted; run make benches")
        bench_text, bench_source = bench_netlist.read_text(), str(bench_netlist)
    dut_path = Path(dut_path)
    if not dut_path.is_file():
        raise EngineError(f"{dut_path}: DUT netlist is missing")
    dut_text = dut_path.read_text()
    check_libraries(name, bench)
    others = subcircuit_files(name, bench)
    conditions = {**conditions, "DUT_PATH": str(dut_path.resolve()), "ROOT": str(Path.cwd().resolve())}
    deck = render(bench_text, dut_text, conditions, header_text, bench_source or name, str(dut_path), others)
    init = spice_init(folder, headers.kit_models()) if standalone else None
    output = run_ngspice(deck, folder, init, label=f"bench {name} at corner {conditions['CORNER']}")
    raw = parse_values(output, bench.RAW, str(Path(folder) / "run.out"), getattr(bench, "OPTIONAL", ()))
    return bench.figures(raw, dut_text, str(dut_path))


def parameter_value(name, key, text, source):
    """Read one parameter's text as a finite number."""
    try:
        value = float(text)
    except ValueError:
        raise EngineError(f"{source}: parameter {key} of bench {name} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise EngineError(f"{source}: parameter {key} of bench {name} is {text!r}, not a finite number")
    return value


def bench_parameters(name, bench, given, source):
    """Each parameter the bench declares in PARAMETERS: its given text as a number, else its default."""
    declared = getattr(bench, "PARAMETERS", {})
    for key in given:
        if key not in declared:
            known = ", ".join(declared) or "none"
            raise EngineError(f"{source}: bench {name} has no parameter {key} (it takes {known})")
    return {key: parameter_value(name, key, given[key], source) if key in given else default
            for key, default in declared.items()}


def option_parameters(options):
    """Read the name=value texts of repeated --param options."""
    given = {}
    for option in options or []:
        key, equals, text = option.partition("=")
        key = key.strip()
        if not equals or not key:
            raise EngineError(f"--param {option!r}: give name=value, such as vth=0.6")
        if key in given:
            raise EngineError(f"--param: parameter {key} is given twice")
        given[key] = text.strip()
    return given


def conditions_for(bench, corner_name, vdd, temp, parameters):
    conditions = {f"VOLTAGE:{name}": value for name, value in bench.voltages(vdd, **parameters).items()}
    conditions.update({"CORNER": corner_name, "TEMPERATURE": temp})
    return conditions


# Passives settings of a point, as the kit pairs res and cap
PASSIVES = ("nom", "high", "low")


def point(corners, args):
    """The named corner, with the process, passives, temperature or supply that the options change.

    A changed corner is named by what it holds, as ss_high_-40c_3v0, so that its runs never mix with the named
    corner's.
    """
    corner = corners.get(args.corner)
    if corner is None:
        raise EngineError(f"no corner {args.corner} in {args.limits}")
    changes = {"process": args.process, "temp": args.temp, "vdd": args.vdd}
    changes = {key: value for key, value in changes.items() if value is not None}
    if args.passives is not None:
        if args.passives not in PASSIVES:
            raise EngineError(f"--passives {args.passives}: give nom, high or low")
        changes.update({"res": args.passives, "cap": args.passives})
    if not changes:
        return corner
    for key in ("temp", "vdd"):
        if key in changes and not math.isfinite(changes[key]):
            raise EngineError(f"--{key} {changes[key]}: not a finite number")
    if "vdd" in changes and changes["vdd"] <= 0:
        raise EngineError(f"--vdd {changes['vdd']:g}: not a positive supply")
    changed = {**corner, **changes}
    changed["name"] = headers.point_name(changed["process"], changed.get("res") or "nom", changed["temp"],
                                         changed["vdd"])
    return changed


def standalone(args):
    bench = load_bench(args.bench)
    given = option_parameters(args.param)
    parameters = bench_parameters(args.bench, bench, given, "--param")
    corner = point(headers.corners(args.limits), args)
    dut = args.dut or (BUILD / ("extracted" if args.extracted else "netlist") / f"{bench.DUT}.spice")
    mismatch = args.seed is not None
    text = headers.header(corner, mismatch=mismatch, seed=args.seed if mismatch else 1)
    run = f"{corner['name']}_seed{args.seed}" if mismatch else corner["name"]

    # Give each run with parameters of its own a folder of its own
    run += "".join(f"_{key}{parameters[key]:g}" for key in given)
    folder = Path(args.out or BUILD / "char" / args.bench / run)
    told = "".join(f", {key} {value:g}" for key, value in parameters.items())
    print(f"char: {args.bench} at {corner['name']}{told} on {dut} in {folder}", file=sys.stderr, flush=True)
    conditions = conditions_for(bench, corner["name"], corner["vdd"], corner["temp"], parameters)
    return characterize(args.bench, bench, conditions, text, dut, folder)


def signoff_mode(args):
    bench = load_bench(args.bench)
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise EngineError(f"sign-off mode needs {', '.join(missing)} from signoff")
    header_path = Path(os.environ["SIGNOFF_HEADER"])
    if not header_path.is_file():
        raise EngineError(f"{header_path}: signoff's header is missing")

    # Take each parameter from the variable signoff sets for a row's at, as SIGNOFF_VTH for vth
    parameters = dict(getattr(bench, "PARAMETERS", {}))
    for key in parameters:
        variable = f"SIGNOFF_{key.upper()}"
        if variable in os.environ:
            parameters[key] = parameter_value(args.bench, key, os.environ[variable], variable)
    conditions = conditions_for(bench, os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                                float(os.environ["SIGNOFF_TEMP"]), parameters)
    return characterize(args.bench, bench, conditions, f".include {header_path}", os.environ["SIGNOFF_NETLIST"],
                        os.environ["SIGNOFF_DIR"], standalone=False)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m regsyn.char", description="Run a characterization bench.")
    parser.add_argument("bench", nargs="?", help="bench name, as in benches/NAME.sch")
    parser.add_argument("--netlist", action="store_true", help="netlist every bench into build/benches")
    parser.add_argument("--signoff", action="store_true", help="sign-off mode, run by signoff as a bench command")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--limits", default=str(headers.LIMITS), help="locked limits file with the corners")
    parser.add_argument("--dut", help="DUT netlist; default build/netlist/DUT.spice")
    parser.add_argument("--extracted", action="store_true", help="use build/extracted/DUT.spice")
    parser.add_argument("--process", choices=["tt", "ss", "ff", "sf", "fs"], help="change the corner's process")
    parser.add_argument("--passives", help="change the corner's res and cap together: nom, high or low")
    parser.add_argument("--temp", type=float, help="change the corner's temperature, in C")
    parser.add_argument("--vdd", type=float, help="change the corner's supply, in V")
    parser.add_argument("--seed", type=int, help="switch mismatch on with this seed")
    parser.add_argument("--out", help="run folder")
    parser.add_argument("--param", action="append", metavar="NAME=VALUE",
                        help="a parameter of the bench, such as vth=0.6; repeat for more")
    args = parser.parse_args(argv)
    try:
        if args.netlist:
            netlist_benches(BUILD / "benches")
            return 0
        if not args.bench:
            parser.error("name a bench, or give --netlist")
        figures = signoff_mode(args) if args.signoff else standalone(args)
    except EngineError as error:
        print(f"char: FAIL {error}", file=sys.stderr, flush=True)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
