"""Model against neuron bench figures."""

from regsyn.char.figures import train_period

SCHEMATIC = "benches/model.sch"
DUT = "neuron"

# The compiled model and the wrapper that places it through the neuron's DUT symbol
LIBRARIES = ["build/va/neuron.osdi"]
SUBCIRCUITS = ["va/neuron_model.spice"]

# Nominal threshold
VTH = 1.2

# Input currents stepped into vmem, by case
CURRENTS = {"10na": 10e-9, "32na": 31.6e-9, "100na": 100e-9, "316na": 316e-9, "1ua": 1e-6}

# Length of each transient. Each holds the step at 1 us and seven periods at ss_cold, where the period is longest,
# with 6 % or more to spare, and the figure code asks for seven spikes. Every spike of the extracted neuron costs a few
# hundred time points, so a longer run costs CI time.
STOPS = {"10na": 1.29e-3, "32na": 390e-6, "100na": 125e-6, "316na": 43e-6, "1ua": 17.7e-6}

# Largest time step of each transient
STEPS = {"10na": 1e-6, "32na": 300e-9, "100na": 100e-9, "316na": 40e-9, "1ua": 20e-9}

# Spikes needed in each train: the first from rest and six periods after it
LEAST_SPIKES = 7

# The two trains of each run
SIDES = ("neuron", "model")


def raw_names():
    """The printed names of a run."""
    names = []
    for case in CURRENTS:
        names.append(f"stop_{case}")
        names += [f"{key}_{side}_{case}" for side in SIDES for key in ("spikes", "first", "last")]
    return names


RAW = raw_names()


def voltages(vdd):
    values = {"vdd": vdd, "vth": VTH, "half": round(vdd / 2, 6)}
    values.update({f"current_{case}": current for case, current in CURRENTS.items()})
    values.update({f"stop_{case}": stop for case, stop in STOPS.items()})
    values.update({f"step_{case}": step for case, step in STEPS.items()})
    return values


def period(raw, side, case, source):
    """The mean period of one side's spikes after the first, in s."""
    names = {"stop": f"stop_{case}", "spikes": f"spikes_{side}_{case}", "first": f"first_{side}_{case}",
             "last": f"last_{side}_{case}"}
    return train_period(raw, names, STOPS[case], LEAST_SPIKES, f"of the {side} at {case}", source, "model")


def figures(raw, dut_text, source):
    """Each case's rate error of the model against the extracted neuron in %, and both rates."""
    figures = {}
    for case in CURRENTS:
        neuron = 1 / period(raw, "neuron", case, source)
        model = 1 / period(raw, "model", case, source)
        figures[f"rate_error_pct_{case}"] = (model - neuron) / neuron * 100
        figures[f"rate_neuron_{case}_khz"] = neuron * 1e-3
        figures[f"rate_model_{case}_khz"] = model * 1e-3
    return figures
