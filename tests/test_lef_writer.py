"""LEF writer against Magic stand-ins."""

import os

import pytest

from conftest import CASES
from regsyn import views

STAND_INS = CASES / "magic_stand_ins"


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """Put one stand-in first on PATH as magic, and return a function that runs the writer with it."""
    def run(name, pins=None):
        folder = tmp_path / "bin"
        folder.mkdir()
        (folder / "magic").symlink_to(STAND_INS / name)
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
        gds = tmp_path / "cell.gds"
        gds.write_bytes(b"")
        print(f"writing a LEF with the stand-in {name}", flush=True)
        return views.write_lef("cell", gds, tmp_path / "lef", tmp_path / "work", pins=pins)
    return run


def calls(tmp_path):
    return len((tmp_path / "work" / "calls").read_text().splitlines())


def test_two_crashes_are_retried_and_give_the_lef(stand_in, tmp_path, capsys):
    lef = stand_in("crashes_then_writes")
    printed = capsys.readouterr().err
    print(printed)
    assert lef == (tmp_path / "lef" / "cell.lef").resolve()
    assert lef.read_text() == "MACRO stand_in\nEND stand_in\n"
    assert calls(tmp_path) == 3
    assert printed.count("lef: cell: Magic died by SIGSEGV on attempt") == 2
    assert "on attempt 1 of 5" in printed and "on attempt 2 of 5" in printed


@pytest.mark.parametrize("crashes, passes", [(4, True), (5, False)])
def test_four_crashes_pass_and_five_fail(stand_in, tmp_path, monkeypatch, crashes, passes):
    monkeypatch.setenv("MAGIC_CRASHES", str(crashes))
    if passes:
        assert stand_in("crashes_then_writes").is_file()
        assert calls(tmp_path) == 5
        return
    with pytest.raises(RuntimeError, match="on all 5 attempts"):
        stand_in("crashes_then_writes")
    assert calls(tmp_path) == 5


def test_a_crash_on_every_attempt_fails_with_the_count(stand_in, tmp_path, capsys):
    with pytest.raises(RuntimeError, match="Magic died by SIGSEGV on all 5 attempts at the LEF of cell") as error:
        stand_in("always_crashes")
    print(error.value)
    assert calls(tmp_path) == views.LEF_ATTEMPTS == 5
    assert capsys.readouterr().err.count("Magic died by SIGSEGV") == 5
    assert not (tmp_path / "lef" / "cell.lef").exists()


@pytest.mark.parametrize("name, exit_code", [("exits_1", 1), ("writes_nothing", 0)])
def test_any_other_failure_fails_after_one_attempt(stand_in, tmp_path, capsys, name, exit_code):
    with pytest.raises(RuntimeError, match=rf"Magic wrote no .*cell.lef \(exit {exit_code}\)") as error:
        stand_in(name)
    print(error.value)
    assert calls(tmp_path) == 1
    assert "died" not in capsys.readouterr().err


def test_a_stale_lef_does_not_pass_for_a_new_one(stand_in, tmp_path):
    # Leave a LEF from an earlier build, which the writer must remove before Magic runs.
    stale = tmp_path / "lef" / "cell.lef"
    stale.parent.mkdir()
    stale.write_text("MACRO stale\nEND stale\n")
    with pytest.raises(RuntimeError, match=r"\(exit 0\)"):
        stand_in("writes_nothing")
    assert not stale.exists()


def test_a_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FileNotFoundError, match="magic is not on PATH"):
        views.write_lef("cell", tmp_path / "cell.gds", tmp_path / "lef", tmp_path / "work")


def test_the_log_keeps_every_attempt(stand_in, tmp_path):
    stand_in("crashes_then_writes")
    log = (tmp_path / "work" / "cell_lef.out").read_text()
    print(log)
    assert [line for line in log.splitlines() if line.startswith("* attempt")] == [
        "* attempt 1 of 5: exit -11", "* attempt 2 of 5: exit -11", "* attempt 3 of 5: exit 0"]


# Pin directions and uses from the xschem symbol

LEF_PIN = """  PIN {name}
    DIRECTION {direction} ;
    USE {use} ;
    PORT
      LAYER met4 ;
        RECT 0.000 0.000 1.000 1.000 ;
    END
  END {name}
"""


def test_the_neuron_symbol_gives_every_pin_its_direction_and_use():
    pins = views.symbol_pins(views.Path("xschem/neuron.sym"))
    print(pins)
    assert list(pins) == ["vdd", "vss", "ibias", "ileak", "vth", "vmem", "w3", "w2", "w1", "w0", "pre", "spike"]
    assert pins["vdd"] == ("inout", "power")
    assert pins["vss"] == ("inout", "ground")
    assert pins["vmem"] == ("inout", "signal")
    assert pins["ibias"] == ("input", "signal")
    assert pins["spike"] == ("output", "signal")


@pytest.mark.parametrize("text, message", [
    ("B 5 0 0 1 1 {name=vdd dir=sideways}\n", "a pin without a name and a direction"),
    ("B 5 0 0 1 1 {name=vdd}\n", "a pin without a name and a direction"),
    ("B 4 0 0 1 1 {name=vdd dir=in}\n", "has no pin"),
])
def test_a_garbled_or_empty_symbol_fails(tmp_path, text, message):
    symbol = tmp_path / "cell.sym"
    symbol.write_text(text)
    with pytest.raises(ValueError, match=message) as error:
        views.symbol_pins(symbol)
    print(error.value)


def test_a_missing_symbol_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="cell.sym is missing"):
        views.symbol_pins(tmp_path / "cell.sym")


def test_the_script_sets_each_pin_on_its_label(stand_in, tmp_path):
    # The stand-in writes a LEF without pins, so the writer fails on the first pin it was asked for.
    with pytest.raises(RuntimeError, match="has no pin vdd"):
        stand_in("crashes_then_writes", pins={"vdd": ("inout", "power"), "spike": ("output", "signal")})
    script = (tmp_path / "work" / "cell_lef.tcl").read_text()
    print(script)
    assert "findlabel vdd\nport class inout\nport use power\n" in script
    assert "findlabel spike\nport class output\nport use signal\n" in script


@pytest.mark.parametrize("direction, use, passes", [("INPUT", "SIGNAL", True), ("OUTPUT", "SIGNAL", False),
                                                    ("INPUT", "POWER", False)])
def test_a_pin_whose_direction_or_use_differs_fails(tmp_path, direction, use, passes):
    lef = tmp_path / "cell.lef"
    lef.write_text("MACRO cell\n" + LEF_PIN.format(name="vth", direction=direction, use=use) + "END cell\n")
    if passes:
        views.check_lef_pins(lef, {"vth": ("input", "signal")})
        return
    with pytest.raises(RuntimeError, match="pin vth lacks") as error:
        views.check_lef_pins(lef, {"vth": ("input", "signal")})
    print(error.value)
