import os
import re
import subprocess

import klayout.db as kdb
import pytest

from cases.passarray_sets import SETS
from shapes import assert_refused_and_nothing_written, gds_texts, narrow_rectangles
from garprim import cells, passarray, tech, views
from garprim.layout import box, cut_count
from garprim.passarray import Params

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SMALL = Params(w=5.0, l=0.4, fingers=8, rows=2, current_ma=1.0)
M = tech.Magic


def rows_of(params, cell):
    """Per row: (diffusion rect, its gate polys sorted by x, its Via1 rects sorted by x)."""
    found = []
    for diffusion in sorted(cell.on(M.pdiff["hv"]), key=lambda r: r.y0):
        gates = sorted((r for r in cell.on(M.poly)
                        if r.y0 < diffusion.y0 and r.y1 > diffusion.y1), key=lambda r: r.x0)
        vias = sorted((r for r in cell.on(M.via[1])
                       if r.y0 >= diffusion.y0 and r.y1 <= diffusion.y1 and r.x0 >= diffusion.x0
                       and r.x1 <= diffusion.x1), key=lambda r: r.x0)
        found.append((diffusion, gates, vias))
    return found


def bars_of(cell):
    """Gate bars: poly rects wider than a finger pitch."""
    return [r for r in cell.on(M.poly) if r.width > 2.0 and r.height < 1.0]


def touches(a, b):
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1


# Structure of the drawn array


@pytest.mark.parametrize("params", [SMALL, cells.CELLS["passarray_2mm"]])
def test_dummy_at_each_row_end(params):
    cell = passarray.build("array", params)
    bars = bars_of(cell)
    rows = rows_of(params, cell)
    assert len(rows) == params.rows
    for _, gates, _ in rows:
        assert len(gates) == params.per_row + 2
        for index, gate in enumerate(gates):
            joined = any(touches(gate, bar) for bar in bars)
            end = index in (0, len(gates) - 1)
            assert joined != end, f"gate {index} at x = {gate.x0}: dummy {end}, on the gate bar {joined}"


@pytest.mark.parametrize("params", [SMALL, cells.CELLS["passarray_2mm"]])
def test_interdigitation_order(params):
    cell = passarray.build("array", params)
    for diffusion, _, vias in rows_of(params, cell):
        middle = (diffusion.y0 + diffusion.y1) / 2
        kinds = "".join("S" if via.y1 < middle else "D" for via in vias)
        inner = "S" + "DS" * (params.per_row // 2)
        assert kinds == "S" + inner + "S"


def test_region_kinds_alternate():
    kinds = [passarray.region_kind(SMALL, index) for index in range(SMALL.per_row + 3)]
    assert kinds == ["S", "S", "D", "S", "D", "S", "S"]


# Rings


def merged(cell, layer):
    region = kdb.Region()
    for rect in cell.on(layer):
        region.insert(kdb.Box(round(rect.x0 * 1000), round(rect.y0 * 1000),
                              round(rect.x1 * 1000), round(rect.y1 * 1000)))
    return region.merged()


@pytest.mark.parametrize("layer", [M.ntap["hv"], M.ptap["hv"]])
def test_rings_closed_around_devices(layer):
    cell = passarray.build("array", SMALL)
    region = merged(cell, layer)
    devices = [kdb.Box(*(round(v * 1000) for v in (r.x0, r.y0, r.x1, r.y1))) for r in cell.on(M.pdiff["hv"])]
    holes = [kdb.Polygon(list(polygon.each_point_hole(index)))
             for polygon in region.each() for index in range(polygon.holes())]
    assert holes, f"no closed {layer} ring"
    for device in devices:
        assert any((kdb.Region(device) - kdb.Region(hole)).is_empty() for hole in holes), \
            f"row at y = {device.bottom / 1000} is outside every {layer} ring"


def test_rings_contacted_all_round():
    cell = passarray.build("array", SMALL)
    for contact in (M.ntap_contact["hv"], M.ptap_contact["hv"]):
        region = merged(cell, contact)
        assert any(polygon.holes() > 0 for polygon in region.each()), f"{contact} is not a closed loop"


def test_ptap_ring_outside_nwell():
    cell = passarray.build("array", SMALL)
    well = merged(cell, M.nwell)
    ptap = merged(cell, M.ptap["hv"])
    assert (well & ptap).is_empty()
    gap = well.separation_check(ptap, round(tech.RULES["NW.f1"] * 1000))
    assert gap.is_empty()


# Straps against current


def test_straps_of_reference_array():
    params = cells.CELLS["passarray_20mm"]
    found = passarray.straps(params)
    assert found.stripe_current <= tech.em_limit_ma(1, passarray.STRIPE)
    assert found.band_current <= tech.em_limit_ma(2, found.band)
    assert found.trunk_current <= tech.em_limit_ma(3, found.trunk)
    assert found.pairs * found.trunk_current == pytest.approx(params.current_ma)
    plate_metal = sum(y1 - y0 for y0, y1 in passarray.plate_bars(0.0, found.plate))
    assert found.plate_current <= tech.em_limit_ma(6, plate_metal)
    # 150 mA over 2 mA/um needs 75 um of Metal3 for the source trunks together
    assert found.pairs * found.trunk >= 75.0


def test_drawn_straps_match_sizing():
    params = cells.CELLS["passarray_2mm"]
    found = passarray.straps(params)
    cell = passarray.build("array", params)
    trunks = cell.on(M.metal[3])
    long_trunks = [r for r in trunks if r.height > params.w]
    assert len(long_trunks) == 2 * found.pairs
    assert all(r.width >= found.trunk - 1e-9 for r in long_trunks)
    bands = [r for r in cell.on(M.metal[2]) if r.width > passarray.row_length(params) / 2]
    assert len(bands) == 2 * params.rows
    assert all(r.height >= found.band - 1e-9 for r in bands)


def test_em_limit_narrow_and_wide():
    assert tech.em_limit_ma(1, 0.30) == 0.36
    assert tech.em_limit_ma(1, 0.40) == pytest.approx(0.40)
    assert tech.em_limit_ma(2, 0.30) == 0.6
    assert tech.em_limit_ma(2, 0.31) == pytest.approx(0.62)
    assert tech.em_limit_ma(6, 10.0) == pytest.approx(150.0)


# Parameter limits


@pytest.mark.parametrize("change, word", [
    ({"l": 0.395}, "l = 0.395"),
    ({"l": 10.005}, "l = 10.005"),
    ({"w": 1.335}, "w = 1.335"),
    ({"w": 10.005}, "w = 10.005"),
    ({"fingers": 0}, "fingers = 0"),
    ({"fingers": 9}, "divide"),
    ({"fingers": 6, "rows": 2}, "even"),
    ({"rows": 0}, "rows = 0"),
    ({"current_ma": 0.0}, "current_ma"),
    ({"w": 5.002}, "grid"),
    ({"w": 2.0, "rows": 1}, "too short"),
    ({"fingers": "8"}, "fingers"),
    ({"w": "5"}, "w = '5'"),
    ({"current_ma": None}, "current_ma = None"),
    ({"current_ma": float("inf")}, "current_ma = inf"),
    ({"w": float("nan")}, "w = nan is not a length"),
])
def test_just_past_each_limit_raises(change, word):
    params = Params(**{**SMALL.__dict__, **change})
    with pytest.raises(ValueError, match=re.escape(word)):
        passarray.build("array", params)


# Each strap limit, with a set just inside it and the same set just past it
STRAP_LIMITS = [
    (Params(w=5.0, l=0.4, fingers=32, rows=8, current_ma=3.86), {"current_ma": 3.865}, "Metal3 trunk"),
    (Params(w=3.28, l=0.63, fingers=128, rows=4, current_ma=20.32), {"current_ma": 20.33}, "Metal2 band"),
    (Params(w=5.0, l=0.4, fingers=8, rows=2, current_ma=1.44), {"current_ma": 1.45}, "Metal1 stripe"),
    (Params(w=6.46, l=0.4, fingers=8, rows=1, current_ma=1.0), {"w": 6.455}, "too short for two TopMetal1"),
    (Params(w=6.46, l=0.4, fingers=224, rows=1, current_ma=39.6), {"current_ma": 39.65}, "TopMetal1 plate carries"),
    (Params(w=10.0, l=10.0, fingers=8, rows=2, current_ma=1.0), {"w": 10.005}, "device range"),
    (Params(w=10.0, l=10.0, fingers=8, rows=2, current_ma=1.0), {"l": 10.005}, "device range"),
]


@pytest.mark.parametrize("inside, change, word", STRAP_LIMITS, ids=[entry[2] for entry in STRAP_LIMITS])
def test_strap_limits_refused_by_check(inside, change, word):
    passarray.check(inside)
    passarray.build("array", inside)
    with pytest.raises(ValueError, match=re.escape(word)):
        passarray.check(Params(**{**inside.__dict__, **change}))


# The cuts carry more than the metal they join at every legal set, so these
# limits are reached only with a lowered current a cut.
@pytest.mark.parametrize("level, word", [("Cont", "contact column"), (1, "Via1 column"), (2, "Via2"),
                                         (3, "via3"), (4, "via4"), (5, "via5")])
def test_cut_limits_refused_by_check(monkeypatch, level, word):
    monkeypatch.setitem(tech.EM_MA_PER_CUT, level, 1e-3)
    with pytest.raises(ValueError, match=word):
        passarray.check(SMALL)


def test_stripe_binds_before_its_cuts():
    stripe = tech.em_limit_ma(1, passarray.STRIPE)
    assert passarray.contacts(passarray.W_NARROWEST) * tech.EM_MA_PER_CUT["Cont"] >= stripe
    assert cut_count(passarray.STRIPE, passarray.BAND_MIN - 0.1, 1) * tech.EM_MA_PER_CUT[1] >= stripe


def test_just_inside_limits_builds():
    passarray.build("array", Params(w=passarray.W_NARROWEST, l=0.4, fingers=6, rows=3, current_ma=0.1))


def test_illegal_parameters_write_nothing(tmp_path):
    assert_refused_and_nothing_written("array", Params(w=5.0, l=0.3, fingers=8, rows=2), tmp_path)


# Views agree


def symbol_pins(path):
    return re.findall(r"^B 5 .*\{name=(\w+) dir=\w+", open(path).read(), re.M)


def schematic_pins(path):
    return re.findall(r"^C \{(?:devices/)?i?o?pin\.sym\}.*\blab=(\w+)", open(path).read(), re.M)


@pytest.mark.parametrize("name", cells.SIGNED_OFF)
def test_ports_equal_in_every_view(name):
    gds = os.path.join(ROOT, "build", "gds", name + ".gds")
    assert os.path.exists(gds), f"{gds} is missing: run make first"
    params = cells.CELLS[name]
    expected = sorted(port for port, _ in cells.module(params).port_directions(params))
    assert sorted(symbol_pins(os.path.join(ROOT, "xschem", name + ".sym"))) == expected
    assert sorted(schematic_pins(os.path.join(ROOT, "xschem", name + ".sch"))) == expected
    assert sorted(gds_texts(gds)) == expected


def test_small_array_layout_and_labels(tmp_path):
    gds = views.layout("small", SMALL, str(tmp_path))
    assert sorted(gds_texts(gds)) == sorted(passarray.PORTS)


def test_garbled_gds_fails(tmp_path):
    broken = tmp_path / "broken.gds"
    broken.write_bytes(b"\x00\x06\x00\x02\x00")
    with pytest.raises(RuntimeError):
        gds_texts(str(broken))


def test_schematic_sizes_equal_layout():
    params = cells.CELLS["passarray_20mm"]
    main, dummy = passarray.devices(params)
    assert main.params["w"] == "20000u" and main.params["ng"] == "2000"
    assert dummy.params["ng"] == str(2 * params.rows)
    cell = passarray.build("array", params)
    gates = sum(len(row[1]) for row in rows_of(params, cell))
    assert gates == params.fingers + 2 * params.rows


# Kit's own schematic check


def kit_fet_check(device):
    """The kit's xschem device check (fet_drc) on one device; its complaint, or ''."""
    script = os.path.join(tech.pdk_root(), "libs.tech", "xschem", "xschem-drc")
    assert os.path.exists(script), f"{script} is missing"
    tcl = (f"source {{{script}}}\n"
           f"puts -nonewline [fet_drc {device.name} {device.model}.sym {device.model} "
           f"{device.params['w']} {device.params['l']} {device.params['ng']}]\n")
    result = subprocess.run(["tclsh"], input=tcl, capture_output=True, text=True, check=True)
    return result.stdout.strip()


def test_kit_check_runs_and_flags_a_narrow_finger():
    narrow = passarray.devices(SMALL)[0]
    narrow = type(narrow)(narrow.name, narrow.model, narrow.pins, {**narrow.params, "w": "1u"})
    assert "too small" in kit_fet_check(narrow)
    wide = passarray.devices(SMALL)[0]
    wide = type(wide)(wide.name, wide.model, wide.pins, {**wide.params, "w": "160.08u"})
    assert "too big" in kit_fet_check(wide)


def mos_devices(name):
    params = cells.CELLS[name]
    return [device for device in cells.module(params).devices(params) if device.model in tech.MOS_MODELS]


# every signed-off cell with MOS devices, pass arrays or not
@pytest.mark.parametrize("name", [name for name in cells.SIGNED_OFF if mos_devices(name)])
def test_fingers_within_kit_check(name):
    for device in mos_devices(name):
        assert kit_fet_check(device) == "", f"{name} {device.name}"


# Fixed sets and drawn widths


@pytest.mark.parametrize("name, params, expected", SETS, ids=[entry[0] for entry in SETS])
def test_fixed_sets_are_refused_or_drawn(name, params, expected):
    if expected == "built":
        assert narrow_rectangles(passarray.build(name, params)) == []
    else:
        with pytest.raises(ValueError, match=re.escape(expected)):
            passarray.check(params)


@pytest.mark.parametrize("per_row", [2, 12, 40])
def test_no_rectangle_below_its_minimum_width(per_row):
    steps = round((2.0 - 0.4) / tech.GRID)
    found = []
    for step in range(steps + 1):
        l = tech.snap(0.4 + step * tech.GRID)
        params = Params(w=5.0, l=l, fingers=2 * per_row, rows=2, current_ma=0.5)
        found += [f"l = {l}: {text}" for text in narrow_rectangles(passarray.build("array", params))]
    assert found == [], f"{len(found)} narrow rectangles, first {found[:4]}"


def test_narrow_rectangle_is_found():
    cell = passarray.build("array", SMALL)
    cell.add([box(tech.Magic.poly_contact, 0, 0, 0.155, 0.16)])
    assert narrow_rectangles(cell) == ["pc 0.155 um at (0.0, 0.0)"]


def test_layer_without_a_width_fails():
    cell = passarray.build("array", SMALL)
    cell.add([box("nolayer", 0, 0, 1, 1)])
    with pytest.raises(KeyError, match="nolayer"):
        narrow_rectangles(cell)
