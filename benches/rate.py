"""Firing rate bench figures."""

import math

from regsyn.char import EngineError
from regsyn.char.figures import printed, train_period

SCHEMATIC = "benches/rate.sch"
DUT = "neuron"

# Nominal threshold
VTH = 1.2

# Input currents stepped into vmem, by case
CURRENTS = {"10na": 10e-9, "100na": 100e-9, "1ua": 1e-6}

# Length of each transient. Each gives at least eight spikes at ss_cold, where Cmem is 1.124 pF and the period is
# longest, and the figure code asks for seven.
STOPS = {"10na": 1.45e-3, "100na": 140e-6, "1ua": 18e-6}

# Largest time step of each transient
STEPS = {"10na": 1e-6, "100na": 100e-9, "1ua": 20e-9}

# Spikes needed: the first from rest and six periods after it
LEAST_SPIKES = 7

# Bench parameter: a factor on every largest time step, for checking the step
PARAMETERS = {"step_scale": 1.0}


def raw_names():
    """The printed names of a run."""
    names = []
    for case in CURRENTS:
        names += [f"stop_{case}", f"spikes_{case}", f"first_{case}", f"last_{case}"]
    return names + ["pulses_1ua", "width_1ua", "supply_1ua"]


RAW = raw_names()


def voltages(vdd, step_scale=1.0):
    if not step_scale > 0:
        raise EngineError(f"rate: step_scale is {step_scale}, not a positive factor")
    values = {"vdd": vdd, "vth": VTH, "half": round(vdd / 2, 6)}
    values.update({f"stop_{case}": stop for case, stop in STOPS.items()})
    values.update({f"step_{case}": STEPS[case] * step_scale for case in CURRENTS})
    return values


def value(raw, name, what, source):
    return printed(raw, name, what, source, "rate")


def period(raw, case, source):
    """The mean period of the spikes after the first, in s, after checking the run's end and its spike count."""
    names = {key: f"{key}_{case}" for key in ("stop", "spikes", "first", "last")}
    return train_period(raw, names, STOPS[case], LEAST_SPIKES, f"at {case}", source, "rate")


def refractory_ns(raw, periods, source):
    """The mean width of the whole reset pulses of the 1 uA run at vdd/2, in ns."""
    pulses = value(raw, "pulses_1ua", "count of whole reset pulses at 1ua", source)
    if pulses < 1 or pulses != round(pulses):
        raise EngineError(f"{source}: rate: refractory_ns: {pulses:g} whole reset pulses came at 1ua")
    width = value(raw, "width_1ua", "mean reset width at 1ua", source)
    if not 0 < width < periods["1ua"]:
        raise EngineError(f"{source}: rate: refractory_ns: the mean reset width at 1ua is {width:.6g} s, not "
                          f"between 0 and the period of {periods['1ua']:.6g} s")
    return width * 1e9


def supply_current_ua(raw, source):
    """The mean vdd current of the 1 uA run over its whole periods, in uA."""
    current = value(raw, "supply_1ua", "mean vdd current at 1ua", source)
    if not current > 0:
        raise EngineError(f"{source}: rate: supply_current_1ua_ua: the mean vdd current at 1ua is {current:.6g} A, "
                          f"not positive into vdd")
    return current * 1e6


def slope(rates, low, high, source):
    """The log-log slope of the rate between two cases."""
    found = math.log10(rates[high] / rates[low]) / math.log10(CURRENTS[high] / CURRENTS[low])
    if found <= 0:
        raise EngineError(f"{source}: rate: slope_{low}_{high}: the rate is {rates[low] * 1e-3:.6g} kHz at {low} "
                          f"and {rates[high] * 1e-3:.6g} kHz at {high}, so it does not rise with the input")
    return found


def figures(raw, dut_text, source):
    """The log-log slopes of the rate over both decades, the reset width, the rate at each current, and the vdd
    current while the neuron fires at 1 uA."""
    periods = {case: period(raw, case, source) for case in CURRENTS}
    rates = {case: 1 / periods[case] for case in CURRENTS}
    figures = {"slope_10na_100na": slope(rates, "10na", "100na", source),
               "slope_100na_1ua": slope(rates, "100na", "1ua", source),
               "refractory_ns": refractory_ns(raw, periods, source),
               "supply_current_1ua_ua": supply_current_ua(raw, source)}
    figures.update({f"rate_{case}_khz": rate * 1e-3 for case, rate in rates.items()})
    return figures
