"""Synapse sizing study."""

import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

from regsyn import tables
from regsyn.char import EngineError
from regsyn.char import __main__ as engine
from regsyn.char import header as headers

ROOT = Path(__file__).resolve().parent.parent
NETLIST = Path("build/netlist/synapse.spice")

# The dac and pulse benches on the synapse, kept by the study because the project's benches run on the neuron
DAC_BENCH = Path("studies/synapse_dac_bench.spice")
PULSE_BENCH = Path("studies/synapse_pulse_bench.spice")
FOLDER = Path("build/studies/synapse_sizing")
TABLE = Path("studies/synapse_sizing.rst")
CORNERS = ("tt", "ss_cold", "ff_hot")
WORKERS = 3

# Cases: out held at 0.1, 0.6 and 1.1 V, codes 1, 8 and 15
LEVELS = {"v01": "01", "v06": "06", "v11": "11"}
CODES = (1, 8, 15)
CASES = [f"{level}_c{code:02d}" for level in LEVELS for code in CODES]

# The pulse bench's level loop, and the same loop with 0.6 V added
BENCH_LEVELS = re.compile(r"^(\s*)foreach level 01 11\s*$", re.M)
STUDY_LEVELS = "foreach level " + " ".join(LEVELS.values())


class StudyError(Exception):
    """A variant could not be written, run or read."""


dac = engine.load_bench("dac", ROOT / "benches")
pulse = engine.load_bench("pulse", ROOT / "benches")


# Device lines


class Device:
    """One device line of a schematic netlist: name, drain, gate, source, body, model and parameters."""

    def __init__(self, line, source):
        fields = line.split()
        if len(fields) < 6 or any("=" in field for field in fields[:6]):
            raise StudyError(f"{source}: device line does not hold four nets and a model: {line.strip()}")
        self.name = fields[0]
        self.nets = fields[1:5]
        self.model = fields[5]
        self.parameters = {}
        for field in fields[6:]:
            key, equals, value = field.partition("=")
            if not equals or not key or not value:
                raise StudyError(f"{source}: device {self.name} has a parameter that is not key=value: {field}")
            self.parameters[key] = value
        for key in ("W", "L", "nf"):
            if key not in self.parameters:
                raise StudyError(f"{source}: device {self.name} has no {key}")
        try:
            self.fingers = int(self.parameters["nf"])
        except ValueError:
            raise StudyError(f"{source}: device {self.name} has nf={self.parameters['nf']}, "
                             "not a whole number") from None

    def line(self):
        parameters = " ".join(f"{key}={value}" for key, value in self.parameters.items())
        return " ".join([self.name, *self.nets, self.model, parameters])


def resize(width, length):
    """Give a device W per unit and L in um; a device has one finger a unit current."""
    def change(device):
        device.parameters["W"] = f"{width * device.fingers:g}"
        device.parameters["L"] = f"{length:g}"
    return change


def body(net):
    def change(device):
        device.nets[3] = net
    return change


# A path switch's name: weight or phase switch, output or dump path, bit, unit
SWITCH_NAME = re.compile(r"XM([WP])([OD])(\d+)_\d+")


def swap_switch_gates(device):
    """Exchange the gates of a unit's weight switch and phase switch, which swaps the two switches' places."""
    match = SWITCH_NAME.fullmatch(device.name)
    if not match:
        raise StudyError(f"{device.name} is not a path switch XM<W|P><O|D><bit>_<unit>")
    kind, path, bit = match.groups()
    weight, phase = f"wb{bit}", {"O": "phase_out", "D": "phase_dump"}[path]
    expected = weight if kind == "W" else phase
    if device.nets[1] != expected:
        raise StudyError(f"switch {device.name} has its gate on {device.nets[1]}, not {expected}")
    device.nets[1] = phase if kind == "W" else weight


# Device groups, each with the number of lines it must match. Each unit has its own pair of series
# switches a path, 2 x 2 x 15 on the bits, and the replica has a pair for each of the ten bias units.
BIT_CASCODES = (r"XMC[OD]\d+", 8)
DUMP_CASCODES = (r"XMCD\d+", 4)
DIODE = (r"XMCB", 1)
CASCODES = (r"XMC[OD]\d+|XMCB", 9)
PATH_SWITCHES = (r"XM[WP][OD]\d+_\d+", 60)
SWITCHES = (r"XM[WP][OD]\d+_\d+|XMR[WP]_\d+", 80)

# Variants: letter, name, and the rewrites that make it from the drawn netlist. Variant j's dump cascodes
# could share the switches' n-well, which sits on vdd.
VARIANTS = [
    ("a", "cascodes 1 x 1.5 um, body on vdd", [(CASCODES, resize(1.0, 1.5)), (CASCODES, body("vdd"))]),
    ("b", "cascodes 1 x 1.5 um, own n-well", [(CASCODES, resize(1.0, 1.5))]),
    ("c", "cascodes 2 x 1 um, own n-well", [(CASCODES, resize(2.0, 1.0))]),
    ("d", "cascodes and diode 2 x 0.5 um", [(CASCODES, resize(2.0, 0.5))]),
    ("e", "drawn", []),
    ("f", "bit cascodes 2 x 0.6 um", [(BIT_CASCODES, resize(2.0, 0.6)), (DIODE, resize(2.0, 0.5))]),
    ("g", "switches 0.84 x 0.65 um", [(SWITCHES, resize(0.84, 0.65))]),
    ("h", "phase switch at the units' drain", [(PATH_SWITCHES, swap_switch_gates)]),
    ("i", "cascode bodies on bias_source", [(BIT_CASCODES, body("bias_source"))]),
    ("j", "dump cascodes' bodies on vdd", [(DUMP_CASCODES, body("vdd"))]),
]


def rewrite(text, group, change, source):
    """Apply one change to each device line whose name matches a group; fail unless it matches the group's count."""
    pattern, count = group
    lines = text.splitlines()
    matched = []
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or not re.fullmatch(pattern, fields[0]):
            continue
        if index + 1 < len(lines) and lines[index + 1].startswith("+"):
            raise StudyError(f"{source}:{index + 1}: device {fields[0]} continues on the next line")
        device = Device(line, f"{source}:{index + 1}")
        change(device)
        lines[index] = device.line()
        matched.append(fields[0])
    if len(matched) != count:
        raise StudyError(f"{source}: {pattern} matched {len(matched)} device lines ({', '.join(matched) or 'none'}), "
                         f"not {count}")
    return "\n".join(lines) + "\n"


def variant_netlist(text, letter, source):
    """The DUT netlist of one variant."""
    for known, _, rewrites in VARIANTS:
        if known == letter:
            for group, change in rewrites:
                text = rewrite(text, group, change, source)
            return text
    raise StudyError(f"no variant {letter}")


def levels_bench(text, source):
    """The pulse bench with out held at 0.1, 0.6 and 1.1 V."""
    found = BENCH_LEVELS.findall(text)
    if len(found) != 1:
        raise StudyError(f"{source}: the level loop 'foreach level 01 11' appears {len(found)} times, not once")
    return BENCH_LEVELS.sub(lambda match: match.group(1) + STUDY_LEVELS, text)


# Runs


class LevelBench:
    """The pulse bench's figure code over the study's nine cases, in the form the engine runs."""

    RAW = pulse.raw_names(CASES)

    @staticmethod
    def figures(raw, dut_text, source):
        return pulse.figures(raw, dut_text, source, cases=CASES)


def run_pulse(bench_text, bench_source, dut, corner, folder):
    """Run the synapse's pulse bench with the study's levels through the engine."""
    parameters = engine.bench_parameters("pulse", pulse, {}, "study")
    conditions = engine.conditions_for(pulse, corner["name"], corner["vdd"], corner["temp"], parameters)
    return engine.characterize("pulse", LevelBench, conditions, headers.header(corner), dut, folder,
                               bench_text=bench_text, bench_source=bench_source)


def run_dac(bench_text, bench_source, dut, corner, folder):
    """Run the synapse's dac bench through the engine, with out held at the bench's default vmem."""
    parameters = engine.bench_parameters("dac", dac, {}, "study")
    conditions = engine.conditions_for(dac, corner["name"], corner["vdd"], corner["temp"], parameters)
    return engine.characterize("dac", dac, conditions, headers.header(corner), dut, folder,
                               bench_text=bench_text, bench_source=bench_source)


def largest_error(errors):
    """The case and error of largest magnitude, with its sign; the first such case on a tie."""
    if not errors:
        raise StudyError("no steady error to pick the largest from")
    for case, value in errors.items():
        if not math.isfinite(value):
            raise StudyError(f"the steady error of {case} is {value}")
    case = max(errors, key=lambda name: abs(errors[name]))
    return case, errors[case]


def case_label(case):
    level, code = case.split("_c")
    return f"code {int(code)} at {int(LEVELS[level]) / 10:.1f} V"


def summary(linearity, figures):
    """One table row's values from a variant's dac and pulse figures at one corner."""
    steady = {case: figures[f"charge_error_lsb_{case}"] for case in CASES}
    case, value = largest_error(steady)
    return {
        "lsb_na": linearity["lsb_na"],
        "steady": [steady[f"{level}_c15"] for level in LEVELS],
        "largest": (case, value),
        "first": figures["first_charge_error_lsb_v01_c15"],
    }


# Table

CAPTION = "Charge error of a pulse in LSB, in steady operation unless marked first pulse"
COLUMNS = ["Variant", "Corner", "LSB (nA)", "Code 15, 0.1 V", "Code 15, 0.6 V", "Code 15, 1.1 V", "Largest of nine",
           "First pulse, code 15, 0.1 V"]


def cells(letter, name, corner, row):
    case, value = row["largest"]
    return [f"{letter}: {name}", corner, f"{row['lsb_na']:.2f}", *(f"{error:+.3f}" for error in row["steady"]),
            f"{value:+.3f}, {case_label(case)}", f"{row['first']:+.3f}"]


def rst_table(rows, netlist):
    return tables.rst_table(COLUMNS, rows, CAPTION, [f"Written by studies/synapse_sizing.py from {netlist}."])


def shown(path):
    return tables.shown(path, ROOT)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the synapse sizing variants at every corner.")
    parser.add_argument("--dut", default=str(ROOT / NETLIST), help="schematic netlist of the synapse")
    parser.add_argument("--out", default=str(ROOT / FOLDER), help="folder for the variants' netlists and runs")
    parser.add_argument("--table", default=str(ROOT / TABLE), help="reStructuredText table to write")
    parser.add_argument("--variants", default="".join(letter for letter, _, _ in VARIANTS),
                        help="letters of the variants to run, such as ae")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--workers", type=int, default=WORKERS, help=f"parallel ngspice runs, at most {WORKERS}")
    args = parser.parse_args(argv)
    dut, out, table = Path(args.dut).resolve(), Path(args.out).resolve(), Path(args.table).resolve()

    # Run from the top of the work tree, where the engine finds the limits file and the study finds its benches
    os.chdir(ROOT)
    try:
        if not 1 <= args.workers <= WORKERS:
            raise StudyError(f"--workers {args.workers}: give 1 to {WORKERS}")
        if not dut.is_file():
            raise StudyError(f"{dut}: the synapse netlist is missing; run make layout first")
        for bench in (DAC_BENCH, PULSE_BENCH):
            if not bench.is_file():
                raise StudyError(f"{bench}: the study's bench on the synapse is missing")
        known = {letter: name for letter, name, _ in VARIANTS}
        for letter in args.variants:
            if letter not in known:
                raise StudyError(f"--variants: no variant {letter}")
        corners = headers.corners()
        for name in args.corners:
            if name not in corners:
                raise StudyError(f"--corners: no corner {name} in {headers.LIMITS}")

        # Write every netlist first, so that a rewrite that fails stops the study before any run
        out.mkdir(parents=True, exist_ok=True)
        dac_text = DAC_BENCH.read_text()
        bench_text = levels_bench(PULSE_BENCH.read_text(), str(PULSE_BENCH))
        bench_path = out / "pulse_levels.spice"
        bench_path.write_text(bench_text)
        drawn = dut.read_text()
        netlists = {}
        for letter in args.variants:
            netlists[letter] = out / f"variant_{letter}.spice"
            netlists[letter].write_text(variant_netlist(drawn, letter, str(dut)))
            print(f"synapse_sizing: wrote {shown(netlists[letter])} for variant {letter}: {known[letter]}", flush=True)
    except (StudyError, EngineError) as error:
        print(f"synapse_sizing: FAIL {error}", file=sys.stderr, flush=True)
        return 1

    # Run each variant, corner and bench in a folder of its own
    jobs = [(letter, corner, bench) for letter in args.variants for corner in args.corners
            for bench in ("dac", "pulse")]
    print(f"synapse_sizing: {len(jobs)} runs on {args.workers} workers", flush=True)
    begin = time.monotonic()

    def run(job):
        letter, corner, bench = job
        folder = out / f"{letter}_{corner}_{bench}"
        start = time.monotonic()
        if bench == "dac":
            figures = run_dac(dac_text, str(DAC_BENCH), netlists[letter], corners[corner], folder)
            told = f"lsb_na {figures['lsb_na']:.2f}"
        else:
            figures = run_pulse(bench_text, str(bench_path), netlists[letter], corners[corner], folder)
            told = f"charge_error_lsb {figures['charge_error_lsb']:+.3f}"
        print(f"synapse_sizing: variant {letter} at {corner}, {bench}: {told} in {time.monotonic() - start:.0f} s",
              flush=True)
        return figures

    with ThreadPoolExecutor(args.workers) as pool:
        futures = {pool.submit(run, job): job for job in jobs}
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in done if future.exception() is not None]
        if failed:
            pool.shutdown(cancel_futures=True)
            letter, corner, bench = futures[failed[0]]
            print(f"synapse_sizing: FAIL variant {letter} at {corner}, {bench}: {failed[0].exception()}",
                  file=sys.stderr, flush=True)
            return 1
        results = {futures[future]: future.result() for future in done}
    print(f"synapse_sizing: {len(jobs)} runs took {time.monotonic() - begin:.0f} s", flush=True)

    # Tabulate
    try:
        rows = []
        for letter in args.variants:
            for corner in args.corners:
                row = summary(results[(letter, corner, "dac")], results[(letter, corner, "pulse")])
                rows.append(cells(letter, known[letter], corner, row))
    except (StudyError, KeyError) as error:
        print(f"synapse_sizing: FAIL {error}", file=sys.stderr, flush=True)
        return 1
    print(CAPTION, flush=True)
    print(tables.text_table(COLUMNS, rows), flush=True)
    table.write_text(rst_table(rows, shown(dut)))
    print(f"synapse_sizing: wrote {shown(table)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
