"""Shared figure code."""

import math
import re

from regsyn.char import EngineError
from regsyn.char.netlist import logical_lines

PARAMETER = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text):
    """Read a SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise EngineError(f"{text!r} is not a SPICE number")
    try:
        value = float(match.group(1))
    except ValueError:
        raise EngineError(f"{text!r} is not a SPICE number") from None
    return value * SCALE.get(match.group(2), 1.0)


def base_net(name):
    """The port a net of an extracted netlist belongs to: Magic names the pieces of net n as n__*."""
    return name.split("__", 1)[0]


def subckt_devices(text, name, source):
    """(drain, gate, source, body, parameters) of each MOS line in one subcircuit."""
    inside = False
    devices = []
    for _, line in logical_lines(text):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == name.lower()
            continue
        if keyword.startswith(".ends"):
            if inside:
                return devices
            continue
        if inside and keyword.startswith("x") and any("fet" in field for field in fields):
            parameters = {}
            for field in fields[6:]:
                match = PARAMETER.match(field)
                if match:
                    parameters[match.group(1).lower()] = number(match.group(2))
            devices.append((*fields[1:5], parameters))
    if inside:
        raise EngineError(f"{source}: .subckt {name} has no .ends")
    raise EngineError(f"{source}: no .subckt {name}")


def mirror_ratio(text, name, source, input_pin="in", output_pin="out"):
    """Read a mirror's ratio N from its netlist: the output devices' W/L over the input devices'."""
    sides = {input_pin: 0.0, output_pin: 0.0}
    for drain, gate, source_net, _, parameters in subckt_devices(text, name, source):
        if base_net(gate) != input_pin:
            continue
        ends = {base_net(drain), base_net(source_net)}
        if input_pin in ends and output_pin in ends:
            raise EngineError(f"{source}: a device of {name} joins {input_pin} and {output_pin}")
        side = output_pin if output_pin in ends else input_pin if input_pin in ends else None
        if side is None:
            continue
        try:
            size = parameters["w"] / parameters["l"] * parameters.get("m", 1.0)
        except KeyError:
            raise EngineError(f"{source}: a device of {name} has no W or L") from None
        sides[side] += size
    if sides[input_pin] <= 0 or sides[output_pin] <= 0:
        raise EngineError(f"{source}: {name} has no input or no output device on gate {input_pin}")
    return sides[output_pin] / sides[input_pin]


def printed(raw, name, what, source, context):
    """One printed value, checked to be there and finite. context leads the message, as the bench and its figures."""
    found = raw.get(name)
    if found is None:
        raise EngineError(f"{source}: {context}: the bench printed no {what} ({name})")
    if not isinstance(found, (int, float)) or not math.isfinite(found):
        raise EngineError(f"{source}: {context}: the {what} is {found!r}, not a finite number")
    return found


def train_period(raw, names, stop, least, where, source, context):
    """The mean period of one spike train after its first spike, in s.

    names maps stop, spikes, first and last to the printed end of the transient, the count of rising crossings and
    the first and last of them. stop is the transient's planned end, and least the fewest spikes that give a mean,
    the first and least - 1 periods after it. where names the train in messages, as at 10na.
    """
    def value(key, what):
        return printed(raw, names[key], what, source, context)

    end = value("stop", f"end time of the transient {where}")
    if end < stop * (1 - 1e-9):
        raise EngineError(f"{source}: {context}: the transient {where} stopped at {end:.6g} s, before its end at "
                          f"{stop:g} s")

    # Count the spikes, which a printed count that is no whole number breaks
    spikes = value("spikes", f"spike count {where}")
    if spikes != round(spikes):
        raise EngineError(f"{source}: {context}: the spike count {where} is {spikes:g}, not a whole number")
    if spikes < least:
        raise EngineError(f"{source}: {context}: {spikes:g} spikes came {where} in {stop:g} s, fewer than "
                          f"{least}, so the mean period holds fewer than {least - 1} periods")

    # Take the mean period from the first spike to the last
    first = value("first", f"first spike time {where}")
    last = value("last", f"last spike time {where}")
    if not 0 < first < last <= end:
        raise EngineError(f"{source}: {context}: the spikes {where} run from {first:.6g} s to {last:.6g} s, which is "
                          f"no span within the transient of {end:.6g} s")
    return (last - first) / (spikes - 1)
