"""Standalone header against signoff's, on a MIM charged at 1 uA."""

import argparse
import re
import subprocess

import pytest

from conftest import ROOT
from regsyn.char import EngineError
from regsyn.char import header as headers
from regsyn.char.__main__ import point
from regsyn.char.netlist import render
from regsyn.char.run import parse_values, run_ngspice, spice_init

# Plate capacitance of the plan (Operation of the neuron) for a 22.2 um square, in pF
PLAN_PF = {"ss_cold": 1.124, "ff_hot": 0.882}


def standalone_pf(cases, corner_name, folder):
    corner = headers.corners()[corner_name]
    deck = (cases / "mim_charge.sp").read_text()
    title, _, body = deck.partition("\n")
    bench = f"{title}\n.include ${{DUT_PATH}}\n{body}"
    dut = cases / "mim_22u.spice"
    text = render(bench, dut.read_text(), {"DUT_PATH": str(dut)}, headers.header(corner), "mim", str(dut))
    output = run_ngspice(text, folder, spice_init(folder, headers.kit_models()))
    return parse_values(output, ["cap_pf"], "mim")["cap_pf"]


def signoff_pf(corner_name):
    result = subprocess.run(["signoff", "sim", "tests/cases/mim_charge.toml", "mim", "--corner", corner_name,
                             "--schematic"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    match = re.search(r"cap_pf=([0-9.eE+-]+)", result.stdout)
    assert match, result.stdout
    return float(match.group(1))


@pytest.mark.parametrize("corner_name", ["ss_cold", "ff_hot"])
def test_standalone_mim_agrees_with_signoff_and_the_plan(cases, tmp_path, corner_name):
    ours = standalone_pf(cases, corner_name, tmp_path)
    theirs = signoff_pf(corner_name)
    print(f"{corner_name}: standalone {ours:.4f} pF, signoff sim {theirs:.4f} pF")
    assert ours == pytest.approx(theirs, rel=0.01)
    assert ours == pytest.approx(PLAN_PF[corner_name], rel=0.01)


def test_capacitor_corners_move_the_plate_the_right_way(cases, tmp_path):
    high = standalone_pf(cases, "ss_cold", tmp_path / "high")
    nominal = standalone_pf(cases, "tt", tmp_path / "nominal")
    low = standalone_pf(cases, "ff_hot", tmp_path / "low")
    assert high > nominal > low
    assert nominal == pytest.approx(1.0, rel=0.02)


def test_header_names_the_corner_files():
    corners = headers.corners()
    text = headers.header(corners["ss_cold"])
    assert "parameters_fet_ss.spice" in text
    assert "parameters_res_high.spice" in text and "parameters_cap_high.spice" in text
    assert "corners/ss.spice" in text and "res_high__cap_high.spice" in text
    assert ".param MC_MM_SWITCH=0" in text and ".temp -40" in text and ".param vdd=3.0" in text
    assert text.index("parameters_fet") < text.index("models_fet") < text.index("corners/ss.spice")
    mismatch = headers.header(corners["tt"], mismatch=True, seed=7)
    assert ".param MC_MM_SWITCH=1" in mismatch and ".option seed=7" in mismatch
    assert "parameters_res_nom.spice" in mismatch and "res_typical__cap_typical.spice" in mismatch


def test_a_kit_that_is_not_here_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(EngineError, match="model library is missing"):
        headers.header(headers.corners()["tt"])


def test_a_corner_with_an_unknown_capacitor_setting_fails():
    corner = dict(headers.corners()["tt"], cap="typical")
    with pytest.raises(EngineError, match="cap"):
        headers.header(corner)


def test_missing_and_garbled_limits_fail(tmp_path):
    with pytest.raises(EngineError, match="missing"):
        headers.corners(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = tt\n")
    with pytest.raises(EngineError):
        headers.corners(garbled)


# Points off the named corners

def point_options(**changes):
    options = {"corner": "tt", "limits": str(ROOT / headers.LIMITS), "process": None, "passives": None, "temp": None,
               "vdd": None}
    return argparse.Namespace(**{**options, **changes})


def test_a_changed_corner_is_named_by_what_it_holds_and_writes_its_files():
    corner = point(headers.corners(), point_options(process="ss", passives="low", temp=125.0, vdd=3.6))
    print(corner)
    assert corner == {"name": "ss_low_125c_3v6", "process": "ss", "vdd": 3.6, "temp": 125.0, "res": "low",
                      "cap": "low"}
    text = headers.header(corner)
    assert "parameters_fet_ss.spice" in text and "parameters_res_low.spice" in text
    assert "parameters_cap_low.spice" in text and "res_low__cap_low.spice" in text and ".temp 125" in text

    # Keep the named corner's own entries where no option changes them
    kept = point(headers.corners(), point_options(corner="ss_cold", temp=27.0))
    assert kept["name"] == "ss_high_27c_3v0" and kept["cap"] == "high"
    assert point(headers.corners(), point_options()) == headers.corners()["tt"]


@pytest.mark.parametrize("changes, words", [({"passives": "typical"}, "give nom, high or low"),
                                            ({"vdd": 0.0}, "not a positive supply"),
                                            ({"temp": float("nan")}, "not a finite number"),
                                            ({"corner": "nokit"}, "no corner nokit")])
def test_a_garbled_point_fails(changes, words):
    with pytest.raises(EngineError, match=words) as error:
        point(headers.corners(), point_options(**changes))
    print(error.value)
