# ---------------------------------------------------------------------------
# layout.py   Cells, shapes, ports and GDS output
# ---------------------------------------------------------------------------
from dataclasses import dataclass, field

import gdstk

from .tech import GRID, LAYERS, ParameterError


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str = None

    def moved(self, dx, dy, mirror=False):
        y0, y1 = (-self.y1, -self.y0) if mirror else (self.y0, self.y1)
        return Rect(self.layer, self.x0 + dx, y0 + dy, self.x1 + dx, y1 + dy, self.net)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0


@dataclass
class Reference:
    cell: "Cell"
    name: str
    dx: int
    dy: int
    mirror: bool
    nets: dict


@dataclass
class DeviceLine:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: int
    l: int


@dataclass
class Cell:
    name: str
    ports: list
    shapes: list = field(default_factory=list)
    refs: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    labels: dict = field(default_factory=dict)
    params: dict = field(default_factory=dict)

    # -----------------------------------------------------------------------
    # Drawing
    # -----------------------------------------------------------------------
    def rect(self, layer, x0, y0, x1, y1, net=None):
        if layer not in LAYERS:
            raise ParameterError(f"unknown layer {layer!r}")
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        for value in (x0, y0, x1, y1):
            if value % GRID:
                raise ParameterError(f"{self.name}: {layer} edge at {value} nm is off the {GRID} nm grid")
        shape = Rect(layer, x0, y0, x1, y1, net)
        self.shapes.append(shape)
        return shape

    def place(self, cell, name, dx, dy, nets, mirror=False):
        missing = [port for port in cell.ports if port not in nets]
        if missing:
            raise ParameterError(f"{self.name}/{name}: ports {' '.join(missing)} of {cell.name} left open")
        ref = Reference(cell, name, dx, dy, mirror, dict(nets))
        self.refs.append(ref)
        return ref

    def pin(self, port, shape):
        if port not in self.ports:
            raise ParameterError(f"{self.name}: {port} is not a port")
        if not shape.layer.startswith("met"):
            raise ParameterError(f"{self.name}: port {port} must be labelled on metal")
        self.pins[port] = shape

    def label(self, net, shape):
        """A name on an inner net, for probes; it makes no port."""
        if not shape.layer.startswith("met"):
            raise ParameterError(f"{self.name}: net {net} must be labelled on metal")
        self.labels[net] = shape

    # -----------------------------------------------------------------------
    # Geometry queries
    # -----------------------------------------------------------------------
    def flat_shapes(self):
        """Own shapes and those of every child, in this cell's frame."""
        shapes = list(self.shapes)
        for ref in self.refs:
            for shape in ref.cell.flat_shapes():
                moved = shape.moved(ref.dx, ref.dy, ref.mirror)
                if moved.net is not None:
                    moved = Rect(moved.layer, moved.x0, moved.y0, moved.x1, moved.y1,
                                 ref.nets.get(moved.net, f"{ref.name}/{moved.net}"))
                shapes.append(moved)
        return shapes

    def bbox(self, layers=None):
        shapes = [s for s in self.flat_shapes() if layers is None or s.layer in layers]
        if not shapes:
            raise ParameterError(f"{self.name} is empty")
        return (min(s.x0 for s in shapes), min(s.y0 for s in shapes),
                max(s.x1 for s in shapes), max(s.y1 for s in shapes))

    # -----------------------------------------------------------------------
    # GDS
    # -----------------------------------------------------------------------
    def gds_cell(self, library, made, labels):
        key = (self.name, labels)
        if key in made:
            return made[key]
        cell = gdstk.Cell(self.name if labels else f"{self.name}_core")
        for shape in self.shapes:
            layer, datatype = LAYERS[shape.layer]
            cell.add(gdstk.rectangle((shape.x0 / 1000, shape.y0 / 1000), (shape.x1 / 1000, shape.y1 / 1000),
                                     layer=layer, datatype=datatype))
        for ref in self.refs:
            child = ref.cell.gds_cell(library, made, labels=False)
            cell.add(gdstk.Reference(child, (ref.dx / 1000, ref.dy / 1000), x_reflection=ref.mirror))
        if labels:
            for port in self.ports:
                if port not in self.pins:
                    raise ParameterError(f"{self.name}: port {port} has no pin shape")
                shape = self.pins[port]
                metal = shape.layer
                layer, datatype = LAYERS[f"{metal}.pin"]
                cell.add(gdstk.rectangle((shape.x0 / 1000, shape.y0 / 1000), (shape.x1 / 1000, shape.y1 / 1000),
                                         layer=layer, datatype=datatype))
                layer, texttype = LAYERS[f"{metal}.label"]
                centre = ((shape.x0 + shape.x1) / 2000, (shape.y0 + shape.y1) / 2000)
                cell.add(gdstk.Label(port, centre, layer=layer, texttype=texttype))
            for net, shape in self.labels.items():
                layer, texttype = LAYERS[f"{shape.layer}.label"]
                centre = ((shape.x0 + shape.x1) / 2000, (shape.y0 + shape.y1) / 2000)
                cell.add(gdstk.Label(net, centre, layer=layer, texttype=texttype))
        library.add(cell)
        made[key] = cell
        return cell

    def write_gds(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.gds_cell(library, {}, labels=True)
        library.write_gds(str(path))
        return path
