"""Closed tap rings: a p+ tap ring in the substrate and an n+ tap ring in n-well."""

from dataclasses import dataclass

from garprim import tech
from garprim.layout import Cell, Label, box, ring

M = tech.Magic
R = tech.RULES

KINDS = ("ptap", "nwell")
TAP_MIN = R["Cnt.a"] + 2 * R["Cnt.c"]
PTAP_GAP = 0.80                     # n-well edge to the p+ ring around it
# Magic grows ThickGateOx by TGO.a round an hv ring, and the strip must still meet TGO.f.
TAP_MIN_HV = tech.snap(R["TGO.f"] - 2 * R["TGO.a"])
# One row of contacts runs down the ring's middle, and our ring check flags any part of a
# ring more than 0.24 um from a contact.
TAP_MAX = 0.64
# The contact row is centred, so an odd multiple of 5 nm puts its edges between grid
# points, and snapping can leave a side too narrow for Magic to place any contact.
TAP_GRID = 2 * tech.GRID


@dataclass
class Ring:
    kind: str
    shapes: list
    inner: tuple   # box the ring leaves free
    outer: tuple   # outermost edge, well included
    port: Label


def well_enclosure(oxide):
    return R["NW.e1"] if oxide == "hv" else R["NW.e"]


def check_width(width, oxide, name="width"):
    """Raise ValueError unless a ring of this width can be drawn in the oxide."""
    if not isinstance(width, (int, float)) or isinstance(width, bool):
        raise ValueError(f"{name} = {width!r} is not a length in um")
    if oxide == "hv" and width < TAP_MIN_HV - 1e-9:
        raise ValueError(f"{name} = {width} um is below the minimum of {TAP_MIN_HV:.2f} um "
                         "for an hv ring's ThickGateOx (TGO.a, TGO.f)")
    if width < TAP_MIN - 1e-9:
        raise ValueError(f"{name} = {width} um is below the minimum of {TAP_MIN:.2f} um "
                         "for one contact with its Activ enclosure (Cnt.a, Cnt.c)")
    if width > TAP_MAX + 1e-9:
        raise ValueError(f"{name} = {width} um is above the limit of {TAP_MAX} um for one row of contacts")
    if abs(round(width / TAP_GRID) * TAP_GRID - width) > 1e-9:
        raise ValueError(f"{name} = {width} um is not a multiple of {TAP_GRID:.2f} um, "
                         "so its contact row would fall between grid points")


def tap_ring(kind, inner, width=0.5, oxide="hv", net=None):
    """A contacted tap ring whose inner diffusion edge is the box `inner`.

    The n-well kind also paints the n-well over the whole enclosed box,
    so that devices placed inside sit in the same well as the ring.
    """
    if kind not in KINDS:
        raise ValueError(f"ring kind {kind!r} is not one of {', '.join(KINDS)}")
    if oxide not in ("lv", "hv"):
        raise ValueError(f"oxide {oxide!r} is not lv or hv")
    check_width(width, oxide)
    x0, y0, x1, y1 = (tech.snap(v) for v in inner)
    if x1 - x0 < 2 * R["Act.b"] or y1 - y0 < 2 * R["Act.b"]:
        raise ValueError(f"ring box {inner} is too small to leave an opening")

    diffusion = (M.ntap if kind == "nwell" else M.ptap)[oxide]
    contact = (M.ntap_contact if kind == "nwell" else M.ptap_contact)[oxide]
    ox0, oy0, ox1, oy1 = x0 - width, y0 - width, x1 + width, y1 + width

    shapes = ring(diffusion, ox0, oy0, ox1, oy1, width)
    margin = (width - R["Cnt.a"]) / 2
    shapes += ring(contact, ox0 + margin, oy0 + margin, ox1 - margin, oy1 - margin, R["Cnt.a"])
    shapes += ring(M.metal[1], ox0, oy0, ox1, oy1, width)

    outer = (ox0, oy0, ox1, oy1)
    if kind == "nwell":
        grow = well_enclosure(oxide)
        outer = (ox0 - grow, oy0 - grow, ox1 + grow, oy1 + grow)
        shapes.insert(0, box(M.nwell, *outer))

    name = net or ("VSS" if kind == "ptap" else "VDD")
    port = Label(name, M.metal[1], tech.snap((ox0 + ox1) / 2), tech.snap(oy0 + width / 2))
    return Ring(kind, shapes, (x0, y0, x1, y1), outer, port)


def device_rings(polarity, inner, oxide, width=0.5, well_net="VDD", ptap_net="VSS"):
    """Rings of a MOS primitive: a p+ tap ring for NMOS, and for PMOS an n-well ring inside one.

    Returns the shapes and the port labels of the rings.
    """
    if polarity == "n":
        ptap = tap_ring("ptap", inner, width=width, oxide=oxide, net=ptap_net)
        return ptap.shapes, [ptap.port]
    nwell = tap_ring("nwell", inner, width=width, oxide=oxide, net=well_net)
    ox0, oy0, ox1, oy1 = nwell.outer
    ptap = tap_ring("ptap", (ox0 - PTAP_GAP, oy0 - PTAP_GAP, ox1 + PTAP_GAP, oy1 + PTAP_GAP),
                    width=width, oxide=oxide, net=ptap_net)
    return nwell.shapes + ptap.shapes, [nwell.port, ptap.port]


@dataclass(frozen=True)
class Params:
    kind: str = "ptap"
    width: float = 0.5
    size: tuple = (10.0, 10.0)
    oxide: str = "hv"


def build(name, params):
    """A ring on its own as a cell; signoff cannot match it by lvs, so it is not signed off alone."""
    found = tap_ring(params.kind, (0.0, 0.0, *params.size), width=params.width, oxide=params.oxide)
    cell = Cell(name, ports=(found.port.text,))
    cell.add(found.shapes)
    cell.add([found.port])
    return cell

