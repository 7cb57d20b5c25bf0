"""Reference mirror size study."""

import os
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from regsyn import views
from regsyn.primitives.mirror import MirrorSize, mirror

# Candidates as W x L per finger in um, finger pairs a side, rows and the dummies' L, at 1 uA on the
# schematic netlist. The first is the one-strip mirror_ref of the first landing.
CANDIDATES = [
    (0.65, 20.0, 2, 1, None),
    (0.42, 16.6, 4, 8, 1.0),
    (0.5, 17.8, 4, 8, 1.0),
    (0.55, 18.6, 4, 8, 1.0),
    (0.6, 19.4, 4, 8, 1.0),
    (0.65, 20.0, 4, 8, 1.0),
    (0.42, 20.0, 4, 8, 1.0),
]
SAMPLES = 200
FOLDER = Path("build/studies/mirror_ref_length")


def sample(dut, seed):
    """Run the mirror bench standalone at tt; seed None runs without mismatch."""
    extra = [] if seed is None else ["--seed", str(seed)]
    out = FOLDER / dut.parent.name / (f"seed{seed}" if seed else "nominal")
    result = subprocess.run([sys.executable, "-m", "regsyn.char", "mirror", "--dut", str(dut), "--out", str(out),
                             *extra], capture_output=True, text=True, check=True)
    return float(result.stdout.split("=")[1])


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    workers = len(os.sched_getaffinity(0))
    print("| W x L per finger | fingers a side | rows | outline | area | aspect | error_pct without mismatch "
          "| sigma over 200 samples |")
    print("|---|---|---|---|---|---|---|---|")
    for w, l, pairs, rows, dummy_l in CANDIDATES:
        cell = mirror("n", MirrorSize(w=w, l=l, pairs=pairs, dummy_l=dummy_l), "mirror_ref", rows=rows)
        box = cell.region("boundary").bbox()
        width, height = box.width() / 1000, box.height() / 1000
        dut = views.write_netlist(cell, FOLDER / f"w{w}_l{l}_rows{rows}", "studies/mirror_ref_length.py")
        with ThreadPoolExecutor(workers) as pool:
            values = list(pool.map(lambda seed: sample(dut, seed), range(1, SAMPLES + 1)))
        nominal = sample(dut, None)
        print(f"| {w} x {l} um | {2 * pairs} | {rows} | {width:.2f} x {height:.2f} um | {width * height:.0f} um2 "
              f"| {max(width, height) / min(width, height):.1f} | {nominal:.3f} % | {statistics.stdev(values):.3f} % |",
              flush=True)


if __name__ == "__main__":
    main()
