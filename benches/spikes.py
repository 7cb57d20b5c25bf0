"""Spike count bench figures."""

from regsyn.char import EngineError
from regsyn.char.figures import printed

SCHEMATIC = "benches/spikes.sch"
DUT = "neuron"

# Shared libraries of the register and the counter, built by make verilog
LIBRARIES = ["build/verilog/weight_register.so", "build/verilog/spike_counter.so"]

# Nominal threshold
VTH = 1.2

# Weight code loaded into the register. Its bits read 13 in the reverse order, so a swapped bus fails.
CODE = 11

# Input current step and pre pulses
INPUT_START = 1e-6
INPUT_RISE = 1.01e-6
PRE_START = 2e-6
PRE_WIDTH = 1e-6
PRE_PERIOD = 4e-6

# Length cap and largest time step of the transient
STOP = 75e-6
STEP = 20e-9

# Spikes the run must hold, and the count at which the 8-bit counter wraps
LEAST_SPIKES = 32
WRAP = 256

# The bridge's thresholds, as a fraction of vdd either side of vdd/2
BAND = 0.05

# A bridge output read at the end must lie this close to a rail, as a fraction of vdd
RAIL = 0.01

WEIGHT_BITS = ["w3", "w2", "w1", "w0"]
COUNT_BITS = [f"count{bit}" for bit in range(7, -1, -1)]
RAW = ["stop", "crossings"] + [f"level_{bit}" for bit in WEIGHT_BITS + COUNT_BITS]


def voltages(vdd):
    values = {"vdd": vdd, "vth": VTH, "half": round(vdd / 2, 6), "low": round(vdd * (0.5 - BAND), 6),
              "high": round(vdd * (0.5 + BAND), 6), "stop": STOP, "step": STEP, "input_start": INPUT_START,
              "input_rise": INPUT_RISE, "pre_start": PRE_START, "pre_width": PRE_WIDTH, "pre_period": PRE_PERIOD}
    values.update({f"data{bit}": vdd if CODE >> bit & 1 else 0 for bit in range(4)})
    return values


def value(raw, name, what, source):
    return printed(raw, name, what, source, "spikes")


def word(raw, bits, what, source):
    """The number that a list of bridge outputs reads, most significant first, each at a rail."""
    number = 0
    for bit in bits:
        level = value(raw, f"level_{bit}", f"level of {bit} over vdd", source)
        if abs(level) > RAIL and abs(level - 1) > RAIL:
            raise EngineError(f"{source}: spikes: {bit} of the {what} ends at {level:.4g} of vdd, at no rail, "
                              "so its bridge holds an unknown state")
        number = 2 * number + (1 if level > 0.5 else 0)
    return number


def figures(raw, dut_text, source):
    """analog_spikes, the rising crossings of spike through vdd/2, and count_error, the counter less that count."""
    stop = value(raw, "stop", "end time of the transient", source)
    if stop < STOP * (1 - 1e-9):
        raise EngineError(f"{source}: spikes: the transient stopped at {stop:.6g} s, before its end at {STOP:g} s")

    # Check the register holds the loaded code
    weight = word(raw, WEIGHT_BITS, "weight register", source)
    if weight != CODE:
        raise EngineError(f"{source}: spikes: the weight register reads {weight} at the end, not the loaded "
                          f"code {CODE}")

    # Count the spikes, which a count that is no whole number, too few or past the counter's wrap breaks
    crossings = value(raw, "crossings", "count of rising crossings of spike", source)
    if crossings != round(crossings) or crossings < 0:
        raise EngineError(f"{source}: spikes: the crossing count is {crossings:g}, not a count")
    if crossings < LEAST_SPIKES:
        raise EngineError(f"{source}: spikes: {crossings:g} spikes came in {STOP:g} s, fewer than {LEAST_SPIKES}")
    if crossings >= WRAP:
        raise EngineError(f"{source}: spikes: {crossings:g} spikes came, so the {WRAP}-count counter has wrapped")

    count = word(raw, COUNT_BITS, "spike counter", source)
    return {"analog_spikes": crossings, "count_error": count - crossings}
