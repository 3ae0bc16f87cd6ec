import dataclasses
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from cases.diffpair_sets import SETS
from garprim import cells, diffpair, tech, views
from garprim.diffpair import Params
from shapes import assert_refused_and_nothing_written, diffusion_layer, narrow_in_sets

M = tech.Magic
R = tech.RULES
ROOT = Path(__file__).resolve().parents[1]
SMALL_N = Params(model="sg13_lv_nmos", w=1.0, l=0.5, units=2, unit_fingers=2, dummies=1, tail_ua=20.0)
SMALL_P = Params(model="sg13_hv_pmos", w=2.0, l=1.0, units=4, unit_fingers=4, dummies=2, tail_ua=20.0)
SIGNED = [cells.CELLS["diffpair_ea_n"], cells.CELLS["diffpair_cmp_p"]]
SHAPES = [SMALL_N, SMALL_P] + SIGNED


def touches(a, b):
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1


def merged(cell, layer):
    region = kdb.Region()
    for rect in cell.on(layer):
        region.insert(kdb.Box(*(round(v * 1000) for v in (rect.x0, rect.y0, rect.x1, rect.y1))))
    return region.merged()


def gates_along(params, cell):
    """The row's gates in x order, each as 'A' (top bar), 'B' (bottom bar) or 'D' (on neither)."""
    (row,) = cell.on(diffusion_layer(params))
    gates = sorted((r for r in cell.on(M.poly) if r.y0 < row.y0 and r.y1 > row.y1
                    and r.x0 >= row.x0 and r.x1 <= row.x1), key=lambda r: r.x0)
    bars = [r for r in cell.on(M.poly) if r.height <= diffpair.BAR + 1e-9 and r.width > 2 * diffpair.BAR]
    above = [bar for bar in bars if bar.y0 > row.y1]
    below = [bar for bar in bars if bar.y1 < row.y0]
    kinds = []
    for gate in gates:
        up, down = any(touches(gate, bar) for bar in above), any(touches(gate, bar) for bar in below)
        assert not (up and down), f"gate at {gate.x0} reaches both bars"
        kinds.append("A" if up else "B" if down else "D")
    return gates, kinds


# Unit order


@pytest.mark.parametrize("units, expected", [(2, "ABBA"), (4, "ABBAABBA"), (6, "ABBAABBAABBA")])
def test_pattern(units, expected):
    assert diffpair.pattern(units) == expected


@pytest.mark.parametrize("units", range(2, diffpair.UNITS_MAX + 1, 2))
def test_pattern_counts_and_symmetry(units):
    order = diffpair.pattern(units)
    assert order.count("A") == order.count("B") == units
    assert order == order[::-1]


@pytest.mark.parametrize("params", SHAPES)
def test_row_nets(params):
    row = diffpair.row(params)
    d, f = params.dummies, params.unit_fingers
    last = len(row.regions) - d - 1
    assert set(row.regions[:d + 1]) == {"TAIL"} and set(row.regions[last:]) == {"TAIL"}
    assert set(row.regions[d:last + 1:2]) == {"TAIL"}
    drains = row.regions[d + 1:last:2]
    assert "".join(drains[::f // 2]).replace("DP", "A").replace("DN", "B") == diffpair.pattern(params.units)
    gates = row.gates[d:-d]
    assert "".join(gates[::f]).replace("INP", "A").replace("INN", "B") == diffpair.pattern(params.units)
    for is_dummy, gate in zip(row.dummy, row.gates):
        assert (gate == "TAIL") == is_dummy


# Layout


@pytest.mark.parametrize("params", SHAPES)
def test_gates_follow_the_pattern_with_dummies_at_both_ends(params):
    _, kinds = gates_along(params, diffpair.build("pair", params))
    d = params.dummies
    expected = "D" * d + "".join(kind * params.unit_fingers for kind in diffpair.pattern(params.units)) + "D" * d
    assert "".join(kinds) == expected


@pytest.mark.parametrize("params", SHAPES)
def test_centroids_equal(params):
    gates, kinds = gates_along(params, diffpair.build("pair", params))
    centre = {kind: sum((g.x0 + g.x1) / 2 for g, k in zip(gates, kinds) if k == kind) / kinds.count(kind)
              for kind in "AB"}
    assert centre["A"] == pytest.approx(centre["B"], abs=1e-6)
    row = diffpair.build("pair", params).on(diffusion_layer(params))[0]
    assert centre["A"] == pytest.approx((row.x0 + row.x1) / 2, abs=tech.GRID)


def on_bus(cell, y_bus):
    """The Via1 landings on the bus whose bottom is y_bus; each is drawn shrunk to its cut, inside the bus."""
    return [r for r in cell.on(M.via[1]) if y_bus < r.y0 and r.y1 < y_bus + diffpair.BUS]


@pytest.mark.parametrize("params", SHAPES)
def test_dummies_are_tied_to_tail(params):
    # a dummy's gate pad and the regions on both sides of it share one Metal1 block,
    # which also covers the first unit's outer source, and that rises to the TAIL bus
    cell = diffpair.build("pair", params)
    gates, kinds = gates_along(params, cell)
    row = cell.on(diffusion_layer(params))[0]
    pads = [r for r in cell.on(M.poly_contact) if r.y1 < row.y0]
    metal = merged(cell, M.metal[1])
    d = params.dummies
    for index in list(range(d)) + list(range(len(gates) - d, len(gates))):
        gate = gates[index]
        (pad,) = [p for p in pads if p.x0 >= gate.x0 - diffpair.BAR and p.x1 <= gate.x1 + diffpair.BAR]
        block = [poly for poly in metal.each() if poly.inside(kdb.Point(round(pad.x0 * 1000), round(pad.y0 * 1000)))]
        assert len(block) == 1
        box = block[0].bbox()
        assert box.left <= round((gate.x0 - 0.2) * 1000) and box.right >= round((gate.x1 + 0.2) * 1000)
    # the TAIL stripes next to the dummies reach the TAIL bus through Via1
    q = diffpair.plan(params)
    vias = on_bus(cell, q.y_tail)
    outer = [gates[d - 1].x1, gates[len(gates) - d].x0]
    assert any(v.x0 >= outer[0] - 1e-6 and v.x1 <= gates[d].x0 + 1e-6 for v in vias)
    assert any(v.x1 <= outer[1] + 1e-6 and v.x0 >= gates[-d - 1].x1 - 1e-6 for v in vias)


@pytest.mark.parametrize("params", SHAPES)
def test_drain_stripes_equal_between_sides(params):
    cell = diffpair.build("pair", params)
    q = diffpair.plan(params)
    landings = {net: on_bus(cell, y) for net, y in (("DP", q.y_dp), ("DN", q.y_dn))}
    assert len(landings["DP"]) == len(landings["DN"]) == params.units * params.unit_fingers // 2
    lengths = {}
    for net, vias in landings.items():
        stripes = [r for r in cell.on(M.metal[1]) for v in vias
                   if r.x0 < v.x0 and r.x1 > v.x1 and abs(r.width - diffpair.STRIPE) < 1e-6 and r.y1 > q.y_tail]
        assert len(stripes) == len(vias)
        lengths[net] = sorted(round(r.height, 4) for r in stripes)
    assert lengths["DP"] == lengths["DN"]
    buses = [r for r in cell.on(M.metal[2]) if abs(r.y0 - q.y_dp) < 1e-6 or abs(r.y0 - q.y_dn) < 1e-6]
    assert len(buses) == 2 and buses[0].width == buses[1].width


@pytest.mark.parametrize("params", SHAPES)
def test_gate_widths_and_lengths_as_drawn(params):
    cell = diffpair.build("pair", params)
    row = cell.on(diffusion_layer(params))[0]
    assert row.height == pytest.approx(params.w)
    gates, _ = gates_along(params, cell)
    assert {round(gate.width, 4) for gate in gates} == {params.l}
    found = {device.name: device for device in diffpair.devices(params)}
    fingers = params.units * params.unit_fingers
    for name in ("MA", "MB"):
        assert found[name].params == {"w": f"{params.w * fingers:.4f}".rstrip("0").rstrip(".") + "u",
                                      "l": f"{params.l:g}u", "ng": str(fingers), "m": "1"}
    assert found["MD"].pins == {"D": "TAIL", "G": "TAIL", "S": "TAIL", "B": "VSS" if params.polarity == "n" else "VDD"}
    assert len(gates) == fingers * 2 + int(found["MD"].params["ng"])


# Rings


@pytest.mark.parametrize("params", SHAPES)
def test_rings_closed_around_the_row(params):
    cell = diffpair.build("pair", params)
    layers = [M.ptap[params.oxide]] + ([M.ntap[params.oxide]] if params.polarity == "p" else [])
    inner = {diffusion_layer(params), M.poly, M.metal[2], M.via[1]}
    for layer in layers:
        region = merged(cell, layer)
        holes = [kdb.Polygon(list(polygon.each_point_hole(index)))
                 for polygon in region.each() for index in range(polygon.holes())]
        assert len(holes) == 1, f"{layer} is not one closed ring"
        enclosed = {layer for layer in layers if layer != M.ptap[params.oxide]} | inner
        shapes = kdb.Region()
        for name in enclosed - {layer}:
            shapes += merged(cell, name)
        assert not shapes.is_empty()
        assert (shapes - kdb.Region(holes[0])).is_empty(), f"a shape lies outside the {layer} ring"


def test_pmos_well_ring_is_vdd_inside_the_vss_ring():
    cell = diffpair.build("pair", SMALL_P)
    labels = {label.text: label for label in cell.labels}
    assert labels["VDD"].layer == M.metal[1] and labels["VSS"].layer == M.metal[1]
    nwell = merged(cell, M.nwell)
    ptap = merged(cell, M.ptap[SMALL_P.oxide])
    assert (nwell & ptap).is_empty()
    assert nwell.separation_check(ptap, round(R["NW.f1"] * 1000)).is_empty()


# Current


def test_region_current_with_the_whole_tail_in_one_side():
    params = dataclasses.replace(SMALL_N, units=4, unit_fingers=4, tail_ua=160.0)
    # 16 fingers a side, 10 uA each, two fingers to a region
    assert diffpair.region_current(params) == pytest.approx(20.0)


@pytest.mark.parametrize("width, limit", [(0.3, 300.0), (0.635, 300.0), (0.64, 360.0), (10.0, 360.0)])
def test_region_limit_by_width(width, limit):
    # one contact up to 0.635 um, then the Metal1 stripe's 360 uA governs
    over = dataclasses.replace(SMALL_N, w=width, tail_ua=2 * limit + 1.0)
    with pytest.raises(ValueError, match=f"above the {limit:.0f} uA of its contacts"):
        diffpair.check(over)


# Parameter limits


@pytest.mark.parametrize("change, words", [
    ({"model": "nokit_nmos"}, "model = 'nokit_nmos'"),
    ({"w": 0.295}, "w = 0.295 um is below"),
    ({"w": 10.005}, "w = 10.005 um is above"),
    ({"l": 0.125}, "l = 0.125 um is below"),
    ({"l": 10.005}, "l = 10.005 um is above"),
    ({"model": "sg13_hv_nmos", "l": 0.445}, "l = 0.445 um is below"),
    ({"model": "sg13_hv_pmos", "l": 0.395}, "l = 0.395 um is below"),
    ({"model": "sg13_lv_pmos", "l": 0.125}, "l = 0.125 um is below"),
    ({"l": 0.502}, "off the 0.005 um grid"),
    ({"w": 1.0001}, "off the 0.005 um grid"),
    ({"units": 0}, "units = 0"),
    ({"units": 1}, "units = 1 must be even"),
    ({"units": 3}, "units = 3 must be even"),
    ({"units": 18}, "units = 18 must be even and at most 16"),
    ({"unit_fingers": 1}, "unit_fingers = 1 must be even"),
    ({"unit_fingers": 3}, "unit_fingers = 3 must be even"),
    ({"unit_fingers": 18}, "unit_fingers = 18 must be even and at most 16"),
    ({"dummies": 0}, "dummies = 0"),
    ({"dummies": 5}, "dummies = 5 is above the limit of 4"),
    ({"tail_ua": 0}, "tail_ua = 0"),
    ({"tail_ua": -5.0}, "tail_ua = -5.0"),
    ({"w": 0.3, "tail_ua": 600.5}, "region carries 300.2 uA, above the 300 uA"),
    ({"w": 1.0, "units": 16, "unit_fingers": 16, "tail_ua": 600.5}, "above the 600 uA"),
])
def test_just_past_each_limit_raises(change, words):
    params = dataclasses.replace(SMALL_N, **change)
    with pytest.raises(ValueError, match=re.escape(words)):
        diffpair.build("pair", params)


@pytest.mark.parametrize("change", [
    {"w": 0.3, "l": 0.13},
    {"w": 10.0, "l": 10.0},
    {"model": "sg13_hv_nmos", "l": 0.45},
    {"model": "sg13_hv_pmos", "l": 0.4},
    {"units": 16, "unit_fingers": 16, "dummies": 4, "w": 1.0, "tail_ua": 600.0},
    {"w": 0.3, "tail_ua": 600.0},
    {"l": 0.135},
])
def test_just_inside_limits_builds(change):
    diffpair.build("pair", dataclasses.replace(SMALL_N, **change))


@pytest.mark.parametrize("change, words", [
    ({"units": "2"}, "units = '2'"),
    ({"units": 2.0}, "units = 2.0"),
    ({"units": True}, "units = True"),
    ({"unit_fingers": None}, "unit_fingers = None"),
    ({"dummies": "one"}, "dummies = 'one'"),
    ({"w": "1"}, "w = '1' is not a length"),
    ({"l": None}, "l = None is not a length"),
    ({"w": True}, "w = True is not a length"),
    ({"tail_ua": "20"}, "tail_ua = '20'"),
    ({"tail_ua": float("nan")}, "tail_ua = nan"),
    ({"model": None}, "model = None"),
])
def test_garbled_parameters_raise(change, words):
    with pytest.raises(ValueError, match=re.escape(words)):
        diffpair.build("pair", dataclasses.replace(SMALL_N, **change))


@pytest.mark.parametrize("name, params, expected", SETS, ids=[entry[0] for entry in SETS])
def test_fixed_sets_are_refused_or_drawn(name, params, expected):
    if expected == "built":
        cell = diffpair.build(name, params)
        assert {label.text for label in cell.labels} == {port for port, _ in diffpair.port_directions(params)}
    else:
        with pytest.raises(ValueError, match=re.escape(expected)):
            diffpair.check(params)


def test_no_rectangle_below_its_minimum_width():
    found = narrow_in_sets(diffpair.build, SETS)
    assert found == [], found[:4]


def test_illegal_parameters_write_nothing(tmp_path):
    bad = dataclasses.replace(SMALL_N, units=3)
    assert_refused_and_nothing_written("pair", bad, tmp_path)


# Views


def gds_labels(gds):
    layout = kdb.Layout()
    layout.read(gds)
    top = layout.top_cell()
    return {shape.text_string for index in layout.layer_indexes()
            for shape in top.shapes(index).each() if shape.is_text()}


@pytest.mark.parametrize("name", ["diffpair_ea_n", "diffpair_cmp_p"])
def test_ports_equal_in_symbol_schematic_and_layout(tmp_path, name):
    params = cells.CELLS[name]
    ports = [port for port, _ in diffpair.port_directions(params)]
    symbol = (ROOT / "xschem" / f"{name}.sym").read_text()
    schematic = (ROOT / "xschem" / f"{name}.sch").read_text()
    assert re.findall(r"^B 5 .*\{name=(\w+) dir=\w+\}", symbol, re.M) == ports
    assert re.findall(r"^C \{devices/i?o?pin\.sym\} .*lab=(\w+)\}", schematic, re.M) == ports
    assert gds_labels(views.layout(name, params, str(tmp_path))) == set(ports)


def test_committed_views_are_current(tmp_path):
    for name in ("diffpair_ea_n", "diffpair_cmp_p"):
        views.schematic(name, cells.CELLS[name], str(tmp_path / "xschem"), str(tmp_path))
        for suffix in (".sym", ".sch"):
            written = (tmp_path / "xschem" / (name + suffix)).read_text()
            assert written == (ROOT / "xschem" / (name + suffix)).read_text()
