"""Generated cell."""

from dataclasses import dataclass, field

import klayout.db as db

from regsyn import tech


@dataclass
class Device:
    """One netlist line: a group of fingers of one MOS device."""

    name: str
    polarity: str
    drain: str
    gate: str
    source: str
    body: str
    w_um: float
    l_um: float
    nf: int
    ad: float = 0.0
    as_: float = 0.0
    pd: float = 0.0
    ps: float = 0.0
    dummy: bool = False


@dataclass
class Cell:
    """A layout, its netlist devices and its port list, made from one description."""

    name: str
    ports: list
    kind: str = "primitive"
    matched: bool = False
    devices: list = field(default_factory=list)
    params: dict = field(default_factory=dict)
    layout: db.Layout = None
    top: db.Cell = None

    def __post_init__(self):
        if self.layout is None:
            self.layout = db.Layout()
            self.layout.dbu = tech.DBU
            self.top = self.layout.create_cell(self.name)

    def layer(self, name):
        gds_layer, datatype = tech.LAYERS[name]
        return self.layout.layer(gds_layer, datatype)

    def box(self, name, x1, y1, x2, y2):
        """Draw a rectangle in nm, refusing a corner off the grid or an empty box."""
        for value in (x1, y1, x2, y2):
            if not tech.on_grid(value):
                raise ValueError(f"{self.name}: {name} box corner {value} nm is off the grid")
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"{self.name}: empty {name} box ({x1}, {y1}, {x2}, {y2})")
        self.top.shapes(self.layer(name)).insert(db.Box(int(x1), int(y1), int(x2), int(y2)))

    def pin(self, metal, net, x1, y1, x2, y2):
        """Label a port on metal: a pin shape and its text in the top cell."""
        if net not in self.ports:
            raise ValueError(f"{self.name}: {net} is not a port")
        pin_layer = tech.PIN_LAYER[metal]
        self.box(pin_layer, x1, y1, x2, y2)
        centre = db.Trans(db.Vector((x1 + x2) // 2 // tech.GRID * tech.GRID,
                                    (y1 + y2) // 2 // tech.GRID * tech.GRID))
        self.top.shapes(self.layer(pin_layer)).insert(db.Text(net, centre))

    def region(self, name):
        return db.Region(self.top.begin_shapes_rec(self.layer(name)))

    def bbox(self):
        return self.top.bbox()

    def add(self, device):
        if any(existing.name == device.name for existing in self.devices):
            raise ValueError(f"{self.name}: device {device.name} is listed twice")
        self.devices.append(device)
