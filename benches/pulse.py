"""Pulse charge bench figures."""

import math

from regsyn.char import EngineError

SCHEMATIC = "benches/pulse.sch"
DUT = "neuron"

# Cases: vmem held at 0.1 V and 1.1 V, codes 1, 8 and 15. A study may hold vmem at 0.6 V too.
LEVELS = {"v01": 0.1, "v06": 0.6, "v11": 1.1}
CODES = (1, 8, 15)
CASES = [f"{level}_c{code:02d}" for level in ("v01", "v11") for code in CODES]

# Windows: the first pulse from idle, and the second pulse in steady operation, each run with
# the pulses and with pre held low
WINDOWS = {"first": "the first pulse", "second": "the second pulse"}
RUNS = {"pulse": "with the pulses", "low": "with pre held low"}


# End of each transient, past the second window's end at 20.5 us
STOP = 20.5e-6


def raw_names(cases):
    """The printed names that a run of these cases gives."""
    names = [f"{window}_{run}_{case}" for window in WINDOWS for run in RUNS for case in cases]
    return names + [f"stop_{run}_{case}" for run in RUNS for case in cases]


RAW = raw_names(CASES)

# One LSB of charge: a 100 nA unit for the 1 us pulse
UNIT = 100e-9
WIDTH = 1e-6
LSB_CHARGE = UNIT * WIDTH


# Feed the nominal leak unless a run gives another.
PARAMETERS = {"ileak_na": 1.0}


def voltages(vdd, ileak_na):
    # Pass the leak current in A through the same substitution as the voltages.
    return {"vdd": vdd, "ileak": ileak_na * 1e-9}


def case_parts(case, source):
    """The level name and the code of a case such as v01_c15."""
    level, _, code = case.partition("_c")
    if level not in LEVELS or not code.isdigit() or int(code) not in CODES:
        raise EngineError(f"{source}: pulse: {case!r} is no case of the bench (levels {', '.join(LEVELS)}, "
                          f"codes {', '.join(str(code) for code in CODES)})")
    return level, int(code)


def charge(raw, window, run, case, source):
    """One printed charge, checked."""
    name = f"{window}_{run}_{case}"
    level, code = case_parts(case, source)
    where = f"{WINDOWS[window]}, code {code} with vmem at {LEVELS[level]:g} V {RUNS[run]}"
    value = raw.get(name)
    if value is None:
        raise EngineError(f"{source}: pulse: the bench printed no charge for {where} ({name})")
    if not math.isfinite(value):
        raise EngineError(f"{source}: pulse: the charge for {where} is {value}")
    return value


def check_stops(raw, source, cases):
    """Fail when a transient stopped before the end of the second window, which ngspice would integrate short."""
    for case in cases:
        level, code = case_parts(case, source)
        for run in RUNS:
            name = f"stop_{run}_{case}"
            value = raw.get(name)
            if value is None or not math.isfinite(value):
                raise EngineError(f"{source}: pulse: the bench printed no end time for code {code} with vmem at "
                                  f"{LEVELS[level]:g} V {RUNS[run]} ({name})")
            if value < STOP * (1 - 1e-9):
                raise EngineError(f"{source}: pulse: the transient for code {code} with vmem at {LEVELS[level]:g} V "
                                  f"{RUNS[run]} stopped at {value:.4g} s, before the window ends at {STOP:g} s")


def errors(raw, window, source, cases=CASES):
    """Each case's charge in a window, less the window with pre held low, against code x 100 nA x 1 us, in LSB."""
    if not cases:
        raise EngineError(f"{source}: pulse: no case to judge")
    found = {}
    for case in cases:
        _, code = case_parts(case, source)
        pulsed = charge(raw, window, "pulse", case, source) - charge(raw, window, "low", case, source)
        found[case] = (pulsed - code * LSB_CHARGE) / LSB_CHARGE
    return found


def figures(raw, dut_text, source, cases=CASES):
    """The error of largest magnitude, with its sign, in steady operation and from idle, and each case's error."""
    check_stops(raw, source, cases)
    steady = errors(raw, "second", source, cases)
    first = errors(raw, "first", source, cases)
    figures = {"charge_error_lsb": max(steady.values(), key=abs),
               "first_charge_error_lsb": max(first.values(), key=abs)}
    figures.update({f"charge_error_lsb_{case}": value for case, value in steady.items()})
    figures.update({f"first_charge_error_lsb_{case}": value for case, value in first.items()})
    return figures
