"""Pulse bench time step."""

import argparse
import math
import os
import re
import sys
import threading
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path
from typing import NamedTuple

from regsyn import tables
from regsyn.char import EngineError
from regsyn.char import __main__ as engine
from regsyn.char import header as headers

ROOT = Path(__file__).resolve().parent.parent
NETLIST = Path("build/netlist/neuron.spice")
PULSE_BENCH = Path("build/benches/pulse.spice")
FOLDER = Path("build/studies/pulse_time_step")
# Write a table of its own for the neuron, and leave the synapse's tables as the records of their runs.
TABLE = Path("studies/pulse_time_step_neuron.rst")
WORKERS = 3


pulse = engine.load_bench("pulse", ROOT / "benches")


PRINT_LOCK = threading.Lock()


def report(message):
    """Print one line of progress whole, as the workers print at once."""
    with PRINT_LOCK:
        print(f"pulse_time_step: {message}", flush=True)


class StudyError(Exception):
    """A variant could not be written, run or read."""


class Variant(NamedTuple):
    """An integration method, and the maximum steps of the run with the pulses and of the run with pre low."""

    name: str
    label: str
    method: str
    pulse_step: str
    low_step: str


# Variants, slowest first, so that the longest runs start at once
VARIANTS = [
    Variant("trap_5n", "trap, 5 ns", "trap", "5n", "1u"),
    Variant("trap_10n", "trap, 10 ns", "trap", "10n", "1u"),
    Variant("trap_20n", "trap, 20 ns", "trap", "20n", "1u"),
    Variant("gear_10n", "gear, 10 ns", "gear", "10n", "1u"),
    Variant("gear_20n", "gear, 20 ns", "gear", "20n", "1u"),
    Variant("gear_20n_low_20n", "gear, 20 ns, pre low at 20 ns", "gear", "20n", "20n"),
]
REFERENCE = "trap_5n"
BUILT = "gear_20n"

# The bench's lines that a variant rewrites: the option line's method and each run's step
METHOD = re.compile(r"^([ \t]*\.option\b.*\bmethod[ \t]*=[ \t]*)(\w+)(.*)$", re.M | re.I)
PULSE_STEP = re.compile(r"^([ \t]*set run = pulse[ \t]*\n[ \t]*set step = )(\S+)([ \t]*)$", re.M)
LOW_STEP = re.compile(r"^([ \t]*set run = low[ \t]*\n[ \t]*set step = )(\S+)([ \t]*)$", re.M)
TRANSIENT = re.compile(r"^[ \t]*tran\b.*$", re.M | re.I)


# Bench variants


def rewrite(text, pattern, value, what, source):
    """Replace the value on the one line that a pattern finds; fail unless it finds exactly one."""
    found = len(pattern.findall(text))
    if found != 1:
        raise StudyError(f"{source}: {what} appears {found} times, not once")
    return pattern.sub(lambda match: match.group(1) + value + match.group(3), text)


def check_transient(text, source):
    """Fail unless the bench has one transient and it takes its maximum step from $step."""
    found = TRANSIENT.findall(text)
    if len(found) != 1:
        raise StudyError(f"{source}: the bench has {len(found)} tran lines, not one")
    if found[0].split()[-1] != "$step":
        raise StudyError(f"{source}: the tran line does not end in $step: {found[0].strip()}")


def variant_bench(text, variant, source):
    """The pulse bench with a variant's method and maximum steps."""
    check_transient(text, source)
    text = rewrite(text, METHOD, variant.method, "the .option line with method=", source)
    text = rewrite(text, PULSE_STEP, variant.pulse_step, "the step of the run with the pulses", source)
    return rewrite(text, LOW_STEP, variant.low_step, "the step of the run with pre low", source)


# Figures


def figure(figures, name, source):
    """One figure, checked."""
    value = figures.get(name)
    if value is None:
        raise StudyError(f"{source}: no figure {name}")
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{source}: figure {name} is {value!r}, not a finite number")
    return value


def steady_errors(figures, source):
    """Each case's steady error in LSB."""
    return {case: figure(figures, f"charge_error_lsb_{case}", source) for case in pulse.CASES}


def largest_difference(errors, reference):
    """The case and difference of largest magnitude, with its sign, of errors less reference; the first on a tie."""
    if not reference:
        raise StudyError("no reference case to compare with")
    if set(errors) != set(reference):
        raise StudyError(f"the cases {', '.join(sorted(errors))} are not the reference's "
                         f"{', '.join(sorted(reference))}")
    differences = {case: errors[case] - reference[case] for case in reference}
    for case, value in differences.items():
        if not math.isfinite(value):
            raise StudyError(f"the difference of {case} is {value}")
    case = max(differences, key=lambda name: abs(differences[name]))
    return case, differences[case]


def case_label(case):
    level, code = pulse.case_parts(case, "study")
    return f"code {code} at {pulse.LEVELS[level]:.1f} V"


def case_heading(case):
    level, code = pulse.case_parts(case, "study")
    return f"Code {code}, {pulse.LEVELS[level]:.1f} V"


# Runs


def run_variant(bench_text, variant, dut, corner, folder):
    """Run one variant through the engine; return its figures and the seconds the run took."""
    parameters = engine.bench_parameters("pulse", pulse, {}, "study")
    conditions = engine.conditions_for(pulse, corner["name"], corner["vdd"], corner["temp"], parameters)
    start = time.monotonic()
    figures = engine.characterize("pulse", pulse, conditions, headers.header(corner), dut, folder,
                                  bench_text=bench_text, bench_source=f"{PULSE_BENCH} as {variant.name}")
    return figures, time.monotonic() - start


# Table

COLUMNS = ["Variant", *(case_heading(case) for case in pulse.CASES), "Largest from trap, 5 ns",
           "Largest from gear, 20 ns", "First pulse, code 15, 0.1 V", "Run (s)"]


def difference_cell(errors, reference, same):
    """A difference column's cell: the largest difference and its case, or what the row is to that column."""
    if same:
        return same
    case, value = largest_difference(errors, reference)
    return f"{value:+.4f}, {case_label(case)}"


def rows(results):
    """One row a variant, in the order of VARIANTS."""
    missing = [variant.label for variant in VARIANTS if variant.name not in results]
    if missing:
        raise StudyError(f"no result for {', '.join(missing)}")
    reference = results[REFERENCE]["steady"]
    built = results[BUILT]["steady"]
    lines = []
    for variant in VARIANTS:
        result = results[variant.name]
        steady = result["steady"]
        lines.append([variant.label, *(f"{steady[case]:+.4f}" for case in pulse.CASES),
                      difference_cell(steady, reference, "reference" if variant.name == REFERENCE else ""),
                      difference_cell(steady, built, "as built" if variant.name == BUILT else ""),
                      f"{result['first']:+.4f}", f"{result['seconds']:.0f}"])
    return lines


def caption(dut, corner):
    return f"Steady charge error of a pulse in LSB on {dut} at {corner}, by integration method and maximum step"


def rst_table(lines, dut, corner, option):
    notes = [f"Written by studies/pulse_time_step.py from {PULSE_BENCH} and {dut}.",
             f"Each variant rewrites the method of '{option}' and the maximum step of each run."]
    return tables.rst_table(COLUMNS, lines, caption(dut, corner), notes)


def shown(path):
    return tables.shown(path, ROOT)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the pulse bench with each integration method and time step.")
    parser.add_argument("--dut", help=f"neuron netlist; default {NETLIST}")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--table", help=f"reStructuredText table to write; default {TABLE}, and required with --dut")
    parser.add_argument("--out", default=str(ROOT / FOLDER), help="folder for the runs")
    parser.add_argument("--workers", type=int, default=WORKERS, help=f"parallel ngspice runs, at most {WORKERS}")
    args = parser.parse_args(argv)

    # Read every input before any run, so that a bad one stops the study at once
    try:
        if args.dut is not None and args.table is None:
            raise StudyError("--table: name the table to write when --dut names a netlist")
        if not 1 <= args.workers <= WORKERS:
            raise StudyError(f"--workers {args.workers}: give 1 to {WORKERS}")
        dut = Path(args.dut).resolve() if args.dut else ROOT / NETLIST
        table = Path(args.table).resolve() if args.table else ROOT / TABLE
        out = Path(args.out).resolve()

        # Run from the top of the work tree, where the engine finds the limits file
        os.chdir(ROOT)
        if not dut.is_file():
            raise StudyError(f"{dut}: the neuron netlist is missing; write it with xschem_netlist('xschem/neuron.sch', "
                             "'build/netlist', subcircuit=True) from regsyn.char.netlist")
        if not PULSE_BENCH.is_file():
            raise StudyError(f"{PULSE_BENCH}: the pulse bench is not netlisted")
        corner = headers.corners().get(args.corner)
        if corner is None:
            raise StudyError(f"--corner: no corner {args.corner} in {headers.LIMITS}")
        built = PULSE_BENCH.read_text()
        benches = {variant.name: variant_bench(built, variant, str(PULSE_BENCH)) for variant in VARIANTS}
        if benches[BUILT] != built:
            raise StudyError(f"{PULSE_BENCH}: the bench as built is not {BUILT}")
        option = METHOD.search(built).group(0).strip()

        # Copy the DUT once, so that every variant runs on the same netlist while the build goes on
        out.mkdir(parents=True, exist_ok=True)
        snapshot = out / f"{dut.parent.name}_{dut.stem}.spice"
        snapshot.write_text(dut.read_text())
    except (StudyError, EngineError, OSError) as error:
        print(f"pulse_time_step: FAIL {error}", file=sys.stderr, flush=True)
        return 1

    # Run each variant in a folder of its own
    print(f"pulse_time_step: {len(VARIANTS)} variants of {PULSE_BENCH} on {shown(dut)}, copied to {shown(snapshot)}, "
          f"at {args.corner} on {args.workers} workers", flush=True)
    begin = time.monotonic()

    def run(variant):
        folder = out / f"{dut.parent.name}_{args.corner}_{variant.name}"
        report(f"{variant.label}: running in {shown(folder)}")
        figures, seconds = run_variant(benches[variant.name], variant, snapshot, corner, folder)
        source = str(folder / "run.out")
        result = {"steady": steady_errors(figures, source),
                  "first": figure(figures, "first_charge_error_lsb_v01_c15", source), "seconds": seconds}
        steady = " ".join(f"{case} {value:+.4f}" for case, value in result["steady"].items())
        report(f"{variant.label}: steady {steady}; first pulse v01_c15 {result['first']:+.4f}; {seconds:.0f} s")
        return result

    with ThreadPoolExecutor(args.workers) as pool:
        futures = {pool.submit(run, variant): variant for variant in VARIANTS}
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in done if future.exception() is not None]
        if failed:
            pool.shutdown(cancel_futures=True)
            print(f"pulse_time_step: FAIL {futures[failed[0]].label}: {failed[0].exception()}", file=sys.stderr,
                  flush=True)
            return 1
        results = {futures[future].name: future.result() for future in done}
    print(f"pulse_time_step: {len(VARIANTS)} runs took {time.monotonic() - begin:.0f} s", flush=True)

    # Tabulate
    try:
        lines = rows(results)
    except StudyError as error:
        print(f"pulse_time_step: FAIL {error}", file=sys.stderr, flush=True)
        return 1
    print(caption(shown(dut), args.corner), flush=True)
    print(tables.text_table(COLUMNS, lines), flush=True)
    table.write_text(rst_table(lines, shown(dut), args.corner, option))
    print(f"pulse_time_step: wrote {shown(table)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
