"""Synapse benches: DAC linearity and pulse charge on the neuron, static current on the synapse."""

import math
import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, load_bench, netlist_bench, printed_figures
from regsyn.char import EngineError
from regsyn.char.netlist import logical_lines, xschem_netlist
from regsyn.char.run import parse_values

BENCHES = ("dac", "pulse", "synapse_static")


dac = load_bench("dac")
pulse = load_bench("pulse")
synapse_static = load_bench("synapse_static")


def staircase(steps_na, start_na=0.0):
    """Raw DAC currents, in A, from code 0's current and the 15 steps after it, in nA."""
    assert len(steps_na) == 15
    currents = [start_na]
    for step in steps_na:
        currents.append(currents[-1] + step)
    return {f"i{code:02d}": current * 1e-9 for code, current in enumerate(currents)}


def steps_with(changes):
    steps = [100.0] * 15
    for code, step in changes.items():
        steps[code - 1] = step
    return steps


# DAC figure code on hand staircases


def test_an_ideal_staircase_is_linear():
    figures = dac.figures(staircase([100.0] * 15, start_na=0.5), "", "run")
    print(figures)
    assert figures["lsb_na"] == pytest.approx(100.0, abs=1e-9)
    for name, value in figures.items():
        if name != "lsb_na" and not name.startswith("current_"):
            assert value == pytest.approx(0.0, abs=1e-9), name


def test_each_code_prints_its_current_in_nanoamps():
    figures = dac.figures(staircase([100.0] * 15, start_na=-1.0), "", "run")
    for code in range(16):
        assert figures[f"current_c{code:02d}_na"] == pytest.approx(100.0 * code - 1.0, abs=1e-9), code


def test_a_step_of_one_and_a_half_lsb_paid_back_at_the_top():
    # The step into code 8 is 150 nA and the step into code 15 is 50 nA, so I15 - I0 stays 1500 nA and the LSB 100 nA.
    # DNL is +0.5 at code 8 and -0.5 at code 15. Codes 8 to 14 sit 50 nA, half an LSB, above the fit line.
    figures = dac.figures(staircase(steps_with({8: 150.0, 15: 50.0})), "", "run")
    print(figures)
    assert figures["lsb_na"] == pytest.approx(100.0, abs=1e-9)
    assert figures["dnl_c08"] == pytest.approx(0.5, abs=1e-9)
    assert figures["dnl_c15"] == pytest.approx(-0.5, abs=1e-9)
    for code in range(1, 8):
        assert figures[f"inl_c{code:02d}"] == pytest.approx(0.0, abs=1e-9)
    for code in range(8, 15):
        assert figures[f"inl_c{code:02d}"] == pytest.approx(0.5, abs=1e-9)
    assert figures["dnl_abs_max"] == pytest.approx(0.5, abs=1e-9)
    assert figures["inl_abs_max"] == pytest.approx(0.5, abs=1e-9)


def expect_one_heavy_unit(figures, tolerance):
    # One unit of w3 carries 150 nA, so I15 - I0 = 1550 nA and the LSB is 1550 / 15 = 103.33 nA.
    # Each 100 nA step reads 100 / 103.33 - 1 = -1/31, and the step into code 8, 150 nA, reads 150 / 103.33 - 1 = 14/31.
    # INL falls by 1/31 a code up to -7/31 at code 7, jumps to +7/31 at code 8 and falls back to +1/31 at code 14.
    assert figures["lsb_na"] == pytest.approx(1550 / 15, abs=tolerance * 100)
    for code in range(1, 16):
        expected = 14 / 31 if code == 8 else -1 / 31
        assert figures[f"dnl_c{code:02d}"] == pytest.approx(expected, abs=tolerance), code
    for code in range(1, 15):
        expected = -code / 31 if code < 8 else (15 - code) / 31
        assert figures[f"inl_c{code:02d}"] == pytest.approx(expected, abs=tolerance), code
    assert figures["dnl_abs_max"] == pytest.approx(14 / 31, abs=tolerance)
    assert figures["inl_abs_max"] == pytest.approx(7 / 31, abs=tolerance)


def test_a_heavy_unit_without_payback_moves_the_fit():
    figures = dac.figures(staircase(steps_with({8: 150.0})), "", "run")
    print(figures)
    expect_one_heavy_unit(figures, 1e-9)


@pytest.mark.parametrize("code, inl_code, inl", [
    # A 200 nA step into code 2 makes I15 - I0 = 1600 nA and the LSB 106.67 nA, so that step reads
    # 200 / 106.67 - 1 = +0.875 and the others -0.0625. Code 2 sits 300 nA up, 2.8125 LSB, which is INL +0.8125.
    (2, 2, 0.8125),
    # The same step into code 13 also reads DNL +0.875, but codes 1 to 12 now fall 0.0625 LSB a code
    # below the fit, down to -0.75 at code 12 just before the big step.
    (13, 12, -0.75),
])
def test_a_big_step_early_or_late(code, inl_code, inl):
    figures = dac.figures(staircase(steps_with({code: 200.0})), "", "run")
    print(f"200 nA step into code {code}: {figures}")
    assert figures["lsb_na"] == pytest.approx(1600 / 15, abs=1e-9)
    assert figures[f"dnl_c{code:02d}"] == pytest.approx(0.875, abs=1e-9)
    assert figures["dnl_abs_max"] == pytest.approx(0.875, abs=1e-9)
    assert figures[f"inl_c{inl_code:02d}"] == pytest.approx(inl, abs=1e-9)
    assert figures["inl_abs_max"] == pytest.approx(abs(inl), abs=1e-9)


def test_a_missing_code_fails():
    raw = staircase([100.0] * 15)
    del raw["i07"]
    with pytest.raises(EngineError, match="the bench printed no current for code 7"):
        dac.figures(raw, "", "run")


def test_a_current_that_is_not_finite_fails():
    raw = staircase([100.0] * 15)
    raw["i03"] = math.nan
    with pytest.raises(EngineError, match="the current of code 3 is nan"):
        dac.figures(raw, "", "run")


def test_a_falling_staircase_fails_on_its_negative_lsb():
    raw = staircase([-100.0] * 15, start_na=1600.0)
    with pytest.raises(EngineError, match="the LSB is .*, not positive"):
        dac.figures(raw, "", "run")


def test_a_code_that_draws_current_from_vmem_fails():
    raw = staircase([100.0] * 15)
    raw["i05"] = -1e-9
    with pytest.raises(EngineError, match="code 5 draws 1e-09 A from vmem"):
        dac.figures(raw, "", "run")


def test_the_leakage_of_code_0_reads():
    # Code 0 turns on no unit. The real synapse draws 2.44 pA from out there, ngspice's gmin on four drains.
    figures = dac.figures(staircase([100.0] * 15, start_na=-0.00244), "", "run")
    assert figures["lsb_na"] == pytest.approx(100.0, rel=1e-6)
    assert figures["dnl_abs_max"] < 1e-4


def test_the_leak_shifts_every_code_alike():
    # The neuron's leak mirror draws 1 nA from vmem at every code, so code 0 reads -1 nA and the fit moves with it.
    steps = steps_with({8: 150.0})
    without = dac.figures(staircase(steps), "", "run")
    shifted = dac.figures(staircase(steps, start_na=-1.0), "", "run")
    print(f"lsb_na {without['lsb_na']} without the leak, {shifted['lsb_na']} with it")
    assert shifted.keys() == without.keys()
    for name, value in without.items():
        moved = -1.0 if name.startswith("current_") else 0.0
        assert shifted[name] - value == pytest.approx(moved, abs=1e-9), name


# Pulse figure code on hand charges

# One LSB of charge, 100 nA x 1 us, and the length of each window, in C and s
LSB = 1e-13
WINDOW_LENGTHS = {"first": 3e-6, "second": 10e-6}

HAND_STEADY = {"v01_c01": 0.03, "v01_c08": -0.05, "v01_c15": 0.08, "v11_c01": -0.01, "v11_c08": 0.06, "v11_c15": -0.09}
HAND_FIRST = {"v01_c01": -0.02, "v01_c08": -0.13, "v01_c15": -0.37, "v11_c01": 0.01, "v11_c08": -0.04, "v11_c15": -0.15}
V06 = ["v06_c01", "v06_c08", "v06_c15"]


def charges(steady, first, current=0.0):
    """Raw charges, in C, for each case's error in LSB in the second and the first window.

    current is a steady current into vmem, in A, that flows in both runs.
    """
    raw = {}
    for window, found in (("second", steady), ("first", first)):
        background = current * WINDOW_LENGTHS[window]
        for case, error in found.items():
            raw[f"{window}_pulse_{case}"] = (int(case[-2:]) + error) * LSB + background
            raw[f"{window}_low_{case}"] = background
            raw[f"stop_pulse_{case}"] = raw[f"stop_low_{case}"] = pulse.STOP
    return raw


def zeros():
    return {case: 0.0 for case in pulse.CASES}


def test_each_case_reads_its_error_with_its_sign():
    figures = pulse.figures(charges(HAND_STEADY, HAND_FIRST), "", "run")
    print(figures)
    for case in pulse.CASES:
        assert figures[f"charge_error_lsb_{case}"] == pytest.approx(HAND_STEADY[case], abs=1e-9), case
        assert figures[f"first_charge_error_lsb_{case}"] == pytest.approx(HAND_FIRST[case], abs=1e-9), case
    assert figures["charge_error_lsb"] == pytest.approx(-0.09, abs=1e-9)
    assert figures["first_charge_error_lsb"] == pytest.approx(-0.37, abs=1e-9)
    assert len(figures) == 2 + 2 * len(pulse.CASES)


@pytest.mark.parametrize("figure, window", [("charge_error_lsb", "second"), ("first_charge_error_lsb", "first")])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("largest", ["v01_c01", "v11_c15"])
def test_the_largest_error_keeps_its_sign(figure, window, sign, largest):
    # Put 0.2 LSB in the first or the last case and 0.15 LSB of the other sign in the case across from it.
    # The other window holds 0.3 LSB of the other sign, so a figure read from the wrong window shows.
    errors = zeros()
    errors[largest] = sign * 0.2
    errors["v11_c15" if largest == "v01_c01" else "v01_c01"] = -sign * 0.15
    other = zeros()
    other["v01_c08"] = -sign * 0.3
    raw = charges(errors, other) if window == "second" else charges(other, errors)
    figures = pulse.figures(raw, "", "run")
    print(f"{sign * 0.2:+} LSB at {largest} in the {window} window: {figure} = {figures[figure]}")
    assert figures[figure] == pytest.approx(sign * 0.2, abs=1e-9)


def test_a_steady_current_in_both_runs_reads_no_error():
    # 1 nA flows into vmem in both runs: 3 fC in the first window and 10 fC in the second, 0.03 and 0.1 LSB.
    # Less the run with pre held low, every error is zero.
    raw = charges(zeros(), zeros(), current=1e-9)
    assert raw["second_low_v01_c01"] == pytest.approx(1e-14, rel=1e-12)
    figures = pulse.figures(raw, "", "run")
    print(figures)
    for name, value in figures.items():
        assert value == pytest.approx(0.0, abs=1e-9), name


@pytest.mark.parametrize("window, figure", [("second", "charge_error_lsb"), ("first", "first_charge_error_lsb")])
@pytest.mark.parametrize("sign", [1, -1])
def test_an_error_just_past_the_limit_reads_as_such(window, figure, sign):
    errors = zeros()
    errors["v11_c08"] = sign * 0.1001
    raw = charges(errors, zeros(), current=1e-9) if window == "second" else charges(zeros(), errors, current=1e-9)
    figures = pulse.figures(raw, "", "run")
    print(f"{figure} = {figures[figure]}")
    assert figures[figure] == pytest.approx(sign * 0.1001, abs=1e-9)
    assert abs(figures[figure]) > 0.1


@pytest.mark.parametrize("name, where", [
    ("first_pulse_v11_c08", "the first pulse, code 8 with vmem at 1.1 V with the pulses"),
    ("first_low_v01_c01", "the first pulse, code 1 with vmem at 0.1 V with pre held low"),
    ("second_pulse_v01_c15", "the second pulse, code 15 with vmem at 0.1 V with the pulses"),
    ("second_low_v11_c01", "the second pulse, code 1 with vmem at 1.1 V with pre held low"),
])
def test_a_missing_charge_fails(name, where):
    raw = charges(HAND_STEADY, HAND_FIRST)
    del raw[name]
    with pytest.raises(EngineError, match=re.escape(f"no charge for {where} ({name})")):
        pulse.figures(raw, "", "run")


@pytest.mark.parametrize("name, value, where", [
    ("second_low_v01_c15", math.nan, "the second pulse, code 15 with vmem at 0.1 V with pre held low is nan"),
    ("first_pulse_v11_c08", math.inf, "the first pulse, code 8 with vmem at 1.1 V with the pulses is inf"),
])
def test_a_charge_that_is_not_finite_fails(name, value, where):
    raw = charges(HAND_STEADY, HAND_FIRST)
    raw[name] = value
    with pytest.raises(EngineError, match=re.escape(f"the charge for {where}")):
        pulse.figures(raw, "", "run")


def test_a_study_reads_out_at_0_6_v():
    cases = pulse.CASES + V06
    steady = {**HAND_STEADY, "v06_c01": 0.02, "v06_c08": 0.07, "v06_c15": -0.25}
    first = {**HAND_FIRST, "v06_c01": 0.41, "v06_c08": -0.11, "v06_c15": -0.2}
    raw = charges(steady, first)
    assert sorted(pulse.raw_names(cases)) == sorted(raw)
    figures = pulse.figures(raw, "", "run", cases)
    print(figures)
    for case in V06:
        assert figures[f"charge_error_lsb_{case}"] == pytest.approx(steady[case], abs=1e-9), case
        assert figures[f"first_charge_error_lsb_{case}"] == pytest.approx(first[case], abs=1e-9), case
    assert figures["charge_error_lsb"] == pytest.approx(-0.25, abs=1e-9)
    assert figures["first_charge_error_lsb"] == pytest.approx(0.41, abs=1e-9)


def test_out_at_0_6_v_is_not_required_unless_asked_for():
    assert not any("v06" in name for name in pulse.RAW)
    assert len(pulse.RAW) == 6 * len(pulse.CASES)

    # Leave the study's cases out of the figures even when their charges are there
    raw = charges({**HAND_STEADY, "v06_c15": 0.5}, {**HAND_FIRST, "v06_c15": 0.5})
    figures = pulse.figures(raw, "", "run")
    assert not any("v06" in name for name in figures)
    assert figures["charge_error_lsb"] == pytest.approx(-0.09, abs=1e-9)
    assert figures["first_charge_error_lsb"] == pytest.approx(-0.37, abs=1e-9)


def test_a_study_case_without_its_charge_fails():
    raw = charges(HAND_STEADY, HAND_FIRST)
    raw.update({f"stop_{run}_{case}": pulse.STOP for run in pulse.RUNS for case in V06})
    with pytest.raises(EngineError, match=re.escape("code 1 with vmem at 0.6 V with the pulses (second_pulse_v06_c01)")):
        pulse.figures(raw, "", "run", pulse.CASES + V06)


def test_a_case_that_is_not_the_bench_s_fails():
    raw = charges(HAND_STEADY, HAND_FIRST)
    for case, reason in (("v07_c15", "level"), ("v01_c02", "code"), ("v01_15", "form")):
        print(f"refusing {case} ({reason})")
        with pytest.raises(EngineError, match=f"'{case}' is no case of the bench"):
            pulse.figures(raw, "", "run", cases=[case])


def test_no_case_at_all_fails():
    with pytest.raises(EngineError, match="no case to judge"):
        pulse.figures(charges(HAND_STEADY, HAND_FIRST), "", "run", cases=[])


@pytest.mark.parametrize("run", ["pulse", "low"])
def test_a_transient_that_stops_short_fails(run):
    # Just short of 20.5 us fails, and 20.5 us itself passes.
    raw = charges(HAND_STEADY, HAND_FIRST)
    raw[f"stop_{run}_v11_c08"] = 20.4999e-6
    with pytest.raises(EngineError, match=r"code 8 with vmem at 1.1 V .* stopped at 2.05e-05 s, before"):
        pulse.figures(raw, "", "run")
    raw[f"stop_{run}_v11_c08"] = 20.5e-6
    assert pulse.figures(raw, "", "run")["charge_error_lsb_v11_c08"] == pytest.approx(HAND_STEADY["v11_c08"])


def test_a_missing_end_time_fails():
    raw = charges(HAND_STEADY, HAND_FIRST)
    del raw["stop_low_v01_c01"]
    with pytest.raises(EngineError, match=r"no end time for code 1 with vmem at 0.1 V with pre held low"):
        pulse.figures(raw, "", "run")


# Static figure code


def test_the_static_current_reads_in_microamps():
    assert synapse_static.figures({"ivdd": 1.25e-6}, "", "run")["ivdd_ua"] == pytest.approx(1.25, abs=1e-12)


def test_a_static_current_out_of_vdd_fails():
    with pytest.raises(EngineError, match="flows out of the vdd pin"):
        synapse_static.figures({"ivdd": -1e-6}, "", "run")


def test_a_missing_static_current_fails():
    with pytest.raises(EngineError, match="printed no vdd current"):
        synapse_static.figures({}, "", "run")


# Whole benches, run by the engine

NEURON_BENCHES = ("dac", "pulse")
NEURON_DUT = ("XDUT ${PIN|vdd|vdd} ${PIN|0|vss} ${PIN|ibias|ibias} ${PIN|ileak|ileak} ${PIN|vth|vth} ${PIN|vmem|vmem} "
              "${PIN|w3|w3} ${PIN|w2|w2} ${PIN|w1|w1} ${PIN|w0|w0} ${PIN|pre|pre} ${PIN|spike|spike} neuron")


@pytest.fixture(scope="module")
def netlisted():
    """Netlist the three benches as make benches does, and check what xschem wrote."""
    return {name: netlist_bench(name) for name in BENCHES}


def dut_line(text):
    duts = [line for _, line in logical_lines(text) if line.startswith("XDUT")]
    assert len(duts) == 1
    return duts[0]


def test_each_bench_feeds_ibias_from_its_own_supply(netlisted):
    for name, text in netlisted.items():
        print(f"checking the sources of {name}")
        assert "Vdd vdd 0 DC ${VOLTAGE:vdd}" in text
        assert "Vfeed feed 0 DC ${VOLTAGE:vdd}" in text
        assert "Ibias feed ibias DC 1u" in text
        assert dut_line(text).startswith("XDUT ${PIN|vdd|vdd} ${PIN|0|vss} ${PIN|ibias|ibias}")
        assert not any(line.startswith(".subckt") for line in text.splitlines())


def test_the_dac_and_pulse_benches_place_the_neuron(netlisted):
    for name in NEURON_BENCHES:
        print(f"checking the DUT of {name}")
        assert dut_line(netlisted[name]) == NEURON_DUT
    assert dut_line(netlisted["synapse_static"]).endswith("${PIN|out|out} ${PIN|vbp|vbp} synapse")


def test_the_neuron_benches_feed_the_leak_the_threshold_and_the_load(netlisted):
    for name in NEURON_BENCHES:
        print(f"checking the neuron's sources in {name}")
        text = netlisted[name]
        assert "Vleak_supply leak_supply 0 DC ${VOLTAGE:vdd}" in text
        assert "Ileak leak_supply ileak DC ${VOLTAGE:ileak}" in text
        assert "Vth vth 0 DC 1.2" in text
        assert "Cspike spike 0 200f m=1" in text


def test_each_bench_holds_vmem_and_drives_pre(netlisted):
    assert "Vhold vmem 0 DC ${VOLTAGE:vmem}" in netlisted["dac"]
    assert "Vpre pre 0 DC ${VOLTAGE:vdd}" in netlisted["dac"]
    assert "Vhold vmem 0 DC 0.1" in netlisted["pulse"]
    assert "alter vhold dc = held" in netlisted["pulse"]
    assert "Vpre pre 0 DC 0 PULSE(0 ${VOLTAGE:vdd} 1u 2n 2n 998n 10u)" in netlisted["pulse"]
    assert "foreach high 0 1" in netlisted["pulse"]
    assert "alter @vpre[pulse] = [ 0 $&amplitude 1u 2n 2n 998n 10u ]" in netlisted["pulse"]
    assert "tran 1n 20.5u 0 $step" in netlisted["pulse"]
    assert "set step = 1u" in netlisted["pulse"] and "set step = 20n" in netlisted["pulse"]
    assert ".option reltol=1e-5 method=gear" in netlisted["pulse"]
    assert "meas tran first integ i(vhold) from=0.5u to=3.5u" in netlisted["pulse"]
    assert "meas tran second integ i(vhold) from=10.5u to=20.5u" in netlisted["pulse"]
    assert "echo first_$run$lead$level$sep$code = $&first" in netlisted["pulse"]
    assert "echo second_$run$lead$level$sep$code = $&second" in netlisted["pulse"]
    assert "${PIN|0|w3} ${PIN|0|w2} ${PIN|0|w1} ${PIN|0|w0} ${PIN|0|pre}" in netlisted["synapse_static"]


def run_engine(tmp_path, bench, dut, *extra):
    command = [sys.executable, "-m", "regsyn.char", bench, "--dut", str(dut), "--out", str(tmp_path / bench), *extra]
    print("running", " ".join(command[1:]), flush=True)
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)


def test_the_dac_bench_reads_the_heavy_unit(netlisted, tmp_path, cases):
    figures = printed_figures(run_engine(tmp_path, "dac", cases / "neuron_ideal.spice"))
    expect_one_heavy_unit(figures, 1e-4)
    assert len(figures) == 15 + 14 + 3 + 16

    # The stand-in's w3 carries 850 nA, so code 8 delivers 850 nA and code 15 1550 nA, less the 1 nA leak.
    assert figures["current_c08_na"] == pytest.approx(849.0, rel=1e-3)
    assert figures["current_c15_na"] == pytest.approx(1549.0, rel=1e-3)


def test_the_dac_bench_holds_vmem_where_a_run_asks(netlisted, tmp_path, cases):
    printed_figures(run_engine(tmp_path, "dac", cases / "neuron_ideal.spice", "--param", "vmem=1.1"))
    deck = (tmp_path / "dac" / "run.sp").read_text()
    assert "Vhold vmem 0 DC 1.1" in deck


def test_the_dac_bench_refuses_a_garbled_hold(netlisted, tmp_path, cases):
    result = run_engine(tmp_path, "dac", cases / "neuron_ideal.spice", "--param", "vmem=high")
    print(result.stderr)
    assert result.returncode != 0
    assert "parameter vmem of bench dac is 'high', not a number" in result.stderr


def dac_currents(folder):
    output = folder / "dac" / "run.out"
    return parse_values(output.read_text(), dac.RAW, str(output))


def test_the_leak_shifts_every_code_of_the_stand_in_and_moves_no_figure(netlisted, tmp_path, cases):
    # The stand-in's leak mirror draws the bench's ileak from vmem, 1 nA by default and none at ileak_na=0.
    nominal = printed_figures(run_engine(tmp_path / "nominal", "dac", cases / "neuron_ideal.spice"))
    without = printed_figures(run_engine(tmp_path / "without", "dac", cases / "neuron_ideal.spice",
                                         "--param", "ileak_na=0"))
    assert "Ileak leak_supply ileak DC 1e-09" in (tmp_path / "nominal" / "dac" / "run.sp").read_text()
    assert "Ileak leak_supply ileak DC 0.0" in (tmp_path / "without" / "dac" / "run.sp").read_text()

    # Check the shift of each code, then the figures
    shifted, plain = dac_currents(tmp_path / "nominal"), dac_currents(tmp_path / "without")
    for name in dac.RAW:
        print(f"{name}: {shifted[name]:.6g} A with the leak, {plain[name]:.6g} A without")
        assert shifted[name] - plain[name] == pytest.approx(-1e-9, abs=1e-12), name
    for name, value in without.items():
        moved = -1.0 if name.startswith("current_") else 0.0
        assert nominal[name] - value == pytest.approx(moved, abs=1e-6), name


@pytest.fixture(scope="module")
def pulse_runs(netlisted, tmp_path_factory):
    """Run the pulse bench once on each stand-in and leak that a test asks for; keep its figures and raw charges."""
    folder = tmp_path_factory.mktemp("pulse")
    runs = {}

    def run(stand_in, ileak_na=None):
        key = (stand_in, ileak_na)
        if key not in runs:
            run_folder = folder / (stand_in if ileak_na is None else f"{stand_in}_ileak{ileak_na:g}")
            extra = [] if ileak_na is None else ["--param", f"ileak_na={ileak_na:g}"]
            figures = printed_figures(run_engine(run_folder, "pulse", CASES / f"{stand_in}.spice", *extra))
            output = run_folder / "pulse" / "run.out"
            runs[key] = figures, parse_values(output.read_text(), pulse.RAW, str(output))
        return runs[key]

    return run


def test_the_pulse_bench_reads_the_heavy_unit(pulse_runs):
    # The heavy unit adds 50 nA for 1 us, 0.5 LSB, to codes 8 and 15 and nothing to code 1, in each window.
    figures, _ = pulse_runs("neuron_ideal")
    for prefix in ("", "first_"):
        for case in pulse.CASES:
            expected = 0.0 if case.endswith("c01") else 0.5
            assert figures[f"{prefix}charge_error_lsb_{case}"] == pytest.approx(expected, abs=0.002), prefix + case
        assert figures[f"{prefix}charge_error_lsb"] == pytest.approx(0.5, abs=0.002)
    assert len(figures) == 2 + 2 * len(pulse.CASES)


def test_the_pulse_bench_reads_an_extra_charge_with_its_sign(pulse_runs):
    # The stand-in adds 4 fC + 20 fC/V x (vmem - 0.6 V) at each rising edge of pre,
    # -6 fC or -0.06 LSB at 0.1 V and +14 fC or +0.14 LSB at 1.1 V, whatever the code.
    # Each window holds one rising edge, so both figures read the same.
    figures, _ = pulse_runs("neuron_charge")
    for prefix in ("", "first_"):
        for case in pulse.CASES:
            expected = -0.06 if case.startswith("v01") else 0.14
            assert figures[f"{prefix}charge_error_lsb_{case}"] == pytest.approx(expected, abs=0.002), prefix + case
        assert figures[f"{prefix}charge_error_lsb"] == pytest.approx(0.14, abs=0.002)


def test_the_pulse_bench_takes_out_the_leak(pulse_runs):
    # The stand-in's units are ideal, and its leak mirror draws the bench's 1 nA from vmem in both runs.
    # That is 1 nA x 3 us = 3 fC, 0.03 LSB, in the first window and 1 nA x 10 us = 10 fC, 0.1 LSB, in the second.
    figures, raw = pulse_runs("neuron_leak")
    for name, value in figures.items():
        assert value == pytest.approx(0.0, abs=0.002), name

    # Check that the current is there, and that the pulse run alone would read it
    for case in pulse.CASES:
        code = int(case[-2:])
        print(f"{case}: {raw[f'first_low_{case}']:.4g} C and {raw[f'second_low_{case}']:.4g} C with pre low")
        assert raw[f"first_low_{case}"] == pytest.approx(-3e-15, abs=0.002 * LSB), case
        assert raw[f"second_low_{case}"] == pytest.approx(-1e-14, abs=0.002 * LSB), case
        assert (raw[f"first_pulse_{case}"] - code * LSB) / LSB == pytest.approx(-0.03, abs=0.002), case
        assert (raw[f"second_pulse_{case}"] - code * LSB) / LSB == pytest.approx(-0.1, abs=0.002), case


def test_the_pulse_bench_feeds_the_leak_that_a_run_asks_for(pulse_runs):
    # At ileak_na=0 the stand-in draws nothing from vmem, and every figure reads as with the leak.
    nominal, _ = pulse_runs("neuron_leak")
    figures, raw = pulse_runs("neuron_leak", 0.0)
    for case in pulse.CASES:
        print(f"{case}: {raw[f'second_low_{case}']:.4g} C with pre low and no leak")
        assert raw[f"first_low_{case}"] == pytest.approx(0.0, abs=0.002 * LSB), case
        assert raw[f"second_low_{case}"] == pytest.approx(0.0, abs=0.002 * LSB), case
    for name, value in figures.items():
        assert value == pytest.approx(nominal[name], abs=0.002), name


def test_the_static_bench_reads_the_vdd_pin_alone(netlisted, tmp_path, cases):
    # The stand-in draws 1.25 times the ibias current from vdd. Were ibias fed from vdd, this would read 2.25 uA.
    figures = printed_figures(run_engine(tmp_path, "synapse_static", cases / "synapse_ideal.spice"))
    assert figures["ivdd_ua"] == pytest.approx(1.25, abs=1e-4)


# The neuron's and the synapse's schematics at tt


def netlist_cell(name, folder):
    print(f"netlisting xschem/{name}.sch", flush=True)
    return xschem_netlist(ROOT / "xschem" / f"{name}.sch", folder, rcfile=ROOT / "xschem" / "xschemrc",
                          subcircuit=True)


@pytest.fixture(scope="module")
def synapse(tmp_path_factory):
    return netlist_cell("synapse", tmp_path_factory.mktemp("synapse"))


@pytest.fixture(scope="module")
def neuron_runs(netlisted, tmp_path_factory):
    """Run a bench on the neuron's schematic at tt once for each leak that a test asks for."""
    folder = tmp_path_factory.mktemp("neuron")
    netlist = netlist_cell("neuron", folder / "netlist")
    runs = {}

    def run(bench, ileak_na=None):
        key = (bench, ileak_na)
        if key not in runs:
            run_folder = folder / ("nominal" if ileak_na is None else f"ileak{ileak_na:g}")
            extra = [] if ileak_na is None else ["--param", f"ileak_na={ileak_na:g}"]
            figures = printed_figures(run_engine(run_folder, bench, netlist, "--corner", "tt", *extra))
            output = run_folder / bench / "run.out"
            raw = parse_values(output.read_text(), load_bench(bench).RAW, str(output))
            runs[key] = figures, raw
        return runs[key]

    return run


def test_the_neuron_dac_is_linear(neuron_runs):
    figures, _ = neuron_runs("dac")
    assert figures["lsb_na"] == pytest.approx(100.0, rel=0.03)

    # Hand values: code 15 is 15 units of 100 nA and code 0 none, each less the leak mirror's 1 nA out of vmem.
    print(f"current_c00_na = {figures['current_c00_na']:.4f}, current_c15_na = {figures['current_c15_na']:.2f}")
    assert figures["current_c00_na"] == pytest.approx(-1.0, abs=0.05)
    assert figures["current_c15_na"] == pytest.approx(1500.0 - 1.0, rel=0.03)
    assert figures["dnl_abs_max"] < 0.1
    assert figures["inl_abs_max"] < 0.1


def test_the_neuron_leak_moves_no_dac_figure(neuron_runs):
    # The leak mirror draws about 1 nA from vmem at every code, which the endpoint fit takes out.
    figures, currents = neuron_runs("dac")
    plain_figures, plain = neuron_runs("dac", 0.0)
    for name in dac.RAW:
        shift = (currents[name] - plain[name]) * 1e9
        print(f"{name}: moved by {shift:+.4f} nA")
        assert shift == pytest.approx(-1.0, abs=0.05), name
    assert figures["lsb_na"] == pytest.approx(plain_figures["lsb_na"], abs=1e-3)
    for name, value in plain_figures.items():
        if name.startswith("current_"):
            assert figures[name] - value == pytest.approx(-1.0, abs=0.05), name
        elif name != "lsb_na":
            assert figures[name] == pytest.approx(value, abs=1e-4), name


def test_the_neuron_pulse_prints_every_error(neuron_runs):
    figures, _ = neuron_runs("pulse")
    assert len(figures) == 2 + 2 * len(pulse.CASES)
    for prefix in ("", "first_"):
        errors = [figures[f"{prefix}charge_error_lsb_{case}"] for case in pulse.CASES]
        for case, error in zip(pulse.CASES, errors):
            print(f"{prefix}charge_error_lsb_{case}: {error:+.4f} LSB")
            assert math.isfinite(error)
        assert figures[f"{prefix}charge_error_lsb"] == max(errors, key=abs)


def test_the_neuron_leak_drops_out_of_the_pulse_figures(neuron_runs):
    # With pre low the leak mirror's 0.9 to 1.0 nA takes 9 to 10 fC from each second window, and the figures
    # subtract it (design review, finding 26).
    figures, charges = neuron_runs("pulse")
    plain_figures, plain = neuron_runs("pulse", 0.0)
    for case in pulse.CASES:
        leak = (charges[f"second_low_{case}"] - plain[f"second_low_{case}"]) / 10e-6 * 1e9
        print(f"{case}: the leak draws {-leak:.3f} nA with pre low; error {figures[f'charge_error_lsb_{case}']:+.5f} "
              f"LSB with it, {plain_figures[f'charge_error_lsb_{case}']:+.5f} LSB without")
        assert -1.1 < leak < -0.8, case
    for name, value in plain_figures.items():
        assert figures[name] == pytest.approx(value, abs=0.001), name


def test_the_synapse_draws_its_bias_branch(netlisted, synapse, tmp_path):
    figures = printed_figures(run_engine(tmp_path, "synapse_static", synapse, "--corner", "tt"))
    assert 0.9 <= figures["ivdd_ua"] <= 1.2
