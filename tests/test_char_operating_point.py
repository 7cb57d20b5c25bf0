"""Operating point failures in the engine."""

from types import SimpleNamespace

import pytest

from conftest import CASES
from regsyn.char import EngineError
from regsyn.char import header as headers
from regsyn.char.__main__ import characterize
from regsyn.char.run import operating_point_failure

BENCH = CASES / "bench_operating_point.spice"

# ngspice 45's lines, as it prints them on each path to an operating point
DYNAMIC_START = "Note: Starting dynamic gmin stepping"
DYNAMIC_FAILED = "Warning: Dynamic gmin stepping failed"
DYNAMIC_DONE = "Note: Dynamic gmin stepping completed"
TRUE_START = "Note: Starting true gmin stepping"
TRUE_FAILED = "Warning: True gmin stepping failed"
SOURCE_START = "Note: Starting source stepping"
SOURCE_FAILED = "Warning: source stepping failed"
SOURCE_DONE = "Note: Source stepping completed"
TRANSIENT_START = "Note: Transient op started"
TRANSIENT_DONE = "Note: Transient op finished successfully"

CONVERGED = {
    "newton": [],
    "dynamic gmin": [DYNAMIC_START, DYNAMIC_DONE],
    "source stepping": [DYNAMIC_START, DYNAMIC_FAILED, TRUE_START, TRUE_FAILED, SOURCE_START, SOURCE_DONE],
}
FAILED = {
    "transient op": [DYNAMIC_START, DYNAMIC_FAILED, TRUE_START, TRUE_FAILED, SOURCE_START, SOURCE_FAILED,
                     TRANSIENT_START, TRANSIENT_DONE],
    "source stepping failed": [DYNAMIC_START, DYNAMIC_FAILED, TRUE_START, TRUE_FAILED, SOURCE_START, SOURCE_FAILED],
    "gmin failed and nothing after": [DYNAMIC_START, DYNAMIC_FAILED, TRUE_START, TRUE_FAILED],
    "source stepping cut off": [DYNAMIC_START, DYNAMIC_FAILED, TRUE_START, TRUE_FAILED, SOURCE_START],
    "transient op alone": [TRANSIENT_START, TRANSIENT_DONE],
}


def report(lines):
    return "\n".join(["Circuit: * case", *lines, "start = 0.5"]) + "\n"


@pytest.mark.parametrize("path", CONVERGED)
def test_a_converged_operating_point_passes(path):
    assert operating_point_failure(report(CONVERGED[path])) == []


@pytest.mark.parametrize("path", FAILED)
def test_a_failed_operating_point_is_told_with_ngspice_lines(path):
    told = operating_point_failure(report(FAILED[path]))
    print(path, told)
    assert told
    assert set(told) <= set(FAILED[path])
    assert FAILED[path][-1] in told


@pytest.mark.parametrize("order", ["converged first", "failed first"])
def test_one_failed_operating_point_of_two_fails_in_either_order(order):
    # Run a transient's operating point and a later op, as the refractory bench does.
    converged, failed = CONVERGED["source stepping"], FAILED["transient op"]
    lines = converged + failed if order == "converged first" else failed + converged
    told = operating_point_failure(report(lines))
    print(order, told)
    assert SOURCE_FAILED in told and TRANSIENT_DONE in told


def test_a_bench_echo_of_other_words_is_not_a_report():
    assert operating_point_failure(report(["stepping = 3", "gmin = 1e-12", "source = 1"])) == []


# Cases through the engine, with the kit's tt header


def run_case(name, folder):
    corner = headers.corners()["tt"]
    bench = SimpleNamespace(RAW=["start"], figures=lambda raw, dut_text, source: raw)
    print(f"running the operating point bench on {name} at tt", flush=True)
    return characterize("operating_point", bench, {"CORNER": "tt", "TEMPERATURE": corner["temp"]},
                        headers.header(corner), CASES / f"operating_point_{name}.spice", folder,
                        bench_text=BENCH.read_text(), bench_source=str(BENCH))


def test_a_case_with_no_operating_point_fails_naming_bench_corner_and_lines(tmp_path):
    with pytest.raises(EngineError) as error:
        run_case("unsolvable", tmp_path)
    message = str(error.value)
    print(message)
    assert message.startswith("bench operating_point at corner tt in ")
    assert "ngspice's operating point did not converge" in message
    for line in (DYNAMIC_FAILED, TRUE_FAILED, SOURCE_FAILED, TRANSIENT_DONE):
        assert line in message

    # Show that ngspice printed a start value and no error line, which the engine used to take.
    output = (tmp_path / "run.out").read_text()
    assert "start = " in output
    assert "Error" not in output


@pytest.mark.parametrize("name, start", [("plain", 0.5), ("source_stepping", 0.5000005)])
def test_a_case_with_an_operating_point_passes(tmp_path, name, start):
    figures = run_case(name, tmp_path)
    print(name, figures)
    assert figures["start"] == pytest.approx(start, abs=1e-6)
