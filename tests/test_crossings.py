"""Corner crossings study: grid, reading, worst points and the report."""

import csv
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from regsyn import crossings
from regsyn.char import header as headers

CONFIG = ROOT / "signoff" / "neuron.toml"
ROWS, SKIPPED = crossings.binding_rows(CONFIG)
POINTS = [point[0] for point in crossings.grid()]

# A healthy figure of each bench, at every point unless a test changes it
HEALTHY = {
    "static": {"ivdd_ua": 1.3},
    "dac": {**{f"dnl_c{code:02d}": 0.001 for code in range(1, 16)},
            **{f"inl_c{code:02d}": 0.001 for code in range(1, 15)},
            "dnl_abs_max": 0.002, "inl_abs_max": 0.001, "lsb_na": 99.5},
    "pulse": {"charge_error_lsb": 0.02},
    "comparator": {"offset_mv": -0.05},
    "mirror": {"error_pct": 0.1},
    "spikes": {"count_error": 0, "analog_spikes": 41},
    "powerup": {"first_spike_periods": 0.9},
    "refractory": {"reset_residue_mv": 1.0, "vbp_kick_mv": 1.0},
}


def write_run(folder, figures):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "figures.txt").write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))


def sample_figures(bench, seed):
    """A sample's figures: the healthy ones moved by a spread that differs from seed to seed."""
    step = (seed - 20.5) / 20
    return {name: value + step * (0.01 * abs(value) + 0.01) for name, value in HEALTHY[bench].items()}


def write_study(folder, changes=None, failures=None):
    """A study folder with every run, the given figures changed at given points, and given runs failed."""
    changes = changes or {}
    failures = failures or {}
    for point in POINTS:
        for bench in crossings.BENCHES:
            figures = {**HEALTHY[bench], **changes.get((point, bench), {})}
            where = crossings.run_folder(folder, point, bench)
            if (point, bench) in failures:
                where.mkdir(parents=True, exist_ok=True)
                (where / "failed.txt").write_text(failures[(point, bench)] + "\n")
            else:
                write_run(where, figures)
    rows, _ = crossings.binding_rows(CONFIG)
    nominal = {(point, bench): crossings.read_run(crossings.run_folder(folder, point, bench))
               for point in POINTS for bench in crossings.BENCHES}
    for bench in crossings.sampled_benches(rows):
        for point in crossings.sample_points(bench, nominal, rows):
            for seed in range(1, crossings.SAMPLES + 1):
                write_run(crossings.run_folder(folder, point, bench, seed), sample_figures(bench, seed))
    crossings.write_record(folder, ("0123456789abcdef", 0), "2026-12-26T00:00:00Z", 8, 3600, 600)
    return folder


# Grid

def test_the_grid_holds_45_points_and_the_named_corners():
    print(POINTS[:3], "...", len(POINTS))
    assert len(POINTS) == len(set(POINTS)) == 45
    corners = headers.corners(ROOT / headers.LIMITS)
    for name, point in crossings.named_points().items():
        corner = corners[name]
        assert point in POINTS
        assert point == headers.point_name(corner["process"], corner.get("res") or "nom", corner["temp"],
                                           corner["vdd"])


def test_the_study_runs_every_binding_row_but_area_and_the_model():
    names = [row["name"] for row in ROWS]
    print(names)
    for name in ("static_current", "dac_dnl_nominal", "dac_inl_c07", "dac_lsb_spread", "comparator_offset_sigma",
                 "mirror_sigma", "spike_count_match", "pulse_charge_error", "powerup_first_spike", "reset_residue",
                 "vbp_kick"):
        assert name in names
    assert sorted(row["name"] for row, _ in SKIPPED) == ["cell_area"] + [f"model_rate_{current}" for current in
                                                                       ("100na", "10na", "1ua", "316na", "32na")]


def test_the_engine_runs_a_point_off_the_named_corners():
    command = crossings.run_command(("ss_high_125c_3v3", "ss", "high", 125, 3.3), "static", seed=3)
    print(" ".join(command))
    assert command[-12:] == ["--corner", "tt", "--process", "ss", "--passives", "high", "--temp", "125", "--vdd",
                             "3.3", "--seed", "3"]


# Reading the study

def test_a_whole_study_reads_and_reports(tmp_path):
    folder = write_study(tmp_path / "study")
    lines, broken = crossings.report(folder, CONFIG, tmp_path / "crossings.md", tmp_path / "crossings.csv")
    text = (tmp_path / "crossings.md").read_text()
    print(text[:1500])
    assert broken == []
    assert "No point of the grid breaks a row." in text
    assert all(line["met"] for line in lines)
    rows, values = crossings.read_table(tmp_path / "crossings.csv", CONFIG)
    assert len(values["static_current"]) == 45
    assert len(values["mirror_sigma"]) == crossings.WORST_POINTS + 1


@pytest.mark.parametrize("order", ["first", "last"])
def test_the_worst_point_is_picked_in_either_order(tmp_path, order):
    # Place the higher static current at the first point or at the last, the lower elsewhere.
    point = POINTS[0] if order == "first" else POINTS[-1]
    folder = write_study(tmp_path / "study", {(point, "static"): {"ivdd_ua": 1.9}})
    _, _, _, values = crossings.read_study(folder, CONFIG)
    row = next(row for row in ROWS if row["name"] == "static_current")
    worst = crossings.worst_of(row, values["static_current"], POINTS)
    print(worst)
    assert worst[0] == point and worst[1] == pytest.approx(1.9)


def test_a_point_that_breaks_a_row_is_a_finding(tmp_path):
    # Take one point just past the 2 uA limit and a power-up run that failed at another.
    folder = write_study(tmp_path / "study", {(POINTS[5], "static"): {"ivdd_ua": 2.001}},
                         {(POINTS[7], "powerup"): "char: FAIL powerup: the neuron never fires"})
    lines, broken = crossings.report(folder, CONFIG, tmp_path / "crossings.md", tmp_path / "crossings.csv")
    print(broken)
    assert (("static_current", POINTS[5], pytest.approx(2.001)) in broken)
    assert ("powerup_first_spike", POINTS[7], "char: FAIL powerup: the neuron never fires") in broken
    line = next(line for line in lines if line["row"] == "powerup_first_spike")
    assert line["grid_value"] == "fails" and line["bounded"] == "no"
    text = (tmp_path / "crossings.md").read_text()
    assert f"| static_current | {POINTS[5]} | 2.001 |" in text


def test_a_point_missing_from_the_grid_fails(tmp_path):
    folder = write_study(tmp_path / "study")
    shutil.rmtree(crossings.run_folder(folder, POINTS[10], "pulse"))
    with pytest.raises(crossings.CrossingsError, match=f"{POINTS[10]}/pulse: no figures.txt or failed.txt") as error:
        crossings.read_study(folder, CONFIG)
    print(error.value)


def test_a_missing_sample_fails(tmp_path):
    folder = write_study(tmp_path / "study")
    shutil.rmtree(crossings.run_folder(folder, crossings.named_points()["tt"], "mirror", 17))
    with pytest.raises(crossings.CrossingsError, match="mirror_seed17: no figures.txt"):
        crossings.read_study(folder, CONFIG)


@pytest.mark.parametrize("text, words", [("ivdd_ua = 1.3e-6.2\n", "not a number"), ("ivdd_ua = nan\n", "nan"),
                                         ("ivdd_ua 1.3\n", "no 'name = value' line"), ("", "no figure in it")])
def test_a_garbled_run_fails(tmp_path, text, words):
    folder = write_study(tmp_path / "study")
    (crossings.run_folder(folder, POINTS[3], "static") / "figures.txt").write_text(text)
    with pytest.raises(crossings.CrossingsError, match=words) as error:
        crossings.read_study(folder, CONFIG)
    print(error.value)


def test_a_run_without_a_rows_figure_fails(tmp_path):
    folder = write_study(tmp_path / "study")
    write_run(crossings.run_folder(folder, POINTS[4], "refractory"), {"reset_residue_mv": 1.0})
    with pytest.raises(crossings.CrossingsError, match="the bench printed no vbp_kick_mv"):
        crossings.read_study(folder, CONFIG)


def test_samples_that_all_read_the_same_fail():
    with pytest.raises(crossings.CrossingsError, match="every sample reads 0.1"):
        crossings.statistic([0.1] * 40, "sigma", "here")


def test_a_missing_run_record_fails(tmp_path):
    folder = write_study(tmp_path / "study")
    (folder / crossings.RECORD).unlink()
    with pytest.raises(crossings.CrossingsError, match="run.txt is missing"):
        crossings.report(folder, CONFIG, tmp_path / "crossings.md", tmp_path / "crossings.csv")


# Worst points for the mismatch runs

@pytest.mark.parametrize("reverse", [False, True])
def test_the_sampled_points_are_those_of_the_worst_nominal_offset(reverse):
    # Give four points offsets of 2, 3, 4 and -5 mV, in either order over the grid; the rest read -0.05 mV.
    chosen = [POINTS[2], POINTS[11], POINTS[30], POINTS[44]]
    offsets = [2.0, 3.0, 4.0, -5.0][::-1 if reverse else 1]
    nominal = {(point, "comparator"): {"offset_mv": -0.05} for point in POINTS}
    nominal.update({(point, "comparator"): {"offset_mv": offset} for point, offset in zip(chosen, offsets)})
    points = crossings.sample_points("comparator", nominal, ROWS)
    print(points)
    assert sorted(points[:4]) == sorted(chosen)
    assert points[0] == chosen[3 if not reverse else 0]
    assert points[4] == crossings.named_points()["tt"]


def test_a_failed_nominal_run_is_the_worst_point():
    nominal = {(point, "mirror"): {"error_pct": 0.1} for point in POINTS}
    nominal[(POINTS[20], "mirror")] = "char: FAIL mirror: no current"
    assert crossings.worst_points("mirror", nominal, ROWS)[0] == POINTS[20]


def test_the_3sigma_statistic_gives_the_nearer_end():
    values = [0.1, 0.2, 0.3]
    low, high = crossings.statistic(values, "3sigma", "here")
    print(low, high)
    assert low == pytest.approx(0.2 - 0.3) and high == pytest.approx(0.2 + 0.3)
    row = {"min": -0.5, "max": 0.5}
    assert crossings.nearer_end(low, high, row) == pytest.approx(0.5)
    assert crossings.nearer_end(-high, -low, row) == pytest.approx(-0.5)
    assert crossings.statistic([99.0, 101.0], "sigma/mean", "here")[0] == pytest.approx(2 ** 0.5 / 100)


# Committed table

def test_a_table_with_a_point_missing_fails(tmp_path):
    folder = write_study(tmp_path / "study")
    table = tmp_path / "crossings.csv"
    crossings.report(folder, CONFIG, tmp_path / "crossings.md", table)
    lines = table.read_text().splitlines()
    kept = [line for line in lines if not line.startswith(f"static_current,{POINTS[9]},")]
    table.write_text("\n".join(kept) + "\n")
    with pytest.raises(crossings.CrossingsError, match=f"row static_current does not hold the grid's points: "
                                                       f"{POINTS[9]}"):
        crossings.read_table(table, CONFIG)
    table.unlink()
    with pytest.raises(crossings.CrossingsError, match="crossings.csv is missing"):
        crossings.read_table(table, CONFIG)


# One point against signoff

def test_a_point_agrees_with_signoff_sim_at_its_named_corner(tmp_path):
    # Run the static bench at the grid's ss_high_-40c_3v0 through the study's own command, and signoff's static
    # row at ss_cold, -40 C and 3.0 V.
    subprocess.run(["signoff", "extract", "signoff/neuron.toml", "neuron"], cwd=ROOT, check=True,
                   capture_output=True)
    point = next(point for point in crossings.grid() if point[0] == crossings.named_points()["ss_cold"])
    where, passed, _ = crossings.run_one(point, "static", None, tmp_path)
    assert passed, (where / "failed.txt").read_text()
    ours = crossings.read_run(where)["ivdd_ua"]
    print(f"signoff sim: static at ss_cold, -40 C, 3.0 V", flush=True)
    result = subprocess.run(["signoff", "sim", "signoff/neuron.toml", "static", "--corner", "ss_cold", "--at",
                             "temp=-40", "--at", "vdd=3.0", "--out", str(tmp_path / "signoff")], cwd=ROOT,
                            capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    with open(tmp_path / "signoff" / "spec" / "values.csv") as table:
        theirs = [float(row["value"]) for row in csv.DictReader(table) if row["row"] == "static_current"]
    print(f"static current: study {ours:.5f} uA, signoff sim {theirs} uA")
    assert len(theirs) == 1
    assert ours == pytest.approx(theirs[0], rel=0.01)
