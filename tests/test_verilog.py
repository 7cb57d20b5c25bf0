"""Weight register and spike counter: Icarus tests and the d_cosim build."""

import os
import shutil
import subprocess

import pytest

from conftest import ROOT

MODULES = ["weight_register", "spike_counter"]
FAULT = ROOT / "tests" / "faults" / "spike_counter_both_edges.patch"


def project_copy(folder):
    """Copy the Makefile and the Verilog into a folder, for runs that must not touch the project's build."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "Makefile", folder / "Makefile")
    shutil.copytree(ROOT / "verilog", folder / "verilog")
    return folder


def make(folder, target, env=None, timeout=300):
    program = shutil.which("make")
    assert program, "make is not on PATH"
    print(f"running make {target} in {folder}", flush=True)
    result = subprocess.run([program, "--no-print-directory", target], cwd=folder, capture_output=True, text=True,
                            env=env or os.environ, timeout=timeout)
    print(result.stdout[-3000:], result.stderr[-2000:])
    return result


def tool_folder(folder, tools):
    """A folder of links to the named tools alone, to stand as PATH."""
    folder.mkdir(parents=True, exist_ok=True)
    for tool in tools:
        found = shutil.which(tool)
        assert found, f"{tool} is not on PATH"
        (folder / tool).symlink_to(found)
    return folder


def fake_ngspice(folder, body):
    """An ngspice stand-in at folder/bin with a vlnggen script beside it, running a shell body."""
    (folder / "share" / "ngspice" / "scripts").mkdir(parents=True)
    (folder / "share" / "ngspice" / "scripts" / "vlnggen").write_text("* stand-in script\n")
    (folder / "bin").mkdir()
    program = folder / "bin" / "ngspice"
    program.write_text("#!/bin/sh\n" + body)
    program.chmod(0o755)
    return program


# Icarus tests

def test_both_testbenches_pass():
    result = make(ROOT, "verilog-test")
    assert result.returncode == 0
    for module in MODULES:
        assert f"{module}_tb: all checks passed" in result.stdout


def test_the_testbenches_report_each_check():
    result = make(ROOT, "verilog-test")
    for check in ("weight_register_tb: pass: hold while load is low", "weight_register_tb: pass: reset without",
                  "spike_counter_tb: pass: falling edge of the long spike",
                  "spike_counter_tb: pass: the 256th spike wraps to 0", "spike_counter_tb: pass: five back-to-back"):
        print(f"looking for: {check}")
        assert check in result.stdout


def test_the_planted_counter_bug_fails_its_testbench(tmp_path):
    folder = project_copy(tmp_path)
    print(f"applying {FAULT.name}", flush=True)
    subprocess.run(["patch", "-p1", "-F0", "-s", "-i", str(FAULT)], cwd=folder, check=True, timeout=60)
    result = make(folder, "verilog-test")
    assert result.returncode != 0
    assert "spike_counter_tb: FAIL: one spike: count 00000010, expected 1" in result.stdout
    assert "weight_register_tb: all checks passed" in result.stdout


def test_a_testbench_run_without_icarus_fails(tmp_path):
    folder = project_copy(tmp_path / "project")
    path = tool_folder(tmp_path / "tools", ["mkdir"])
    result = make(folder, "verilog-test", env={**os.environ, "PATH": str(path)})
    assert result.returncode != 0
    assert "iverilog is not on PATH" in result.stdout


# d_cosim build

def test_a_build_without_verilator_fails(tmp_path):
    folder = project_copy(tmp_path / "project")
    path = tool_folder(tmp_path / "tools", ["mkdir", "rm", "grep", "ngspice"])
    result = make(folder, "verilog", env={**os.environ, "PATH": str(path)})
    assert result.returncode != 0
    assert "verilator is not on PATH" in result.stdout
    assert not (folder / "build" / "verilog" / "weight_register.so").exists()


def test_a_build_without_vlnggen_fails(tmp_path):
    folder = project_copy(tmp_path / "project")
    (tmp_path / "tools" / "bin").mkdir(parents=True)
    program = tmp_path / "tools" / "bin" / "ngspice"
    program.write_text("#!/bin/sh\nexit 0\n")
    program.chmod(0o755)
    result = make(folder, "verilog", env={**os.environ, "NGSPICE": str(program)})
    assert result.returncode != 0
    assert "vlnggen script is missing" in result.stdout


def test_a_vlnggen_run_that_writes_no_library_fails(tmp_path):
    folder = project_copy(tmp_path / "project")
    program = fake_ngspice(tmp_path / "tools", 'echo "Arguments acceptable to Verilator are required."\n')
    result = make(folder, "verilog", env={**os.environ, "NGSPICE": str(program)})
    assert result.returncode != 0
    assert "vlnggen wrote no build/verilog/weight_register.so" in result.stdout


def test_a_library_compiled_with_march_native_fails_and_is_deleted(tmp_path):
    folder = project_copy(tmp_path / "project")
    body = ('echo "c++ -Os -march=native -c verilated.cpp"\n'
            'name=$(basename "$3" .v)\n'
            'touch "$name.so"\n')
    program = fake_ngspice(tmp_path / "tools", body)
    result = make(folder, "verilog", env={**os.environ, "NGSPICE": str(program)})
    assert result.returncode != 0
    assert "weight_register was compiled with -march=native" in result.stdout
    assert not (folder / "build" / "verilog" / "weight_register.so").exists()


def test_the_built_libraries_were_compiled_without_march_native():
    for module in MODULES:
        log = ROOT / "build" / "verilog" / f"{module}.build.log"
        assert log.is_file(), f"{log} is missing; run make verilog"
        text = log.read_text()
        compiles = [line for line in text.splitlines() if line.startswith(("c++ ", "g++ "))]
        print(f"{module}: {len(compiles)} compile lines in {log.name}")
        assert compiles
        assert "-march=native" not in text


@pytest.mark.parametrize("module", MODULES)
def test_each_library_exports_the_d_cosim_entry(module):
    library = ROOT / "build" / "verilog" / f"{module}.so"
    assert library.is_file(), f"{library} is missing; run make verilog"
    result = subprocess.run(["nm", "-D", "--defined-only", str(library)], capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stderr
    print(f"{module}: checking Cosim_setup in the dynamic symbols")
    assert any(line.split()[-1] == "Cosim_setup" for line in result.stdout.splitlines() if line.split())
