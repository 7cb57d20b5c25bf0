"""Refractory kick study helpers."""

import pytest

from conftest import load_study

study = load_study("refractory_kick")

NETLIST = """.subckt refractory vdd vss vbp cout vmem ileak spike
X4 vbp__label2xt0 vdd__label0xt19 sky130_fd_pr__cap_mim_m3_1 l=4.4 w=11.6
X19 timer__a_1009_255t2 vss__label1xt16 sky130_fd_pr__cap_mim_m3_1 l=4.4 w=4.4
Cw1 coutb__a_227_281n0 vbp__label2xt0 6.0e-17
Cw2 coutb__a_227_281n1 vbp__label2xt1 4.0e-17
Cw3 vbp__label2xt0 vdd__label0xn253 9.0e-16
Cw4 vbp__label2xt0 vbp__label2xt1 1.0e-15
Cw5 timer__a_1 reset__a_2 2.0e-16
.ends
"""


def test_the_bypass_line_alone_is_taken_out():
    text = study.without_bypass(NETLIST, "case")
    print(text)
    assert "X4 " not in text
    assert "X19 " in text


def test_a_netlist_without_the_bypass_fails():
    text = NETLIST.replace("X4 vbp__label2xt0", "X4 vmem__label2xt0")
    with pytest.raises(study.StudyError, match="0 capacitor lines hold vbp on a plate, not one"):
        study.without_bypass(text, "case")


def test_a_second_plate_on_vbp_fails():
    text = NETLIST.replace("X19 timer__a_1009_255t2", "X19 vbp__label2xt3")
    with pytest.raises(study.StudyError, match="2 capacitor lines hold vbp on a plate, not one"):
        study.without_bypass(text, "case")


def test_coupling_sums_the_pieces_of_each_net():
    found = study.coupling(NETLIST, "vbp", "case")
    print(found)
    assert found["coutb"] == pytest.approx(0.1, abs=1e-12)
    assert found["vdd"] == pytest.approx(0.9, abs=1e-12)
    assert "vbp" not in found and "timer" not in found


def test_a_garbled_capacitance_fails():
    with pytest.raises(study.StudyError, match="case:4: capacitance '6.0e-1x' is not a number"):
        study.coupling(NETLIST.replace("6.0e-17", "6.0e-1x"), "vbp", "case")


def test_a_netlist_without_capacitors_fails():
    with pytest.raises(study.StudyError, match="no capacitor touches vbp"):
        study.coupling(".subckt a vbp\nX1 vbp 0 cap\n.ends\n", "vbp", "case")
