"""Common-centroid differential pair: A and B units in one row as ABBA, dummies at both ends."""

from dataclasses import dataclass, replace

from garprim import guardring, tech
from garprim.layout import Cell, Label, box, contacts
from garprim.mirror import (BAR, BAR_GAP, BUS, BUS_GAP, END_ROOM, RING_ABOVE, RING_SIDE, RING_WIDTH, STRIPE,
                            W_MIN, draw_strip, gate_bar, gate_left, landing, poly_tap, strip, strip_length,
                            stripe)

M = tech.Magic
R = tech.RULES

MODELS = tech.MOS_MODELS
UNITS_MAX = 16                                     # per side
UNIT_FINGERS_MAX = 16
DUMMIES_MAX = 4

RING_BELOW = 0.60                                  # INN pad to the ring, um

# Current limits, in uA
LANDING_CUTS = 1                                   # Via1 cuts under a 0.26 um stripe on a 0.30 um bus
REGION_UA_MAX = 1e3 * min(tech.em_limit_ma(1, STRIPE), LANDING_CUTS * tech.EM_MA_PER_CUT[1])
BUS_UA_MAX = 1e3 * tech.em_limit_ma(2, BUS)


@dataclass(frozen=True)
class Params(tech.MosModel):
    model: str = "sg13_lv_nmos"
    w: float = 2.0             # finger width, um
    l: float = 1.0             # channel length, um
    units: int = 2             # units per side
    unit_fingers: int = 2      # fingers of one unit
    dummies: int = 1           # dummy fingers at each end of the row
    tail_ua: float = 20.0      # design tail current


def check(params):
    """Raise ValueError naming the parameter and its limit; return nothing."""
    p = params
    if p.model not in MODELS:
        raise ValueError(f"model = {p.model!r} is not one of {', '.join(MODELS)}")
    for name in ("units", "unit_fingers", "dummies"):
        value = getattr(p, name)
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise ValueError(f"{name} = {value!r}: a whole number of at least 1 is needed")
    if p.units % 2 or p.units > UNITS_MAX:
        raise ValueError(f"units = {p.units} must be even and at most {UNITS_MAX}, "
                         "so that the row reads ABBA and both sides share one centroid")
    if p.unit_fingers % 2 or p.unit_fingers > UNIT_FINGERS_MAX:
        raise ValueError(f"unit_fingers = {p.unit_fingers} must be even and at most {UNIT_FINGERS_MAX}, "
                         "so that both ends of a unit are source")
    if p.dummies > DUMMIES_MAX:
        raise ValueError(f"dummies = {p.dummies} is above the limit of {DUMMIES_MAX}")
    for name, low in (("w", W_MIN), ("l", tech.L_MIN[p.model])):
        tech.check_finger(name, getattr(p, name), low, p.model)

    if not isinstance(p.tail_ua, (int, float)) or isinstance(p.tail_ua, bool) or not 0 < p.tail_ua:
        raise ValueError(f"tail_ua = {p.tail_ua!r}: the design current must be positive")
    region_ua = region_current(p)
    limit = min(REGION_UA_MAX, 1e3 * contacts(p.w) * tech.EM_MA_PER_CUT["Cont"])
    if region_ua > limit + 1e-9:
        raise ValueError(f"tail_ua = {p.tail_ua}: a source or drain region carries {region_ua:.4g} uA, "
                         f"above the {limit:.0f} uA of its contacts, Metal1 stripe and Via1 at w = {p.w} um")
    if p.tail_ua > BUS_UA_MAX + 1e-9:
        raise ValueError(f"tail_ua = {p.tail_ua}: above the {BUS_UA_MAX:.0f} uA "
                         f"that a {BUS} um Metal2 bus may carry")


def region_current(params):
    """Largest current of one source or drain region in uA.

    A large input steers the whole tail into one side, and a region then carries
    two of that side's fingers.
    """
    return 2 * params.tail_ua / (params.units * params.unit_fingers)


def pattern(units):
    """Unit order along the row: ABBA repeated, `units` of each side."""
    return "ABBA" * (units // 2)


# Row


def row(params):
    """The row's nets: A drains on DP, B drains on DN, gates INP and INN, all else TAIL."""
    p = params
    order = pattern(p.units)
    base = strip(order, p.unit_fingers, p.dummies, {"A": "TAIL", "B": "TAIL"}, {"A": "DP", "B": "DN"}, "G", "TAIL")
    gates = list(base.gates)
    index = p.dummies
    for kind in order:
        for _ in range(p.unit_fingers):
            gates[index] = "INP" if kind == "A" else "INN"
            index += 1
    return replace(base, gates=tuple(gates))


@dataclass(frozen=True)
class Plan:
    """Heights of every level, bottom to top; the row's diffusion starts at (0, 0)."""
    row: object
    y_low_bar: float        # INN bar
    y_bar: float            # INP bar
    y_tail: float
    y_dp: float
    y_dn: float
    length: float


def plan(params):
    p = params
    y_bar = p.w + BAR_GAP
    y_tail = y_bar + BAR + 0.10
    y_dp = y_tail + BUS + BUS_GAP
    y_dn = y_dp + BUS + BUS_GAP
    nets = row(p)
    return Plan(nets, -BAR_GAP - BAR, y_bar, y_tail, y_dp, y_dn, strip_length(nets, p.l))


def build(name, params):
    """The whole pair as a Cell, or ValueError before anything is drawn."""
    check(params)
    p = params
    q = plan(p)
    nets = q.row
    cell = Cell(name, ports=tuple(port for port, _ in port_directions(p)))
    x_spine = q.length + END_ROOM
    x_left = -END_ROOM

    # draw_strip runs every active gate up to the top bar, so the B gates are redrawn down to the bottom one
    shapes, stripes, _ = draw_strip(nets, p.model, p.w, p.l, 0.0, 0.0)
    b_gates = [index for index, gate in enumerate(nets.gates) if gate == "INN"]
    moved = {tech.snap(gate_left(index, p.l)) for index in b_gates}
    top = tech.snap(p.w + BAR_GAP)
    cell.add([shape for shape in shapes if not (shape.layer == M.poly and shape.x0 in moved and shape.y1 == top)])
    for index in b_gates:
        x = gate_left(index, p.l)
        cell.add([box(M.poly, x, -BAR_GAP, x + p.l, p.w + R["Gat.c"])])

    # gate bars: INP tapped beyond the right end, INN under the row's centre
    a_only = replace(nets, dummy=tuple(dummy or gate == "INN" for dummy, gate in zip(nets.dummy, nets.gates)))
    cell.add([gate_bar(a_only, p.l, 0.0, 0.0, p.w, x_spine, x_spine)])
    cell.add(poly_tap(x_spine, q.y_bar, 1))
    first, last = gate_left(b_gates[0], p.l), gate_left(b_gates[-1], p.l) + p.l
    centre = tech.snap(q.length / 2)
    cell.add([box(M.poly, first, q.y_low_bar, last, q.y_low_bar + BAR)])
    cell.add(poly_tap(centre, q.y_low_bar, 1))

    # Every drain stripe rises to the top of the DN bus, so both sides have equal stripes.
    ends = p.dummies, len(nets.regions) - p.dummies - 1
    drains = [index for index, net in enumerate(nets.regions) if net in ("DP", "DN")]
    drain_top = q.y_dn + BUS
    bus_y = {"DP": q.y_dp, "DN": q.y_dn}
    for index in range(ends[0], ends[1] + 1):
        span, net = stripes[index], nets.regions[index]
        if net == "TAIL":
            cell.add([stripe(span, p.w / 2, q.y_tail + BUS), landing(span, q.y_tail)])
        else:
            cell.add([stripe(span, p.w / 2, drain_top), landing(span, bus_y[net])])

    # buses
    tail_span = stripes[ends[0]][0], stripes[ends[1]][1]
    drain_span = stripes[drains[0]][0], stripes[drains[-1]][1]
    cell.add([box(M.metal[2], tail_span[0], q.y_tail, tail_span[1], q.y_tail + BUS),
              box(M.metal[2], drain_span[0], q.y_dp, drain_span[1], q.y_dp + BUS),
              box(M.metal[2], drain_span[0], q.y_dn, drain_span[1], q.y_dn + BUS)])

    # rings
    pad_bottom = q.y_low_bar - 0.05                # poly_tap's Metal1 overhang
    bottom = pad_bottom - RING_BELOW
    inner = (x_left - RING_SIDE, bottom, x_spine + RING_SIDE, drain_top + RING_ABOVE)
    shapes, ports = guardring.device_rings(p.polarity, inner, p.oxide, width=RING_WIDTH)
    cell.add(shapes)
    cell.add(ports)

    middle = tech.snap((drain_span[0] + drain_span[1]) / 2)
    cell.add([
        Label("INP", M.metal[1], x_spine, tech.snap(q.y_bar + BAR / 2)),
        Label("INN", M.metal[1], centre, tech.snap(q.y_low_bar + BAR / 2)),
        Label("TAIL", M.metal[2], tech.snap((tail_span[0] + tail_span[1]) / 2), tech.snap(q.y_tail + BUS / 2)),
        Label("DP", M.metal[2], middle, tech.snap(q.y_dp + BUS / 2)),
        Label("DN", M.metal[2], middle, tech.snap(q.y_dn + BUS / 2)),
    ])
    return cell


# Schematic


def devices(params):
    """The schematic's devices, sized as drawn: both sides and the dummies."""
    from garprim.xschem import Device

    check(params)
    p = params
    bulk = p.rail
    fingers = p.units * p.unit_fingers

    def mos(name, drain, gate, count):
        return Device(name, p.model, {"D": drain, "G": gate, "S": "TAIL", "B": bulk},
                      {"w": f"{tech.um_text(p.w * count)}u", "l": f"{tech.um_text(p.l)}u", "ng": str(count), "m": "1"})

    return [mos("MA", "DP", "INP", fingers), mos("MB", "DN", "INN", fingers), mos("MD", "TAIL", "TAIL", 2 * p.dummies)]


def port_directions(params):
    ports = [("INP", "in"), ("INN", "in"), ("DP", "out"), ("DN", "out"), ("TAIL", "inout")]
    if params.polarity == "p":
        ports.append(("VDD", "inout"))
    ports.append(("VSS", "inout"))
    return tuple(ports)
