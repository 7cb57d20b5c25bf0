"""MIM capacitor generator and bench tests."""

import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT
from regsyn import views
from regsyn.primitives import mim

# Nominal kit parameters, given to the deck as signoff's model header gives them
NOMINAL = """
.param sw_cap_mim_ca = 2e-15
.param sw_cap_mim_dw = 1.5e-7
"""

IDEAL = """
* Ideal stand-in of {value:.6g} pF
.subckt mim_{size} top bottom
C1 top bottom {value:.6g}p
.ends
"""


def deck_sides():
    """The drawn sides in um that the bench's .param lines give, by size."""
    text = (ROOT / "benches" / "mim.sp").read_text()
    return {size: float(value) for size, value in re.findall(r"^\.param mim_(\w)_side = (\S+)$", text, re.M)}


def hand_pf(side_um):
    """The kit model's capacitance in pF at the nominal parameters above."""
    return 2e-15 * (side_um + 0.15) ** 2 * 1e12


def run_bench(tmp_path, values):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    title, body = (ROOT / "benches" / "mim.sp").read_text().split("\n", 1)
    body, end = body.rsplit(".end", 1)
    stand_ins = "".join(IDEAL.format(size=size, value=value) for size, value in values.items())
    path = tmp_path / "mim.sp"
    path.write_text(title + "\n" + NOMINAL + body + stand_ins + ".end" + end)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120, env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, result.stdout + result.stderr
    assert "failed" not in result.stdout, result.stdout
    figures = dict(re.findall(r"^(mim_\w+_(?:cap_pf|error_pct))\s*=\s*(\S+)", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}


def test_one_percent_high_prints_plus_one_and_low_prints_minus_one(tmp_path):
    sides = deck_sides()
    values = {"s": 1.01 * hand_pf(sides["s"]), "m": 0.99 * hand_pf(sides["m"]), "l": hand_pf(sides["l"])}
    figures = run_bench(tmp_path, values)
    print(figures)
    assert len(figures) == 6
    assert figures["mim_s_error_pct"] == pytest.approx(1.0, abs=0.05)
    assert figures["mim_m_error_pct"] == pytest.approx(-1.0, abs=0.05)
    assert figures["mim_l_error_pct"] == pytest.approx(0.0, abs=0.05)
    for size, value in values.items():
        assert figures[f"mim_{size}_cap_pf"] == pytest.approx(value, rel=0.002)


def test_bench_sides_are_the_drawn_sides():
    drawn = {cell.name[-1]: cell.params["side"] / 1000 for cell in mim.cells()}
    print(f"bench {deck_sides()}, drawn {drawn}")
    assert deck_sides() == drawn


def test_kit_parameters_and_mim_m_at_ss_cold_by_hand():
    # Numbers from the kit's parameters_cap_high.spice and _low.spice, with corner_factor 1
    assert mim.kit_parameters("high") == pytest.approx((2.23e-15, 0.245), rel=1e-9)
    assert mim.kit_parameters("low") == pytest.approx((1.78e-15, 0.055), rel=1e-9)

    # A 22.215 um plate holds 1 pF at tt. ss_cold takes the capacitors high.
    side = mim.plate_side(mim.SIZES["m"])
    assert side == 22215
    expected = 2.23e-15 * (22.215 + 0.245) * (22.215 + 0.245) * 1e12
    print(f"mim_m at ss_cold: {expected:.5f} pF by hand, {mim.capacitance_pf(side, 'high'):.5f} pF from the formula")
    assert mim.capacitance_pf(side, "high") == pytest.approx(expected, rel=0.001)


@pytest.mark.parametrize("size", ["s", "m", "l"])
def test_sizes_reach_their_capacitance_and_one_step_less_falls_short(size):
    target = mim.SIZES[size]
    side = mim.plate_side(target)
    print(f"mim_{size}: {side} nm, {mim.capacitance_pf(side):.5f} pF, "
          f"{mim.capacitance_pf(side - 5):.5f} pF one step smaller")
    assert mim.capacitance_pf(side) == pytest.approx(target, rel=0.005)
    assert mim.capacitance_pf(side) >= target
    assert mim.capacitance_pf(side - 5) < target


def test_netlist_and_subckt_put_the_top_plate_first(cases):
    lines = views.netlist(mim.mim(22.2, "mim_22u"), "test").splitlines()
    print("\n".join(lines))
    assert lines[1] == ".subckt mim_22u top bottom"
    assert lines[2] == "XC1 top bottom sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1"
    assert lines[2] in (cases / "mim_22u.spice").read_text().splitlines()


def test_ports_are_labelled_top_on_met4_and_bottom_on_met3():
    cell = mim.mim(mim.plate_side(mim.SIZES["s"]) / 1000, "mim_s")
    labels = {}
    for name in ("met3_pin", "met4_pin"):
        for shape in cell.top.shapes(cell.layer(name)).each():
            if shape.is_text():
                labels[shape.text.string] = name
    print(labels)
    assert labels == {"top": "met4_pin", "bottom": "met3_pin"}

    # Bottom pin outside the capm, for the router
    pin = cell.region("met3_pin")
    assert not pin.is_empty()
    assert (pin & cell.region("capm")).is_empty()


def test_missing_kit_fails_clearly(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(FileNotFoundError, match="nokit.*parameters_cap_nom.spice are missing"):
        mim.kit_parameters("nom")


def test_garbled_or_missing_parameter_fails(cases):
    with pytest.raises(ValueError, match="cannot read sw_cap_mim_ca"):
        mim.kit_parameters("nom", cases / "mim_parameters_garbled.spice")
    with pytest.raises(ValueError, match="no .param sw_cap_mim_dw"):
        mim.kit_parameters("nom", cases / "mim_parameters_missing.spice")
    with pytest.raises(ValueError, match="capacitor corner"):
        mim.kit_parameters("typical")


def test_plate_under_capm_width_is_refused():
    cell = mim.mim(1.0)
    assert cell.params["side"] == 1000
    with pytest.raises(ValueError, match="capm.1"):
        mim.mim(0.995)
