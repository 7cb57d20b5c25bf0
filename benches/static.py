"""Neuron static current bench figures."""

from regsyn.char import EngineError
from regsyn.char.figures import printed

SCHEMATIC = "benches/static.sch"
DUT = "neuron"
RAW = ["ivdd", "vmem", "spike"]

# Nominal threshold
VTH = 1.2

# The leak holds vmem at vss at rest. Fail above a tenth of vth, where the operating point is no longer at rest.
REST_LIMIT = VTH / 10


def voltages(vdd):
    return {"vdd": vdd, "vth": VTH}


def value(raw, name, meaning, source):
    return printed(raw, name, meaning, source, "static: ivdd_ua")


def figures(raw, dut_text, source):
    """ivdd_ua, the current into the vdd pin at rest, with the weights and pre low and no input."""
    current = value(raw, "ivdd", "vdd current", source)
    vmem = value(raw, "vmem", "membrane voltage", source)
    spike = value(raw, "spike", "spike voltage", source)

    # Check the neuron rests, with vmem at vss and spike low
    if abs(vmem) > REST_LIMIT:
        raise EngineError(f"{source}: static: ivdd_ua: vmem sits at {vmem:.4g} V at the operating point, more than "
                          f"{REST_LIMIT:g} V from vss, so the neuron is not at rest")
    if spike > REST_LIMIT:
        raise EngineError(f"{source}: static: ivdd_ua: spike sits at {spike:.4g} V at the operating point, so the "
                          "reset is on")

    # Print the current positive into vdd, because signoff passes a lone max met only by a negative figure.
    if current < 0:
        raise EngineError(f"{source}: static: ivdd_ua: {-current:.4g} A flows out of the vdd pin")
    return {"ivdd_ua": current * 1e6}
