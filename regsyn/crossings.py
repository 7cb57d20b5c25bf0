"""Corner crossings study."""

import argparse
import csv
import datetime
import math
import os
import resource
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from fnmatch import fnmatch
from pathlib import Path

from regsyn.char import EngineError
from regsyn.char import header as headers
from regsyn.char.header import point_name
from regsyn.char.run import VALUE
from regsyn.datasheet import DatasheetError
from regsyn.datasheet import figures as sheet
from regsyn.datasheet import sources

FOLDER = Path("build/crossings")
CONFIG = Path("signoff/neuron.toml")
REPORT = Path("doc/crossings.md")
TABLE = Path("doc/crossings.csv")
RECORD = "run.txt"

# The grid: each process with its passives, at each temperature and supply
PAIRINGS = [("tt", "nom"), ("ss", "low"), ("ss", "high"), ("ff", "low"), ("ff", "high")]
TEMPERATURES = [-40, 27, 125]
SUPPLIES = [3.0, 3.3, 3.6]

# Benches of the binding rows, longest first, so that the pool ends on short runs
BENCHES = ["pulse", "powerup", "spikes", "refractory", "dac", "comparator", "static", "mirror"]

# Mismatch: the samples at each point, and how many points of the worst nominal figure each sampled bench gets
SAMPLES = 40
WORST_POINTS = 4

# Binding rows that the study does not run, with the reason
LEFT_OUT = {
    "cell_area": "the area is the layout's and does not change with the point",
    "model_rate_*": "the model's parameters are fitted to the measured tables of the named corners only",
}


class CrossingsError(Exception):
    """A study folder, run or report that is missing or cannot be read."""


# Grid

def grid():
    """Every point of the grid as (name, process, passives, temperature, supply), in a fixed order."""
    return [(point_name(process, passives, temp, vdd), process, passives, temp, vdd)
            for process, passives in PAIRINGS for temp in TEMPERATURES for vdd in SUPPLIES]


def named_places():
    """Each corner of the specification as (process, passives, temperature, supply)."""
    return {name: (corner["process"], corner.get("res") or "nom", corner["temp"], corner["vdd"])
            for name, corner in headers.corners().items()}


def named_points():
    """The grid's name of each corner of the specification."""
    return {name: point_name(*place) for name, place in named_places().items()}


def signed_off(row):
    """The points that sign-off covers for a row: the named corners, and for a row swept over temperature and
    supply every point of the named corners' process and passives. Sign-off samples mismatch at tt alone."""
    if row.get("samples"):
        return [named_points()["tt"]]
    if row.get("at"):
        pairs = {(process, passives) for process, passives, _, _ in named_places().values()}
        return [name for name, process, passives, _, _ in grid() if (process, passives) in pairs]
    return list(named_points().values())


# Rows

def split_figure(row):
    bench, _, figure = row["figure"].partition(".")
    return bench, figure


def left_out(row):
    """The reason a binding row is not run, or None."""
    for pattern, reason in LEFT_OUT.items():
        if fnmatch(row["name"], pattern):
            return reason
    return None


def binding_rows(config=CONFIG):
    """The binding rows the study runs, and the left-out ones with their reasons."""
    try:
        _, rows = sources.read_spec(config)
    except DatasheetError as error:
        raise CrossingsError(str(error)) from None
    run, skipped = [], []
    for row in rows:
        if row.get("stretch"):
            continue
        reason = left_out(row)
        if reason:
            skipped.append((row, reason))
            continue
        if split_figure(row)[0] not in BENCHES:
            raise CrossingsError(f"{config}: row {row['name']} reads {row['figure']}, from no bench of the study")
        run.append(row)
    return run, skipped


def sampled_benches(rows):
    return sorted({split_figure(row)[0] for row in rows if row.get("samples")})


# Runs

def run_folder(folder, point, bench, seed=None):
    return Path(folder) / point / (bench if seed is None else f"{bench}_seed{seed}")


def run_command(point, bench, seed=None):
    """The engine's command for one bench at one point, on the extracted netlists."""
    _, process, passives, temp, vdd = point
    command = [sys.executable, "-m", "regsyn.char", bench, "--extracted", "--corner", "tt", "--process", process,
               "--passives", passives, "--temp", f"{temp:g}", "--vdd", f"{vdd:g}"]
    return command + ([] if seed is None else ["--seed", str(seed)])


def run_one(point, bench, seed, folder):
    """Run one bench at one point in a folder of its own. Write figures.txt, or failed.txt with the engine's last
    words, because a bench that cannot give its figure at a point is a finding of the study."""
    where = run_folder(folder, point[0], bench, seed)
    where.mkdir(parents=True, exist_ok=True)
    for name in ("figures.txt", "failed.txt"):
        (where / name).unlink(missing_ok=True)
    started = time.monotonic()
    result = subprocess.run(run_command(point, bench, seed) + ["--out", str(where)], capture_output=True, text=True)
    if result.returncode == 0:
        (where / "figures.txt").write_text(result.stdout)
    else:
        words = (result.stderr.strip().splitlines() or ["the engine printed nothing"])[-1]
        (where / "failed.txt").write_text(words + "\n")
    return where, result.returncode == 0, time.monotonic() - started


def read_run(where):
    """The figures of one run as {name: value}, or the failure it recorded as a string."""
    where = Path(where)
    figures, failed = where / "figures.txt", where / "failed.txt"
    if failed.is_file():
        words = failed.read_text().strip()
        if not words:
            raise CrossingsError(f"{failed}: empty; run make crossings again")
        return words
    if not figures.is_file():
        raise CrossingsError(f"{where}: no figures.txt or failed.txt; run make crossings")
    found = {}
    for number, line in enumerate(figures.read_text().splitlines(), 1):
        match = VALUE.match(line)
        if not match:
            raise CrossingsError(f"{figures}:{number}: {line!r} is no 'name = value' line")
        try:
            value = float(match.group(2))
        except ValueError:
            raise CrossingsError(f"{figures}:{number}: {match.group(1)} reads {match.group(2)!r}, not a number") \
                from None
        if not math.isfinite(value):
            raise CrossingsError(f"{figures}:{number}: {match.group(1)} reads {match.group(2)}")
        found[match.group(1)] = value
    if not found:
        raise CrossingsError(f"{figures}: no figure in it")
    return found


def figure_of(run, figure, where):
    """One figure of a run that succeeded."""
    if figure not in run:
        raise CrossingsError(f"{where}: the bench printed no {figure}")
    return run[figure]


# Worst points for the mismatch runs

def nominal_badness(bench, run, rows):
    """How near a nominal run comes to the limits of its bench's nominal rows, as the largest share of a limit that
    any of its figures uses. A failed run is the worst of all."""
    if isinstance(run, str):
        return math.inf
    used = 0.0
    for row in rows:
        row_bench, figure = split_figure(row)
        if row_bench != bench or row.get("samples") or figure not in run:
            continue
        for limit in (row.get("min"), row.get("max")):
            if limit:
                used = max(used, run[figure] / limit)
    return used


# The nominal figure whose magnitude ranks the points of a sampled bench that has no nominal row of its own
RANKING = {"mirror": "error_pct"}


def worst_points(bench, nominal, rows, count=WORST_POINTS):
    """The count points whose nominal figure of the bench is worst, ties in grid order."""
    ranked = []
    for index, (point, _, _, _, _) in enumerate(grid()):
        run = nominal[(point, bench)]
        if bench in RANKING and not isinstance(run, str):
            badness = abs(figure_of(run, RANKING[bench], point))
        else:
            badness = nominal_badness(bench, run, rows)
        ranked.append((-badness, index, point))
    return [point for _, _, point in sorted(ranked)[:count]]


def sample_points(bench, nominal, rows):
    """The worst points of a sampled bench, and the tt point beside them for sign-off's figure."""
    points = worst_points(bench, nominal, rows)
    tt = named_points()["tt"]
    return points + ([tt] if tt not in points else [])


# Statistics

def statistic(values, kind, where):
    """A mismatch statistic over samples, as (figure, None), or for 3sigma the two ends of mean +- 3 sigma."""
    if len(values) < 2:
        raise CrossingsError(f"{where}: {len(values)} samples, too few for a sigma")
    if len(set(values)) == 1:
        raise CrossingsError(f"{where}: every sample reads {values[0]:g}, so mismatch was not switched on")
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    if kind == "sigma":
        return sigma, None
    if kind == "sigma/mean":
        if mean == 0:
            raise CrossingsError(f"{where}: the mean is 0, so sigma/mean has no value")
        return sigma / abs(mean), None
    if kind == "3sigma":
        return mean - 3 * sigma, mean + 3 * sigma
    raise CrossingsError(f"{where}: statistic {kind!r} is not sigma, sigma/mean or 3sigma")


def nearer_end(low, high, row):
    """The end of a mean +- 3 sigma band that lies nearer a limit of the row."""
    return sheet.worst([low, high], row.get("min"), row.get("max"))


# Reading the study's folders

def read_study(folder=FOLDER, config=CONFIG):
    """Each row's value at each of its points as {row: {point: value or failure}}, with the rows, the left-out rows
    and the sampled points by bench."""
    rows, skipped = binding_rows(config)
    points = [point[0] for point in grid()]
    nominal = {(point, bench): read_run(run_folder(folder, point, bench)) for point in points for bench in BENCHES}
    sampled = {bench: sample_points(bench, nominal, rows) for bench in sampled_benches(rows)}
    values = {}
    for row in rows:
        bench, figure = split_figure(row)
        found = values.setdefault(row["name"], {})
        if not row.get("samples"):
            for point in points:
                run = nominal[(point, bench)]
                found[point] = run if isinstance(run, str) else figure_of(run, figure, run_folder(folder, point, bench))
            continue
        for point in sampled[bench]:
            runs = [read_run(run_folder(folder, point, bench, seed)) for seed in range(1, SAMPLES + 1)]
            failures = [run for run in runs if isinstance(run, str)]
            if failures:
                found[point] = f"{len(failures)} of {SAMPLES} samples failed: {failures[0]}"
                continue
            samples = [figure_of(run, figure, run_folder(folder, point, bench, seed))
                       for seed, run in enumerate(runs, 1)]
            low, high = statistic(samples, row["statistic"], f"{run_folder(folder, point, bench)}_seed*: {figure}")
            found[point] = low if high is None else nearer_end(low, high, row)
    return rows, skipped, sampled, values


# Judging

def limit_text(row):
    unit = row.get("unit", "")
    return f"{sheet.limit_text(row)} {unit}".strip()


def worst_of(row, found, points):
    """The point of a row's least margin among the given points, its value and margin; a failed run is worst."""
    missing = [point for point in points if point not in found]
    if missing:
        raise CrossingsError(f"row {row['name']}: no value at {', '.join(missing)}")
    failed = [point for point in points if isinstance(found[point], str)]
    if failed:
        return failed[0], found[failed[0]], None
    value = sheet.worst([found[point] for point in points], row.get("min"), row.get("max"))
    point = next(point for point in points if found[point] == value)
    return point, value, sheet.margin(value, row.get("min"), row.get("max"))


def meets(row, value):
    if isinstance(value, str):
        return False
    return (row.get("min") is None or value >= row["min"]) and (row.get("max") is None or value <= row["max"])


def margin_text(margin, row):
    return "none" if margin is None else sheet.margin_shown(margin, row.get("unit", ""))


def value_text(value, row):
    if isinstance(value, str):
        return "fails"
    unit = row.get("unit", "")
    return f"{sheet.in_unit(value, unit, row['name'])} {unit}".strip()


def summary(rows, values):
    """One line a row: the grid's worst with its point and margin, and sign-off's worst beside it."""
    lines = []
    for row in rows:
        found = values[row["name"]]
        grid_point, grid_value, grid_margin = worst_of(row, found, list(found))
        named = [point for point in signed_off(row) if point in found]
        named_point, named_value, named_margin = worst_of(row, found, named)
        lines.append({"row": row["name"], "limit": limit_text(row), "points": len(found),
                      "grid_value": value_text(grid_value, row), "grid_point": grid_point,
                      "grid_margin": margin_text(grid_margin, row),
                      "named_value": value_text(named_value, row), "named_point": named_point,
                      "named_margin": margin_text(named_margin, row),
                      "bounded": "yes" if grid_point == named_point or grid_value == named_value else "no",
                      "met": all(meets(row, value) for value in found.values())})
    return lines


def findings(rows, values):
    """Every point at which a row fails, as (row, point, value or failure)."""
    return [(row["name"], point, value) for row in rows for point, value in values[row["name"]].items()
            if not meets(row, value)]


# Committed table

CSV_FIELDS = ["row", "point", "samples", "value", "failure"]


def write_table(path, rows, values):
    with open(path, "w", newline="") as table:
        writer = csv.writer(table, lineterminator="\n")
        writer.writerow(CSV_FIELDS)
        for row in rows:
            for point, value in values[row["name"]].items():
                failed = isinstance(value, str)
                writer.writerow([row["name"], point, row.get("samples", 0), "" if failed else repr(value),
                                 value if failed else ""])


def read_table(path=TABLE, config=CONFIG):
    """The committed table back as the rows it holds and their values, checked against the grid and the rows."""
    path = Path(path)
    if not path.is_file():
        raise CrossingsError(f"{path} is missing; run make crossings")
    rows, _ = binding_rows(config)
    by_name = {row["name"]: row for row in rows}
    values = {}
    with open(path, newline="") as table:
        reader = csv.DictReader(table)
        if reader.fieldnames != CSV_FIELDS:
            raise CrossingsError(f"{path}: the header is not {', '.join(CSV_FIELDS)}")
        for line, entry in enumerate(reader, 2):
            if None in entry.values() or entry["row"] not in by_name:
                raise CrossingsError(f"{path}:{line}: no row {entry['row']!r} of the study, or a short line")
            if entry["failure"]:
                value = entry["failure"]
            else:
                try:
                    value = float(entry["value"])
                except ValueError:
                    raise CrossingsError(f"{path}:{line}: value {entry['value']!r} is not a number") from None
                if not math.isfinite(value):
                    raise CrossingsError(f"{path}:{line}: value {entry['value']} is not finite")
            values.setdefault(entry["row"], {})[entry["point"]] = value

    # Check every nominal row holds the whole grid
    points = {point[0] for point in grid()}
    for row in rows:
        found = values.get(row["name"])
        if not found:
            raise CrossingsError(f"{path}: no value of row {row['name']}")
        if not row.get("samples") and set(found) != points:
            missing = sorted(points - set(found)) or sorted(set(found) - points)
            raise CrossingsError(f"{path}: row {row['name']} does not hold the grid's points: {', '.join(missing)}")
    return rows, values


# Run record

def tree_state():
    """The commit and the count of changed files in the working tree, as a run starts."""
    commit = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True).stdout.strip() or "none"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                             text=True).stdout
    return commit, len(changed.splitlines())


def write_record(folder, tree, started, cores, cpu, wall):
    commit, changed = tree
    lines = [f"commit = {commit}", f"changed files = {changed}", f"started = {started}",
             f"cores = {cores}", f"cpu seconds = {cpu:.0f}", f"wall seconds = {wall:.0f}"]
    (Path(folder) / RECORD).write_text("\n".join(lines) + "\n")


def read_record(folder):
    path = Path(folder) / RECORD
    if not path.is_file():
        raise CrossingsError(f"{path} is missing; run make crossings")
    record = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        key, equals, text = line.partition(" = ")
        if not equals:
            raise CrossingsError(f"{path}:{number}: {line!r} is no 'key = value' line")
        record[key] = text
    for key in ("commit", "changed files", "started", "cores", "cpu seconds", "wall seconds"):
        if key not in record:
            raise CrossingsError(f"{path}: no {key}")
    return record


# Report

def summary_table(lines):
    out = ["| Row | Limit | Points | Worst over the grid | At | Margin | Worst at sign-off's points | At | Margin "
           "| Bounded |", "|---|---|---|---|---|---|---|---|---|---|"]
    keys = ["row", "limit", "points", "grid_value", "grid_point", "grid_margin", "named_value", "named_point",
            "named_margin", "bounded"]
    for line in lines:
        out.append("| " + " | ".join(str(line[key]) for key in keys) + " |")
    return out


def report(folder=FOLDER, config=CONFIG, path=REPORT, table=TABLE):
    rows, skipped, sampled, values = read_study(folder, config)
    record = read_record(folder)
    write_table(table, rows, values)
    lines = summary(rows, values)
    broken = findings(rows, values)
    out = ["# Corner crossings", "",
           "This report is generated by `python -m regsyn.crossings report` from the runs of `make crossings`. "
           "Do not edit it. The values at each point are in `crossings.csv` beside it.", "",
           "## The run", "",
           f"The study ran at commit {record['commit'][:7]} with {record['changed files']} changed files, started "
           f"{record['started']}, on {record['cores']} cores. It took {int(record['cpu seconds']) / 3600:.1f} "
           f"CPU hours and {int(record['wall seconds']) / 60:.0f} minutes of wall time.", "",
           f"Each bench ran on the extracted netlists at {len(grid())} points: tt with nominal passives, and ss and ff "
           f"each with passives low and high, at {', '.join(f'{t} C' for t in TEMPERATURES)} and "
           f"{', '.join(f'{v} V' for v in SUPPLIES)}. A point is named by its process, passives, temperature and "
           "supply, so ss_high_-40c_3v0 is the specification's ss_cold and ff_low_125c_3v6 its ff_hot.", "",
           f"The mismatch rows ran {SAMPLES} samples, with seeds 1 to {SAMPLES}, at the {WORST_POINTS} points where "
           "their bench's nominal figure comes nearest its limits, and at tt beside them.", ""]
    out += ["| Bench | Sampled points |", "|---|---|"]
    out += [f"| {bench} | {', '.join(points)} |" for bench, points in sampled.items()]
    out += ["", "## Rows over the grid", "",
            "Each row's worst value over its points stands beside its worst at the points that sign-off covers. "
            "For most rows those are the three named corners. The static row adds every temperature and supply of "
            "their process and passives, and a mismatch row has tt alone. Bounded says whether sign-off's points hold "
            "the grid's worst.", ""]
    out += summary_table(lines)
    out += ["", "## Findings", ""]
    if broken:
        out += ["Each point below breaks a row. Each stands as a `regsyn:miss:` row in `signoff/pending`.", "",
                "| Row | Point | Value |", "|---|---|---|"]
        out += [f"| {name} | {point} | {value if isinstance(value, str) else sheet.shown(value, 4)} |"
                for name, point, value in broken]
    else:
        out.append("No point of the grid breaks a row.")
    out += ["", "## Rows not run", "", "| Row | Reason |", "|---|---|"]
    out += [f"| {row['name']} | {reason} |" for row, reason in skipped]
    Path(path).write_text("\n".join(out) + "\n")
    return lines, broken


# Running the study

def run_study(folder=FOLDER, config=CONFIG, workers=None):
    """Run every bench at every point, then the mismatch runs at each sampled bench's worst points."""
    rows, _ = binding_rows(config)
    workers = workers or len(os.sched_getaffinity(0))
    tree = tree_state()
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ")
    clock = time.monotonic()
    points = grid()
    sampled = sampled_benches(rows)
    Path(folder).mkdir(parents=True, exist_ok=True)
    failed = 0

    def finish(futures, total, done):
        nonlocal failed
        for future in as_completed(futures):
            where, passed, seconds = future.result()
            done += 1
            failed += not passed
            state = "" if passed else " FAILED, see failed.txt"
            print(f"crossings: {done}/{total} {where} in {seconds:.0f} s{state}", flush=True)
        return done

    with ThreadPoolExecutor(workers) as pool:
        # Run the sampled benches' nominal figures first, because they choose the points of the mismatch runs
        first = [pool.submit(run_one, point, bench, None, folder) for bench in sampled for point in points]
        later = [pool.submit(run_one, point, bench, None, folder) for bench in BENCHES if bench not in sampled
                 for point in points]
        total = len(first) + len(later)
        done = finish(first, total, 0)
        nominal = {(point[0], bench): read_run(run_folder(folder, point[0], bench))
                   for bench in sampled for point in points}
        by_name = {point[0]: point for point in points}
        samples = [pool.submit(run_one, by_name[name], bench, seed, folder) for bench in sampled
                   for name in sample_points(bench, nominal, rows) for seed in range(1, SAMPLES + 1)]
        total += len(samples)
        print(f"crossings: {len(samples)} mismatch runs queued", flush=True)
        finish(later + samples, total, done)

    wall = time.monotonic() - clock
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    write_record(folder, tree, started, workers, usage.ru_utime + usage.ru_stime, wall)
    print(f"crossings: {total} runs, {failed} failed, in {wall / 60:.0f} min on {workers} cores", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m regsyn.crossings", description="The corner crossings study.")
    parser.add_argument("step", choices=["run", "report"])
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("-j", "--jobs", type=int, help="ngspice runs at once; default every core of the affinity")
    args = parser.parse_args(argv)
    try:
        if args.step == "run":
            run_study(args.folder, workers=args.jobs)
        lines, broken = report(args.folder)
    except (CrossingsError, DatasheetError, EngineError) as error:
        print(f"crossings: FAIL {error}", file=sys.stderr, flush=True)
        return 1
    for line in summary_table(lines):
        print(line)
    print(f"crossings: wrote {REPORT} and {TABLE}; {len(broken)} points break a row", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
