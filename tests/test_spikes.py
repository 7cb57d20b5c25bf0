"""Spike count bench: figure code, netlist and hand checks."""

import subprocess
import sys

import pytest

from conftest import CASES, ROOT, load_bench, netlist_bench, printed_figures
from regsyn.char import EngineError
from regsyn.char.__main__ import check_libraries
from regsyn.char.netlist import logical_lines
from regsyn.char.run import run_ngspice

spikes = load_bench("spikes")

LEVELS = {"w3": 1.0, "w2": 0.0, "w1": 1.0, "w0": 1.0}


def raw_run(count=40, crossings=40, weight=None, stop=None):
    """Printed values of a run whose counter reads count, after crossings rising crossings."""
    raw = {"stop": spikes.STOP if stop is None else stop, "crossings": float(crossings)}
    raw.update({f"level_{bit}": level for bit, level in (weight or LEVELS).items()})
    for bit in range(8):
        raw[f"level_count{bit}"] = float(count >> bit & 1)
    return raw


# Figure code on hand values

def test_a_matching_count_gives_no_error():
    figures = spikes.figures(raw_run(40, 40), "", "hand")
    print(figures)
    assert figures == {"analog_spikes": 40, "count_error": 0}


@pytest.mark.parametrize("count, crossings, error", [(41, 40, 1), (40, 41, -1)])
def test_the_count_error_is_the_counter_less_the_crossings(count, crossings, error):
    assert spikes.figures(raw_run(count, crossings), "", "hand")["count_error"] == error


@pytest.mark.parametrize("count", [1, 128, 37, 200])
def test_the_counter_bits_read_most_significant_first(count):
    raw = raw_run(count, 40)
    print(f"count {count}: bits {[raw[f'level_count{bit}'] for bit in range(7, -1, -1)]}")
    assert spikes.figures(raw, "", "hand")["count_error"] == count - 40


def test_32_spikes_pass_and_31_fail():
    assert spikes.figures(raw_run(32, 32), "", "hand")["analog_spikes"] == 32
    with pytest.raises(EngineError, match="31 spikes came in 7.5e-05 s, fewer than 32"):
        spikes.figures(raw_run(31, 31), "", "hand")


def test_255_spikes_pass_and_256_fail_on_the_wrap():
    assert spikes.figures(raw_run(255, 255), "", "hand")["analog_spikes"] == 255
    with pytest.raises(EngineError, match="wrapped"):
        spikes.figures(raw_run(0, 256), "", "hand")


@pytest.mark.parametrize("crossings", [40.5, -1])
def test_a_crossing_count_that_is_no_count_fails(crossings):
    with pytest.raises(EngineError, match="not a count"):
        spikes.figures(raw_run(40, crossings), "", "hand")


def test_a_transient_that_stops_short_fails():
    with pytest.raises(EngineError, match="stopped at"):
        spikes.figures(raw_run(stop=spikes.STOP * 0.999), "", "hand")


@pytest.mark.parametrize("level", [0.5, 0.02, 0.98, -0.02])
def test_a_counter_bit_off_its_rails_fails(level):
    raw = raw_run()
    raw["level_count3"] = level
    with pytest.raises(EngineError, match="count3 of the spike counter ends at"):
        spikes.figures(raw, "", "hand")


@pytest.mark.parametrize("weight, reads", [({"w3": 1.0, "w2": 1.0, "w1": 0.0, "w0": 1.0}, 13),
                                           ({"w3": 1.0, "w2": 0.0, "w1": 1.0, "w0": 0.0}, 10),
                                           ({"w3": 0.0, "w2": 0.0, "w1": 1.0, "w0": 1.0}, 3)])
def test_a_register_that_does_not_hold_the_code_fails(weight, reads):
    with pytest.raises(EngineError, match=f"weight register reads {reads} at the end, not the loaded code 11"):
        spikes.figures(raw_run(weight=weight), "", "hand")


@pytest.mark.parametrize("name", spikes.RAW)
def test_a_missing_value_fails(name):
    raw = raw_run()
    del raw[name]
    with pytest.raises(EngineError, match=f"printed no .*{name}"):
        spikes.figures(raw, "", "hand")


@pytest.mark.parametrize("name", ["crossings", "level_count0", "stop"])
def test_a_garbled_value_fails(name):
    raw = raw_run()
    raw[name] = "1.0e"
    with pytest.raises(EngineError, match="not a finite number"):
        spikes.figures(raw, "", "hand")


@pytest.mark.parametrize("vdd", [3.3, 5.0])
def test_the_bridge_thresholds_sit_around_half_the_supply(vdd):
    values = spikes.voltages(vdd)
    print(values)
    assert values["half"] == pytest.approx(vdd / 2)
    assert values["low"] == pytest.approx(0.45 * vdd)
    assert values["high"] == pytest.approx(0.55 * vdd)
    assert [values[f"data{bit}"] for bit in (3, 2, 1, 0)] == [vdd, 0, vdd, vdd]


# Bench as netlisted

def test_the_bench_loads_spike_and_feeds_the_neuron_as_the_rate_bench_does():
    lines = [line for _, line in logical_lines(netlist_bench("spikes"))]
    for line in ("Vdd vdd 0 DC ${VOLTAGE:vdd}", "Ibias feed ibias DC 1u", "Ileak leak_supply ileak DC 1n",
                 "Vth vth 0 DC ${VOLTAGE:vth}", "Cspike spike 0 200f m=1",
                 "Iinput 0 vmem DC 0 PWL(0 0 ${VOLTAGE:input_start} 0 ${VOLTAGE:input_rise} 1u)",
                 "Aspike [ spike ] [ spike_bit ] logic_in",
                 ".model logic_in adc_bridge in_low=${VOLTAGE:low} in_high=${VOLTAGE:high}"):
        print(f"checking {line}")
        assert line in lines
    assert spikes.INPUT_START >= 1e-6


def test_the_register_drives_the_weights_and_the_counter_takes_spike():
    lines = [line for _, line in logical_lines(netlist_bench("spikes"))]
    register = [line for line in lines if line.startswith("Aregister")]
    counter = [line for line in lines if line.startswith("Acounter")]
    assert register == ["Aregister [ clock_bit reset_bit load_bit data3_bit data2_bit data1_bit data0_bit ] "
                        "[ weight3_bit weight2_bit weight1_bit weight0_bit ] weight_register"]
    assert counter == ["Acounter [ spike_bit reset_bit ] [ count7_bit count6_bit count5_bit count4_bit count3_bit "
                       "count2_bit count1_bit count0_bit ] spike_counter"]
    for bit in range(4):
        assert f"Aweight{bit} [ weight{bit}_bit ] [ w{bit} ] logic_out" in lines


def test_each_d_cosim_instance_has_its_own_irreversible_place():
    lines = [line for _, line in logical_lines(netlist_bench("spikes"))]
    places = [line.split("irreversible=")[1] for line in lines if "d_cosim" in line and line.startswith(".model")]
    print(places)
    assert sorted(places) == ["1", "2"]


def test_the_bench_names_the_libraries_that_make_verilog_builds():
    makefile = (ROOT / "Makefile").read_text()
    modules = [line.split(":=")[1].split() for line in makefile.splitlines()
               if line.startswith("VERILOG_MODULES :=")]
    assert modules == [["weight_register", "spike_counter"]]
    assert spikes.LIBRARIES == [f"build/verilog/{module}.so" for module in modules[0]]


def test_a_library_that_is_not_built_fails(tmp_path):
    class Bench:
        LIBRARIES = [str(tmp_path / "nokit_counter.so")]

    with pytest.raises(EngineError, match="not built; run make verilog"):
        check_libraries("spikes", Bench)


def test_a_deck_whose_d_cosim_library_is_missing_fails(tmp_path):
    deck = f"""* d_cosim with a library that is not there
Vin in 0 PULSE(0 3.3 1u 1n 1n 1u 2u)
Ain [ in ] [ in_bit ] logic_in
Acounter [ in_bit in_bit ] [ c7 c6 c5 c4 c3 c2 c1 c0 ] counter
Aout [ c0 ] [ out ] logic_out
Rout out 0 1k
.model logic_in adc_bridge in_low=1.5 in_high=1.8
.model logic_out dac_bridge out_low=0 out_high=3.3
.model counter d_cosim simulation="{tmp_path / 'nokit_counter.so'}"
.control
tran 10n 5u
.endc
.end
"""
    with pytest.raises(EngineError, match="d_cosim failed to load|cannot open shared library"):
        run_ngspice(deck, tmp_path / "run")


def counter_deck(instances, folder):
    """A deck of a pulse source into the built spike counter through the given d_cosim instance lines."""
    library = ROOT / "build" / "verilog" / "spike_counter.so"
    assert library.is_file(), f"{library} is missing; run make verilog"
    return f"""* spike counter instances
Vin in 0 PULSE(0 3.3 1u 1n 1n 1u 2u)
Vreset reset 0 3.3
Ain [ in reset ] [ in_bit reset_bit ] logic_in
{instances}
Aout [ c0 ] [ out ] logic_out
Rout out 0 1k
.model logic_in adc_bridge in_low=1.5 in_high=1.8
.model logic_out dac_bridge out_low=0 out_high=3.3
.model counter d_cosim simulation="{library}" irreversible=1
.control
tran 10n 5u
.endc
.end
"""


def test_a_counter_instance_with_a_wrong_port_count_fails(tmp_path):
    instances = "Acounter [ in_bit reset_bit in_bit ] [ c7 c6 c5 c4 c3 c2 c1 c0 ] counter"
    with pytest.raises(EngineError, match="mismatched XSPICE/co-simulator"):
        run_ngspice(counter_deck(instances, tmp_path), tmp_path / "run")


def test_two_counter_instances_at_one_place_fail(tmp_path):
    instances = ("Acounter [ in_bit reset_bit ] [ c7 c6 c5 c4 c3 c2 c1 c0 ] counter\n"
                 "Asecond [ in_bit reset_bit ] [ d7 d6 d5 d4 d3 d2 d1 d0 ] counter")
    with pytest.raises(EngineError, match="Duplicate value 1 in cm_irreversible|ngspice exited"):
        run_ngspice(counter_deck(instances, tmp_path), tmp_path / "run")


# Hand checks on stand-in neurons with known spike waveforms

def run_engine(dut, folder):
    netlist_bench("spikes")
    command = [sys.executable, "-m", "regsyn.char", "spikes", "--dut", str(dut), "--corner", "tt", "--out", str(folder)]
    print("running", " ".join(command[1:]), flush=True)
    return printed_figures(subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600))


def test_the_crossings_of_a_known_waveform_match_the_hand_count(tmp_path):
    # Hand count: 33 whole pulses, a pulse that touches vdd/2 and does not count, and a pulse split by a deep
    # glitch, which counts twice both in the waveform and in the counter.
    figures = run_engine(CASES / "spikes_synthetic_neuron.spice", tmp_path)
    assert figures == {"analog_spikes": 33 + 0 + 2, "count_error": 0}


def test_a_glitch_the_counter_does_not_see_gives_a_count_error_of_minus_one(tmp_path):
    # Hand count: 33 whole pulses and a pulse split at vdd/2 by a glitch to 1.6 V, which stays above the bridge's
    # lower threshold, so the waveform holds 35 crossings and the counter reads 34.
    figures = run_engine(CASES / "spikes_shallow_glitch_neuron.spice", tmp_path)
    assert figures == {"analog_spikes": 35, "count_error": -1}
