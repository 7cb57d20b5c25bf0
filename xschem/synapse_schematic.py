"""Synapse schematic writer."""

import sys
from pathlib import Path

from regsyn import views

SCHEMATIC = Path(__file__).resolve().parent / "synapse.sch"
BITS = 4

# Sizes in um: W per finger, L
UNIT = (0.75, 13.3)
SWITCH = (0.5, 0.5)
CASCODE = (2.0, 0.55)
DIODE = (2.0, 0.5)
MIRROR = (0.6, 19.4)
MIRROR_FINGERS = 8
LOGIC = {"p": (0.84, 0.65), "n": (0.42, 0.65)}
BIAS_UNITS = 10

PORTS = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "ibias"), ("ipin", "w3"), ("ipin", "w2"), ("ipin", "w1"),
         ("ipin", "w0"), ("ipin", "pre"), ("iopin", "out"), ("opin", "vbp")]

TITLE = ("Synapse: weight DAC of 15 PMOS units on vbp, ten bias units fed 1 uA by the reference mirror, "
         "steered at the units' drains into an output and a dump cascode a bit. "
         "Typed out by xschem/synapse_schematic.py; edit that script and run it again.")


def device(name, polarity, drain, gate, source, body, size, fingers=1):
    w, l = size
    return (name, polarity, drain, gate, source, body, round(w * fingers, 3), l, fingers)


def devices():
    """Every device of the synapse as (name, polarity, drain, gate, source, body, W, L, nf)."""
    rows = []

    # Reference mirror
    rows.append(device("MRA", "n", "ibias", "ibias", "vss", "vss", MIRROR, MIRROR_FINGERS))
    rows.append(device("MRB", "n", "vbp", "ibias", "vss", "vss", MIRROR, MIRROR_FINGERS))

    # Bias branch: ten units, the replica of a bit's two series switches, held on, and the cascode diode
    for index in range(BIAS_UNITS):
        rows.append(device(f"MUB_{index}", "p", "bias", "vbp", "vdd", "vdd", UNIT))
    for index in range(BIAS_UNITS):
        rows.append(device(f"MRW_{index}", "p", f"bias_link{index}", "vss", "bias", "vdd", SWITCH))
        rows.append(device(f"MRP_{index}", "p", "bias_source", "vss", f"bias_link{index}", "vdd", SWITCH))
    rows.append(device("MCB", "p", "vbp", "vbp", "bias_source", "bias_source", DIODE, BIAS_UNITS))

    # Each bit: its units, then a weight switch and a phase switch into each of its two cascodes
    for bit in range(BITS):
        units = 2 ** bit
        for index in range(units):
            rows.append(device(f"MU{bit}_{index}", "p", f"d{bit}", "vbp", "vdd", "vdd", UNIT))
        for path, phase, drain in (("out", "phase_out", "out"), ("dump", "phase_dump", "vss")):
            letter = path[0].upper()
            source = f"{path}_source{bit}"

            # Each unit has its own pair of switches, as drawn, so each link node is one unit's
            for index in range(units):
                link = f"{path}_link{bit}_{index}"
                rows.append(device(f"MW{letter}{bit}_{index}", "p", link, f"wb{bit}", f"d{bit}", "vdd", SWITCH))
                rows.append(device(f"MP{letter}{bit}_{index}", "p", source, phase, link, "vdd", SWITCH))
            rows.append(device(f"MC{letter}{bit}", "p", drain, "vbp", source, source, CASCODE, units))

        # The weight's complement
        rows.append(device(f"MWP{bit}", "p", f"wb{bit}", f"w{bit}", "vdd", "vdd", LOGIC["p"]))
        rows.append(device(f"MWN{bit}", "n", f"wb{bit}", f"w{bit}", "vss", "vss", LOGIC["n"]))

    # Phases: phase_dump = NOR(preb, phase_out) and phase_out = NOR(pre, phase_dump). The PMOS switches
    # conduct while their gate is low, so each path closes before the other opens.
    rows.append(device("MIP", "p", "preb", "pre", "vdd", "vdd", LOGIC["p"]))
    rows.append(device("MIN", "n", "preb", "pre", "vss", "vss", LOGIC["n"]))
    rows.append(device("MPA1", "p", "dump_series", "preb", "vdd", "vdd", LOGIC["p"]))
    rows.append(device("MPA2", "p", "phase_dump", "phase_out", "dump_series", "vdd", LOGIC["p"]))
    rows.append(device("MNA1", "n", "phase_dump", "preb", "vss", "vss", LOGIC["n"]))
    rows.append(device("MNA2", "n", "phase_dump", "phase_out", "vss", "vss", LOGIC["n"]))
    rows.append(device("MPB1", "p", "out_series", "pre", "vdd", "vdd", LOGIC["p"]))
    rows.append(device("MPB2", "p", "phase_out", "phase_dump", "out_series", "vdd", LOGIC["p"]))
    rows.append(device("MNB1", "n", "phase_out", "pre", "vss", "vss", LOGIC["n"]))
    rows.append(device("MNB2", "n", "phase_out", "phase_dump", "vss", "vss", LOGIC["n"]))
    return rows


def schematic():
    """The text of xschem/synapse.sch."""
    return views.xschem_schematic(TITLE, PORTS, devices(), ())


def main():
    SCHEMATIC.write_text(schematic())
    print(f"synapse_schematic: wrote {SCHEMATIC} with {len(devices())} devices", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
