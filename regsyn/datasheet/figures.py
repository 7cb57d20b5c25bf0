"""Datasheet figures."""

import math
import statistics

from regsyn.datasheet import DatasheetError


def margin(value, least=None, most=None):
    """The distance of a value inside its limits to the nearer one, over that limit's size, in percent, as
    (margin, True); negative outside. A limit of zero has no size, so a row with one gets the distance to its nearer
    limit itself, as (distance, False)."""
    found = []
    if least is not None:
        found.append((value - least, least))
    if most is not None:
        found.append((most - value, most))
    if not found:
        raise DatasheetError("a margin needs a limit")

    # Give the distance itself when either limit is zero, so that no relative margin is weighed against it
    if any(limit == 0 for _, limit in found):
        return min(distance for distance, _ in found), False
    distance, limit = min(found, key=lambda item: item[0] / abs(item[1]))
    return 100 * distance / abs(limit), True


def worst(values, least=None, most=None):
    """The value with the least margin to its limits; with no limit, none is worst."""
    if not values:
        raise DatasheetError("no value to pick the worst of")
    if least is None and most is None:
        raise DatasheetError("a worst value needs a limit")

    def key(value):
        distances = ([value - least] if least is not None else []) + ([most - value] if most is not None else [])
        return min(distances)
    return min(values, key=key)


def spread(values):
    """Mean and sample sigma of a list of at least two values."""
    if len(values) < 2:
        raise DatasheetError(f"a sigma needs two values or more, not {len(values)}")
    return statistics.fmean(values), statistics.stdev(values)


def weight_resolution(currents, width=3.0):
    """Usable weight resolution across neurons from each code's current in every sampled neuron.

    currents holds one list of currents a code, in code order, each over the same neurons. A step from one code to
    the next is resolved when the band of mean plus and minus width sigma of the lower code stays below that of the
    upper code. Returns the resolved steps, the levels they give (one more), the bits (log2 of the levels), each
    step's gap between the bands and its separation in sigma, (mean difference) / (sum of the two sigmas), and the
    step of least separation.
    """
    if len(currents) < 2:
        raise DatasheetError(f"a resolution needs two codes or more, not {len(currents)}")
    counts = {len(code) for code in currents}
    if len(counts) != 1:
        raise DatasheetError(f"the codes hold different numbers of neurons: {sorted(counts)}")
    bands = [spread(code) for code in currents]
    steps = []
    for code, ((low_mean, low_sigma), (high_mean, high_sigma)) in enumerate(zip(bands, bands[1:]), 1):
        gap = (high_mean - width * high_sigma) - (low_mean + width * low_sigma)
        total = low_sigma + high_sigma
        separation = (high_mean - low_mean) / total if total > 0 else math.inf
        steps.append({"code": code, "gap": gap, "separation": separation, "resolved": gap > 0})
    resolved = sum(step["resolved"] for step in steps)
    return {"bands": bands, "steps": steps, "resolved": resolved, "levels": resolved + 1,
            "bits": math.log2(resolved + 1), "least": min(steps, key=lambda step: step["separation"])}


def energy_per_spike(vdd, supply_current, rate):
    """Energy drawn from vdd a spike, vdd times the mean vdd current over the rate, in J from V, A and Hz."""
    if not supply_current > 0 or not rate > 0 or not vdd > 0:
        raise DatasheetError(f"an energy a spike needs a positive supply, current and rate, not {vdd:g} V, "
                             f"{supply_current:g} A and {rate:g} Hz")
    return vdd * supply_current / rate


# Printed resolution of a unit as a count of decimals; every other unit prints four significant digits. Each lies
# above the spread between two sign-off runs of one commit, whose extractions number the wiring's nodes in another
# order: up to 0.0005 LSB in the kick, 0.0002 LSB in a pulse, 0.0003 % in a model rate error and 0.001 nA in a
# DAC current.
DECIMALS = {"LSB": 3, "%": 2, "mV": 3, "uA": 3, "nA": 2, "spikes": 0, "periods": 2}

# Print the mean supply current of a firing neuron to 0.01 uA, because it moved by 0.002 uA between two runs of
# one commit while the static currents, from operating points, did not move. The energy a spike follows it.
ROW_DECIMALS = {"supply_current_1ua": 2}
ENERGY_DIGITS = 3


def in_unit(value, unit, name=""):
    """A measured value at the printed resolution of its row, if set, or else of its unit."""
    decimals = ROW_DECIMALS.get(name, DECIMALS.get(unit))
    if decimals is None:
        return shown(value)
    if not math.isfinite(value):
        raise DatasheetError(f"a figure of {value} cannot be shown")
    text = f"{value:.{decimals}f}"
    return text.lstrip("-") if float(text) == 0 else text


def shown(value, digits=4):
    """A value to a fixed number of significant digits, in plain notation, a whole number as such."""
    if not math.isfinite(value):
        raise DatasheetError(f"a figure of {value} cannot be shown")
    if value == round(value) and abs(value) < 10 ** digits:
        return str(int(value))
    places = max(digits - 1 - math.floor(math.log10(abs(value))), 0)
    text = f"{value:.{places}f}"
    return "0" if float(text) == 0 else text


def plain(value):
    """A specified value, such as a limit or a condition, as written: no padding digits."""
    return f"{value:g}"


def margin_shown(margin, unit):
    """A margin from margin() in words: a percentage, or the distance itself in the row's unit."""
    amount, relative = margin
    return f"{amount:.0f} %" if relative else f"{in_unit(amount, unit)} {unit}".strip()


def limit_text(row):
    """A row's limits in words, as at most 2 or -0.5 to 0.5."""
    least, most = row.get("min"), row.get("max")
    if least is None and most is None:
        return "no limit"
    if least is not None and most is not None:
        return plain(least) if least == most else f"{plain(least)} to {plain(most)}"
    return f"at least {plain(least)}" if least is not None else f"at most {plain(most)}"
