"""Cascoded current mirror: interleaved mirror units in one row, their cascodes in a row above.

The cascodes take their gate from the port VC (a wide-swing cascode), so the
output holds its current down to two overdrives above the rail.
"""

from dataclasses import dataclass
import math

from garprim import guardring, tech
from garprim.layout import Cell, Label, box, contacts, cut_box

M = tech.Magic
R = tech.RULES

MODELS = tech.MOS_MODELS
W_MIN = R["Cnt.a"] + 2 * R["Cnt.c"]               # one contact across the finger
UNIT_FINGERS_MAX = 16
UNITS_MAX = 32
DUMMIES_MAX = 4

# Row cross-section, in um
SD = R["Cnt.f"] + R["Cnt.a"] + R["Cnt.f"]          # contacted source or drain region
STRIPE = 0.26                                      # Metal1 over a contact column
BAR_GAP = R["Gat.c"] + R["Gat.b"]                  # diffusion to a gate bar, clear of dummy end caps
BAR = R["Cnt.a"] + 2 * R["Cnt.d"]                  # poly bar, tall enough for a contact
PAD_GAP = R["Cnt.e"]                               # dummy gate contact to the diffusion
BUS = 0.30                                         # Metal2 bus under one Via1 row
SHARED_BUS = 2 * BUS + R["M1.e"]                   # bus reached from below and from above
BUS_GAP = R["Mn.e"]
ISLAND_GAP = R["M1.f"]                             # between the two cascode strips, whose dummy blocks can be wide
RING_BELOW = 0.60                                  # mirror row to the ring
RING_ABOVE = 0.40                                  # top bus to the ring
END_ROOM = 0.90                                    # row end to the spine, pad or join
RING_SIDE = 0.70                                   # spine, pad or join to the ring
RING_WIDTH = 0.50
UNIT_UA_MAX = 1e3 * tech.em_limit_ma(2, BUS)       # the output bus on Metal2


@dataclass(frozen=True)
class Params(tech.MosModel):
    model: str = "sg13_lv_nmos"
    w: float = 2.0             # mirror finger width, um
    l: float = 1.0             # mirror channel length, um
    ref: int = 1               # reference units
    out: int = 1               # output units
    cw: float = 2.0            # cascode finger width, um
    cl: float = 0.5            # cascode channel length, um
    unit_fingers: int = 2      # fingers of one unit, sharing its drain
    dummies: int = 1           # dummy fingers at each end of every strip
    unit_ua: float = 10.0      # design current of one unit

    @property
    def ratio(self):
        return self.out / self.ref


def check(params):
    """Raise ValueError naming the parameter and its limit; return nothing."""
    p = params
    if p.model not in MODELS:
        raise ValueError(f"model = {p.model!r} is not one of {', '.join(MODELS)}")
    for name in ("ref", "out", "unit_fingers", "dummies"):
        value = getattr(p, name)
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise ValueError(f"{name} = {value!r}: a whole number of at least 1 is needed")
    if p.ref + p.out > UNITS_MAX:
        raise ValueError(f"ref + out = {p.ref + p.out} units is above the limit of {UNITS_MAX}")
    if p.unit_fingers % 2 or p.unit_fingers > UNIT_FINGERS_MAX:
        raise ValueError(f"unit_fingers = {p.unit_fingers} must be even and at most {UNIT_FINGERS_MAX}, "
                         "so that both ends of a unit are source")
    if p.dummies > DUMMIES_MAX:
        raise ValueError(f"dummies = {p.dummies} is above the limit of {DUMMIES_MAX}")
    l_min = tech.L_MIN[p.model]
    for name, low in (("w", W_MIN), ("cw", W_MIN), ("l", l_min), ("cl", l_min)):
        tech.check_finger(name, getattr(p, name), low, p.model)
    if not isinstance(p.unit_ua, (int, float)) or not 0 < p.unit_ua:
        raise ValueError(f"unit_ua = {p.unit_ua!r}: the design current must be positive")
    region_ua = 2 * p.unit_ua / p.unit_fingers
    for name in ("w", "cw"):
        limit = 1e3 * min(tech.em_limit_ma(1, STRIPE), contacts(getattr(p, name)) * tech.EM_MA_PER_CUT["Cont"])
        if region_ua > limit:
            raise ValueError(f"unit_ua = {p.unit_ua}: a source or drain region carries {region_ua:.0f} uA, "
                             f"above the {limit:.0f} uA of its contacts and Metal1 stripe at {name} = {getattr(p, name)} um")
    if p.unit_ua * max(p.ref, p.out) > UNIT_UA_MAX:
        raise ValueError(f"unit_ua = {p.unit_ua}: {max(p.ref, p.out)} units carry "
                         f"{p.unit_ua * max(p.ref, p.out):.0f} uA, above the {UNIT_UA_MAX:.0f} uA "
                         f"that a {BUS} um Metal2 bus may carry")


def pattern(ref, out):
    """Unit order of the mirror row: 'R' for reference, 'O' for output, symmetric where it can be.

    The fewer kind is spread evenly, each place rounded towards the row's centre.
    """
    count = ref + out
    fewer, other = ("R", "O") if ref <= out else ("O", "R")
    spread = min(ref, out)
    centre = (count - 1) / 2
    places = []
    for index in range(spread):
        ideal = (index + 0.5) * count / spread - 0.5
        places.append(math.ceil(ideal - 1e-9) if ideal < centre else math.floor(ideal + 1e-9))
    return "".join(fewer if index in places else other for index in range(count))


# Rows


@dataclass(frozen=True)
class Strip:
    """One diffusion strip: a net for every region and every gate, in order along x."""
    regions: tuple
    gates: tuple
    dummy: tuple        # True for each dummy gate

    @property
    def count(self):
        return len(self.gates)


def strip(units, fingers, dummies, source, drain, gate, tie):
    """Regions and gates of `units` (kinds in order), each `fingers` wide, with dummies tied to `tie`."""
    regions = [tie] * (dummies + 1)
    gates, dummy = [tie] * dummies, [True] * dummies
    for kind in units:
        for finger in range(fingers):
            regions.append(drain[kind] if finger % 2 == 0 else source[kind])
            gates.append(gate)
            dummy.append(False)
    regions += [tie] * dummies
    if source[units[0]] != tie or source[units[-1]] != tie:
        raise ValueError("a strip must end on the net that its dummies are tied to")
    gates += [tie] * dummies
    dummy += [True] * dummies
    return Strip(tuple(regions), tuple(gates), tuple(dummy))


def strip_length(strip_, l):
    return strip_.count * l + (strip_.count + 1) * SD


def gate_left(index, l):
    return SD + index * (l + SD)


def region_centre(index, l):
    return index * (l + SD) + SD / 2


def draw_strip(strip_, model, w, l, x0, y0):
    """Diffusion, contacts, gates and Metal1 of one strip, with its lower left at (x0, y0).

    Active gates run up to the gate bar; dummy gates have a contacted pad below the
    diffusion, and a Metal1 block joins each dummy's pad to the regions on either side.
    Returns the shapes, the Metal1 stripe of every region as (x0, x1), and the lowest
    point of the dummies' Metal1.
    """
    polarity, oxide = model[-4], model[5:7]
    diffusion = (M.ndiff if polarity == "n" else M.pdiff)[oxide]
    contact = (M.ndiff_contact if polarity == "n" else M.pdiff_contact)[oxide]
    length = strip_length(strip_, l)
    shapes = [box(diffusion, x0, y0, x0 + length, y0 + w)]

    stripes = []
    for index in range(strip_.count + 1):
        centre = tech.snap(x0 + region_centre(index, l))
        shapes.append(box(contact, centre - R["Cnt.a"] / 2, y0 + R["Cnt.c"],
                          centre + R["Cnt.a"] / 2, y0 + w - R["Cnt.c"]))
        stripes.append((centre - STRIPE / 2, centre + STRIPE / 2))
        shapes.append(box(M.metal[1], centre - STRIPE / 2, y0 + R["Cnt.c"] - R["M1.c1"],
                          centre + STRIPE / 2, y0 + w - R["Cnt.c"] + R["M1.c1"]))

    pad_top = y0 - PAD_GAP
    pad_bottom = pad_top - R["Cnt.a"]
    for index, is_dummy in enumerate(strip_.dummy):
        x = x0 + gate_left(index, l)
        if not is_dummy:
            shapes.append(box(M.poly, x, y0 - R["Gat.c"], x + l, y0 + w + BAR_GAP))
            continue
        shapes.append(box(M.poly, x, pad_bottom - R["Cnt.d"], x + l, y0 + w + R["Gat.c"]))
        centre = tech.snap(x + l / 2)
        shapes.append(box(M.poly, centre - BAR / 2, pad_bottom - R["Cnt.d"], centre + BAR / 2, pad_top + R["Cnt.d"]))
        shapes.append(box(M.poly_contact, centre - R["Cnt.a"] / 2, pad_bottom, centre + R["Cnt.a"] / 2, pad_top))
        shapes.append(box(M.metal[1], stripes[index][0], pad_bottom - R["M1.c1"],
                          stripes[index + 1][1], y0 + w - R["Cnt.c"] + R["M1.c1"]))
    return shapes, stripes, pad_bottom - R["M1.c1"]


def gate_bar(strip_, l, x0, y0, w, x_from, x_to):
    """Poly bar over the strip's active gates at BAR_GAP above the diffusion, from x_from to x_to."""
    active = [index for index, is_dummy in enumerate(strip_.dummy) if not is_dummy]
    left = min(x_from, x0 + gate_left(active[0], l))
    right = max(x_to, x0 + gate_left(active[-1], l) + l)
    bottom = y0 + w + BAR_GAP
    return box(M.poly, left, bottom, right, bottom + BAR)


def poly_tap(x, y_bar, metal_top):
    """A contact at x on a gate bar whose bottom is y_bar, with Metal1 and, for metal_top 2, Via1 and Metal2."""
    y0, y1 = y_bar + R["Cnt.d"], y_bar + BAR - R["Cnt.d"]
    shapes = [box(M.poly, x - BAR / 2, y_bar, x + BAR / 2, y_bar + BAR),
              box(M.poly_contact, x - R["Cnt.a"] / 2, y0, x + R["Cnt.a"] / 2, y1),
              box(M.metal[1], x - BUS / 2 - 0.05, y_bar - 0.05, x + BUS / 2 + 0.05, y_bar + BAR + 0.05)]
    if metal_top == 2:
        shapes.append(cut_box(box(M.via[1], x - BUS / 2, y_bar, x + BUS / 2, y_bar + BAR)))
    return shapes


# Cross-section


@dataclass(frozen=True)
class Plan:
    """Heights of every level and the x placement of both rows."""
    mirror: Strip
    cascodes: tuple         # (reference strip, output strip)
    x_mirror: float
    x_cascodes: tuple
    y_bar: float            # mirror gate bar
    y_low: float            # reference bus reached from the mirror row
    y_shared: float         # output bus, reached from both rows
    y_high: float           # reference bus reached from the cascode row
    y_cascode: float
    y_cbar: float
    y_in: float
    y_out: float
    x_left: float           # leftmost row end
    x_right: float


def plan(params):
    p = params
    rail = p.rail
    order = pattern(p.ref, p.out)
    mirror = strip(order, p.unit_fingers, p.dummies, {"R": rail, "O": rail}, {"R": "DR", "O": "DO"}, "IN", rail)
    cascodes = (strip("R" * p.ref, p.unit_fingers, p.dummies, {"R": "DR"}, {"R": "IN"}, "VC", "DR"),
                strip("O" * p.out, p.unit_fingers, p.dummies, {"O": "DO"}, {"O": "OUT"}, "VC", "DO"))

    length = strip_length(mirror, p.l)
    lengths = [strip_length(cascode, p.cl) for cascode in cascodes]
    cascode_length = lengths[0] + ISLAND_GAP + lengths[1]
    span = max(length, cascode_length)
    x_mirror = tech.snap((span - length) / 2)
    x_first = tech.snap((span - cascode_length) / 2)
    x_cascodes = (x_first, x_first + lengths[0] + ISLAND_GAP)

    y_bar = p.w + BAR_GAP
    y_low = y_bar + BAR + 0.10
    y_shared = y_low + BUS + BUS_GAP
    y_high = y_shared + SHARED_BUS + BUS_GAP
    y_cascode = y_high + BUS + 0.70
    y_cbar = y_cascode + p.cw + BAR_GAP
    y_in = y_cbar + BAR + 0.10
    y_out = y_in + BUS + BUS_GAP
    return Plan(mirror, cascodes, x_mirror, x_cascodes, y_bar, y_low, y_shared, y_high,
                y_cascode, y_cbar, y_in, y_out, 0.0, span)


def stripe(x_span, y0, y1):
    return box(M.metal[1], x_span[0], y0, x_span[1], y1)


def landing(x_span, y0):
    """Via1 from a stripe onto a bus whose bottom is y0."""
    return cut_box(box(M.via[1], x_span[0], y0, x_span[1], y0 + BUS))


def build(name, params):
    """The whole mirror as a Cell, or ValueError before anything is drawn."""
    check(params)
    p = params
    q = plan(p)
    rail = q.mirror.regions[0]
    cell = Cell(name, ports=tuple(port for port, _ in port_directions(p)))
    x_spine = q.x_right + END_ROOM
    x_join = q.x_left - END_ROOM
    y_ring = (-RING_BELOW, q.y_out + BUS + RING_ABOVE)

    # mirror row: rail down to the ring, drains up to their buses
    shapes, stripes, dummy_bottom = draw_strip(q.mirror, p.model, p.w, p.l, q.x_mirror, 0.0)
    cell.add(shapes)
    # A dummy's Metal1 block can be wider than 5 um, so it joins the ring rather than
    # facing it across a gap below M1.f.
    ends = q.mirror.dummy.index(False), len(q.mirror.dummy) - q.mirror.dummy[::-1].index(False)
    cell.add([box(M.metal[1], stripes[0][0], y_ring[0], stripes[ends[0]][1], dummy_bottom),
              box(M.metal[1], stripes[ends[1]][0], y_ring[0], stripes[-1][1], dummy_bottom)])
    for index, net in enumerate(q.mirror.regions):
        span = stripes[index]
        if net == rail:
            cell.add([stripe(span, y_ring[0], p.w / 2)])
        elif net == "DR":
            cell.add([stripe(span, p.w / 2, q.y_low + BUS), landing(span, q.y_low)])
        else:
            cell.add([stripe(span, p.w / 2, q.y_shared + BUS), landing(span, q.y_shared)])
    cell.add([gate_bar(q.mirror, p.l, q.x_mirror, 0.0, p.w, q.x_mirror, x_spine)])
    cell.add(poly_tap(x_spine, q.y_bar, 2))

    # cascode rows: sources down to their buses, drains up to IN and OUT
    drain_bus = {"IN": q.y_in, "OUT": q.y_out}
    for cascode, x0 in zip(q.cascodes, q.x_cascodes):
        shapes, stripes, _ = draw_strip(cascode, p.model, p.cw, p.cl, x0, q.y_cascode)
        cell.add(shapes)
        middle = q.y_cascode + p.cw / 2
        for index, net in enumerate(cascode.regions):
            span = stripes[index]
            if net == "DR":
                cell.add([stripe(span, q.y_high, middle), landing(span, q.y_high)])
            elif net == "DO":
                top = q.y_shared + SHARED_BUS
                cell.add([stripe(span, top - BUS, middle), landing(span, top - BUS)])
            else:
                cell.add([stripe(span, middle, drain_bus[net] + BUS), landing(span, drain_bus[net])])
        cell.add([gate_bar(cascode, p.cl, x0, q.y_cascode, p.cw, x_join, x0)])
    cell.add(poly_tap(x_join, q.y_cbar, 1))

    # buses, the reference join at the left and the IN spine at the right
    left, right = min(q.x_mirror, q.x_cascodes[0]), q.x_right
    cell.add([
        box(M.metal[2], x_join - BUS / 2, q.y_low, right, q.y_low + BUS),
        box(M.metal[2], left, q.y_shared, right, q.y_shared + SHARED_BUS),
        box(M.metal[2], x_join - BUS / 2, q.y_high, right, q.y_high + BUS),
        box(M.metal[2], x_join - BUS / 2, q.y_low, x_join + BUS / 2, q.y_high + BUS),
        box(M.metal[2], left, q.y_in, x_spine + BUS / 2, q.y_in + BUS),
        box(M.metal[2], q.x_cascodes[1], q.y_out, right, q.y_out + BUS),
        box(M.metal[2], x_spine - BUS / 2, q.y_bar, x_spine + BUS / 2, q.y_in + BUS),
    ])

    # rings: the mirror's rail is the inner ring
    inner = (x_join - RING_SIDE, y_ring[0], x_spine + RING_SIDE, y_ring[1])
    shapes, ports = guardring.device_rings(p.polarity, inner, p.oxide, width=RING_WIDTH)
    cell.add(shapes)
    cell.add(ports)

    cell.add([
        Label("IN", M.metal[2], tech.snap((left + x_spine) / 2), tech.snap(q.y_in + BUS / 2)),
        Label("OUT", M.metal[2], tech.snap((q.x_cascodes[1] + right) / 2), tech.snap(q.y_out + BUS / 2)),
        Label("VC", M.metal[1], x_join, tech.snap(q.y_cbar + BAR / 2)),
    ])
    return cell


# Schematic


def devices(params):
    """The schematic's devices, sized as drawn: both mirror halves, both cascodes and the dummies."""
    from garprim.xschem import Device

    check(params)
    p = params
    rail = p.rail
    f = p.unit_fingers

    def mos(name, drain, gate, source, width, length, fingers):
        return Device(name, p.model, {"D": drain, "G": gate, "S": source, "B": rail},
                      {"w": f"{tech.um_text(width * fingers)}u", "l": f"{tech.um_text(length)}u", "ng": str(fingers), "m": "1"})

    return [
        mos("MR", "DR", "IN", rail, p.w, p.l, f * p.ref),
        mos("MO", "DO", "IN", rail, p.w, p.l, f * p.out),
        mos("MCR", "IN", "VC", "DR", p.cw, p.cl, f * p.ref),
        mos("MCO", "OUT", "VC", "DO", p.cw, p.cl, f * p.out),
        mos("MD1", rail, rail, rail, p.w, p.l, 2 * p.dummies),
        mos("MCD1", "DR", "DR", "DR", p.cw, p.cl, 2 * p.dummies),
        mos("MCD2", "DO", "DO", "DO", p.cw, p.cl, 2 * p.dummies),
    ]


def port_directions(params):
    ports = [("IN", "in"), ("OUT", "out"), ("VC", "in")]
    if params.polarity == "p":
        ports.append(("VDD", "inout"))
    ports.append(("VSS", "inout"))
    return tuple(ports)
