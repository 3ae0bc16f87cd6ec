import dataclasses
import math
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter

import klayout.db as kdb
import pytest

from cases import draw_mos
from cases.mos_sets import SETS
from garprim import cells, mos, ringcheck, tech
from garprim import views as cell_views
from garprim.mos import Params
from shapes import (assert_refused_and_nothing_written, assert_rings_around, assert_well_inside_ptap, diffusion_layer,
                    gds_texts, narrow_in_sets, nm, point, region, ring_kinds)

M = tech.Magic
R = tech.RULES
SEED = 20261224
DRAW_COUNT = 40

SMALL_N = Params(model="sg13_lv_nmos", w=2.0, l=0.5, fingers=4, dummies=1, current_ua=20.0)
ODD_N = Params(model="sg13_lv_nmos", w=1.0, l=0.13, fingers=3, dummies=2, current_ua=50.0)
EVEN_P = Params(model="sg13_hv_pmos", w=2.0, l=0.5, fingers=4, dummies=1, current_ua=40.0)
ONE_P = Params(model="sg13_lv_pmos", w=0.3, l=0.13, fingers=1, dummies=3, current_ua=5.0)
ODD_HV_P = Params(model="sg13_hv_pmos", w=1.5, l=0.4, fingers=5, dummies=1, current_ua=200.0)
# The widest stripe that check() allows, 4.9 um, at the shortest l where it fits the pitch.
# Its end stripes overlapped the ring's Metal1, shorting S to B, before the ring moved out.
WIDEST_STRIPE = Params(model="sg13_lv_nmos", w=10.0, l=4.7, fingers=2, dummies=1, current_ua=4900.0)
SIGNED = {name: params for name, params in cells.CELLS.items() if isinstance(params, Params)}
BUILT = [(name, params) for name, params, expected in SETS if expected == "built"]
ROWS = ([("small_n", SMALL_N), ("odd_n", ODD_N), ("even_p", EVEN_P), ("one_p", ONE_P), ("odd_hv_p", ODD_HV_P)]
        + list(SIGNED.items()) + BUILT)
ROW_CASES = [pytest.param(params, id=name) for name, params in ROWS]
# Stripes as wide as the pitch allows reach past the row's ends towards the ring.
WIDE_CASES = [pytest.param(WIDEST_STRIPE, id="widest_stripe")] + ROW_CASES

# The kit's two decks take about 10 s a cell whatever its size, most of it loading
# the decks, so the sets that run DRC here are picked by row length to keep their
# number to eight and the file's DRC time near two minutes on one core.
DRC_ROW_MAX = 50.0
DRC_DECKS = ("ihp-sg13g2.drc", os.path.join("rule_decks", "sg13g2_maximal.drc"))


def contact_layer(params):
    return (M.ndiff_contact if params.polarity == "n" else M.pdiff_contact)[params.oxide]


def ports(params):
    return [port for port, _ in mos.port_directions(params)]


# Nets as drawn


def connectivity(cell):
    """Net at (layer, x, y) on poly, Metal1 or Metal2, joined through poly contacts and Via1; None off the layer."""
    polygons = {layer: [kdb.Region(polygon) for polygon in region(cell.on(layer)).each()]
                for layer in (M.poly, M.metal[1], M.metal[2])}
    parent = {}

    def root(key):
        while parent.get(key, key) != key:
            key = parent[key]
        return key

    def under(layer, shape):
        return [(layer, index) for index, found in enumerate(polygons[layer]) if not (found & shape).is_empty()]

    for cut, layers in ((M.poly_contact, (M.poly, M.metal[1])), (M.via[1], (M.metal[1], M.metal[2]))):
        for rect in cell.on(cut):
            landed = [under(layer, region([rect])) for layer in layers]
            assert all(len(found) == 1 for found in landed), f"{cut} at ({rect.x0}, {rect.y0}) lands on {landed}"
            parent[root(landed[1][0])] = root(landed[0][0])

    def net(layer, x, y):
        found = under(layer, point(x, y))
        return root(found[0]) if found else None

    return net


def drawn_row(params, cell):
    """Gate polys and contact columns along the row in x order, with the port each is on."""
    net = connectivity(cell)
    named = {net(label.layer, label.x, label.y): label.text for label in cell.labels}
    (row,) = cell.on(diffusion_layer(params))
    gates = sorted((r for r in cell.on(M.poly) if r.y0 < row.y0 and r.y1 > row.y1
                    and r.x0 >= row.x0 and r.x1 <= row.x1), key=lambda r: r.x0)
    columns = sorted(cell.on(contact_layer(params)), key=lambda r: r.x0)
    gate_nets = [named.get(net(M.poly, (gate.x0 + gate.x1) / 2, params.w / 2)) for gate in gates]
    region_nets = [named.get(net(M.metal[1], (column.x0 + column.x1) / 2, params.w / 2)) for column in columns]
    return gates, gate_nets, columns, region_nets


@pytest.mark.parametrize("params", WIDE_CASES)
def test_ports_on_separate_nets(params):
    cell = mos.build("row", params)
    net = connectivity(cell)
    found = {label.text: net(label.layer, label.x, label.y) for label in cell.labels}
    assert None not in found.values(), found
    assert sorted(found) == sorted(ports(params))
    shorted = [text for text in found if list(found.values()).count(found[text]) > 1]
    assert shorted == [], f"ports {shorted} are on one net"


# Row


@pytest.mark.parametrize("params", ROW_CASES)
def test_dummy_at_each_row_end(params):
    d, f = params.dummies, params.fingers
    gates, gate_nets, _, _ = drawn_row(params, mos.build("row", params))
    assert len(gates) == f + 2 * d
    assert gate_nets == ["S"] * d + ["G"] * f + ["S"] * d


@pytest.mark.parametrize("params", ROW_CASES)
def test_sources_and_drains_alternate(params):
    d, f = params.dummies, params.fingers
    _, _, _, region_nets = drawn_row(params, mos.build("row", params))
    inner = ["S" if index % 2 == 0 else "D" for index in range(f + 1)]
    assert region_nets == ["S"] * d + inner + ["S"] * d
    assert list(mos.regions(params)) == region_nets
    # an odd row ends on a drain, with the first dummy beyond it between that drain and the source
    assert region_nets[d + f] == ("D" if f % 2 else "S")


@pytest.mark.parametrize("params", ROW_CASES)
def test_sizes_as_drawn_equal_the_schematic(params):
    cell = mos.build("row", params)
    gates, gate_nets, _, region_nets = drawn_row(params, cell)
    assert {round(gate.width, 4) for gate in gates} == {params.l}
    assert cell.on(diffusion_layer(params))[0].height == pytest.approx(params.w)

    drawn = Counter((gate, frozenset(region_nets[index:index + 2])) for index, gate in enumerate(gate_nets))
    listed = Counter()
    for device in mos.devices(params):
        ng = int(device.params["ng"])
        assert device.model == params.model and device.pins["B"] == "B"
        assert device.params["w"] == f"{tech.um_text(params.w * ng)}u"
        assert device.params["l"] == f"{tech.um_text(params.l)}u"
        assert device.params["m"] == "1"
        listed[(device.pins["G"], frozenset((device.pins["D"], device.pins["S"])))] += ng
    assert drawn == listed
    assert sum(listed.values()) == len(gates)


@pytest.mark.parametrize("params, names", [
    (SMALL_N, ["M1", "MD1"]), (ODD_N, ["M1", "MD1", "MD2"]), (ONE_P, ["M1", "MD1", "MD2"]),
])
def test_odd_rows_get_a_drain_end_dummy(params, names):
    found = {device.name: device for device in mos.devices(params)}
    assert list(found) == names
    assert found["M1"].pins == {"D": "D", "G": "G", "S": "S", "B": "B"}
    if "MD2" in found:
        assert found["MD1"].params["ng"] == str(2 * params.dummies - 1)
        assert found["MD2"].pins == {"D": "D", "G": "S", "S": "S", "B": "B"}
        assert found["MD2"].params["ng"] == "1"
    else:
        assert found["MD1"].params["ng"] == str(2 * params.dummies)
    assert set(found["MD1"].pins.values()) == {"S", "B"}


def test_region_fingers():
    assert mos.region_fingers(dataclasses.replace(SMALL_N, fingers=1)) == [0, 1, 1, 0]
    assert mos.region_fingers(dataclasses.replace(SMALL_N, fingers=2)) == [0, 1, 2, 1, 0]
    assert mos.region_fingers(ODD_N) == [0, 0, 1, 2, 2, 1, 0, 0]


# Rings


@pytest.mark.parametrize("params", ROW_CASES)
def test_rings_closed_and_contacted_around_the_device(params):
    assert_rings_around(mos.build("row", params), params)


@pytest.mark.parametrize("params", [EVEN_P, ONE_P, ODD_HV_P, SIGNED["mos_lvp"], SIGNED["mos_hvp"]])
def test_pmos_sits_in_its_well_inside_the_ptap_ring(params):
    assert_well_inside_ptap(mos.build("row", params), params)


@pytest.mark.parametrize("params", [SMALL_N, ODD_N, EVEN_P, ONE_P])
def test_bulk_ports_on_their_rings(params):
    cell = mos.build("row", params)
    labels = {label.text: label for label in cell.labels}
    outer = "VSS" if params.polarity == "p" else "B"
    on_ring = {outer: M.ptap[params.oxide]}
    if params.polarity == "p":
        on_ring["B"] = M.ntap[params.oxide]
    for port, layer in on_ring.items():
        label = labels[port]
        assert label.layer == M.metal[1]
        assert not region(cell.on(layer)).interacting(point(label.x, label.y)).is_empty(), f"{port} is off its ring"


@pytest.mark.parametrize("params", WIDE_CASES)
def test_metal1_clear_of_the_rings(params):
    cell = mos.build("row", params)
    metal = region(cell.on(M.metal[1]))
    rings = kdb.Region()
    for tap_layers, contact_layers in ring_kinds(params):
        tap = region(cell.on(tap_layers[params.oxide]))
        ring = metal.interacting(region(cell.on(contact_layers[params.oxide])))
        assert (ring ^ tap).is_empty(), f"the Metal1 over the {tap_layers[params.oxide]} ring is not the ring alone"
        rings += ring
    gaps = (metal - rings).separation_check(rings, nm(R["M1.b"]))
    assert gaps.is_empty(), f"Metal1 within {R['M1.b']} um of a ring at {[str(pair) for pair in gaps.each()][:3]}"


# Straps against current


# Hand figures from the rule deck: a stripe is Cnt.a + 2 M1.c1 = 0.26 um and carries the
# narrow-line 0.36 mA, wider ones 1 mA/um; a bus is 0.3 um for 0.6 mA, wider ones 2 mA/um;
# a Via1 box holds (side - 0.01 + 0.22) // 0.41 cuts each way at 0.4 mA a cut.
STRAPS = [
    # 10 uA a region: the smallest straps
    ("smallest", SMALL_N, 0.26, 0.3, 0.010, 0.020),
    # 2 x 180 uA is the narrow stripe's limit; 2 x 185 uA needs 0.37 um at 1 mA/um
    ("stripe_narrow_top", Params("sg13_lv_nmos", 2.0, 1.0, 2, 1, 360.0), 0.26, 0.3, 0.36, 0.36),
    ("stripe_past_narrow", Params("sg13_lv_nmos", 2.0, 1.0, 2, 1, 370.0), 0.37, 0.3, 0.37, 0.37),
    # 1 mA needs 1.0 um of Metal1 and 0.5 um of Metal2, whose two Via1 cuts carry only
    # 0.8 mA, so the bus grows one cut row to 0.91 um and four cuts
    ("via_binds", Params("sg13_lv_nmos", 2.0, 1.0, 2, 1, 1000.0), 1.0, 0.91, 1.0, 1.0),
    # 2 mA over 16 fingers is 0.25 mA a region, in one narrow stripe, on a 1.0 um bus
    ("bus_binds", Params("sg13_lv_nmos", 2.0, 0.5, 16, 1, 2000.0), 0.26, 1.0, 0.25, 2.0),
    ("bus_narrow_top", Params("sg13_lv_nmos", 2.0, 0.5, 16, 1, 600.0), 0.26, 0.3, 0.075, 0.6),
    ("bus_past_narrow", Params("sg13_lv_nmos", 2.0, 0.5, 16, 1, 610.0), 0.26, 0.305, 0.07625, 0.61),
    # one finger: its two regions each carry all of it, 0.5 mA, above one Via1 cut's 0.4 mA
    ("one_finger", Params("sg13_lv_nmos", 2.0, 1.0, 1, 1, 500.0), 0.5, 0.71, 0.5, 0.5),
    # four fingers: the inner regions carry two fingers' 0.2 mA, the end ones one
    ("inner_regions", Params("sg13_lv_nmos", 2.0, 1.0, 4, 2, 800.0), 0.4, 0.4, 0.4, 0.8),
]


@pytest.mark.parametrize("params, stripe, bus, region_ma, bus_ma", [entry[1:] for entry in STRAPS],
                         ids=[entry[0] for entry in STRAPS])
def test_straps_against_hand_figures(params, stripe, bus, region_ma, bus_ma):
    found = mos.straps(params)
    assert (found.stripe, found.bus) == (pytest.approx(stripe), pytest.approx(bus))
    assert found.region_ma == pytest.approx(region_ma)
    assert found.bus_ma == pytest.approx(bus_ma)
    assert found.region_ma <= tech.em_limit_ma(1, found.stripe) + 1e-9
    assert found.bus_ma <= tech.em_limit_ma(2, found.bus) + 1e-9


@pytest.mark.parametrize("order", [[3, 1, 1, 0], [0, 1, 1, 3]], ids=["first", "last"])
def test_worst_region_is_picked(monkeypatch, order):
    monkeypatch.setattr(mos, "region_fingers", lambda params: order)
    params = dataclasses.replace(SMALL_N, current_ua=400.0)
    assert mos.straps(params).region_ma == pytest.approx(3 * 0.4 / params.fingers)


def via1_cuts(width, height):
    """Via1 cuts in a box as the kit's cifoutput places them: 5 nm in from each side, at the
    plain space, or the large array's where both sides pass 1.42 um."""
    space = R["V1.b1"] if min(width, height) > tech.LARGE_ARRAY_UM else R["V1.b"]
    border = 2 * 0.005
    return math.prod(int((side - border + space) / (R["V1.a"] + space) + 1e-9) for side in (width, height))


DRAWN_STRAPS = [entry for entry in STRAPS if entry[0] in ("smallest", "via_binds", "bus_binds", "one_finger")]


@pytest.mark.parametrize("params, stripe, bus", [entry[1:4] for entry in DRAWN_STRAPS],
                         ids=[entry[0] for entry in DRAWN_STRAPS])
def test_drawn_straps_match_sizing(params, stripe, bus):
    found = mos.straps(params)
    cell = mos.build("row", params)
    _, _, columns, _ = drawn_row(params, cell)
    centres = [round((column.x0 + column.x1) / 2, 4) for column in columns]
    stripes = [r for r in cell.on(M.metal[1])
               if r.y0 < 0 < params.w / 2 < r.y1 and round((r.x0 + r.x1) / 2, 4) in centres]
    assert len(stripes) == len(columns)
    assert {round(r.width, 4) for r in stripes} == {stripe}
    buses = cell.on(M.metal[2])
    assert len(buses) == 2 and {round(r.height, 4) for r in buses} == {bus}
    vias = cell.on(M.via[1])
    assert len(vias) == len(columns)
    for via in vias:
        assert (region([via]) - region(stripes)).is_empty() and (region([via]) - region(buses)).is_empty()
        assert via1_cuts(via.width, via.height) * tech.EM_MA_PER_CUT[1] >= found.region_ma, via


@pytest.mark.parametrize("params", [entry[1] for entry in DRAWN_STRAPS], ids=[entry[0] for entry in DRAWN_STRAPS])
def test_magic_places_the_via1_cuts_counted(tmp_path, params):
    gds = cell_views.layout("row", params, str(tmp_path))
    layout = kdb.Layout()
    layout.read(gds)
    cuts = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*tech.GDS["Via1"])))
    placed = {via: cuts.interacting(region([via])).count() for via in mos.build("row", params).on(M.via[1])}
    assert all(count == via1_cuts(via.width, via.height) for via, count in placed.items()), placed
    needed = math.ceil(mos.straps(params).region_ma / tech.EM_MA_PER_CUT[1] - 1e-9)
    assert min(placed.values()) >= needed


def test_contacts_a_column():
    # (w - 2 Cnt.c + Cnt.b) // (Cnt.a + Cnt.b)
    assert [mos.contacts(w) for w in (0.3, 0.635, 0.64, 1.0, 2.0, 10.0)] == [1, 1, 2, 3, 6, 29]


# Parameter limits


@pytest.mark.parametrize("change, words", [
    ({"model": "nokit_nmos"}, "model = 'nokit_nmos' is not one of"),
    ({"w": 0.295}, "w = 0.295 um is below the minimum of 0.30 um"),
    ({"w": 10.005}, "w = 10.005 um is above the kit's device range"),
    ({"w": 2.002}, "w = 2.002 um is off the 0.005 um grid"),
    ({"l": 0.125}, "l = 0.125 um is below the minimum of 0.13 um for sg13_lv_nmos"),
    ({"model": "sg13_lv_pmos", "l": 0.125}, "l = 0.125 um is below the minimum of 0.13 um for sg13_lv_pmos"),
    ({"model": "sg13_hv_nmos", "l": 0.445}, "l = 0.445 um is below the minimum of 0.45 um for sg13_hv_nmos"),
    ({"model": "sg13_hv_pmos", "l": 0.395}, "l = 0.395 um is below the minimum of 0.40 um for sg13_hv_pmos"),
    ({"l": 10.005}, "l = 10.005 um is above the kit's device range"),
    ({"l": 0.5025}, "l = 0.5025 um is off the 0.005 um grid"),
    ({"fingers": 0}, "fingers = 0: a whole number of at least 1"),
    ({"fingers": 65}, "fingers = 65 is above the limit of 64"),
    ({"dummies": 0}, "dummies = 0: a whole number of at least 1"),
    ({"dummies": 5}, "dummies = 5 is above the limit of 4"),
    ({"current_ua": 0.0}, "current_ua = 0.0"),
    ({"current_ua": -1.0}, "current_ua = -1.0"),
    ({"current_ua": math.inf}, "current_ua = inf"),
])
def test_just_past_each_limit_raises(change, words):
    params = dataclasses.replace(SMALL_N, **change)
    for call in (mos.limits, mos.check, mos.devices, lambda p: mos.build("row", p)):
        with pytest.raises(ValueError, match=re.escape(words)):
            call(params)


@pytest.mark.parametrize("change", [
    {"w": 0.3}, {"w": 10.0}, {"l": 0.13}, {"l": 10.0},
    {"model": "sg13_lv_pmos", "l": 0.13}, {"model": "sg13_hv_nmos", "l": 0.45}, {"model": "sg13_hv_pmos", "l": 0.4},
    {"fingers": 1}, {"fingers": 64}, {"dummies": 1}, {"dummies": 4}, {"current_ua": 1e-3},
    {"w": 10.0, "l": 10.0, "fingers": 64, "dummies": 4},
], ids=lambda change: "-".join(f"{key}={value}" for key, value in change.items()))
def test_just_inside_limits_builds(change):
    params = dataclasses.replace(SMALL_N, **change)
    mos.check(params)
    mos.build("row", params)


# Each strap limit: the set 1 uA below it builds, 1 uA above it is refused
STRAP_LIMITS = [
    # the narrow stripe's 0.36 mA where 0.33 um fit the pitch, with six contacts to spare
    ("stripe_at_shortest_l", Params("sg13_lv_nmos", 2.0, 0.13, 2, 1, 359.0), 361.0,
     "needs a 0.365 um Metal1 stripe, but only 0.33 um fit at l = 0.13 um"),
    # 1.38 um pitch less M1.b leaves 1.2 um for 1.2 mA
    ("stripe_at_long_l", Params("sg13_lv_nmos", 2.0, 1.0, 2, 1, 1199.0), 1201.0,
     "needs a 1.205 um Metal1 stripe, but only 1.2 um fit at l = 1.0 um"),
    # STRIPE_MAX, where the kit's deck would space the stripes at M1.f
    ("stripe_at_its_maximum", Params("sg13_lv_nmos", 10.0, 5.0, 2, 1, 4899.0), 4901.0,
     "needs a 4.905 um Metal1 stripe, but only 4.9 um fit at l = 5.0 um"),
    # one contact of 0.3 mA binds below the narrow stripe's 0.36 mA
    ("one_contact", Params("sg13_lv_nmos", 0.3, 0.13, 1, 1, 299.0), 301.0,
     "above the 300 uA of its 1 contacts at w = 0.3 um"),
    ("two_contacts", Params("sg13_lv_nmos", 0.64, 1.0, 2, 1, 599.0), 601.0,
     "above the 600 uA of its 2 contacts at w = 0.64 um"),
]


@pytest.mark.parametrize("inside, past, words", [entry[1:] for entry in STRAP_LIMITS],
                         ids=[entry[0] for entry in STRAP_LIMITS])
def test_strap_limits_refused_by_check(inside, past, words):
    mos.check(inside)
    mos.build("row", inside)
    beyond = dataclasses.replace(inside, current_ua=past)
    for call in (mos.check, mos.devices, lambda p: mos.build("row", p)):
        with pytest.raises(ValueError, match=re.escape(f"current_ua = {past}: ") + ".*" + re.escape(words)):
            call(beyond)


@pytest.mark.parametrize("change, words", [
    ({"model": None}, "model = None"),
    ({"model": 7}, "model = 7"),
    ({"model": "SG13_LV_NMOS"}, "model = 'SG13_LV_NMOS'"),
    ({"w": "2"}, "w = '2' is not a length"),
    ({"w": None}, "w = None is not a length"),
    ({"w": True}, "w = True is not a length"),
    ({"w": math.nan}, "w = nan is not a length"),
    ({"l": "0.5"}, "l = '0.5' is not a length"),
    ({"l": None}, "l = None is not a length"),
    ({"l": math.nan}, "l = nan is not a length"),
    ({"fingers": 4.0}, "fingers = 4.0"),
    ({"fingers": "4"}, "fingers = '4'"),
    ({"fingers": True}, "fingers = True"),
    ({"fingers": None}, "fingers = None"),
    ({"dummies": 1.0}, "dummies = 1.0"),
    ({"dummies": None}, "dummies = None"),
    ({"current_ua": "20"}, "current_ua = '20'"),
    ({"current_ua": None}, "current_ua = None"),
    ({"current_ua": True}, "current_ua = True"),
    ({"current_ua": math.nan}, "current_ua = nan"),
])
def test_garbled_parameters_raise(change, words):
    params = dataclasses.replace(SMALL_N, **change)
    for call in (mos.check, mos.devices, lambda p: mos.build("row", p)):
        with pytest.raises(ValueError, match=re.escape(words)):
            call(params)


@pytest.mark.parametrize("change", [{"fingers": 65}, {"current_ua": 3000.0}, {"w": None}],
                         ids=["past_a_limit", "past_a_strap_limit", "garbled"])
def test_illegal_parameters_write_nothing(tmp_path, change):
    assert_refused_and_nothing_written("row", dataclasses.replace(SMALL_N, **change), tmp_path)


# Fixed sets


def test_drawn_sets_are_the_generators_output():
    drawn = [(name, params) for name, params, _ in SETS if name.startswith(f"draw_{SEED}_")]
    assert drawn == draw_mos.draw(SEED, DRAW_COUNT)


@pytest.mark.parametrize("name, params, expected", SETS, ids=[entry[0] for entry in SETS])
def test_fixed_sets_are_refused_or_drawn(name, params, expected):
    if expected == "built":
        cell = mos.build(name, params)
        assert sorted(label.text for label in cell.labels) == sorted(ports(params))
    else:
        with pytest.raises(ValueError, match=re.escape(expected)):
            mos.check(params)


def test_no_rectangle_below_its_minimum_width():
    assert narrow_in_sets(mos.build, SETS) == []


# Kit DRC


def drc_items(gds, cell, deck, report):
    """Items of one DRC deck on the GDS as "rule: where"; a run without a readable report fails."""
    if os.path.exists(report):
        os.remove(report)
    command = ["klayout", "-b", "-r", deck, "-rd", f"input={gds}", "-rd", f"report={report}",
               "-rd", f"topcell={cell}", "-rd", f"top_cell={cell}", "-rd", "thr=1", "-rd", "threads=1",
               "-rd", "run_mode=flat", "-rd", "log=/dev/null", "-rd", "no_recommended=false"]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, f"klayout exited {result.returncode} on {deck}: {result.stderr[-600:]}"
    assert os.path.isfile(report), f"{deck} wrote no report {report}"
    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        raise AssertionError(f"report {report} is not readable: {error}") from error
    items = root.find("items")
    assert root.tag == "report-database" and items is not None, f"report {report} has no items"
    assert root.findtext("top-cell") == cell, f"report {report} is of cell {root.findtext('top-cell')!r}"
    return [f"{item.findtext('category', '').strip(chr(39))}: {item.findtext('values/value', '')}" for item in items]


def assert_drc_clean(gds, cell, folder, decks=DRC_DECKS):
    root = os.path.join(tech.pdk_root(), "libs.tech", "klayout", "tech", "drc")
    found = []
    for deck in decks:
        report = os.path.join(str(folder), os.path.basename(deck) + ".lyrdb")
        found += drc_items(gds, cell, os.path.join(root, deck), report)
    assert found == [], f"{cell} has {len(found)} DRC items, first {found[:4]}"


def one_metal1_box(path, cell, width):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    top.shapes(layout.layer(*tech.GDS["Metal1"])).insert(kdb.Box(0, 0, nm(width), nm(1.0)))
    layout.write(str(path))
    return str(path)


def test_drc_passes_a_clean_file(tmp_path):
    assert_drc_clean(one_metal1_box(tmp_path / "box.gds", "box", 1.0), "box", tmp_path, decks=DRC_DECKS[:1])


def test_drc_fails_a_planted_violation(tmp_path):
    gds = one_metal1_box(tmp_path / "box.gds", "box", R["M1.a"] - 0.06)
    with pytest.raises(AssertionError, match=r"box has 1 DRC items, first \['M1.a: "):
        assert_drc_clean(gds, "box", tmp_path, decks=DRC_DECKS[:1])


def test_drc_fails_on_a_missing_gds(tmp_path):
    with pytest.raises(AssertionError, match="klayout exited 1"):
        assert_drc_clean(str(tmp_path / "none.gds"), "none", tmp_path, decks=DRC_DECKS[:1])


@pytest.mark.parametrize("script, words", [
    ("# writes no report\n", "wrote no report"),
    ('File.write($report, "<report-database><items><item>")\n', "is not readable"),
    ('File.write($report, "<report-database></report-database>")\n', "has no items"),
    ('File.write($report, "<report-database><top-cell>other</top-cell><items/></report-database>")\n',
     "is of cell 'other'"),
])
def test_drc_fails_without_a_readable_report(tmp_path, script, words):
    deck = tmp_path / "deck.drc"
    deck.write_text(script)
    gds = one_metal1_box(tmp_path / "box.gds", "box", 1.0)
    with pytest.raises(AssertionError, match=words):
        drc_items(gds, "box", str(deck), str(tmp_path / "box.lyrdb"))


DRC_SETS = [(name, params) for name, params in BUILT if mos.row_length(params) < DRC_ROW_MAX]


@pytest.mark.parametrize("name, params", DRC_SETS, ids=[name for name, _ in DRC_SETS])
def test_small_sets_pass_the_kit_drc(tmp_path, name, params):
    gds = cell_views.layout(name, params, str(tmp_path))
    assert_drc_clean(gds, name, tmp_path)


# Built views


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    """The odd NMOS and even PMOS drawn with Magic and netlisted: name -> (params, gds, folder)."""
    folder = tmp_path_factory.mktemp("mos")
    found = {}
    for name, params in (("odd_n", ODD_N), ("even_p", EVEN_P)):
        gds = cell_views.layout(name, params, str(folder))
        cell_views.schematic(name, params, str(folder / "xschem"), str(folder))
        found[name] = (params, gds, folder)
    return found


def symbol_pins(path):
    return re.findall(r"^B 5 .*\{name=(\w+) dir=(\w+)", open(path).read(), re.M)


def schematic_pins(path):
    return re.findall(r"^C \{devices/(i?o?pin)\.sym\}.*\blab=(\w+)", open(path).read(), re.M)


@pytest.mark.parametrize("name", ["odd_n", "even_p"])
def test_ports_equal_in_every_view(views, name):
    params, gds, folder = views[name]
    directions = list(mos.port_directions(params))
    pins = {"in": "ipin", "out": "opin", "inout": "iopin"}
    assert symbol_pins(folder / "xschem" / f"{name}.sym") == directions
    assert schematic_pins(folder / "xschem" / f"{name}.sch") == [(pins[way], port) for port, way in directions]
    assert gds_texts(gds) == sorted(ports(params))
    assert sorted(label.text for label in mos.build(name, params).labels) == sorted(ports(params))
    subckt = [line.split() for line in open(folder / "spice" / f"{name}.spice") if line.startswith(".subckt")]
    assert subckt == [[".subckt", name] + ports(params)]


@pytest.mark.parametrize("name, cards", [
    ("odd_n", [["XM1", "D", "G", "S", "B"], ["XMD1", "S", "S", "S", "B"], ["XMD2", "D", "S", "S", "B"]]),
    ("even_p", [["XM1", "D", "G", "S", "B"], ["XMD1", "S", "S", "S", "B"]]),
])
def test_netlist_holds_the_device_and_its_dummies(views, name, cards):
    params, _, folder = views[name]
    found = [line.split() for line in open(folder / "spice" / f"{name}.spice") if line.startswith("XM")]
    assert [card[:6] for card in found] == [card + [params.model] for card in cards]
    assert sum(int(card[-2].removeprefix("ng=")) for card in found) == params.fingers + 2 * params.dummies


@pytest.mark.parametrize("name, rings", [("odd_n", {"ptap": 1}), ("even_p", {"ptap": 1, "nwell": 1})])
def test_ring_check_passes(views, name, rings):
    params, gds, folder = views[name]
    netlist = str(folder / "spice" / f"{name}.spice")
    result = ringcheck.check(gds, name, netlist)
    assert result.problems == []
    assert dict(result.rings) == rings
    assert dict(result.devices) == {params.model: params.fingers + 2 * params.dummies}
    command = [sys.executable, "-m", "garprim.ringcheck", gds, name, "--netlist", netlist]
    run = subprocess.run(command, capture_output=True, text=True)
    assert run.returncode == 0 and run.stdout.splitlines()[-1].startswith(f"{name}: PASS"), run.stdout + run.stderr


def test_ring_check_fails_on_a_missing_gds(views, tmp_path):
    params, _, folder = views["odd_n"]
    result = ringcheck.check(str(tmp_path / "none.gds"), "odd_n", str(folder / "spice" / "odd_n.spice"))
    assert len(result.problems) == 1 and "none.gds" in result.problems[0]


def test_garbled_gds_fails(tmp_path):
    broken = tmp_path / "broken.gds"
    broken.write_bytes(b"\x00\x06\x00\x02\x00")
    with pytest.raises(RuntimeError):
        gds_texts(str(broken))


@pytest.mark.parametrize("name", ["odd_n", "even_p"])
def test_magic_places_the_contacts_counted(views, name):
    params, gds, _ = views[name]
    layout = kdb.Layout()
    layout.read(gds)
    top = layout.top_cell()
    cuts = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.GDS["Cont"])))
    row = kdb.Region(kdb.Box(0, 0, nm(mos.row_length(params)), nm(params.w)))
    per_column = Counter(polygon.bbox().center().x for polygon in (cuts & row).each())
    # (w - 2 Cnt.c + Cnt.b) // (Cnt.a + Cnt.b): three at 1.0 um, six at 2.0 um
    expected = {1.0: 3, 2.0: 6}[params.w]
    assert len(per_column) == params.fingers + 2 * params.dummies + 1
    assert set(per_column.values()) == {expected} and mos.contacts(params.w) == expected


def test_signed_off_and_registered():
    assert sorted(SIGNED) == ["mos_hvn", "mos_hvp", "mos_lvn", "mos_lvp"]
    for name, params in SIGNED.items():
        assert name in cells.SIGNED_OFF and cells.module(params) is mos
