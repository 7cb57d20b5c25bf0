"""Synapse sizing and headroom studies."""

import re
import subprocess
import sys

import pytest

from conftest import ROOT, load_study
from regsyn.char import EngineError
from regsyn.char import header as headers
from regsyn.char.netlist import logical_lines
from regsyn.char.run import parse_values, run_ngspice, spice_init


sizing = load_study("synapse_sizing")
headroom = load_study("synapse_headroom")



def printed_level_figures(output, dut_text, source):
    """The study's nine-case pulse figures from printed output, read as the engine reads a run."""
    return sizing.LevelBench.figures(parse_values(output, sizing.LevelBench.RAW, source), dut_text, source)

def changed_lines(before, after):
    """The names of the device lines that differ, after checking that no line was added or dropped."""
    old, new = before.splitlines(), after.splitlines()
    assert len(old) == len(new)
    return {first.split()[0] for first, second in zip(old, new) if first != second}


def device_line(text, name):
    found = [line for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(found) == 1, name
    return found[0]


# Variant rewrites on a hand netlist

CASCODES = {f"XMC{path}{bit}" for path in "OD" for bit in range(4)}
DUMP_CASCODES = {f"XMCD{bit}" for bit in range(4)}
PATH_SWITCHES = {f"XM{kind}{path}{bit}_{unit}" for kind in "WP" for path in "OD" for bit in range(4)
                 for unit in range(2 ** bit)}
REPLICA = {f"XMR{kind}_{unit}" for kind in "WP" for unit in range(10)}
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

# Each variant's changed lines, and one line it must write
VARIANT_LINES = {
    "a": (CASCODES | {"XMCB"}, "XMCO3 out vbp out_source3 vdd sky130_fd_pr__pfet_g5v0d10v5 L=1.5 W=8 nf=8 m=1"),
    "b": (CASCODES | {"XMCB"},
          "XMCB vbp vbp bias_source bias_source sky130_fd_pr__pfet_g5v0d10v5 L=1.5 W=10 nf=10 m=1"),
    "c": (CASCODES | {"XMCB"},
          "XMCD2 vss vbp dump_source2 dump_source2 sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=4 m=1"),
    "d": (CASCODES, "XMCO1 out vbp out_source1 out_source1 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=2 m=1"),
    "e": (set(), "XMCO0 out vbp out_source0 out_source0 sky130_fd_pr__pfet_g5v0d10v5 L=0.55 W=2 nf=1 m=1"),
    "f": (CASCODES, "XMCD3 vss vbp dump_source3 dump_source3 sky130_fd_pr__pfet_g5v0d10v5 L=0.6 W=16 nf=8 m=1"),
    "g": (PATH_SWITCHES | REPLICA,
          "XMRP_3 bias_source vss bias_link3 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.65 W=0.84 nf=1 m=1"),
    "h": (PATH_SWITCHES,
          "XMWD2_1 dump_link2_1 phase_dump d2 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 m=1"),
    "i": (CASCODES, "XMCO2 out vbp out_source2 bias_source sky130_fd_pr__pfet_g5v0d10v5 L=0.55 W=8 nf=4 m=1"),
    "j": (DUMP_CASCODES, "XMCD3 vss vbp dump_source3 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.55 W=16 nf=8 m=1"),
}


def test_every_variant_is_tested():
    assert {letter for letter, _, _ in sizing.VARIANTS} == set(VARIANT_LINES)


@pytest.mark.parametrize("letter", sorted(VARIANT_LINES))
def test_a_variant_changes_exactly_its_lines(cases, letter):
    text = (cases / "study_synapse_paths.spice").read_text()
    written = sizing.variant_netlist(text, letter, "study_synapse_paths.spice")
    changed = changed_lines(text, written)
    expected, line = VARIANT_LINES[letter]
    print(f"variant {letter}: {sorted(changed)}")
    assert changed == expected
    assert line in written.splitlines()


def test_the_diode_keeps_its_size_where_only_the_bit_cascodes_change(cases):
    text = (cases / "study_synapse_paths.spice").read_text()
    for letter in "dfij":
        written = sizing.variant_netlist(text, letter, "case")
        print(f"variant {letter}: {device_line(written, 'XMCB')}")
        assert device_line(written, "XMCB") == device_line(text, "XMCB")


def test_the_only_bodies_moved_to_vdd_are_the_dump_cascodes(cases):
    text = (cases / "study_synapse_paths.spice").read_text()
    written = sizing.variant_netlist(text, "j", "case")
    for bit in range(4):
        print(device_line(written, f"XMCD{bit}"))
        assert device_line(written, f"XMCD{bit}").split()[4] == "vdd"
        assert device_line(written, f"XMCO{bit}") == device_line(text, f"XMCO{bit}")


def test_the_swapped_switches_keep_their_sizes_and_ends(cases):
    text = (cases / "study_synapse_paths.spice").read_text()
    written = sizing.variant_netlist(text, "h", "case")
    assert device_line(written, "XMWO3_7") == f"XMWO3_7 out_link3_7 phase_out d3 vdd {PFET} L=0.5 W=0.5 nf=1 m=1"
    assert device_line(written, "XMPO3_7") == (f"XMPO3_7 out_source3 wb3 out_link3_7 vdd {PFET} "
                                               "L=0.5 W=0.5 nf=1 m=1")
    assert device_line(written, "XMPD0_0") == (f"XMPD0_0 dump_source0 wb0 dump_link0_0 vdd {PFET} "
                                               "L=0.5 W=0.5 nf=1 m=1")


def test_the_replica_keeps_its_gates_where_the_path_switches_swap(cases):
    text = (cases / "study_synapse_paths.spice").read_text()
    written = sizing.variant_netlist(text, "h", "case")
    for name in sorted(REPLICA):
        assert device_line(written, name) == device_line(text, name)


def test_a_rewrite_that_matches_nothing_fails(cases):
    text = (cases / "study_synapse_paths.spice").read_text()
    without = "\n".join(line for line in text.splitlines() if not line.startswith("XMC")) + "\n"
    for letter in "abcdfij":
        with pytest.raises(sizing.StudyError, match="matched 0 device lines"):
            sizing.variant_netlist(without, letter, "case")


def test_a_rewrite_that_matches_one_line_too_few_fails(cases):
    text = (cases / "study_synapse_paths.spice").read_text()
    without = "\n".join(line for line in text.splitlines() if not line.startswith("XMCD3")) + "\n"
    with pytest.raises(sizing.StudyError, match=r"matched 8 device lines .*, not 9"):
        sizing.variant_netlist(without, "c", "case")
    with pytest.raises(sizing.StudyError, match=r"matched 7 device lines .*, not 8"):
        sizing.variant_netlist(without, "i", "case")
    with pytest.raises(sizing.StudyError, match=r"matched 3 device lines .*, not 4"):
        sizing.variant_netlist(without, "j", "case")


def test_a_switch_rewrite_short_of_one_unit_fails(cases):
    text = (cases / "study_synapse_paths.spice").read_text()
    without = "\n".join(line for line in text.splitlines() if not line.startswith("XMPD3_7 ")) + "\n"
    with pytest.raises(sizing.StudyError, match=r"matched 59 device lines .*, not 60"):
        sizing.variant_netlist(without, "h", "case")
    with pytest.raises(sizing.StudyError, match=r"matched 79 device lines .*, not 80"):
        sizing.variant_netlist(without, "g", "case")


def test_a_rewrite_that_matches_one_line_too_many_fails(cases):
    text = (cases / "study_synapse_paths.spice").read_text()
    fifth = "XMCO4 out vbp out_source4 out_source4 sky130_fd_pr__pfet_g5v0d10v5 L=0.55 W=2 nf=1 m=1"
    extra = text.replace(".ends", f"{fifth}\n.ends")
    with pytest.raises(sizing.StudyError, match=r"matched 9 device lines .*, not 8"):
        sizing.variant_netlist(extra, "f", "case")
    fifth = "XMCD4 vss vbp dump_source4 dump_source4 sky130_fd_pr__pfet_g5v0d10v5 L=0.55 W=2 nf=1 m=1"
    extra = text.replace(".ends", f"{fifth}\n.ends")
    with pytest.raises(sizing.StudyError, match=r"matched 5 device lines .*, not 4"):
        sizing.variant_netlist(extra, "j", "case")


def test_a_switch_rewrite_with_one_unit_too_many_fails(cases):
    text = (cases / "study_synapse_paths.spice").read_text()
    ninth = f"XMWO3_8 out_link3_8 wb3 d3 vdd {PFET} L=0.5 W=0.5 nf=1 m=1"
    extra = text.replace(".ends", f"{ninth}\n.ends")
    with pytest.raises(sizing.StudyError, match=r"matched 61 device lines .*, not 60"):
        sizing.variant_netlist(extra, "h", "case")
    with pytest.raises(sizing.StudyError, match=r"matched 81 device lines .*, not 80"):
        sizing.variant_netlist(extra, "g", "case")


@pytest.mark.parametrize("old, new, message", [
    ("XMWO2_1 out_link2_1 wb2", "XMWO2_1 out_link2_1 wb1", "XMWO2_1 has its gate on wb1, not wb2"),
    ("XMPD3_5 dump_source3 phase_dump", "XMPD3_5 dump_source3 phase_out", "XMPD3_5 has its gate on phase_out, "
                                                                         "not phase_dump"),
])
def test_a_switch_whose_gate_is_not_the_drawn_one_fails(cases, old, new, message):
    text = (cases / "study_synapse_paths.spice").read_text()
    assert text.count(old) == 1
    with pytest.raises(sizing.StudyError, match=message):
        sizing.variant_netlist(text.replace(old, new), "h", "case")


@pytest.mark.parametrize("name", ["XMWO3", "XMWP3_0", "XMPO3_"])
def test_a_gate_swap_on_a_name_that_is_no_unit_switch_fails(name):
    device = sizing.Device(f"{name} out_link3_0 wb3 d3 vdd {PFET} L=0.5 W=0.5 nf=1 m=1", "case")
    with pytest.raises(sizing.StudyError, match=f"{name} is not a path switch"):
        sizing.swap_switch_gates(device)


def test_every_variant_rewrites_the_schematic_netlist():
    netlist = ROOT / "build" / "netlist" / "synapse.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make layout first"
    text = netlist.read_text()
    for letter, name, _ in sizing.VARIANTS:
        changed = changed_lines(text, sizing.variant_netlist(text, letter, str(netlist)))
        print(f"variant {letter}, {name}: {len(changed)} lines changed")
        assert changed == VARIANT_LINES[letter][0]


@pytest.mark.parametrize("old, new, message", [
    (" nf=4 m=1", " m=1", "has no nf"),
    (" nf=4 m=1", " nf=four m=1", "not a whole number"),
    (" L=0.55 W=8", " L=0.55 W", "not key=value"),
])
def test_a_garbled_cascode_line_fails(cases, old, new, message):
    text = (cases / "study_synapse_paths.spice").read_text()
    line = device_line(text, "XMCO2")
    garbled = text.replace(line, line.replace(old, new))
    with pytest.raises(sizing.StudyError, match=message):
        sizing.variant_netlist(garbled, "c", "case")


def test_an_unknown_variant_fails(cases):
    with pytest.raises(sizing.StudyError, match="no variant z"):
        sizing.variant_netlist((cases / "study_synapse_paths.spice").read_text(), "z", "case")


# The pulse bench's levels

LOOP = "* Hold out at a tenth of level in V\n{loop}\n  let vout = $level / 10\nend\n"


def test_the_bench_gains_the_middle_level():
    text = sizing.levels_bench(LOOP.format(loop="foreach level 01 11"), "bench")
    assert "foreach level 01 06 11\n" in text
    assert "01 11" not in text


def test_the_netlisted_pulse_bench_has_one_level_loop_to_widen():
    bench = ROOT / "build" / "benches" / "pulse.spice"
    assert bench.is_file(), f"{bench} is missing; run make benches first"
    text = sizing.levels_bench(bench.read_text(), str(bench))
    print([line for line in text.splitlines() if line.startswith("foreach level")])
    assert text.count("\nforeach level 01 06 11\n") == 1


@pytest.mark.parametrize("loop, count", [("foreach level 01 06 11", 0),
                                         ("foreach level 01 11\nforeach level 01 11", 2)])
def test_a_bench_without_one_level_loop_fails(loop, count):
    with pytest.raises(sizing.StudyError, match=f"appears {count} times, not once"):
        sizing.levels_bench(LOOP.format(loop=loop), "bench")


# The study's own benches on the synapse

SYNAPSE_DUT = ("XDUT ${PIN|vdd|vdd} ${PIN|0|vss} ${PIN|ibias|ibias} ${PIN|w3|w3} ${PIN|w2|w2} ${PIN|w1|w1} "
               "${PIN|w0|w0} ${PIN|pre|pre} ${PIN|out|out} ${PIN|vbp|vbp} synapse")


def test_the_study_s_benches_hold_the_synapse_s_out():
    for path in (sizing.DAC_BENCH, sizing.PULSE_BENCH):
        print(f"checking {path}")
        text = (ROOT / path).read_text()
        assert [line for _, line in logical_lines(text) if line.startswith("XDUT")] == [SYNAPSE_DUT]
        assert "Ibias feed ibias DC 1u" in text
        assert "ileak" not in text
    assert "Vhold out 0 DC ${VOLTAGE:vmem}" in (ROOT / sizing.DAC_BENCH).read_text()
    assert "Vhold out 0 DC 0.1" in (ROOT / sizing.PULSE_BENCH).read_text()


def test_the_study_s_dac_bench_reads_the_heavy_unit(cases, tmp_path):
    # One unit of w3 carries 1.5 units: the LSB is 1550 / 15 nA, and the step into code 8 reads 14/31.
    corner = headers.corners(ROOT / headers.LIMITS)["tt"]
    figures = sizing.run_dac((ROOT / sizing.DAC_BENCH).read_text(), str(sizing.DAC_BENCH),
                             cases / "synapse_ideal.spice", corner, tmp_path / "dac")
    print(figures)
    assert figures["lsb_na"] == pytest.approx(1550 / 15, abs=0.01)
    assert figures["dnl_c08"] == pytest.approx(14 / 31, abs=1e-4)


def test_the_study_s_pulse_bench_reads_each_level(cases, tmp_path):
    # The stand-in adds 4 fC + 20 fC/V x (out - 0.6 V) at each rising edge of pre: -0.06, +0.04 and +0.14 LSB.
    corner = headers.corners(ROOT / headers.LIMITS)["tt"]
    text = sizing.levels_bench((ROOT / sizing.PULSE_BENCH).read_text(), str(sizing.PULSE_BENCH))
    figures = sizing.run_pulse(text, "levels", cases / "synapse_charge.spice", corner, tmp_path / "pulse")
    expected = {"v01": -0.06, "v06": 0.04, "v11": 0.14}
    for case in sizing.CASES:
        print(f"{case}: {figures[f'charge_error_lsb_{case}']:+.4f} LSB")
        assert figures[f"charge_error_lsb_{case}"] == pytest.approx(expected[case[:3]], abs=0.002), case


# The largest steady error


@pytest.mark.parametrize("first, second", [(0.08, -0.12), (-0.12, 0.08), (0.12, -0.08), (-0.08, 0.12)])
def test_the_largest_error_keeps_its_sign_in_either_order(first, second):
    errors = {case: 0.01 for case in sizing.CASES}
    errors["v01_c01"], errors["v11_c15"] = first, second
    expected = max((first, "v01_c01"), (second, "v11_c15"), key=lambda pair: abs(pair[0]))
    case, value = sizing.largest_error(errors)
    print(f"{first:+} at v01_c01, {second:+} at v11_c15: {value:+} at {case}")
    assert (value, case) == expected


def test_no_error_to_pick_from_fails():
    with pytest.raises(sizing.StudyError, match="no steady error"):
        sizing.largest_error({})


def test_an_error_that_is_not_finite_fails():
    errors = {case: 0.01 for case in sizing.CASES}
    errors["v06_c08"] = float("nan")
    with pytest.raises(sizing.StudyError, match="v06_c08 is nan"):
        sizing.largest_error(errors)


# Printed pulse charges


def pulse_output(errors, low=2e-15):
    """What ngspice prints for charges that read the given steady and first-pulse errors, in LSB."""
    lines = []
    for case in sizing.CASES:
        code = int(case[-2:])
        for window in ("first", "second"):
            lines.append(f"{window}_low_{case} = {low:.6e}")
            lines.append(f"{window}_pulse_{case} = {low + (code + errors[case]) * 1e-13:.6e}")
        for run in ("low", "pulse"):
            lines.append(f"stop_{run}_{case} = 2.05e-05")
    return "\n".join(lines) + "\n"


def test_the_printed_charges_read_each_case():
    errors = {case: 0.0 for case in sizing.CASES}
    errors.update({"v06_c15": 0.05, "v11_c08": -0.07})
    figures = printed_level_figures(pulse_output(errors), "", "run")
    print(figures)
    assert figures["charge_error_lsb_v06_c15"] == pytest.approx(0.05, abs=1e-6)
    assert figures["first_charge_error_lsb_v11_c08"] == pytest.approx(-0.07, abs=1e-6)
    row = sizing.summary({"lsb_na": 100.5}, figures)
    assert row["steady"] == pytest.approx([0.0, 0.05, 0.0], abs=1e-6)
    assert row["largest"][0] == "v11_c08"


def test_a_missing_printed_charge_fails():
    output = pulse_output({case: 0.0 for case in sizing.CASES})
    output = "\n".join(line for line in output.splitlines() if not line.startswith("second_low_v06_c08"))
    with pytest.raises(EngineError, match="printed no second_low_v06_c08"):
        printed_level_figures(output, "", "run")


def test_a_garbled_printed_charge_fails():
    output = pulse_output({case: 0.0 for case in sizing.CASES})
    output = re.sub(r"^first_pulse_v11_c15 = .*$", "first_pulse_v11_c15 = 1.5e-12x", output, flags=re.M)
    with pytest.raises(EngineError, match="first_pulse_v11_c15 is printed as '1.5e-12x'"):
        printed_level_figures(output, "", "run")


def test_the_table_names_its_generator_and_netlist():
    row = sizing.cells("e", "drawn", "tt", {"lsb_na": 100.26, "steady": [0.024, 0.011, -0.004],
                                            "largest": ("v01_c15", 0.024), "first": -0.371})
    text = sizing.rst_table([row], "build/netlist/synapse.spice")
    print(text)
    assert text.splitlines()[0] == ".. Written by studies/synapse_sizing.py from build/netlist/synapse.spice."
    assert "     - +0.024, code 15 at 0.1 V" in text
    assert "     - -0.371" in text


@pytest.mark.parametrize("workers, message", [(3, "the synapse netlist is missing"), (4, "--workers 4: give 1 to 3"),
                                              (0, "--workers 0: give 1 to 3")])
def test_the_study_runs_at_most_three_ngspice_at_once(tmp_path, capsys, workers, message):
    status = sizing.main(["--dut", str(tmp_path / "synapse.spice"), "--out", str(tmp_path / "runs"),
                          "--table", str(tmp_path / "table.rst"), "--workers", str(workers)])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert message in error


def test_the_study_fails_without_its_netlist(tmp_path):
    status = sizing.main(["--dut", str(tmp_path / "synapse.spice"), "--out", str(tmp_path / "runs"),
                          "--table", str(tmp_path / "table.rst")])
    assert status == 1
    assert not (tmp_path / "table.rst").exists()


# The unit finder


def test_the_finder_picks_units_by_their_nets(cases):
    units = headroom.find_units((cases / "study_units_renamed.spice").read_text(), "case")
    found = {group: (unit.instance, unit.source, unit.drain) for group, unit in units.items()}
    print(found)
    assert found == {"bias": ("XK2", "vdd", "bias"), "d0": ("XK10", "vdd", "d0"), "d1": ("XK6", "vdd", "d1"),
                     "d2": ("XK3", "vdd", "d2"), "d3": ("XK1", "vdd", "d3")}


def test_the_finder_reads_an_extracted_netlist(cases):
    units = headroom.find_units((cases / "study_units_extracted.spice").read_text(), "case")
    found = {group: (unit.instance, unit.source, unit.drain) for group, unit in units.items()}
    print(found)
    assert found == {"bias": ("X0", "vdd__label1xt100", "bias__a_3200_2892t20"),
                     "d0": ("X11", "vdd__label1xt110", "d0"),
                     "d1": ("X12", "vdd__label1xt111", "d1"),
                     "d2": ("X13", "vdd__label1xt112", "d2__a_3200_3522t16"),
                     "d3": ("X14", "vdd__label1xt113", "d3__a_3200_3207t32")}


def test_the_finder_fails_without_a_unit_of_a_bit(cases):
    with pytest.raises(headroom.StudyError, match="bit 2: no pfet of L 13.3 um .* drain d2"):
        headroom.find_units((cases / "study_units_without_bit2.spice").read_text(), "case")


def test_the_finder_fails_on_a_bit_short_of_a_unit(cases):
    text = (cases / "study_units_renamed.spice").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("XK24 ")) + "\n"
    with pytest.raises(headroom.StudyError, match=r"bit 3: the units add up to W 5.25 um, not 6 um"):
        headroom.find_units(text, "case")


def test_the_finder_fails_without_the_synapse(cases):
    text = (cases / "study_units_renamed.spice").read_text().replace(".subckt synapse", ".subckt comparator")
    with pytest.raises(headroom.StudyError, match="no complete .subckt synapse"):
        headroom.find_units(text, "case")


def test_the_finder_fails_on_a_garbled_length(cases):
    line = "XK7 d3 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=13.3"
    text = (cases / "study_units_renamed.spice").read_text().replace(line, f"{line}u")
    with pytest.raises(headroom.StudyError, match="XK7 has L=13.3u, not a number"):
        headroom.find_units(text, "case")


def test_the_probes_name_each_unit_and_its_terminals(cases):
    ports = {"vdd", "vss", "ibias", "w3", "w2", "w1", "w0", "pre", "out", "vbp"}
    text = headroom.control(headroom.find_units((cases / "study_units_extracted.spice").read_text(), "case"), ports)
    assert "let vsd_d0_v06 = v(xdut.vdd__label1xt110) - v(xdut.d0)" in text
    assert "let vdsat_d3_v11 = @m.xdut.x14.msky130_fd_pr__pfet_g5v0d10v5[vdsat]" in text
    text = headroom.control(headroom.find_units((cases / "study_units_renamed.spice").read_text(), "case"), ports)
    assert "let vsd_bias_v01 = v(vdd) - v(xdut.bias)" in text


# Printed operating points


def headroom_output(vsd=0.45, vdsat=0.29):
    lines = []
    for level in headroom.LEVELS:
        for group in headroom.GROUPS:
            lines += [f"vsd_{group}_{level} = {vsd}", f"vdsat_{group}_{level} = {vdsat}"]
    return "\n".join(lines) + "\n"


def test_each_margin_reads():
    results = headroom.read_results(headroom_output(), "run")
    assert len(results) == 15
    assert results[("v06", "d2")] == pytest.approx((0.45, 0.29, 0.16))


def test_a_missing_vdsat_fails():
    output = "\n".join(line for line in headroom_output().splitlines() if not line.startswith("vdsat_d1_v11"))
    with pytest.raises(EngineError, match="printed no vdsat_d1_v11"):
        headroom.read_results(output, "run")


def test_a_garbled_vsd_fails():
    output = headroom_output().replace("vsd_bias_v01 = 0.45", "vsd_bias_v01 = 0..45")
    with pytest.raises(EngineError, match="vsd_bias_v01 is printed as '0..45'"):
        headroom.read_results(output, "run")


@pytest.mark.parametrize("vsd, vdsat, message", [(0.45, -0.29, "vdsat -0.29 V"), (-0.01, 0.29, "Vsd -0.01 V")])
def test_a_reading_of_the_wrong_sign_fails(vsd, vdsat, message):
    with pytest.raises(headroom.StudyError, match=message):
        headroom.read_results(headroom_output(vsd, vdsat), "run")


@pytest.mark.parametrize("first, second", [(0.12, 0.05), (0.05, 0.12), (-0.02, 0.01), (0.01, -0.02)])
def test_the_least_margin_in_either_order(first, second):
    results = {("v01", "bias"): (0.5, 0.5 - first, first), ("v11", "d3"): (0.5, 0.5 - second, second),
               ("v06", "d1"): (0.6, 0.3, 0.3)}
    key, values = headroom.least_margin(results)
    print(f"{first:+} and {second:+}: {values[2]:+} at {key}")
    assert values[2] == min(first, second)
    assert key == (("v01", "bias") if first < second else ("v11", "d3"))


def test_no_margin_to_pick_from_fails():
    with pytest.raises(headroom.StudyError, match="no margin"):
        headroom.least_margin({})


def test_a_missing_extracted_netlist_fails_with_its_remedy(tmp_path, capsys):
    status = headroom.main(["--dut", str(tmp_path / "extracted" / "synapse.spice"), "--out", str(tmp_path / "runs"),
                            "--table", str(tmp_path / "table.rst")])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert "the synapse netlist is missing; run make extract first" in error
    assert not (tmp_path / "table.rst").exists()


# The table that a headroom run writes


def test_the_schematic_netlist_writes_the_schematic_table():
    assert headroom.table_for(ROOT / "build" / "netlist" / "synapse.spice", None) == ROOT / "studies" / \
        "synapse_headroom.rst"
    assert headroom.table_for("build/netlist/../netlist/synapse.spice", None) == ROOT / "studies" / \
        "synapse_headroom.rst"


def test_another_netlist_writes_the_table_it_is_given(tmp_path):
    extracted = ROOT / "build" / "extracted" / "synapse.spice"
    assert headroom.table_for(extracted, str(tmp_path / "extracted.rst")) == tmp_path / "extracted.rst"


@pytest.mark.parametrize("table, message", [
    (None, "give --table PATH"),
    ("studies/synapse_headroom.rst", "is the schematic's table"),
    ("", "not a file in a folder that exists"),
    ("studies", "not a file in a folder that exists"),
    ("studies/missing/extracted.rst", "not a file in a folder that exists"),
])
def test_another_netlist_without_a_table_of_its_own_fails(table, message):
    with pytest.raises(headroom.StudyError, match=message):
        headroom.table_for(ROOT / "build" / "extracted" / "synapse.spice", table)


def test_an_extracted_run_without_a_table_stops_before_any_run(cases, tmp_path, capsys):
    schematic_table = ROOT / "studies" / "synapse_headroom.rst"
    before = schematic_table.read_bytes() if schematic_table.exists() else None
    status = headroom.main(["--dut", str(cases / "study_units_extracted.spice"), "--out", str(tmp_path / "runs")])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert "give --table PATH for this netlist's table; studies/synapse_headroom.rst is the schematic's" in error
    assert not (tmp_path / "runs").exists()
    assert (schematic_table.read_bytes() if schematic_table.exists() else None) == before


# The headroom study on the schematic at tt, against a second read of the drains

SUBCKT = ".subckt synapse vdd vss ibias w3 w2 w1 w0 pre out vbp"
DRAINS = {"bias units": "bias", "bit 0": "d0", "bit 1": "d1", "bit 2": "d2", "bit 3": "d3"}


def drain_voltages(netlist, folder):
    """Each drain's voltage at tt and code 15 with pre high, from a deck of its own that prints the nodes."""
    corner = headers.corners(ROOT / headers.LIMITS)["tt"]
    vdd = corner["vdd"]
    lines = ["* drain voltages", headers.header(corner).rstrip(), f"Vsupply vdd 0 {vdd}", f"Vreference top 0 {vdd}",
             "Isink top ibias 1u", *(f"Vweight{bit} w{bit} 0 {vdd}" for bit in range(4)), f"Vpulse pre 0 {vdd}",
             "Vout out 0 0.1", "XDUT vdd 0 ibias w3 w2 w1 w0 pre out vbp synapse", f".include {netlist}", ".control"]
    for volts in ("0.1", "0.6", "1.1"):
        lines += [f"alter vout dc = {volts}", "op", "print " + " ".join(f"v(xdut.{net})" for net in DRAINS.values())]
    lines += [".endc", ".end"]
    output = run_ngspice("\n".join(lines) + "\n", folder, spice_init(folder, headers.kit_models()))
    found = re.findall(r"^v\(xdut\.(\w+)\)\s*=\s*(\S+)$", output, re.M)
    assert len(found) == 15, output[-2000:]
    readings = {}
    for index, (net, value) in enumerate(found):
        readings[(("0.1", "0.6", "1.1")[index // 5], net)] = vdd - float(value)
    return readings


def test_the_headroom_study_reads_the_drains_that_a_second_deck_prints(tmp_path):
    netlist = ROOT / "build" / "netlist" / "synapse.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make layout first"
    assert SUBCKT in netlist.read_text()
    command = [sys.executable, "studies/synapse_headroom.py", "--corners", "tt", "--out", str(tmp_path / "runs"),
               "--table", str(tmp_path / "headroom.rst")]
    print("running", " ".join(command[1:]), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0

    # Read every printed row
    rows = {}
    for line in result.stdout.splitlines():
        cells = [cell.strip() for cell in line.split("|")]
        if len(cells) == 6 and cells[0] == "tt":
            group = cells[2].split(" (")[0]
            vsd, vdsat, margin = (float(cell) for cell in cells[3:])
            assert margin == pytest.approx(vsd - vdsat, abs=2e-4)
            rows[(cells[1], DRAINS[group])] = vsd
    assert len(rows) == 15
    assert (tmp_path / "headroom.rst").read_text().startswith(".. Written by studies/synapse_headroom.py from "
                                                              "build/netlist/synapse.spice.")

    # Compare with the second deck
    readings = drain_voltages(netlist, tmp_path / "second")
    for key, vsd in rows.items():
        print(f"out {key[0]} V, {key[1]}: study {vsd:.4f} V, second deck {readings[key]:.4f} V")
        assert vsd == pytest.approx(readings[key], abs=1e-3), key
        assert 0.2 < vsd < 1.0, key
