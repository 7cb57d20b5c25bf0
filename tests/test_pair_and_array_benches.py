"""Pair offset and unit array benches against ideal stand-ins of known error."""

import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

PAIR = {
    "n": """
.subckt diffpair_n_{size} inp inn outp outn tail vss
Vos inp inpx {offset}
Ga outp tail inpx tail 1u
Gb outn tail inn tail 1u
.ends
""",
    "p": """
.subckt diffpair_p_{size} inp inn outp outn tail vdd
Vos inp inpx {offset}
Ga tail outp tail inpx 1u
Gb tail outn tail inn 1u
.ends
""",
}

ARRAY = """
.subckt unit_array_{size} gate d0 d1 d2 d3 bias vdd
Vsense vdd diode 0
Rdiode diode bias 500k
F0 vdd d0 Vsense {{0.1 * {k0}}}
F1 vdd d1 Vsense {{0.2 * {k1}}}
F2 vdd d2 Vsense {{0.4 * {k2}}}
F3 vdd d3 Vsense {{0.8 * {k3}}}
.ends
"""


def run_deck(tmp_path, deck_name, stand_ins):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = (ROOT / "benches" / deck_name).read_text().replace("{vdd}", "3.3")
    body, end = deck.rsplit(".end", 1)
    path = tmp_path / deck_name
    path.write_text(body + stand_ins + ".end" + end)
    print(f"ngspice: {deck_name} on ideal stand-ins", flush=True)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120, env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


def test_pair_offset_reads_a_series_source_with_its_sign(tmp_path):
    # A source that drops 5 mV from inp to its device's gate balances the pair at an input of +5 mV.
    offsets = {"s": 0.005, "m": -0.005, "l": 0.0123}
    stand_ins = "".join(PAIR[polarity].format(size=size, offset=offset)
                        for polarity in "np" for size, offset in offsets.items())
    figures = run_deck(tmp_path, "diffpair_offset.sp", stand_ins)
    print(figures)
    for polarity in "np":
        for size, offset in offsets.items():
            assert figures[f"diffpair_{polarity}_{size}_offset_mv"] == pytest.approx(1000 * offset, abs=0.02)


def test_pair_offset_past_the_sweep_prints_no_figure(tmp_path):
    # A pair 160 mV off never balances within the 150 mV sweep, so its offset must be missing.
    stand_ins = "".join(PAIR[polarity].format(size=size, offset=0.16 if size == "s" else 0.0)
                        for polarity in "np" for size in "sml")
    figures = run_deck(tmp_path, "diffpair_offset.sp", stand_ins)
    assert "diffpair_n_s_offset_mv" not in figures and "diffpair_p_s_offset_mv" not in figures
    assert figures["diffpair_n_m_offset_mv"] == pytest.approx(0.0, abs=0.02)


def test_array_reads_each_group_against_a_tenth_of_the_bias_current(tmp_path):
    gains = {"s": (1.01, 0.99, 1.0, 1.002), "m": (0.97, 1.0, 1.0, 1.0), "l": (1.0, 1.0, 1.05, 0.995)}
    stand_ins = "".join(ARRAY.format(size=size, k0=k[0], k1=k[1], k2=k[2], k3=k[3]) for size, k in gains.items())
    figures = run_deck(tmp_path, "unit_array.sp", stand_ins)
    print(figures)
    for size, k in gains.items():
        for bit in range(4):
            assert figures[f"unit_array_{size}_d{bit}_error_pct"] == pytest.approx((k[bit] - 1) * 100, abs=0.01)
