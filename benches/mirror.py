"""Reference mirror bench figures."""

import math

from regsyn.char import EngineError
from regsyn.char.figures import mirror_ratio

SCHEMATIC = "benches/mirror.sch"
DUT = "mirror_ref"
RAW = ["iin", "iout"]

# Hold the output where the PMOS bias branch's diodes put it, about 1.1 V below vdd.
HEADROOM = 1.1


def voltages(vdd):
    return {"vdd": vdd, "vout": round(vdd - HEADROOM, 6)}


def figures(raw, dut_text, source):
    """error_pct = (Iout / (N Iin) - 1) x 100, with N read from the DUT's netlist."""
    ratio = mirror_ratio(dut_text, DUT, source)
    iin = raw["iin"]
    iout = raw["iout"]
    if not iin > 0:
        raise EngineError(f"{source}: input current {iin} A does not flow into the diode")
    error = (iout / (ratio * iin) - 1.0) * 100.0
    if not math.isfinite(error):
        raise EngineError(f"{source}: error_pct is {error}")
    return {"error_pct": error}
