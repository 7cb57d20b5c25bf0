"""Weight DAC bench figures."""

import math

from regsyn.char import EngineError

SCHEMATIC = "benches/dac.sch"
DUT = "neuron"
CODES = range(16)
RAW = [f"i{code:02d}" for code in CODES]

# Hold vmem in the middle of the membrane's range and feed the nominal leak unless a run gives others.
PARAMETERS = {"vmem": 0.6, "ileak_na": 1.0}


def voltages(vdd, vmem, ileak_na):
    # Pass the leak current in A through the same substitution as the voltages.
    return {"vdd": vdd, "vmem": vmem, "ileak": ileak_na * 1e-9}


def figures(raw, dut_text, source):
    """DNL and INL of each code against the endpoint fit, LSB = (I15 - I0) / 15, and each code's current."""

    # Check every code's current
    currents = []
    for code, name in zip(CODES, RAW):
        value = raw.get(name)
        if value is None:
            raise EngineError(f"{source}: dac: the bench printed no current for code {code} ({name})")
        if not math.isfinite(value):
            raise EngineError(f"{source}: dac: the current of code {code} is {value}")

        # Check the sign from code 1 on. Code 0 turns on no unit, so its current is the leak mirror's
        # ileak and the leakage of the drains on vmem, drawn from vmem.
        if code > 0 and value < 0:
            raise EngineError(f"{source}: dac: code {code} draws {-value:.4g} A from vmem instead of delivering it")
        currents.append(value)

    # Fit the endpoints
    lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
    if not lsb > 0:
        raise EngineError(f"{source}: dac: the LSB is {lsb:.4g} A, not positive, as code 15 delivers "
                          f"{currents[-1]:.4g} A and code 0 {currents[0]:.4g} A")

    # Compare each step and each code with the fit
    dnl = {code: (currents[code] - currents[code - 1]) / lsb - 1 for code in CODES[1:]}
    inl = {code: (currents[code] - currents[0]) / lsb - code for code in CODES[1:-1]}
    figures = {f"dnl_c{code:02d}": value for code, value in dnl.items()}
    figures.update({f"inl_c{code:02d}": value for code, value in inl.items()})
    figures["dnl_abs_max"] = max(abs(value) for value in dnl.values())
    figures["inl_abs_max"] = max(abs(value) for value in inl.values())
    figures["lsb_na"] = lsb * 1e9

    # Print each code's current into vmem for the datasheet. Code 0 reads the leak mirror's draw, near -1 nA.
    figures.update({f"current_c{code:02d}_na": currents[code] * 1e9 for code in CODES})
    return figures
