"""One small MOS device in its guard rings, so that each ring kind can be signed off on its own."""

from dataclasses import dataclass

from garprim import guardring, tech
from garprim.layout import Cell, Label, box
from garprim.mirror import (BAR, BAR_GAP, BUS, END_ROOM, RING_ABOVE, RING_BELOW, RING_SIDE, W_MIN, draw_strip,
                            gate_bar, landing, poly_tap, strip, strip_length, stripe)

M = tech.Magic

KINDS = guardring.KINDS
POLARITY = {"ptap": "n", "nwell": "p"}
MODELS = tech.MOS_MODELS
FINGERS_MAX = 16
BAR_TO_BUS = 0.10                                  # gate bar to the drain bus


@dataclass(frozen=True)
class Params(tech.MosModel):
    kind: str = "ptap"             # "ptap" around an NMOS, "nwell" (inside a p+ ring) around a PMOS
    model: str = "sg13_lv_nmos"
    w: float = 1.0                 # finger width, um
    l: float = 0.13                # channel length, um
    fingers: int = 2               # active fingers, in pairs sharing a drain
    ring_width: float = 0.5        # um


def check(params):
    """Raise ValueError naming the parameter and its limit; return nothing."""
    p = params
    if p.kind not in KINDS:
        raise ValueError(f"kind = {p.kind!r} is not one of {', '.join(KINDS)}")
    if p.model not in MODELS:
        raise ValueError(f"model = {p.model!r} is not one of {', '.join(MODELS)}")
    if p.polarity != POLARITY[p.kind]:
        wanted = next(kind for kind, polarity in POLARITY.items() if polarity == p.polarity)
        raise ValueError(f"kind = {p.kind!r} does not fit {p.model}, whose bulk needs kind = {wanted!r}")

    if not isinstance(p.fingers, int) or isinstance(p.fingers, bool) or p.fingers < 2:
        raise ValueError(f"fingers = {p.fingers!r}: a whole number of at least 2 is needed")
    if p.fingers % 2 or p.fingers > FINGERS_MAX:
        raise ValueError(f"fingers = {p.fingers} must be even and at most {FINGERS_MAX}, "
                         "so that both ends of the device are source")

    for name, low in (("w", W_MIN), ("l", tech.L_MIN[p.model])):
        tech.check_finger(name, getattr(p, name), low, p.model)
    guardring.check_width(p.ring_width, p.oxide, "ring_width")


def row(params):
    """Regions and gates of the row: the device's fingers between one dummy at each end."""
    rail = params.rail
    return strip("A", params.fingers, 1, {"A": rail}, {"A": "D"}, "G", rail)


def build(name, params):
    """The device in its rings as a Cell, or ValueError before anything is drawn."""
    check(params)
    p = params
    nets = row(p)
    cell = Cell(name, ports=tuple(port for port, _ in port_directions(p)))
    length = strip_length(nets, p.l)
    x_spine = length + END_ROOM
    y_bar = p.w + BAR_GAP
    y_bus = y_bar + BAR + BAR_TO_BUS
    bottom, top = -RING_BELOW, y_bus + BUS + RING_ABOVE

    # row: the rail down to the inner ring, drains up to their bus
    shapes, stripes, dummy_bottom = draw_strip(nets, p.model, p.w, p.l, 0.0, 0.0)
    cell.add(shapes)
    last = len(stripes) - 1
    cell.add([box(M.metal[1], stripes[0][0], bottom, stripes[1][1], dummy_bottom),
              box(M.metal[1], stripes[last - 1][0], bottom, stripes[last][1], dummy_bottom)])
    for span, net in zip(stripes, nets.regions):
        if net == p.rail:
            cell.add([stripe(span, bottom, p.w / 2)])
        else:
            cell.add([stripe(span, p.w / 2, y_bus + BUS), landing(span, y_bus)])
    drain_span = stripes[1][0], stripes[last - 1][1]
    cell.add([box(M.metal[2], drain_span[0], y_bus, drain_span[1], y_bus + BUS)])

    # gate bar, tapped beyond the right end
    cell.add([gate_bar(nets, p.l, 0.0, 0.0, p.w, x_spine, x_spine)])
    cell.add(poly_tap(x_spine, y_bar, 1))

    inner = (-END_ROOM - RING_SIDE, bottom, x_spine + RING_SIDE, top)
    shapes, ports = guardring.device_rings(p.polarity, inner, p.oxide, width=p.ring_width)
    cell.add(shapes)
    cell.add(ports)

    cell.add([
        Label("D", M.metal[2], tech.snap((drain_span[0] + drain_span[1]) / 2), tech.snap(y_bus + BUS / 2)),
        Label("G", M.metal[1], x_spine, tech.snap(y_bar + BAR / 2)),
    ])
    return cell


# Schematic


def devices(params):
    """The schematic's devices, sized as drawn: the device and its two dummies."""
    from garprim.xschem import Device

    check(params)
    p = params
    rail = p.rail

    def mos(name, drain, gate, count):
        return Device(name, p.model, {"D": drain, "G": gate, "S": rail, "B": rail},
                      {"w": f"{tech.um_text(p.w * count)}u", "l": f"{tech.um_text(p.l)}u", "ng": str(count), "m": "1"})

    return [mos("M1", "D", "G", p.fingers), mos("MD", rail, rail, 2)]


def port_directions(params):
    ports = [("D", "out"), ("G", "in")]
    if params.polarity == "p":
        ports.append(("VDD", "inout"))
    ports.append(("VSS", "inout"))
    return tuple(ports)
