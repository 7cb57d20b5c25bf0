"""Shared test helpers."""

import importlib.util
import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from regsyn import tech  # noqa: E402


def rewrite_layer(path, name, change):
    """Read a GDS file, replace one layer's shapes by change(region), and write it back."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    index = layout.find_layer(*tech.LAYERS[name])
    region = db.Region(top.shapes(index))
    top.shapes(index).clear()
    top.shapes(index).insert(change(region))
    layout.write(str(path))


def gate_centroids(cell):
    """Gate-area centroid of each active device of a cell's drawn rows, in nm, after checking that each gate is drawn."""
    gates = cell.region("poly") & cell.region("diff")
    sums = {}
    for row in cell.params["rows"]:
        for x1, x2, finger in row.fingers:
            if finger.dummy:
                continue
            box = db.Box(x1, row.y0, x2, row.y0 + row.w)
            assert (db.Region(box) - gates).is_empty(), f"gate {box} is not drawn"
            area = box.width() * box.height()
            total = sums.setdefault(finger.device, [0.0, 0.0, 0.0])
            total[0] += area
            total[1] += area * (x1 + x2) / 2
            total[2] += area * (row.y0 + row.w / 2)
    return {device: (sx / a, sy / a) for device, (a, sx, sy) in sums.items()}


def cell_centre(cell):
    edge = cell.region("boundary").bbox()
    return (edge.left + edge.right) / 2, (edge.bottom + edge.top) / 2


def load_bench(name):
    """Import benches/NAME.py, the figure code of one bench."""
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def load_study(name):
    """Import studies/NAME.py, a study script."""
    spec = importlib.util.spec_from_file_location(name, ROOT / "studies" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def netlist_devices(text):
    """Each XM device of a netlist by name: its four nets, W, L and nf."""
    devices = {}
    for line in text.splitlines():
        if line.startswith("XM"):
            fields = line.split()
            sizes = dict(re.findall(r"(\w+)=([0-9.]+)", line))
            devices[fields[0]] = (fields[1:5], float(sizes["W"]), float(sizes["L"]), int(sizes.get("nf", 1)))
    return devices


def schematic_devices(schematic, folder, subcircuit_line):
    """Netlist a cell's schematic as a subcircuit, check it as a DUT, and return its devices."""
    from regsyn.char.netlist import check_dut, xschem_netlist

    path = xschem_netlist(schematic, folder, subcircuit=True)
    text = path.read_text()
    check_dut(text, str(path))
    assert subcircuit_line in text
    return netlist_devices(text)


def port_labels(cell):
    """The metal of each port label of a cell, by net."""
    labels = {}
    for metal in ("met1", "met2", "met3", "met4"):
        for shape in cell.top.shapes(cell.layer(f"{metal}_pin")).each():
            if shape.is_text():
                labels[shape.text.string] = metal
    return labels


def printed_figures(result):
    """The figures that a finished engine run printed, after checking that it passed."""
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    print(figures)
    return figures


@pytest.fixture
def cases():
    return CASES


def netlist_bench(name):
    """Netlist benches/NAME.sch as make benches does, check what xschem wrote, and return its text."""
    from regsyn.char.netlist import check_netlist, xschem_netlist

    print(f"netlisting benches/{name}.sch", flush=True)
    path = xschem_netlist(ROOT / "benches" / f"{name}.sch", ROOT / "build" / "benches",
                          rcfile=ROOT / "xschem" / "xschemrc")
    text = path.read_text()
    check_netlist(text, str(path))
    return text


def load_writer(name):
    """Import xschem/NAME_schematic.py, the script that types out a cell's schematic."""
    spec = importlib.util.spec_from_file_location(f"{name}_schematic", ROOT / "xschem" / f"{name}_schematic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
