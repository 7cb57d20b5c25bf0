"""Datasheet sources."""

import csv
import hashlib
import json
import math
import re
import tomllib
from pathlib import Path

from regsyn.char import EngineError
from regsyn.char.run import parse_values
from regsyn.datasheet import DatasheetError


def need(path, remedy):
    """The path of a source file, or a failure that names it and says how to make it."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; {remedy}")
    return path


def finite(text, place):
    """A number read from a source, or a failure that names where it stands."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{place} reads {text!r}, not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{place} reads {text}, not a finite number")
    return value


# Specification

def read_spec(config):
    """The corners and every [[spec]] row of a sign-off configuration and the files it includes, rows in order, each
    with its origin: the specification for an included row, the project for the configuration's own."""
    config = need(config, "it is the neuron's sign-off configuration")
    corners, rows = [], []
    for path in [config.parent.parent / include for include in includes(config)] + [config]:
        data = toml(path)
        corners += data.get("corner", [])

        # Tell the specification's rows, in the included limits, from the project's own
        origin = "project" if path == config else "specification"
        rows += [{**row, "origin": origin} for row in data.get("spec", [])]
    if not corners:
        raise DatasheetError(f"{config}: no [[corner]] in it or its includes")
    names = [row.get("name") for row in rows]
    for row in rows:
        for key in ("name", "figure", "about"):
            if not row.get(key):
                raise DatasheetError(f"{config}: a [[spec]] row has no {key}: {row}")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise DatasheetError(f"{config}: rows named twice: {', '.join(repeated)}")
    return {corner["name"]: corner for corner in corners}, rows


def includes(config):
    found = toml(config).get("include", [])
    return [found] if isinstance(found, str) else list(found)


def toml(path):
    path = need(path, "it is part of the sign-off configuration")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


# Sign-off tables

def read_values(path):
    """Every value of signoff's spec/values.csv as {row: [(where, value, unit)]}, in the file's order."""
    path = need(path, "run make signoff-neuron first")
    values = {}
    with open(path, newline="") as table:
        reader = csv.DictReader(table)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: no row, where, value and unit columns")
        for line, entry in enumerate(reader, 2):
            if None in entry.values() or None in entry:
                raise DatasheetError(f"{path}:{line}: the line does not have the header's columns")
            value = finite(entry["value"], f"{path}:{line}: row {entry['row']} at {entry['where']}")
            values.setdefault(entry["row"], []).append((entry["where"], value, entry["unit"]))
    if not values:
        raise DatasheetError(f"{path}: no value in it")
    return values


def read_statuses(path):
    """The status of every row of signoff's spec/table.md, by the row's text."""
    path = need(path, "run make signoff-neuron first")
    statuses = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("|") or line.startswith("|---") or line.startswith("| Row |"):
            continue
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8:
            raise DatasheetError(f"{path}:{number}: {len(cells)} cells where the table has 8: {line}")
        statuses[cells[0]] = cells[7]
    if not statuses:
        raise DatasheetError(f"{path}: no row in it")
    return statuses


def read_report(path):
    """signoff's report.json, with its verdict and figures checked to be there."""
    path = need(path, "run make signoff-neuron first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for key in ("verdict", "figures", "checks"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key} in it")
    return report


def report_figure(report, name, source):
    if name not in report["figures"]:
        raise DatasheetError(f"{source}: no figure {name}")
    return finite(report["figures"][name], f"{source}: figure {name}")


def read_record(path, report_path):
    """The recorded run: command, commit, changed files, start and verdict line, for the report beside it."""
    path = need(path, "run make signoff-neuron, which runs signoff run signoff/neuron.toml and records the run")
    record = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        key, separator, value = line.partition(" = ")
        if not separator:
            raise DatasheetError(f"{path}:{number}: not a 'key = value' line: {line}")
        record[key] = value.strip()
    for key in ("command", "commit", "changed files", "started", "verdict", "report"):
        if not record.get(key) or record[key] == "none":
            raise DatasheetError(f"{path}: no {key} in the record")
    if not record["changed files"].isdigit():
        raise DatasheetError(f"{path}: the count of changed files is {record['changed files']!r}, not a whole number")
    if not record["verdict"].startswith("SIGNOFF "):
        raise DatasheetError(f"{path}: the verdict line is {record['verdict']!r}, not signoff's last line")
    digest = hashlib.sha256(Path(report_path).read_bytes()).hexdigest()
    if record["report"] != digest:
        raise DatasheetError(f"{path} records another run than {report_path}; run make signoff-neuron again")
    return record


# Figures that the engine printed in a run folder

def read_printed(folder, names):
    """The named figures that the engine printed in one run folder's command.log."""
    log = need(Path(folder) / "command.log", "the sign-off run did not make this run folder")
    try:
        return parse_values(log.read_text(), names, str(log))
    except EngineError as error:
        raise DatasheetError(str(error)) from None


def sample_folders(bench_folder, corner, samples):
    """The run folders of a corner's samples, 1 to samples, each checked to be there."""
    folders = [Path(bench_folder) / f"{corner}_sample_{index}" for index in range(1, samples + 1)]
    for folder in folders:
        if not folder.is_dir():
            raise DatasheetError(f"{folder} is missing; the sign-off run did not make sample {folder.name}")
    return folders


# Views and lists

def read_lef(path, macro):
    """The size of a LEF macro and each pin's direction, use, layer and first rectangle, in the LEF's order."""
    path = need(path, "run make lef first")
    text = path.read_text()
    block = re.search(rf"^MACRO {re.escape(macro)}\n(.*?)^END {re.escape(macro)}\n", text, re.M | re.S)
    if not block:
        raise DatasheetError(f"{path}: no MACRO {macro}")
    size = re.search(r"^\s*SIZE ([\d.]+) BY ([\d.]+) ;", block.group(1), re.M)
    if not size:
        raise DatasheetError(f"{path}: MACRO {macro} has no SIZE")
    pins = []
    for match in re.finditer(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\n", block.group(1), re.M | re.S):
        name, body = match.groups()
        fields = {key: re.search(rf"^\s*{key} (\S+) ;", body, re.M) for key in ("DIRECTION", "USE", "LAYER")}
        rect = re.search(r"^\s*RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+) ;", body, re.M)
        missing = [key for key, found in fields.items() if not found] + ([] if rect else ["RECT"])
        if missing:
            raise DatasheetError(f"{path}: pin {name} has no {', '.join(missing)}")
        pins.append({"name": name, "direction": fields["DIRECTION"].group(1).lower(),
                     "use": fields["USE"].group(1).lower(), "layer": fields["LAYER"].group(1),
                     "rect": [float(value) for value in rect.groups()]})
    if not pins:
        raise DatasheetError(f"{path}: MACRO {macro} has no PIN")
    return (float(size.group(1)), float(size.group(2))), pins


def read_pending(path):
    """signoff/pending as it stands, and its rows as {key: reason}."""
    path = need(path, "it is the project's list of open items")
    text = path.read_text()
    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path}:{number}: a row without a reason: {line}")
        rows[key] = reason.strip()
    return text, rows
