"""Cell builder."""

import argparse
import sys
from pathlib import Path

from regsyn import guard, views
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
]


def all_cells():
    cells = []
    for source, generate in GENERATORS:
        cells += [(cell, source) for cell in generate()]
    return cells


def build_layout(build):
    for cell, source in all_cells():
        gds = views.write_gds(cell, build / "gds")
        spice = views.write_netlist(cell, build / "netlist", source)
        print(f"layout: {cell.name}: {gds} and {spice}", flush=True)


def build_lef(build):
    for cell, _ in all_cells():
        lef = views.write_lef(cell.name, build / "gds" / f"{cell.name}.gds", build / "lef", build / "magic")
        print(f"lef: {cell.name}: {lef}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m regsyn.build", description="Build the views of every cell.")
    parser.add_argument("view", choices=["layout", "lef", "list"], nargs="?", default="layout")
    parser.add_argument("--build", default=str(BUILD), help="build folder")
    args = parser.parse_args(argv)
    build = Path(args.build)
    if args.view == "layout":
        build_layout(build)
    elif args.view == "lef":
        build_lef(build)
    else:
        for cell, _ in all_cells():
            print(cell.name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
