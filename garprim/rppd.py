"""rppd resistor string: equal units side by side, strapped into segments, with taps at segment ends.

Inside a segment the units are one poly serpentine, so a metal short has
nothing to land on between its two heads.
"""

from dataclasses import dataclass
import re

from garprim import guardring, tech
from garprim.layout import Cell, Label, box

M = tech.Magic
R = tech.RULES

MODEL = "rppd"
W_MIN = R["Rppd.a"]
L_MIN = R["Rppd.e"]
W_MAX = 10.0
L_MAX = 100.0
SEGMENT_UNITS_MAX = 16
UNITS_MAX = 200
DUMMIES_MAX = 4
PORT_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

# Cross-section, in um
GAP = R["Gat.b"]                                   # between legs; the model's default ps
# A head leg runs past the bend row by the SalBlock's overhang, so that its
# contacts sit Rppd.c from the SalBlock around a neighbouring bend too.
CLEAR = R["Sal.c"]
HEAD = R["Rppd.c"] + R["Cnt.a"] + R["Cnt.d"]       # poly from the body's end to the head's end
CAP = R["M1.c1"]
RING_GAP = 1.00
RING_WIDTH = 0.50

BOTTOM, TOP = "bottom", "top"


@dataclass(frozen=True)
class Params:
    w: float = 1.0              # unit width, um
    l: float = 10.0             # unit length between the bends, um
    segments: tuple = (5, 5)    # units in each segment, in order along the string
    taps: tuple = (("A", 0), ("B", 2))     # (port, segment boundary)
    dummies: int = 1            # dummy units at each end

    @property
    def units(self):
        return sum(self.segments)


def check(params):
    """Raise ValueError naming the parameter and its limit; return nothing."""
    p = params
    for name, low, high in (("w", W_MIN, W_MAX), ("l", L_MIN, L_MAX)):
        tech.check_length(name, getattr(p, name), low, high,
                          f"the minimum of {low:.2f} um (SG13G2 Layout Rules, 6.3)", f"the limit of {high} um")

    if not isinstance(p.dummies, int) or isinstance(p.dummies, bool) or p.dummies < 1:
        raise ValueError(f"dummies = {p.dummies!r}: a whole number of at least 1 is needed")
    if p.dummies > DUMMIES_MAX:
        raise ValueError(f"dummies = {p.dummies} is above the limit of {DUMMIES_MAX}")

    if not isinstance(p.segments, tuple) or not p.segments:
        raise ValueError(f"segments = {p.segments!r}: a tuple of at least one unit count is needed")
    for count in p.segments:
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise ValueError(f"segments = {p.segments!r}: {count!r} is not a whole number of at least 1")
        if count > SEGMENT_UNITS_MAX:
            raise ValueError(f"segments = {p.segments!r}: {count} units is above the limit of "
                             f"{SEGMENT_UNITS_MAX} a segment")
    if p.units > UNITS_MAX:
        raise ValueError(f"segments add up to {p.units} units, above the limit of {UNITS_MAX}")

    if not isinstance(p.taps, tuple):
        raise ValueError(f"taps = {p.taps!r}: a tuple of (port, boundary) pairs is needed")
    last = len(p.segments)
    names, places = set(), set()
    for tap in p.taps:
        if not isinstance(tap, tuple) or len(tap) != 2:
            raise ValueError(f"taps: {tap!r} is not a (port, boundary) pair")
        name, place = tap
        if not isinstance(name, str) or not PORT_NAME.fullmatch(name):
            raise ValueError(f"taps: port name {name!r} is not a plain identifier")
        if name.upper() == "VSS" and name != "VSS":
            raise ValueError(f"taps: port name {name!r} clashes with the ring's VSS")
        if not isinstance(place, int) or isinstance(place, bool) or not 0 <= place <= last:
            raise ValueError(f"taps: {name} at boundary {place!r} is not a segment boundary from 0 to {last}")
        if name.upper() in names:
            raise ValueError(f"taps: port name {name} is used twice")
        if place in places:
            raise ValueError(f"taps: boundary {place} has two taps, which would short two ports")
        names.add(name.upper())
        places.add(place)
    for end in (0, last):
        if end not in places:
            raise ValueError(f"taps: boundary {end} is an end of the string and needs a tap")


# Plan


@dataclass(frozen=True)
class Leg:
    x: float
    segment: int        # -1 for a dummy
    bottom: str         # "head" or "bend"
    top: str


@dataclass(frozen=True)
class Plan:
    legs: tuple
    bends: tuple        # (left leg index, row)
    joins: tuple        # for each boundary: (leg indices, row)


def other(row):
    return TOP if row == BOTTOM else BOTTOM


def plan(params):
    """Legs from left to right: dummies, the segments in order, dummies.

    A segment starts on the row where the one before it ended, so each
    strap spans two neighbouring heads.
    """
    p = params
    pitch = p.w + GAP
    legs, bends, joins = [], [], []
    for _ in range(p.dummies):
        legs.append(("head", "head", -1))

    start = BOTTOM
    for segment, count in enumerate(p.segments):
        first = len(legs)
        for index in range(count):
            ends = {BOTTOM: "bend", TOP: "bend"}
            if index == 0:
                ends[start] = "head"
            if index == count - 1:
                ends[start if count % 2 == 0 else other(start)] = "head"
            legs.append((ends[BOTTOM], ends[TOP], segment))
            if index < count - 1:
                bends.append((first + index, other(start) if index % 2 == 0 else start))
        end = start if count % 2 == 0 else other(start)
        if segment == 0:
            joins.append(((first,), start))
        else:
            joins[-1] = (joins[-1][0] + (first,), start)
        joins.append(((first + count - 1,), end))
        start = end

    for _ in range(p.dummies):
        legs.append(("head", "head", -1))
    placed = tuple(Leg(tech.snap(index * pitch), segment, bottom, top)
                   for index, (bottom, top, segment) in enumerate(legs))
    return Plan(placed, tuple(bends), tuple(joins))


def body_end(params, row, end):
    """y of a leg's body end on a row, for a head or a bend there."""
    w, l = params.w, params.l
    if row == BOTTOM:
        return -w - CLEAR if end == "head" else -w
    return l + w + CLEAR if end == "head" else l + w


def head(params, x, row):
    """Poly, contacts and Metal1 of one head beyond the body's end; returns the shapes and the Metal1."""
    w = params.w
    edge = body_end(params, row, "head")
    sign = -1 if row == BOTTOM else 1
    near = edge + sign * R["Rppd.c"]
    far = near + sign * R["Cnt.a"]
    poly = box(M.poly, x, min(edge, edge + sign * HEAD), x + w, max(edge, edge + sign * HEAD))
    cut = box(M.poly_contact, x + R["Cnt.d"], min(near, far), x + w - R["Cnt.d"], max(near, far))
    metal = box(M.metal[1], cut.x0 - CAP, cut.y0 - CAP, cut.x1 + CAP, cut.y1 + CAP)
    return [poly, cut, metal], metal


def tap_names(params):
    return {place: name for name, place in params.taps}


# Layout


def build(name, params):
    """The whole string as a Cell, or ValueError before anything is drawn."""
    check(params)
    p = params
    q = plan(p)
    cell = Cell(name, ports=tuple(port for port, _ in port_directions(p)))

    # bodies and bends
    heads = {}
    for index, leg in enumerate(q.legs):
        y0 = body_end(p, BOTTOM, leg.bottom)
        y1 = body_end(p, TOP, leg.top)
        cell.add([box(M.rppd, leg.x, y0, leg.x + p.w, y1)])
        for row, end in ((BOTTOM, leg.bottom), (TOP, leg.top)):
            if end == "head":
                shapes, metal = head(p, leg.x, row)
                cell.add(shapes)
                heads[index, row] = metal
    for index, row in q.bends:
        x = q.legs[index].x + p.w
        y = -p.w if row == BOTTOM else p.l
        cell.add([box(M.rppd, x, y, q.legs[index + 1].x, y + p.w)])

    # ring
    x_right = q.legs[-1].x + p.w
    y_low = body_end(p, BOTTOM, "head") - HEAD
    y_high = body_end(p, TOP, "head") + HEAD
    inner = (-RING_GAP, y_low - RING_GAP, x_right + RING_GAP, y_high + RING_GAP)
    ring = guardring.tap_ring("ptap", inner, width=RING_WIDTH, oxide="lv", net="VSS")
    cell.add(ring.shapes)
    cell.add([ring.port])

    def to_ring(metal, row):
        """Metal1 from a head or strap straight out to the ring."""
        if row == BOTTOM:
            return box(M.metal[1], metal.x0, inner[1] - RING_WIDTH / 2, metal.x1, metal.y1)
        return box(M.metal[1], metal.x0, metal.y0, metal.x1, inner[3] + RING_WIDTH / 2)

    # dummies: both heads on the ring
    for index, leg in enumerate(q.legs):
        if leg.segment < 0:
            cell.add([to_ring(heads[index, row], row) for row in (BOTTOM, TOP)])

    # straps and taps
    names = tap_names(p)
    for place, (indices, row) in enumerate(q.joins):
        metals = [heads[index, row] for index in indices]
        strap = box(M.metal[1], metals[0].x0, metals[0].y0, metals[-1].x1, metals[0].y1)
        cell.add([strap])
        name = names.get(place)
        if name == "VSS":
            cell.add([to_ring(strap, row)])
        elif name:
            cell.add([Label(name, M.metal[1], tech.snap((strap.x0 + strap.x1) / 2), tech.snap((strap.y0 + strap.y1) / 2))])
    return cell


def add_extblock(gds_path):
    """Add EXTBlock (111/0) over every rppd body and its heads, which Magic leaves out of its GDS.

    The block grows Rppd.d beyond the poly, and gaps and notches below
    EXTB.b are filled, as they are between neighbouring legs.
    """
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.read(gds_path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds_path} has {len(tops)} top cells where one is expected")
    top = tops[0]

    def region(name):
        index = layout.find_layer(*tech.GDS[name])
        found = kdb.Region()
        if index is not None:
            found.insert(top.begin_shapes_rec(index))
        return found.merged()

    bodies = region("PolyRes")
    if bodies.is_empty():
        raise ValueError(f"{gds_path} holds no rppd body (PolyRes {tech.GDS['PolyRes']})")
    poly = region("GatPoly").interacting(bodies)
    step = round(R["Rppd.d"] / layout.dbu)
    half = round(R["EXTB.b"] / 2 / layout.dbu) + 1
    block = (bodies + poly).merged().sized(step).sized(half).sized(-half)
    top.shapes(layout.layer(*tech.GDS["EXTBlock"])).insert(block)
    layout.write(gds_path)
    return gds_path


# Schematic


def segment_size(params, count):
    """(l, b) of a segment as the kit's model takes them: b bends and b + 1 legs of length l.

    The two head legs run w + CLEAR past their bend rows, which is spread
    over the segment's legs so that the model sees every square as drawn.
    """
    return params.l + 2 * (params.w + CLEAR) / count, count - 1


def dummy_length(params):
    return params.l + 2 * (params.w + CLEAR)


def boundary_nets(params):
    """The net of every segment boundary: its tap's port, or an inner name that no tap uses."""
    names = tap_names(params)
    taken = {name.upper() for name in names.values()}
    nets = []
    for place in range(len(params.segments) + 1):
        if place in names:
            nets.append(names[place])
            continue
        net = f"J{place}"
        while net.upper() in taken:
            net = "_" + net
        nets.append(net)
    return nets


def devices(params):
    """The schematic's devices: one rppd for each segment, sized as drawn, and the shorted dummies."""
    from garprim.xschem import Device

    check(params)
    p = params
    nets = boundary_nets(p)
    found = []
    for index, count in enumerate(p.segments):
        length, bends = segment_size(p, count)
        found.append(Device(f"R{index + 1}", MODEL, {"P": nets[index], "M": nets[index + 1]},
                            {"w": f"{tech.um_text(p.w)}u", "l": f"{tech.um_text(length)}u", "b": str(bends), "m": "1", "body": "VSS"}))
    found.append(Device("RD1", MODEL, {"P": "VSS", "M": "VSS"},
                        {"w": f"{tech.um_text(p.w)}u", "l": f"{tech.um_text(dummy_length(p))}u", "b": "0",
                         "m": str(2 * p.dummies), "body": "VSS"}))
    return found


def port_directions(params):
    ports = [(name, "inout") for name, _ in sorted(params.taps, key=lambda tap: tap[1])]
    if "VSS" not in [name for name, _ in ports]:
        ports.append(("VSS", "inout"))
    return tuple(ports)
