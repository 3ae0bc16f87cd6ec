import dataclasses
import re

import klayout.db as kdb
import pytest

from cases.rppd_sets import SETS
from garprim import cells, rppd, tech, views
from garprim.rppd import Params
from shapes import assert_refused_and_nothing_written, nm, point, region

M = tech.Magic
R = tech.RULES
MIXED = Params(w=1.0, l=4.0, segments=(5, 4, 1, 2), taps=(("A", 0), ("M", 2), ("B", 4)), dummies=2)
INNER_VSS = Params(w=0.7, l=3.0, segments=(3, 2, 1, 4), taps=(("A", 0), ("VSS", 2), ("B", 4)), dummies=1)


def legs_of(params, cell):
    """Body rectangles of the legs, left to right (bend bridges are GAP wide)."""
    return sorted((r for r in cell.on(M.rppd) if abs(r.width - params.w) < 1e-9), key=lambda r: r.x0)


def contacts_of(cell):
    return sorted(cell.on(M.poly_contact), key=lambda r: (r.x0, r.y0))


def metal_pieces(cell):
    return list(region(cell.on(M.metal[1])).each())


def piece_holding(cell, rect):
    inside = region([rect])
    found = [piece for piece in metal_pieces(cell) if (inside - kdb.Region(piece)).is_empty()]
    assert len(found) == 1, f"{rect} lies in {len(found)} Metal1 pieces"
    return found[0]


def ring_piece(cell):
    return max(metal_pieces(cell), key=lambda piece: piece.area())


def heads_of_leg(cell, leg):
    return [cut for cut in contacts_of(cell) if cut.x0 >= leg.x0 and cut.x1 <= leg.x1]


# Units and segments


@pytest.mark.parametrize("params", [MIXED, INNER_VSS, cells.CELLS["rppd_divider"]])
def test_units_equal_and_evenly_spaced(params):
    cell = rppd.build("string", params)
    legs = legs_of(params, cell)
    assert len(legs) == params.units + 2 * params.dummies
    pitches = {round(b.x0 - a.x0, 4) for a, b in zip(legs, legs[1:])}
    assert pitches == {round(params.w + rppd.GAP, 4)}
    # every leg runs between the same two bend rows, and a head leg a clearance further
    plain = params.l + 2 * params.w
    heights = {round(leg.height - plain, 4) for leg in legs}
    assert heights <= {0.0, rppd.CLEAR, 2 * rppd.CLEAR}


@pytest.mark.parametrize("params", [MIXED, INNER_VSS])
def test_each_segment_is_one_body(params):
    cell = rppd.build("string", params)
    bodies = list(region(cell.on(M.rppd)).each())
    assert len(bodies) == len(params.segments) + 2 * params.dummies
    counts = sorted(round(body.area() / 1e6 / params.w / (params.l + 2 * params.w + rppd.GAP)) for body in bodies)
    # a body's area in units, heads' clearance aside
    assert counts == sorted(list(params.segments) + [1] * 2 * params.dummies)


@pytest.mark.parametrize("params", [MIXED, INNER_VSS, cells.CELLS["rppd_filter"]])
def test_serpentine_runs_through_every_leg(params):
    """Each leg end carries either a head or one bend, never both, so the current passes every leg."""
    cell = rppd.build("string", params)
    legs = legs_of(params, cell)
    bridges = [r for r in cell.on(M.rppd) if abs(r.width - rppd.GAP) < 1e-9]
    middle = params.l / 2
    for leg in legs:
        for below in (True, False):
            heads = [cut for cut in heads_of_leg(cell, leg) if (cut.y1 < middle) == below]
            bends = [r for r in bridges if (r.y1 < middle) == below and (r.x1 == leg.x0 or r.x0 == leg.x1)]
            assert len(heads) + len(bends) == 1, f"leg at {leg.x0} has {len(heads)} heads and {len(bends)} bends"


@pytest.mark.parametrize("params", [MIXED, INNER_VSS])
def test_metal_lands_only_on_heads(params):
    cell = rppd.build("string", params)
    bodies = region(cell.on(M.rppd))
    assert (region(cell.on(M.metal[1])) & bodies).is_empty()
    assert (region(cell.on(M.poly_contact)) & bodies.sized(nm(R["Rppd.c"]) - 1)).is_empty()
    # two heads for every segment and every dummy
    assert len(contacts_of(cell)) == 2 * (len(params.segments) + 2 * params.dummies)


def test_segments_joined_at_their_heads():
    params = MIXED
    cell = rppd.build("string", params)
    q = rppd.plan(params)
    legs = legs_of(params, cell)
    ring = ring_piece(cell)
    straps = [piece for piece in metal_pieces(cell) if piece != ring]
    assert len(straps) == len(params.segments) + 1
    for indices, row in q.joins:
        heads = [cut for index in indices for cut in heads_of_leg(cell, legs[index])
                 if (cut.y0 < 0) == (row == rppd.BOTTOM)]
        assert len(heads) == len(indices)
        pieces = {str(piece_holding(cell, cut)) for cut in heads}
        assert len(pieces) == 1, f"boundary at legs {indices} is not one strap"
        held = [cut for cut in contacts_of(cell) if (region([cut]) - kdb.Region(piece_holding(cell, heads[0]))).is_empty()]
        assert held == sorted(heads, key=lambda r: (r.x0, r.y0))


@pytest.mark.parametrize("params", [MIXED, INNER_VSS])
def test_dummies_at_both_ends_tied_to_vss(params):
    cell = rppd.build("string", params)
    legs = legs_of(params, cell)
    ring = ring_piece(cell)
    d = params.dummies
    for leg in legs[:d] + legs[-d:]:
        heads = heads_of_leg(cell, leg)
        assert len(heads) == 2
        for cut in heads:
            assert piece_holding(cell, cut) == ring
    for leg in legs[d:-d]:
        for cut in heads_of_leg(cell, leg):
            assert piece_holding(cell, cut) != ring or "VSS" in dict(params.taps)


def test_taps_where_asked():
    for params in (MIXED, INNER_VSS, cells.CELLS["rppd_divider"], cells.CELLS["rppd_filter"]):
        cell = rppd.build("string", params)
        q = rppd.plan(params)
        legs = legs_of(params, cell)
        labels = {label.text: label for label in cell.labels}
        for name, place in params.taps:
            indices, row = q.joins[place]
            heads = [cut for index in indices for cut in heads_of_leg(cell, legs[index])
                     if (cut.y0 < 0) == (row == rppd.BOTTOM)]
            piece = piece_holding(cell, heads[0])
            label = labels[name]
            assert (point(label.x, label.y) - kdb.Region(piece)).is_empty(), f"{name} is off its strap"
            if name == "VSS":
                assert piece == ring_piece(cell)
            else:
                assert piece != ring_piece(cell)


def test_inner_vss_tap_reaches_the_ring_between_heads():
    cell = rppd.build("string", INNER_VSS)
    q = rppd.plan(INNER_VSS)
    legs = legs_of(INNER_VSS, cell)
    others = [index for index, leg in enumerate(q.legs) if leg.segment >= 0]
    grounded = [index for index in others
                if any(piece_holding(cell, cut) == ring_piece(cell) for cut in heads_of_leg(cell, legs[index]))]
    assert grounded == list(q.joins[2][0])


@pytest.mark.parametrize("params", [MIXED, INNER_VSS])
def test_ring_closed_around_the_string(params):
    cell = rppd.build("string", params)
    ring = region(cell.on(M.ptap["lv"]))
    holes = [kdb.Polygon(list(polygon.each_point_hole(index)))
             for polygon in ring.each() for index in range(polygon.holes())]
    assert len(holes) == 1
    inside = region(cell.on(M.rppd) + cell.on(M.poly))
    assert (inside - kdb.Region(holes[0])).is_empty()
    labels = {label.text: label for label in cell.labels}
    assert not (point(labels["VSS"].x, labels["VSS"].y) & ring).is_empty()


# Schematic as drawn


@pytest.mark.parametrize("params", [MIXED, INNER_VSS, cells.CELLS["rppd_divider"]])
def test_segment_lengths_as_drawn(params):
    """The model's length, (b + 1) l + b (2 w + ps), is the body's area over w, the centre line."""
    cell = rppd.build("string", params)
    bodies = sorted(region(cell.on(M.rppd)).each(), key=lambda body: body.bbox().left)
    segments = bodies[params.dummies:-params.dummies]
    found = [device for device in rppd.devices(params) if device.name != "RD1"]
    assert len(found) == len(segments) == len(params.segments)
    for body, device, count in zip(segments, found, params.segments):
        width = float(device.params["w"].rstrip("u"))
        length = float(device.params["l"].rstrip("u"))
        bends = int(device.params["b"])
        assert width == params.w and bends == count - 1
        assert (bends + 1) * length + bends * (2 * width + rppd.GAP) == pytest.approx(body.area() / 1e6 / params.w, abs=2e-3)


def test_schematic_nets_and_dummies():
    params = cells.CELLS["rppd_divider"]
    found = rppd.devices(params)
    chain = [device.pins["P"] for device in found[:-1]] + [found[-2].pins["M"]]
    assert chain[0] == "VSENSE" and chain[8] == "FB" and chain[-1] == "VSS"
    assert all(a.pins["M"] == b.pins["P"] for a, b in zip(found[:-2], found[1:-1]))
    assert len(set(chain)) == len(chain)
    dummy = found[-1]
    assert dummy.pins == {"P": "VSS", "M": "VSS"} and dummy.params["m"] == str(2 * params.dummies)
    assert {device.params["body"] for device in found} == {"VSS"}


def test_inner_nets_avoid_tap_names():
    params = Params(segments=(1, 1, 1), taps=(("J1", 0), ("_J1", 3)))
    assert rppd.boundary_nets(params) == ["J1", "__J1", "J2", "_J1"]


# Parameter limits


@pytest.mark.parametrize("change, word", [
    ({"w": 0.495}, "w = 0.495 um is below the minimum of 0.50"),
    ({"w": 10.005}, "w = 10.005 um is above"),
    ({"l": 0.495}, "l = 0.495 um is below the minimum of 0.50"),
    ({"l": 100.005}, "l = 100.005 um is above"),
    ({"w": 1.002}, "grid"),
    ({"l": 4.0001}, "grid"),
    ({"dummies": 0}, "dummies = 0"),
    ({"dummies": 5}, "dummies = 5 is above the limit of 4"),
    ({"segments": (17,), "taps": (("A", 0), ("B", 1))}, "17 units is above the limit of 16"),
    ({"segments": (0, 2)}, "0 is not a whole number"),
    ({"segments": (16,) * 12 + (9,), "taps": (("A", 0), ("B", 13))}, "201 units, above the limit of 200"),
    ({"taps": (("A", 0), ("B", 3))}, "B at boundary 3 is not a segment boundary from 0 to 2"),
    ({"taps": (("A", -1), ("B", 2))}, "A at boundary -1"),
    ({"taps": (("A", 0),)}, "boundary 2 is an end of the string"),
    ({"taps": (("B", 2),)}, "boundary 0 is an end of the string"),
    ({"taps": (("A", 0), ("a", 1), ("B", 2))}, "port name a is used twice"),
    ({"taps": (("A", 0), ("M", 2), ("B", 2))}, "boundary 2 has two taps"),
])
def test_just_past_each_limit_raises(change, word):
    params = dataclasses.replace(Params(segments=(5, 5), taps=(("A", 0), ("B", 2))), **change)
    with pytest.raises(ValueError, match=re.escape(word)):
        rppd.build("string", params)


@pytest.mark.parametrize("change", [
    {"w": 0.5, "l": 0.5},
    {"w": 10.0, "l": 100.0},
    {"dummies": 4},
    {"segments": (16, 16), "taps": (("A", 0), ("B", 2))},
    {"segments": (16,) * 12 + (8,), "taps": (("A", 0), ("B", 13))},
    {"taps": (("VSS", 0), ("B", 2))},
])
def test_just_inside_limits_builds(change):
    params = dataclasses.replace(Params(segments=(5, 5), taps=(("A", 0), ("B", 2))), **change)
    assert rppd.build("string", params).rects


@pytest.mark.parametrize("change, word", [
    ({"w": "1"}, "w = '1' is not a length"),
    ({"l": None}, "l = None is not a length"),
    ({"w": True}, "w = True is not a length"),
    ({"segments": [5, 5]}, "segments = [5, 5]"),
    ({"segments": ()}, "segments = ()"),
    ({"segments": (5, "5")}, "'5' is not a whole number"),
    ({"segments": (5, 2.0)}, "2.0 is not a whole number"),
    ({"dummies": 1.0}, "dummies = 1.0"),
    ({"taps": [("A", 0), ("B", 2)]}, "taps = [('A', 0), ('B', 2)]"),
    ({"taps": (("A", 0), ("B",))}, "('B',) is not a (port, boundary) pair"),
    ({"taps": (("A", 0), "B2")}, "'B2' is not a (port, boundary) pair"),
    ({"taps": (("A", 0), ("B 1", 2))}, "port name 'B 1' is not a plain identifier"),
    ({"taps": (("A", 0), (2, "B"))}, "port name 2"),
    ({"taps": (("A", 0), ("B", "2"))}, "B at boundary '2'"),
    ({"taps": (("A", 0), ("Vss", 2))}, "clashes with the ring's VSS"),
])
def test_garbled_input_raises(change, word):
    params = dataclasses.replace(Params(segments=(5, 5), taps=(("A", 0), ("B", 2))), **change)
    with pytest.raises(ValueError, match=re.escape(word)):
        rppd.check(params)
    with pytest.raises(ValueError):
        rppd.devices(params)


@pytest.mark.parametrize("name, params, expected", SETS, ids=[entry[0] for entry in SETS])
def test_fixed_sets_are_refused_or_drawn(name, params, expected):
    if expected == "built":
        cell = rppd.build(name, params)
        assert {label.text for label in cell.labels} == {port for port, _ in rppd.port_directions(params)}
        assert len(legs_of(params, cell)) == params.units + 2 * params.dummies
    else:
        with pytest.raises(ValueError, match=re.escape(expected)):
            rppd.check(params)


def test_no_rectangle_below_its_minimum_width():
    minimum = {M.rppd: R["Rppd.a"], M.poly: R["Rppd.a"], M.metal[1]: R["M1.a"], M.poly_contact: R["Cnt.a"]}
    for _, params, expected in SETS:
        if expected != "built":
            continue
        for rect in rppd.build("string", params).rects:
            if rect.layer == M.rppd and abs(rect.width - rppd.GAP) < 1e-9:
                continue     # a bend's bridge, as wide as w in the other direction
            if rect.layer in minimum:
                assert min(rect.width, rect.height) >= minimum[rect.layer] - 1e-9 or \
                    (rect.layer == M.poly and rect.height == pytest.approx(rppd.HEAD)), rect


def test_illegal_parameters_write_nothing(tmp_path):
    bad = Params(w=0.4)
    assert_refused_and_nothing_written("string", bad, tmp_path)


# Views and EXTBlock


def read_gds(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def gds_region(layout, top, name):
    index = layout.find_layer(*tech.GDS[name])
    found = kdb.Region()
    if index is not None:
        found.insert(top.begin_shapes_rec(index))
    return found.merged()


def test_ports_equal_in_symbol_schematic_and_layout(tmp_path):
    for name, params in (("filter", cells.CELLS["rppd_filter"]), ("inner", INNER_VSS)):
        gds = views.layout(name, params, str(tmp_path))
        netlist = views.schematic(name, params, str(tmp_path / "xschem"), str(tmp_path))
        layout, top = read_gds(gds)
        texts = {shape.text_string for index in layout.layer_indexes()
                 for shape in top.shapes(index).each() if shape.is_text()}
        symbol = re.findall(r"^B 5 .*\{name=(\w+) dir=\w+", (tmp_path / "xschem" / f"{name}.sym").read_text(), re.M)
        schematic = re.findall(r"^C \{devices/i?o?pin\.sym\}.*\blab=(\w+)", (tmp_path / "xschem" / f"{name}.sch").read_text(), re.M)
        subckt = re.search(rf"^\.subckt {name} (.*)$", open(netlist).read(), re.M | re.I)[1].split()
        ports = [port for port, _ in rppd.port_directions(params)]
        assert symbol == schematic == subckt == ports
        assert texts == set(ports)


def test_extblock_encloses_every_body_and_head(tmp_path):
    gds = views.layout("filter", cells.CELLS["rppd_filter"], str(tmp_path))
    layout, top = read_gds(gds)
    block = gds_region(layout, top, "EXTBlock")
    bodies = gds_region(layout, top, "PolyRes")
    poly = gds_region(layout, top, "GatPoly").interacting(bodies)
    assert not bodies.is_empty() and not poly.is_empty()
    assert ((bodies + poly).sized(nm(R["Rppd.d"])) - block).is_empty()
    assert block.space_check(nm(R["EXTB.b"])).is_empty()
    assert block.width_check(nm(R["EXTB.a"])).is_empty()
    assert block.count() == 1


def test_extblock_refuses_missing_and_empty_files(tmp_path):
    with pytest.raises(Exception):
        rppd.add_extblock(str(tmp_path / "none.gds"))
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("bare")
    cell.shapes(layout.layer(*tech.GDS["GatPoly"])).insert(kdb.Box(0, 0, 1000, 1000))
    path = str(tmp_path / "bare.gds")
    layout.write(path)
    with pytest.raises(ValueError, match="no rppd body"):
        rppd.add_extblock(path)
    layout.create_cell("second")
    layout.write(path)
    with pytest.raises(ValueError, match="2 top cells"):
        rppd.add_extblock(path)
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02garbage")
    with pytest.raises(Exception):
        rppd.add_extblock(str(tmp_path / "garbled.gds"))
