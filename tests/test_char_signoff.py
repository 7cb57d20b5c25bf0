"""Engine standalone against signoff on the extracted reference mirror."""

import csv
import os
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT

SAMPLES = 40


def run(command, timeout=900):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


def standalone_sample(seed, dut, folder):
    output = run([sys.executable, "-m", "regsyn.char", "mirror", "--dut", str(dut), "--seed", str(seed),
                  "--out", str(folder / f"seed{seed}")])
    return float(output.split("=")[1])


def test_forty_standalone_samples_give_signoffs_sigma(tmp_path):
    run(["signoff", "extract", "signoff/neuron.toml", "mirror_ref"])
    dut = ROOT / "build" / "extracted" / "mirror_ref.spice"
    print("signoff sim: mirror bench, 40 samples at tt", flush=True)
    run(["signoff", "sim", "signoff/neuron.toml", "mirror", "--corner", "tt"])
    with open(ROOT / "build" / "signoff" / "neuron.sim.mirror" / "spec" / "values.csv") as table:
        rows = {row["row"]: float(row["value"]) for row in csv.DictReader(table)}
    theirs = rows["mirror_sigma"]

    # Run the same seeds standalone, one ngspice run a core
    workers = len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(workers) as pool:
        values = list(pool.map(lambda seed: standalone_sample(seed, dut, tmp_path), range(1, SAMPLES + 1)))
    ours = statistics.stdev(values)
    print(f"sigma of error_pct: standalone {ours:.4f} %, signoff {theirs:.4f} %")
    assert len(set(values)) == SAMPLES
    assert ours == pytest.approx(theirs, rel=0.01)
