"""Rectangles, labels and cells: the geometry that every primitive returns."""

from dataclasses import dataclass, field

from garprim.tech import Magic, snap


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty {self.layer} rectangle "
                             f"({self.x0}, {self.y0}) to ({self.x1}, {self.y1})")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def moved(self, dx, dy):
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def snapped(self):
        return Rect(self.layer, snap(self.x0), snap(self.y0), snap(self.x1), snap(self.y1))


@dataclass(frozen=True)
class Label:
    text: str
    layer: str
    x: float
    y: float


@dataclass(frozen=True)
class KitDevice:
    """A device drawn by the kit's Magic generator, placed with its lower left corner at (x, y)."""
    procedure: str      # sg13g2 generator, e.g. "sg13_lv_nmos" or "cap_cmim"
    name: str
    x: float
    y: float
    params: tuple       # (key, value) pairs, e.g. (("w", 1.0), ("l", 0.13))


@dataclass
class Cell:
    name: str
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    ports: tuple = ()
    devices: list = field(default_factory=list)

    def add(self, shapes):
        for shape in shapes:
            if isinstance(shape, Label):
                self.labels.append(shape)
            elif isinstance(shape, KitDevice):
                self.devices.append(shape)
            else:
                self.rects.append(shape)
        return self

    def bbox(self, layers=None):
        rects = [r for r in self.rects if layers is None or r.layer in layers]
        if not rects:
            raise ValueError(f"{self.name} has no shapes on {layers}")
        return (min(r.x0 for r in rects), min(r.y0 for r in rects),
                max(r.x1 for r in rects), max(r.y1 for r in rects))

    def on(self, layer):
        return [r for r in self.rects if r.layer == layer]


def box(layer, x0, y0, x1, y1):
    return Rect(layer, x0, y0, x1, y1).snapped()


def ring(layer, x0, y0, x1, y1, width):
    """Four rectangles forming a closed ring whose outer edge is the given box."""
    return [
        box(layer, x0, y0, x1, y0 + width),
        box(layer, x0, y1 - width, x1, y1),
        box(layer, x0, y0 + width, x0 + width, y1 - width),
        box(layer, x1 - width, y0 + width, x1, y1 - width),
    ]


def via_stack(x0, y0, x1, y1, bottom, top):
    """Stacked vias from metal `bottom` up to metal `top` over one box (Magic draws the cuts)."""
    return [box(Magic.via[level], x0, y0, x1, y1) for level in range(bottom, top)]
