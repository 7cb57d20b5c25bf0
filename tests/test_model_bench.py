"""Model and membrane benches: figure code and netlists."""

import math
import os
import shutil
import subprocess

import pytest

from conftest import ROOT, load_bench, netlist_bench
from regsyn.char import EngineError
from regsyn.char.__main__ import check_libraries, subcircuit_files
from regsyn.char.netlist import logical_lines, render, reorder_pins

model = load_bench("model")
membrane = load_bench("membrane")


# Model figure code on hand values

# Periods of the extracted neuron by case, in s, from the run at tt, and the first spike of each run
PERIODS = {"10na": 152.50e-6, "32na": 50.3e-6, "100na": 14.795e-6, "316na": 5.04e-6, "1ua": 2.0416e-6}
FIRST = {"10na": 153e-6, "32na": 52e-6, "100na": 16e-6, "316na": 6.1e-6, "1ua": 1.9e-6}


def model_raw(neuron=None, model_periods=None, spikes=None, **changes):
    """Printed values of a model run, seven spikes a train by default, the model's periods equal to the neuron's."""
    neuron = neuron or PERIODS
    model_periods = model_periods or neuron
    spikes = spikes or {}
    values = {}
    for case in model.CURRENTS:
        values[f"stop_{case}"] = model.STOPS[case]
        for side, periods in (("neuron", neuron), ("model", model_periods)):
            count = spikes.get((side, case), 7)
            values[f"spikes_{side}_{case}"] = count
            values[f"first_{side}_{case}"] = FIRST[case]
            values[f"last_{side}_{case}"] = FIRST[case] + (count - 1) * periods[case]
    values.update(changes)
    return values


def test_equal_trains_give_no_error_and_read_their_rates():
    figures = model.figures(model_raw(), "", "hand")
    print(figures)
    for case, period in PERIODS.items():
        assert figures[f"rate_error_pct_{case}"] == 0
        assert figures[f"rate_neuron_{case}_khz"] == pytest.approx(1e-3 / period, rel=1e-12)
        assert figures[f"rate_model_{case}_khz"] == pytest.approx(1e-3 / period, rel=1e-12)


@pytest.mark.parametrize("case", list(model.CURRENTS))
def test_a_model_ten_percent_fast_reads_plus_ten_and_one_slow_minus_ten(case):
    # Hand values: a model whose period is the neuron's over 1.1 fires 10 % faster, and one whose period is the
    # neuron's over 0.9 fires 10 % slower. The sign follows the model, so swapped trains swap it.
    fast = model.figures(model_raw(model_periods={**PERIODS, case: PERIODS[case] / 1.1}), "", "hand")
    slow = model.figures(model_raw(model_periods={**PERIODS, case: PERIODS[case] / 0.9}), "", "hand")
    swapped = model.figures(model_raw(neuron={**PERIODS, case: PERIODS[case] / 1.1}, model_periods=PERIODS), "",
                            "hand")
    print(f"{case}: fast {fast[f'rate_error_pct_{case}']:.6f} %, slow {slow[f'rate_error_pct_{case}']:.6f} %, "
          f"swapped {swapped[f'rate_error_pct_{case}']:.6f} %")
    assert fast[f"rate_error_pct_{case}"] == pytest.approx(10.0, rel=1e-9)
    assert slow[f"rate_error_pct_{case}"] == pytest.approx(-10.0, rel=1e-9)
    assert swapped[f"rate_error_pct_{case}"] == pytest.approx(100 * (1 / 1.1 - 1), rel=1e-9)


@pytest.mark.parametrize("error", [10.001, -10.001, 9.999])
def test_an_error_just_past_the_row_reads_past_it(error):
    # The rows hold the error within 10 %. The figure code prints what it measures, and signoff judges it.
    periods = {**PERIODS, "100na": PERIODS["100na"] / (1 + error / 100)}
    figures = model.figures(model_raw(model_periods=periods), "", "hand")
    print(f"model {error} % off: rate_error_pct_100na = {figures['rate_error_pct_100na']:.6f}")
    assert figures["rate_error_pct_100na"] == pytest.approx(error, rel=1e-9)


@pytest.mark.parametrize("side", model.SIDES)
@pytest.mark.parametrize("case", list(model.CURRENTS))
def test_seven_spikes_pass_and_six_fail(side, case):
    print(f"{side} at {case}: seven spikes pass, six fail")
    assert model.figures(model_raw(spikes={(side, case): 7}), "", "hand")[f"rate_error_pct_{case}"] == \
        pytest.approx(0, abs=1e-9)
    with pytest.raises(EngineError, match=f"6 spikes came of the {side} at {case} in .*, fewer than 7"):
        model.figures(model_raw(spikes={(side, case): 6}), "", "hand")


@pytest.mark.parametrize("side", model.SIDES)
def test_a_train_with_no_spike_fails(side):
    # With no spike the bench prints the count and no crossing times.
    values = model_raw(spikes={(side, "10na"): 0})
    del values[f"first_{side}_10na"], values[f"last_{side}_10na"]
    with pytest.raises(EngineError, match=f"0 spikes came of the {side} at 10na") as error:
        model.figures(values, "", "hand")
    print(error.value)


@pytest.mark.parametrize("case", list(model.CURRENTS))
def test_a_transient_that_stops_short_fails(case):
    short = model.STOPS[case] * (1 - 1e-6)
    with pytest.raises(EngineError, match=f"the transient of the neuron at {case} stopped at") as error:
        model.figures(model_raw(**{f"stop_{case}": short}), "", "hand")
    print(error.value)


def test_spikes_out_of_order_fail():
    with pytest.raises(EngineError, match="run from .* which is no span within the transient"):
        model.figures(model_raw(**{"last_model_1ua": FIRST["1ua"] / 2}), "", "hand")


@pytest.mark.parametrize("name", model.RAW)
def test_a_missing_model_value_fails(name):
    values = model_raw()
    del values[name]
    with pytest.raises(EngineError, match=rf"the bench printed no .* \({name}\)"):
        model.figures(values, "", "hand")


@pytest.mark.parametrize("name, garbled", [("first_model_10na", math.nan), ("last_neuron_1ua", math.inf),
                                           ("spikes_model_316na", "8.0.1"), ("stop_32na", -math.inf)])
def test_a_garbled_model_value_fails(name, garbled):
    with pytest.raises(EngineError, match="not a finite number") as error:
        model.figures(model_raw(**{name: garbled}), "", "hand")
    print(error.value)


def test_a_spike_count_that_is_no_whole_number_fails():
    with pytest.raises(EngineError, match="the spike count of the model at 32na is 7.5, not a whole number"):
        model.figures(model_raw(**{"spikes_model_32na": 7.5}), "", "hand")


def test_each_transient_holds_seven_periods_at_ss_cold_with_time_to_spare():
    # Hand value: the extracted neuron's periods at ss_cold in the model bench of the run at the parameters' commit,
    # seven of them after the step at 1 us, with 5 % to spare.
    periods = {"10na": 169.5e-6, "32na": 50.9e-6, "100na": 16.36e-6, "316na": 5.62e-6, "1ua": 2.209e-6}
    for case, period in periods.items():
        needed = 1e-6 + 7 * period
        print(f"{case}: seven periods of {period * 1e6:.3f} us end at {needed * 1e6:.1f} us, the run at "
              f"{model.STOPS[case] * 1e6:.1f} us")
        assert model.STOPS[case] >= 1.05 * needed


# Membrane figure code on hand values

def membrane_raw(capacitance=1.128e-12, steady=1e-9, **changes):
    """Printed values of a ramp into a linear capacitance beside a steady current, with the ramp's sign."""
    top = membrane.top()
    span = membrane.RAMP * membrane.END_SPAN / top
    values = {"stop": membrane.START + membrane.RAMP + membrane.HOLD,
              "ramp_charge": -(capacitance * top + steady * membrane.RAMP),
              "end_charge": -(capacitance * membrane.END_SPAN + steady * span),
              "hold_current": -steady, "spike_peak": 1e-4}
    values.update(changes)
    return values


def test_a_linear_capacitance_reads_itself():
    # Hand value: a ramp into 1.128 pF beside a steady 1 nA gives 1.128 pF x 1.2 V, 1.3536 pC, from vss to vth.
    figures = membrane.figures(membrane_raw(), "", "hand")
    print(figures)
    assert figures["capacitance_pf"] == pytest.approx(1.128, rel=1e-9)
    assert figures["charge_pc"] == pytest.approx(1.3536, rel=1e-9)


def test_the_last_millivolts_take_the_capacitance_of_the_ramps_end():
    # Hand value: 1 pF up to 1.19 V, and 2 pF over the last 20 mV, give 1.19 pC + 2 pF x 10 mV = 1.21 pC.
    values = membrane_raw(1e-12, 0.0, end_charge=-2e-12 * membrane.END_SPAN)
    figures = membrane.figures(values, "", "hand")
    print(figures)
    assert figures["charge_pc"] == pytest.approx(1.21, rel=1e-9)


def test_a_reset_during_the_ramp_fails():
    assert membrane.figures(membrane_raw(spike_peak=membrane.SPIKE_LIMIT), "", "hand")["capacitance_pf"] > 0
    with pytest.raises(EngineError, match="so the reset switched on during the ramp"):
        membrane.figures(membrane_raw(spike_peak=membrane.SPIKE_LIMIT * 1.001), "", "hand")


def test_a_steady_current_past_its_share_fails():
    # Hand value: 5 % of 1.128 pF x 1.19 V over 12 us is 5.59 nA.
    limit = membrane.STEADY_SHARE * 1.128e-12 * membrane.top() / membrane.RAMP
    assert membrane.figures(membrane_raw(steady=limit * 0.999), "", "hand")["capacitance_pf"] == \
        pytest.approx(1.128, rel=1e-9)
    with pytest.raises(EngineError, match="so the charge is not the membrane's"):
        membrane.figures(membrane_raw(steady=limit * 1.001), "", "hand")


@pytest.mark.parametrize("capacitance, passes", [(0.5e-12, True), (0.499e-12, False), (2.0e-12, True),
                                                 (2.001e-12, False)])
def test_a_capacitance_outside_its_plausible_range_fails(capacitance, passes):
    values = membrane_raw(capacitance)
    if passes:
        assert membrane.figures(values, "", "hand")["capacitance_pf"] == pytest.approx(capacitance * 1e12)
    else:
        with pytest.raises(EngineError, match="outside 0.5 to 2 pF"):
            membrane.figures(values, "", "hand")


def test_a_membrane_transient_that_stops_short_fails():
    with pytest.raises(EngineError, match="the transient stopped at"):
        membrane.figures(membrane_raw(stop=membrane.START + membrane.RAMP), "", "hand")


@pytest.mark.parametrize("name", membrane.RAW)
def test_a_missing_membrane_value_fails(name):
    values = membrane_raw()
    del values[name]
    with pytest.raises(EngineError, match=rf"the bench printed no .* \({name}\)"):
        membrane.figures(values, "", "hand")


@pytest.mark.parametrize("name, garbled", [("ramp_charge", math.nan), ("hold_current", "1e-9.2"),
                                           ("spike_peak", math.inf)])
def test_a_garbled_membrane_value_fails(name, garbled):
    with pytest.raises(EngineError, match="not a finite number"):
        membrane.figures(membrane_raw(**{name: garbled}), "", "hand")


# Benches as netlisted, and the engine's other subcircuit files

def test_the_model_bench_feeds_both_sides_from_sources_of_their_own():
    lines = [line for _, line in logical_lines(netlist_bench("model"))]
    for line in ("Ibias feed ibias DC 1u", "Ibias_model feed ibias_model DC 1u", "Ileak leak_supply ileak DC 1n",
                 "Ileak_model leak_supply ileak_model DC 1n", "Cspike spike 0 200f m=1",
                 "Cspike_model spike_model 0 200f m=1", "Iinput 0 vmem DC 0 PWL(0 0 1u 0 1.01u 10n)",
                 "Iinput_model 0 vmem_model DC 0 PWL(0 0 1u 0 1.01u 10n)"):
        print(f"model: checking {line}")
        assert line in lines
    duts = sorted(line.split()[-1] for line in lines if line.startswith("X"))
    assert duts == ["neuron", "neuron_model"]


def test_the_model_wrapper_takes_the_neurons_pins_in_its_order(tmp_path):
    others = subcircuit_files("model", model)
    text = netlist_bench("model")
    dut = ".subckt neuron vdd vss ibias ileak vth vmem w3 w2 w1 w0 pre spike\n.ends\n"
    deck = reorder_pins(text, dut, "bench", "dut", others)
    line = next(line for _, line in logical_lines(deck) if line.startswith("XMODEL"))
    print(line)
    assert line == ("XMODEL vdd 0 ibias_model ileak_model vth vmem_model w3 w2 w1 w0 pre spike_model "
                    "neuron_model")


def test_a_subcircuit_in_two_files_fails():
    text = "t\nX1 ${PIN|a|in} ${PIN|0|vss} cell\n"
    dut = ".subckt cell in vss\n.ends\n"
    with pytest.raises(EngineError, match=".subckt cell is defined in both dut and wrapper"):
        reorder_pins(text, dut, "bench", "dut", [(".subckt cell vss in\n.ends\n", "wrapper")])
    with pytest.raises(EngineError, match=".subckt cell is defined in both wrapper and second"):
        reorder_pins(text, ".subckt other x\n.ends\n", "bench", "dut",
                     [(dut, "wrapper"), (dut, "second")])


def test_a_subcircuit_in_another_file_keeps_that_files_order():
    text = "t\nX1 ${PIN|a|in} ${PIN|0|vss} cell\n"
    result = reorder_pins(text, ".subckt other x\n.ends\n", "bench", "dut", [(".subckt cell vss in\n.ends\n", "w")])
    assert "X1 0 a cell" in result


def test_a_broken_wrapper_fails_its_dut_check():
    conditions = {"CORNER": "tt", "TEMPERATURE": 27, "DUT_PATH": "d", "ROOT": "r"}
    with pytest.raises(EngineError, match="wrapper:2: symbol missing"):
        render("t\nX1 ${PIN|a|in} cell\n", ".subckt dut a\n.ends\n", conditions, "*", "bench", "dut",
               [(".subckt cell in\nIS MISSING\n.ends\n", "wrapper")])


def test_a_missing_wrapper_or_model_library_fails(tmp_path):
    class Bench:
        SUBCIRCUITS = [str(tmp_path / "nokit_model.spice")]
        LIBRARIES = [str(tmp_path / "nokit_model.osdi")]

    with pytest.raises(EngineError, match="places a subcircuit from this file, which is missing"):
        subcircuit_files("model", Bench)
    with pytest.raises(EngineError, match="not built; run make va"):
        check_libraries("model", Bench)


# make va

def va_copy(folder):
    """Copy the Makefile and the model's source into a folder, for runs that must not touch the project's build."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "Makefile", folder / "Makefile")
    shutil.copytree(ROOT / "va", folder / "va")
    return folder


def make_va(folder, path=None):
    env = {**os.environ, "PATH": path} if path else os.environ
    print(f"running make va in {folder}", flush=True)
    result = subprocess.run([shutil.which("make"), "--no-print-directory", "va"], cwd=folder, capture_output=True,
                            text=True, env=env, timeout=300)
    print(result.stdout[-2000:], result.stderr[-2000:])
    return result


def test_make_va_compiles_the_model(tmp_path):
    folder = va_copy(tmp_path)
    result = make_va(folder)
    assert result.returncode == 0
    assert (folder / "build" / "va" / "neuron.osdi").stat().st_size > 0


def test_make_va_without_openvaf_fails_saying_so(tmp_path):
    folder = va_copy(tmp_path / "project")
    tools = tmp_path / "tools"
    tools.mkdir()
    for tool in ("sh", "mkdir", "cat", "test"):
        (tools / tool).symlink_to(shutil.which(tool))
    result = make_va(folder, str(tools))
    assert result.returncode != 0
    assert "make: openvaf is not on PATH; the neuron model needs OpenVAF" in result.stdout
    assert not (folder / "build" / "va" / "neuron.osdi").exists()


def test_make_va_on_a_broken_model_fails_and_leaves_no_library(tmp_path):
    folder = va_copy(tmp_path)
    source = folder / "va" / "neuron.va"
    source.write_text(source.read_text().replace("I(vmem, vss) <+ cmem * ddt(V(vmem, vss));",
                                                 "I(vmem, vss) <+ nokit_capacitance * ddt(V(vmem, vss));"))
    result = make_va(folder)
    assert result.returncode != 0
    assert "make: openvaf failed on va/neuron.va" in result.stdout
    assert not (folder / "build" / "va" / "neuron.osdi").exists()
