"""Membrane charge bench figures."""

from regsyn.char import EngineError
from regsyn.char.figures import printed

SCHEMATIC = "benches/membrane.sch"
DUT = "neuron"

# Nominal threshold
VTH = 1.2

# The ramp stops this far below vth, where the comparator has not tripped at any corner, and the charge of the rest
# is taken from the capacitance over the ramp's last part
MARGIN = 10e-3
END_SPAN = 20e-3

# Ramp from vss to the top over 12 us, 0.1 V/us, then a hold of 2 us in which the current settles to its steady part
START = 1e-6
RAMP = 12e-6
HOLD = 2e-6
STEP = 50e-9

# Plausible capacitance on vmem, around the 0.882 to 1.124 pF of the plate over the corners
LEAST_PF = 0.5
MOST_PF = 2.0

# spike must stay below a tenth of the lowest supply, or the reset has switched on
SPIKE_LIMIT = 0.3

# The steady current through the ramp, the leak mirror's, may carry at most this share of the charge
STEADY_SHARE = 0.05

RAW = ["stop", "ramp_charge", "end_charge", "hold_current", "spike_peak"]
FIGURES = ("charge_pc", "capacitance_pf")


def top():
    return VTH - MARGIN


def voltages(vdd):
    end = START + RAMP
    return {"vdd": vdd, "vth": VTH, "top": round(top(), 9), "start": START, "end": end,
            "end_start": end - RAMP * END_SPAN / top(), "hold_at": end + HOLD / 2, "stop": end + HOLD, "step": STEP}


def value(raw, name, what, source):
    return printed(raw, name, what, source, f"membrane: {', '.join(FIGURES)}")


def figures(raw, dut_text, source):
    """The charge that lifts vmem from vss to vth with the neuron idle, and that charge over vth."""
    stop = value(raw, "stop", "end time of the transient", source)
    if stop < (START + RAMP + HOLD) * (1 - 1e-9):
        raise EngineError(f"{source}: membrane: the transient stopped at {stop:.6g} s, before its end at "
                          f"{START + RAMP + HOLD:g} s")

    # Fail when the reset switched on, which would sink the ramp's current to vss
    peak = value(raw, "spike_peak", "highest spike", source)
    if peak > SPIKE_LIMIT:
        raise EngineError(f"{source}: membrane: spike reached {peak:.4g} V, so the reset switched on during the ramp")

    # Take the steady current out of each window. ngspice gives the current into the source's positive pin,
    # so the charge that the ramp delivers to vmem is the negative of each integral.
    steady = -value(raw, "hold_current", "current into vmem once held", source)
    span = RAMP * END_SPAN / top()
    ramp = -value(raw, "ramp_charge", "charge over the ramp", source) - steady * RAMP
    last = -value(raw, "end_charge", "charge over the ramp's last part", source) - steady * span
    if ramp <= 0 or abs(steady) * RAMP > STEADY_SHARE * ramp:
        raise EngineError(f"{source}: membrane: the ramp delivered {ramp * 1e12:.4g} pC beside a steady "
                          f"{steady * 1e9:.4g} nA, so the charge is not the membrane's")

    # Add the last millivolts below vth at the capacitance of the ramp's last part
    charge = ramp + last / END_SPAN * MARGIN
    capacitance = charge / VTH
    if not LEAST_PF <= capacitance * 1e12 <= MOST_PF:
        raise EngineError(f"{source}: membrane: {charge * 1e12:.4g} pC from vss to vth gives "
                          f"{capacitance * 1e12:.4g} pF, outside {LEAST_PF:g} to {MOST_PF:g} pF")
    return {"charge_pc": charge * 1e12, "capacitance_pf": capacitance * 1e12}
