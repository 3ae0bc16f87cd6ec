import dataclasses
import re

import klayout.db as kdb
import pytest

from cases.ringcell_sets import SETS
from garprim import cells, guardring, ringcell, ringcheck, tech, views
from garprim.ringcell import Params
from shapes import (assert_refused_and_nothing_written, assert_rings_around, assert_well_inside_ptap, diffusion_layer,
                    gds_texts, narrow_rectangles, nm, point, region)

M = tech.Magic
R = tech.RULES
SMALL_N = Params(kind="ptap", model="sg13_lv_nmos", w=1.0, l=0.5, fingers=4, ring_width=0.5)
SMALL_P = Params(kind="nwell", model="sg13_lv_pmos", w=2.0, l=0.3, fingers=2, ring_width=0.4)
SIGNED = {name: cells.CELLS[name] for name in ("guardring_ptap", "guardring_nwell")}
SHAPES = [SMALL_N, SMALL_P] + list(SIGNED.values())


def touches(a, b):
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1


def gates_along(params, cell):
    """The row's gate polys in x order, and for each whether it reaches the gate bar."""
    (row,) = cell.on(diffusion_layer(params))
    gates = sorted((r for r in cell.on(M.poly) if r.y0 < row.y0 and r.y1 > row.y1
                    and r.x0 >= row.x0 and r.x1 <= row.x1), key=lambda r: r.x0)
    bars = [r for r in cell.on(M.poly) if r.height <= ringcell.BAR + 1e-9 and r.width > 2 * ringcell.BAR]
    return gates, [any(touches(gate, bar) for bar in bars) for gate in gates]


@pytest.fixture(scope="module")
def signed_builds(tmp_path_factory):
    """Both signed-off cells drawn and netlisted into a fresh folder: name -> (gds, netlist)."""
    folder = tmp_path_factory.mktemp("ringcell")
    found = {}
    for name, params in SIGNED.items():
        gds = views.layout(name, params, str(folder))
        netlist = views.schematic(name, params, str(folder / "xschem"), str(folder))
        found[name] = (gds, netlist)
    return found


# Row


@pytest.mark.parametrize("params", SHAPES)
def test_dummy_at_each_row_end(params):
    gates, joined = gates_along(params, ringcell.build("ring", params))
    assert len(gates) == params.fingers + 2
    assert joined == [False] + [True] * params.fingers + [False]


@pytest.mark.parametrize("params", SHAPES)
def test_row_nets(params):
    nets = ringcell.row(params)
    rail = "VSS" if params.polarity == "n" else "VDD"
    assert nets.regions == (rail,) * 2 + ("D", rail) * (params.fingers // 2) + (rail,)
    assert nets.gates == (rail,) + ("G",) * params.fingers + (rail,)
    assert nets.dummy == (True,) + (False,) * params.fingers + (True,)


@pytest.mark.parametrize("params", SHAPES)
def test_sizes_as_drawn(params):
    cell = ringcell.build("ring", params)
    gates, _ = gates_along(params, cell)
    assert {round(gate.width, 4) for gate in gates} == {params.l}
    assert cell.on(diffusion_layer(params))[0].height == pytest.approx(params.w)
    device, dummy = ringcell.devices(params)
    assert device.pins == {"D": "D", "G": "G", "S": params.rail, "B": params.rail}
    assert device.params["ng"] == str(params.fingers)
    assert device.params["w"] == f"{tech.um_text(params.w * params.fingers)}u"
    assert device.params["l"] == f"{tech.um_text(params.l)}u"
    assert set(dummy.pins.values()) == {params.rail} and dummy.params["ng"] == "2"
    assert int(device.params["ng"]) + int(dummy.params["ng"]) == len(gates)


# Rings


@pytest.mark.parametrize("params", SHAPES)
def test_rings_closed_and_contacted_around_the_device(params):
    assert_rings_around(ringcell.build("ring", params), params)


def test_contact_row_is_centred_in_the_ring():
    params = dataclasses.replace(SMALL_N, ring_width=0.64)
    cell = ringcell.build("ring", params)
    tap = region(cell.on(M.ptap[params.oxide]))
    cuts = region(cell.on(M.ptap_contact[params.oxide]))
    margin = nm((params.ring_width - R["Cnt.a"]) / 2)
    assert (tap.sized(-margin) ^ cuts).is_empty()


def test_nwell_kind_sits_in_its_well_inside_the_ptap_ring():
    params = SIGNED["guardring_nwell"]
    assert_well_inside_ptap(ringcell.build("ring", params), params)


@pytest.mark.parametrize("params", SHAPES)
def test_source_is_the_inner_ring(params):
    cell = ringcell.build("ring", params)
    metal = region(cell.on(M.metal[1]))
    labels = {label.text: label for label in cell.labels}
    rail = labels[params.rail]
    joined = metal.interacting(point(rail.x, rail.y))
    stripes = ringcell.draw_strip(ringcell.row(params), params.model, params.w, params.l, 0.0, 0.0)[1]
    for (x0, x1), net in zip(stripes, ringcell.row(params).regions):
        on_rail = not joined.interacting(point((x0 + x1) / 2, params.w / 2)).is_empty()
        assert on_rail == (net == params.rail), f"the {net} stripe at x = {x0}"
    gate = labels["G"]
    assert joined.interacting(point(gate.x, gate.y)).is_empty()


# Ring check


def test_ring_width_limit_is_the_ring_checks():
    assert guardring.TAP_MAX == pytest.approx(R["Cnt.a"] + ringcheck.CONTACT_GAP_MAX)


@pytest.mark.parametrize("name, rings", [("guardring_ptap", {"ptap": 1}), ("guardring_nwell", {"ptap": 1, "nwell": 1})])
def test_ring_check_passes(signed_builds, name, rings):
    gds, netlist = signed_builds[name]
    result = ringcheck.check(gds, name, netlist)
    assert result.problems == []
    assert result.rings == rings
    assert dict(result.devices) == {SIGNED[name].model: SIGNED[name].fingers + 2}


def without_ptap_ring(source, target, name):
    """Copy the GDS with the p+ tap ring's Activ taken out; the rest of the ring is left."""
    layout = kdb.Layout()
    layout.read(source)
    cell = layout.cell(name)
    cell.flatten(True)
    layers = ringcheck.front_end(layout, cell)
    gates = ringcheck.all_gates(ringcheck.gates_by_model(layers))
    ring = ringcheck.tap_regions(layers, gates)["ptap"]
    assert ring.count() == 1
    activ = layout.find_layer(*tech.GDS["Activ"])
    rest = kdb.Region(cell.shapes(activ)) - ring
    cell.shapes(activ).clear()
    cell.shapes(activ).insert(rest)
    layout.write(target)


@pytest.mark.parametrize("name, words", [
    ("guardring_ptap", "no tap ring at all around the 4 devices"),
    ("guardring_nwell", "is not enclosed by a p+ tap ring"),
])
def test_ring_check_fails_without_the_ptap_ring(signed_builds, tmp_path, name, words):
    gds, netlist = signed_builds[name]
    copy = str(tmp_path / (name + ".gds"))
    without_ptap_ring(gds, copy, name)
    problems = ringcheck.check(copy, name, netlist).problems
    assert len(problems) == 1 and words in problems[0], problems


# Parameter limits


@pytest.mark.parametrize("base, change, words", [
    (SMALL_N, {"kind": "ntap"}, "kind = 'ntap' is not one of ptap, nwell"),
    (SMALL_N, {"kind": "nwell"}, "kind = 'nwell' does not fit sg13_lv_nmos"),
    (SMALL_P, {"kind": "ptap"}, "kind = 'ptap' does not fit sg13_lv_pmos"),
    (SMALL_N, {"model": "nokit_nmos"}, "model = 'nokit_nmos'"),
    (SMALL_N, {"w": 0.295}, "w = 0.295 um is below the minimum of 0.30"),
    (SMALL_N, {"w": 10.005}, "w = 10.005 um is above the kit's device range"),
    (SMALL_N, {"l": 0.125}, "l = 0.125 um is below the minimum of 0.13"),
    (SMALL_N, {"l": 10.005}, "l = 10.005 um is above the kit's device range"),
    (SMALL_N, {"model": "sg13_hv_nmos", "l": 0.445}, "l = 0.445 um is below the minimum of 0.45"),
    (SMALL_P, {"model": "sg13_hv_pmos", "l": 0.395}, "l = 0.395 um is below the minimum of 0.40"),
    (SMALL_N, {"w": 1.002}, "w = 1.002 um is off the 0.005 um grid"),
    (SMALL_N, {"fingers": 0}, "fingers = 0"),
    (SMALL_N, {"fingers": 3}, "fingers = 3 must be even"),
    (SMALL_N, {"fingers": 18}, "fingers = 18 must be even and at most 16"),
    (SMALL_N, {"ring_width": 0.295}, "ring_width = 0.295 um is below the minimum of 0.30"),
    (SMALL_N, {"model": "sg13_hv_nmos", "l": 0.45, "ring_width": 0.31},
     "ring_width = 0.31 um is below the minimum of 0.32"),
    (SMALL_N, {"ring_width": 0.65}, "ring_width = 0.65 um is above the limit of 0.64"),
    (SMALL_N, {"ring_width": 0.505}, "ring_width = 0.505 um is not a multiple of 0.01"),
])
def test_just_past_each_limit_raises(base, change, words):
    with pytest.raises(ValueError, match=re.escape(words)):
        ringcell.build("ring", dataclasses.replace(base, **change))


@pytest.mark.parametrize("base, change", [
    (SMALL_N, {"w": 0.3, "l": 0.13, "ring_width": 0.3}),
    (SMALL_N, {"w": 10.0, "l": 10.0, "fingers": 16, "ring_width": 0.64}),
    (SMALL_N, {"model": "sg13_hv_nmos", "l": 0.45, "ring_width": 0.32}),
    (SMALL_P, {"model": "sg13_hv_pmos", "l": 0.4, "ring_width": 0.32}),
])
def test_just_inside_limits_builds(base, change):
    ringcell.build("ring", dataclasses.replace(base, **change))


@pytest.mark.parametrize("change, words", [
    ({"w": "1"}, "w = '1' is not a length"),
    ({"l": None}, "l = None is not a length"),
    ({"ring_width": True}, "ring_width = True is not a length"),
    ({"fingers": 2.0}, "fingers = 2.0"),
    ({"fingers": "2"}, "fingers = '2'"),
    ({"kind": None}, "kind = None"),
    ({"kind": "PTAP"}, "kind = 'PTAP'"),
    ({"model": 7}, "model = 7"),
])
def test_garbled_parameters_raise(change, words):
    params = dataclasses.replace(SMALL_N, **change)
    for call in (ringcell.check, ringcell.devices, lambda p: ringcell.build("ring", p)):
        with pytest.raises(ValueError, match=re.escape(words)):
            call(params)


@pytest.mark.parametrize("name, params, expected", SETS, ids=[entry[0] for entry in SETS])
def test_fixed_sets_are_refused_or_drawn(name, params, expected):
    if expected == "built":
        cell = ringcell.build(name, params)
        assert {label.text for label in cell.labels} == {port for port, _ in ringcell.port_directions(params)}
    else:
        with pytest.raises(ValueError, match=re.escape(expected)):
            ringcell.check(params)


def test_no_rectangle_below_its_minimum_width():
    for case, params, expected in SETS:
        if expected != "built":
            continue
        cell = ringcell.build("ring", params)
        assert narrow_rectangles(cell) == [], case
        for rect in cell.rects:
            if rect.layer in (M.ptap_contact[params.oxide], M.ntap_contact[params.oxide]):
                assert min(rect.width, rect.height) == pytest.approx(R["Cnt.a"]), rect


def test_illegal_parameters_write_nothing(tmp_path):
    bad = dataclasses.replace(SMALL_N, kind="nwell")
    assert_refused_and_nothing_written("ring", bad, tmp_path)


# Views


def test_layout_labels_equal_the_ports(signed_builds):
    for name, (gds, _) in signed_builds.items():
        params = SIGNED[name]
        assert set(gds_texts(gds)) == {port for port, _ in ringcell.port_directions(params)}


def test_netlist_holds_the_device_and_its_dummies(signed_builds):
    for name, (_, netlist) in signed_builds.items():
        params = SIGNED[name]
        cards = [line.split() for line in open(netlist) if line.startswith("XM")]
        rail = params.rail
        assert [card[:6] for card in cards] == [["XM1", "D", "G", rail, rail, params.model],
                                                ["XMD", rail, rail, rail, rail, params.model]]


def test_signed_off_and_registered():
    for name, params in SIGNED.items():
        assert name in cells.SIGNED_OFF and cells.module(params) is ringcell
