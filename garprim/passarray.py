"""Interdigitated sg13_hv_pmos pass-device array inside an n-well ring and a p+ tap ring.

Each row is one diffusion strip with a dummy gate at each end and source and
drain regions alternating under the active gates. Metal1 stripes, Metal2
bands and Metal3 trunks carry the current up to two TopMetal1 plates over the
array (source low, drain high). n+ tap strips between rows keep every point
of P+ Activ within the latch-up distance of a well tie.
"""

from dataclasses import dataclass
import math

from garprim import guardring, tech
from garprim.layout import Cell, Label, box, contacts, cut_box, cut_count, stack_span, via_stack

M = tech.Magic
R = tech.RULES

MODEL = "sg13_hv_pmos"
PORTS = ("VIN", "G", "VOUT", "VSS")

# Row cross-section, in um from the diffusion edge
SD = R["Cnt.f"] + R["Cnt.a"] + R["Cnt.f"]        # contacted source or drain region
STRIPE = 0.26                                     # Metal1 over a contact column
TAP = 0.40                                        # n+ tap strip between rows
TAP_BELOW = 0.60                                  # diffusion to the tap strip below
BAR_GAP = 0.20                                    # diffusion to the gate bar's Metal1
BAR_M1 = 0.26
TAP_ABOVE = 0.70                                  # diffusion to the tap strip above
SPINE = (0.70, 1.30)                              # gate spine, from the row end outwards
RING_GAP = 1.80                                   # row end to the n-well ring
RING_WIDTH = 0.50
PTAP_GAP = 0.80                                   # n-well edge to the p+ ring
BAND_GAP = R["Mn.f"]
PLATE_GAP = R["TM1.b"]
PLATE_BAR_MAX = 28.0                              # below the 30 um slit limit
SLIT = 3.0                                        # gap between a plate's bars, at least Slt.a
PLATE_END = 2.0                                   # joins a plate's bars beyond both row ends
TRUNK_PITCH = 25.0                                # target pitch of a source and drain trunk pair
BAND_MIN = 0.30                                   # a Via1 row with its Metal2 end caps
TRUNK_MIN = 1.0
STACK_INSET = 0.1                                 # trunk edge to its stack under a plate
PLATE_STACK_GAP = 0.5                             # plate bar edge to the stack, for TV1.d
STACK_LEVELS = (3, 4, 5)                          # Via3 to TopVia1, trunk up to plate
W_NARROWEST = 2 * R["Cnt.c"] + 2 * BAND_MIN + BAND_GAP   # fits a source band and a drain band


@dataclass(frozen=True)
class Params:
    w: float = 10.0          # finger width, um
    l: float = 0.4           # channel length, um
    fingers: int = 2000      # active fingers, dummies not counted
    rows: int = 10
    current_ma: float = 150.0

    @property
    def per_row(self):
        return self.fingers // self.rows

    @property
    def total_width(self):
        return self.w * self.fingers


def limits(params):
    """The parameter ranges on their own, before any strap is sized."""
    p = params
    for name in ("fingers", "rows"):
        value = getattr(p, name)
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise ValueError(f"{name} = {value!r}: a whole number of at least 1 is needed")
    tech.check_length("l", p.l, tech.L_MIN[MODEL], tech.FINGER_L_MAX,
                      f"the kit's minimum of {tech.L_MIN[MODEL]} um for {MODEL}",
                      f"the kit's device range of {tech.FINGER_L_MAX} um a finger")
    tech.check_length("w", p.w, W_NARROWEST, tech.FINGER_W_MAX,
                      f"{W_NARROWEST:.2f} um, the narrowest finger that takes a source band and a drain band "
                      f"(the kit's {MODEL} minimum is {tech.W_MIN} um)",
                      f"the kit's device range of {tech.FINGER_W_MAX} um a finger")
    if p.fingers % p.rows:
        raise ValueError(f"fingers = {p.fingers} does not divide into rows = {p.rows}")
    if p.per_row % 2:
        raise ValueError(f"fingers per row = {p.per_row} must be even, so that both row ends are source")
    current = p.current_ma
    if not isinstance(current, (int, float)) or isinstance(current, bool) or not 0 < current < math.inf:
        raise ValueError(f"current_ma = {p.current_ma!r}: the strap current must be positive")


def check(params):
    """Raise ValueError naming the parameter and its limit for every set that build() can't draw."""
    straps(params)


def gate_x(params, index):
    """Left edge of gate `index`; 0 and per_row + 1 are the dummies."""
    return SD + index * (params.l + SD)


def row_length(params):
    gates = params.per_row + 2
    return gates * params.l + (gates + 1) * SD


def row_pitch(params):
    return TAP_BELOW + params.w + TAP_ABOVE + TAP


def region_kind(params, index):
    """'S' or 'D' for diffusion region `index` (0 and per_row + 2 are the outer ends)."""
    if index in (0, params.per_row + 2):
        return "S"
    return "S" if index % 2 else "D"


def region_center(params, index):
    return index * (params.l + SD) + SD / 2


# Strap sizing


@dataclass(frozen=True)
class Straps:
    pairs: int              # source and drain trunk pairs
    trunk: float            # trunk width, um (Metal3)
    band: float             # band height, um (Metal2)
    band_current: float     # worst band current, mA
    trunk_current: float    # current of one trunk, mA
    plate: float            # plate height, um (TopMetal1)
    plate_current: float
    stripe_current: float   # worst Metal1 stripe current, mA


def straps(params):
    """Size every strap and via from its share of the design current, or raise."""
    limits(params)
    p = params
    finger_ma = p.current_ma / p.fingers
    length = row_length(p)

    # The plate is rounded down so that the gap between the plates holds TM1.b.
    plate = tech.snap_down((array_height(p) - PLATE_GAP) / 2)
    if plate < R["TM1.a"] + 2 * PLATE_STACK_GAP:
        raise ValueError(f"w = {p.w} um with rows = {p.rows}: the array is {array_height(p):.2f} um tall, "
                         f"too short for two TopMetal1 plates with their via stacks")

    # trunks
    pairs = max(1, round(length / TRUNK_PITCH))
    slot = length / (2 * pairs)
    trunk_ma = p.current_ma / pairs
    trunk = tech.snap_up(max(trunk_ma / tech.EM_MA_PER_UM[3], TRUNK_MIN))
    if slot - trunk < R["Mn.f"]:
        raise ValueError(f"current_ma = {p.current_ma}: a Metal3 trunk must be {trunk} um wide "
                         f"but only {slot - R['Mn.f']:.2f} um fit in a {slot:.2f} um slot")

    # bands; a band carries the fingers between two trunks of its kind halfway to each
    band = tech.snap_down((p.w - 2 * R["Cnt.c"] - BAND_GAP) / 2)
    band_ma = p.current_ma / p.rows * min(1.0, slot / length)
    if tech.em_limit_ma(2, band) < band_ma:
        raise ValueError(f"current_ma = {p.current_ma}: a {band} um Metal2 band carries "
                         f"{band_ma:.2f} mA, above its limit of {tech.em_limit_ma(2, band):.2f} mA "
                         f"(w = {p.w} um is too narrow)")
    needed = math.ceil(trunk_ma / p.rows / tech.EM_MA_PER_CUT[2] - 1e-9)
    if cut_count(trunk - 0.1, band - 0.1, 2) < needed:
        raise ValueError(f"current_ma = {p.current_ma}: a trunk hands {trunk_ma / p.rows:.2f} mA to each band, "
                         f"more than the Via2 under a {band} um band (w = {p.w} um) may carry")

    # A region between two gates serves both, so its stripe, contacts and Via1
    # carry two fingers' current.
    stripe_ma = 2 * finger_ma
    for what, limit in (("Metal1 stripe", tech.em_limit_ma(1, STRIPE)),
                        ("contact column", contacts(p.w) * tech.EM_MA_PER_CUT["Cont"]),
                        ("Via1 column", cut_count(STRIPE, band - 0.1, 1) * tech.EM_MA_PER_CUT[1])):
        if limit < stripe_ma:
            raise ValueError(f"current_ma = {p.current_ma}: a source or drain {what} carries "
                             f"{stripe_ma:.3f} mA, above its limit of {limit:.2f} mA")

    # plates and the stacks under them
    bars = plate_bars(0.0, plate)
    metal = sum(y1 - y0 for y0, y1 in bars)
    if tech.em_limit_ma(6, metal) < p.current_ma:
        raise ValueError(f"current_ma = {p.current_ma}: a {plate} um TopMetal1 plate carries at most "
                         f"{tech.em_limit_ma(6, metal):.1f} mA; add rows or lower the current")
    stacks = [stack_span(trunk - 2 * STACK_INSET, y1 - y0 - 2 * PLATE_STACK_GAP, STACK_LEVELS) for y0, y1 in bars]
    for level in (3, 4, 5):
        cuts = sum(cut_count(*stack, level) for stack in stacks)
        if cuts * tech.EM_MA_PER_CUT[level] < trunk_ma:
            raise ValueError(f"current_ma = {p.current_ma}: the {cuts} cuts of {tech.Magic.via[level]} under "
                             f"a trunk's plate carry less than its {trunk_ma:.1f} mA")
    return Straps(pairs, trunk, band, band_ma, trunk_ma, plate, p.current_ma, stripe_ma)


def plate_bars(y0, y1):
    """Split a plate into bars no wider than the slit rule allows (SG13G2 Layout Rules, 7.3, Slt.c)."""
    count = math.ceil((y1 - y0 + SLIT) / (PLATE_BAR_MAX + SLIT))
    height = (y1 - y0 - (count - 1) * SLIT) / count
    return [(tech.snap(y0 + index * (height + SLIT)),
             tech.snap(y0 + index * (height + SLIT) + height)) for index in range(count)]


def array_height(params):
    """From the lowest diffusion edge to the top of the last row's gate bar."""
    return (params.rows - 1) * row_pitch(params) + params.w + BAR_GAP + BAR_M1


def trunk_spans(params, found):
    """(x0, x1, kind) of every Metal3 trunk, alternating source and drain."""
    length = row_length(params)
    slot = length / (2 * found.pairs)
    spans = []
    for index in range(2 * found.pairs):
        center = (index + 0.5) * slot
        x0 = tech.snap(center - found.trunk / 2)
        spans.append((x0, tech.snap(x0 + found.trunk), "S" if index % 2 == 0 else "D"))
    return spans


# Geometry


def row_devices(params, y0):
    """Diffusion, gates, contacts and Metal1 stripes of one row at height y0."""
    p = params
    w, l = p.w, p.l
    length = row_length(p)
    shapes = [box(M.pdiff["hv"], 0, y0, length, y0 + w)]

    last = p.per_row + 1
    for index in range(last + 1):
        x = gate_x(p, index)
        if index in (0, last):
            # dummy: a free end cap above, a contacted pad below tied to the tap strip
            shapes.append(box(M.poly, x, y0 - 0.37, x + l, y0 + w + R["Gat.c"]))
            # An odd-grid l puts x + l / 2 between grid points, so the centre is
            # snapped before the pad is drawn at its full width.
            center = tech.snap(x + l / 2)
            pad = (y0 - R["Cnt.e"] - R["Cnt.a"], y0 - R["Cnt.e"])
            shapes.append(box(M.poly_contact, center - R["Cnt.a"] / 2, pad[0],
                              center + R["Cnt.a"] / 2, pad[1]))
            shapes.append(box(M.metal[1], center - R["Cnt.a"] / 2, y0 - TAP_BELOW,
                              center + R["Cnt.a"] / 2, pad[1] + R["M1.c1"]))
        else:
            shapes.append(box(M.poly, x, y0 - R["Gat.c"], x + l, y0 + w + R["Gat.d"]))

    for index in range(p.per_row + 3):
        center = region_center(p, index)
        shapes.append(box(M.pdiff_contact["hv"], center - R["Cnt.a"] / 2, y0 + R["Cnt.c"],
                          center + R["Cnt.a"] / 2, y0 + w - R["Cnt.c"]))
        shapes.append(box(M.metal[1], center - STRIPE / 2, y0 + R["Cnt.c"] - R["M1.c1"],
                          center + STRIPE / 2, y0 + w - R["Cnt.c"] + R["M1.c1"]))
    return shapes


def gate_bar(params, y0):
    """Poly bar joining the active gates above the row, with its Metal1 out to both spines."""
    p = params
    top = y0 + p.w
    x0 = gate_x(p, 1)
    x1 = gate_x(p, p.per_row) + p.l
    m1 = (top + BAR_GAP, top + BAR_GAP + BAR_M1)
    cut = (m1[0] + R["M1.c1"], m1[1] - R["M1.c1"])
    shapes = [
        box(M.poly, x0, top + R["Gat.d"], x1, cut[1] + R["Cnt.d"]),
        box(M.poly_contact, x0 + R["Cnt.d"], cut[0], x1 - R["Cnt.d"], cut[1]),
        box(M.metal[1], -SPINE[1], m1[0], row_length(p) + SPINE[1], m1[1]),
    ]
    for xa, xb in spine_spans(p):
        shapes.append(box(M.via[1], xa + 0.05, m1[0] + 0.03, xb - 0.05, m1[1] - 0.03))
    return shapes


def spine_spans(params):
    length = row_length(params)
    return [(-SPINE[1], -SPINE[0]), (length + SPINE[0], length + SPINE[1])]


def bands(params, y0, found):
    """Source band (low) and drain band (high) on Metal2, with Via1 onto their stripes."""
    p = params
    length = row_length(p)
    low = (y0 + R["Cnt.c"], y0 + R["Cnt.c"] + found.band)
    high = (y0 + p.w - R["Cnt.c"] - found.band, y0 + p.w - R["Cnt.c"])
    shapes = [box(M.metal[2], 0, low[0], length, low[1]),
              box(M.metal[2], 0, high[0], length, high[1])]
    for index in range(p.per_row + 3):
        center = region_center(p, index)
        span = low if region_kind(p, index) == "S" else high
        shapes.append(cut_box(box(M.via[1], center - STRIPE / 2, span[0] + 0.05,
                                  center + STRIPE / 2, span[1] - 0.05)))
    return shapes, {"S": low, "D": high}


def tap_strip(params, y_top):
    """n+ tap strip whose top edge is y_top, across the ring's opening."""
    length = row_length(params)
    x0, x1 = -RING_GAP, length + RING_GAP
    y0 = y_top - TAP
    margin = (TAP - R["Cnt.a"]) / 2
    return [box(M.ntap["hv"], x0, y0, x1, y_top),
            box(M.ntap_contact["hv"], x0 + margin, y0 + margin, x1 - margin, y_top - margin),
            box(M.metal[1], x0, y0, x1, y_top)]


def build(name, params):
    """The whole pass array as a Cell, or ValueError before anything is drawn."""
    p = params
    found = straps(p)
    pitch = row_pitch(p)
    length = row_length(p)
    height = array_height(p)
    cell = Cell(name, ports=PORTS)

    band_spans = []
    for row in range(p.rows):
        y0 = row * pitch
        cell.add(row_devices(p, y0))
        cell.add(gate_bar(p, y0))
        shapes, spans = bands(p, y0, found)
        cell.add(shapes)
        band_spans.append(spans)
        if row:
            cell.add(tap_strip(p, y0 - TAP_BELOW))

    # gate spines
    for xa, xb in spine_spans(p):
        cell.add([box(M.metal[2], xa, 0, xb, height)])

    # trunks, with Via2 onto the bands of their kind and a stack down to each inner tap strip
    for x0, x1, kind in trunk_spans(p, found):
        cell.add([box(M.metal[3], x0, 0, x1, height)])
        for spans in band_spans:
            y_low, y_high = spans[kind]
            cell.add([box(M.via[2], x0 + 0.05, y_low + 0.05, x1 - 0.05, y_high - 0.05)])
        if kind == "S":
            for row in range(1, p.rows):
                y_top = row * pitch - TAP_BELOW
                cell.add([box(M.metal[2], x0, y_top - TAP, x1, y_top),
                          box(M.via[1], x0 + 0.05, y_top - TAP + 0.1, x1 - 0.05, y_top - 0.1),
                          box(M.via[2], x0 + 0.05, y_top - TAP + 0.05, x1 - 0.05, y_top - 0.05)])

    # TopMetal1 plates with stacks onto the trunks of their kind
    plates = {"S": (0.0, found.plate), "D": (height - found.plate, height)}
    for kind, (y0, y1) in plates.items():
        for bar in plate_bars(y0, y1):
            cell.add([box(M.metal[6], -PLATE_END, bar[0], length + PLATE_END, bar[1])])
            for x0, x1, trunk_kind in trunk_spans(p, found):
                if trunk_kind == kind:
                    cell.add(via_stack(x0 + STACK_INSET, bar[0] + PLATE_STACK_GAP,
                                       x1 - STACK_INSET, bar[1] - PLATE_STACK_GAP, 3, 6))
        # bars joined beyond both row ends
        for x0 in (-PLATE_END, length):
            cell.add([box(M.metal[6], x0, y0, x0 + PLATE_END, y1)])

    # rings: n-well ring tied to the source through the tap strips, p+ ring outside
    inner = (-RING_GAP, -TAP_BELOW, length + RING_GAP, height - BAR_GAP - BAR_M1 + TAP_ABOVE)
    nwell = guardring.tap_ring("nwell", inner, width=RING_WIDTH, oxide="hv", net="VIN")
    cell.add(nwell.shapes)
    ox0, oy0, ox1, oy1 = nwell.outer
    ptap = guardring.tap_ring("ptap", (ox0 - PTAP_GAP, oy0 - PTAP_GAP, ox1 + PTAP_GAP, oy1 + PTAP_GAP),
                              width=RING_WIDTH, oxide="hv", net="VSS")
    cell.add(ptap.shapes)
    # the n-well ring's bottom side is the first row's tap strip: stack the source trunks onto it
    ring_bottom = (-TAP_BELOW - RING_WIDTH, -TAP_BELOW)
    for x0, x1, kind in trunk_spans(p, found):
        if kind == "S":
            cell.add([box(M.metal[3], x0, ring_bottom[0], x1, 0),
                      box(M.metal[2], x0, ring_bottom[0], x1, ring_bottom[1]),
                      box(M.via[1], x0 + 0.05, ring_bottom[0] + 0.1, x1 - 0.05, ring_bottom[1] - 0.1),
                      box(M.via[2], x0 + 0.05, ring_bottom[0] + 0.05, x1 - 0.05, ring_bottom[1] - 0.05)])

    cell.add([
        Label("VIN", M.metal[6], tech.snap(length / 2), tech.snap(sum(plate_bars(*plates["S"])[0]) / 2)),
        Label("VOUT", M.metal[6], tech.snap(length / 2), tech.snap(sum(plate_bars(*plates["D"])[-1]) / 2)),
        Label("G", M.metal[2], tech.snap(-sum(SPINE) / 2), tech.snap(p.w / 2)),
        ptap.port,
    ])
    return cell


# Schematic


def devices(params):
    """The schematic's devices: the array and its dummies, sized as drawn."""
    from garprim.xschem import Device

    p = params
    check(p)
    dummies = 2 * p.rows
    return [
        Device("M1", MODEL, {"D": "VOUT", "G": "G", "S": "VIN", "B": "VIN"},
               {"w": f"{tech.um_text(p.w * p.fingers)}u", "l": f"{tech.um_text(p.l)}u", "ng": str(p.fingers), "m": "1"}),
        Device("MD1", MODEL, {"D": "VIN", "G": "VIN", "S": "VIN", "B": "VIN"},
               {"w": f"{tech.um_text(p.w * dummies)}u", "l": f"{tech.um_text(p.l)}u", "ng": str(dummies), "m": "1"}),
    ]


def port_directions(params):
    return (("VIN", "inout"), ("G", "in"), ("VOUT", "inout"), ("VSS", "inout"))
