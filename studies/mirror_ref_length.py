"""Reference mirror length study."""

import os
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from regsyn import views
from regsyn.primitives.mirror import MirrorSize, mirror

# Finger W x L in um, four fingers a side, at 1 uA on the schematic netlist
CANDIDATES = [(0.65, 12.0), (0.65, 15.0), (0.65, 20.0), (1.0, 15.0), (2.5, 7.0)]
SAMPLES = 40
FOLDER = Path("build/studies/mirror_ref_length")


def sample(dut, seed):
    """Run the mirror bench standalone at tt; seed None runs without mismatch."""
    extra = [] if seed is None else ["--seed", str(seed)]
    out = FOLDER / dut.stem / (f"seed{seed}" if seed else "nominal")
    result = subprocess.run([sys.executable, "-m", "regsyn.char", "mirror", "--dut", str(dut), "--out", str(out),
                             *extra], capture_output=True, text=True, check=True)
    return float(result.stdout.split("=")[1])


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    workers = len(os.sched_getaffinity(0))
    print("| W x L per finger | WL a side | error_pct without mismatch | sigma over 40 samples |")
    print("|---|---|---|---|")
    for w, l in CANDIDATES:
        cell = mirror("n", MirrorSize(w=w, l=l, pairs=2), "mirror_ref")
        dut = views.write_netlist(cell, FOLDER / f"w{w}_l{l}", "studies/mirror_ref_length.py")
        with ThreadPoolExecutor(workers) as pool:
            values = list(pool.map(lambda seed: sample(dut, seed), range(1, SAMPLES + 1)))
        nominal = sample(dut, None)
        print(f"| {w} x {l} um | {4 * w * l:.0f} um2 | {nominal:.3f} % | {statistics.stdev(values):.3f} % |", flush=True)


if __name__ == "__main__":
    main()
