"""ngspice runs and their printed values."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from regsyn.char import EngineError

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FATAL = re.compile(r"^\s*(error|fatal)\b|could not find a valid modelname|timestep too small|"
                   r"singular matrix|no such vector|simulation\(s\) aborted|"
                   r"d_cosim failed to load|cannot open shared library|mismatched XSPICE/co-simulator|"
                   r"duplicate value \d+ in cm_irreversible", re.I | re.M)

# ngspice's reports on the homotopies of an operating point
STEPPING = re.compile(r"\b(gmin|source) stepping\b", re.I)
OUTCOME = re.compile(r"\bstepping (failed|completed)\b", re.I)
SOURCE_FAILED = re.compile(r"\bsource stepping failed\b", re.I)
TRANSIENT_OP = re.compile(r"\btransient op\b", re.I)

# A safety net only: every bench caps its own transient length.
RUN_TIMEOUT = 1800


def spice_init(folder, models):
    """Write the kit's ngspice start-up with one thread into a run folder, and return the folder.

    The kit asks for ngbehavior=hsa, which changes how W and nf combine and how mismatch draws
    fall, so a run without it disagrees with signoff's runs of the same deck and seed.
    """
    kit = Path(models) / "spinit"
    if not kit.is_file():
        raise EngineError(f"{kit}: the kit's ngspice start-up file is missing")
    lines = [line for line in kit.read_text().splitlines() if line.strip() and not line.startswith("*")]
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / ".spiceinit").write_text("\n".join(["set num_threads=1"] + lines) + "\n")
    return Path(folder).resolve()


def operating_point_failure(output):
    """ngspice's lines that tell of an operating point it did not converge, or an empty list.

    When Newton fails, ngspice tries gmin stepping and then source stepping, and when both fail it
    runs a transient op and goes on from wherever that ends, with no error. So a failed source stepping,
    any transient op, or a stepping whose last report is not completed, each fails the run.
    """
    told = []
    gave_up = False
    settled = True
    for line in output.splitlines():
        text = line.strip()

        # Keep every line after ngspice gave up its homotopies
        if TRANSIENT_OP.search(text) or SOURCE_FAILED.search(text):
            told.append(text)
            gave_up = True
            continue
        if not STEPPING.search(text):
            continue

        # Track the last stepping, and forget a failure that a later stepping settled
        outcome = OUTCOME.search(text)
        settled = bool(outcome) and outcome.group(1).lower() == "completed"
        if not settled:
            told.append(text)
        elif not gave_up:
            told = []
    return told if gave_up or not settled else []


def run_ngspice(deck, folder, init=None, label=None):
    """Run one deck in batch mode with one thread in a folder of its own; return what ngspice printed.

    init names the folder of the .spiceinit to use; without it the caller's environment decides,
    which in sign-off mode is signoff's. label, such as the bench and corner, leads every failure's message.
    """
    if shutil.which("ngspice") is None:
        raise EngineError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.sp"
    path.write_text(deck)
    env = {**os.environ, "OMP_NUM_THREADS": "1"}
    if init is not None:
        env["SPICE_USERINIT_DIR"] = str(init)
    where = f"{label} in {path}" if label else str(path)
    try:
        result = subprocess.run(["ngspice", "-b", str(path.resolve())], cwd=folder, capture_output=True,
                                text=True, env=env, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise EngineError(f"{where}: ngspice ran past {RUN_TIMEOUT} s") from None
    output = result.stdout + result.stderr
    (folder / "run.out").write_text(output)

    # Check the operating point first, because whatever fails after it follows from it
    told = operating_point_failure(output)
    if told:
        raise EngineError(f"{where}: ngspice's operating point did not converge: {' | '.join(told)}; "
                          f"see {folder / 'run.out'}")
    if result.returncode != 0:
        raise EngineError(f"{where}: ngspice exited {result.returncode}; see {folder / 'run.out'}")
    fatal = FATAL.search(output)
    if fatal:
        line = output[fatal.start():].splitlines()[0].strip()
        raise EngineError(f"{where}: ngspice failed: {line}")
    return output


def parse_values(output, names, source, optional=()):
    """Pick the named values from 'name = value' lines; each must appear, once, as a finite number.

    A name in optional is picked the same way when it is printed, and left out when it is not, for a value that a
    bench prints only when what it measures came, such as a first spike.
    """
    found = {}
    for line in output.splitlines():
        match = VALUE.match(line)
        if not match or (match.group(1) not in names and match.group(1) not in optional):
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise EngineError(f"{source}: {name} is printed as {text!r}, not a number") from None
        if not math.isfinite(value):
            raise EngineError(f"{source}: {name} is {text}")
        if name in found and found[name] != value:
            raise EngineError(f"{source}: {name} is printed twice, as {found[name]} and {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise EngineError(f"{source}: ngspice printed no {', '.join(missing)}")
    return found
