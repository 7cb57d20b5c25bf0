"""Datasheet generator on a stand-in sign-off run."""

import hashlib
import itertools
import json
import math

import pytest

from conftest import ROOT
from regsyn import crossings
from regsyn.datasheet import DatasheetError, compare, figures, plots, sources
from regsyn.datasheet import __main__ as datasheet

CONFIG = ROOT / "signoff" / "neuron.toml"
SAMPLES = 40

# The crossings point of the stand-in's highest static current
CROSSING_WORST = "ff_high_125c_3v6"

# Values that the tests read back, by row and corner
KNOWN = {("model_bench_neuron_10na", "tt"): 6.557, ("model_bench_model_10na", "tt"): 6.654,
         ("supply_current_1ua", "tt"): 3.0, ("rate_1ua", "tt"): 500.0}

LEF_PIN = """  PIN {name}
    DIRECTION {direction} ;
    USE {use} ;
    PORT
      LAYER met4 ;
        RECT {x:.3f} 1.000 {x2:.3f} 1.600 ;
    END
  END {name}
"""

PINS = {"vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND"), "ibias": ("INPUT", "SIGNAL"),
        "ileak": ("INPUT", "SIGNAL"), "vth": ("INPUT", "SIGNAL"), "vmem": ("INOUT", "SIGNAL"),
        "w3": ("INPUT", "SIGNAL"), "w2": ("INPUT", "SIGNAL"), "w1": ("INPUT", "SIGNAL"), "w0": ("INPUT", "SIGNAL"),
        "pre": ("INPUT", "SIGNAL"), "spike": ("OUTPUT", "SIGNAL")}


def value_of(row, corner):
    """A stand-in value inside the row's limits: the middle of both, half a maximum, a minimum and a quarter."""
    if (row["name"], corner) in KNOWN:
        return KNOWN[(row["name"], corner)]
    least, most = row.get("min"), row.get("max")
    if least is not None and most is not None:
        return (least + most) / 2
    if most is not None:
        return most / 2
    if least is not None:
        return least * 1.25
    return 1.5


def places(row, corners):
    """Every where that signoff writes for a row without samples."""
    at = row.get("at", {})
    grid = [[f"{key}={value}" for value in (values if isinstance(values, list) else [values])]
            for key, values in at.items()]
    points = [" ".join(point) for point in itertools.product(*grid)] if grid else [""]
    return [(corner, f"{corner} {point}".strip()) for corner in row.get("corners", corners) for point in points]


def write_log(folder, values):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text("".join(f"{name} = {value:.6g}\n" for name, value in values.items()))


def make_run(root):
    """A complete stand-in sign-off run of the neuron's rows under root, and the paths that build() takes."""
    corners, rows = sources.read_spec(CONFIG)
    run = root / "signoff" / "neuron"
    spec = run / "spec"
    spec.mkdir(parents=True)

    # Values and statuses of every row
    lines = ["row,where,value,unit,netlist"]
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        unit = row.get("unit", "")
        if row["name"] == "leakage_125c":
            status = "not measured (stretch)"
        elif row.get("samples"):
            where = f'"tt, {row["statistic"]} of {row["samples"]} samples"'
            middle = value_of(row, "tt")
            span = 0.2 * abs(row.get("max") or 1.0)
            found = [middle - span, middle + span] if row["statistic"] == "3sigma" else [middle]
            lines += [f"{row['name']},{where},{value!r},{unit},layout" for value in found]
            status = "met"
        elif row["name"] == "cell_area":
            lines.append(f"{row['name']},the bounding box of neuron,{value_of(row, 'tt')!r},{unit},layout")
            status = "met"
        else:
            for corner, where in places(row, list(corners)):
                lines.append(f"{row['name']},{where},{value_of(row, corner)!r},{unit},layout")
            status = "measured (stretch)" if row.get("stretch") else "met"
        about = row["about"].replace("|", "\\|")
        table.append(f"| {about} | x | 1 | {unit} | tt | 1 | 1 | {status} |")
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    (spec / "table.md").write_text("\n".join(table) + "\n")

    # Report and the record of the run
    report = {"verdict": "PASS", "checks": {},
              "figures": {"comparator.area_um2": 1400.0, "synapse.area_um2": 2600.0, "refractory.area_um2": 400.0,
                          "mirror_ref.area_um2": 490.0, "neuron.area_um2": 4500.0}}
    (run / "report.json").write_text(json.dumps(report))
    digest = hashlib.sha256((run / "report.json").read_bytes()).hexdigest()
    record = root / "signoff" / "neuron.run"
    record.write_text("command = signoff run signoff/neuron.toml\ncommit = 0123456789abcdef\nchanged files = 0\n"
                      "started = 2026-01-01T00:00:00Z\nverdict = SIGNOFF PASS neuron: 7 passed\n"
                      f"report = {digest}\n")

    # Figures that the engine printed in each run folder
    for corner in corners:
        currents = {f"current_c{code:02d}_na": 100.0 * code - 1.0 for code in range(16)}
        linearity = {f"dnl_c{code:02d}": 0.001 for code in range(1, 16)}
        linearity.update({f"inl_c{code:02d}": -0.001 for code in range(1, 15)})
        write_log(spec / "dac" / corner, {**currents, **linearity})
        write_log(spec / "pulse" / corner, {f"{prefix}charge_error_lsb_{level}_c{code:02d}": 0.01 * code
                                            for prefix in ("", "first_") for level in ("v01", "v11")
                                            for code in (1, 8, 15)})
        write_log(spec / "powerup" / corner, {f"{key}_{case}": value for case in ("10na", "1ua", "1ua_dc")
                                              for key, value in (("first_spike_periods", 0.85), ("first_spike_us", 130),
                                                                 ("period_us", 152.7), ("release_us", 4.2),
                                                                 ("vmem_ramp_end", 0.18))})
    for index in range(1, SAMPLES + 1):
        gain = 1 + 0.01 * (1 if index % 2 else -1)
        write_log(spec / "dac" / f"tt_sample_{index}",
                  {f"current_c{code:02d}_na": 100.0 * code * gain - 1.0 for code in range(16)})
        write_log(spec / "comparator" / f"tt_sample_{index}", {"offset_mv": 0.1 * (index - 20.5)})
        write_log(spec / "mirror" / f"tt_sample_{index}", {"error_pct": 0.01 * (index - 20.5)})

    # Views, bench conditions and lists
    lef = root / "neuron.lef"
    lef.write_text("MACRO neuron\n  SIZE 67.525 BY 68.020 ;\n"
                   + "".join(LEF_PIN.format(name=name, direction=direction, use=use, x=index, x2=index + 0.6)
                             for index, (name, (direction, use)) in enumerate(PINS.items()))
                   + "END neuron\n")
    rate_netlist = root / "rate.spice"
    rate_netlist.write_text("Ibias feed ibias DC 1u\nIleak leak_supply ileak DC 1n\nCspike spike 0 200f\n")
    floorplan = root / "neuron_floorplan.png"
    floorplan.write_bytes(b"png")
    pending = root / "pending"
    pending.write_text("regsyn:stretch:leakage_125c  the leakage bench is not written yet\n")

    # Crossings table with each row in the middle of its limits, and the highest static current at one point
    study_rows, _ = crossings.binding_rows(CONFIG)
    points = [point[0] for point in crossings.grid()]
    values = {}
    for row in study_rows:
        where = [points[0], crossings.named_points()["tt"]] if row.get("samples") else points
        values[row["name"]] = {point: value_of(row, "tt") for point in where}
    values["static_current"][CROSSING_WORST] = 1.75
    crossings_table = root / "crossings.csv"
    crossings.write_table(crossings_table, study_rows, values)
    return {"config": CONFIG, "run_folder": run, "record": record, "lef": lef, "floorplan": floorplan,
            "pending": pending, "rate_netlist": rate_netlist, "schematic": ROOT / "xschem" / "neuron.sch",
            "crossings_table": crossings_table}


@pytest.fixture
def stand_in(tmp_path):
    return make_run(tmp_path)


def build(paths, out):
    return datasheet.build(out, **paths)


# Whole datasheet

def test_the_stand_in_run_gives_a_whole_datasheet(stand_in, tmp_path):
    path = build(stand_in, tmp_path / "out")
    text = path.read_text()
    print(text[:400])
    assert text.splitlines()[0].startswith("*Generated by `make datasheet`")
    for word in ("n/a", "nan", "None", "inf"):
        assert word not in text.split(), word
    for name in ("rate", "dac_current", "dac_linearity", "offset"):
        plot = tmp_path / "out" / f"{name}.png"
        print(f"{plot.name}: {plot.stat().st_size} bytes")
        assert 0 < plot.stat().st_size < 200_000
        assert f"]({name}.png)" in text
    assert "| `neuron` | 4500 | 100.0 % |" in text
    assert "routing and gaps between blocks | 100 | 2.2 %" in text


def test_the_crossings_section_shows_the_grid_worst_beside_sign_offs(stand_in, tmp_path):
    text = build(stand_in, tmp_path / "out").read_text()
    line = next(line for line in text.splitlines() if line.startswith("| `static_current` | at most 2 uA |"))
    print(line)
    assert f"| 1.750 uA | {CROSSING_WORST} | 12 % |" in line
    assert line.endswith("| no |")


def test_a_missing_crossings_table_fails_naming_it(stand_in, tmp_path):
    stand_in["crossings_table"].unlink()
    with pytest.raises(DatasheetError, match="crossings.csv is missing; run make crossings"):
        build(stand_in, tmp_path / "out")


def test_the_power_up_table_holds_each_case_at_each_corner(stand_in, tmp_path):
    text = build(stand_in, tmp_path / "out").read_text()
    lines = [line for line in text.splitlines() if line.startswith("| 1 uA | operating point |")]
    print("\n".join(lines))
    assert len(lines) == 3
    assert lines[0] == "| 1 uA | operating point | tt | 0.85 | 130 | 153 | 4.20 | 0.180 |"


def test_a_plotted_point_equals_its_table_value(stand_in, tmp_path):
    text = build(stand_in, tmp_path / "out").read_text()
    run = datasheet.Run(CONFIG, stand_in["run_folder"], stand_in["record"])
    series = datasheet.rates(run, datasheet.load_bench("model"))["series"]
    current, neuron, model = plots.rate_points(series)["tt"][0]
    row = next(line for line in text.splitlines() if line.startswith("| 10 nA |"))
    cells = [cell.strip() for cell in row.split("|")[1:-1]]
    print(f"plotted {current} nA: {neuron} and {model} kHz; table {cells[1:3]}")
    assert current == pytest.approx(10.0)
    assert (neuron, model) == (float(cells[1]), float(cells[2])) == (6.557, 6.654)


def test_the_energy_a_spike_reads_its_hand_value_in_the_table(stand_in, tmp_path):
    # Hand value: 3.3 V x 3.0 uA / 500 kHz = 19.8 pJ
    text = build(stand_in, tmp_path / "out").read_text()
    assert "| `tt` | 3.3 | 3.00 | 500 | 19.8 |" in text


@pytest.mark.parametrize("moved, agrees", [(3.017, True), (3.035, False)])
def test_the_supply_current_of_two_runs_of_one_commit_agrees(tmp_path, monkeypatch, moved, agrees):
    # The sign-off runs of 32fd1d1 and 7fb5014 printed 3.015 and 3.017 uA at tt; a move of 0.02 uA is a change
    monkeypatch.setitem(KNOWN, ("supply_current_1ua", "tt"), 3.015)
    first = build(make_run(tmp_path / "first"), tmp_path / "first" / "out")
    monkeypatch.setitem(KNOWN, ("supply_current_1ua", "tt"), moved)
    second = build(make_run(tmp_path / "second"), tmp_path / "second" / "out")
    found = compare.differences(second, first)
    print(found)
    assert (found == []) is agrees


# Margins, picks and figures

@pytest.mark.parametrize("value, least, most, expected", [
    (0.255, -0.5, 0.5, 49.0), (-0.255, -0.5, 0.5, 49.0), (1.317, None, 2.0, 34.15), (37, 32, None, 15.625),
    (0.5001, -0.5, 0.5, -0.02), (31.9, 32, None, -0.3125)])
def test_a_margin_is_the_distance_to_the_nearer_limit_over_its_size(value, least, most, expected):
    found, relative = figures.margin(value, least, most)
    print(f"{value} against {least} to {most}: {found} %")
    assert relative
    assert found == pytest.approx(expected)


def test_a_margin_to_a_limit_of_zero_is_the_distance():
    assert figures.margin(0, 0, 0) == (0, False)
    assert figures.margin(1, 0, 0) == (-1, False)

    # With one limit of zero, the nearer limit by distance counts, in either place
    assert figures.margin(2, 0, 10) == (2, False)
    assert figures.margin(9, 0, 10) == (1, False)
    assert figures.margin(-9, -10, 0) == (1, False)


@pytest.mark.parametrize("values, least, most, expected", [
    ([0.1, -0.3], -0.5, 0.5, -0.3), ([-0.3, 0.1], -0.5, 0.5, -0.3), ([0.4, -0.3], -0.5, 0.5, 0.4),
    ([40, 37], 32, None, 37), ([37, 40], 32, None, 37), ([1.2, 1.31], None, 2, 1.31), ([1.31, 1.2], None, 2, 1.31)])
def test_the_worst_value_is_the_nearest_its_limit_in_either_order(values, least, most, expected):
    assert figures.worst(values, least, most) == expected


@pytest.mark.parametrize("found", [[("", 2.0), ("", 1.0)], [("", 1.0), ("", 2.0)]])
def test_a_row_without_a_limit_shows_its_least_and_greatest_in_either_order(found):
    row = {"name": "delay", "unit": "ns"}
    assert datasheet.corner_cell(row, [("vth=0.3", value) for _, value in found]) == "1 to 2"


@pytest.mark.parametrize("found", [[("temp=-40", 1.31), ("temp=125", 1.2)], [("temp=125", 1.2), ("temp=-40", 1.31)]])
def test_a_row_with_a_limit_shows_its_worst_point_in_either_order(found):
    row = {"name": "static_current", "unit": "uA", "max": 2.0}
    assert datasheet.corner_cell(row, found) == "1.310 at temp=-40"


def test_a_worst_without_a_limit_or_a_value_fails():
    with pytest.raises(DatasheetError, match="needs a limit"):
        figures.worst([1.0], None, None)
    with pytest.raises(DatasheetError, match="no value"):
        figures.worst([], 0, 1)


def test_the_weight_resolution_of_a_hand_case():
    # Hand values: code 0 at 0 and code 1 at 100 nA, each +- 1 nA over two neurons, sigma sqrt(2); code 2 at 103 nA.
    # Step 0 to 1: gap 100 - 6 sqrt(2) = 91.51 nA, separation 100 / (2 sqrt(2)) = 35.36. Step 1 to 2: gap
    # 3 - 6 sqrt(2) = -5.49 nA, so it is not resolved, and the two resolved levels give 1 bit.
    found = figures.weight_resolution([[-1.0, 1.0], [99.0, 101.0], [102.0, 104.0]])
    print(found)
    assert found["steps"][0]["gap"] == pytest.approx(100 - 6 * math.sqrt(2))
    assert found["steps"][0]["separation"] == pytest.approx(100 / (2 * math.sqrt(2)))
    assert found["steps"][1]["gap"] == pytest.approx(3 - 6 * math.sqrt(2))
    assert [step["resolved"] for step in found["steps"]] == [True, False]
    assert (found["resolved"], found["levels"], found["bits"]) == (1, 2, 1.0)


@pytest.mark.parametrize("separation, resolved", [(3.01, True), (3.0, False), (2.99, False)])
def test_a_step_is_resolved_just_past_three_sigma(separation, resolved):
    # Two codes of sigma sqrt(2) each: a mean difference of separation x 2 sqrt(2) gives that separation.
    difference = separation * 2 * math.sqrt(2)
    found = figures.weight_resolution([[-1.0, 1.0], [difference - 1.0, difference + 1.0]])
    print(f"separation {found['steps'][0]['separation']:.4f}, gap {found['steps'][0]['gap']:.4f} nA")
    assert found["steps"][0]["resolved"] is resolved


@pytest.mark.parametrize("codes, code", [([[0.0, 1.0], [50.0, 51.0], [52.0, 53.0]], 2),
                                         ([[0.0, 1.0], [2.0, 3.0], [52.0, 53.0]], 1)])
def test_the_least_separation_is_picked_wherever_it_lies(codes, code):
    # Hand value: the close step's means lie 2 nA apart with a sigma of sqrt(0.5) each, so its separation is sqrt(2).
    least = figures.weight_resolution(codes)["least"]
    assert least["code"] == code
    assert least["separation"] == pytest.approx(math.sqrt(2))


def test_codes_over_different_neurons_fail():
    with pytest.raises(DatasheetError, match="different numbers of neurons"):
        figures.weight_resolution([[0.0, 1.0], [100.0, 101.0, 102.0]])


def test_the_energy_a_spike_of_a_hand_case():
    # Hand value: 3.3 V x 3.0 uA / 500 kHz = 19.8 pJ
    assert figures.energy_per_spike(3.3, 3.0e-6, 500e3) == pytest.approx(19.8e-12)
    with pytest.raises(DatasheetError, match="positive"):
        figures.energy_per_spike(3.3, 3.0e-6, 0.0)


@pytest.mark.parametrize("value, text", [(0.25709, "0.2571"), (-5.97032, "-5.970"), (4593.05, "4593"),
                                         (41.0, "41"), (0.0, "0"), (0.00092934, "0.0009293")])
def test_a_figure_shows_four_significant_digits(value, text):
    assert figures.shown(value) == text


def test_the_supply_current_and_energy_print_coarser_than_their_unit():
    assert figures.in_unit(3.01549, "uA", "supply_current_1ua") == "3.02"
    assert figures.in_unit(3.01549, "uA", "static_current") == "3.015"
    assert figures.shown(20.3115, figures.ENERGY_DIGITS) == "20.3"


@pytest.mark.parametrize("value, unit, text", [(-0.2571013, "LSB", "-0.257"), (-0.0002, "LSB", "0.000"),
                                               (2.98117, "%", "2.98"), (37.0, "spikes", "37"), (1.31744, "uA", "1.317"),
                                               (489.822, "kHz", "489.8"), (-0.959152, "nA", "-0.96"),
                                               (1503.23, "nA", "1503.23"), (0.0325346, "ns", "0.03253"),
                                               (0.966435, "periods", "0.97"), (0.966254, "periods", "0.97")])
def test_a_figure_prints_at_its_unit_s_resolution(value, unit, text):
    assert figures.in_unit(value, unit) == text


# Failures of the sources

def test_a_missing_values_file_fails_naming_it(stand_in, tmp_path):
    values = stand_in["run_folder"] / "spec" / "values.csv"
    values.unlink()
    with pytest.raises(DatasheetError, match=f"{values} is missing") as error:
        build(stand_in, tmp_path / "out")
    print(error.value)


def test_a_missing_row_fails_naming_it(stand_in, tmp_path):
    values = stand_in["run_folder"] / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("vbp_kick,")))
    with pytest.raises(DatasheetError, match="no value of row vbp_kick") as error:
        build(stand_in, tmp_path / "out")
    print(error.value)


def test_a_garbled_value_fails_naming_the_file_and_line(stand_in, tmp_path):
    values = stand_in["run_folder"] / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    number = next(index for index, line in enumerate(lines) if line.startswith("reset_residue,"))
    lines[number] = lines[number].replace(lines[number].split(",")[2], "1.2.3")
    values.write_text("\n".join(lines) + "\n")
    with pytest.raises(DatasheetError, match=rf"values.csv:{number + 1}: row reset_residue .* reads '1.2.3'") as error:
        build(stand_in, tmp_path / "out")
    print(error.value)


def test_a_missing_sample_folder_fails_naming_it(stand_in, tmp_path):
    folder = stand_in["run_folder"] / "spec" / "dac" / "tt_sample_7"
    for path in folder.iterdir():
        path.unlink()
    folder.rmdir()
    with pytest.raises(DatasheetError, match=f"{folder} is missing") as error:
        build(stand_in, tmp_path / "out")
    print(error.value)


def test_a_sample_without_its_figure_fails_naming_the_log(stand_in, tmp_path):
    log = stand_in["run_folder"] / "spec" / "comparator" / "tt_sample_3" / "command.log"
    log.write_text("delay_ns = 466\n")
    with pytest.raises(DatasheetError, match=f"{log}: ngspice printed no offset_mv") as error:
        build(stand_in, tmp_path / "out")
    print(error.value)


def test_a_record_of_another_run_fails(stand_in, tmp_path):
    report = stand_in["run_folder"] / "report.json"
    report.write_text(report.read_text().replace("1400.0", "1401.0"))
    with pytest.raises(DatasheetError, match="records another run") as error:
        build(stand_in, tmp_path / "out")
    print(error.value)


def test_a_missing_record_fails_naming_it(stand_in, tmp_path):
    stand_in["record"].unlink()
    with pytest.raises(DatasheetError, match="neuron.run is missing; run make signoff-neuron"):
        build(stand_in, tmp_path / "out")


def test_a_lef_pin_without_a_direction_fails(stand_in, tmp_path):
    lef = stand_in["lef"]
    lef.write_text(lef.read_text().replace("    DIRECTION OUTPUT ;\n", "", 1))
    with pytest.raises(DatasheetError, match="pin spike has no DIRECTION"):
        build(stand_in, tmp_path / "out")


def test_a_template_that_names_a_figure_no_source_holds_fails(stand_in, tmp_path):
    template = tmp_path / "broken.md.j2"
    template.write_text(datasheet.TEMPLATE.read_text() + "\n{{ dac.resolution.sigma_of_nothing }}\n")
    with pytest.raises(DatasheetError, match="names a figure that no source holds") as error:
        datasheet.build(tmp_path / "out", template=template, **stand_in)
    print(error.value)


def test_a_not_measured_row_without_a_pending_reason_fails(stand_in, tmp_path):
    stand_in["pending"].write_text("next:wta  the winner-take-all block is not built yet\n")
    with pytest.raises(DatasheetError, match="no row gives the reason that leakage_125c is not measured"):
        build(stand_in, tmp_path / "out")


# Staleness check

TABLE = """*Generated*

| Row | tt | Margin |
|---|---|---|
| `dac_dnl_c08` | -0.2571 | 48.6 % |
| `static_current` | 1.317 at temp=-40 vdd=3.6 | 34.1 % |

- Commit: {commit}, started {started}.
"""


def write_pair(tmp_path, old, new):
    committed, written = tmp_path / "committed.md", tmp_path / "new.md"
    committed.write_text(old)
    written.write_text(new)
    return written, committed


def test_an_equal_datasheet_passes_whatever_its_run_line(tmp_path):
    written, committed = write_pair(tmp_path, TABLE.format(commit="abc", started="2026-01-01"),
                                    TABLE.format(commit="def", started="2026-12-26"))
    assert compare.differences(written, committed) == []
    assert compare.main([str(written), str(committed)]) == 0


@pytest.mark.parametrize("new, passes", [("-0.2572", True), ("-0.2570", True), ("-0.2573", False),
                                         ("-0.2569", False)])
def test_a_number_one_unit_off_passes_and_two_fail(tmp_path, new, passes):
    old = TABLE.format(commit="abc", started="x")
    written, committed = write_pair(tmp_path, old, old.replace("-0.2571", new))
    found = compare.differences(written, committed)
    print(found)
    assert (found == []) is passes


def test_moved_words_or_rows_fail(tmp_path):
    old = TABLE.format(commit="abc", started="x")
    written, committed = write_pair(tmp_path, old, old.replace("at temp=-40", "at temp=125"))
    assert compare.differences(written, committed)
    written, committed = write_pair(tmp_path, old, old.replace("| `dac_dnl_c08` | -0.2571 | 48.6 % |\n", ""))
    found = compare.differences(written, committed)
    print(found)
    assert any("table lines" in line for line in found)
    assert compare.main([str(written), str(committed)]) == 1


def test_a_missing_committed_datasheet_fails(tmp_path):
    written = tmp_path / "new.md"
    written.write_text(TABLE)
    assert compare.main([str(written), str(tmp_path / "missing.md")]) == 1


def test_a_plot_past_the_largest_size_fails(stand_in, tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "LARGEST", 5_000)
    with pytest.raises(DatasheetError, match="bytes, over the datasheet's 5000") as error:
        build(stand_in, tmp_path / "out")
    print(error.value)
