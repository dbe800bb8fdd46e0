"""Magic Tcl writer: paint, labels, ports and subcells on the 5 nm grid."""

from dataclasses import dataclass, field

from .rules import GRID

LAYERS = {
    "dnwell", "nwell", "pwell",
    "mvndiff", "mvpdiff", "mvnsd", "mvpsd", "mvndc", "mvpdc", "mvnsc", "mvpsc",
    "poly", "pc", "xhrpoly", "xpc",
    "locali", "mcon", "metal1", "via1", "metal2", "via2", "metal3",
}
PORT_USES = {"signal", "power", "ground"}
PORT_CLASSES = {"input", "output", "inout"}


class GridError(ValueError):
    pass


def on_grid(value):
    """Value in um as a whole number of grid steps; off-grid values are refused."""
    steps = round(value / GRID)
    if abs(steps * GRID - value) > 1e-6:
        raise GridError(f"{value} um is off the {GRID} um grid")
    return steps


def snap(value):
    """Nearest grid point, for computed coordinates."""
    return round(value / GRID) * GRID


def snap_up(value):
    """Next grid point at or above value."""
    steps = round(value / GRID)
    if steps * GRID < value - 1e-9:
        steps += 1
    return steps * GRID


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        for v in (self.x0, self.y0, self.x1, self.y1):
            on_grid(v)
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty box {self}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(snap(self.x0 - dx), snap(self.y0 - dy), snap(self.x1 + dx), snap(self.y1 + dy))

    def moved(self, dx, dy):
        return Box(snap(self.x0 + dx), snap(self.y0 + dy), snap(self.x1 + dx), snap(self.y1 + dy))

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))


@dataclass
class Port:
    name: str
    layer: str
    box: Box
    use: str
    direction: str


@dataclass
class Layout:
    name: str
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    subcells: list = field(default_factory=list)

    def paint(self, layer, box):
        if layer not in LAYERS:
            raise ValueError(f"unknown layer {layer!r}")
        self.shapes.append((layer, box))
        return box

    def rect(self, layer, x0, y0, x1, y1):
        return self.paint(layer, Box(x0, y0, x1, y1))

    def label(self, text, layer, box):
        self.labels.append((text, layer, box))

    def port(self, name, layer, box, use="signal", direction="inout"):
        if use not in PORT_USES or direction not in PORT_CLASSES:
            raise ValueError(f"port {name}: bad use {use!r} or class {direction!r}")
        if any(p.name == name for p in self.ports):
            raise ValueError(f"port {name} is made twice")
        self.paint(layer, box)
        self.ports.append(Port(name, layer, box, use, direction))

    def place(self, cell, x, y, instance):
        on_grid(x), on_grid(y)
        self.subcells.append((cell, snap(x), snap(y), instance))

    def bbox(self, layers=None):
        boxes = [b for layer, b in self.shapes if layers is None or layer in layers]
        for cell, x, y, _ in self.subcells:
            boxes.append(cell.bbox(layers).moved(x, y))
        if not boxes:
            raise ValueError(f"{self.name} has no shapes")
        out = boxes[0]
        for b in boxes[1:]:
            out = out.union(b)
        return out

    def shapes_of(self, layer):
        """Boxes of one layer, with those of subcells moved into place."""
        out = [b for name, b in self.shapes if name == layer]
        for cell, x, y, _ in self.subcells:
            out += [b.moved(x, y) for b in cell.shapes_of(layer)]
        return out

    def tcl(self):
        """Magic Tcl that draws the cell and saves it; subcells must be saved before."""
        lines = [f"load {self.name} -silent", "select top cell", "erase *"]
        for cell, x, y, instance in self.subcells:
            lines.append(f"box position {_um(x)} {_um(y)}")
            lines.append(f"getcell {cell.name} child 0 0 parent {_um(x)} {_um(y)}")
            lines.append(f"identify {instance}")
        for layer, b in self.shapes:
            lines.append(f"box {_coords(b)}")
            lines.append(f"paint {layer}")
        for text, layer, b in self.labels:
            lines.append(f"box {_coords(b)}")
            lines.append(f"label {text} c {layer}")
        for index, p in enumerate(self.ports, start=1):
            lines.append(f"box {_coords(p.box)}")
            lines.append(f"label {p.name} c {p.layer}")
            lines.append(f"port make {index}")
            lines.append(f"port use {p.use}")
            lines.append(f"port class {p.direction}")
        lines.append("select top cell")
        lines.append(f"save {self.name}")
        return "\n".join(lines) + "\n"


def _um(v):
    return f"{v:.3f}um"


def _coords(b):
    return " ".join(_um(v) for v in (b.x0, b.y0, b.x1, b.y1))
