"""Mirror ratio bench against ideal mirrors of known error."""

import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

IDEAL = """
* Ideal stand-ins: a resistor diode and a current-controlled output of the given gain
.subckt mirror_n_{size} in out vss
Vsense in mid 0
Rdiode mid vss 500k
Fout out vss Vsense {gain}
.ends
.subckt mirror_p_{size} in out vdd
Rdiode vdd mid 500k
Vsense mid in 0
Fout vdd out Vsense {gain}
.ends
"""


def run_bench(tmp_path, gains):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = (ROOT / "benches" / "mirror_ratio.sp").read_text().replace("{vdd}", "3.3")
    body, end = deck.rsplit(".end", 1)
    stand_ins = "".join(IDEAL.format(size=size, gain=gain) for size, gain in gains.items())
    path = tmp_path / "mirror_ratio.sp"
    path.write_text(body + stand_ins + ".end" + end)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120, env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"^(\w+_error_pct) = (\S+)$", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}


def test_one_percent_high_prints_plus_one_and_low_prints_minus_one(tmp_path):
    figures = run_bench(tmp_path, {"s": 1.01, "m": 0.99, "l": 1.0})
    print(figures)
    assert len(figures) == 6
    for polarity in "np":
        assert figures[f"mirror_{polarity}_s_error_pct"] == pytest.approx(1.0, abs=0.01)
        assert figures[f"mirror_{polarity}_m_error_pct"] == pytest.approx(-1.0, abs=0.01)
        assert figures[f"mirror_{polarity}_l_error_pct"] == pytest.approx(0.0, abs=0.01)
