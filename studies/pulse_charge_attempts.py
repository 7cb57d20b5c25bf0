"""Pulse charge attempts on the synapse schematic."""

import re
import subprocess
import sys
from pathlib import Path

SCHEMATIC_NETLIST = Path("build/netlist/synapse.spice")
WORK = Path(sys.argv[1] if len(sys.argv) > 1 else "build/studies/pulse_charge_attempts")
CORNERS = ("tt", "ss_cold", "ff_hot")


def cascodes(text, width, length):
    """Give every cascode, the bias cascode too, W per unit current and L, at the drawn density."""
    def resize(match):
        fingers = int(match.group(2))
        return f"{match.group(1)}L={length:g} W={width * fingers:g} nf={fingers}"
    return re.sub(r"(XMC[B0-3] .*?pfet_g5v0d10v5 )L=[0-9.]+ W=[0-9.]+ nf=([0-9]+)", resize, text)


def bias_diode(text, width):
    """Widen the bias cascode diode alone, which lowers the bias units' drain against the bits'."""
    return re.sub(r"(XMCB .*?pfet_g5v0d10v5 L=[0-9.]+ )W=[0-9.]+", rf"\g<1>W={width:g}", text)


def stacked(text):
    """Make the classic stack: the bias units as diodes on vbp, and the cascode diode below them on vcas."""
    text = text.replace("XMUB bias vbp vdd vdd", "XMUB vbp vbp vdd vdd")
    text = text.replace("XMCB vbp vbp bias vdd", "XMCB vcas vcas vbp vdd")
    text = text.replace("XMRB vbp ibias vss vss", "XMRB vcas ibias vss vss")
    return re.sub(r"(XMC[0-3] c[0-3]) vbp", r"\1 vcas", text)


# Attempt 1 resizes the cascodes, attempt 2 the bias cascode diode, attempt 3 restacks the bias branch
ATTEMPTS = [("drawn", lambda text: text)]
ATTEMPTS += [(f"1: cascodes {w:g} x {l:g} um a unit", lambda text, w=w, l=l: cascodes(text, w, l))
             for w, l in ((2, 1), (4, 0.8), (4, 0.5), (1.33, 2), (2, 3), (2.67, 4), (5.33, 8))]
ATTEMPTS += [(f"2: bias cascode diode W {w:g} um", lambda text, w=w: bias_diode(text, w)) for w in (11, 12, 13, 14)]
ATTEMPTS += [(f"3: stacked, cascodes {w:g} x {l:g} um a unit", lambda text, w=w, l=l: cascodes(stacked(text), w, l))
             for w, l in ((1, 1.5), (2, 1), (4, 0.6), (4, 1), (8, 1))]


def run(bench, netlist, corner, folder):
    """Run one bench on one netlist at one corner with the engine; return its figures."""
    command = [sys.executable, "-m", "regsyn.char", bench, "--dut", str(netlist), "--corner", corner, "--out", str(folder)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise SystemExit(f"{bench} at {corner} on {netlist} failed:\n{result.stderr}")
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


def main():
    if not SCHEMATIC_NETLIST.exists():
        raise SystemExit(f"{SCHEMATIC_NETLIST} is missing; run make layout first")
    WORK.mkdir(parents=True, exist_ok=True)
    drawn = SCHEMATIC_NETLIST.read_text()
    print("attempt | corner | lsb_na | error at 0.1 V, code 15 | error at 1.1 V, code 15 | spread", flush=True)
    for index, (name, change) in enumerate(ATTEMPTS):
        netlist = WORK / f"attempt_{index:02d}.spice"
        netlist.write_text(change(drawn))
        for corner in CORNERS:
            dac = run("dac", netlist, corner, WORK / f"run_{index:02d}_{corner}_dac")
            pulse = run("pulse", netlist, corner, WORK / f"run_{index:02d}_{corner}_pulse")
            low, high = pulse["charge_error_lsb_v01_c15"], pulse["charge_error_lsb_v11_c15"]
            print(f"{name} | {corner} | {dac['lsb_na']:.2f} | {low:+.3f} | {high:+.3f} | {low - high:.3f}", flush=True)


if __name__ == "__main__":
    main()
