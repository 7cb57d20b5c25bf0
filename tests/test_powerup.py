"""Power-up bench: figure code and stand-in neurons."""

import math
import subprocess
import sys
import tomllib

import pytest

from conftest import CASES, ROOT, load_bench, netlist_bench, printed_figures
from regsyn.char import EngineError
from regsyn.char.run import parse_values

powerup = load_bench("powerup")

# The binding project row, read from the configuration so that the limit stands once
ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "neuron.toml").read_text())["spec"]}
LIMIT = ROWS["powerup_first_spike"]["max"]

# Steady periods by case, in s
PERIODS = {"10na": 152.7e-6, "1ua": 2.04e-6, "1ua_dc": 2.04e-6}


def raw_run(first_periods=None, spikes=None, **changes):
    """Printed values of a run whose first spike after the ramp comes these many periods after it."""
    first_periods = first_periods or {}
    spikes = spikes or {}
    values = {"half": 1.65}
    for case in powerup.CASES:
        ramp, period = powerup.RAMPS[case], PERIODS[case]
        count = spikes.get(case, powerup.LEAST_AFTER[case] + 1)
        first = ramp + first_periods.get(case, 0.85) * period
        values.update({f"stop_{case}": powerup.STOPS[case], f"spikes_{case}": count, f"first_{case}": first,
                       f"last_{case}": first + (count - 1) * period, f"release_{case}": ramp / 2,
                       f"vmem_end_{case}": 0.18, f"spike_end_{case}": 0.0})
    values.update(changes)
    return values


# Figure code on hand values

def test_the_figures_read_their_hand_values():
    figures = powerup.figures(raw_run({"10na": 0.85, "1ua": 0.2, "1ua_dc": 0.17}), "", "hand")
    print(figures)
    assert figures["first_spike_periods_10na"] == pytest.approx(0.85, rel=1e-9)
    assert figures["first_spike_us_1ua"] == pytest.approx(0.2 * 2.04, rel=1e-9)
    assert figures["period_us_10na"] == pytest.approx(152.7, rel=1e-9)
    assert figures["release_us_1ua"] == pytest.approx(5.0, rel=1e-9)
    assert figures["spikes_after_1ua_dc"] == 5
    assert figures["first_spike_periods"] == pytest.approx(0.85, rel=1e-9)


@pytest.mark.parametrize("late", powerup.CASES)
def test_the_row_figure_is_the_latest_case_in_either_order(late):
    # Give one case 1.2 periods and the others 0.3, so the worst is that case wherever it stands.
    periods = {case: 1.2 if case == late else 0.3 for case in powerup.CASES}
    figures = powerup.figures(raw_run(periods), "", "hand")
    print(f"late case {late}: first_spike_periods = {figures['first_spike_periods']}")
    assert figures["first_spike_periods"] == pytest.approx(1.2, rel=1e-9)


def test_two_spikes_after_the_first_pass_at_10na_and_one_fails():
    assert powerup.figures(raw_run(spikes={"10na": 3}), "", "hand")["spikes_after_10na"] == 2
    with pytest.raises(EngineError, match="2 spikes came at 10na in .*, fewer than 3, so the mean period holds "
                                          "fewer than 2 periods"):
        powerup.figures(raw_run(spikes={"10na": 2}), "", "hand")
    with pytest.raises(EngineError, match="5 spikes came at 1ua in .*, fewer than 6"):
        powerup.figures(raw_run(spikes={"1ua": 5}), "", "hand")


@pytest.mark.parametrize("level, state", [(0.0, "the neuron never fires"), (1.64, "the neuron never fires"),
                                          (1.66, "spike stays high"), (3.3, "spike stays high")])
def test_no_spike_after_the_ramp_fails_and_says_why(level, state):
    raw = raw_run(spikes={"1ua": 0}, spike_end_1ua=level)
    for name in ("first_1ua", "last_1ua"):
        del raw[name]
    with pytest.raises(EngineError, match=f"no spike rose after the ramp at 1ua .*: {state}") as error:
        powerup.figures(raw, "", "hand")
    print(error.value)


def test_a_first_spike_before_the_ramp_ends_fails():
    with pytest.raises(EngineError, match="before the ramp's end at 1e-05 s"):
        powerup.figures(raw_run({"1ua": -0.1}), "", "hand")


def test_a_transient_that_stops_short_fails():
    with pytest.raises(EngineError, match="the transient at 10na stopped at"):
        powerup.figures(raw_run(stop_10na=powerup.STOPS["10na"] * 0.999), "", "hand")


@pytest.mark.parametrize("name", powerup.RAW + powerup.OPTIONAL)
def test_a_missing_value_fails(name):
    # Take half and spike's end level away from a case without spikes, the only kind that reads them.
    case = next((case for case in sorted(powerup.CASES, key=len, reverse=True) if name.endswith(f"_{case}")), "10na")
    raw = raw_run(spikes={case: 0}) if name == "half" or name.startswith("spike_end") else raw_run()
    del raw[name]
    with pytest.raises(EngineError, match=rf"the bench printed no .*\({name}\)") as error:
        powerup.figures(raw, "", "hand")
    print(error.value)


@pytest.mark.parametrize("name, garbled", [("first_10na", math.nan), ("release_1ua", math.inf),
                                           ("spikes_1ua_dc", "6.0.1"), ("last_1ua", -math.inf)])
def test_a_garbled_value_fails(name, garbled):
    with pytest.raises(EngineError, match="not a finite number") as error:
        powerup.figures(raw_run(**{name: garbled}), "", "hand")
    print(error.value)


def test_a_spike_count_that_is_no_whole_number_fails():
    with pytest.raises(EngineError, match="the spike count at 1ua is 6.5, not a whole number"):
        powerup.figures(raw_run(spikes={"1ua": 6.5}), "", "hand")


def test_an_optional_value_is_read_when_printed_and_left_out_when_not():
    output = "half = 1.65\nfirst_10na = 1.2e-4\n"
    print(output)
    assert parse_values(output, ["half"], "run", ["first_10na", "last_10na"]) == {"half": 1.65, "first_10na": 1.2e-4}
    with pytest.raises(EngineError, match="ngspice printed no half"):
        parse_values("first_10na = 1\n", ["half"], "run", ["first_10na"])
    with pytest.raises(EngineError, match="first_10na is printed as 'x'"):
        parse_values("half = 1\nfirst_10na = x\n", ["half"], "run", ["first_10na"])


def test_the_step_scale_scales_every_step():
    full, half = powerup.voltages(3.3), powerup.voltages(3.3, step_scale=0.5)
    for case in powerup.CASES:
        assert half[f"step_{case}"] == pytest.approx(full[f"step_{case}"] / 2, rel=1e-12)
    with pytest.raises(EngineError, match="step_scale is -1"):
        powerup.voltages(3.3, step_scale=-1)


# Stand-in neurons through the bench's deck

def run_engine(dut, folder):
    netlist_bench("powerup")
    command = [sys.executable, "-m", "regsyn.char", "powerup", "--dut", str(dut), "--corner", "tt", "--out",
               str(folder)]
    print("running", " ".join(command[1:]), flush=True)
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)


@pytest.mark.parametrize("name, periods", [("powerup_first_1p4.spice", 1.4), ("powerup_first_1p6.spice", 1.6)])
def test_a_stand_in_reads_its_first_spike_in_periods(tmp_path, name, periods):
    # Hand values: a 2 us train whose first rise through vdd/2 comes periods x 2 us after the ramp's end. The reset
    # first releases at the first pulse's fall through vdd/2, 207.5 ns after the pulse starts and 205 ns after its
    # rise through vdd/2. vmem reads the input current in uA as volts on its 1 Mohm.
    figures = printed_figures(run_engine(CASES / name, tmp_path))
    for case in powerup.CASES:
        first = periods * 2.0
        assert figures[f"first_spike_periods_{case}"] == pytest.approx(periods, abs=1e-4)
        assert figures[f"period_us_{case}"] == pytest.approx(2.0, abs=1e-4)
        assert figures[f"release_us_{case}"] == pytest.approx(powerup.RAMPS[case] * 1e6 + first + 0.205, abs=1e-3)
        assert figures[f"vmem_ramp_end_{case}"] == pytest.approx(powerup.LEVELS[case], rel=1e-3)
    assert figures["spikes_after_10na"] == 398
    assert figures["spikes_after_1ua"] == 7
    assert figures["spikes_after_1ua_dc"] == 7

    # Judge the stand-in against the binding row: 1.4 periods lies inside it and 1.6 past it
    assert (figures["first_spike_periods"] <= LIMIT) == (periods < LIMIT)


@pytest.mark.parametrize("name, state", [("powerup_never_fires.spice", "the neuron never fires"),
                                         ("powerup_stays_high.spice", "spike stays high")])
def test_a_stand_in_that_gives_no_spike_fails(tmp_path, name, state):
    result = run_engine(CASES / name, tmp_path)
    print(result.stderr)
    assert result.returncode == 1
    assert f"no spike rose after the ramp at 10na in 0.0008 s: {state}" in result.stderr
