"""Threshold comparator bench figures."""

import math

from regsyn.char import EngineError

SCHEMATIC = "benches/comparator.sch"
DUT = "comparator"
RAW = ["vth", "trip_up", "trip_down", "t_cross", "t_fall", "t_back", "t_rise"]
PARAMETERS = {"vth": 1.2}

# Sweep vmem 150 mV either side of vth and ramp it to 300 mV above.
SWEEP = 0.15
OVERDRIVE = 0.3

# The comparator has no hysteresis, so trips further apart than this mean a broken bench.
TRIP_GAP_MV = 10.0

# What a missing raw value means, by figure
MISSING = {
    "vth": ("offset_mv", "the bench printed no vth"),
    "trip_up": ("offset_mv", "the upward sweep of vmem never tripped"),
    "trip_down": ("offset_mv", "the downward sweep of vmem never tripped"),
    "t_cross": ("delay_ns", "vmem never crossed vth"),
    "t_fall": ("delay_ns", "out never fell through vdd/2"),
    "t_back": ("restore_ns", "vmem never stepped back through vth"),
    "t_rise": ("restore_ns", "out never rose back through vdd/2"),
}


def voltages(vdd, vth):
    return {"vdd": vdd, "vth": vth, "half": round(vdd / 2, 6), "sweep_low": round(vth - SWEEP, 6),
            "sweep_high": round(vth + SWEEP, 6), "ramp_top": round(vth + OVERDRIVE, 6)}


def figures(raw, dut_text, source):
    """offset_mv from the mean of the two trips, delay_ns and restore_ns from the transient."""

    # Name the figure a missing value breaks
    for name, (figure, meaning) in MISSING.items():
        value = raw.get(name)
        if value is None or not math.isfinite(value):
            raise EngineError(f"{source}: {figure}: {meaning} (no {name})")

    # Check the trips agree
    gap = abs(raw["trip_up"] - raw["trip_down"]) * 1e3

    # Round away the float error of the subtraction, so that a gap of exactly 10 mV passes.
    if round(gap, 6) > TRIP_GAP_MV:
        raise EngineError(f"{source}: offset_mv: the up and down trips differ by {gap:.3f} mV, more than "
                          f"{TRIP_GAP_MV:g} mV; the comparator has no hysteresis, so the bench is broken")
    offset = ((raw["trip_up"] + raw["trip_down"]) / 2 - raw["vth"]) * 1e3

    # Take the times from vmem's crossings
    delay = (raw["t_fall"] - raw["t_cross"]) * 1e9
    if delay < 0:
        raise EngineError(f"{source}: delay_ns: out fell through vdd/2 {-delay:.3f} ns before vmem crossed vth")
    restore = (raw["t_rise"] - raw["t_back"]) * 1e9
    if restore < 0:
        raise EngineError(f"{source}: restore_ns: out rose through vdd/2 {-restore:.3f} ns before vmem stepped back")
    return {"offset_mv": offset, "delay_ns": delay, "restore_ns": restore}
