"""Guard ring, dummy and implant layout check."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from regsyn import tech

KIND = {"n": "nfet_g5v0d10v5", "p": "pfet_g5v0d10v5"}
RING = {"n": "p+ tap ring", "p": "n+ tap ring in n-well"}

# Largest distance between the gate centroids of the groups of one matched primitive, in layout units
CENTROID_LIMIT = tech.GRID

# Least enclosure of diffusion and tap by their implant except on butting edges, in um.
# The kit's KLayout deck as installed here has no such rule, so this check holds it (nsd.5a, nsd.5b, psd.5a, psd.5b).
IMPLANT_ENCLOSURE = 0.125
IMPLANTS = {"nsdm": "n+", "psdm": "p+"}


class LayoutError(Exception):
    """The GDS cannot be read or judged."""


def read_top(path):
    """Read a GDS file and return its layout and its one top cell."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: file is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot read GDS: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def region(layout, top, name):
    gds_layer, datatype = tech.LAYERS[name]
    index = layout.find_layer(gds_layer, datatype)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def um(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def holes_of(polygon):
    for index in range(polygon.holes()):
        yield db.Polygon(list(polygon.each_point_hole(index)))


def closed_around(ring_region, strip):
    """True when a polygon of the ring region has a hole that holds the whole strip."""
    for polygon in ring_region.each():
        for hole in holes_of(polygon):
            if (db.Region(strip) - db.Region(hole)).is_empty():
                return True
    return False


def implant_faults(name, difftap, implants, dbu):
    """Say where an implant encloses its diffusion or tap by less than IMPLANT_ENCLOSURE, or leaves some bare.

    An edge where a diffusion meets one of the other doping is a butting edge, which the implant
    boundary may follow.
    """
    findings = []
    bare = difftap - implants["nsdm"] - implants["psdm"]
    if not bare.is_empty():
        findings.append(f"{name}: diffusion or tap at {um(bare.bbox(), dbu)} lies in neither nsdm nor psdm "
                        f"(implant missing)")
    limit = round(IMPLANT_ENCLOSURE / dbu)
    for layer, kind in IMPLANTS.items():
        other = "psdm" if layer == "nsdm" else "nsdm"
        inside = difftap & implants[layer]
        butting = inside.edges() & (difftap & implants[other]).edges()
        pairs = []
        for pair in implants[layer].enclosing_check(inside, limit).each():
            if (db.Edges(pair.second) - butting).is_empty():
                continue
            pairs.append(pair)
        if not pairs:
            continue
        least = min(pairs, key=lambda pair: (pair.distance(), pair.second.bbox().left, pair.second.bbox().bottom))
        place = least.second.bbox().center()
        findings.append(f"{name}: {layer} encloses {kind} diffusion or tap by {least.distance() * dbu:.3f} um at "
                        f"({place.x * dbu:.3f}, {place.y * dbu:.3f}) um, under {IMPLANT_ENCLOSURE:.3f} um, "
                        f"on {len(pairs)} edges (implant enclosure short)")
    return findings


def connectivity(layout, top):
    """Net extraction from diffusion to met2, with port labels as net names, for probing nets of gates."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name in ("diff", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2"):
        gds_layer, datatype = tech.LAYERS[name]
        layers[name] = l2n.make_layer(layout.layer(gds_layer, datatype), name)
    sd = l2n.make_layer("sd")
    sd.insert(layers["diff"] - layers["poly"])
    layers["sd"] = sd
    chain = ["sd", "licon", "li", "mcon", "met1", "via", "met2"]
    for name in chain + ["poly", "tap"]:
        l2n.connect(layers[name])
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(layers["poly"], layers["licon"])
    l2n.connect(layers["tap"], layers["licon"])
    for metal in ("li", "met1", "met2"):
        gds_layer, datatype = tech.LAYERS[tech.PIN_LAYER[metal]]
        labels = l2n.make_text_layer(layout.layer(gds_layer, datatype), f"{metal}_labels")
        l2n.connect(layers[metal], labels)
    l2n.extract_netlist()
    return l2n, layers


def net_at(l2n, layer, polygon, dbu):
    """The net of the shape of a layer under a point inside a polygon, or None when nothing is there."""
    box = polygon.bbox()
    point = db.DPoint(box.center().x * dbu, box.center().y * dbu)
    net = l2n.probe_net(layer, point)
    if net is None:
        return None
    return net.expanded_name() or f"#{net.cluster_id}"


def order_gates(strip_box, gates):
    """Sort the gates on a strip along its length; return them, or None when they do not cross it."""
    if all(g.bbox().bottom == strip_box.bottom and g.bbox().top == strip_box.top for g in gates):
        return sorted(gates, key=lambda g: g.bbox().left)
    if all(g.bbox().left == strip_box.left and g.bbox().right == strip_box.right for g in gates):
        return sorted(gates, key=lambda g: g.bbox().bottom)
    return None


def gate_nets(l2n, layers, pieces, gate, dbu):
    """The net of a gate's poly and the nets of the diffusions beside it."""
    touching = [piece for piece in pieces.each() if db.Region(piece).interacting(db.Region(gate.sized(1)))]
    return net_at(l2n, layers["poly"], gate, dbu), [net_at(l2n, layers["sd"], piece, dbu) for piece in touching]


def end_dummy_fault(l2n, layers, pieces, gate, side, dbu):
    """Say what is wrong with a strip's end gate, or None when it is a dummy on one net."""
    gate_net, nets = gate_nets(l2n, layers, pieces, gate, dbu)
    if len(nets) != 2:
        return f"{side} end dummy missing (the end gate has {len(nets)} diffusions beside it)"
    if gate_net is None or None in nets or len({gate_net, *nets}) != 1:
        return f"{side} end dummy missing (the end gate is on {gate_net}, its diffusions on {' and '.join(map(str, nets))})"
    return None


def centroid_faults(name, devices, dbu):
    """Group a matched primitive's gates by drain net and say where the groups' centroids part.

    Each entry of devices is (gate box, the two diffusion nets). The source is the one net that
    every device touches, and each device's other net is its drain.
    """
    if not devices:
        return []
    common = set(devices[0][1])
    for _, nets in devices[1:]:
        common &= set(nets)
    if len(common) != 1:
        return [f"{name}: no one source net is shared by every device (centroid broken: cannot group by drain)"]
    source = common.pop()
    sums = {}
    for box, nets in devices:
        drains = [net for net in nets if net != source] or [source]
        area = box.width() * box.height()
        total = sums.setdefault(drains[0], [0, 0, 0])
        total[0] += area
        total[1] += area * (box.left + box.right)
        total[2] += area * (box.bottom + box.top)
    centroids = {net: (sx / (2 * a), sy / (2 * a)) for net, (a, sx, sy) in sums.items()}
    nets = sorted(centroids)
    findings = []
    for axis, label in ((0, "x"), (1, "y")):
        low = min(nets, key=lambda net: centroids[net][axis])
        high = max(nets, key=lambda net: centroids[net][axis])
        spread = centroids[high][axis] - centroids[low][axis]
        if spread > CENTROID_LIMIT:
            findings.append(f"{name}: gate centroids of the {low} and {high} groups are {spread * dbu * 1000:.1f} nm "
                            f"apart in {label}, more than {CENTROID_LIMIT * dbu * 1000:.0f} nm (centroid broken)")
    return findings


def check_layout(path, matched):
    """Return the findings of one GDS file: empty when every device is ringed, every strip ends in dummies and
    every implant encloses its diffusion."""
    layout, top = read_top(path)
    dbu = layout.dbu
    name = top.name
    diff = region(layout, top, "diff")
    poly = region(layout, top, "poly")
    nwell = region(layout, top, "nwell")
    tap = region(layout, top, "tap")
    nsdm = region(layout, top, "nsdm")
    psdm = region(layout, top, "psdm")
    gates_all = diff & poly
    rings = {"n": (tap & psdm) - nwell, "p": (tap & nsdm) & nwell}

    # Implant enclosure of every diffusion and tap
    findings = implant_faults(name, diff + tap, {"nsdm": nsdm, "psdm": psdm}, dbu)

    # A cell without transistors or diffusion is a MIM, with nothing for this check to judge
    if gates_all.is_empty() and diff.is_empty() and tap.is_empty() and not region(layout, top, "capm").is_empty():
        return findings

    # A cell without devices is a ring cell, whose ring must be closed
    if gates_all.is_empty():
        if tap.is_empty():
            raise LayoutError(f"{path}: cell {name} holds neither a device nor a tap ring")
        if all(ring.is_empty() for ring in rings.values()):
            findings.append(f"{name}: tap has no p+ or n+ implant (tap ring missing)")
        for polarity, ring in rings.items():
            if not ring.is_empty() and not any(polygon.holes() for polygon in ring.each()):
                findings.append(f"{name}: {RING[polarity]} is not closed (tap ring missing)")
        return findings
    l2n = layers = None
    devices = []

    for strip in diff.each():
        strip_region = db.Region(strip)
        gates = list((gates_all & strip_region).each())
        if not gates:
            continue
        box = strip.bbox()
        if (strip_region - nwell).is_empty() and (strip_region - psdm).is_empty():
            polarity = "p"
        elif (strip_region & nwell).is_empty() and (strip_region - nsdm).is_empty():
            polarity = "n"
        else:
            findings.append(f"{name}: device strip at {um(box, dbu)} is neither an nfet in nsdm nor a pfet in n-well and psdm")
            continue
        label = f"{name}: {KIND[polarity]} strip at {um(box, dbu)}"

        # Closed ring of the right type
        if not closed_around(rings[polarity], strip):
            findings.append(f"{label}: closed {RING[polarity]} missing (tap ring missing)")

        # End dummies of a matched primitive
        if not matched:
            continue
        ordered = order_gates(box, gates)
        if ordered is None:
            findings.append(f"{label}: gates do not cross the strip, so its ends cannot be judged")
            continue
        if len(ordered) < 3:
            findings.append(f"{label}: end dummy missing ({len(ordered)} gates, a matched strip needs two dummies and a device)")
            continue
        if l2n is None:
            l2n, layers = connectivity(layout, top)
        pieces = strip_region - poly
        for gate, side in ((ordered[0], "first"), (ordered[-1], "last")):
            fault = end_dummy_fault(l2n, layers, pieces, gate, side, dbu)
            if fault:
                findings.append(f"{label}: {fault}")

        # Active gates of the strip, for the centroid check
        for gate in ordered:
            gate_net, nets = gate_nets(l2n, layers, pieces, gate, dbu)
            if len(nets) != 2 or None in nets or len({gate_net, *nets}) == 1:
                continue
            if not gate.is_box():
                findings.append(f"{label}: a gate at {um(gate.bbox(), dbu)} is not a rectangle, so its centroid is not judged")
                continue
            devices.append((gate.bbox(), nets))

    # Judge the centroids once every strip is sound, because a broken strip drops its devices
    if matched and not findings:
        findings += centroid_faults(name, devices, dbu)
    return findings


def matched_cells():
    """The generated cells and whether each is a matched primitive."""
    from regsyn.build import all_cells
    return {cell.name: cell.matched for cell, _ in all_cells()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m regsyn.checks.layout",
                                     description="Check guard rings and end dummies in GDS files.")
    parser.add_argument("gds", nargs="*", help="GDS files; default: every generated cell in --gds-dir")
    parser.add_argument("--gds-dir", default="build/gds")
    parser.add_argument("--matched", action="store_true", help="judge the given files as matched primitives")
    args = parser.parse_args(argv)
    if args.gds:
        jobs = [(Path(path), args.matched) for path in args.gds]
    else:
        jobs = [(Path(args.gds_dir) / f"{cell}.gds", matched) for cell, matched in matched_cells().items()]
    failed = 0
    for path, matched in jobs:
        try:
            findings = check_layout(path, matched)
        except LayoutError as error:
            findings = [str(error)]
        for finding in findings:
            print(f"layout check: FAIL {finding}", flush=True)
        if findings:
            failed += 1
        else:
            print(f"layout check: pass {path}", flush=True)
    print(f"layout check: {len(jobs) - failed} of {len(jobs)} files pass", flush=True)
    return 1 if failed or not jobs else 0


if __name__ == "__main__":
    sys.exit(main())
