"""Engine netlist checks, substitution and pin order."""

import pytest

from regsyn.char import EngineError
from regsyn.char.netlist import (check_netlist, check_substituted, render, reorder_pins, subckt_pins,
                                 substitute, xschem_netlist)

CONDITIONS = {"VOLTAGE:vdd": 3.3, "VOLTAGE:vout": 2.2, "CORNER": "tt", "TEMPERATURE": 27,
              "DUT_PATH": "/tmp/mirror_ref.spice"}
DUT = ".subckt mirror_ref in out vss\nR1 in vss 1k\n.ends mirror_ref\n"


def read(cases, name):
    return (cases / name).read_text()


def test_clean_bench_renders(cases):
    deck = render(read(cases, "bench_mirror.spice"), DUT, CONDITIONS, "* header", "bench", "dut")
    assert "XDUT in out 0 mirror_ref" in deck
    assert "Vdd vdd 0 DC 3.3" in deck and "Vhold out 0 DC 2.2" in deck
    assert ".include /tmp/mirror_ref.spice" in deck
    assert deck.splitlines()[1] == "* header"
    assert "${" not in deck


def test_is_missing_fails_naming_the_line(cases):
    with pytest.raises(EngineError, match=r"bench:7: symbol missing"):
        check_netlist(read(cases, "bench_is_missing.spice"), "bench")


def test_auto_named_net_fails_naming_the_line(cases):
    with pytest.raises(EngineError, match=r"bench:5: auto-named net net3"):
        check_netlist(read(cases, "bench_net3.spice"), "bench")


def test_names_like_net_that_xschem_did_not_invent_pass():
    check_netlist("title\nR1 subnet3 vnet 1k\nR2 net_in x 1k\n* net4 in a comment\n", "bench")


def test_unresolved_token_fails_after_substitution(cases):
    with pytest.raises(EngineError, match=r"bench:4: unresolved"):
        render(read(cases, "bench_unresolved.spice"), DUT, CONDITIONS, "* header", "bench", "dut")


def test_a_condition_without_a_value_fails():
    with pytest.raises(EngineError, match=r"VOLTAGE:vth"):
        substitute("V1 a 0 ${VOLTAGE:vth}\n", CONDITIONS, "bench")


def test_dut_lacking_a_bench_pin_fails_with_its_name(cases):
    with pytest.raises(EngineError, match=r"bench pin vss is not a pin of mirror_ref"):
        render(read(cases, "bench_mirror.spice"), read(cases, "dut_lacks_vss.spice"), CONDITIONS, "*", "bench", "dut")


def test_dut_pin_the_bench_lacks_fails_with_its_name(cases):
    with pytest.raises(EngineError, match=r"DUT pin bulk of mirror_ref is not named by the bench"):
        render(read(cases, "bench_mirror.spice"), read(cases, "dut_extra_bulk.spice"), CONDITIONS, "*", "bench", "dut")


def test_pins_follow_the_subckt_order_with_continuation_lines():
    dut = ".subckt mirror_ref vss\n+ out\n+ in\nR1 in vss 1k\n.ends\n"
    assert subckt_pins(dut, "mirror_ref", "dut") == ["vss", "out", "in"]
    text = "title\nXDUT ${PIN|a|in} ${PIN|b|out} ${PIN|0|vss} mirror_ref\n"
    assert "XDUT 0 b a mirror_ref" in reorder_pins(text, dut, "bench", "dut")


def test_bus_bits_are_matched_by_name():
    dut = ".subckt dac w[3] w[2] w[1]\n+ w[0] vss\n.ends\n"
    text = "t\nX1 ${PIN|b0|w[0]} ${PIN|b1|w[1]} ${PIN|b2|w[2]} ${PIN|b3|w[3]} ${PIN|0|vss} dac\n"
    assert "X1 b3 b2 b1 b0 0 dac" in reorder_pins(text, dut, "bench", "dut")


def test_a_dut_line_continued_over_two_lines_is_joined():
    text = "t\nX1 ${PIN|a|in} ${PIN|b|out}\n+ ${PIN|0|vss} mirror_ref\n.end\n"
    result = reorder_pins(text, DUT, "bench", "dut")
    assert "X1 a b 0 mirror_ref" in result
    assert "${" not in result


def test_missing_subckt_fails():
    with pytest.raises(EngineError, match=r"no .subckt mirror_ref"):
        subckt_pins(".subckt other a b\n.ends\n", "mirror_ref", "dut")


def test_check_substituted_passes_clean_text():
    check_substituted("V1 a 0 3.3\n", "bench")


def test_xschem_netlists_the_mirror_bench(tmp_path):
    path = xschem_netlist("benches/mirror.sch", tmp_path)
    text = path.read_text()
    check_netlist(text, str(path))
    assert "XDUT ${PIN|in|in} ${PIN|out|out} ${PIN|0|vss} mirror_ref" in text


def test_xschem_bench_with_a_missing_symbol_fails_although_xschem_exits_0(cases, tmp_path):
    path = xschem_netlist(cases / "bench_missing_symbol.sch", tmp_path)
    with pytest.raises(EngineError, match="symbol missing"):
        check_netlist(path.read_text(), str(path))
