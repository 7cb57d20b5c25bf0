"""Refractory vbp kick."""

import argparse
import os
import sys
from collections import defaultdict
from pathlib import Path

from regsyn import tables
from regsyn.char import EngineError
from regsyn.char import __main__ as engine
from regsyn.char import header as headers

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = {"schematic": Path("build/netlist/refractory.spice"), "extracted": Path("build/extracted/refractory.spice")}
BENCH = Path("build/benches/refractory.spice")
FOLDER = Path("build/studies/refractory_kick")
TABLE = Path("studies/refractory_kick.rst")
CORNERS = ("tt", "ss_cold", "ff_hot")

# The bypass plate's line: the only cap_mim_m3_1 with vbp on a plate
BYPASS_MODEL = "sky130_fd_pr__cap_mim_m3_1"

# Nets that swing at each spike, whose coupling to vbp the study sums
SWINGING = ("cout", "coutb", "timer", "timerb", "resetb", "reset", "spikeb", "spike", "timer_source",
            "boost_source", "nor_series")

refractory = engine.load_bench("refractory", ROOT / "benches")


class StudyError(Exception):
    """A netlist could not be read, changed or run."""


def report(message):
    print(f"refractory_kick: {message}", flush=True)


def base_net(net):
    """A net's name without the piece suffix that Magic adds, as vbp for vbp__label2xt0."""
    return net.lower().partition("__")[0]


def without_bypass(text, source):
    """The netlist with the bypass plate's line taken out; fail unless exactly one line holds it."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines)
             if BYPASS_MODEL in line and "vbp" in {base_net(net) for net in line.split()[1:3]}]
    if len(found) != 1:
        raise StudyError(f"{source}: {len(found)} capacitor lines hold vbp on a plate, not one")
    del lines[found[0]]
    return "\n".join(lines) + "\n"


def coupling(text, net, source):
    """The extracted capacitance in fF from a net to each other net, summed over the net's pieces."""
    found = defaultdict(float)
    for number, line in enumerate(text.splitlines(), 1):
        if not line[:1].lower() == "c":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise StudyError(f"{source}:{number}: cannot read the capacitor line {line.strip()!r}")
        try:
            value = float(fields[3])
        except ValueError:
            raise StudyError(f"{source}:{number}: capacitance {fields[3]!r} is not a number") from None
        first, second = base_net(fields[1]), base_net(fields[2])
        if first == second or net not in (first, second):
            continue
        found[second if first == net else first] += value * 1e15
    if not found:
        raise StudyError(f"{source}: no capacitor touches {net}; is this an extracted netlist?")
    return dict(found)


def kick(dut, corner, folder):
    """vbp_kick_mv of one DUT at one corner."""
    conditions = engine.conditions_for(refractory, corner["name"], corner["vdd"], corner["temp"], {})
    figures = engine.characterize("refractory", refractory, conditions, headers.header(corner), dut, folder)
    if "vbp_kick_mv" not in figures:
        raise StudyError(f"{folder}: the bench gave no vbp_kick_mv")
    return figures["vbp_kick_mv"]


def shown(path):
    return tables.shown(path, ROOT)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the refractory bench with and without the vbp bypass plate.")
    parser.add_argument("--out", default=str(ROOT / FOLDER), help="folder for the runs")
    args = parser.parse_args(argv)

    # Read and write every netlist before any run, so that a bad one stops the study at once
    try:
        os.chdir(ROOT)
        out = Path(args.out).resolve()
        out.mkdir(parents=True, exist_ok=True)
        for path in (*NETLISTS.values(), BENCH):
            if not path.is_file():
                raise StudyError(f"{path}: missing; run make and make extract")
        corners = headers.corners()
        duts = {}
        for kind, path in NETLISTS.items():
            text = path.read_text()
            duts[(kind, "with the bypass plate")] = out / f"{kind}.spice"
            duts[(kind, "without it")] = out / f"{kind}_without_bypass.spice"
            duts[(kind, "with the bypass plate")].write_text(text)
            duts[(kind, "without it")].write_text(without_bypass(text, str(path)))
        extracted = NETLISTS["extracted"]
        couplings = coupling(extracted.read_text(), "vbp", str(extracted))
    except (StudyError, EngineError, OSError) as error:
        print(f"refractory_kick: FAIL {error}", file=sys.stderr, flush=True)
        return 1

    # Run each netlist at each corner in a folder of its own
    results = {}
    report(f"{len(duts) * len(CORNERS)} runs of {BENCH}")
    try:
        for (kind, variant), dut in duts.items():
            for name in CORNERS:
                value = kick(dut, corners[name], out / f"{dut.stem}_{name}")
                results[((kind, variant), name)] = value
                report(f"{kind}, {variant}, {name}: vbp_kick_mv {value:.3f}")
    except (StudyError, EngineError) as error:
        print(f"refractory_kick: FAIL {error}", file=sys.stderr, flush=True)
        return 1

    # Tabulate the kicks, then the extracted cell's coupling to vbp from each net that swings
    columns = ["Netlist", "Bypass plate", *(f"{name} (mV)" for name in CORNERS)]
    lines = [[kind, variant, *(f"{results[((kind, variant), name)]:.2f}" for name in CORNERS)]
             for kind, variant in duts]
    swinging = [[net, f"{couplings.get(net, 0.0):.3f}"] for net in SWINGING]
    swinging.append(["all of them", f"{sum(couplings.get(net, 0.0) for net in SWINGING):.3f}"])
    print(tables.text_table(columns, lines), flush=True)
    print(tables.text_table(["Net", "Coupling to vbp (fF)"], swinging), flush=True)
    notes = [f"Written by studies/refractory_kick.py from {BENCH}, {NETLISTS['schematic']} "
             f"and {NETLISTS['extracted']}."]
    text = tables.rst_table(columns, lines, "vbp_kick_mv of the refractory bench, with and without the bypass plate",
                            notes)
    text += "\n" + tables.rst_table(["Net", "Coupling to vbp (fF)"], swinging,
                                    "Extracted capacitance from each net that swings at a spike to vbp", [])
    (ROOT / TABLE).write_text(text)
    report(f"wrote {shown(ROOT / TABLE)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
