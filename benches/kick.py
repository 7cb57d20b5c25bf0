"""Reset kick bench figures."""

import math

from regsyn.char import EngineError
from regsyn.char.figures import printed

SCHEMATIC = "benches/kick.sch"
DUT = "neuron"

# Nominal threshold
VTH = 1.2

# The pre pulse and its LSB. A code-15 pulse of 400 ns lifts 1 pF by 0.6 V and the 0.882 pF of ff_hot by 0.68 V,
# so vmem stays at least 0.5 V below vth at every corner. A 1 us pulse would lift it by 1.5 V, past vth.
CODE = 15
UNIT = 100e-9
WIDTH = 400e-9
LSB_CHARGE = UNIT * WIDTH

# The known charge of the calibration run: 1.5 uA over the same 400 ns, 15 LSB
CALIBRATION = 1.5e-6
CALIBRATION_LSB = CALIBRATION * WIDTH / LSB_CHARGE

# The second pulse's delay after the reset ends, the end of each transient and its largest time step
LATER = 5e-6
STOP = 12e-6
STEP = 10e-9

# Windows and runs
WINDOWS = {"after": "the window as the reset ends", "rest": "the window 5 us later"}
RUNS = {"low": "with pre held low", "after": "with the pulse as the reset ends", "rest": "with the pulse 5 us later",
        "calibrate": "with the known charge 5 us later"}

# Plausible capacitance on vmem from the calibration, around the 0.882 to 1.124 pF of Cmem over the corners
LEAST_PF = 0.5
MOST_PF = 2.0

FIGURES = ("charge_difference_lsb", "charge_after_reset_lsb", "charge_at_rest_lsb")

# Bench parameter: a factor on the largest time step, for checking the step
PARAMETERS = {"step_scale": 1.0}


# The window that each run's rise and peak are read in
READ = {"low": ("after", "rest"), "after": ("after",), "rest": ("rest",), "calibrate": ("rest",)}


def raw_names():
    """The printed names that the figures use. A run prints both windows, and the figures read only these."""
    names = ["reset_end"]
    for run, windows in READ.items():
        names += [f"stop_{run}", f"spikes_{run}"]
        names += [f"{window}_rise_{run}" for window in windows]
        names += [f"{window}_peak_{run}" for window in windows if run != "low"]
    return names


RAW = raw_names()


def voltages(vdd, step_scale=1.0):
    if not step_scale > 0:
        raise EngineError(f"kick: step_scale is {step_scale}, not a positive factor")
    return {"vdd": vdd, "vth": VTH, "half": round(vdd / 2, 6), "stop": STOP, "step": STEP * step_scale,
            "later": LATER, "calibration": CALIBRATION}


def value(raw, name, what, source):
    return printed(raw, name, what, source, f"kick: {', '.join(FIGURES)}")


def check_run(raw, run, source):
    """Fail on a run that stopped early or that did not fire exactly the forced spike."""
    where = RUNS[run]
    stop = value(raw, f"stop_{run}", f"end time of the transient {where}", source)
    if stop < STOP * (1 - 1e-9):
        raise EngineError(f"{source}: kick: the transient {where} stopped at {stop:.6g} s, before its end at "
                          f"{STOP:g} s")
    spikes = value(raw, f"spikes_{run}", f"spike count {where}", source)
    if spikes != 1:
        raise EngineError(f"{source}: kick: {spikes:g} spikes came {where}, not the one forced spike")


def check_peak(raw, window, run, source):
    """Fail when vmem reached vth in a window, where the comparator would no longer be idle."""
    peak = value(raw, f"{window}_peak_{run}", f"highest vmem in {WINDOWS[window]} {RUNS[run]}", source)
    if peak >= VTH:
        raise EngineError(f"{source}: kick: vmem reached {peak:.4g} V in {WINDOWS[window]} {RUNS[run]}, not below "
                          f"vth of {VTH:g} V")


def rise(raw, window, run, source):
    return value(raw, f"{window}_rise_{run}", f"rise of vmem over {WINDOWS[window]} {RUNS[run]}", source)


def figures(raw, dut_text, source):
    """The charge of a code-15 pulse as the reset ends less that of the same pulse 5 us later, and both, in LSB."""
    for run in RUNS:
        check_run(raw, run, source)

    # Check that the windows fall after the forced spike and before the transient ends
    reset_end = value(raw, "reset_end", "end of the reset", source)
    if not 1e-6 < reset_end < STOP - LATER - 3e-6:
        raise EngineError(f"{source}: kick: the reset ends at {reset_end:.6g} s, outside 1 us to "
                          f"{(STOP - LATER - 3e-6) * 1e6:g} us, where both windows fit the transient")
    for window, run in (("after", "after"), ("rest", "rest"), ("rest", "calibrate")):
        check_peak(raw, window, run, source)

    # Scale vmem's rise to charge by the known charge's rise, each less the same window with pre low
    known = rise(raw, "rest", "calibrate", source) - rise(raw, "rest", "low", source)
    capacitance = CALIBRATION * WIDTH / known * 1e12 if known > 0 else math.inf
    if not LEAST_PF <= capacitance <= MOST_PF:
        raise EngineError(f"{source}: kick: the known charge of {CALIBRATION * WIDTH * 1e15:g} fC lifted vmem by "
                          f"{known * 1e3:.4g} mV, which gives no capacitance from {LEAST_PF:g} to {MOST_PF:g} pF")
    after = CALIBRATION_LSB * (rise(raw, "after", "after", source) - rise(raw, "after", "low", source)) / known
    rest = CALIBRATION_LSB * (rise(raw, "rest", "rest", source) - rise(raw, "rest", "low", source)) / known
    for name, charge in (("charge_after_reset_lsb", after), ("charge_at_rest_lsb", rest)):
        if charge <= 0:
            raise EngineError(f"{source}: kick: {name}: the pulse delivered {charge:.4g} LSB, no charge into vmem")
    return {"charge_difference_lsb": after - rest, "charge_after_reset_lsb": after, "charge_at_rest_lsb": rest}
