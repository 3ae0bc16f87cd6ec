import dataclasses
import re

import klayout.db as kdb
import pytest

from cases.mirror_sets import SETS
from garprim import mirror, tech, views
from garprim.mirror import Params
from shapes import assert_refused_and_nothing_written, diffusion_layer, narrow_in_sets

M = tech.Magic
SMALL_N = Params(model="sg13_lv_nmos", w=1.0, l=0.5, ref=1, out=2, cw=1.0, cl=0.3)
SMALL_P = Params(model="sg13_hv_pmos", w=2.0, l=1.0, ref=2, out=2, cw=1.5, cl=0.5, unit_fingers=4, dummies=2)


def strips_of(params, cell):
    """Per diffusion strip, bottom to top and left to right: (strip rect, gate polys sorted by x)."""
    found = []
    for strip in sorted(cell.on(diffusion_layer(params)), key=lambda r: (r.y0, r.x0)):
        gates = sorted((r for r in cell.on(M.poly) if r.y0 < strip.y0 and r.y1 > strip.y1
                        and r.x0 >= strip.x0 and r.x1 <= strip.x1), key=lambda r: r.x0)
        found.append((strip, gates))
    return found


def touches(a, b):
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1


def merged(cell, layer):
    region = kdb.Region()
    for rect in cell.on(layer):
        region.insert(kdb.Box(*(round(v * 1000) for v in (rect.x0, rect.y0, rect.x1, rect.y1))))
    return region.merged()


# Unit order


@pytest.mark.parametrize("ref, out, expected", [
    (1, 1, "RO"), (1, 2, "ORO"), (2, 2, "ORRO"), (1, 4, "OOROO"), (2, 1, "ROR"), (3, 1, "RORR"),
])
def test_pattern(ref, out, expected):
    assert mirror.pattern(ref, out) == expected


def test_pattern_counts_and_symmetry():
    for ref in range(1, 17):
        for out in range(1, 17):
            order = mirror.pattern(ref, out)
            assert (order.count("R"), order.count("O")) == (ref, out)
            # only two odd counts cannot sit symmetrically
            assert (order == order[::-1]) == (ref % 2 == 0 or out % 2 == 0), order


# Rows


@pytest.mark.parametrize("params", [SMALL_N, SMALL_P])
def test_dummies_at_every_strip_end(params):
    cell = mirror.build("mirror", params)
    strips = strips_of(params, cell)
    assert len(strips) == 3, "one mirror strip and two cascode strips"
    bars = [r for r in cell.on(M.poly) if r.height <= mirror.BAR + 1e-9 and r.width > 2 * mirror.BAR]
    for strip, gates in strips:
        joined = [any(touches(gate, bar) for bar in bars) for gate in gates]
        d = params.dummies
        assert joined[:d] == [False] * d and joined[-d:] == [False] * d, f"strip at {strip.x0}, {strip.y0}"
        assert all(joined[d:-d]), f"an active gate of the strip at {strip.x0}, {strip.y0} is off its bar"


@pytest.mark.parametrize("params", [SMALL_N, SMALL_P])
def test_strip_nets(params):
    plan = mirror.plan(params)
    rail = "VSS" if params.polarity == "n" else "VDD"
    mirror_row = plan.mirror
    d = params.dummies
    assert set(mirror_row.regions[:d + 1]) == {rail} and set(mirror_row.regions[-d - 1:]) == {rail}
    last = len(mirror_row.regions) - d - 1
    assert set(mirror_row.regions[d:last + 1:2]) == {rail}
    drains = mirror_row.regions[d + 1:last:2]
    per_unit = params.unit_fingers // 2
    kinds = "".join(drains[::per_unit]).replace("DR", "R").replace("DO", "O")
    assert kinds == mirror.pattern(params.ref, params.out)
    for strip_, source, drain in zip(plan.cascodes, ("DR", "DO"), ("IN", "OUT")):
        last = len(strip_.regions) - d - 1
        assert set(strip_.regions[:d + 1] + strip_.regions[last:]) == {source}
        assert set(strip_.regions[d:last + 1:2]) == {source} and set(strip_.regions[d + 1:last:2]) == {drain}
        for is_dummy, gate in zip(strip_.dummy, strip_.gates):
            assert gate == (source if is_dummy else "VC")


def test_gate_and_drain_counts_equal_the_schematic():
    params = SMALL_P
    cell = mirror.build("mirror", params)
    strips = strips_of(params, cell)
    counts = {device.name: int(device.params["ng"]) for device in mirror.devices(params)}
    assert len(strips[0][1]) == counts["MR"] + counts["MO"] + counts["MD1"]
    assert len(strips[1][1]) == counts["MCR"] + counts["MCD1"]
    assert len(strips[2][1]) == counts["MCO"] + counts["MCD2"]
    assert counts["MO"] == params.ratio * counts["MR"]


def test_widths_and_lengths_as_drawn():
    params = SMALL_P
    cell = mirror.build("mirror", params)
    mirror_strip, cascode_strip = strips_of(params, cell)[0][0], strips_of(params, cell)[1][0]
    assert mirror_strip.height == pytest.approx(params.w)
    assert cascode_strip.height == pytest.approx(params.cw)
    gates = {name: device for name, device in ((d.name, d) for d in mirror.devices(params))}
    assert gates["MO"].params["w"] == f"{params.w * params.unit_fingers * params.out:g}u"
    assert gates["MCO"].params["l"] == f"{params.cl:g}u"
    widths = {round(gate.width, 3) for gate in strips_of(params, cell)[0][1]}
    assert widths == {params.l}


# Rings


@pytest.mark.parametrize("params", [SMALL_N, SMALL_P])
def test_rings_closed_around_every_strip(params):
    cell = mirror.build("mirror", params)
    layers = [M.ptap[params.oxide]] + ([M.ntap[params.oxide]] if params.polarity == "p" else [])
    for layer in layers:
        region = merged(cell, layer)
        holes = [kdb.Polygon(list(polygon.each_point_hole(index)))
                 for polygon in region.each() for index in range(polygon.holes())]
        assert holes, f"no closed {layer} ring"
        for strip in cell.on(diffusion_layer(params)):
            inside = kdb.Region(kdb.Box(*(round(v * 1000) for v in (strip.x0, strip.y0, strip.x1, strip.y1))))
            assert any((inside - kdb.Region(hole)).is_empty() for hole in holes)


def test_pmos_rail_is_the_nwell_ring():
    cell = mirror.build("mirror", SMALL_P)
    labels = {label.text: label for label in cell.labels}
    assert labels["VDD"].layer == M.metal[1] and labels["VSS"].layer == M.metal[1]
    nwell = merged(cell, M.nwell)
    ptap = merged(cell, M.ptap[SMALL_P.oxide])
    assert (nwell & ptap).is_empty()
    assert nwell.separation_check(ptap, round(tech.RULES["NW.f1"] * 1000)).is_empty()


# Current


def test_straps_carry_the_design_current():
    params = dataclasses.replace(SMALL_N, unit_ua=100.0)
    mirror.check(params)
    region_ua = 2 * params.unit_ua / params.unit_fingers
    assert region_ua <= 1e3 * tech.em_limit_ma(1, mirror.STRIPE)
    assert region_ua <= 1e3 * mirror.contacts(params.w) * tech.EM_MA_PER_CUT["Cont"]
    assert params.unit_ua * params.out <= 1e3 * tech.em_limit_ma(2, mirror.BUS)


@pytest.mark.parametrize("width, cuts", [(0.3, 1), (0.635, 1), (0.64, 2), (1.0, 3), (10.0, 29)])
def test_contacts_in_a_column(width, cuts):
    assert mirror.contacts(width) == cuts


# Parameter limits


@pytest.mark.parametrize("change, word", [
    ({"model": "nokit_nmos"}, "model"),
    ({"w": 0.295}, "w = 0.295"),
    ({"w": 10.005}, "w = 10.005"),
    ({"cw": 0.295}, "cw = 0.295"),
    ({"cw": 10.005}, "cw = 10.005"),
    ({"l": 0.125}, "l = 0.125"),
    ({"l": 10.005}, "l = 10.005"),
    ({"cl": 0.125}, "cl = 0.125"),
    ({"model": "sg13_hv_nmos", "l": 0.445, "cl": 0.45}, "l = 0.445"),
    ({"model": "sg13_hv_pmos", "l": 0.4, "cl": 0.395}, "cl = 0.395"),
    ({"l": 0.502}, "grid"),
    ({"ref": 0}, "ref = 0"),
    ({"out": 0}, "out = 0"),
    ({"ref": 16, "out": 17}, "ref + out = 33"),
    ({"unit_fingers": 3}, "unit_fingers = 3"),
    ({"unit_fingers": 18}, "unit_fingers = 18"),
    ({"dummies": 0}, "dummies = 0"),
    ({"dummies": 5}, "dummies = 5"),
    ({"ref": "1"}, "ref = '1'"),
    ({"w": "1"}, "w = '1'"),
    ({"unit_ua": 0}, "unit_ua"),
    ({"unit_ua": 301.0, "w": 0.3}, "region carries 301 uA"),
    ({"unit_ua": 300.5, "out": 2}, "above the 600 uA"),
])
def test_just_past_each_limit_raises(change, word):
    params = dataclasses.replace(SMALL_N, **change)
    with pytest.raises(ValueError, match=re.escape(word)):
        mirror.build("mirror", params)


@pytest.mark.parametrize("change", [
    {"w": 0.3, "cw": 10.0, "l": 0.13, "cl": 10.0},
    {"model": "sg13_hv_nmos", "l": 0.45, "cl": 0.45},
    {"ref": 16, "out": 16, "unit_ua": 10.0},
    {"unit_fingers": 16, "dummies": 4},
    {"unit_ua": 300.0, "out": 2},
])
def test_just_inside_limits_builds(change):
    mirror.build("mirror", dataclasses.replace(SMALL_N, **change))


@pytest.mark.parametrize("name, params, expected", SETS, ids=[entry[0] for entry in SETS])
def test_fixed_sets_are_refused_or_drawn(name, params, expected):
    if expected == "built":
        cell = mirror.build(name, params)
        assert cell.rects and {label.text for label in cell.labels} >= {"IN", "OUT", "VC", "VSS"}
    else:
        with pytest.raises(ValueError, match=re.escape(expected)):
            mirror.check(params)


def test_no_rectangle_below_its_minimum_width():
    found = narrow_in_sets(mirror.build, SETS)
    assert found == [], found[:4]


def test_illegal_parameters_write_nothing(tmp_path):
    bad = dataclasses.replace(SMALL_N, l=0.1)
    assert_refused_and_nothing_written("mirror", bad, tmp_path)


# Views


def test_layout_labels_equal_the_ports(tmp_path):
    for name, params in (("mirror_n", SMALL_N), ("mirror_p", SMALL_P)):
        gds = views.layout(name, params, str(tmp_path))
        layout = kdb.Layout()
        layout.read(gds)
        top = layout.top_cell()
        texts = {shape.text_string for index in layout.layer_indexes()
                 for shape in top.shapes(index).each() if shape.is_text()}
        assert texts == {port for port, _ in mirror.port_directions(params)}
