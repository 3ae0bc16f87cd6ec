"""Rectangles, labels and cells: the geometry that every primitive returns."""

from dataclasses import dataclass, field

from garprim import tech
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


def contacts(width):
    """Contact cuts in one column across a finger of the given width, as Magic places them."""
    rules = tech.RULES
    return int((width - 2 * rules["Cnt.c"] + rules["Cnt.b"]) / (rules["Cnt.a"] + rules["Cnt.b"]) + 1e-9)


def cut_array(width, height, level):
    """(across, along, enclosure across, enclosure along) of the cuts that Magic centres in a via box."""
    cut, space, large_space, border = tech.CUTS[level]
    if min(width, height) > tech.LARGE_ARRAY_UM:
        space = large_space
    found = []
    for length in (width, height):
        count = max(int((length - 2 * border + space) / (cut + space) + 1e-9), 0)
        found.append((count, round((length - count * cut - (count - 1) * space) / 2, 4)))
    return found[0][0], found[1][0], found[0][1], found[1][1]


def cut_count(width, height, level):
    """Cuts that Magic places in a via box of one level."""
    across, along, _, _ = cut_array(width, height, level)
    return across * along


VIA_LEVEL = {layer: level for level, layer in Magic.via.items()}


def cut_box(rect):
    """A via box shrunk to the cuts that Magic places in it, with the border its cut arrays keep.

    Magic's DRC takes a via tile as the cut grown by that border and measures
    the metals' enclosure from the tile's edge, so a tile drawn wider than its
    cuts asks the metals for enclosure that the cuts already have. The cuts
    stay where they were. A box with the wide space of a large array is kept
    above LARGE_ARRAY_UM on both sides, so that Magic keeps that space.
    """
    level = VIA_LEVEL[rect.layer]
    border = tech.CUTS[level][3]
    width, height = rect.width, rect.height
    across, along, enclosure_x, enclosure_y = cut_array(width, height, level)
    if not across or not along:
        raise ValueError(f"a {rect.layer} box of {width:.3f} um by {height:.3f} um holds no cut")
    large = min(width, height) > tech.LARGE_ARRAY_UM
    floor = tech.snap_up(tech.LARGE_ARRAY_UM + tech.GRID) if large else 0.0
    sides = []
    for low, high, enclosure in ((rect.x0, rect.x1, enclosure_x), (rect.y0, rect.y1, enclosure_y)):
        trim = max(tech.snap_down(enclosure - border), 0.0)
        trim = min(trim, max(tech.snap_down((high - low - floor) / 2), 0.0))
        sides.append((snap(low + trim), snap(high - trim)))
    shrunk = Rect(rect.layer, sides[0][0], sides[1][0], sides[0][1], sides[1][1])
    if cut_array(shrunk.width, shrunk.height, level)[:2] != (across, along):
        raise ValueError(f"a {rect.layer} box of {width:.3f} um by {height:.3f} um can't be shrunk "
                         "to its cuts without Magic placing others")
    return shrunk


def whole_pitches(length, level, space):
    """Longest span of whole cuts at the given space, with the end cap at both ends, that fits in length."""
    cut = tech.CUTS[level][0]
    count = int((length - 2 * tech.CUT_ENDCAP + space) / (cut + space) + 1e-9)
    if count < 1:
        return None
    return round(count * cut + (count - 1) * space + 2 * tech.CUT_ENDCAP, 4)


def stack_span(width, height, levels):
    """(width, height) of the stack box inside width by height that carries the most current, or None.

    Magic centres each cut array and leaves what the pitch does not use as
    enclosure, and it widens the space in boxes that are large on both sides.
    The candidates are boxes of whole cut pitches at either space, and at the
    plain space with one side held small. Those whose cuts Magic would leave
    with less than the end cap on some side are dropped.
    """
    _, space, large_space, _ = tech.CUTS[levels[0]]
    small = whole_pitches(tech.LARGE_ARRAY_UM, levels[0], space)
    candidates = set()
    for chosen in (space, large_space):
        spans = (whole_pitches(width, levels[0], chosen), whole_pitches(height, levels[0], chosen))
        if None in spans:
            continue
        candidates |= {spans, (min(spans[0], small), spans[1]), (spans[0], min(spans[1], small))}

    def capacity(spans):
        return min(cut_count(*spans, level) * tech.EM_MA_PER_CUT[level] for level in levels)

    def clean(spans):
        for level in levels:
            across, along, enclosure_x, enclosure_y = cut_array(*spans, level)
            if not across or not along:
                return False
            if level < 5 and min(enclosure_x, enclosure_y) < tech.CUT_ENDCAP - 1e-9:
                return False
        return True

    valid = sorted((spans for spans in candidates if clean(spans)), key=lambda spans: (capacity(spans), spans[0] * spans[1], min(spans)))
    return valid[-1] if valid else None


def via_stack(x0, y0, x1, y1, bottom, top):
    """Stacked vias from metal `bottom` up to metal `top`, centred in the given box.

    The metals between the levels end at the stack box, so it is chosen by
    stack_span() to give every cut the end cap on every side. They are drawn
    as boxes of their own, first in the list, and every via is shrunk to its cuts.
    """
    levels = list(range(bottom, top))
    spans = stack_span(x1 - x0, y1 - y0, levels)
    if spans is None:
        raise ValueError(f"a via stack from metal {bottom} to metal {top} does not fit in "
                         f"{x1 - x0:.3f} um by {y1 - y0:.3f} um")
    cx, cy = tech.snap((x0 + x1) / 2), tech.snap((y0 + y1) / 2)
    width, height = spans
    edges = (cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2)
    metals = [box(Magic.metal[level], *edges) for level in range(bottom + 1, top)]
    return metals + [cut_box(box(Magic.via[level], *edges)) for level in levels]
