"""Power-up bench figures."""

from regsyn.char import EngineError
from regsyn.char.figures import printed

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
    ramp = RAMPS[case]

    # Check the run's end
    end = value(raw, f"stop_{case}", f"end time of the transient at {case}", source)
    if end < STOPS[case] * (1 - 1e-9):
        raise EngineError(f"{source}: powerup: the transient at {case} stopped at {end:.6g} s, before its end at "
                          f"{STOPS[case]:g} s")

    # Tell a neuron that never fires from one whose spike stays high
    spikes = value(raw, f"spikes_{case}", f"spike count at {case}", source)
    if spikes != round(spikes) or spikes < 0:
        raise EngineError(f"{source}: powerup: the spike count at {case} is {spikes:g}, not a whole number")
    if spikes == 0:
        level = value(raw, f"spike_end_{case}", f"spike at the end of the run at {case}", source)
        half = value(raw, "half", "half of vdd", source)
        state = "spike stays high" if level > half else "the neuron never fires"
        raise EngineError(f"{source}: powerup: no spike rose after the ramp at {case} in {end - ramp:.6g} s: "
                          f"{state}, at {level:.4g} V as the run ends")
    after = int(spikes) - 1
    if after < LEAST_AFTER[case]:
        raise EngineError(f"{source}: powerup: {after} spikes followed the first at {case}, fewer than "
                          f"{LEAST_AFTER[case]}, so the neuron stopped firing or the run is too short for a period")

    # Take the steady period from the spikes after the first
    first = value(raw, f"first_{case}", f"first spike time at {case}", source)
    last = value(raw, f"last_{case}", f"last spike time at {case}", source)
    if not ramp <= first < last <= end:
        raise EngineError(f"{source}: powerup: the spikes at {case} run from {first:.6g} s to {last:.6g} s, which is "
                          f"no span between the ramp's end at {ramp:g} s and the run's end")
    period = (last - first) / after

    # Read the first release of the reset
    release = value(raw, f"release_{case}", f"time the reset first releases vmem at {case}", source)
    if not 0 <= release <= end:
        raise EngineError(f"{source}: powerup: the reset first releases vmem at {release:.6g} s at {case}, not "
                          f"within the run")
    vmem = value(raw, f"vmem_end_{case}", f"vmem as the ramp ends at {case}", source)
    return {f"first_spike_periods_{case}": (first - ramp) / period,
            f"first_spike_us_{case}": (first - ramp) * 1e6,
            f"period_us_{case}": period * 1e6,
            f"release_us_{case}": release * 1e6,
            f"spikes_after_{case}": float(after),
            f"vmem_ramp_end_{case}": vmem}


def figures(raw, dut_text, source):
    """Each case's figures, and first_spike_periods, the latest first spike over the cases, for the binding row."""
    found = {}
    for case in CASES:
        found.update(case_figures(raw, case, source))
    found["first_spike_periods"] = max(found[f"first_spike_periods_{case}"] for case in CASES)
    return found
