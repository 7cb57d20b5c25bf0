"""Refractory bench figures and runs."""

import math
import re
import subprocess
import sys

import pytest

from conftest import ROOT, load_bench, netlist_bench, netlist_devices, printed_figures
from regsyn.char import EngineError
from regsyn.char import header as headers
from regsyn.char.__main__ import characterize, conditions_for
from regsyn.char.netlist import logical_lines, render
from regsyn.char.run import parse_values, run_ngspice, spice_init
from regsyn.primitives.mim import capacitance_pf, kit_parameters


refractory = load_bench("refractory")

FIGURES = ["refractory_ns", "reset_residue_mv", "spike_rise_ns", "spike_fall_ns", "boost_restore_ns", "boost_ua",
           "load_ua", "leak_ratio", "vbp_kick_mv", "ivdd_idle_na"]

# Raw values of a run, and the figures they give
HAND = {"stop": 3e-6, "spike_rise_start": 1.0022e-6, "spike_rise_end": 1.0054e-6, "spike_fall_start": 1.4539e-6,
        "spike_fall": 1.4549e-6, "spike_fall_end": 1.4562e-6, "residue": -4.5e-3, "release": 1.301e-6,
        "cout_rise": 1.3814e-6, "pull_current": 5.17e-7, "load_current": 1.04e-7, "vbp_rise": 1.25e-3,
        "vbp_fall": 1.625e-3, "hold_current": 1.0011e-9, "leak_current": 1e-9, "ivdd": 2.93e-11}
HAND_FIGURES = {"refractory_ns": 73.5, "reset_residue_mv": -4.5, "spike_rise_ns": 3.2, "spike_fall_ns": 2.3,
                "boost_restore_ns": 80.4, "boost_ua": 0.413, "load_ua": 0.104, "leak_ratio": 1.0011,
                "vbp_kick_mv": 1.625, "ivdd_idle_na": 0.0293}

# Each time figure, and the raw values it runs from and to
TIMES = {"refractory_ns": ("cout_rise", "spike_fall"), "spike_rise_ns": ("spike_rise_start", "spike_rise_end"),
         "spike_fall_ns": ("spike_fall_start", "spike_fall_end"), "boost_restore_ns": ("release", "cout_rise")}


def raw(**changes):
    values = dict(HAND)
    values.update(changes)
    return values


# Figure code on hand values


def test_each_figure_reads_its_hand_value():
    figures = refractory.figures(raw(), "", "run")
    print(figures)
    assert sorted(figures) == sorted(FIGURES)
    for name, value in HAND_FIGURES.items():
        assert figures[name] == pytest.approx(value, abs=1e-9), name


@pytest.mark.parametrize("residue", [-4.5e-3, 3.1e-3])
def test_the_residue_keeps_its_sign(residue):
    figures = refractory.figures(raw(residue=residue), "", "run")
    print(f"vmem {residue} V after the reset: {figures['reset_residue_mv']} mV")
    assert figures["reset_residue_mv"] == pytest.approx(residue * 1e3, abs=1e-12)


@pytest.mark.parametrize("rise, fall, kick", [
    (1.2e-3, 1.6e-3, 1.6),
    (1.6e-3, 1.2e-3, 1.6),
    (2.3e-3, 0.0, 2.3),
    (0.0, 2.3e-3, 2.3),
    (-1e-9, 0.4e-3, 0.4),
    (0.4e-3, -1e-9, 0.4),
])
def test_the_kick_takes_the_larger_of_rise_and_fall(rise, fall, kick):
    figures = refractory.figures(raw(vbp_rise=rise, vbp_fall=fall), "", "run")
    print(f"vbp rises {rise * 1e3:g} mV and falls {fall * 1e3:g} mV: vbp_kick_mv = {figures['vbp_kick_mv']}")
    assert figures["vbp_kick_mv"] == pytest.approx(kick, abs=1e-12)


def test_the_boost_is_the_pull_down_current_less_the_load():
    # Give the load more current than the pull-down, so that a boost read the wrong way round shows.
    figures = refractory.figures(raw(pull_current=0.3e-6, load_current=0.4e-6), "", "run")
    print(figures)
    assert figures["boost_ua"] == pytest.approx(-0.1, abs=1e-12)
    assert figures["load_ua"] == pytest.approx(0.4, abs=1e-12)


@pytest.mark.parametrize("hold, leak, ratio", [(1.2e-9, 1e-9, 1.2), (1e-9, 1.2e-9, 1 / 1.2)])
def test_the_leak_ratio_is_the_vmem_current_over_ileak(hold, leak, ratio):
    figures = refractory.figures(raw(hold_current=hold, leak_current=leak), "", "run")
    print(f"{hold:g} A out of vmem for {leak:g} A into ileak: leak_ratio = {figures['leak_ratio']}")
    assert figures["leak_ratio"] == pytest.approx(ratio, rel=1e-12)


@pytest.mark.parametrize("name", list(refractory.MISSING))
def test_a_missing_value_fails_naming_its_figures(name):
    values = raw()
    del values[name]
    broken, meaning = refractory.MISSING[name]
    with pytest.raises(EngineError) as error:
        refractory.figures(values, "", "run")
    print(error.value)
    assert f"{', '.join(broken)}: {meaning} (no {name})" in str(error.value)
    for figure in broken:
        assert figure in FIGURES


@pytest.mark.parametrize("name, value", [("spike_fall", math.nan), ("cout_rise", math.inf), ("vbp_fall", -math.inf),
                                         ("hold_current", "1.0e-9.5"), ("ivdd", "")])
def test_a_garbled_value_fails_naming_its_figures(name, value):
    broken, meaning = refractory.MISSING[name]
    with pytest.raises(EngineError, match=re.escape(", ".join(broken))) as error:
        refractory.figures(raw(**{name: value}), "", "run")
    print(error.value)


@pytest.mark.parametrize("figure", sorted(TIMES))
def test_a_time_of_zero_passes_and_one_just_below_fails(figure):
    start, end = TIMES[figure]
    print(f"{figure} from {start} to {end}: zero passes, 1 ps below zero fails")
    assert refractory.figures(raw(**{end: HAND[start]}), "", "run")[figure] == 0
    with pytest.raises(EngineError, match=f"{figure}: .* comes out at -0.001 ns, negative"):
        refractory.figures(raw(**{end: HAND[start] - 1e-12}), "", "run")


def test_a_transient_that_stops_short_fails():
    # Just short of 3 us fails, and 3 us itself passes.
    print("transient stopping at 2.9999 us and at 3 us")
    with pytest.raises(EngineError, match=r"refractory_ns, .* vbp_kick_mv: the transient stopped at 2.9999e-06 s"):
        refractory.figures(raw(stop=2.9999e-6), "", "run")
    assert refractory.figures(raw(stop=3e-6), "", "run")["refractory_ns"] == pytest.approx(73.5, abs=1e-9)


def test_a_load_that_delivers_nothing_fails():
    print("load current of 0 A and of 1 fA")
    with pytest.raises(EngineError, match="load_ua, boost_ua: the bench's load delivered 0 A into cout"):
        refractory.figures(raw(load_current=0.0), "", "run")
    assert refractory.figures(raw(load_current=1e-15), "", "run")["load_ua"] == pytest.approx(1e-9, rel=1e-9)


def test_no_current_into_ileak_fails():
    print("ileak current of 0 A and of 1 fA")
    with pytest.raises(EngineError, match="leak_ratio: 0 A flowed into ileak"):
        refractory.figures(raw(leak_current=0.0), "", "run")
    assert refractory.figures(raw(leak_current=1e-15), "", "run")["leak_ratio"] > 0


def test_an_idle_current_out_of_vdd_fails():
    print("idle current of 1 fA out of vdd and of 0 A")
    with pytest.raises(EngineError, match="ivdd_idle_na: 1e-15 A flows out of the vdd pin"):
        refractory.figures(raw(ivdd=-1e-15), "", "run")
    assert refractory.figures(raw(ivdd=0.0), "", "run")["ivdd_idle_na"] == 0


@pytest.mark.parametrize("vdd, half, low, high", [(3.3, 1.65, 0.33, 2.97), (3.0, 1.5, 0.3, 2.7),
                                                  (3.6, 1.8, 0.36, 3.24)])
def test_the_thresholds_follow_vdd(vdd, half, low, high):
    conditions = conditions_for(refractory, "corner", vdd, 27, {})
    print(conditions)
    assert conditions["VOLTAGE:vdd"] == vdd and conditions["VOLTAGE:half"] == half
    assert conditions["VOLTAGE:low"] == low and conditions["VOLTAGE:high"] == high
    assert conditions["VOLTAGE:precharge"] == pytest.approx(1.7, abs=1e-12)
    assert conditions["VOLTAGE:hold"] == 0.6


# Whole bench, run by the engine


@pytest.fixture(scope="module")
def netlisted():
    return netlist_bench("refractory")


def test_the_bench_netlists_with_its_sources_loads_and_diodes(netlisted):
    lines = [line for _, line in logical_lines(netlisted)]
    duts = [line for line in lines if line.startswith("XDUT")]
    assert duts == ["XDUT ${PIN|vdd|vdd} ${PIN|0|vss} ${PIN|vbp|vbp} ${PIN|cout|cout} ${PIN|vmem|vmem} "
                    "${PIN|ileak|ileak} ${PIN|spike|spike} refractory"]

    # Check each source has a supply of its own
    for line in ("Vdd vdd 0 DC ${VOLTAGE:vdd}", "Vbias_supply bias_supply 0 DC ${VOLTAGE:vdd}",
                 "Vload_supply load_supply 0 DC ${VOLTAGE:vdd}", "Vleak_supply leak_supply 0 DC ${VOLTAGE:vdd}",
                 "Ibias vbp 0 DC 1u", "Iload load_gate 0 DC 0.1u", "Ileak leak_supply ileak DC 1n"):
        print(f"checking {line}")
        assert line in lines

    # Check the ten diodes and the load's diode and unit
    bias = [line for line in lines if line.startswith("XMbias ")]
    assert len(bias) == 1
    assert bias[0].startswith("XMbias vbp vbp bias_supply bias_supply sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1")
    assert bias[0].endswith("mult=10 m=10")
    for name, drain in (("XMload_diode", "load_gate"), ("XMload", "load_drain")):
        found = [line for line in lines if line.startswith(f"{name} ")]
        assert len(found) == 1 and found[0].endswith("mult=1 m=1")
        assert found[0].startswith(f"{name} {drain} load_gate load_supply load_supply sky130_fd_pr__pfet_g5v0d10v5 "
                                   "L=13.3 W=0.75 nf=1")

    # Check the pull-down, the sense sources and the loads
    pull = [line for line in lines if line.startswith("XMpull ")]
    assert len(pull) == 1
    assert pull[0].startswith("XMpull pull_drain pull 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1")
    for line in ("Vpull pull 0 DC 0 PULSE(0 ${VOLTAGE:vdd} 1u 2n 2n 298n 10u)", "Vpull_sense cout pull_drain 0",
                 "Vload_sense load_drain cout 0", "Ccout cout 0 20f m=1", "Cspike spike 0 200f m=1",
                 "XCmem vmem 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1", "Vhold hold 0 DC ${VOLTAGE:hold}",
                 "Rhold hold vmem 1e15 m=1"):
        print(f"checking {line}")
        assert line in lines

    # Check the analyses
    for line in (".include ${DUT_PATH}", ".ic v(vmem)=${VOLTAGE:precharge}", "tran 0.1n 3u 0 0.1n", "alter rhold = 1",
                 "op"):
        assert line in [text.strip() for text in lines], line
    assert not any(line.startswith(".subckt") for line in lines)


def run_engine(folder, dut, *extra):
    command = [sys.executable, "-m", "regsyn.char", "refractory", "--dut", str(dut), "--out", str(folder), *extra]
    print("running", " ".join(command[1:]), flush=True)
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)


@pytest.fixture(scope="module")
def schematic_run(netlisted, tmp_path_factory):
    """The figures of the schematic netlist at tt."""
    dut = ROOT / "build" / "netlist" / "refractory.spice"
    folder = tmp_path_factory.mktemp("refractory") / "tt"
    return run_engine(folder, dut, "--corner", "tt"), folder


def test_the_schematic_prints_every_figure(schematic_run):
    result, _ = schematic_run
    figures = printed_figures(result)
    assert sorted(figures) == sorted(FIGURES)
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
        assert math.isfinite(figures[name])


def test_the_hold_does_not_move_the_transient(netlisted, schematic_run, tmp_path):
    # Tie the hold resistor to ground instead of vmem, which leaves vmem open in the transient, and end the run
    # before the hold point. The transient figures, with the hold point's values of the bench's own run, must not move.
    result, folder = schematic_run
    figures = printed_figures(result)
    output = (folder / "run.out").read_text()
    held = parse_values(output, refractory.RAW, str(folder / "run.out"))
    head, _, _ = netlisted.partition("* Hold vmem at 0.6 V")
    text = head.replace("Rhold hold vmem 1e15 m=1", "Rhold hold 0 1e15 m=1") + ".endc\n.end\n"
    assert "Rhold hold 0 1e15 m=1" in text and "alter rhold" not in text

    # Render and run the variant as the engine does
    corner = headers.corners(ROOT / "signoff" / "neuron.limits.toml")["tt"]
    dut = ROOT / "build" / "netlist" / "refractory.spice"
    conditions = {**conditions_for(refractory, "tt", corner["vdd"], corner["temp"], {}), "DUT_PATH": str(dut)}
    deck = render(text, dut.read_text(), conditions, headers.header(corner), "refractory variant", str(dut))
    print("running the bench with the hold resistor off vmem", flush=True)
    loose_output = run_ngspice(deck, tmp_path, spice_init(tmp_path, headers.kit_models()))
    transient = [name for name in refractory.RAW if name not in ("hold_current", "leak_current", "ivdd")]
    loose = parse_values(loose_output, transient, str(tmp_path / "run.out"))
    loose.update({name: held[name] for name in ("hold_current", "leak_current", "ivdd")})
    loose = refractory.figures(loose, "", "variant")
    for name in refractory.TRANSIENT:
        print(f"{name}: {figures[name]:.6g} with the hold, {loose[name]:.6g} without")
        assert loose[name] == pytest.approx(figures[name], rel=1e-4, abs=1e-4), name


# Hand checks at tt


def dut_sizes():
    """W and L of the timer source, the timer inverter's devices and the timer plate, from the schematic netlist."""
    text = (ROOT / "build" / "netlist" / "refractory.spice").read_text()
    devices = netlist_devices(text)
    plate = re.search(r"^XCT timer \S+ sky130_fd_pr__cap_mim_m3_1 W=([0-9.]+) L=([0-9.]+)", text, re.M)
    assert plate, "no timer plate XCT in build/netlist/refractory.spice"
    sizes = {name: devices[name][1:3] for name in ("XMTS", "XMI2P", "XMI2N")}
    sizes["XCT"] = (float(plate.group(1)), float(plate.group(2)))
    assert devices["XMTS"][0][1] == "vbp" and devices["XMI2P"][0][1] == "timer"
    return sizes


def plate_pf(width, length):
    """The kit model's capacitance in pF at tt of a plate of width x length um."""
    if width == length:
        return capacitance_pf(round(width * 1000))

    # Take a rectangle from the kit's parameters as the model does, (W + dw) (L + dw) times the area capacitance
    area, offset = kit_parameters("nom")
    return area * (width + offset) * (length + offset) * 1e12


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    """Second simulation at tt: the timer inverter's switching point, the timer source's current at half of it, and
    vbp from the ten diodes at 1 uA and at 1.5 uA."""
    sizes = dut_sizes()
    print(f"sizes from the schematic netlist: {sizes}")
    corner = headers.corners(ROOT / "signoff" / "neuron.limits.toml")["tt"]
    diodes = "\n".join(f"XMbias{index} vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=13.3 nf=1"
                       for index in range(10))
    source_w, source_l = sizes["XMTS"]
    (p_w, p_l), (n_w, n_l) = sizes["XMI2P"], sizes["XMI2N"]
    deck = f"""* timer source and timer inverter, from tests/test_refractory_bench.py
{headers.header(corner)}
Vdd vdd 0 {corner['vdd']}
Ibias vbp 0 1u
{diodes}
Vdrain drain 0 1
XMsource drain vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W={source_w} L={source_l} nf=1
XMP switch switch vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W={p_w} L={p_l} nf=1
XMN switch switch 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={n_w} L={n_l} nf=1
.control
* Tie the inverter's input to its output, which settles at its switching point
op
let switch_point = v(switch)
let vbp_light = v(vbp)
echo switch_point = $&switch_point
echo vbp_light = $&vbp_light

* Hold the source's drain at half the switching point
let half = switch_point / 2
alter vdrain dc = half
op
let source_current = i(vdrain)
echo source_current = $&source_current

* Draw 0.5 uA more through the diodes
alter ibias dc = 1.5u
op
let vbp_heavy = v(vbp)
echo vbp_heavy = $&vbp_heavy
.endc
.end
"""
    folder = tmp_path_factory.mktemp("hand")
    print("running the second simulation", flush=True)
    output = run_ngspice(deck, folder, spice_init(folder, headers.kit_models()))
    values = parse_values(output, ["switch_point", "vbp_light", "source_current", "vbp_heavy"], str(folder))
    values["timer_pf"] = plate_pf(*sizes["XCT"])
    values["vdd"] = corner["vdd"]
    print(values)
    return values


def test_the_refractory_period_is_the_timer_charge_over_its_current(schematic_run, hand):
    # Hand value: the plate's capacitance times the switching point over the source's current. It leaves out the timer
    # node's own drains and gates and the gate delays from cout to coutb and from timerb to spike, which add, and the
    # charge the switch's source node dumps onto the timer as it closes, which subtracts. Each is a few percent,
    # so the test holds the period within 25 %, which a factor of 2 in C, V or I leaves.
    expected = hand["timer_pf"] * 1e-12 * hand["switch_point"] / hand["source_current"] * 1e9
    measured = printed_figures(schematic_run[0])["refractory_ns"]
    print(f"timer {hand['timer_pf'] * 1e3:.2f} fF x switching point {hand['switch_point']:.4f} V / source "
          f"{hand['source_current'] * 1e6:.4f} uA = {expected:.2f} ns against {measured:.2f} ns from the bench, "
          f"ratio {measured / expected:.3f}")
    assert 0.75 <= measured / expected <= 1.25


def test_the_leak_mirror_is_one_to_one(schematic_run):
    # The mirror's diode sits at its own gate voltage and its output at 0.6 V, and the reset switch's off current adds
    # to the output, so the ratio is held within 5 %.
    ratio = printed_figures(schematic_run[0])["leak_ratio"]
    print(f"leak_ratio = {ratio:.5f}")
    assert ratio == pytest.approx(1.0, abs=0.05)


def test_the_restore_is_cout_s_charge_over_the_load_and_boost(schematic_run, hand):
    # Hand value: 20 fF to vdd/2 at the load and boost currents read while cout is held low. The pull-down's and the
    # load's drains, the DUT's inverter gates and the boost switch's drain add capacitance on cout, and the currents
    # fall as cout rises, so the bench reads slower than the hand value: about 9 % from the bench's own devices, as the
    # ideal stand-in shows, and about a quarter in all. The test holds the ratio within 0.9 to 1.5, which a factor of
    # 2 either way leaves.
    figures = printed_figures(schematic_run[0])
    expected = 20e-15 * hand["vdd"] / 2 / ((figures["load_ua"] + figures["boost_ua"]) * 1e-6) * 1e9
    measured = figures["boost_restore_ns"]
    print(f"20 fF x {hand['vdd'] / 2} V / ({figures['load_ua']:.4f} + {figures['boost_ua']:.4f}) uA = "
          f"{expected:.2f} ns against {measured:.2f} ns from the bench, ratio {measured / expected:.3f}")
    assert 0.9 <= measured / expected <= 1.5


# Stand-ins


def test_the_ideal_stand_in_reads_its_values(netlisted, tmp_path, cases, hand):
    figures = printed_figures(run_engine(tmp_path / "ideal", cases / "refractory_bench_ideal.spice", "--corner", "tt"))

    # Reset ends 100 ns after cout rises, and spike reaches vdd/2 1.25 ns later.
    assert figures["refractory_ns"] == pytest.approx(101.25, abs=0.2)
    assert figures["spike_rise_ns"] == pytest.approx(3.0, abs=0.02)
    assert figures["spike_fall_ns"] == pytest.approx(2.0, abs=0.02)

    # vmem sits at -2 mV and droops at 1 nA into 1 pF for 21.25 ns.
    assert figures["reset_residue_mv"] == pytest.approx(-2.0 - 1e-9 * 21.25e-9 / 1e-12 * 1e3, abs=0.005)
    assert figures["boost_ua"] == pytest.approx(0.3, abs=1e-4)
    assert figures["load_ua"] == pytest.approx(0.1, rel=0.1)

    # The hand restore leaves out the pull-down's and the load's drains on cout, which add about 9 %.
    expected = 20e-15 * 3.3 / 2 / ((figures["load_ua"] + figures["boost_ua"]) * 1e-6) * 1e9
    print(f"restore {figures['boost_restore_ns']:.2f} ns against {expected:.2f} ns")
    assert 1.0 <= figures["boost_restore_ns"] / expected <= 1.15

    # The 0.5 uA drawn from vbp while reset is high is a fall only, as deep as the diodes at 1.5 uA.
    kick = (hand["vbp_light"] - hand["vbp_heavy"]) * 1e3
    print(f"vbp falls {kick:.3f} mV with 0.5 uA more through the diodes, and the bench reads "
          f"{figures['vbp_kick_mv']:.3f} mV")
    assert figures["vbp_kick_mv"] == pytest.approx(kick, rel=0.01)

    # 1.25 only with vmem at 0.6 V, and 0.5 nA through 6.6 Gohm at 3.3 V
    assert figures["leak_ratio"] == pytest.approx(1.25, abs=1e-4)
    assert figures["ivdd_idle_na"] == pytest.approx(0.5, abs=1e-4)


def test_a_stand_in_whose_spike_never_rises_fails_naming_the_figure(netlisted, tmp_path, cases):
    result = run_engine(tmp_path / "stuck", cases / "refractory_bench_stuck.spice", "--corner", "tt")
    print(result.stderr)
    assert result.returncode == 1
    assert "spike_rise_ns: spike never rose from below 10 percent to above 90 percent of vdd" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("old, new, message", [
    # Charge the timer at 1 nA, so that the reset outlasts the transient.
    ("Bcharge vss timer I = 1u *", "Bcharge vss timer I = 1n *",
     "spike_fall_ns refractory_ns reset_residue_mv: spike never fell from above 90 percent to below 10 percent"),
    # Sink 1 uA from cout once the reset has emptied vmem, which the 0.1 uA load cannot lift. Gate the sink by vmem,
    # so that the operating point, with vmem precharged, does not latch with cout low.
    ("Bboost vdd cout I = 0.3u * v(reset, vss) * min(max((v(vdd, vss) - v(cout, vss)) / 0.1, 0), 1)",
     "Bboost cout vss I = 1u * v(reset, vss) * 0.5 * (1 - tanh(1000 * (v(vmem, vss) - 1)))",
     "refractory_ns boost_restore_ns: cout never fell below vdd/2 and rose back through it"),
])
def test_a_stand_in_whose_edge_never_comes_fails_naming_the_figures(netlisted, tmp_path, cases, old, new, message):
    text = (cases / "refractory_bench_ideal.spice").read_text()
    assert text.count(old) == 1
    dut = tmp_path / "refractory.spice"
    dut.write_text(text.replace(old, new))
    result = run_engine(tmp_path / "run", dut, "--corner", "tt")
    print(result.stderr)
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


def run_variant(netlisted, folder, dut, old, new):
    """Run a variant of the bench, with one line changed, on a DUT at tt, through the engine's characterize."""
    assert netlisted.count(old) == 1
    corner = headers.corners(ROOT / "signoff" / "neuron.limits.toml")["tt"]
    print(f"running the bench with {new!r} for {old!r}", flush=True)
    return characterize("refractory", refractory, conditions_for(refractory, "tt", corner["vdd"], corner["temp"], {}),
                        headers.header(corner), dut, folder, bench_text=netlisted.replace(old, new),
                        bench_source="refractory variant")


@pytest.mark.parametrize("value, passes", [("1.7009", True), ("1.7011", False)])
def test_an_operating_point_off_the_precharge_fails(netlisted, tmp_path, cases, value, passes):
    # Precharge vmem 0.9 mV and 1.1 mV away from the 1.7 V that the bench checks within 1 mV.
    dut = cases / "refractory_bench_ideal.spice"
    old, new = ".ic v(vmem)=${VOLTAGE:precharge}", f".ic v(vmem)={value}"
    if passes:
        assert run_variant(netlisted, tmp_path, dut, old, new)["refractory_ns"] == pytest.approx(101.25, abs=0.2)
        return
    with pytest.raises(EngineError, match=rf"vbp_kick_mv: the operating point left vmem at {value}\d* V instead of the "
                                          r"precharge of 1.7 V") as error:
        run_variant(netlisted, tmp_path, dut, old, new)
    print(error.value)


@pytest.mark.parametrize("resistance, passes", [("0.7e6", True), ("1e6", False)])
def test_a_hold_point_off_0_6_v_fails(netlisted, tmp_path, cases, resistance, passes):
    # The ideal stand-in draws 1.25 nA from vmem at the hold point, which drops 0.875 mV and 1.25 mV across these.
    dut = cases / "refractory_bench_ideal.spice"
    old, new = "alter rhold = 1\n", f"alter rhold = {resistance}\n"
    if passes:
        assert run_variant(netlisted, tmp_path, dut, old, new)["leak_ratio"] == pytest.approx(1.25, abs=1e-3)
        return
    with pytest.raises(EngineError, match=r"leak_ratio ivdd_idle_na: the hold point has vmem at 0.59875\d* V instead "
                                          r"of 0.6 V") as error:
        run_variant(netlisted, tmp_path, dut, old, new)
    print(error.value)
