"""Neuron benches: static current, firing rate and reset kick."""

import math
import subprocess
import sys

import pytest

from conftest import ROOT, load_bench, netlist_bench, printed_figures
from regsyn.char import EngineError
from regsyn.char import header as headers
from regsyn.char.netlist import logical_lines, xschem_netlist
from regsyn.char.run import parse_values, run_ngspice, spice_init

static = load_bench("static")
rate = load_bench("rate")
kick = load_bench("kick")


# Static figure code on hand values

STATIC_HAND = {"ivdd": 1.3125e-6, "vmem": 5.2e-4, "spike": 9e-9}


def test_the_static_current_reads_in_microamps():
    figures = static.figures(dict(STATIC_HAND), "", "run")
    print(figures)
    assert figures == {"ivdd_ua": pytest.approx(1.3125, abs=1e-12)}


def test_a_static_current_out_of_vdd_fails():
    # Zero passes, and 1 fA out of the vdd pin fails.
    print("vdd current of 0 A and of -1 fA")
    assert static.figures({**STATIC_HAND, "ivdd": 0.0}, "", "run")["ivdd_ua"] == 0
    with pytest.raises(EngineError, match="ivdd_ua: 1e-15 A flows out of the vdd pin"):
        static.figures({**STATIC_HAND, "ivdd": -1e-15}, "", "run")


@pytest.mark.parametrize("name, passing, failing", [("vmem", 0.1199, 0.1201), ("vmem", -0.1199, -0.1201),
                                                    ("spike", 0.1199, 0.1201)])
def test_a_neuron_off_rest_fails(name, passing, failing):
    print(f"{name} at {passing} V passes and at {failing} V fails")
    assert static.figures({**STATIC_HAND, name: passing}, "", "run")["ivdd_ua"] > 0
    with pytest.raises(EngineError, match=f"ivdd_ua: {name} sits at {failing} V"):
        static.figures({**STATIC_HAND, name: failing}, "", "run")


@pytest.mark.parametrize("name", static.RAW)
def test_a_missing_static_value_fails(name):
    values = dict(STATIC_HAND)
    del values[name]
    with pytest.raises(EngineError, match=rf"ivdd_ua: the bench printed no .* \({name}\)") as error:
        static.figures(values, "", "run")
    print(error.value)


@pytest.mark.parametrize("name, garbled", [("ivdd", math.nan), ("vmem", math.inf), ("spike", "1e-9.5")])
def test_a_garbled_static_value_fails(name, garbled):
    with pytest.raises(EngineError, match="ivdd_ua: .* not a finite number") as error:
        static.figures({**STATIC_HAND, name: garbled}, "", "run")
    print(error.value)


# Rate figure code on hand values

# Periods by case, in s, and the first spike of each run
PERIODS = {"10na": 144.877e-6, "100na": 13.8352e-6, "1ua": 1.77330e-6}
FIRST = {"10na": 145e-6, "100na": 14.6e-6, "1ua": 2.6e-6}


def rate_raw(periods=None, spikes=None, width=179.4e-9, **changes):
    """Raw values of a rate run with these periods and spike counts, eight spikes by default."""
    periods = periods or PERIODS
    spikes = spikes or {}
    values = {}
    for case in rate.CURRENTS:
        count = spikes.get(case, 8)
        values[f"stop_{case}"] = rate.STOPS[case]
        values[f"spikes_{case}"] = count
        values[f"first_{case}"] = FIRST[case]
        values[f"last_{case}"] = FIRST[case] + (count - 1) * periods[case]
    values["pulses_1ua"] = spikes.get("1ua", 8)
    values["width_1ua"] = width
    values["supply_1ua"] = 1.8e-6
    values.update(changes)
    return values


def test_the_rate_figures_read_their_hand_values():
    figures = rate.figures(rate_raw(), "", "run")
    print(figures)
    assert sorted(figures) == sorted(["slope_10na_100na", "slope_100na_1ua", "refractory_ns", "rate_10na_khz",
                                      "rate_100na_khz", "rate_1ua_khz", "supply_current_1ua_ua"])
    assert figures["rate_10na_khz"] == pytest.approx(1e-3 / 144.877e-6, rel=1e-12)
    assert figures["rate_100na_khz"] == pytest.approx(1e-3 / 13.8352e-6, rel=1e-12)
    assert figures["rate_1ua_khz"] == pytest.approx(1e-3 / 1.77330e-6, rel=1e-12)
    assert figures["slope_10na_100na"] == pytest.approx(math.log10(144.877 / 13.8352), rel=1e-12)
    assert figures["slope_100na_1ua"] == pytest.approx(math.log10(13.8352 / 1.77330), rel=1e-12)
    assert figures["refractory_ns"] == pytest.approx(179.4, rel=1e-12)
    assert figures["supply_current_1ua_ua"] == pytest.approx(1.8, rel=1e-12)


def test_a_supply_current_out_of_vdd_fails():
    print("a vdd current of 1 pA into vdd passes, none and 1 pA out of vdd fail")
    assert rate.figures(rate_raw(supply_1ua=1e-12), "", "run")["supply_current_1ua_ua"] == pytest.approx(1e-6)
    for current in (0.0, -1e-12):
        with pytest.raises(EngineError, match="supply_current_1ua_ua: the mean vdd current at 1ua is .* not positive"):
            rate.figures(rate_raw(supply_1ua=current), "", "run")


@pytest.mark.parametrize("low, high, slope", [(100e-6, 10e-6, 1.0), (100e-6, 100e-6 / 10 ** 0.9, 0.9),
                                              (100e-6, 100e-6 / 10 ** 1.1, 1.1)])
def test_a_slope_is_the_decade_ratio_of_the_rates(low, high, slope):
    periods = {"10na": low, "100na": high, "1ua": high / 8}
    figures = rate.figures(rate_raw(periods), "", "run")
    print(f"periods {low:g} s and {high:g} s: slope_10na_100na = {figures['slope_10na_100na']}")
    assert figures["slope_10na_100na"] == pytest.approx(slope, rel=1e-9)


@pytest.mark.parametrize("case", list(rate.CURRENTS))
def test_seven_spikes_pass_and_six_fail(case):
    # Seven spikes give six periods after the first, which the figure code asks for.
    print(f"{case}: seven spikes pass, six fail")
    figures = rate.figures(rate_raw(spikes={case: 7}), "", "run")
    assert figures[f"rate_{case}_khz"] == pytest.approx(1e-3 / PERIODS[case], rel=1e-9)
    with pytest.raises(EngineError, match=f"6 spikes came at {case} in .*, fewer than 7"):
        rate.figures(rate_raw(spikes={case: 6}), "", "run")


@pytest.mark.parametrize("low, high", [("10na", "100na"), ("100na", "1ua")])
def test_a_rate_that_falls_with_the_input_fails(low, high):
    # Give short periods that fit every transient, then swap two of them: the rising order passes, the falling fails.
    periods = {"10na": 10e-6, "100na": 2e-6, "1ua": 1e-6}
    figures = rate.figures(rate_raw(periods, width=1e-9), "", "run")
    print(figures)
    assert figures[f"slope_{low}_{high}"] == pytest.approx(math.log10(periods[low] / periods[high]), rel=1e-12)
    swapped = {**periods, low: periods[high], high: periods[low]}
    with pytest.raises(EngineError, match=f"slope_{low}_{high}: the rate is .* so it does not rise") as error:
        rate.figures(rate_raw(swapped, width=1e-9), "", "run")
    print(error.value)


def test_a_reset_as_long_as_the_period_fails():
    print("reset width just below the 1 uA period passes, the period itself fails")
    assert rate.figures(rate_raw(width=PERIODS["1ua"] * (1 - 1e-9)), "", "run")["refractory_ns"] > 0
    with pytest.raises(EngineError, match="refractory_ns: the mean reset width at 1ua is"):
        rate.figures(rate_raw(width=PERIODS["1ua"]), "", "run")
    with pytest.raises(EngineError, match="refractory_ns: the mean reset width at 1ua is"):
        rate.figures(rate_raw(width=0.0), "", "run")


@pytest.mark.parametrize("case", list(rate.CURRENTS))
def test_a_rate_transient_that_stops_short_fails(case):
    short = rate.STOPS[case] * (1 - 1e-6)
    with pytest.raises(EngineError, match=f"the transient at {case} stopped at") as error:
        rate.figures(rate_raw(**{f"stop_{case}": short}), "", "run")
    print(error.value)


def test_a_spike_count_that_is_no_whole_number_fails():
    with pytest.raises(EngineError, match="the spike count at 100na is 7.5, not a whole number"):
        rate.figures(rate_raw(**{"spikes_100na": 7.5}), "", "run")
    with pytest.raises(EngineError, match="refractory_ns: 0 whole reset pulses came at 1ua"):
        rate.figures(rate_raw(**{"pulses_1ua": 0}), "", "run")


@pytest.mark.parametrize("name", rate.RAW)
def test_a_missing_rate_value_fails(name):
    values = rate_raw()
    del values[name]
    with pytest.raises(EngineError, match=rf"the bench printed no .* \({name}\)") as error:
        rate.figures(values, "", "run")
    print(error.value)


@pytest.mark.parametrize("name, garbled", [("first_10na", math.nan), ("last_1ua", math.inf),
                                           ("spikes_100na", "8.0.1"), ("width_1ua", -math.inf),
                                           ("supply_1ua", math.nan)])
def test_a_garbled_rate_value_fails(name, garbled):
    with pytest.raises(EngineError, match="not a finite number") as error:
        rate.figures(rate_raw(**{name: garbled}), "", "run")
    print(error.value)


def test_the_step_scale_halves_every_step():
    full = rate.voltages(3.3)
    half = rate.voltages(3.3, step_scale=0.5)
    print(full, half)
    for case in rate.CURRENTS:
        assert half[f"step_{case}"] == pytest.approx(full[f"step_{case}"] / 2, rel=1e-12)
        assert half[f"stop_{case}"] == full[f"stop_{case}"]
    with pytest.raises(EngineError, match="step_scale is 0"):
        rate.voltages(3.3, step_scale=0)


# Kick figure code on hand values

# A known charge of 15 LSB lifts vmem by 0.5 V over the window with pre low, which gives 1.2 pF.
KICK_HAND = {"reset_end": 1.636e-6, "rest_rise_low": 0.001, "after_rise_low": -0.004, "rest_rise_calibrate": 0.501,
             "after_rise_after": 0.486, "rest_rise_rest": 0.491}


def kick_raw(**changes):
    values = {}
    for run in kick.RUNS:
        values[f"stop_{run}"] = kick.STOP
        values[f"spikes_{run}"] = 1
        for window in kick.WINDOWS:
            values[f"{window}_rise_{run}"] = 0.0
            values[f"{window}_peak_{run}"] = 0.5
    values.update(KICK_HAND)
    values.update(changes)
    return values


def test_the_kick_figures_read_their_hand_values():
    # After the reset: (0.486 + 0.004) / 0.5 x 15 = 14.7 LSB. At rest: (0.491 - 0.001) / 0.5 x 15 = 14.7 LSB.
    figures = kick.figures(kick_raw(after_rise_after=0.476), "", "run")
    print(figures)
    assert sorted(figures) == sorted(kick.FIGURES)
    assert figures["charge_after_reset_lsb"] == pytest.approx(14.4, abs=1e-9)
    assert figures["charge_at_rest_lsb"] == pytest.approx(14.7, abs=1e-9)
    assert figures["charge_difference_lsb"] == pytest.approx(-0.3, abs=1e-9)


@pytest.mark.parametrize("after, rest, difference", [(0.486, 0.491, 0.0), (0.496, 0.491, 0.3), (0.486, 0.501, -0.3)])
def test_the_difference_keeps_its_sign(after, rest, difference):
    figures = kick.figures(kick_raw(after_rise_after=after, rest_rise_rest=rest), "", "run")
    print(f"rises {after} and {rest} V: charge_difference_lsb = {figures['charge_difference_lsb']}")
    assert figures["charge_difference_lsb"] == pytest.approx(difference, abs=1e-9)


def test_one_lsb_is_the_unit_over_the_pulse():
    print(f"LSB {kick.LSB_CHARGE:g} C, known charge {kick.CALIBRATION_LSB:g} LSB")
    assert kick.LSB_CHARGE == pytest.approx(40e-15, rel=1e-12)
    assert kick.CALIBRATION_LSB == pytest.approx(15, rel=1e-12)


@pytest.mark.parametrize("run", list(kick.RUNS))
@pytest.mark.parametrize("spikes", [0, 2])
def test_a_run_without_exactly_the_forced_spike_fails(run, spikes):
    with pytest.raises(EngineError, match=f"{spikes} spikes came {kick.RUNS[run]}, not the one forced spike"):
        kick.figures(kick_raw(**{f"spikes_{run}": spikes}), "", "run")


@pytest.mark.parametrize("window, run", [("after", "after"), ("rest", "rest"), ("rest", "calibrate")])
def test_vmem_at_vth_in_a_pulse_fails(window, run):
    name = f"{window}_peak_{run}"
    print(f"{name} just below vth passes, at vth fails")
    assert kick.figures(kick_raw(**{name: 1.1999}), "", "run")["charge_at_rest_lsb"] > 0
    with pytest.raises(EngineError, match=f"vmem reached 1.2 V in {kick.WINDOWS[window]} {kick.RUNS[run]}"):
        kick.figures(kick_raw(**{name: 1.2}), "", "run")


@pytest.mark.parametrize("reset_end", [1e-6, 4e-6])
def test_a_reset_that_ends_outside_the_windows_fails(reset_end):
    with pytest.raises(EngineError, match="the reset ends at .* outside 1 us to 4 us"):
        kick.figures(kick_raw(reset_end=reset_end), "", "run")
    assert kick.figures(kick_raw(reset_end=reset_end * 1.01 if reset_end < 2e-6 else reset_end * 0.99), "",
                        "run")["charge_at_rest_lsb"] > 0


@pytest.mark.parametrize("rise, passes", [(0.6 / 2.0 + 0.0011, True), (0.6 / 2.0 + 0.0009, False),
                                          (0.6 / 0.5 + 0.0009, True), (0.6 / 0.5 + 0.0011, False), (0.001, False)])
def test_a_known_charge_that_gives_an_implausible_capacitance_fails(rise, passes):
    # 600 fC over 2 pF and 0.5 pF, with the 1 mV of the window with pre low on top
    values = kick_raw(rest_rise_calibrate=rise)
    print(f"known charge lifts vmem by {rise - 0.001:.4f} V")
    if passes:
        assert kick.figures(values, "", "run")["charge_at_rest_lsb"] > 0
        return
    with pytest.raises(EngineError, match="which gives no capacitance from 0.5 to 2 pF"):
        kick.figures(values, "", "run")


def test_a_pulse_that_delivers_nothing_fails():
    with pytest.raises(EngineError, match="charge_after_reset_lsb: the pulse delivered"):
        kick.figures(kick_raw(after_rise_after=-0.004), "", "run")


def test_a_kick_transient_that_stops_short_fails():
    with pytest.raises(EngineError, match="the transient with the pulse 5 us later stopped at"):
        kick.figures(kick_raw(stop_rest=kick.STOP * (1 - 1e-6)), "", "run")


@pytest.mark.parametrize("name", kick.RAW)
def test_a_missing_kick_value_fails(name):
    values = kick_raw()
    del values[name]
    with pytest.raises(EngineError, match=rf"charge_difference_lsb, .*: the bench printed no .* \({name}\)"):
        kick.figures(values, "", "run")


@pytest.mark.parametrize("name, garbled", [("reset_end", math.nan), ("rest_rise_calibrate", math.inf),
                                           ("after_rise_low", "0.1.2"), ("spikes_after", -math.inf)])
def test_a_garbled_kick_value_fails(name, garbled):
    with pytest.raises(EngineError, match="not a finite number") as error:
        kick.figures(kick_raw(**{name: garbled}), "", "run")
    print(error.value)


# Benches as netlisted

@pytest.mark.parametrize("name", ["static", "rate", "kick"])
def test_each_bench_feeds_the_neuron_from_sources_of_its_own(name):
    lines = [line for _, line in logical_lines(netlist_bench(name))]
    for line in ("Vdd vdd 0 DC ${VOLTAGE:vdd}", "Vfeed feed 0 DC ${VOLTAGE:vdd}", "Ibias feed ibias DC 1u",
                 "Vleak_supply leak_supply 0 DC ${VOLTAGE:vdd}", "Ileak leak_supply ileak DC 1n",
                 "Vth vth 0 DC ${VOLTAGE:vth}", "Cspike spike 0 200f m=1"):
        print(f"{name}: checking {line}")
        assert line in lines
    duts = [line for line in lines if line.startswith("XDUT")]
    assert duts == ["XDUT ${PIN|vdd|vdd} ${PIN|0|vss} ${PIN|ibias|ibias} ${PIN|ileak|ileak} ${PIN|vth|vth} "
                    "${PIN|vmem|vmem} ${PIN|w3|w3} ${PIN|w2|w2} ${PIN|w1|w1} ${PIN|w0|w0} ${PIN|pre|pre} "
                    "${PIN|spike|spike} neuron"]
    assert not any(line.startswith(".subckt") for line in lines)


def test_the_inputs_step_on_after_the_operating_point():
    rate_lines = [line for _, line in logical_lines(netlist_bench("rate"))]
    kick_lines = [line for _, line in logical_lines(netlist_bench("kick"))]
    print("checking the input sources start at 0 A")
    assert "Iinput 0 vmem DC 0 PWL(0 0 1u 0 1.01u 10n)" in rate_lines
    assert "Ikick 0 vmem DC 0 PWL(0 0 1u 0 1.002u 10u 1.2u 10u 1.202u 0)" in kick_lines
    assert "Icalibrate 0 vmem DC 0 PULSE(0 0 1 2n 2n 398n 1)" in kick_lines
    for bit in range(4):
        assert f"Vw{bit} w{bit} 0 DC 0" in rate_lines
        assert f"Vw{bit} w{bit} 0 DC ${{VOLTAGE:vdd}}" in kick_lines


# Hand checks on the schematic neuron at tt


@pytest.fixture(scope="module")
def neuron(tmp_path_factory):
    """The neuron's schematic netlist, written from xschem/neuron.sch into a folder of the test's own."""
    folder = tmp_path_factory.mktemp("neuron")
    print("netlisting xschem/neuron.sch", flush=True)
    return xschem_netlist(ROOT / "xschem" / "neuron.sch", folder, rcfile=ROOT / "xschem" / "xschemrc",
                          subcircuit=True)


def run_engine(bench, dut, folder):
    netlist_bench(bench)
    command = [sys.executable, "-m", "regsyn.char", bench, "--dut", str(dut), "--corner", "tt", "--out", str(folder)]
    print("running", " ".join(command[1:]), flush=True)
    return printed_figures(subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600))


@pytest.fixture(scope="module")
def static_figures(neuron, tmp_path_factory):
    return run_engine("static", neuron, tmp_path_factory.mktemp("static"))


@pytest.fixture(scope="module")
def rate_figures(neuron, tmp_path_factory):
    return run_engine("rate", neuron, tmp_path_factory.mktemp("rate"))


def test_the_static_current_is_the_bias_branch_and_the_comparator_tail(static_figures):
    # Hand value: the 1 uA bias branch and the comparator's tail of three units, 0.3 uA. The second stage's 0.1 uA
    # load carries current only while the stage pulls its output low, and at rest vmem sits below vth, so the output
    # is high and the load carries leakage alone. The leakage at tt is a few pA. The test holds the figure within
    # 10 %, which a missing tail or a second bias branch leaves.
    measured = static_figures["ivdd_ua"]
    expected = 1.0 + 0.3
    print(f"ivdd_ua = {measured:.5f} against {expected:.2f} uA, ratio {measured / expected:.4f}; with the load's "
          f"0.1 uA as well, {1.4:.2f} uA, ratio {measured / 1.4:.4f}")
    assert measured == pytest.approx(expected, rel=0.10)


@pytest.fixture(scope="module")
def membrane_charge(neuron, tmp_path_factory):
    """Second simulation at tt: the charge that lifts vmem from vss to vth, with vmem driven by a 0.1 V/us ramp and
    the leak off."""
    corner = headers.corners(ROOT / "signoff" / "neuron.limits.toml")["tt"]
    deck = f"""* charge on vmem from vss to vth, from tests/test_neuron_benches.py
{headers.header(corner)}
.include {neuron}
Vdd vdd 0 {corner['vdd']}
Vfeed feed 0 {corner['vdd']}
Ibias feed ibias 1u
Vth vth 0 {rate.VTH}
Vramp vmem 0 PWL(0 0 1u 0 13u {rate.VTH})
Cspike spike 0 200f
XDUT vdd 0 ibias 0 vth vmem 0 0 0 0 0 spike neuron
.option reltol=1e-5
.control
tran 1n 13u 0 10n
meas tran drawn integ i(vramp) from=1u to=13u
let charge = -drawn
echo charge = $&charge
.endc
.end
"""
    folder = tmp_path_factory.mktemp("charge")
    print("running the ramp on vmem", flush=True)
    output = run_ngspice(deck, folder, spice_init(folder, headers.kit_models()))
    charge = parse_values(output, ["charge"], str(folder))["charge"]
    print(f"{charge * 1e12:.5f} pC lifts vmem from 0 to {rate.VTH} V, {charge / rate.VTH * 1e12:.5f} pF on average")
    return charge


def test_the_rate_at_100_na_is_the_membrane_charge_over_the_input_and_the_dead_time(rate_figures, membrane_charge):
    # Hand value: the period at 100 nA is the charge from vss to vth over the input less the 1 nA leak, plus the dead
    # time that the 1 uA run shows beyond its own charging time. The charge counts every capacitance on vmem, about
    # 80 fF beside the 1 pF plate, which Cmem x vth alone leaves out and which then reads about 8 % fast.
    figures = rate_figures
    fast = 1e-3 / figures["rate_1ua_khz"]
    measured = 1e-3 / figures["rate_100na_khz"]
    dead = fast - membrane_charge / 1e-6
    expected = membrane_charge / (100e-9 - 1e-9) + dead
    plate = 1e-12 * rate.VTH / (100e-9 - 1e-9) + fast - 1e-12 * rate.VTH / 1e-6
    print(f"dead time {dead * 1e9:.1f} ns; period at 100 nA {measured * 1e6:.4f} us against {expected * 1e6:.4f} us, "
          f"ratio {measured / expected:.4f}; with Cmem x vth of the plate alone {plate * 1e6:.4f} us, ratio "
          f"{measured / plate:.4f}")
    assert 0 < dead < fast
    assert measured == pytest.approx(expected, rel=0.10)


def firing_supply(neuron, folder, load):
    """Second simulation at tt: the mean vdd current and the period over six periods at 1 uA with this load on spike,
    in A and s."""
    corner = headers.corners(ROOT / "signoff" / "neuron.limits.toml")["tt"]
    half = corner["vdd"] / 2
    deck = f"""* vdd current while firing at 1 uA, from tests/test_neuron_benches.py
{headers.header(corner)}
.include {neuron}
Vdd vdd 0 {corner['vdd']}
Vfeed feed 0 {corner['vdd']}
Ibias feed ibias 1u
Vleak_supply leak_supply 0 {corner['vdd']}
Ileak leak_supply ileak 1n
Vth vth 0 {rate.VTH}
Iinput 0 vmem PWL(0 0 1u 0 1.01u 1u)
Cspike spike 0 {load}
XDUT vdd 0 ibias ileak vth vmem 0 0 0 0 0 spike neuron
.option reltol=1e-5
.control
tran 1n 16u 0 20n
meas tran begin when v(spike)={half} rise=2
meas tran end when v(spike)={half} rise=8
meas tran drawn integ i(vdd) from=begin to=end
let current = -drawn / (end - begin)
let period = (end - begin) / 6
echo current = $&current
echo period = $&period
.endc
.end
"""
    print(f"running 1 uA into vmem with {load} on spike", flush=True)
    output = run_ngspice(deck, folder, spice_init(folder, headers.kit_models()))
    values = parse_values(output, ["current", "period"], str(folder))
    return values["current"], values["period"]


def test_the_supply_current_while_firing_agrees_with_a_second_simulation_and_the_load_charge(neuron, tmp_path,
                                                                                           rate_figures):
    # Second simulation: the vdd charge over six periods, over their time, agrees with the bench's mean within 1 %.
    # Hand value: doubling the 200 fF load on spike adds 200 fF x 3.3 V, 0.66 pC, to the charge each spike takes from
    # vdd. A current off by a factor of 2, or of the wrong sign, breaks one of the two.
    single, single_period = firing_supply(neuron, tmp_path / "single", "200f")
    double, double_period = firing_supply(neuron, tmp_path / "double", "400f")
    measured = rate_figures["supply_current_1ua_ua"] * 1e-6
    added = double * double_period - single * single_period
    print(f"bench {measured * 1e6:.4f} uA, second simulation {single * 1e6:.4f} uA, ratio {measured / single:.5f}; "
          f"400 fF adds {added * 1e12:.4f} pC a spike against {200e-15 * 3.3 * 1e12:.3f} pC")
    assert measured == pytest.approx(single, rel=0.01)
    assert added == pytest.approx(200e-15 * 3.3, rel=0.10)


def test_the_membrane_bench_reads_the_charge_of_the_second_simulation(neuron, tmp_path, membrane_charge):
    # Second simulation: the fixture ramps vmem right up to vth with the leak mirror's input on vss, where the bench
    # stops 10 mV short with 1 nA of leak, takes the steady current out, and adds the last 10 mV at the capacitance
    # of its ramp's end. The two agree within 0.5 %, which a missed steady current of 12 fC or a lost last 10 mV
    # (about 1 %) would break.
    measured = run_engine("membrane", neuron, tmp_path)["charge_pc"] * 1e-12
    print(f"membrane bench {measured * 1e12:.5f} pC, second simulation {membrane_charge * 1e12:.5f} pC, ratio "
          f"{measured / membrane_charge:.5f}")
    assert measured == pytest.approx(membrane_charge, rel=0.005)


def test_the_charge_at_rest_is_fifteen_lsb(neuron, tmp_path):
    # Hand value: code 15 for 400 ns is 15 LSB. The pulse starts from idle, so part of its charge arrives after the
    # window, and the test holds the charge within 10 %, which a bit lost or a doubled unit leaves.
    figures = run_engine("kick", neuron, tmp_path)
    measured = figures["charge_at_rest_lsb"]
    print(f"charge_at_rest_lsb = {measured:.4f} against 15, ratio {measured / 15:.4f}; charge_difference_lsb = "
          f"{figures['charge_difference_lsb']:.4f}")
    assert measured == pytest.approx(15, rel=0.10)
