"""Cell builder."""

import argparse
import sys
from pathlib import Path

from cells import comparator, neuron, refractory, synapse
from regsyn import guard, views
from regsyn.char import EngineError
from regsyn.char.netlist import check_dut, xschem_netlist
from regsyn.primitives import diffpair, mim, mirror, mos, unit_array

BUILD = Path("build")

# Generated cells and the source each is written from
GENERATORS = [
    ("regsyn/guard.py", guard.cells),
    ("regsyn/primitives/mos.py", mos.cells),
    ("regsyn/primitives/mirror.py", mirror.cells),
    ("regsyn/primitives/diffpair.py", diffpair.cells),
    ("regsyn/primitives/unit_array.py", unit_array.cells),
    ("regsyn/primitives/mim.py", mim.cells),
    ("cells/comparator.py", comparator.cells),
    ("cells/synapse.py", synapse.cells),
    ("cells/refractory.py", refractory.cells),
    ("cells/neuron.py", neuron.cells),
]


def all_cells(only=None):
    """Every generated cell with its source, or those named in only."""
    cells = []
    for source, generate in GENERATORS:
        cells += [(cell, source) for cell in generate()]
    if only:
        missing = set(only) - {cell.name for cell, _ in cells}
        if missing:
            raise SystemExit(f"build: no cell named {', '.join(sorted(missing))}")
        cells = [(cell, source) for cell, source in cells if cell.name in only]
    return cells


def build_layout(build, only=None):
    """Write each cell's GDS, and its netlist: from its xschem schematic where it has one, else from its devices."""
    for cell, source in all_cells(only):
        gds = views.write_gds(cell, build / "gds")
        schematic = cell.params.get("schematic")
        if schematic:
            try:
                spice = xschem_netlist(schematic, build / "netlist", subcircuit=True)
                check_dut(spice.read_text(), str(spice))
            except EngineError as error:
                raise SystemExit(f"build: {cell.name}: {error}") from None
        else:
            spice = views.write_netlist(cell, build / "netlist", source)
        print(f"layout: {cell.name}: {gds} and {spice}", flush=True)


def build_lef(build, only=None):
    for cell, _ in all_cells(only):
        try:
            # Give a drawn block's pins the directions of its xschem symbol
            schematic = cell.params.get("schematic")
            pins = views.symbol_pins(Path(schematic).with_suffix(".sym")) if schematic else None
            lef = views.write_lef(cell.name, build / "gds" / f"{cell.name}.gds", build / "lef", build / "magic",
                                  pins=pins)
        except (OSError, RuntimeError, ValueError) as error:
            raise SystemExit(f"lef: {cell.name}: {error}") from None
        print(f"lef: {cell.name}: {lef}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m regsyn.build", description="Build the views of every cell.")
    parser.add_argument("view", choices=["layout", "lef", "list"], nargs="?", default="layout")
    parser.add_argument("--build", default=str(BUILD), help="build folder")
    parser.add_argument("--cell", action="append", help="build this cell alone; may be repeated")
    args = parser.parse_args(argv)
    build = Path(args.build)
    if args.view == "layout":
        build_layout(build, args.cell)
    elif args.view == "lef":
        build_lef(build, args.cell)
    else:
        for cell, _ in all_cells(args.cell):
            print(cell.name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
