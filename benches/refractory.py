"""Refractory bench figures."""

import math

from regsyn.char import EngineError

SCHEMATIC = "benches/refractory.sch"
DUT = "refractory"

# Threshold of the neuron. The bench precharges vmem 0.5 V above it and holds vmem at 0.6 V for the leak.
VTH = 1.2
PRECHARGE = VTH + 0.5
HOLD = 0.6

# End of the transient, and the 1 nA pushed into ileak
STOP = 3e-6
ILEAK = 1e-9

# Figures read from the transient, which a run that stopped early breaks
TRANSIENT = ("refractory_ns", "reset_residue_mv", "spike_rise_ns", "spike_fall_ns", "boost_restore_ns", "boost_ua",
             "load_ua", "vbp_kick_mv")

# What a missing raw value means, and the figures it breaks
MISSING = {
    "stop": (TRANSIENT, "the bench printed no end time of the transient"),
    "spike_rise_start": (("spike_rise_ns",), "spike never rose through 10 % of vdd"),
    "spike_rise_end": (("spike_rise_ns",), "spike never rose through 90 % of vdd"),
    "spike_fall_start": (("spike_fall_ns",), "spike never fell through 90 % of vdd"),
    "spike_fall": (("refractory_ns",), "spike never fell through vdd/2"),
    "spike_fall_end": (("spike_fall_ns",), "spike never fell through 10 % of vdd"),
    "residue": (("reset_residue_mv",), "the bench printed no vmem 20 ns after spike fell"),
    "release": (("boost_restore_ns",), "the pull-down's gate never fell through vdd/2"),
    "cout_rise": (("refractory_ns", "boost_restore_ns"), "cout never rose through vdd/2"),
    "pull_current": (("boost_ua",), "the bench printed no pull-down current while cout was held low"),
    "load_current": (("boost_ua", "load_ua"), "the bench printed no load current while cout was held low"),
    "vbp_rise": (("vbp_kick_mv",), "the bench printed no largest rise of vbp"),
    "vbp_fall": (("vbp_kick_mv",), "the bench printed no largest fall of vbp"),
    "hold_current": (("leak_ratio",), "the bench printed no current out of vmem at the hold point"),
    "leak_current": (("leak_ratio",), "the bench printed no ileak current at the hold point"),
    "ivdd": (("ivdd_idle_na",), "the bench printed no vdd current at the operating point"),
}
RAW = list(MISSING)


def voltages(vdd):
    return {"vdd": vdd, "half": round(vdd / 2, 6), "low": round(vdd * 0.1, 6), "high": round(vdd * 0.9, 6),
            "precharge": PRECHARGE, "hold": HOLD}


def check_raw(raw, source):
    """Fail on a raw value that is missing or not finite, naming every figure it breaks."""
    for name, (broken, meaning) in MISSING.items():
        value = raw.get(name)
        if value is None:
            raise EngineError(f"{source}: {', '.join(broken)}: {meaning} (no {name})")
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise EngineError(f"{source}: {', '.join(broken)}: {name} is {value!r}, not a finite number")


def interval_ns(figure, end, start, what, source):
    """A time from start to end in ns, failing naming the figure when it comes out negative."""
    value = (end - start) * 1e9
    if value < 0:
        raise EngineError(f"{source}: {figure}: {what} comes out at {value:.4g} ns, negative")
    return value


def figures(raw, dut_text, source):
    """The reset's timing at spike, the restore of cout, vbp's kick, the leak ratio and the idle vdd current."""
    check_raw(raw, source)

    # Check the transient reached its end
    if raw["stop"] < STOP * (1 - 1e-9):
        raise EngineError(f"{source}: {', '.join(TRANSIENT)}: the transient stopped at {raw['stop']:.6g} s, "
                          f"before its end at {STOP:g} s")

    # Reset width and edges, read at spike
    refractory = interval_ns("refractory_ns", raw["spike_fall"], raw["cout_rise"],
                             "spike falling through vdd/2 less cout rising through vdd/2", source)
    rise = interval_ns("spike_rise_ns", raw["spike_rise_end"], raw["spike_rise_start"],
                       "spike's first rise from 10 to 90 % of vdd", source)
    fall = interval_ns("spike_fall_ns", raw["spike_fall_end"], raw["spike_fall_start"],
                       "spike's first fall from 90 to 10 % of vdd", source)

    # Restore of cout after the pull-down lets go
    restore = interval_ns("boost_restore_ns", raw["cout_rise"], raw["release"],
                          "cout rising through vdd/2 less the pull-down's release", source)

    # Currents while cout is held low. The load is a bench source, so a load that delivers nothing means a broken bench.
    if raw["load_current"] <= 0:
        raise EngineError(f"{source}: load_ua, boost_ua: the bench's load delivered {raw['load_current']:.4g} A "
                          "into cout, not a positive current")
    boost = (raw["pull_current"] - raw["load_current"]) * 1e6

    # Take the larger of vbp's rise and fall
    kick = max(abs(raw["vbp_rise"]), abs(raw["vbp_fall"])) * 1e3

    # Leak at the hold point, over the current into ileak
    if raw["leak_current"] <= 0:
        raise EngineError(f"{source}: leak_ratio: {raw['leak_current']:.4g} A flowed into ileak, "
                          f"not the {ILEAK:g} A the bench pushes in")
    leak_ratio = raw["hold_current"] / raw["leak_current"]

    # Idle current, positive into the vdd pin
    if raw["ivdd"] < 0:
        raise EngineError(f"{source}: ivdd_idle_na: {-raw['ivdd']:.4g} A flows out of the vdd pin at the "
                          "operating point")

    return {"refractory_ns": refractory, "reset_residue_mv": raw["residue"] * 1e3, "spike_rise_ns": rise,
            "spike_fall_ns": fall, "boost_restore_ns": restore, "boost_ua": boost,
            "load_ua": raw["load_current"] * 1e6, "leak_ratio": leak_ratio, "vbp_kick_mv": kick,
            "ivdd_idle_na": raw["ivdd"] * 1e9}
