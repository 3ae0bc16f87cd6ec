"""One MOS device in one row, with dummies at both ends, inside its guard rings."""

from dataclasses import dataclass
import math

from garprim import guardring, tech
from garprim.layout import Cell, Label, box, contacts, cut_box, cut_count, stack_span, whole_pitches
from garprim.mirror import BAR, BAR_GAP, SD, STRIPE, W_MIN

M = tech.Magic
R = tech.RULES

MODELS = tech.MOS_MODELS
FINGERS_MAX = 64
DUMMIES_MAX = 4

# Row cross-section, in um from the diffusion's lower left corner
BUS_MIN = 0.30                                     # Metal2 bus under one Via1 row
BUS_TOP = -0.25                                    # source bus top, below the gates' end caps
BUS_GAP = R["Mn.f"]                                # a bus may be wide enough for Mn.f
RING_SIDE = 1.60                                   # row end to the ring
RING_ABOVE = 0.80                                  # gate bar to the ring, for TGO.e in hv rows
RING_BELOW = 0.60                                  # drain bus to the ring
RING_WIDTH = 0.50
# The kit's deck spaces Metal1 at M1.f from 5 um of width, so stripes stay narrower.
STRIPE_MAX = 4.9


@dataclass(frozen=True)
class Params(tech.MosModel):
    model: str = "sg13_lv_nmos"
    w: float = 2.0             # finger width, um
    l: float = 0.5             # channel length, um
    fingers: int = 4
    dummies: int = 1           # dummy fingers at each end
    current_ua: float = 20.0   # design drain current, for the straps


@dataclass(frozen=True)
class Straps:
    stripe: float              # Metal1 stripe width, um
    bus: float                 # Metal2 bus height, um
    region_ma: float           # worst source or drain region current
    bus_ma: float


def limits(params):
    """The parameter ranges on their own, before any strap is sized."""
    p = params
    if p.model not in MODELS:
        raise ValueError(f"model = {p.model!r} is not one of {', '.join(MODELS)}")
    for name, high in (("fingers", FINGERS_MAX), ("dummies", DUMMIES_MAX)):
        value = getattr(p, name)
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise ValueError(f"{name} = {value!r}: a whole number of at least 1 is needed")
        if value > high:
            raise ValueError(f"{name} = {value} is above the limit of {high}")
    tech.check_finger("w", p.w, W_MIN, p.model)
    tech.check_finger("l", p.l, tech.L_MIN[p.model], p.model)
    current = p.current_ua
    if not isinstance(current, (int, float)) or isinstance(current, bool) or not 0 < current < math.inf:
        raise ValueError(f"current_ua = {current!r}: the design current must be positive")


def check(params):
    """Raise ValueError naming the parameter and its limit for every set that build() can't draw."""
    straps(params)


# Row


def gates(params):
    """Net of every gate along the row, the dummies' as "S"."""
    ends = ("S",) * params.dummies
    return ends + ("G",) * params.fingers + ends


def regions(params):
    """Net of every diffusion region along the row: sources and drains alternate, dummies' on S."""
    ends = ("S",) * params.dummies
    inner = tuple("S" if index % 2 == 0 else "D" for index in range(params.fingers + 1))
    return ends + inner + ends


def pitch(params):
    return params.l + SD


def row_length(params):
    count = len(gates(params))
    return count * params.l + (count + 1) * SD


def gate_left(params, index):
    return SD + index * pitch(params)


def region_centre(params, index):
    return tech.snap(index * pitch(params) + SD / 2)


def region_fingers(params):
    """Active gates beside each region, which share its current."""
    nets = gates(params)
    found = []
    for index in range(len(nets) + 1):
        beside = [nets[side] for side in (index - 1, index) if 0 <= side < len(nets)]
        found.append(beside.count("G"))
    return found


# Strap sizing


def straps(params):
    """Size stripes, contacts, Via1 and buses from the design current, or raise."""
    limits(params)
    p = params
    finger_ma = 1e-3 * p.current_ua / p.fingers
    region_ma = max(region_fingers(p)) * finger_ma
    bus_ma = 1e-3 * p.current_ua

    stripe = STRIPE if tech.em_limit_ma(1, STRIPE) >= region_ma else tech.snap_up(region_ma / tech.EM_MA_PER_UM[1])
    widest = min(STRIPE_MAX, tech.snap_down(pitch(p) - R["M1.b"]))
    if stripe > widest + 1e-9:
        raise ValueError(f"current_ua = {p.current_ua}: a source or drain region carries {1e3 * region_ma:.1f} uA, "
                         f"which needs a {stripe} um Metal1 stripe, but only {widest} um fit at l = {p.l} um")
    column = contacts(p.w) * tech.EM_MA_PER_CUT["Cont"]
    if column < region_ma:
        raise ValueError(f"current_ua = {p.current_ua}: a source or drain region carries {1e3 * region_ma:.1f} uA, "
                         f"above the {1e3 * column:.0f} uA of its {contacts(p.w)} contacts at w = {p.w} um")

    # Each stripe lands on its bus through one Via1 array, so the bus grows a cut row
    # at a time until that array carries the region's current.
    bus = BUS_MIN if tech.em_limit_ma(2, BUS_MIN) >= bus_ma else tech.snap_up(bus_ma / tech.EM_MA_PER_UM[2])
    while cut_count(*landing(stripe, bus), 1) * tech.EM_MA_PER_CUT[1] < region_ma:
        bus = tech.snap(bus + R["V1.a"] + R["V1.b"])
    return Straps(stripe, bus, region_ma, bus_ma)


def landing(stripe, bus):
    """(width, height) of the room for Via1 where a stripe meets its bus.

    Magic centres its cuts in the box, so the box is cut to whole pitches with
    the end cap at both ends. A stripe too narrow for end caps across it keeps
    its full width, which leaves V1.c across and the end caps along the bus.
    The via itself is drawn shrunk to its cuts.
    """
    if stripe < R["V1.a"] + 2 * tech.CUT_ENDCAP - 1e-9:
        return stripe, whole_pitches(bus, 1, R["V1.b"])
    return stack_span(stripe, bus, [1])


# Geometry


def diffusion_layers(params):
    if params.polarity == "n":
        return M.ndiff[params.oxide], M.ndiff_contact[params.oxide]
    return M.pdiff[params.oxide], M.pdiff_contact[params.oxide]


def heights(params, found):
    """Bottom and top of the source bus, the drain bus and the gate bar."""
    source = (BUS_TOP - found.bus, BUS_TOP)
    drain = (source[0] - BUS_GAP - found.bus, source[0] - BUS_GAP)
    bar = (params.w + BAR_GAP, params.w + BAR_GAP + BAR)
    return source, drain, bar


def contact_strip(x0, x1, y_bar):
    """A poly contact along a bar from x0 to x1, with its Metal1."""
    y0, y1 = y_bar + R["Cnt.d"], y_bar + BAR - R["Cnt.d"]
    grow = R["M1.c1"]
    return [box(M.poly_contact, x0, y0, x1, y1),
            box(M.metal[1], x0 - grow, y0 - grow, x1 + grow, y1 + grow)]


def row(params, found):
    """Diffusion, contacts, gates and stripes of the row, with the dummies' ties."""
    p = params
    source, drain, (bar_bottom, bar_top) = heights(p, found)
    diffusion, contact = diffusion_layers(p)
    shapes = [box(diffusion, 0, 0, row_length(p), p.w)]

    # stripes down to their bus, with a Via1 landing
    stripe_top = p.w - R["Cnt.c"] + R["M1.c1"]
    width, height = landing(found.stripe, found.bus)
    for index, net in enumerate(regions(p)):
        centre = region_centre(p, index)
        shapes.append(box(contact, centre - R["Cnt.a"] / 2, R["Cnt.c"], centre + R["Cnt.a"] / 2, p.w - R["Cnt.c"]))
        span = (centre - found.stripe / 2, centre + found.stripe / 2)
        bus = source if net == "S" else drain
        shapes.append(box(M.metal[1], span[0], bus[0], span[1], stripe_top))
        middle = tech.snap((bus[0] + bus[1]) / 2)
        shapes.append(cut_box(box(M.via[1], centre - width / 2, middle - height / 2,
                                  centre + width / 2, middle + height / 2)))

    nets = gates(p)
    for index, net in enumerate(nets):
        x = gate_left(p, index)
        shapes.append(box(M.poly, x, -R["Gat.c"], x + p.l, bar_bottom if net == "G" else bar_top))
        if net == "S":
            centre = tech.snap(x + p.l / 2)
            shapes.append(box(M.poly, centre - BAR / 2, bar_bottom, centre + BAR / 2, bar_top))
            shapes += contact_strip(centre - R["Cnt.a"] / 2, centre + R["Cnt.a"] / 2, bar_bottom)

    # Each end's dummy contacts join the stripe outside them, and no stripe inside,
    # which for an odd finger count is a drain.
    tie = (bar_bottom + R["Cnt.d"] - R["M1.c1"], bar_top - R["Cnt.d"] + R["M1.c1"])
    last = len(regions(p)) - 1
    left, right = range(0, p.dummies), range(last - p.dummies + 1, last + 1)
    for inner, outer, ties in ((p.dummies - 1, 0, left), (len(nets) - p.dummies, last, right)):
        pad = tech.snap(gate_left(p, inner) + p.l / 2)
        x0, x1 = sorted((pad, region_centre(p, outer)))
        shapes.append(box(M.metal[1], x0 - STRIPE / 2, tie[0], x1 + STRIPE / 2, tie[1]))
        for index in ties:
            centre = region_centre(p, index)
            shapes.append(box(M.metal[1], centre - found.stripe / 2, stripe_top, centre + found.stripe / 2, tie[1]))
    return shapes


def gate_bar(params):
    """Poly bar over the active gates with its Metal1 strap."""
    p = params
    first, last = p.dummies, p.dummies + p.fingers - 1
    x0, x1 = gate_left(p, first), gate_left(p, last) + p.l
    centre = tech.snap((x0 + x1) / 2)
    x0, x1 = min(x0, centre - BAR / 2), max(x1, centre + BAR / 2)
    bottom = p.w + BAR_GAP
    shapes = [box(M.poly, x0, bottom, x1, bottom + BAR)] + contact_strip(x0 + R["Cnt.d"], x1 - R["Cnt.d"], bottom)

    # A one-finger strap is short, so it grows upwards to the Metal1 area rule.
    strap = shapes[-1]
    if strap.width * strap.height < R["M1.d"]:
        shapes[-1] = box(M.metal[1], strap.x0, strap.y0, strap.x1, strap.y0 + tech.snap_up(R["M1.d"] / strap.width))
    return shapes


def bus_span(params, net, found):
    """(x0, x1) of a bus over its stripes, lengthened about its middle to the Metal2 area rule."""
    indices = [index for index, name in enumerate(regions(params)) if name == net]
    x0 = region_centre(params, indices[0]) - found.stripe / 2
    x1 = region_centre(params, indices[-1]) + found.stripe / 2
    grow = max(0.0, tech.snap_up(R["Mn.d"] / found.bus) - (x1 - x0))
    return tech.snap(x0 - tech.snap_up(grow / 2)), tech.snap(x1 + tech.snap_up(grow / 2))


def build(name, params):
    """The device row in its rings as a Cell, or ValueError before anything is drawn."""
    p = params
    found = straps(p)
    source, drain, bar = heights(p, found)
    cell = Cell(name, ports=tuple(port for port, _ in port_directions(p)))
    bar_shapes = gate_bar(p)
    cell.add(row(p, found))
    cell.add(bar_shapes)

    spans = {}
    for net, (y0, y1) in (("S", source), ("D", drain)):
        spans[net] = bus_span(p, net, found)
        cell.add([box(M.metal[2], spans[net][0], y0, spans[net][1], y1)])

    # wide stripes reach past the row's ends
    left = min(0.0, region_centre(p, 0) - found.stripe / 2)
    right = max(row_length(p), region_centre(p, len(regions(p)) - 1) + found.stripe / 2)
    inner = (left - RING_SIDE, drain[0] - RING_BELOW, right + RING_SIDE, bar[1] + RING_ABOVE)
    shapes, ports = guardring.device_rings(p.polarity, inner, p.oxide, width=RING_WIDTH,
                                           well_net="B", ptap_net="B" if p.polarity == "n" else "VSS")
    cell.add(shapes)
    cell.add(ports)

    strap = bar_shapes[-1]
    cell.add([
        Label("S", M.metal[2], tech.snap(sum(spans["S"]) / 2), tech.snap(sum(source) / 2)),
        Label("D", M.metal[2], tech.snap(sum(spans["D"]) / 2), tech.snap(sum(drain) / 2)),
        Label("G", M.metal[1], tech.snap((strap.x0 + strap.x1) / 2), tech.snap((strap.y0 + strap.y1) / 2)),
    ])
    return cell


# Schematic


def devices(params):
    """The schematic's devices, sized as drawn: the device and its dummies."""
    from garprim.xschem import Device

    check(params)
    p = params

    def mos(name, drain, gate, source, count):
        return Device(name, p.model, {"D": drain, "G": gate, "S": source, "B": "B"},
                      {"w": f"{tech.um_text(p.w * count)}u", "l": f"{tech.um_text(p.l)}u", "ng": str(count), "m": "1"})

    found = [mos("M1", "D", "G", "S", p.fingers)]
    # With an odd finger count the row ends on a drain, and the dummy beside it
    # lies between that drain and the source.
    if p.fingers % 2:
        found.append(mos("MD1", "S", "S", "S", 2 * p.dummies - 1))
        found.append(mos("MD2", "D", "S", "S", 1))
    else:
        found.append(mos("MD1", "S", "S", "S", 2 * p.dummies))
    return found


def port_directions(params):
    ports = [("D", "inout"), ("G", "in"), ("S", "inout"), ("B", "inout")]
    if params.polarity == "p":
        ports.append(("VSS", "inout"))
    return tuple(ports)
