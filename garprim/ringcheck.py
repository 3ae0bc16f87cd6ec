"""Guard-ring and dummy check on a primitive's GDS, for what extraction can't see.

    python -m garprim.ringcheck GDS CELL [--netlist SPICE]
    python -m garprim.ringcheck --signed-off [--build DIR]
"""

import argparse
from collections import Counter
from dataclasses import dataclass, field
import os
import re
import sys

import klayout.db as kdb

from garprim import cells, tech

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

ACTIV = tech.GDS["Activ"]
GATPOLY = tech.GDS["GatPoly"]
CONT = tech.GDS["Cont"]
PSD = tech.GDS["pSD"]
NWELL = tech.GDS["NWell"]
THICK_OX = tech.GDS["ThickGateOx"]
SALBLOCK = tech.GDS["SalBlock"]
MIM = tech.GDS["MIM"]
VMIM = tech.GDS["Vmim"]
POLYRES = tech.GDS["PolyRes"]
# Metal1 up to TopMetal1, each connected to the next
STACK = [(name, tech.GDS[name]) for name in ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4",
                                             "Via4", "Metal5", "TopVia1", "TopMetal1")]
TEXT_DATATYPES = (0, tech.LABEL_DATATYPE)

PASSIVES = ("cap_cmim", "rppd")
MODELS = tech.MOS_MODELS + PASSIVES
# terminals of each kind of netlist card
NODES = {**{model: 4 for model in tech.MOS_MODELS}, "cap_cmim": 2, "rppd": 3}
NOUNS = {"cap_cmim": "unit", "rppd": "body"}
RING_NAMES = {"ptap": "p+ tap ring", "nwell": "n-well ring"}

# Gaps in a tap up to this width are closed to tell an open ring from a missing one
CLOSING = 0.3
# Magic leaves up to 0.46 um where a tap strip meets a ring, and one missing contact leaves 0.52 um
CONTACT_GAP_MAX = 0.48
# Places given for a group of gates or gaps
SHOWN = 3
# Units or bodies closer than this belong to one array or string
ARRAY_GAP = 3.0


@dataclass
class Result:
    cell: str
    problems: list = field(default_factory=list)
    devices: Counter = field(default_factory=Counter)
    rings: Counter = field(default_factory=Counter)


# Places


def at(point, dbu):
    return f"({point.x * dbu:.2f}, {point.y * dbu:.2f}) um"


def center(polygon):
    return polygon.bbox().center()


def in_order(region):
    """Polygons from the bottom left, row by row."""
    return sorted(region.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))


# Layout


def read_cell(path, name):
    """The layout and its cell `name`, or ValueError saying why not."""
    if not os.path.isfile(path):
        raise ValueError(f"GDS {path} is missing")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ValueError(f"GDS {path} is unreadable or truncated ({str(error).splitlines()[0]})")
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"GDS {path} has no cell {name}")
    if cell.bbox().empty():
        raise ValueError(f"cell {name} in {path} is empty")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def texts(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Texts()
    return kdb.Texts(cell.begin_shapes_rec(index))


def front_end(layout, cell):
    names = {"activ": ACTIV, "poly": GATPOLY, "cont": CONT, "psd": PSD, "nwell": NWELL, "thick": THICK_OX,
             "salblock": SALBLOCK, "polyres": POLYRES, "mim": MIM, "vmim": VMIM}
    return {key: region(layout, cell, layer) for key, layer in names.items()}


# Devices and taps


def gates_by_model(layers):
    """Every gate (GatPoly over Activ) sorted into the four MOS models."""
    gates = (layers["activ"] & layers["poly"]).merged()
    pmos = gates.inside(layers["psd"] | layers["nwell"])
    hv = gates.inside(layers["thick"])
    nmos = gates - pmos
    return {
        "sg13_lv_nmos": nmos - hv,
        "sg13_hv_nmos": nmos & hv,
        "sg13_lv_pmos": pmos - hv,
        "sg13_hv_pmos": pmos & hv,
    }


def passives(layers):
    """MIM units, and rppd bodies (PolyRes under SalBlock and pSD), each polygon one device."""
    bodies = (layers["polyres"] & layers["salblock"] & layers["psd"]).merged()
    return {"cap_cmim": layers["mim"], "rppd": bodies}


def devices_by_model(layers):
    return {**gates_by_model(layers), **passives(layers)}


def all_gates(gates):
    merged = kdb.Region()
    for found in gates.values():
        merged += found
    return merged


def tap_regions(layers, gates):
    """p+ taps outside n-well and n+ taps inside it; diffusion with a gate is not a tap."""
    activ, psd, nwell = layers["activ"], layers["psd"], layers["nwell"]
    ptap = ((activ & psd) - nwell).merged().not_interacting(gates)
    ntap = ((activ - psd) & nwell).merged().not_interacting(gates)
    return {"ptap": ptap, "nwell": ntap}


def holes(polygon):
    return kdb.Region([kdb.Polygon(list(polygon.each_point_hole(index)))
                       for index in range(polygon.holes())])


def rings_around(taps, gates):
    """The tap polygons that hold a gate inside one of their holes."""
    return [polygon for polygon in taps.each()
            if polygon.holes() and not gates.inside(holes(polygon)).is_empty()]


def enclosed(taps, gates):
    inner = kdb.Region()
    for polygon in taps.each():
        inner += holes(polygon)
    return gates.inside(inner)


def closed(taps, dbu):
    half = round(CLOSING / 2 / dbu)
    return taps.sized(half).sized(-half)


# Ring problems


def gate_group(model, gates, dbu):
    first = in_order(gates)[0]
    more = gates.count() - 1
    noun = NOUNS.get(model, "gate")
    return f"{model} {noun} at {at(center(first), dbu)}" + (f" (and {more} more)" if more else "")


def ring_problems(kind, taps, gates, dbu):
    """Gates of every model outside a closed ring of this kind, told apart as open or missing."""
    found = []
    shut = closed(taps, dbu)
    for model, outside in gates.items():
        outside = outside - enclosed(taps, outside)
        for polygon in shut.each():
            inside = outside.inside(holes(polygon)) if polygon.holes() else kdb.Region()
            if inside.is_empty():
                continue
            outside -= inside
            gaps = in_order(kdb.Region(polygon) - taps)
            places = ", ".join(at(center(gap), dbu) for gap in gaps[:SHOWN])
            found.append(f"{RING_NAMES[kind]} around {gate_group(model, inside, dbu)} is open, gap at {places}")
        if not outside.is_empty():
            found.append(f"{gate_group(model, outside, dbu)} is not enclosed by a {RING_NAMES[kind]}")
    return found


def uncontacted(ring, cont, dbu):
    """Pieces of a ring farther than half the contact limit from every contact."""
    reach = round(CONTACT_GAP_MAX / 2 / dbu)
    return kdb.Region(ring) - cont.sized(reach)


def contact_problems(kind, ring, cont, dbu):
    pieces = in_order(uncontacted(ring, cont, dbu))
    if not pieces:
        return []
    places = ", ".join(at(center(piece), dbu) for piece in pieces[:SHOWN])
    more = f" and {len(pieces) - SHOWN} more" if len(pieces) > SHOWN else ""
    corner = ring.bbox().p1
    return [f"{RING_NAMES[kind]} with its corner at {at(corner, dbu)} has a stretch without contacts "
            f"(more than {CONTACT_GAP_MAX} um between contacts) at {places}{more}"]


# Nets


def register_stack(l2n, layout, cell):
    """Metal1 up to TopMetal1 and their labels, each connected; the metals are returned."""
    metals = []
    for name, layer in STACK:
        shapes = region(layout, cell, layer)
        l2n.register(shapes, name)
        l2n.connect(shapes)
        if metals:
            l2n.connect(metals[-1], shapes)
        metals.append(shapes)
        for datatype in TEXT_DATATYPES:
            labels = texts(layout, cell, (layer[0], datatype))
            l2n.register(labels, f"{name}.{datatype}")
            l2n.connect(shapes, labels)
    return metals


def extract(layout, cell, layers, gates):
    """Nets from diffusion and poly up to TopMetal1 and the MIM top plates, and every MOS device.

    Returns the netlist extractor, the regions that passive terminals are probed on, and
    (position, terminal nets) of every MOS device, one a gate. The extractor takes over
    the regions it is given, so it gets copies.
    """
    dbu = layout.dbu
    l2n = kdb.LayoutToNetlist(cell.name, dbu)
    diffusion = layers["activ"] - layers["poly"]
    # a resistor body must not join its own heads
    poly = layers["poly"] - passives(layers)["rppd"]
    cont = layers["cont"].dup()
    mim = layers["mim"].dup()
    vmim = layers["vmim"].dup()
    for shapes, name in ((diffusion, "diffusion"), (poly, "poly"), (cont, "cont"), (mim, "mim"), (vmim, "vmim")):
        l2n.register(shapes, name)
        l2n.connect(shapes)
    l2n.connect(diffusion, cont)
    l2n.connect(poly, cont)
    stack = register_stack(l2n, layout, cell)
    l2n.connect(cont, stack[0])
    l2n.connect(mim, vmim)
    l2n.connect(vmim, stack[-1])

    # one extractor a model, and devices are not combined
    for model, found in gates.items():
        if not found.is_empty():
            found = found.dup()
            l2n.register(found, model)
            l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor(model),
                                {"SD": diffusion, "G": found, "P": poly})
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(cell.name)
    devices = []
    for device in (circuit.each_device() if circuit else []):
        place = device.trans.disp
        devices.append((kdb.Point(round(place.x / dbu), round(place.y / dbu)), terminal_nets(device)))
    metal5 = stack[[name for name, _ in STACK].index("Metal5")]
    return l2n, {"poly": poly, "mim": mim, "metal5": metal5}, devices


def terminal_nets(device):
    """Gate, source and drain as (net id, net name); None where a terminal is unconnected."""
    kind = device.device_class()
    nets = {}
    for name in ("G", "S", "D"):
        net = device.net_for_terminal(kind.terminal_id(name))
        nets[name] = (net.cluster_id, net.expanded_name()) if net is not None else None
    return nets


def device_at(devices, gate):
    """Terminal nets of the extracted device that lies on this gate."""
    box = gate.bbox().enlarged(1, 1)
    for place, nets in devices:
        if box.contains(place):
            return nets
    return None


def is_dummy(nets, neighbour=None):
    """Gate, source and drain on one net; or, beside an inner finger with another gate, the gate on one side.

    The second kind is the dummy at the drain end of an odd-fingered device row,
    whose gate is tied to the source beyond it.
    """
    if None in nets.values():
        return False
    ids = {net[0] for net in nets.values()}
    if len(ids) == 1:
        return True
    if neighbour is None or neighbour["G"] is None:
        return False
    gate = nets["G"][0]
    return gate in (nets["S"][0], nets["D"][0]) and neighbour["G"][0] != gate


def net_name(net):
    return net[1] if net else "unconnected"


def inside_point(polygon):
    """A point inside a polygon, from its first trapezoid."""
    return polygon.decompose_trapezoids()[0].bbox().center()


def net_at(l2n, layer, polygon):
    """(net id, net name) of the shape on layer that holds a point of polygon, or None."""
    net = l2n.probe_net(layer, inside_point(polygon))
    return (net.cluster_id, net.expanded_name()) if net is not None else None


# Dummies


def rows(layers, gates):
    """Each MOS diffusion strip with its gates in order along the strip."""
    found = []
    for strip in in_order(layers["activ"].interacting(gates)):
        inside = list(gates.interacting(kdb.Region(strip)).each())
        xs = [center(gate).x for gate in inside]
        ys = [center(gate).y for gate in inside]
        along_x = max(xs) - min(xs) >= max(ys) - min(ys)
        inside.sort(key=lambda gate: center(gate).x if along_x else center(gate).y)
        found.append((strip, inside))
    return found


def dummy_problems(layers, gates, devices, dbu):
    models = {(center(gate).x, center(gate).y): model for model, found in gates.items() for gate in found.each()}
    problems = []
    for strip, inside in rows(layers, all_gates(gates)):
        ends = [(inside[0], None)] if len(inside) == 1 else [(inside[0], inside[1]), (inside[-1], inside[-2])]
        for gate, inner in ends:
            spot = center(gate)
            where = (f"end finger of the row at {at(strip.bbox().p1, dbu)}, "
                     f"{models[(spot.x, spot.y)]} gate at {at(spot, dbu)}")
            nets = device_at(devices, gate)
            neighbour = device_at(devices, inner) if inner is not None else None
            if nets is None:
                problems.append(f"{where}, has no extracted device")
            elif not is_dummy(nets, neighbour):
                problems.append(f"{where}, is not a dummy (gate {net_name(nets['G'])}, "
                                f"source {net_name(nets['S'])}, drain {net_name(nets['D'])})")
    return problems


# Passive arrays


def groups(found, dbu):
    """Device polygons that lie within ARRAY_GAP of each other, group by group."""
    half = round(ARRAY_GAP / 2 / dbu)
    return [list(found.inside(kdb.Region(blob)).each()) for blob in in_order(found.sized(half).merged())]


def outer_units(units):
    """The units of an array that have no other unit beyond them on at least one side."""
    boxes = [unit.bbox() for unit in units]

    def beyond(box, other):
        across_y = other.top > box.bottom and other.bottom < box.top
        across_x = other.right > box.left and other.left < box.right
        return (across_y and other.right <= box.left, across_y and other.left >= box.right,
                across_x and other.top <= box.bottom, across_x and other.bottom >= box.top)

    outer = []
    for unit, box in zip(units, boxes):
        sides = [any(flags) for flags in zip(*(beyond(box, other) for other in boxes if other != box))]
        if not sides or not all(sides):
            outer.append(unit)
    return outer


def string_ends(bodies):
    """First and last body of a resistor string, along its longer spread."""
    xs = [center(body).x for body in bodies]
    ys = [center(body).y for body in bodies]
    along_x = max(xs) - min(xs) >= max(ys) - min(ys)
    bodies = sorted(bodies, key=lambda body: center(body).x if along_x else center(body).y)
    return bodies[:1] if len(bodies) == 1 else [bodies[0], bodies[-1]]


def mim_problems(units, l2n, probes, dbu):
    """Every unit on an array's edge must be a dummy, its top plate on its bottom plate's net."""
    problems = []
    for group in groups(units, dbu):
        corner = at(kdb.Region(group).bbox().p1, dbu)
        for unit in outer_units(group):
            top = net_at(l2n, probes["mim"], unit)
            bottom = net_at(l2n, probes["metal5"], unit)
            if top is None or bottom is None or top[0] != bottom[0]:
                problems.append(f"edge unit of the MIM array at {corner}, cap_cmim unit at "
                                f"{at(center(unit), dbu)}, is not a dummy (top plate {net_name(top)}, "
                                f"bottom plate {net_name(bottom)})")
    return problems


def resistor_problems(bodies, l2n, probes, dbu):
    """The first and last body of every string must be a dummy, its heads on one net."""
    problems = []
    for group in groups(bodies, dbu):
        corner = at(kdb.Region(group).bbox().p1, dbu)
        for body in string_ends(group):
            heads = probes["poly"].interacting(kdb.Region(body).sized(1))
            nets = [net_at(l2n, probes["poly"], head) for head in in_order(heads)]
            where = f"end body of the rppd string at {corner}, rppd body at {at(center(body), dbu)}"
            if len(nets) < 2:
                problems.append(f"{where}, has {len(nets)} contacted head{'s' if len(nets) != 1 else ''}, not 2")
            elif None in nets or len({net[0] for net in nets}) != 1:
                problems.append(f"{where}, is not a dummy (heads on {', '.join(net_name(net) for net in nets)})")
    return problems


# Netlist


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.I)


def spice_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"value {text!r} is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def count(params, key, line):
    value = spice_number(params.get(key, "1"))
    if value < 1 or value != int(value):
        raise ValueError(f"{key}={params[key]} is not a whole count in line {line}")
    return int(value)


def spice_lines(text):
    """(line number, card) with continuation lines joined and comments dropped."""
    cards = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise ValueError(f"continuation with nothing to continue in line {number}")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + stripped[1:])
        else:
            cards.append((number, stripped))
    return cards


def device_fingers(card, number):
    """(model, count) of one device card, fingers for MOS and units for the rest, or ValueError."""
    tokens = card.split()
    params = {}
    positional = []
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            params[key.lower()] = value
        else:
            positional.append(token)
    model = positional[-1].lower() if positional else ""
    if tokens[0][0] not in "XxMm" or model not in MODELS:
        raise ValueError(f"unknown device in line {number}: {card}")
    if len(positional) != NODES[model] + 1:
        raise ValueError(f"{model} in line {number} has {len(positional) - 1} nodes, not {NODES[model]}")
    for key, value in params.items():
        spice_number(value)
    return model, count(params, "ng", number) * count(params, "m", number)


def netlist_fingers(path, name):
    """Devices of the cell's subckt by model (MOS fingers, MIM units, rppd bodies), or ValueError for anything unread."""
    if not os.path.isfile(path):
        raise ValueError(f"netlist {path} is missing")
    with open(path, errors="replace") as handle:
        cards = spice_lines(handle.read())
    fingers = Counter()
    opened = ended = False
    for number, card in cards:
        word = card.split()[0].lower()
        if word == ".subckt":
            subckt = card.split()[1] if len(card.split()) > 1 else ""
            if subckt.lower() != name.lower() or opened:
                raise ValueError(f"netlist {path} defines subckt {subckt} in line {number}; "
                                 f"only {name} is counted")
            opened = True
        elif word == ".ends":
            ended = opened
        elif word == ".end":
            continue
        elif word.startswith("."):
            raise ValueError(f"unknown line {number} in {path}: {card}")
        else:
            model, found = device_fingers(card, number)
            fingers[model] += found
    if not opened:
        raise ValueError(f"netlist {path} has no subckt {name}")
    if not ended:
        raise ValueError(f"netlist {path} is truncated (no .ends)")
    return fingers


def count_problems(found, expected, path):
    problems = []
    for model in MODELS:
        if found[model] != expected[model]:
            problems.append(f"{found[model]} {model} devices in the layout, {expected[model]} in {path}")
    return problems


# Whole cell


def check(gds, name, netlist):
    result = Result(name)
    try:
        expected = netlist_fingers(netlist, name)
    except (ValueError, OSError) as error:
        result.problems.append(f"{name}: {error}")
        expected = None
    try:
        layout, cell = read_cell(gds, name)
    except ValueError as error:
        result.problems.append(f"{name}: {error}")
        return result

    try:
        problems = check_layout(layout, cell, result)
        if expected is not None:
            problems += count_problems(result.devices, expected, netlist)
    except Exception as error:
        problems = [f"check failed to run: {type(error).__name__}: {error}"]
    result.problems += [f"{name}: {problem}" for problem in problems]
    return result


def check_layout(layout, cell, result):
    dbu = layout.dbu
    layers = front_end(layout, cell)
    gates = gates_by_model(layers)
    found = devices_by_model(layers)
    every = all_gates(found)
    result.devices.update({model: shapes.count() for model, shapes in found.items() if shapes.count()})
    if every.is_empty():
        box = cell.bbox()
        return [f"no device (MOS gate: GatPoly {GATPOLY[0]}/{GATPOLY[1]} AND Activ {ACTIV[0]}/{ACTIV[1]}, "
                f"MIM unit: MIM {MIM[0]}/{MIM[1]}, rppd body: PolyRes {POLYRES[0]}/{POLYRES[1]}) "
                f"in the cell, which spans {at(box.p1, dbu)} to {at(box.p2, dbu)}"]

    taps = tap_regions(layers, every)
    rings = {kind: rings_around(shapes, every) for kind, shapes in taps.items()}
    result.rings.update({kind: len(shapes) for kind, shapes in rings.items() if shapes})
    problems = []

    # enclosure
    needs = {"ptap": found,
             "nwell": {model: shapes for model, shapes in gates.items() if "pmos" in model}}
    if all(enclosed(closed(shapes, dbu), every).is_empty() for shapes in taps.values()):
        box = every.bbox()
        problems.append(f"no tap ring at all around the {every.count()} devices "
                        f"from {at(box.p1, dbu)} to {at(box.p2, dbu)}")
    else:
        for kind, shapes in taps.items():
            problems += ring_problems(kind, shapes, needs[kind], dbu)

    # contacts
    for kind, polygons in rings.items():
        for polygon in polygons:
            problems += contact_problems(kind, polygon, layers["cont"], dbu)

    # dummies
    l2n, probes, devices = extract(layout, cell, layers, gates)
    problems += dummy_problems(layers, gates, devices, dbu)
    problems += mim_problems(found["cap_cmim"], l2n, probes, dbu)
    problems += resistor_problems(found["rppd"], l2n, probes, dbu)
    return problems


# Report


def summary(result):
    if result.problems:
        return f"{result.cell}: FAIL, {len(result.problems)} problem{'s' if len(result.problems) > 1 else ''}"
    devices = ", ".join(f"{result.devices[model]} {model}" for model in MODELS if result.devices[model])
    rings = sum(result.rings.values())
    kinds = ", ".join(f"{result.rings[kind]} {RING_NAMES[kind]}" for kind in RING_NAMES if result.rings[kind])
    return f"{result.cell}: PASS, {devices} devices, {rings} ring{'s' if rings != 1 else ''} ({kinds})"


def report(result):
    for problem in result.problems:
        print(problem)
    print(summary(result))
    return bool(result.problems)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m garprim.ringcheck")
    parser.add_argument("gds", nargs="?", help="GDS file")
    parser.add_argument("cell", nargs="?", help="cell to check")
    parser.add_argument("--netlist", help="default: spice/CELL.spice beside the GDS folder")
    parser.add_argument("--signed-off", action="store_true", help="every signed-off cell")
    parser.add_argument("--build", help="build folder for --signed-off (default: build)")
    args = parser.parse_args(argv)

    if args.signed_off:
        if args.gds or args.cell or args.netlist:
            parser.error("--signed-off takes no GDS, cell or netlist")
        build = args.build or os.path.join(ROOT, "build")
        if not cells.SIGNED_OFF:
            print("ringcheck: FAIL, no signed-off cell to check")
            return 1
        failed = 0
        for name in cells.SIGNED_OFF:
            result = check(os.path.join(build, "gds", name + ".gds"), name,
                           os.path.join(build, "spice", name + ".spice"))
            failed += report(result)
        total = len(cells.SIGNED_OFF)
        print(f"ringcheck: FAIL, {failed} of {total} cells" if failed else f"ringcheck: PASS, {total} cells")
        return 1 if failed else 0

    if not (args.gds and args.cell) or args.build:
        parser.error("give GDS and CELL, or --signed-off")
    netlist = args.netlist or os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(args.gds))),
                                           "spice", args.cell + ".spice")
    return 1 if report(check(args.gds, args.cell, netlist)) else 0


if __name__ == "__main__":
    sys.exit(main())
