# Geometry core

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LAYER_MAP = ROOT / "data" / "layers.toml"

# 5 nm database units, the Magic internal grid at magscale 1 2
UNITS_PER_UM = 200

PURPOSES = {"drawing", "unstreamed", "contact", "hint", "boundary", "label", "pin"}


def um(value):
    units = round(value * UNITS_PER_UM)
    if abs(units - value * UNITS_PER_UM) > 1e-6:
        raise ValueError(f"{value} um is not on the 5 nm grid")
    return units


def to_um(units):
    return units / UNITS_PER_UM


def nm_units(value):
    if value % 5:
        raise ValueError(f"{value} nm is not on the 5 nm grid")
    return value // 5


class LayerMapError(ValueError):
    pass


@dataclass(frozen=True)
class Layer:
    name: str
    kit: str
    gds: tuple
    magic: str
    purpose: str
    residues: tuple = ()
    cut: tuple = ()


def load_layers(path=LAYER_MAP):
    path = Path(path)
    if not path.exists():
        raise LayerMapError(f"{path}: layer map not found")
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    layers = {}
    for name, row in table.items():
        for key in ("kit", "gds", "magic", "purpose"):
            if not row.get(key):
                raise LayerMapError(f"{path}: layer {name} has no {key}")
        gds = row["gds"]
        if len(gds) != 2 or not all(isinstance(n, int) and n >= 0 for n in gds):
            raise LayerMapError(f"{path}: layer {name} has a bad GDS number {gds}")
        if row["purpose"] not in PURPOSES:
            raise LayerMapError(f"{path}: layer {name} has an unknown purpose {row['purpose']}")
        residues = tuple(row.get("residues", ()))
        if row["purpose"] == "contact" and not residues:
            raise LayerMapError(f"{path}: contact layer {name} names no residues")
        cut = tuple(row.get("cut", ()))
        if row["purpose"] == "contact" and len(cut) != 3:
            raise LayerMapError(f"{path}: contact layer {name} has no cut border, size and separation")
        layers[name] = Layer(name, row["kit"], tuple(gds), row["magic"], row["purpose"], residues, cut)
    for layer in layers.values():
        for residue in layer.residues:
            if residue not in layers:
                raise LayerMapError(f"{path}: layer {layer.name} has an unknown residue {residue}")
    return layers


LAYERS = load_layers()


def check_layer(name):
    if name not in LAYERS:
        raise LayerMapError(f"layer {name} is not in the layer map")
    return LAYERS[name]


# Orientations as (xx, xy, yx, yy) of the transform matrix
ORIENTATIONS = {
    "R0": (1, 0, 0, 1),
    "R90": (0, -1, 1, 0),
    "R180": (-1, 0, 0, -1),
    "R270": (0, 1, -1, 0),
    "MX": (1, 0, 0, -1),
    "MY": (-1, 0, 0, 1),
    "MXR90": (0, 1, 1, 0),
    "MYR90": (0, -1, -1, 0),
}


@dataclass(frozen=True)
class Transform:
    orientation: str = "R0"
    dx: int = 0
    dy: int = 0

    def __post_init__(self):
        if self.orientation not in ORIENTATIONS:
            raise ValueError(f"unknown orientation {self.orientation}")

    def point(self, x, y):
        xx, xy, yx, yy = ORIENTATIONS[self.orientation]
        return xx * x + xy * y + self.dx, yx * x + yy * y + self.dy

    def then(self, outer):
        """This transform followed by outer."""
        a = ORIENTATIONS[self.orientation]
        b = ORIENTATIONS[outer.orientation]
        matrix = (b[0] * a[0] + b[1] * a[2], b[0] * a[1] + b[1] * a[3],
                  b[2] * a[0] + b[3] * a[2], b[2] * a[1] + b[3] * a[3])
        name = next(key for key, value in ORIENTATIONS.items() if value == matrix)
        dx, dy = outer.point(self.dx, self.dy)
        return Transform(name, dx, dy)


@dataclass(frozen=True)
class Rect:
    layer: str
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        check_layer(self.layer)
        for value in (self.x1, self.y1, self.x2, self.y2):
            if not isinstance(value, int):
                raise TypeError(f"rectangle on {self.layer} has a non-integer coordinate {value!r}")
        if self.x2 <= self.x1 or self.y2 <= self.y1:
            raise ValueError(f"empty rectangle on {self.layer}: {self.x1} {self.y1} {self.x2} {self.y2}")

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    def moved(self, transform):
        xa, ya = transform.point(self.x1, self.y1)
        xb, yb = transform.point(self.x2, self.y2)
        return Rect(self.layer, min(xa, xb), min(ya, yb), max(xa, xb), max(ya, yb))


@dataclass(frozen=True)
class Polygon:
    layer: str
    points: tuple

    def __post_init__(self):
        check_layer(self.layer)
        if len(self.points) < 3:
            raise ValueError(f"polygon on {self.layer} has fewer than three points")
        for x, y in self.points:
            if not isinstance(x, int) or not isinstance(y, int):
                raise TypeError(f"polygon on {self.layer} has a non-integer point")

    def moved(self, transform):
        return Polygon(self.layer, tuple(transform.point(x, y) for x, y in self.points))


@dataclass(frozen=True)
class Label:
    """A text on a metal, with a rectangle that marks the pin when it is a port."""
    layer: str
    text: str
    x1: int
    y1: int
    x2: int
    y2: int
    port: int = 0
    direction: str = ""
    use: str = "signal"

    def __post_init__(self):
        layer = check_layer(self.layer)
        if layer.purpose not in ("drawing", "unstreamed"):
            raise LayerMapError(f"label {self.text} must be on a drawing layer, not {self.layer}")
        if self.x2 < self.x1 or self.y2 < self.y1:
            raise ValueError(f"label {self.text} has an inverted box")

    @property
    def centre(self):
        return (self.x1 + self.x2) // 2, (self.y1 + self.y2) // 2

    def moved(self, transform):
        xa, ya = transform.point(self.x1, self.y1)
        xb, yb = transform.point(self.x2, self.y2)
        return Label(self.layer, self.text, min(xa, xb), min(ya, yb), max(xa, xb), max(ya, yb),
                     self.port, self.direction, self.use)


@dataclass
class Instance:
    cell: "Cell"
    name: str
    transform: Transform = field(default_factory=Transform)


@dataclass
class Cell:
    name: str
    width: int = 0
    height: int = 0
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    properties: dict = field(default_factory=dict)

    def rect(self, layer, x1, y1, x2, y2):
        shape = Rect(layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.shapes.append(shape)
        return shape

    def polygon(self, layer, points):
        shape = Polygon(layer, tuple(points))
        self.shapes.append(shape)
        return shape

    def label(self, layer, text, x1, y1, x2=None, y2=None, port=0, direction="", use="signal"):
        x2 = x1 if x2 is None else x2
        y2 = y1 if y2 is None else y2
        label = Label(layer, text, x1, y1, x2, y2, port, direction, use)
        self.labels.append(label)
        return label

    def place(self, cell, name, orientation="R0", dx=0, dy=0):
        instance = Instance(cell, name, Transform(orientation, dx, dy))
        self.instances.append(instance)
        return instance

    @property
    def box(self):
        return (0, 0, self.width, self.height)

    def ports(self):
        return sorted({label.text: label for label in self.labels if label.port}.values(),
                      key=lambda label: label.port)

    def flat(self, transform=None):
        """Shapes and labels of this cell and every instance, in this cell's frame."""
        transform = transform or Transform()
        shapes = [shape.moved(transform) for shape in self.shapes]
        labels = [label.moved(transform) for label in self.labels]
        for instance in self.instances:
            inner_shapes, _ = instance.cell.flat(instance.transform.then(transform))
            shapes.extend(inner_shapes)
        return shapes, labels

    def subcells(self):
        found = {}
        for instance in self.instances:
            for cell in instance.cell.subcells():
                found[cell.name] = cell
            found[instance.cell.name] = instance.cell
        return list(found.values())
