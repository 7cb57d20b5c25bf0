"""Comparator bench figures, parameters and runs."""

import os
import subprocess
import sys

import pytest

from conftest import ROOT, load_bench, netlist_bench, printed_figures
from regsyn.char import EngineError
from regsyn.char import header as headers
from regsyn.char.__main__ import bench_parameters, conditions_for, main


comparator = load_bench("comparator")
mirror = load_bench("mirror")


def raw(**changes):
    values = {"vth": 1.2, "trip_up": 1.2, "trip_down": 1.2, "t_cross": 3.2e-6, "t_fall": 3.54e-6,
              "t_back": 6.5e-6, "t_rise": 6.94e-6}
    values.update(changes)
    return values


# Figure code on hand values


@pytest.mark.parametrize("trip, expected", [(1.24, 40.0), (1.16, -40.0)])
def test_offset_is_the_mean_trip_less_vth(trip, expected):
    figures = comparator.figures(raw(trip_up=trip, trip_down=trip), "", "run")
    print(f"trips at {trip} V: {figures}")
    assert figures["offset_mv"] == pytest.approx(expected, abs=1e-9)


def test_offset_averages_the_two_trips():
    figures = comparator.figures(raw(vth=0.6, trip_up=0.645, trip_down=0.635), "", "run")
    assert figures["offset_mv"] == pytest.approx(40.0, abs=1e-9)


def test_delay_and_restore_are_read_from_the_crossings():
    figures = comparator.figures(raw(t_cross=3.2e-6, t_fall=3.5426e-6, t_back=6.5002e-6, t_rise=6.9439e-6), "", "run")
    print(figures)
    assert figures["delay_ns"] == pytest.approx(342.6, abs=1e-6)
    assert figures["restore_ns"] == pytest.approx(443.7, abs=1e-6)


@pytest.mark.parametrize("name, message", [
    ("trip_up", "offset_mv: the upward sweep of vmem never tripped"),
    ("trip_down", "offset_mv: the downward sweep of vmem never tripped"),
    ("t_fall", "delay_ns: out never fell through vdd/2"),
    ("t_rise", "restore_ns: out never rose back through vdd/2"),
])
def test_a_missing_value_names_its_figure(name, message):
    values = raw()
    del values[name]
    with pytest.raises(EngineError, match=message):
        comparator.figures(values, "", "run")


def test_a_delay_of_zero_passes_and_one_just_below_fails():
    assert comparator.figures(raw(t_fall=3.2e-6), "", "run")["delay_ns"] == 0
    with pytest.raises(EngineError, match="delay_ns: out fell through vdd/2 .* before vmem crossed vth"):
        comparator.figures(raw(t_fall=3.2e-6 - 1e-12), "", "run")


def test_a_restore_of_zero_passes_and_one_just_below_fails():
    assert comparator.figures(raw(t_rise=6.5e-6), "", "run")["restore_ns"] == 0
    with pytest.raises(EngineError, match="restore_ns: out rose through vdd/2 .* before vmem stepped back"):
        comparator.figures(raw(t_rise=6.5e-6 - 1e-12), "", "run")


@pytest.mark.parametrize("up, down", [(1.19, 1.2), (1.2, 1.19), (1.205, 1.195), (0.31, 0.3)])
def test_trips_10_mv_apart_pass(up, down):
    comparator.figures(raw(trip_up=up, trip_down=down), "", "run")


@pytest.mark.parametrize("up, down", [(1.211, 1.2), (1.2, 1.211), (1.19, 1.20001)])
def test_trips_more_than_10_mv_apart_fail(up, down):
    with pytest.raises(EngineError, match="offset_mv: the up and down trips differ by .* no hysteresis"):
        comparator.figures(raw(trip_up=up, trip_down=down), "", "run")


# Engine parameters


def test_a_bench_without_parameters_keeps_its_voltages():
    assert bench_parameters("mirror", mirror, {}, "--param") == {}
    conditions = conditions_for(mirror, "tt", 3.3, 27, {})
    assert conditions["VOLTAGE:vdd"] == 3.3 and conditions["VOLTAGE:vout"] == 2.2


def test_the_default_threshold_fills_every_token():
    parameters = bench_parameters("comparator", comparator, {}, "--param")
    assert parameters == {"vth": 1.2}
    conditions = conditions_for(comparator, "tt", 3.3, 27, parameters)
    assert conditions["VOLTAGE:vth"] == 1.2 and conditions["VOLTAGE:half"] == 1.65
    assert conditions["VOLTAGE:sweep_low"] == 1.05 and conditions["VOLTAGE:sweep_high"] == 1.35
    assert conditions["VOLTAGE:ramp_top"] == 1.5


def test_a_given_threshold_is_read_as_a_number():
    parameters = bench_parameters("comparator", comparator, {"vth": "0.6"}, "--param")
    assert parameters == {"vth": 0.6}
    assert conditions_for(comparator, "ss_cold", 3.0, -40, parameters)["VOLTAGE:sweep_low"] == 0.45


@pytest.mark.parametrize("option, message", [
    ("vht=0.6", "bench comparator has no parameter vht"),
    ("vth=0.6V", "parameter vth of bench comparator is '0.6V', not a number"),
    ("vth", "give name=value"),
    ("vth=", "is '', not a number"),
    ("vth=nan", "is 'nan', not a finite number"),
    ("vth=inf", "is 'inf', not a finite number"),
])
def test_a_bad_param_option_fails_before_any_run(tmp_path, monkeypatch, capsys, option, message):
    monkeypatch.chdir(ROOT)
    assert main(["comparator", "--param", option, "--out", str(tmp_path / "run")]) == 1
    error = capsys.readouterr().err
    print(error)
    assert message in error
    assert not (tmp_path / "run").exists()


def test_a_param_given_twice_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert main(["comparator", "--param", "vth=0.6", "--param", "vth=0.7", "--out", str(tmp_path)]) == 1
    assert "parameter vth is given twice" in capsys.readouterr().err


def test_a_param_for_a_bench_without_parameters_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert main(["mirror", "--param", "vth=0.6", "--out", str(tmp_path)]) == 1
    assert "bench mirror has no parameter vth (it takes none)" in capsys.readouterr().err


def signoff_env(tmp_path, netlist, **more):
    header = tmp_path / "header.spice"
    header.write_text(headers.header(headers.corners(ROOT / "signoff" / "neuron.limits.toml")["tt"]))
    return {**os.environ, "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "3.3",
            "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": "1", **more}


@pytest.mark.parametrize("text, message", [("0.6.1", "'0.6.1', not a number"), ("nan", "'nan', not a finite number")])
def test_a_bad_signoff_parameter_fails_naming_its_variable(tmp_path, monkeypatch, capsys, text, message):
    monkeypatch.chdir(ROOT)
    for name, value in signoff_env(tmp_path, tmp_path / "dut.spice", SIGNOFF_VTH=text).items():
        monkeypatch.setenv(name, value)
    assert main(["comparator", "--signoff"]) == 1
    error = capsys.readouterr().err
    print(error)
    assert f"SIGNOFF_VTH: parameter vth of bench comparator is {message}" in error


# Whole bench, run by the engine


@pytest.fixture(scope="module")
def netlisted():
    return netlist_bench("comparator")


def test_the_bench_netlists_with_its_diodes_source_and_load(netlisted):
    assert ("XDUT ${PIN|vdd|vdd} ${PIN|0|vss} ${PIN|vbp|vbp} ${PIN|vmem|vmem} ${PIN|vth|vth} ${PIN|out|out} comparator"
            in netlisted)
    assert "XMbias vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3 W=0.75 nf=1" in netlisted
    assert "mult=10 m=10" in netlisted
    assert "Ibias vbp 0 DC 1u" in netlisted
    assert "Cload out 0 20f" in netlisted
    assert "Vth vth 0 DC ${VOLTAGE:vth}" in netlisted
    assert "Vmem vmem 0 DC 0 PWL(" in netlisted
    assert ".include ${DUT_PATH}" in netlisted
    assert not any(line.startswith(".subckt") for line in netlisted.splitlines())


def stand_in(tmp_path, offset, delay):
    text = (ROOT / "tests" / "cases" / "comparator_ideal.spice").read_text()
    path = tmp_path / "comparator.spice"
    path.write_text(text.replace("{offset}", offset).replace("{delay}", delay))
    return path


def run_engine(tmp_path, dut, *extra, env=None):
    command = [sys.executable, "-m", "regsyn.char", "comparator", *extra]
    if "--signoff" not in extra:
        command += ["--dut", str(dut), "--out", str(tmp_path / "run")]
    print("running", " ".join(command[1:]))
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600, env=env)


@pytest.mark.parametrize("offset, expected", [("0.04", 40.0), ("-0.04", -40.0)])
def test_a_series_offset_reads_as_its_value(netlisted, tmp_path, offset, expected):
    figures = printed_figures(run_engine(tmp_path, stand_in(tmp_path, offset, "100n"), "--corner", "tt"))
    assert figures["offset_mv"] == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("vth", [None, "0.6"])
def test_a_known_delay_reads_as_its_value(netlisted, tmp_path, vth):
    extra = ["--param", f"vth={vth}"] if vth else []
    figures = printed_figures(run_engine(tmp_path, stand_in(tmp_path, "0", "300n"), "--corner", "tt", *extra))
    assert figures["offset_mv"] == pytest.approx(0.0, abs=0.5)
    assert figures["delay_ns"] == pytest.approx(300.0, rel=0.02)
    assert figures["restore_ns"] == pytest.approx(300.0, rel=0.02)
    deck = (tmp_path / "run" / "run.sp").read_text()
    assert f"Vth vth 0 DC {vth or 1.2}\n" in deck


def test_a_comparator_that_never_trips_fails_naming_the_figure(netlisted, tmp_path, cases):
    result = run_engine(tmp_path, cases / "comparator_stuck.spice", "--corner", "tt")
    print(result.stderr)
    assert result.returncode == 1
    assert "offset_mv: the upward sweep of vmem never tripped" in result.stderr
    assert result.stdout == ""


def test_signoff_mode_takes_the_threshold_from_signoff(netlisted, tmp_path):
    dut = stand_in(tmp_path, "0.04", "100n")
    figures = printed_figures(run_engine(tmp_path, dut, "--signoff", env=signoff_env(tmp_path, dut, SIGNOFF_VTH="0.6")))
    assert figures["offset_mv"] == pytest.approx(40.0, abs=0.5)
    assert "Vth vth 0 DC 0.6\n" in (tmp_path / "run" / "run.sp").read_text()


def test_signoff_mode_without_the_variable_takes_the_default(netlisted, tmp_path):
    dut = stand_in(tmp_path, "0", "100n")
    env = {name: value for name, value in signoff_env(tmp_path, dut).items() if name != "SIGNOFF_VTH"}
    printed_figures(run_engine(tmp_path, dut, "--signoff", env=env))
    assert "Vth vth 0 DC 1.2\n" in (tmp_path / "run" / "run.sp").read_text()


def test_the_transistor_stand_in_at_tt(netlisted, tmp_path, cases):
    figures = printed_figures(run_engine(tmp_path, cases / "comparator_transistors.spice", "--corner", "tt",
                                    "--param", "vth=1.2"))
    assert figures["offset_mv"] == pytest.approx(0.0, abs=1.0)
    assert 200 <= figures["delay_ns"] <= 600
    assert 200 <= figures["restore_ns"] <= 800
