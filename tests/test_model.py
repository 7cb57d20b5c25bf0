"""Verilog-A neuron model: hand checks on the model and against the extracted neuron."""

import importlib.util
import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT, load_bench, netlist_bench
from regsyn.char import header as headers
from regsyn.char.__main__ import conditions_for, subcircuit_files
from regsyn.char.figures import train_period
from regsyn.char.netlist import render
from regsyn.char.run import parse_values, run_ngspice, spice_init

spec = importlib.util.spec_from_file_location("model_parameters", ROOT / "va" / "parameters.py")
parameters = importlib.util.module_from_spec(spec)
spec.loader.exec_module(parameters)

model = load_bench("model")

OSDI = ROOT / "build" / "va" / "neuron.osdi"
WRAPPER = ROOT / "va" / "neuron_model.spice"
CORNERS = headers.corners(ROOT / "signoff" / "neuron.limits.toml")
VTH = 1.2

# The plate that the neuron draws, in um
PLATE = (17.7, 27.865)


def committed(corner):
    """The committed parameters of a corner as {name: value}."""
    text = (ROOT / "va" / "params" / f"{corner}.spice").read_text()
    return {name: float(value) for name, value in re.findall(r"^\.param neuron_model_(\w+) = (\S+)$", text, re.M)}


def model_deck(body, control, values, vdd=3.3):
    """A deck that places the model once as X1 with the given parameter values, sources in body, and control."""
    assert OSDI.is_file(), f"{OSDI} is missing; run make va"
    lines = [f".param neuron_model_{name} = {value:.9g}" for name, value in values.items()]
    return f"""* neuron model hand check, from tests/test_model.py
{chr(10).join(lines)}
.include {WRAPPER}
X1 vdd 0 ibias ileak vth vmem w3 w2 w1 w0 pre spike neuron_model
Vdd vdd 0 {vdd}
Vfeed feed 0 {vdd}
Cspike spike 0 200f
{body}
.control
pre_osdi {OSDI}
{control}
.endc
.end
"""


def run_model(body, control, values, folder, names):
    output = run_ngspice(model_deck(body, control, values), folder, label="model hand check")
    return parse_values(output, names, str(folder))


# The model's code

def test_the_model_keeps_its_state_without_analog_events():
    # OpenVAF runs an event's body on every step, so a state set there is true from time 0 (the plan's Hazards).
    code = "\n".join(line.split("//")[0] for line in (ROOT / "va" / "neuron.va").read_text().splitlines())
    for banned in ("@(cross", "@(above", "@(timer", "@(initial_step", "@(final_step", "$abstime", "absdelay",
                   "transition(", "idt("):
        print(f"checking va/neuron.va holds no {banned}")
        assert banned not in code.replace(" ", "")


def test_the_wrapper_has_the_neurons_pins_in_its_order():
    (text, _), = subcircuit_files("model", model)
    neuron = (ROOT / "xschem" / "neuron.sym").read_text()
    wrapper_pins = re.search(r"^\.subckt neuron_model (.*)$", text, re.M).group(1).split()
    module_pins = re.search(r"module neuron_va\(([^)]*)\)", (ROOT / "va" / "neuron.va").read_text()).group(1)
    print(wrapper_pins)
    assert wrapper_pins == ["vdd", "vss", "ibias", "ileak", "vth", "vmem", "w3", "w2", "w1", "w0", "pre", "spike"]
    assert [pin.strip() for pin in module_pins.split(",")] == wrapper_pins
    for pin in wrapper_pins:
        assert f"name={pin} " in neuron


# The model on its own, against hand values

SOURCES = """Ibias feed ibias {ibias}
Vls ls 0 3.3
Ileak ls ileak {ileak}
Vth vth 0 {vth}
Vw3 w3 0 {w3}
Vw2 w2 0 0
Vw1 w1 0 0
Vw0 w0 0 0
"""


def sources(ibias=1e-6, ileak=0.0, vth=VTH, code8=False):
    return SOURCES.format(ibias=ibias, ileak=ileak, vth=vth, w3=3.3 if code8 else 0)


def test_the_first_spike_at_100_na_comes_after_cmem_vth_over_i_and_the_delay(tmp_path):
    # Hand value: with no leak, 100 nA from 1 us lifts Cmem to vth in Cmem x vth / I, and the spike rises at vdd/2
    # the comparator's delay later.
    values = committed("tt")
    body = sources() + "Vpre pre 0 0\nIinput 0 vmem PWL(0 0 1u 0 1.001u 100n)\n"
    control = ("tran 1n 30u 0 100n\nmeas tran first when v(spike)=1.65 rise=1\nlet since = first - 1.0005u\n"
               "echo since = $&since")
    since = run_model(body, control, values, tmp_path, ["since"])["since"]
    expected = values["cmem"] * VTH / 100e-9 + values["delay"]
    print(f"first spike {since * 1e6:.4f} us after the step, hand value {expected * 1e6:.4f} us, "
          f"ratio {since / expected:.5f}")
    assert since == pytest.approx(expected, rel=0.02)


def ten_na_period(values, folder):
    """The model's mean period at 10 nA with no leak, from its third to its sixth spike."""
    body = sources() + "Vpre pre 0 0\nIinput 0 vmem PWL(0 0 1u 0 1.001u 10n)\n"
    control = ("tran 1n 900u 0 1u\nmeas tran third when v(spike)=1.65 rise=3\n"
               "meas tran sixth when v(spike)=1.65 rise=6\nlet period = (sixth - third) / 3\necho period = $&period")
    return run_model(body, control, values, folder, ["period"])["period"]


def test_the_cap_high_plate_lengthens_the_period_at_10_na_by_1_124(tmp_path):
    # Hand value: the drawn plate with capacitors high over the same plate at tt, 1.12488 / 1.00014 = 1.1247
    # (design review, finding 1). The plate alone is the model's Cmem here, so the period scales with it less the
    # part of the delay and the reset, about 0.7 us in 134 us.
    nominal = parameters.plate_capacitance(PLATE, None)
    high = parameters.plate_capacitance(PLATE, "high")
    values = committed("tt")
    periods = [ten_na_period({**values, "cmem": plate}, tmp_path / name)
               for name, plate in (("nominal", nominal), ("high", high))]
    ratio = periods[1] / periods[0]
    print(f"plate {nominal * 1e12:.5f} and {high * 1e12:.5f} pF, ratio {high / nominal:.5f}; periods "
          f"{periods[0] * 1e6:.3f} and {periods[1] * 1e6:.3f} us, ratio {ratio:.5f}")
    assert high / nominal == pytest.approx(1.124, rel=0.001)
    assert ratio == pytest.approx(1.124, rel=0.005)


def model_train_charge(values, folder):
    """The charge of ten 1 us pulses of code 8 into the model, from the rise of vmem times Cmem.

    vth sits at 10 V, out of the neuron's range, so that the model integrates the whole train without a spike.
    """
    body = sources(vth=10, code8=True) + "Vpre pre 0 PULSE(0 3.3 2u 2n 2n 998n 4u)\n"
    control = ("tran 1n 41.9u 0 20n\nmeas tran start find v(vmem) at=1u\nmeas tran end find v(vmem) at=41.9u\n"
               "let rise = end - start\necho rise = $&rise")
    return run_model(body, control, values, folder, ["rise"])["rise"] * values["cmem"]


def test_a_code_8_train_lifts_vmem_by_its_charge_over_cmem(tmp_path):
    # Hand value: ten 1 us pulses of code 8 at 100 nA a code carry 10 x 8 x 100 nA x 1 us = 8 pC, which lifts
    # vmem by 8 pC over the model's Cmem.
    values = committed("tt")
    charge = model_train_charge(values, tmp_path)
    print(f"vmem rose {charge / values['cmem']:.5f} V, hand value {8e-12 / values['cmem']:.5f} V, ratio "
          f"{charge / 8e-12:.5f}")
    assert charge == pytest.approx(8e-12, rel=0.02)


@pytest.mark.parametrize("ibias", [0.5e-6, 1e-6, 2e-6])
def test_the_lsb_follows_ibias_and_the_leak_follows_ileak(tmp_path, ibias):
    # Hand values: code 8 with pre high into vmem held at 0.6 V gives 8 x lsb_ratio x ibias, and the leak takes
    # leak_ratio x ileak out of vmem. What the model delivers flows on into the holding source.
    values = committed("tt")
    body = sources(ibias=ibias, ileak=1e-9, code8=True) + "Vpre pre 0 3.3\nVhold vmem 0 0.6\n"
    control = "op\nlet delivered = i(vhold)\necho delivered = $&delivered"
    found = run_model(body, control, values, tmp_path, ["delivered"])["delivered"]
    expected = 8 * values["lsb_ratio"] * ibias - values["leak_ratio"] * 1e-9 * math.tanh(6)
    print(f"ibias {ibias * 1e6:g} uA: {found * 1e9:.4f} nA into vmem, hand value {expected * 1e9:.4f} nA")
    assert found == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_the_model_draws_no_more_from_vdd_at_rest_than_the_neuron(tmp_path, corner):
    # Hand value: the static current of the corner's table, the figure the static bench measures on the extracted
    # neuron at the corner's own supply and temperature, with 1 uA into ibias.
    values = committed(corner)
    body = sources(ileak=1e-9) + "Vpre pre 0 0\n"
    control = "op\nlet ivdd = -i(vdd)\necho ivdd = $&ivdd"
    ivdd = run_model(body, control, values, tmp_path, ["ivdd"])["ivdd"]
    print(f"{corner}: the model draws {ivdd * 1e6:.5f} uA from vdd at rest, the table {values['static_ratio']:.5f} uA")
    assert ivdd <= values["static_ratio"] * 1e-6 * (1 + 1e-6)
    assert ivdd == pytest.approx(values["static_ratio"] * 1e-6, rel=1e-4)


# The model against the extracted neuron

@pytest.fixture(scope="module")
def extracted():
    """The neuron extracted by signoff, as sign-off simulates it."""
    print("signoff extract signoff/neuron.toml neuron", flush=True)
    result = subprocess.run(["signoff", "extract", "signoff/neuron.toml", "neuron"], cwd=ROOT, capture_output=True,
                            text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return ROOT / "build" / "extracted" / "neuron.spice"


# Fewer spikes than the bench asks for suffice where the figure lies far from its bound, so that the runs stay short
KEPT_STOP = 0.72e-3
KEPT_SPIKES = 4


def kept_case(dut, folder):
    """The tt parameters against the extracted neuron at ss_cold, at 10 nA: the rates of both, in Hz."""
    text = netlist_bench("model")
    text = text.replace("foreach case 10na 32na 100na 316na 1ua", "foreach case 10na")
    text = text.replace("va/params/${CORNER}.spice", "va/params/tt.spice")
    assert "foreach case 10na\n" in text and "va/params/tt.spice" in text
    corner = CORNERS["ss_cold"]
    conditions = conditions_for(model, "ss_cold", corner["vdd"], corner["temp"], {})
    conditions.update({"VOLTAGE:stop_10na": KEPT_STOP, "DUT_PATH": str(dut), "ROOT": str(ROOT)})
    deck = render(text, dut.read_text(), conditions, headers.header(corner), "model bench at 10na", str(dut),
                  subcircuit_files("model", model))
    output = run_ngspice(deck, folder, spice_init(folder, headers.kit_models()), label="kept case")
    names = ["stop_10na"] + [f"{key}_{side}_10na" for side in model.SIDES for key in ("spikes", "first", "last")]
    raw = parse_values(output, names, str(folder))
    rates = {}
    for side in model.SIDES:
        keys = {"stop": "stop_10na", "spikes": f"spikes_{side}_10na", "first": f"first_{side}_10na",
                "last": f"last_{side}_10na"}
        rates[side] = 1 / train_period(raw, keys, KEPT_STOP, KEPT_SPIKES, f"of the {side} at 10na", str(folder),
                                       "kept case")
    return rates


TRAIN = """* code-8 train into vmem held at 0.6 V, from tests/test_model.py
{header}
.include {dut}
Vdd vdd 0 3.3
Vfeed feed 0 3.3
Ibias feed ibias 1u
Vls ls 0 3.3
Ileak ls ileak 0
Vth vth 0 {vth}
Vw3 w3 0 3.3
Vw2 w2 0 0
Vw1 w1 0 0
Vw0 w0 0 0
Vpre pre 0 PULSE(0 3.3 2u 2n 2n 998n 4u)
Vhold vmem 0 0.6
Cspike spike 0 200f
XDUT vdd 0 ibias ileak vth vmem w3 w2 w1 w0 pre spike neuron
.option klu noopiter
.option reltol=1e-5 method=gear
.control
tran 1n 41.9u 0 20n
* The synapse's current flows on from vmem into the holding source
meas tran delivered integ i(vhold) from=1u to=41.9u
echo charge = $&delivered
.endc
.end
"""


def train_charge(dut, folder):
    """The charge of the code-8 train into the extracted neuron's vmem held at 0.6 V, over the train and 2.9 us."""
    deck = TRAIN.format(header=headers.header(CORNERS["tt"]), dut=dut, vth=VTH)
    output = run_ngspice(deck, folder, spice_init(folder, headers.kit_models()), label="code-8 train")
    return parse_values(output, ["charge"], str(folder))["charge"]


@pytest.fixture(scope="module")
def against_extracted(extracted, tmp_path_factory):
    """Both runs on the extracted neuron, side by side, one core each."""
    folder = tmp_path_factory.mktemp("extracted")
    print("running the kept case at ss_cold and the code-8 train at tt on the extracted neuron", flush=True)
    with ThreadPoolExecutor(2) as pool:
        kept = pool.submit(kept_case, extracted, folder / "kept")
        train = pool.submit(train_charge, extracted, folder / "train")
        return {"kept": kept.result(), "train": train.result()}


def test_the_tt_parameters_at_ss_cold_read_above_plus_10_percent(against_extracted):
    # Kept case of the design review, finding 1: the tt Cmem is 10 % under the ss_cold neuron's, so the model fires
    # more than 10 % fast there at 10 nA.
    rates = against_extracted["kept"]
    error = (rates["model"] - rates["neuron"]) / rates["neuron"] * 100
    print(f"10 nA at ss_cold: neuron {rates['neuron'] * 1e-3:.4f} kHz, model with the tt parameters "
          f"{rates['model'] * 1e-3:.4f} kHz, error {error:+.2f} %")
    assert error > 10


def test_the_code_8_train_delivers_its_charge_on_the_extracted_neuron_as_on_the_model(against_extracted, tmp_path):
    # Hand value: 10 x 8 x 100 nA x 1 us = 8 pC. The first pulse from idle leaves part of its charge late (design
    # review, finding 23), and the window runs 2.9 us past the last pulse to take it.
    charge = against_extracted["train"]
    modelled = model_train_charge(committed("tt"), tmp_path)
    print(f"extracted neuron {charge * 1e12:.5f} pC, model {modelled * 1e12:.5f} pC, hand value 8 pC; "
          f"ratios {charge / 8e-12:.5f} and {modelled / charge:.5f}")
    assert charge == pytest.approx(8e-12, rel=0.02)
    assert modelled == pytest.approx(charge, rel=0.02)
