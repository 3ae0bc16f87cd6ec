"""cap_cmim array: used units inside rings of dummy units, on one Metal5 bottom plate, in a p+ tap ring."""

from dataclasses import dataclass
import math

from garprim import guardring, tech
from garprim.layout import Cell, Label, box

M = tech.Magic
R = tech.RULES

MODEL = "cap_cmim"
SIDE_MIN = tech.CMIM_SIDE_MIN
SIDE_MAX = tech.CMIM_SIDE_MAX
COUNT_MAX = 16                  # used units a side
DUMMIES_MAX = 3

# Unit cross-section, in um
PLATE_INSET = R["MIM.d"]                            # Vmim and its TopMetal1 plate inside the MIM
PLATE_MIN = R["TM1.a"]
# Only the kit's Magic deck has this rule (MIM.c + MIM.d + Mn.b from Vmim to TopVia1), but we
# keep it, so the ties pass both decks. Magic measures it between its tiles, and a TopVia1
# tile is the cut grown by TV1.c.
TIE_SPACE = R["MIM.c"] + R["MIM.d"] + R["Mn.b"]
CUT = R["TV1.a"]
TIE_CUT = TIE_SPACE - PLATE_INSET + R["TV1.c"]      # MIM edge to the tie's TopVia1 cut
SHEET_EDGE = TIE_CUT + CUT + R["TV1.c"]             # MIM edge to the Metal5 sheet's edge
TAB_EDGE = TIE_CUT + CUT + R["TV1.d"]               # MIM edge to the end of a dummy's tab
RING_GAP = 0.40                                     # tab end to the tap ring; no rule sets it
RING_WIDTH = 0.50


@dataclass(frozen=True)
class Params:
    w: float = 10.0           # unit width along x, um
    l: float = 10.0           # unit length along y, um
    rows: int = 2             # used units
    columns: int = 2
    dummies: int = 1          # rings of dummy units around the used ones

    @property
    def used(self):
        return self.rows * self.columns

    @property
    def across(self):
        return self.columns + 2 * self.dummies

    @property
    def down(self):
        return self.rows + 2 * self.dummies


def check(params):
    """Raise ValueError naming the parameter and its limit; return nothing."""
    p = params
    for name in ("rows", "columns", "dummies"):
        value = getattr(p, name)
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise ValueError(f"{name} = {value!r}: a whole number of at least 1 is needed")
    for name in ("rows", "columns"):
        if getattr(p, name) > COUNT_MAX:
            raise ValueError(f"{name} = {getattr(p, name)} is above the limit of {COUNT_MAX} used units a side")
    if p.dummies > DUMMIES_MAX:
        raise ValueError(f"dummies = {p.dummies} is above the limit of {DUMMIES_MAX} rings")
    for name in ("w", "l"):
        tech.check_length(name, getattr(p, name), SIDE_MIN, SIDE_MAX,
                          f"the kit's {MODEL} minimum of {SIDE_MIN} um", f"the kit's {MODEL} maximum of {SIDE_MAX} um")
    area = p.across * p.down * p.w * p.l
    if area > R["MIM.gR"]:
        raise ValueError(f"the array holds {area:.0f} um2 of MIM with its dummies, above the "
                         f"{R['MIM.gR']:.0f} um2 recommended for a whole chip (MIM.gR)")


def drawn_value(params):
    """The kit's nominal capacitance of the used units, in F."""
    check(params)
    p = params
    unit = tech.CMIM_AREA_F * p.w * p.l + tech.CMIM_PERIMETER_F * 2 * (p.w + p.l)
    return p.used * unit


# Pitch


def plate(side):
    """Width of the top plate's TopMetal1 across a unit side, and the inset on its low edge."""
    width = tech.snap(max(side - 2 * PLATE_INSET, PLATE_MIN))
    # an odd side leaves the plate 5 nm nearer its high edge
    return width, round(math.floor((side - width) / 2 / tech.GRID + 1e-6) * tech.GRID, 4)


def gap(side):
    """MIM to MIM: MIM.b, or more where plates of different nets would face closer than TM1.b."""
    width, _ = plate(side)
    return tech.snap_up(max(R["MIM.b"], R["TM1.b"] - (side - width)))


def pitch(params):
    return params.w + gap(params.w), params.l + gap(params.l)


def is_dummy(params, column, row):
    d = params.dummies
    return not (d <= column < d + params.columns and d <= row < d + params.rows)


def array_box(params):
    """Lower left and upper right MIM corners of the whole array, dummies included."""
    px, py = pitch(params)
    return 0.0, 0.0, (params.across - 1) * px + params.w, (params.down - 1) * py + params.l


def ring_inner(params):
    x0, y0, x1, y1 = array_box(params)
    edge = TAB_EDGE + RING_GAP
    return x0 - edge, y0 - edge, x1 + edge, y1 + edge


# Drawing


def unit(params, column, row):
    """MIM, Vmim and TopMetal1 plate of one unit; returns the shapes and the plate box."""
    p = params
    px, py = pitch(p)
    x, y = tech.snap(column * px), tech.snap(row * py)
    plate_w, inset_x = plate(p.w)
    plate_l, inset_y = plate(p.l)
    top = (x + inset_x, y + inset_y, x + inset_x + plate_w, y + inset_y + plate_l)
    shapes = [box(M.metal[6], *top),
              box(M.mim, x, y, x + p.w, y + p.l),
              box(M.mim_contact, x + PLATE_INSET, y + PLATE_INSET, x + p.w - PLATE_INSET, y + p.l - PLATE_INSET)]
    return shapes, top


def tie(plate_box, mim_box, side):
    """A dummy's TopMetal1 tab beyond the array's edge on one side, with TopVia1 onto the Metal5 sheet."""
    px0, py0, px1, py1 = plate_box
    mx0, my0, mx1, my1 = mim_box
    margin = R["TV1.d"] - R["TV1.c"]
    if side in ("bottom", "top"):
        near = my0 - TIE_CUT if side == "bottom" else my1 + TIE_CUT
        far = near - CUT if side == "bottom" else near + CUT
        end = my0 - TAB_EDGE if side == "bottom" else my1 + TAB_EDGE
        tab = box(M.metal[6], px0, min(end, py0), px1, max(end, py1))
        via = box(M.via[5], px0 + margin, min(near, far) - R["TV1.c"], px1 - margin, max(near, far) + R["TV1.c"])
    else:
        near = mx0 - TIE_CUT if side == "left" else mx1 + TIE_CUT
        far = near - CUT if side == "left" else near + CUT
        end = mx0 - TAB_EDGE if side == "left" else mx1 + TAB_EDGE
        tab = box(M.metal[6], min(end, px0), py0, max(end, px1), py1)
        via = box(M.via[5], min(near, far) - R["TV1.c"], py0 + margin, max(near, far) + R["TV1.c"], py1 - margin)
    return [tab, via]


def build(name, params):
    """The whole array as a Cell, or ValueError before anything is drawn."""
    check(params)
    p = params
    cell = Cell(name, ports=tuple(port for port, _ in port_directions(p)))
    x0, y0, x1, y1 = array_box(p)

    # units
    plates, mims = {}, {}
    for column in range(p.across):
        for row in range(p.down):
            shapes, plates[column, row] = unit(p, column, row)
            mims[column, row] = (shapes[1].x0, shapes[1].y0, shapes[1].x1, shapes[1].y1)
            cell.add(shapes)

    # bridges between neighbours of one kind, never from a used unit to a dummy
    for (column, row), here in plates.items():
        for right, up in ((1, 0), (0, 1)):
            other = (column + right, row + up)
            if other not in plates or is_dummy(p, column, row) != is_dummy(p, *other):
                continue
            there = plates[other]
            if right:
                cell.add([box(M.metal[6], here[2], here[1], there[0], here[3])])
            else:
                cell.add([box(M.metal[6], here[0], here[3], here[2], there[1])])

    # Dummies have no cut of their own inside the array, which would need a wider gap;
    # the outermost ones carry the tie for the rest through their bridges.
    for (column, row), here in plates.items():
        sides = [side for side, edge in (("left", column == 0), ("right", column == p.across - 1),
                                         ("bottom", row == 0), ("top", row == p.down - 1)) if edge]
        for side in sides:
            cell.add(tie(here, mims[column, row], side))

    # bottom plate
    cell.add([box(M.metal[5], x0 - SHEET_EDGE, y0 - SHEET_EDGE, x1 + SHEET_EDGE, y1 + SHEET_EDGE)])

    ring = guardring.tap_ring("ptap", ring_inner(p), width=RING_WIDTH, oxide="lv", net="VSS")
    cell.add(ring.shapes)

    # TOP on the plate of the used unit at the lower left, BOT in the sheet's corner clear of every tab
    d = p.dummies
    first = plates[d, d]
    corner = tech.snap(SHEET_EDGE / 2)
    cell.add([
        Label("TOP", M.metal[6], tech.snap((first[0] + first[2]) / 2), tech.snap((first[1] + first[3]) / 2)),
        Label("BOT", M.metal[5], x0 - corner, y0 - corner),
        ring.port,
    ])
    return cell


# Schematic


def devices(params):
    """The used units as one device, and the dummies shorted to BOT, sized as drawn."""
    from garprim.xschem import Device

    check(params)
    p = params
    size = {"w": f"{tech.um_text(p.w)}u", "l": f"{tech.um_text(p.l)}u"}
    dummies = p.across * p.down - p.used
    return [
        Device("C1", MODEL, {"c0": "TOP", "c1": "BOT"}, size | {"m": str(p.used)}),
        Device("CD", MODEL, {"c0": "BOT", "c1": "BOT"}, size | {"m": str(dummies)}),
    ]


def port_directions(params):
    return (("TOP", "inout"), ("BOT", "inout"), ("VSS", "inout"))
