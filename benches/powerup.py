"""Power-up bench figures."""

from regsyn.char import EngineError
from regsyn.char.figures import printed, train_period

SCHEMATIC = "benches/powerup.sch"
DUT = "neuron"

# Nominal threshold, ramped with vdd
VTH = 1.2

# Each case's input into vmem in uA, and the end of its ramp. The dc case holds every supply from the operating point
# on, so its ramp ends at time 0.
LEVELS = {"10na": 0.01, "1ua": 1.0, "1ua_dc": 1.0}
RAMPS = {"10na": 10e-6, "1ua": 10e-6, "1ua_dc": 0.0}
CASES = list(LEVELS)

# Spikes that must follow the first, for the steady period
LEAST_AFTER = {"10na": 2, "1ua": 5, "1ua_dc": 5}

# Length of each transient: the ramp, then room for a first spike at 1.5 periods and the spikes after it, with
# half a period spare, at a longest period of 200 us at 10 nA and 2.5 us at 1 uA
STOPS = {"10na": 810e-6, "1ua": 28e-6, "1ua_dc": 18e-6}

# Largest time step of each transient
STEPS = {"10na": 1e-6, "1ua": 20e-9, "1ua_dc": 20e-9}

# The reset is read only once vdd passes 1.0 V. Below about one thick-oxide threshold every logic node sits within
# millivolts of vss and of vdd/2, so a crossing there means nothing.
FLOOR = 1.0

# Each bench source gives its current while its supply stands at least 0.15 V above the node it feeds, and its
# current falls to nothing over a knee of 30 mV below that, as a PMOS source's output does. This keeps the ramping
# supplies from forcing ibias or vmem above them.
HEADROOM = 0.15
KNEE = 0.03

# A bench source gives vmem 68 aC at 10 ns, sqrt(kT C) at 27 C on the 1.13 pF of vmem, one sigma of its thermal
# noise. With 1 uA present at the operating point the neuron starts on an equilibrium that its loop leaves by its
# own gain, and without this kick the time it took followed the time step alone: 0.16, 0.34 and 4.9 us at largest
# steps of 5, 20 and 100 ns at tt.
NOISE_CHARGE = 68e-18
NOISE_PEAK = 2 * NOISE_CHARGE / 2e-9

# Bench parameter: a factor on every largest time step, for checking the step
PARAMETERS = {"step_scale": 1.0}

# Values each case prints, and those it prints only when the release or the spikes came
RAW = ["half"] + [f"{key}_{case}" for case in CASES for key in ("stop", "spikes", "vmem_end", "spike_end")]
OPTIONAL = [f"{key}_{case}" for case in CASES for key in ("release", "first", "last")]


def voltages(vdd, step_scale=1.0):
    if not step_scale > 0:
        raise EngineError(f"powerup: step_scale is {step_scale}, not a positive factor")
    values = {"vdd": vdd, "vth": VTH, "half": round(vdd / 2, 6), "floor": FLOOR, "headroom": HEADROOM, "knee": KNEE,
              "noise_peak": NOISE_PEAK}
    for case in CASES:
        values.update({f"stop_{case}": STOPS[case], f"step_{case}": STEPS[case] * step_scale,
                       f"level_{case}": LEVELS[case], f"ramp_{case}": RAMPS[case]})
    return values


def value(raw, name, what, source):
    return printed(raw, name, what, source, "powerup")


def case_figures(raw, case, source):
    """The first spike after the ramp in steady periods and in us, the steady period, the first release of the reset
    and the spikes after the first, for one case."""
    ramp, where = RAMPS[case], f"at {case}"

    # Tell a neuron that never fires from one whose spike stays high
    if value(raw, f"spikes_{case}", f"spike count {where}", source) == 0:
        end = value(raw, f"stop_{case}", f"end time of the transient {where}", source)
        level = value(raw, f"spike_end_{case}", f"spike at the end of the run {where}", source)
        half = value(raw, "half", "half of vdd", source)
        state = "spike stays high" if level > half else "the neuron never fires"
        raise EngineError(f"{source}: powerup: no spike rose after the ramp {where} in {end - ramp:.6g} s: "
                          f"{state}, at {level:.4g} V as the run ends")

    # Take the steady period from the spikes after the first, as the rate bench does
    names = {key: f"{key}_{case}" for key in ("stop", "spikes", "first", "last")}
    period = train_period(raw, names, STOPS[case], LEAST_AFTER[case] + 1, where, source, "powerup")
    first = value(raw, names["first"], f"first spike time {where}", source)
    if first < ramp:
        raise EngineError(f"{source}: powerup: the first spike {where} comes at {first:.6g} s, before the ramp's end "
                          f"at {ramp:g} s")

    # Read the first release of the reset
    release = value(raw, f"release_{case}", f"time the reset first releases vmem {where}", source)
    if not 0 <= release <= STOPS[case]:
        raise EngineError(f"{source}: powerup: the reset first releases vmem at {release:.6g} s {where}, not "
                          f"within the run")
    vmem = value(raw, f"vmem_end_{case}", f"vmem as the ramp ends {where}", source)
    return {f"first_spike_periods_{case}": (first - ramp) / period,
            f"first_spike_us_{case}": (first - ramp) * 1e6,
            f"period_us_{case}": period * 1e6,
            f"release_us_{case}": release * 1e6,
            f"spikes_after_{case}": raw[names["spikes"]] - 1,
            f"vmem_ramp_end_{case}": vmem}


def figures(raw, dut_text, source):
    """Each case's figures, and first_spike_periods, the latest first spike over the cases, for the binding row."""
    found = {}
    for case in CASES:
        found.update(case_figures(raw, case, source))
    found["first_spike_periods"] = max(found[f"first_spike_periods_{case}"] for case in CASES)
    return found
