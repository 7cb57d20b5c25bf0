"""Pulse bench time step study."""

import math

import pytest

from conftest import ROOT, load_study
from regsyn.char import EngineError
from regsyn.char import header as headers
from regsyn.char.run import parse_values


study = load_study("pulse_time_step")
pulse = study.pulse

OPTION = ".option reltol=1e-5 method=gear"
PULSE_STEP = "        set step = 20n"
LOW_STEP = "        set step = 1u"
TRANSIENT = "      tran 1n 20.5u 0 $step"



def printed_pulse_figures(output, dut_text, source):
    """The pulse figures from printed output, read as the engine reads a run."""
    return pulse.figures(parse_values(output, pulse.RAW, source), dut_text, source)

def changed_lines(before, after):
    """The pairs of old and new lines that differ, after checking that no line was added or dropped."""
    old, new = before.splitlines(), after.splitlines()
    assert len(old) == len(new)
    return [(first, second) for first, second in zip(old, new) if first != second]


@pytest.fixture
def bench(cases):
    return (cases / "time_step_pulse.spice").read_text()


def variant(name):
    found = [variant for variant in study.VARIANTS if variant.name == name]
    assert len(found) == 1, name
    return found[0]


# Rewrites of the bench

# Each variant's changed lines on the bench as built, gear at 20 ns with pre low at 1 us
VARIANT_LINES = {
    "trap_5n": [(OPTION, ".option reltol=1e-5 method=trap"), (PULSE_STEP, "        set step = 5n")],
    "trap_10n": [(OPTION, ".option reltol=1e-5 method=trap"), (PULSE_STEP, "        set step = 10n")],
    "trap_20n": [(OPTION, ".option reltol=1e-5 method=trap")],
    "gear_10n": [(PULSE_STEP, "        set step = 10n")],
    "gear_20n": [],
    "gear_20n_low_20n": [(LOW_STEP, "        set step = 20n")],
}


def test_every_variant_is_tested():
    assert {variant.name for variant in study.VARIANTS} == set(VARIANT_LINES)
    assert study.REFERENCE in VARIANT_LINES and study.BUILT in VARIANT_LINES


def test_the_case_bench_holds_each_line_once(bench):
    for line in (OPTION, PULSE_STEP, LOW_STEP, TRANSIENT):
        assert bench.splitlines().count(line) == 1, line


@pytest.mark.parametrize("name", sorted(VARIANT_LINES))
def test_a_variant_changes_exactly_its_lines(bench, name):
    written = study.variant_bench(bench, variant(name), "time_step_pulse.spice")
    changed = changed_lines(bench, written)
    print(f"{name}: {changed}")
    assert changed == VARIANT_LINES[name]


@pytest.mark.parametrize("pattern, value, line, new", [
    ("METHOD", "trap", OPTION, ".option reltol=1e-5 method=trap"),
    ("PULSE_STEP", "7n", PULSE_STEP, "        set step = 7n"),
    ("LOW_STEP", "3u", LOW_STEP, "        set step = 3u"),
])
def test_each_rewrite_changes_exactly_its_line(bench, pattern, value, line, new):
    written = study.rewrite(bench, getattr(study, pattern), value, pattern, "case")
    changed = changed_lines(bench, written)
    print(f"{pattern}: {changed}")
    assert changed == [(line, new)]


def test_the_steps_go_to_their_own_runs(bench):
    # Give the two runs unequal steps in both orders, so that a swap of the runs shows.
    for pulse_step, low_step in (("5n", "2u"), ("2u", "5n")):
        written = study.variant_bench(bench, study.Variant("case", "case", "gear", pulse_step, low_step), "case")
        lines = written.splitlines()
        pulse_run = lines.index("        set run = pulse")
        low_run = lines.index("        set run = low")
        print(lines[pulse_run + 1], lines[low_run + 1])
        assert lines[pulse_run + 1] == f"        set step = {pulse_step}"
        assert lines[low_run + 1] == f"        set step = {low_step}"


def test_the_method_keeps_the_rest_of_its_line(bench):
    text = bench.replace(OPTION, ".option reltol=1e-5 method=gear maxord=2")
    written = study.variant_bench(text, variant("trap_5n"), "case")
    assert ".option reltol=1e-5 method=trap maxord=2" in written.splitlines()


@pytest.mark.parametrize("line, what", [
    (OPTION, "the .option line with method="),
    (PULSE_STEP, "the step of the run with the pulses"),
    (LOW_STEP, "the step of the run with pre low"),
])
def test_a_missing_line_fails(bench, line, what):
    without = bench.replace(f"{line}\n", "")
    assert without != bench
    with pytest.raises(study.StudyError, match=f"{what} appears 0 times, not once"):
        study.variant_bench(without, variant("trap_5n"), "case")


@pytest.mark.parametrize("line, what", [
    (OPTION, "the .option line with method="),
    ("        set run = pulse\n" + PULSE_STEP, "the step of the run with the pulses"),
    ("        set run = low\n" + LOW_STEP, "the step of the run with pre low"),
])
def test_a_doubled_line_fails(bench, line, what):
    assert bench.count(f"{line}\n") == 1
    doubled = bench.replace(f"{line}\n", f"{line}\n{line}\n")
    with pytest.raises(study.StudyError, match=f"{what} appears 2 times, not once"):
        study.variant_bench(doubled, variant("gear_20n"), "case")


def test_a_step_away_from_its_run_fails(bench):
    # Check that a step is found by the run it follows: with a line between them, neither is found.
    moved = bench.replace("        set run = low\n", "        set run = low\n        * the low run\n")
    with pytest.raises(study.StudyError, match="the step of the run with pre low appears 0 times"):
        study.variant_bench(moved, variant("gear_20n"), "case")


def test_an_option_line_without_a_method_fails(bench):
    text = bench.replace(OPTION, ".option reltol=1e-5")
    with pytest.raises(study.StudyError, match="the .option line with method= appears 0 times"):
        study.variant_bench(text, variant("gear_20n"), "case")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(f"{TRANSIENT}\n", ""), "the bench has 0 tran lines, not one"),
    (lambda text: text.replace(f"{TRANSIENT}\n", f"{TRANSIENT}\n{TRANSIENT}\n"), "the bench has 2 tran lines, not one"),
    (lambda text: text.replace(TRANSIENT, "      tran 1n 20.5u 0 20n"), "the tran line does not end in \\$step"),
])
def test_a_transient_that_takes_no_step_from_the_runs_fails(bench, change, message):
    with pytest.raises(study.StudyError, match=message):
        study.variant_bench(change(bench), variant("trap_5n"), "case")


def test_every_variant_rewrites_the_built_bench():
    path = ROOT / study.PULSE_BENCH
    assert path.is_file(), f"{path} is missing; run make benches first"
    built = path.read_text()
    for known in study.VARIANTS:
        changed = changed_lines(built, study.variant_bench(built, known, str(path)))
        print(f"{known.label}: {len(changed)} lines changed")
        assert len(changed) == len(VARIANT_LINES[known.name])
    assert study.variant_bench(built, variant(study.BUILT), str(path)) == built


# Largest difference from the reference


def errors(**values):
    """Steady errors of the six cases, zero unless given."""
    return {case: values.get(case, 0.0) for case in pulse.CASES}


@pytest.mark.parametrize("first, second, case, value", [
    (0.0101, -0.0100, "v01_c08", 0.0101),
    (-0.0101, 0.0100, "v01_c08", -0.0101),
    (0.0100, -0.0101, "v11_c15", -0.0101),
    (-0.0100, 0.0101, "v11_c15", 0.0101),
])
def test_the_largest_difference_keeps_its_sign(first, second, case, value):
    found = study.largest_difference(errors(v01_c08=first, v11_c15=second), errors())
    print(found)
    assert found[0] == case
    assert found[1] == pytest.approx(value, abs=1e-12)


def test_the_largest_difference_is_the_same_in_either_order_of_the_cases():
    given = errors(v01_c01=0.004, v11_c08=-0.006)
    reversed_cases = dict(reversed(list(given.items())))
    assert study.largest_difference(given, errors()) == study.largest_difference(reversed_cases, errors())
    assert study.largest_difference(given, errors())[0] == "v11_c08"


def test_the_difference_is_taken_from_the_reference():
    # The variant is flat at 0.02; the reference moves 0.03 down at one case and 0.01 up at another.
    for low, high in (("v01_c01", "v11_c15"), ("v11_c15", "v01_c01")):
        reference = errors(**{case: 0.02 for case in pulse.CASES})
        reference[low] = 0.05
        reference[high] = 0.01
        case, value = study.largest_difference(errors(**{case: 0.02 for case in pulse.CASES}), reference)
        print(low, high, case, value)
        assert case == low
        assert value == pytest.approx(-0.03, abs=1e-12)


def test_a_tie_gives_the_first_case():
    assert study.largest_difference(errors(v01_c15=0.01, v11_c01=-0.01), errors()) == ("v01_c15", 0.01)


def test_a_case_missing_from_either_side_fails():
    short = errors()
    del short["v11_c08"]
    with pytest.raises(study.StudyError, match="are not the reference's"):
        study.largest_difference(short, errors())
    with pytest.raises(study.StudyError, match="are not the reference's"):
        study.largest_difference(errors(), short)


def test_no_reference_fails():
    with pytest.raises(study.StudyError, match="no reference case"):
        study.largest_difference({}, {})


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_a_difference_that_is_not_finite_fails(value):
    with pytest.raises(study.StudyError, match="the difference of v01_c08 is"):
        study.largest_difference(errors(v01_c08=value), errors())


# Figures from a run


@pytest.fixture
def output(cases):
    return (cases / "time_step_pulse_output.txt").read_text()


def test_a_run_reads_its_steady_errors(output):
    # The output holds the synapse schematic's run at tt, gear at 20 ns; check two cases against their charges.
    figures = printed_pulse_figures(output, "", "case")
    steady = study.steady_errors(figures, "case")
    print(steady)
    assert list(steady) == pulse.CASES
    assert steady["v01_c15"] == pytest.approx((1.50275e-12 - 1.60394e-16 - 15e-13) / 1e-13, abs=1e-9)
    assert steady["v11_c15"] == pytest.approx((1.49989e-12 - 1.50238e-16 - 15e-13) / 1e-13, abs=1e-9)
    first = study.figure(figures, "first_charge_error_lsb_v01_c15", "case")
    assert first == pytest.approx((1.49308e-12 - 4.81183e-17 - 15e-13) / 1e-13, abs=1e-9)


def test_a_missing_charge_fails(output):
    without = output.replace("second_pulse_v11_c08 = 8.00848E-13\n", "")
    assert without != output
    with pytest.raises(EngineError, match="ngspice printed no second_pulse_v11_c08"):
        printed_pulse_figures(without, "", "case")


@pytest.mark.parametrize("text, message", [("8.00848E-1x", "not a number"), ("nan", "is nan")])
def test_a_garbled_charge_fails(output, text, message):
    garbled = output.replace("second_pulse_v11_c08 = 8.00848E-13", f"second_pulse_v11_c08 = {text}")
    assert garbled != output
    with pytest.raises(EngineError, match=message):
        printed_pulse_figures(garbled, "", "case")


def test_a_missing_figure_fails(output):
    figures = printed_pulse_figures(output, "", "case")
    del figures["charge_error_lsb_v11_c08"]
    with pytest.raises(study.StudyError, match="no figure charge_error_lsb_v11_c08"):
        study.steady_errors(figures, "case")


@pytest.mark.parametrize("value", [math.nan, -math.inf, "0.01", None])
def test_a_garbled_figure_fails(output, value):
    figures = printed_pulse_figures(output, "", "case")
    figures["first_charge_error_lsb_v01_c15"] = value
    message = "no figure" if value is None else "not a finite number"
    with pytest.raises(study.StudyError, match=message):
        study.figure(figures, "first_charge_error_lsb_v01_c15", "case")


# Runs on a stand-in


@pytest.mark.parametrize("name", [study.REFERENCE, study.BUILT])
def test_a_variant_runs_on_a_stand_in(bench, cases, tmp_path, name):
    # The stand-in adds -6 fC, -0.06 LSB, at 0.1 V and +14 fC, +0.14 LSB, at 1.1 V to every pulse, whatever the code.
    known = variant(name)
    text = study.variant_bench(bench, known, "time_step_pulse.spice")
    corner = headers.corners(ROOT / headers.LIMITS)["tt"]
    figures, seconds = study.run_variant(text, known, cases / "neuron_charge.spice", corner, tmp_path / name)
    steady = study.steady_errors(figures, "case")
    print(f"{known.label}: {steady} in {seconds:.1f} s")
    for case, value in steady.items():
        assert value == pytest.approx(-0.06 if case.startswith("v01") else 0.14, abs=0.002), case
    assert seconds > 0
    assert f"method={known.method}" in (tmp_path / name / "run.sp").read_text()


def test_a_dut_without_the_neuron_fails(bench, tmp_path):
    dut = tmp_path / "other.spice"
    dut.write_text(".subckt other a b\nR1 a b 1k\n.ends other\n")
    with pytest.raises(EngineError, match="no .subckt neuron"):
        study.run_variant(bench, variant(study.BUILT), dut, headers.corners(ROOT / headers.LIMITS)["tt"],
                          tmp_path / "run")


# Table


def result(shift, seconds):
    return {"steady": errors(**{case: 0.01 + shift for case in pulse.CASES}), "first": -0.07, "seconds": seconds}


def test_the_table_names_each_variant_once():
    results = {known.name: result(0.001 * index, 10 * index) for index, known in enumerate(study.VARIANTS)}
    lines = study.rows(results)
    text = study.rst_table(lines, "case.spice", "tt", OPTION)
    print(text)
    assert [line[0] for line in lines] == [known.label for known in study.VARIANTS]
    assert all(len(line) == len(study.COLUMNS) for line in lines)
    assert lines[0][7] == "reference"
    assert lines[4][8] == "as built"
    assert lines[2][7] == "+0.0020, code 1 at 0.1 V"
    assert lines[2][8] == "-0.0020, code 1 at 0.1 V"
    assert text.count("   * - ") == len(study.VARIANTS) + 1


def test_a_table_without_a_variant_fails():
    results = {known.name: result(0.0, 1) for known in study.VARIANTS if known.name != "trap_20n"}
    with pytest.raises(study.StudyError, match="no result for trap, 20 ns"):
        study.rows(results)


# Command line, each stopped before any run


@pytest.mark.parametrize("workers", ["0", "4"])
def test_workers_past_the_limit_fail(workers, capsys):
    assert study.main(["--workers", workers]) == 1
    assert f"--workers {workers}: give 1 to 3" in capsys.readouterr().err


def test_a_dut_without_a_table_fails(capsys):
    assert study.main(["--dut", str(ROOT / "build" / "extracted" / "neuron.spice")]) == 1
    assert "--table: name the table to write" in capsys.readouterr().err


def test_a_missing_dut_fails(tmp_path, capsys):
    assert study.main(["--dut", str(tmp_path / "none.spice"), "--table", str(tmp_path / "table.rst")]) == 1
    assert "the neuron netlist is missing" in capsys.readouterr().err
    assert not (tmp_path / "table.rst").exists()


def test_an_unknown_corner_fails(tmp_path, capsys):
    assert study.main(["--corner", "tt_hot", "--table", str(tmp_path / "table.rst")]) == 1
    assert "no corner tt_hot" in capsys.readouterr().err
