"""Neuron datasheet generator."""

import argparse
import math
import re
import sys
from pathlib import Path

import jinja2

from regsyn import crossings
from regsyn.char import EngineError
from regsyn.char.__main__ import load_bench
from regsyn.char.figures import number as spice_number
from regsyn.datasheet import DatasheetError, figures, plots, sources
from regsyn.datasheet.figures import in_unit, limit_text, plain, shown

CONFIG = Path("signoff/neuron.toml")
RUN = Path("build/signoff/neuron")
RECORD = Path("build/signoff/neuron.run")
LEF = Path("build/lef/neuron.lef")
FLOORPLAN = Path("doc/neuron_floorplan.png")
PENDING = Path("signoff/pending")
RATE_NETLIST = Path("build/benches/rate.spice")
SCHEMATIC = Path("xschem/neuron.sch")
TEMPLATE = Path(__file__).with_name("neuron.md.j2")
OUT = Path("build/datasheet")

# The bench whose sources set the operating point of every neuron bench
CONDITIONS_BENCH = "rate"

# What each pin does, in words
FUNCTIONS = {
    "vdd": "supply",
    "vss": "ground, the only net that taps the substrate",
    "ibias": "bias current sunk into the cell, input of the reference mirror",
    "ileak": "leak current sunk into the cell and mirrored out of vmem; 0 A turns the leak off",
    "vth": "firing threshold",
    "vmem": "membrane node, where an input current is injected or the membrane is read",
    "w3": "weight bit 3, the most significant",
    "w2": "weight bit 2",
    "w1": "weight bit 1",
    "w0": "weight bit 0, the least significant",
    "pre": "presynaptic pulse; while high, the weight's current flows onto vmem",
    "spike": "spike pulse, driven from the reset through a CMOS buffer",
}


class Run:
    """The recorded sign-off run and every table it wrote."""

    def __init__(self, config=CONFIG, run=RUN, record=RECORD):
        self.config = Path(config)
        self.folder = Path(run)
        self.corners, self.rows = sources.read_spec(self.config)
        self.report_path = self.folder / "report.json"
        self.report = sources.read_report(self.report_path)
        self.record = sources.read_record(record, self.report_path)
        self.values_path = self.folder / "spec" / "values.csv"
        self.values = sources.read_values(self.values_path)
        self.statuses = sources.read_statuses(self.folder / "spec" / "table.md")
        self.by_name = {row["name"]: row for row in self.rows}

        # Take the limits' first corner as the nominal one, which the features name
        self.nominal = next(iter(self.corners))

    @property
    def name(self):
        """The run as each table's caption names it."""
        changed = int(self.record["changed files"])
        tree = f" with {changed} changed files" if changed else ""
        return f"`{self.record['command']}` at commit {self.record['commit'][:10]}{tree}, {self.record['started']}"

    def row(self, name):
        if name not in self.by_name:
            raise DatasheetError(f"{self.config}: no [[spec]] row named {name}")
        return self.by_name[name]

    def row_values(self, name):
        """Every value of a row as (where, value), failing when the table holds none."""
        self.row(name)
        if name not in self.values:
            raise DatasheetError(f"{self.values_path}: no value of row {name}")
        return [(where, value) for where, value, _ in self.values[name]]

    def at(self, name, corner, conditions=""):
        """The one value of a row at a corner, under conditions such as 'temp=-40 vdd=3.0'."""
        place = f"{corner} {conditions}".strip()
        found = [value for where, value in self.row_values(name) if where.split(",")[0].strip() == place]
        if len(found) != 1:
            raise DatasheetError(f"{self.values_path}: {len(found) or 'no'} values of row {name} at {place}, "
                                 f"where one is needed")
        return found[0]

    def status(self, row):
        if row["about"] not in self.statuses:
            raise DatasheetError(f"{self.folder / 'spec' / 'table.md'}: no line for row {row['name']}")
        return self.statuses[row["about"]]

    def figure(self, name):
        return sources.report_figure(self.report, name, self.report_path)

    def printed(self, bench, folder, names):
        return sources.read_printed(self.folder / "spec" / bench / folder, names)

    def samples(self, bench):
        """The corner of a bench's samples and their run folders, as many as its rows ask for."""
        rows = [row for row in self.rows if row.get("samples") and row["figure"].startswith(f"{bench}.")]
        counts = {row["samples"] for row in rows}
        if len(counts) != 1:
            raise DatasheetError(f"{self.config}: the rows of bench {bench} ask for {sorted(counts) or 'no'} samples")
        corners = {place_of(where)[0] for row in rows for where, _ in self.row_values(row["name"])}
        if len(corners) != 1:
            raise DatasheetError(f"{self.values_path}: the samples of bench {bench} stand at {sorted(corners)}, "
                                 f"where one corner is needed")
        corner = corners.pop()
        return corner, sources.sample_folders(self.folder / "spec" / bench, corner, counts.pop())


# Tables

def table(columns, rows, caption):
    return {"columns": columns, "rows": rows, "caption": caption}


def margin_text(row, values):
    """The margin of a row's worst value, or no limit."""
    least, most = row.get("min"), row.get("max")
    if least is None and most is None:
        return "no limit"
    value = figures.worst(values, least, most)
    return figures.margin_shown(figures.margin(value, least, most), row["unit"])


def place_of(where):
    """The corner and conditions of a where, as ('ff_hot', 'temp=-40 vdd=3.6')."""
    fields = where.split(",")[0].split()
    return (fields[0], " ".join(fields[1:])) if fields else ("", "")


def corner_cell(row, found):
    """One corner's value of a row: the value, its worst over several points, or their range without a limit."""
    unit, name = row.get("unit", ""), row["name"]
    if len(found) == 1 and not found[0][0]:
        return in_unit(found[0][1], unit, name)
    if row.get("min") is None and row.get("max") is None:
        low, high = min(value for _, value in found), max(value for _, value in found)
        if low == high:
            return in_unit(low, unit, name)
        return f"{in_unit(low, unit, name)} to {in_unit(high, unit, name)}"
    chosen = figures.worst([value for _, value in found], row.get("min"), row.get("max"))
    point = next(conditions for conditions, value in found if value == chosen)
    return f"{in_unit(chosen, unit, name)} at {point}" if point else in_unit(chosen, unit, name)


def characteristics(run, pending):
    """The rows of the specification and the project: those at each corner, those over samples, the layout's."""
    corners = list(run.corners)
    corner_rows, sample_rows, layout_rows, notes = [], [], [], []
    for row in run.rows:
        status = run.status(row)
        kind = f"{row['origin']}, stretch" if row.get("stretch") else row["origin"]
        unit = row.get("unit", "")
        quoted = pending_reason(pending, row["name"])
        if quoted:
            notes.append(f"`{row['name']}`, {status}: {quoted}")
        if row["name"] not in run.values:
            if not status.startswith("not measured"):
                raise DatasheetError(f"{run.values_path}: no value of row {row['name']}, which signoff reports as "
                                     f"{status}")
            if not quoted:
                raise DatasheetError(f"{PENDING}: no row gives the reason that {row['name']} is not measured")
            corner_rows.append([f"`{row['name']}`", row["about"], kind, limit_text(row), unit]
                               + ["not measured"] * len(corners) + ["not measured", status])
            continue
        found = run.row_values(row["name"])
        values = [value for _, value in found]
        if row.get("samples"):
            corner, _ = place_of(found[0][0])
            shown_values = " to ".join(in_unit(value, unit) for value in values)
            sample_rows.append([f"`{row['name']}`", row["about"], kind, limit_text(row), unit,
                                f"{row['statistic']} of {row['samples']} at {corner}", shown_values,
                                margin_text(row, values), status])
            continue
        if place_of(found[0][0])[0] not in corners:
            layout_rows.append([f"`{row['name']}`", row["about"], kind, limit_text(row), unit,
                                in_unit(values[0], unit), found[0][0], margin_text(row, values), status])
            continue
        cells = []
        for corner in corners:
            at_corner = [(place_of(where)[1], value) for where, value in found if place_of(where)[0] == corner]
            if at_corner:
                cells.append(corner_cell(row, at_corner))
            elif corner not in row.get("corners", corners):
                cells.append("not run")
                reason = row.get("reason", "the row names its corners")
                notes.append(f"`{row['name']}` is not run at {corner}: {reason}")
            else:
                raise DatasheetError(f"{run.values_path}: no value of row {row['name']} at {corner}")
        corner_rows.append([f"`{row['name']}`", row["about"], kind, limit_text(row), unit] + cells
                           + [margin_text(row, values), status])
    caption = f"From the sign-off run {run.name}."
    return {
        "corners": table(["Row", "Parameter", "Set by", "Limit", "Unit"] + corners + ["Margin", "Status"],
                         corner_rows, caption),
        "samples": table(["Row", "Parameter", "Set by", "Limit", "Unit", "Statistic", "Value", "Margin", "Status"],
                         sample_rows, caption),
        "layout": table(["Row", "Parameter", "Set by", "Limit", "Unit", "Value", "Where", "Margin", "Status"],
                        layout_rows, caption),
        "notes": notes,
    }


def pending_reason(pending, name):
    """The pending list's reason for a row, under any of the project's keys that end in its name."""
    for key, reason in pending.items():
        if key.split(":")[-1] == name:
            return reason
    return None


# Sections

def pins(run, lef_path, conditions):
    """The pin table from the LEF, with each pin's function and operating range."""
    size, found = sources.read_lef(lef_path, "neuron")
    ranges = pin_ranges(run, conditions)
    rows = []
    for pin in found:
        if pin["name"] not in FUNCTIONS:
            raise DatasheetError(f"{lef_path}: pin {pin['name']} has no function in the datasheet")
        x1, y1, x2, y2 = pin["rect"]
        rows.append([f"`{pin['name']}`", pin["direction"], pin["use"], FUNCTIONS[pin["name"]], pin["layer"],
                     f"{plain(round((x1 + x2) / 2, 4))}, {plain(round((y1 + y2) / 2, 4))}", ranges[pin["name"]]])
    missing = sorted(set(FUNCTIONS) - {pin["name"] for pin in found})
    if missing:
        raise DatasheetError(f"{lef_path}: no pin {', '.join(missing)}")
    layers = " and ".join(sorted({pin["layer"] for pin in found}))
    return size, layers, table(["Pin", "Direction", "Use", "Function", "Layer", "Centre (um)", "Operating range"],
                               rows, f"From {lef_path} and the benches of the sign-off run {run.name}.")


def bench_conditions(netlist):
    """The bias, leak, threshold and spike load of the neuron benches, from one bench's netlist, in SI."""
    path = sources.need(netlist, "run make benches first")
    text = path.read_text()
    patterns = {"ibias": r"^Ibias \S+ ibias DC (\S+)", "ileak": r"^Ileak \S+ ileak DC (\S+)",
                "load": r"^Cspike spike 0 (\S+)"}
    found = {}
    for key, pattern in patterns.items():
        match = re.search(pattern, text, re.M)
        if not match:
            raise DatasheetError(f"{path}: no line matches {pattern}")
        try:
            found[key] = spice_number(match.group(1))
        except EngineError as error:
            raise DatasheetError(f"{path}: {error}") from None
    found["vth"] = load_bench(CONDITIONS_BENCH).VTH
    return found


def pin_ranges(run, conditions):
    """Each pin's operating range in words, from the corners, the bench conditions and the rows that span them."""
    supplies = sorted({corner["vdd"] for corner in run.corners.values()})
    stretch_supply = sorted({float(row["at"]["vdd"]) for row in run.rows
                             if row.get("stretch") and isinstance(row.get("at", {}).get("vdd"), (int, float))})
    thresholds = sorted({float(value) for value in run.row("comparator_offset_vth")["at"]["vth"]}
                        | {conditions["vth"]})
    supply = f"{plain(supplies[0])} to {plain(supplies[-1])} V"
    if stretch_supply:
        supply += f", and {', '.join(plain(value) for value in stretch_supply)} V as a stretch goal"
    logic = "CMOS logic from vss to vdd, as every bench drives it"
    return {
        "vdd": supply,
        "vss": "0 V",
        "ibias": f"{plain(conditions['ibias'] * 1e6)} uA, as every table is measured",
        "ileak": f"{plain(conditions['ileak'] * 1e9)} nA nominal, 0 A turns the leak off",
        "vth": f"{plain(conditions['vth'])} V nominal; the comparator is measured from {plain(thresholds[0])} to "
               f"{plain(thresholds[-1])} V",
        "vmem": "vss to vth",
        "w3": logic, "w2": logic, "w1": logic, "w0": logic, "pre": logic,
        "spike": f"drives {plain(conditions['load'] * 1e15)} fF at most, the load on spike in every bench",
    }


def operating(run):
    corners = [[f"`{name}`", corner["process"], plain(corner["vdd"]), plain(corner["temp"]),
                corner.get("res", "nominal"), corner.get("cap", "nominal")] for name, corner in run.corners.items()]
    grid = run.row("static_current")["at"]
    return {"corners": table(["Corner", "Process", "vdd (V)", "Temperature (C)", "Resistors", "Capacitors"], corners,
                             f"From {CONFIG} and the locked limits it includes."),
            "temperatures": ", ".join(plain(value) for value in grid["temp"]),
            "supplies": ", ".join(plain(value) for value in grid["vdd"])}


def area(run, schematic=SCHEMATIC):
    """The neuron's area and its split by the blocks that its schematic places."""
    path = sources.need(schematic, "it is the neuron's schematic")
    placed = re.findall(r"^C \{(\w+)\.sym\}", path.read_text(), re.M)
    total = run.figure("neuron.area_um2")
    blocks = [name for name in placed if f"{name}.area_um2" in run.report["figures"]]
    if not blocks:
        raise DatasheetError(f"{path}: places no block with an area in {run.report_path}")
    rows, used = [], 0.0
    for name in blocks:
        value = run.figure(f"{name}.area_um2")
        used += value
        rows.append([f"`{name}`", shown(value), f"{100 * value / total:.1f} %"])
    rows.append(["routing and gaps between blocks", shown(total - used),
                 f"{100 * (total - used) / total:.1f} %"])
    rows.append(["`neuron`", shown(total), "100.0 %"])
    return total, table(["Block", "Area (um2)", "Share"], rows,
                        f"Bounding boxes with guard rings, from the sign-off run {run.name}.")


def dac(run, bench):
    """Each code's current, DNL and INL at each corner and over the samples, and the weight resolution."""
    corners = list(run.corners)
    codes = list(bench.CODES)
    current_names = [f"current_c{code:02d}_na" for code in codes]
    dnl_names = [f"dnl_c{code:02d}" for code in codes[1:]]
    inl_names = [f"inl_c{code:02d}" for code in codes[1:-1]]
    nominal = {corner: run.printed("dac", corner, current_names + dnl_names + inl_names) for corner in corners}
    sample_corner, folders = run.samples("dac")
    sampled = [run.printed("dac", folder.name, current_names) for folder in folders]
    currents = [[sample[name] for sample in sampled] for name in current_names]
    resolution = figures.weight_resolution(currents)

    # Currents by code
    rows = []
    for code, name, (mean, sigma) in zip(codes, current_names, resolution["bands"]):
        rows.append([str(code)] + [in_unit(nominal[corner][name], "nA") for corner in corners]
                    + [in_unit(value, "nA") for value in (mean, 3 * sigma)]
                    + [f"{in_unit(mean - 3 * sigma, 'nA')} to {in_unit(mean + 3 * sigma, 'nA')}"])
    currents_table = table(["Code"] + [f"{corner} (nA)" for corner in corners]
                           + [f"mean of {len(folders)} at {sample_corner} (nA)", "3 sigma (nA)", "band (nA)"], rows,
                           f"Current into vmem held at {plain(bench.PARAMETERS['vmem'])} V, with the leak mirror's "
                           f"draw, from the sign-off run {run.name}.")

    # Linearity by code
    rows = []
    for code in codes[1:]:
        dnl = f"dnl_c{code:02d}"
        inl = f"inl_c{code:02d}"
        dnl_band = " to ".join(in_unit(value, "LSB") for _, value in run.row_values(f"dac_{dnl}"))
        inl_cells = ([in_unit(nominal[corner][inl], "LSB") for corner in corners]
                     + [" to ".join(in_unit(value, "LSB") for _, value in run.row_values(f"dac_{inl}"))]
                     if inl in inl_names else ["0 by the endpoint fit"] * (len(corners) + 1))
        rows.append([str(code)] + [in_unit(nominal[corner][dnl], "LSB") for corner in corners] + [dnl_band]
                    + inl_cells)
    linearity = table(["Code"] + [f"DNL {corner}" for corner in corners] + [f"DNL mean +- 3 sigma at {sample_corner}"]
                      + [f"INL {corner}" for corner in corners] + [f"INL mean +- 3 sigma at {sample_corner}"], rows,
                      f"In LSB, DNL of the step into each code, from the sign-off run {run.name}.")

    # Resolution by step
    rows = [[f"{step['code'] - 1} to {step['code']}", f"{step['gap']:.1f}", shown(step["separation"], 3),
             "yes" if step["resolved"] else "no"] for step in resolution["steps"]]
    steps_table = table(["Step", "Gap between 3 sigma bands (nA)", "Separation (sigma)", "Resolved"], rows,
                        f"Over {len(folders)} samples at {sample_corner}, from the sign-off run {run.name}.")
    return {"currents": currents_table, "linearity": linearity, "steps": steps_table, "resolution": resolution,
            "least": resolution["least"], "samples": len(folders), "sample_corner": sample_corner, "codes": codes,
            "nominal": nominal, "sampled": currents,
            "bits": math.log2(len(codes)), "lsb": {corner: run.at("dac_lsb", corner) for corner in corners}}


def rates(run, bench):
    """The extracted neuron's and the model's rate at each input current and corner, the slopes and the energy."""
    corners = list(run.corners)
    rows, series = [], {}
    for case, current in bench.CURRENTS.items():
        cells = []
        for corner in corners:
            neuron = run.at(f"model_bench_neuron_{case}", corner)
            model = run.at(f"model_bench_model_{case}", corner)
            error = run.at(f"model_rate_{case}", corner)
            series.setdefault(corner, []).append((current, neuron, model))
            cells += [shown(neuron), shown(model), f"{error:+.2f}"]
        rows.append([current_text(current)] + cells)
    columns = ["Input"] + [f"{corner} {side}" for corner in corners
                           for side in ("extracted (kHz)", "model (kHz)", "error (%)")]
    rate_table = table(columns, rows, f"From the model bench of the sign-off run {run.name}.")

    rows = []
    for corner in corners:
        vdd = run.corners[corner]["vdd"]
        supply = run.at("supply_current_1ua", corner)
        rate = run.at("rate_1ua", corner)
        energy = figures.energy_per_spike(vdd, supply * 1e-6, rate * 1e3)
        rows.append([f"`{corner}`", plain(vdd), in_unit(supply, "uA", "supply_current_1ua"), shown(rate),
                     shown(energy * 1e12, figures.ENERGY_DIGITS)])
    energy_table = table(["Corner", "vdd (V)", "vdd current at 1 uA (uA)", "Rate at 1 uA (kHz)",
                          "Energy a spike (pJ)"], rows,
                         f"Energy a spike is vdd times the vdd current over the rate, from the sign-off run "
                         f"{run.name}.")
    rows = [[f"`{name}`", run.row(name)["about"], run.row(name).get("unit", "")]
            + [in_unit(run.at(name, corner), run.row(name).get("unit", "")) for corner in corners]
            for name in ("rate_slope_low", "rate_slope_high", "refractory", "rate_10na", "rate_100na", "rate_1ua")]
    rate_rows = table(["Row", "Parameter", "Unit"] + corners, rows,
                      f"From the rate bench of the sign-off run {run.name}.")
    return {"table": rate_table, "energy": energy_table, "rows": rate_rows, "series": series}


def comparator(run):
    corners = list(run.corners)
    sample_corner, folders = run.samples("comparator")
    offsets = [run.printed("comparator", folder.name, ["offset_mv"])["offset_mv"] for folder in folders]
    mean, sigma = figures.spread(offsets)
    # Sign-off runs the mirror over its samples alone, for the sigma row
    mirror_corner, mirror_folders = run.samples("mirror")
    errors = [run.printed("mirror", folder.name, ["error_pct"])["error_pct"] for folder in mirror_folders]
    mirror_mean, mirror_sigma = figures.spread(errors)
    mirror = [[f"{len(mirror_folders)} samples at {mirror_corner}"]
              + [in_unit(value, "%") for value in (mirror_mean, mirror_sigma, min(errors), max(errors))]]
    row = run.row("comparator_offset_3sigma")
    limits = [row[key] for key in ("min", "max") if row.get(key) is not None]
    return {"offsets": offsets, "mean": mean, "sigma": sigma, "samples": len(folders), "limits": limits,
            "offset_table": table(["Corner", "Offset without mismatch (mV)"],
                                  [[f"`{corner}`", in_unit(run.at("comparator_offset_nominal", corner), "mV")]
                                   for corner in corners]
                                  + [[f"{len(folders)} samples at {sample_corner}",
                                      f"mean {in_unit(mean, 'mV')}, sigma {in_unit(sigma, 'mV')}"]],
                                  f"From the comparator bench of the sign-off run {run.name}."),
            "mirror": table(["Run", "Mean (%)", "Sigma (%)", "Least (%)", "Greatest (%)"], mirror,
                            f"From the mirror bench of the sign-off run {run.name}.")}


def static(run):
    corners = list(run.corners)
    grid = run.row("static_current")["at"]
    rows = []
    for temp in grid["temp"]:
        for vdd in grid["vdd"]:
            conditions = f"temp={temp} vdd={vdd}"
            rows.append([plain(temp), plain(vdd)]
                        + [in_unit(run.at("static_current", corner, conditions), "uA") for corner in corners])
    return table(["Temperature (C)", "vdd (V)"] + [f"{corner} (uA)" for corner in corners], rows,
                 f"vdd current with the weights at 0 and no input, from the sign-off run {run.name}.")


def pulse(run, bench):
    corners = list(run.corners)
    names = [f"{prefix}charge_error_lsb_{case}" for prefix in ("", "first_") for case in bench.CASES]
    printed = {corner: run.printed("pulse", corner, names) for corner in corners}
    rows = []
    for case in bench.CASES:
        level, code = case.split("_")
        cells = [in_unit(printed[corner][f"{prefix}charge_error_lsb_{case}"], "LSB")
                 for prefix in ("", "first_") for corner in corners]
        rows.append([plain(bench.LEVELS[level]), str(int(code[1:]))] + cells)
    pulse_table = table(["vmem (V)", "Code"] + [f"steady {corner}" for corner in corners]
                        + [f"first {corner}" for corner in corners], rows,
                        f"Charge error in LSB, from the pulse bench of the sign-off run {run.name}.")
    rows = []
    for name in ("reset_residue", "vbp_kick", "kick_charge_difference", "spike_count_match", "spike_count_total",
                 "operation_5v0", "operation_5v0_total"):
        row = run.row(name)
        unit = row.get("unit", "")
        rows.append([f"`{name}`", row["about"], unit]
                    + [in_unit(run.at(name, corner, run_at(row)), unit) for corner in corners])
    reset_table = table(["Row", "Parameter", "Unit"] + corners, rows,
                        f"From the sign-off run {run.name}.")
    return {"pulse": pulse_table, "reset": reset_table}


def powerup(run, bench):
    """Each power-up case at each corner: the first spike after the ramp, the steady period, the first release of
    the reset and vmem as the ramp ends."""
    corners = list(run.corners)
    keys = ["first_spike_periods", "first_spike_us", "period_us", "release_us", "vmem_ramp_end"]
    names = [f"{key}_{case}" for case in bench.CASES for key in keys]
    printed = {corner: run.printed("powerup", corner, names) for corner in corners}
    rows = []
    for case in bench.CASES:
        start = "operating point" if bench.RAMPS[case] == 0 else "ramp from 0 V"
        for corner in corners:
            found = printed[corner]
            rows.append([current_text(bench.LEVELS[case] * 1e-6), start, corner,
                         in_unit(found[f"first_spike_periods_{case}"], "periods")]
                        + [shown(found[f"{key}_{case}"], 3) for key in keys[1:]])
    return table(["Input", "Supplies", "Corner", "First spike (periods)", "First spike (us)", "Period (us)",
                  "First release (us)", "vmem at ramp end (V)"], rows,
                 f"From the power-up bench of the sign-off run {run.name}.")


def crossings_section(config=CONFIG, path=crossings.TABLE):
    """The summary of the committed crossings table: each row's worst over the grid beside sign-off's worst."""
    try:
        rows, values = crossings.read_table(path, config)
    except crossings.CrossingsError as error:
        raise DatasheetError(str(error)) from None
    lines = crossings.summary(rows, values)
    cells = [[f"`{line['row']}`", line["limit"], line["grid_value"], line["grid_point"], line["grid_margin"],
              line["named_value"], line["named_point"], line["bounded"]] for line in lines]
    return table(["Row", "Limit", "Worst over the grid", "At", "Margin", "Worst at sign-off's points", "At",
                  "Bounded"], cells, f"From the committed `{path}`, which `make crossings` writes; "
                                     f"`doc/crossings.md` names its run.")


def run_at(row):
    """The conditions of a row with one point, as signoff writes them, such as 'vdd=5.0'."""
    return " ".join(f"{key}={value}" for key, value in row.get("at", {}).items())


def features(run, dac_section, rate_bench):
    """The figures of the features list."""
    corners = list(run.corners)
    lsb = dac_section["lsb"]
    model_errors = [value for case in load_bench("model").CURRENTS for _, value in run.row_values(f"model_rate_{case}")]
    static_values = [value for _, value in run.row_values("static_current")]
    cases = list(rate_bench.CURRENTS)
    low, high = cases[0], cases[-1]
    return {
        "bits": plain(dac_section["bits"]),
        "lsb": shown(lsb[run.nominal]),
        "lsb_range": f"{shown(min(lsb.values()))} to {shown(max(lsb.values()))}",
        "levels": dac_section["resolution"]["levels"],
        "resolution_bits": f"{dac_section['resolution']['bits']:.2f}",
        "least_separation": shown(dac_section["least"]["separation"], 3),
        "sigma_uncertainty": f"{100 / math.sqrt(2 * (dac_section['samples'] - 1)):.0f}",
        "rate_span": f"from {shown(run.at(f'rate_{low}', run.nominal))} kHz at "
                     f"{current_text(rate_bench.CURRENTS[low])} to {shown(run.at(f'rate_{high}', run.nominal))} kHz "
                     f"at {current_text(rate_bench.CURRENTS[high])}",
        "static": in_unit(max(static_values), "uA"),
        "model_error": f"{max(abs(value) for value in model_errors):.2f}",
        "nominal": run.nominal,
    }


def current_text(current):
    """A bench's input current in words, such as 10 nA or 1 uA."""
    return f"{plain(current * 1e6)} uA" if current >= 1e-6 else f"{plain(current * 1e9)} nA"


# Datasheet

def build(out=OUT, config=CONFIG, run_folder=RUN, record=RECORD, lef=LEF, floorplan=FLOORPLAN, pending=PENDING,
          rate_netlist=RATE_NETLIST, schematic=SCHEMATIC, template=TEMPLATE, crossings_table=crossings.TABLE):
    """Write the datasheet and its plots into out, and return the Markdown's path."""
    out = Path(out)
    print(f"datasheet: reading the sign-off run in {run_folder}", flush=True)
    run = Run(config, run_folder, record)
    pending_text, pending_rows = sources.read_pending(pending)
    sources.need(floorplan, "run doc/neuron_floorplan.py")
    conditions = bench_conditions(rate_netlist)
    size, pin_layers, pin_table = pins(run, lef, conditions)
    total, area_table = area(run, schematic)
    print("datasheet: reading the samples' run folders", flush=True)
    dac_section = dac(run, load_bench("dac"))
    context = {
        "dac": dac_section, "features": features(run, dac_section, load_bench(CONDITIONS_BENCH)), "run": run,
        "record": run.record, "verdict": run.report["verdict"], "size": [plain(side) for side in size],
        "area": shown(total), "area_table": area_table, "pins": pin_table, "pin_layers": pin_layers,
        "conditions": conditions,
        "operating": operating(run), "characteristics": characteristics(run, pending_rows),
        "rates": rates(run, load_bench("model")), "comparator": comparator(run),
        "static": static(run), "pulse": pulse(run, load_bench("pulse")), "pending": pending_text,
        "powerup": powerup(run, load_bench("powerup")), "crossings": crossings_section(config, crossings_table),
        "floorplan": Path("..") / Path(floorplan).name,
    }
    out.mkdir(parents=True, exist_ok=True)
    for old in out.glob("*.png"):
        old.unlink()
    print(f"datasheet: drawing the plots into {out}", flush=True)
    context["plots"] = plots.draw(context, out)
    text = render(context, template)
    path = out / "neuron.md"
    path.write_text(text)
    print(f"datasheet: wrote {path}", flush=True)
    return path


def render(context, template=TEMPLATE):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(template).parent),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                                     trim_blocks=True, lstrip_blocks=True)

    # Escape a bar inside a table's cell, as in |DNL|
    environment.filters["cell"] = lambda text: str(text).replace("|", "\\|")
    try:
        return environment.get_template(Path(template).name).render(**context)
    except jinja2.UndefinedError as error:
        raise DatasheetError(f"{template} names a figure that no source holds: {error.message}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m regsyn.datasheet", description="Write the neuron's datasheet.")
    parser.add_argument("--out", default=str(OUT), help="folder for neuron.md and its plots")
    args = parser.parse_args(argv)
    try:
        build(args.out)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
