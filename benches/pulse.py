"""Pulse charge bench figures."""

import math

from regsyn.char import EngineError

SCHEMATIC = "benches/pulse.sch"
DUT = "synapse"

# Cases: out held at 0.1 V and 1.1 V, codes 1, 8 and 15
LEVELS = {"v01": 0.1, "v11": 1.1}
CODES = (1, 8, 15)
CASES = [f"{level}_c{code:02d}" for level in LEVELS for code in CODES]
RAW = [f"q_{case}" for case in CASES]

# One LSB of charge: a 100 nA unit for the 1 us pulse
UNIT = 100e-9
WIDTH = 1e-6
LSB_CHARGE = UNIT * WIDTH


def voltages(vdd):
    return {"vdd": vdd}


def figures(raw, dut_text, source):
    """Each case's charge error in LSB against code x 100 nA x 1 us, and the error of largest magnitude."""
    errors = {}
    for case in CASES:
        name = f"q_{case}"
        level, code = case.split("_c")
        where = f"code {int(code)} with out at {LEVELS[level]:g} V"
        charge = raw.get(name)
        if charge is None:
            raise EngineError(f"{source}: pulse: the bench printed no charge for {where} ({name})")
        if not math.isfinite(charge):
            raise EngineError(f"{source}: pulse: the charge for {where} is {charge}")
        errors[case] = (charge - int(code) * LSB_CHARGE) / LSB_CHARGE

    # Keep the sign of the largest error
    figures = {"charge_error_lsb": max(errors.values(), key=abs)}
    figures.update({f"charge_error_lsb_{case}": value for case, value in errors.items()})
    return figures
