"""Synapse static current bench figures."""

import math

from regsyn.char import EngineError

SCHEMATIC = "benches/synapse_static.sch"
DUT = "synapse"
RAW = ["ivdd"]

# Hold out in the middle of the membrane's range.
HOLD = 0.6


def voltages(vdd):
    return {"vdd": vdd, "vout": HOLD}


def figures(raw, dut_text, source):
    """ivdd_ua, the current into the vdd pin with the weights at 0 and pre low."""
    current = raw.get("ivdd")
    if current is None:
        raise EngineError(f"{source}: synapse_static: the bench printed no vdd current (ivdd)")
    if not math.isfinite(current):
        raise EngineError(f"{source}: synapse_static: the vdd current is {current}")
    if current < 0:
        raise EngineError(f"{source}: synapse_static: {-current:.4g} A flows out of the vdd pin, "
                          "so the bias current reaches vdd from the wrong side")
    return {"ivdd_ua": current * 1e6}
