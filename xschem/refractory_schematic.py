"""Refractory schematic writer."""

import sys
from pathlib import Path

from regsyn import views

SCHEMATIC = Path(__file__).resolve().parent / "refractory.sch"

# Sizes in um: W, L and fingers
LOGIC = {"p": (0.84, 0.65, 1), "n": (0.42, 0.65, 1)}
SWITCH = (0.42, 0.65, 1)
TIMER_SOURCE = (0.42, 1.3, 1)
BOOST_SOURCE = (0.42, 2.35, 1)
RESET_SWITCH = (1.0, 1.0, 1)
BUFFER_FIRST = {"p": (1.0, 0.65, 1), "n": (0.5, 0.65, 1)}
BUFFER_LAST = {"p": (2.0, 0.65, 2), "n": (1.0, 0.65, 2)}
LEAK = (1.0, 4.0, 1)

# cap_mim_m3_1 plates, W and L in um: the timer's, about 41 fF at tt, and the vbp bypass's, about 107 fF
TIMER_PLATE = (4.4, 4.4)
BYPASS_PLATE = (11.6, 4.4)

PORTS = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "vbp"), ("iopin", "cout"), ("iopin", "vmem"),
         ("ipin", "ileak"), ("opin", "spike")]

TITLE = ("Refractory: reset = NOT(cout) OR one-shot, NMOS reset switch on vmem, one-shot timer charged "
         "from vbp, restore boost onto cout, spike buffer and 1:1 leak mirror. "
         "Typed out by xschem/refractory_schematic.py; edit that script and run it again.")


def device(name, polarity, drain, gate, source, size):
    body = "vdd" if polarity == "p" else "vss"
    w, l, fingers = size
    return (name, polarity, drain, gate, source, body, w, l, fingers)


def inverter(name, output, gate):
    return [device(f"{name}P", "p", output, gate, "vdd", LOGIC["p"]),
            device(f"{name}N", "n", output, gate, "vss", LOGIC["n"])]


def devices():
    """Every MOS device as (name, polarity, drain, gate, source, body, W, L, nf)."""
    rows = []

    # The comparator's output inverted
    rows += inverter("MI1", "coutb", "cout")

    # One-shot: the timer is held at vss while cout is low, and charged from vbp once cout is high
    rows.append(device("MTD", "n", "timer", "coutb", "vss", LOGIC["n"]))
    rows.append(device("MTS", "p", "timer_source", "vbp", "vdd", TIMER_SOURCE))
    rows.append(device("MTW", "p", "timer", "coutb", "timer_source", SWITCH))
    rows += inverter("MI2", "timerb", "timer")

    # resetb = NOR(coutb, timerb), reset its complement
    rows.append(device("MNP1", "p", "nor_series", "coutb", "vdd", LOGIC["p"]))
    rows.append(device("MNP2", "p", "resetb", "timerb", "nor_series", LOGIC["p"]))
    rows.append(device("MNN1", "n", "resetb", "coutb", "vss", LOGIC["n"]))
    rows.append(device("MNN2", "n", "resetb", "timerb", "vss", LOGIC["n"]))
    rows += inverter("MI3", "reset", "resetb")

    # Reset switch, restore boost and spike buffer
    rows.append(device("MRS", "n", "vmem", "reset", "vss", RESET_SWITCH))
    rows.append(device("MBS", "p", "boost_source", "vbp", "vdd", BOOST_SOURCE))
    rows.append(device("MBW", "p", "cout", "resetb", "boost_source", SWITCH))
    rows.append(device("MI4P", "p", "spikeb", "reset", "vdd", BUFFER_FIRST["p"]))
    rows.append(device("MI4N", "n", "spikeb", "reset", "vss", BUFFER_FIRST["n"]))
    rows.append(device("MI5P", "p", "spike", "spikeb", "vdd", BUFFER_LAST["p"]))
    rows.append(device("MI5N", "n", "spike", "spikeb", "vss", BUFFER_LAST["n"]))

    # Leak mirror
    rows.append(device("MLA", "n", "ileak", "ileak", "vss", LEAK))
    rows.append(device("MLB", "n", "vmem", "ileak", "vss", LEAK))
    return rows


def capacitors():
    """Each MIM plate as (name, top, bottom, W, L): the timer's, and the bypass that holds vbp to vdd."""
    return [("CT", "timer", "vss", *TIMER_PLATE), ("CB", "vbp", "vdd", *BYPASS_PLATE)]


def schematic():
    """The text of xschem/refractory.sch."""
    return views.xschem_schematic(TITLE, PORTS, devices(), capacitors())


def main():
    SCHEMATIC.write_text(schematic())
    print(f"refractory_schematic: wrote {SCHEMATIC} with {len(devices())} devices and {len(capacitors())} "
          "capacitors", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
