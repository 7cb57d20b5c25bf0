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


# DUT netlists: every one the engine reads is checked like a bench


def render_dut(cases, dut_name, bench="bench_mirror.spice"):
    return render(read(cases, bench), read(cases, dut_name), CONDITIONS, "*", "bench", dut_name)


@pytest.mark.parametrize("case, message", [
    ("dut_is_missing.spice", r"dut_is_missing.spice:5: symbol missing"),
    ("dut_extracted_auto_net.spice", r"dut_extracted_auto_net.spice:5: auto-named net net3"),
    ("dut_unresolved.spice", r"dut_unresolved.spice:3: unresolved"),
    ("dut_pin_twice.spice", r"dut_pin_twice.spice:2: .subckt mirror_ref names pin in twice"),
    ("dut_pin_after_parameters.spice", r"dut_pin_after_parameters.spice:2: .subckt mirror_ref has vss after its parameters"),
])
def test_broken_dut_fails_naming_its_file_and_line(cases, case, message):
    with pytest.raises(EngineError, match=message):
        render_dut(cases, case)


@pytest.mark.parametrize("case, message", [("dut_missing_symbol", "symbol missing"),
                                           ("dut_open_pin", "auto-named net net1")])
def test_xschem_dut_that_xschem_netlists_with_exit_0_fails(cases, tmp_path, case, message):
    path = xschem_netlist(cases / case / "mirror_ref.sch", tmp_path, subcircuit=True)
    with pytest.raises(EngineError, match=message):
        render(read(cases, "bench_mirror.spice"), path.read_text(), CONDITIONS, "*", "bench", str(path))


def test_clean_xschem_dut_is_wrapped_and_renders(cases, tmp_path):
    path = xschem_netlist(cases / "dut_schematic_clean" / "mirror_ref.sch", tmp_path, subcircuit=True)
    text = path.read_text()
    assert ".subckt mirror_ref in out vss" in text
    assert "sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2.6 nf=4 m=1" in text
    deck = render(read(cases, "bench_mirror.spice"), text, CONDITIONS, "*", "bench", str(path))
    assert "XDUT in out 0 mirror_ref" in deck


def test_xschem_bench_is_not_wrapped(tmp_path):
    text = xschem_netlist("benches/mirror.sch", tmp_path).read_text()
    assert "**.subckt mirror" in text
    assert not any(line.startswith(".subckt") for line in text.splitlines())


def test_engine_reads_the_dut_through_the_check_in_signoff_mode(cases, tmp_path, monkeypatch, capsys):
    from regsyn.char.__main__ import main
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": cases / "dut_extracted_auto_net.spice",
                        "SIGNOFF_DIR": tmp_path / "run", "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "3.3",
                        "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(name, str(value))
    assert main(["mirror", "--signoff"]) == 1
    assert "auto-named net net3" in capsys.readouterr().err


# Pins: matched without regard to case, ended by parameters


@pytest.mark.parametrize("bench, dut", [("bench_mirror.spice", "dut_upper_case_pins.spice"),
                                        ("bench_upper_case_pins.spice", "dut_params.spice")])
def test_pins_match_without_regard_to_case_and_keep_the_benchs_nets(cases, bench, dut):
    deck = render_dut(cases, dut, bench)
    assert "XDUT in out 0 mirror_ref" in deck


def test_params_keyword_ends_the_pins(cases):
    assert subckt_pins(read(cases, "dut_params.spice"), "mirror_ref", "dut") == ["in", "out", "vss"]


def test_parameters_with_spaces_around_the_equals_sign_end_the_pins(cases):
    assert subckt_pins(read(cases, "dut_spaced_parameters.spice"), "mirror_ref", "dut") == ["in", "out", "vss"]
    assert "XDUT in out 0 mirror_ref" in render_dut(cases, "dut_spaced_parameters.spice")


def test_subckt_defined_twice_fails(cases):
    with pytest.raises(EngineError, match=r"dut:6: .subckt mirror_ref is defined twice \(first at line 2\)"):
        subckt_pins(read(cases, "dut_defined_twice.spice"), "mirror_ref", "dut")


def test_bench_naming_a_pin_twice_in_two_spellings_fails():
    text = "t\nX1 ${PIN|a|in} ${PIN|b|IN} ${PIN|0|vss} mirror_ref\n"
    with pytest.raises(EngineError, match="named twice"):
        reorder_pins(text, DUT, "bench", "dut")
