"""Engine runs, printed values and the mirror figure."""

import importlib.util
import os
import subprocess
import sys

import pytest

from conftest import ROOT
from regsyn.char import EngineError
from regsyn.char.figures import mirror_ratio, number
from regsyn.char.run import parse_values

spec = importlib.util.spec_from_file_location("bench_mirror", ROOT / "benches" / "mirror.py")
mirror_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mirror_bench)


def netlist(ratio):
    return (".subckt mirror_ref in out vss\n"
            "XA in in vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1\n"
            f"XB out in vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W={ratio} nf=1\n"
            "XD vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=7 nf=1\n"
            ".ends mirror_ref\n")


def test_hand_calculation_ten_to_one_one_percent_high_prints_one():
    figures = mirror_bench.figures({"iin": 1e-6, "iout": 10.1e-6}, netlist(10), "dut")
    assert figures["error_pct"] == pytest.approx(1.0, abs=1e-9)


def test_one_to_one_low_and_high_have_their_sense():
    assert mirror_bench.figures({"iin": 1e-6, "iout": 0.99e-6}, netlist(1), "dut")["error_pct"] == pytest.approx(-1.0)
    assert mirror_bench.figures({"iin": 1e-6, "iout": 1.0101e-6}, netlist(1), "dut")["error_pct"] == pytest.approx(1.01)


def test_input_current_just_past_zero():
    mirror_bench.figures({"iin": 1e-15, "iout": 1e-15}, netlist(1), "dut")
    with pytest.raises(EngineError, match="does not flow"):
        mirror_bench.figures({"iin": 0.0, "iout": 1e-6}, netlist(1), "dut")


def test_ratio_is_read_from_an_extracted_netlist():
    text = (".subckt mirror_ref in out vss\n"
            "X0 vss__t1 in__t2 in__t3 vss__t4 sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 w=0.65 l=20\n"
            "X1 out__t1 in__t5 vss__t6 vss__t7 sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=20\n"
            "X2 vss__t8 in__t9 out__t2 vss__t7 sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=20\n"
            "Rw0 in in__t2 40\n.ends\n")
    assert mirror_ratio(text, "mirror_ref", "dut") == pytest.approx(2.0)


def test_ratio_with_multiplier_and_scale_suffix():
    text = ".subckt m in out vss\nXA in in vss vss nfet w=1u l=1u\nXB out in vss vss nfet w=1u l=1u m=3\n.ends\n"
    assert mirror_ratio(text, "m", "dut") == pytest.approx(3.0)
    assert number("2.5u") == pytest.approx(2.5e-6)
    assert number("1meg") == pytest.approx(1e6)


def test_ratio_fails_without_an_output_device():
    with pytest.raises(EngineError, match="no input or no output"):
        mirror_ratio(".subckt m in out vss\nXA in in vss vss nfet w=1 l=1\n.ends\n", "m", "dut")


def test_ratio_fails_on_a_device_that_joins_input_and_output():
    with pytest.raises(EngineError, match="joins"):
        mirror_ratio(".subckt m in out vss\nXA in in out vss nfet w=1 l=1\n.ends\n", "m", "dut")


def test_values_are_parsed_from_ngspice_output():
    output = "Circuit: x\niin = 1.000000e-06\nt_low               =  2.246900e-07\niout = 1.01e-06\nNote: a = b\n"
    assert parse_values(output, ["iin", "iout"], "run") == {"iin": 1e-6, "iout": 1.01e-6}


def test_missing_value_fails():
    with pytest.raises(EngineError, match="printed no iout"):
        parse_values("iin = 1e-6\n", ["iin", "iout"], "run")


@pytest.mark.parametrize("text", ["iout = failed", "iout = nan", "iout = inf", "iout = 1.0e-6x"])
def test_garbled_value_fails(text):
    with pytest.raises(EngineError, match="iout"):
        parse_values(f"iin = 1e-6\n{text}\n", ["iin", "iout"], "run")


@pytest.mark.parametrize("first, second", [("1e-6", "2e-6"), ("2e-6", "1e-6")])
def test_a_value_printed_twice_differently_fails_in_both_orders(first, second):
    with pytest.raises(EngineError, match="printed twice"):
        parse_values(f"iin = {first}\niout = 1\niin = {second}\n", ["iin", "iout"], "run")


def run_engine(tmp_path, dut, *extra):
    result = subprocess.run([sys.executable, "-m", "regsyn.char", "mirror", "--dut", str(dut), "--out",
                             str(tmp_path / "run"), *extra], cwd=ROOT, capture_output=True, text=True, timeout=300)
    return result


@pytest.mark.parametrize("gain, width, expected", [(1.01, 1, 1.0), (10.1, 10, 1.0), (9.9, 10, -1.0)])
def test_engine_on_an_ideal_mirror_prints_its_error(tmp_path, cases, gain, width, expected):
    dut = tmp_path / "mirror_ref.spice"
    dut.write_text((cases / "mirror_ideal.spice").read_text().replace("{gain}", str(gain)).replace("{width}", str(width)))
    result = run_engine(tmp_path, dut)
    assert result.returncode == 0, result.stderr
    value = float(result.stdout.split("=")[1])
    assert value == pytest.approx(expected, abs=0.001)


def test_permuted_subckt_pins_give_identical_figures(tmp_path):
    from regsyn import views
    from regsyn.primitives import mirror

    cell = mirror.reference()
    plain = views.write_netlist(cell, tmp_path / "plain", "test")
    text = plain.read_text()
    permuted = tmp_path / "permuted.spice"
    permuted.write_text(text.replace(".subckt mirror_ref in out vss", ".subckt mirror_ref vss\n+ out in"))
    first = run_engine(tmp_path / "a", plain)
    second = run_engine(tmp_path / "b", permuted)
    assert first.returncode == 0 and second.returncode == 0, first.stderr + second.stderr
    assert first.stdout == second.stdout
    assert "error_pct" in first.stdout


def test_mismatch_seeds_give_samples_that_differ(tmp_path):
    from regsyn import views
    from regsyn.primitives import mirror

    dut = views.write_netlist(mirror.reference(), tmp_path, "test")
    values = set()
    for seed in ("1", "2"):
        result = run_engine(tmp_path / seed, dut, "--seed", seed)
        assert result.returncode == 0, result.stderr
        values.add(result.stdout)
    nominal = run_engine(tmp_path / "nominal", dut)
    values.add(nominal.stdout)
    assert len(values) == 3


def test_engine_fails_on_a_missing_dut(tmp_path):
    result = run_engine(tmp_path, tmp_path / "absent.spice")
    assert result.returncode == 1
    assert "DUT netlist is missing" in result.stderr


def signoff_env(tmp_path, netlist):
    from regsyn.char import header as headers

    header = tmp_path / "header.spice"
    header.write_text(headers.header(headers.corners()["tt"]))
    return {**os.environ, "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "3.3",
            "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": "1"}


def run_signoff_mode(env):
    return subprocess.run([sys.executable, "-m", "regsyn.char", "mirror", "--signoff"], cwd=ROOT,
                          capture_output=True, text=True, timeout=300, env=env)


def test_signoff_mode_prints_the_figure(tmp_path):
    from regsyn import views
    from regsyn.primitives import mirror

    dut = views.write_netlist(mirror.reference(), tmp_path, "test")
    result = run_signoff_mode(signoff_env(tmp_path, dut))
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("error_pct = ")


def test_signoff_mode_exits_non_zero_when_the_simulation_fails(tmp_path):
    dut = tmp_path / "broken.spice"
    dut.write_text(".subckt mirror_ref in out vss\nXA in in vss vss no_such_model w=1 l=1\n.ends\n")
    result = run_signoff_mode(signoff_env(tmp_path, dut))
    assert result.returncode == 1
    assert "FAIL" in result.stderr


def test_signoff_mode_without_signoffs_variables_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = run_signoff_mode(env)
    assert result.returncode == 1
    assert "SIGNOFF_HEADER" in result.stderr


@pytest.mark.parametrize("text", ["1.2.3", ".", "-", "2x"])
def test_garbled_spice_numbers_fail_as_engine_errors(text):
    with pytest.raises(EngineError, match="not a SPICE number"):
        number(text)
