"""Integer rectangles, transforms and the cell container, all in angstrom."""

from dataclasses import dataclass, field, replace

UM = 10000
GRID = 50


class GeometryError(ValueError):
    pass


def um(value):
    """um as a float to angstrom, refused off the 5 nm grid."""
    angstrom = round(value * UM)
    if angstrom % GRID:
        raise GeometryError(f"{value} um is off the 5 nm grid")
    return angstrom


def to_um(angstrom):
    return angstrom / UM


@dataclass(frozen=True, order=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise GeometryError(f"inverted rectangle {self}")

    @classmethod
    def centred(cls, x, y, width, height):
        return cls(x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def area(self):
        return self.width * self.height

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def overlaps(self, other):
        return self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1 and other.y0 < self.y1

    def contains(self, other):
        return self.x0 <= other.x0 and self.y0 <= other.y0 and other.x1 <= self.x1 and other.y1 <= self.y1

    def intersection(self, other):
        if not self.overlaps(other):
            return None
        return Rect(max(self.x0, other.x0), max(self.y0, other.y0), min(self.x1, other.x1), min(self.y1, other.y1))

    def union_box(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def on_grid(self):
        return all(value % GRID == 0 for value in (self.x0, self.y0, self.x1, self.y1))


@dataclass(frozen=True)
class Transform:
    """Mirror about the x axis first (mirror_x flips y), then rotate by 0 or 180, then move."""

    dx: int = 0
    dy: int = 0
    mirror_x: bool = False
    rotate_180: bool = False

    def point(self, x, y):
        if self.mirror_x:
            y = -y
        if self.rotate_180:
            x, y = -x, -y
        return x + self.dx, y + self.dy

    def rect(self, rect):
        ax, ay = self.point(rect.x0, rect.y0)
        bx, by = self.point(rect.x1, rect.y1)
        return Rect(min(ax, bx), min(ay, by), max(ax, bx), max(ay, by))


@dataclass(frozen=True)
class Shape:
    layer: str
    rect: Rect
    net: str = ""


@dataclass(frozen=True)
class Pin:
    name: str
    layer: str
    rect: Rect
    direction: str = "INOUT"
    use: str = "SIGNAL"


@dataclass
class Cell:
    name: str
    width: int
    height: int
    shapes: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    properties: dict = field(default_factory=dict)

    def add(self, layer, rect, net=""):
        if not rect.on_grid():
            raise GeometryError(f"{self.name}: {layer} {rect} is off the 5 nm grid")
        self.shapes.append(Shape(layer, rect, net))
        return rect

    def pin(self, name, layer, rect, direction="INOUT", use="SIGNAL"):
        if not any(shape.layer == layer and shape.rect.contains(rect) for shape in self.shapes):
            raise GeometryError(f"{self.name}: pin {name} on {layer} {rect} lies on no {layer} shape")
        self.pins.append(Pin(name, layer, rect, direction, use))

    def label(self, name, layer, rect):
        """A port label that names a well or the substrate; it joins a pin of that name at the level above."""
        if not any(shape.layer == layer and shape.rect.contains(rect) for shape in self.shapes):
            raise GeometryError(f"{self.name}: label {name} on {layer} {rect} lies on no {layer} shape")
        self.labels.append(Pin(name, layer, rect))

    def on(self, layer):
        return [shape.rect for shape in self.shapes if shape.layer == layer]

    def layers(self):
        return sorted({shape.layer for shape in self.shapes})

    @property
    def boundary(self):
        return Rect(0, 0, self.width, self.height)

    def place(self, other, transform, prefix=""):
        """Copy another cell's shapes into this one, for cells built from smaller ones."""
        for shape in other.shapes:
            net = f"{prefix}{shape.net}" if prefix and shape.net else shape.net
            self.shapes.append(replace(shape, rect=transform.rect(shape.rect), net=net))
