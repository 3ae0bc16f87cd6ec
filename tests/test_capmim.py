import csv
import dataclasses
import math
import re
from pathlib import Path

import klayout.db as kdb
import pytest

import spice
from cases.capmim_sets import SETS
from garprim import capmim, cells, ringcheck, tech, views
from garprim.capmim import Params
from shapes import assert_refused_and_nothing_written, narrow_in_sets, nm, point, region
from values import VALUES, layout_figures

M = tech.Magic
R = tech.RULES
ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "capmim.sp"

SMALL = Params(w=4.0, l=3.0, rows=2, columns=3, dummies=1)
TWO_RINGS = Params(w=2.005, l=2.355, rows=2, columns=3, dummies=2)

# The bench prints one figure for each instance, in this order.
ORDER = ("capmim_cc", "capmim_filter")
TAGS = {"capmim_cc": "cc", "capmim_filter": "filter"}


def polygon_at(merged, x, y):
    """The merged polygon that holds the point, as a Region, or an empty Region."""
    found = [polygon for polygon in merged.each() if not (kdb.Region(polygon) & point(x, y)).is_empty()]
    assert len(found) <= 1
    return kdb.Region(found[0]) if found else kdb.Region()


def label(cell, text):
    return next(found for found in cell.labels if found.text == text)


def units(params, cell):
    """Net of every unit's top plate by (column, row): 'TOP', 'BOT' (tied to the sheet) or None."""
    mims = cell.on(M.mim)
    columns = sorted({round(rect.x0, 4) for rect in mims})
    rows = sorted({round(rect.y0, 4) for rect in mims})
    top_metal = region(cell.on(M.metal[6]))
    cuts = region(cell.on(M.via[5]))
    top = label(cell, "TOP")
    top_plate = polygon_at(top_metal, top.x, top.y)
    assert not top_plate.is_empty(), "the TOP label is not on TopMetal1"
    nets = {}
    for rect in mims:
        plate = polygon_at(top_metal, (rect.x0 + rect.x1) / 2, (rect.y0 + rect.y1) / 2)
        if plate.is_empty():
            net = None
        elif not (plate & top_plate).is_empty():
            net = "TOP"
        elif not plate.interacting(cuts).is_empty():
            net = "BOT"
        else:
            net = None
        nets[columns.index(round(rect.x0, 4)), rows.index(round(rect.y0, 4))] = net
    return nets


# Structure


@pytest.mark.parametrize("params", [SMALL, TWO_RINGS, cells.CELLS["capmim_filter"]])
def test_used_block_inside_a_ring_of_tied_dummies(params):
    cell = capmim.build("cap", params)
    nets = units(params, cell)
    assert len(nets) == params.across * params.down
    d = params.dummies
    for (column, row), net in nets.items():
        inside = d <= column < d + params.columns and d <= row < d + params.rows
        assert net == ("TOP" if inside else "BOT"), f"unit ({column}, {row}) is on {net}"
    assert sum(net == "TOP" for net in nets.values()) == params.rows * params.columns


def test_top_plate_has_no_cut_to_the_sheet():
    cell = capmim.build("cap", SMALL)
    top = label(cell, "TOP")
    plate = polygon_at(region(cell.on(M.metal[6])), top.x, top.y)
    assert plate.interacting(region(cell.on(M.via[5]))).is_empty()


@pytest.mark.parametrize("params", [SMALL, TWO_RINGS])
def test_plates_of_two_nets_keep_tm1_b(params):
    cell = capmim.build("cap", params)
    top = label(cell, "TOP")
    metal = region(cell.on(M.metal[6]))
    plate = polygon_at(metal, top.x, top.y)
    others = metal - plate
    assert not others.is_empty()
    assert plate.separation_check(others, nm(R["TM1.b"])).is_empty()


@pytest.mark.parametrize("params", [SMALL, TWO_RINGS])
def test_bottom_plate_is_one_sheet_under_every_unit(params):
    cell = capmim.build("cap", params)
    sheet = region(cell.on(M.metal[5]))
    assert sheet.count() == 1
    grown = region(cell.on(M.mim)).sized(nm(R["MIM.c"]))
    assert (grown - sheet).is_empty()
    assert (region(cell.on(M.via[5])) - sheet).is_empty()
    bot = label(cell, "BOT")
    assert bot.layer == M.metal[5] and not (sheet & point(bot.x, bot.y)).is_empty()


def test_one_vmim_inside_every_unit():
    cell = capmim.build("cap", SMALL)
    mims, contacts = cell.on(M.mim), cell.on(M.mim_contact)
    assert len(contacts) == len(mims)
    for mim, contact in zip(mims, contacts):
        inset = min(contact.x0 - mim.x0, contact.y0 - mim.y0, mim.x1 - contact.x1, mim.y1 - contact.y1)
        assert inset == pytest.approx(R["MIM.d"])


def test_ties_keep_clear_of_the_vmim():
    # Magic's deck measures from the TopVia1 tile, the cut grown by TV1.c, not from the cut
    cell = capmim.build("cap", SMALL)
    tiles = region(cell.on(M.via[5]))
    assert tiles.separation_check(region(cell.on(M.mim_contact)), nm(capmim.TIE_SPACE)).is_empty()
    assert tiles.separation_check(region(cell.on(M.mim_contact)), nm(capmim.TIE_SPACE) + 10).count() > 0


@pytest.mark.parametrize("params", [SMALL, TWO_RINGS])
def test_ring_closed_around_the_array(params):
    cell = capmim.build("cap", params)
    tap = region(cell.on(M.ptap["lv"]))
    holes = [kdb.Region(kdb.Polygon(list(polygon.each_point_hole(index))))
             for polygon in tap.each() for index in range(polygon.holes())]
    assert len(holes) == 1, "no closed p+ ring"
    inside = region([rect for rect in cell.rects if rect.layer in (M.metal[5], M.metal[6], M.mim)])
    assert (inside - holes[0]).is_empty()
    vss = label(cell, "VSS")
    assert vss.layer == M.metal[1] and not (region(cell.on(M.metal[1])) & point(vss.x, vss.y)).is_empty()


def test_no_rectangle_below_its_minimum_width():
    found = narrow_in_sets(capmim.build, SETS)
    assert found == [], found[:4]


@pytest.mark.parametrize("side, width, inset, gap", [
    (2.0, 1.64, 0.18, 1.28),      # TM1.a sets the plate, TM1.b the gap
    (2.005, 1.64, 0.18, 1.275),
    (2.355, 1.64, 0.355, 0.925),
    (2.36, 1.64, 0.36, 0.92),     # both regimes meet
    (10.0, 9.28, 0.36, 0.92),     # MIM.d sets the plate
])
def test_plate_and_gap_in_both_regimes(side, width, inset, gap):
    assert capmim.plate(side) == (pytest.approx(width), pytest.approx(inset))
    assert capmim.gap(side) == pytest.approx(gap)


# Footprint


def test_footprint_of_the_compensation_array(tmp_path):
    # 8 x 8 used units of 6.4 um and a dummy at each end: 10 units a side, 9 gaps of
    # 0.92 um (TM1.b less the two MIM.d plate insets). Beyond the outer MIM edge a dummy's
    # tab runs 1.75 um (the TopVia1 tile 1.17 um from the Vmim, its cut 0.1 um inside the
    # tile, the 0.42 um cut and its 0.42 um of TopMetal1), then 0.4 um to the tap ring,
    # 0.5 um of ring and the 0.03 um of pSD around its Activ (pSD.c1).
    side = 10 * 6.4 + 9 * 0.92 + 2 * (1.75 + 0.4 + 0.5 + 0.03)
    assert side == pytest.approx(77.64)
    gds = views.layout("capmim_cc", cells.CELLS["capmim_cc"], str(tmp_path))
    layout = kdb.Layout()
    layout.read(gds)
    extent = layout.top_cell().dbbox()
    assert extent.width() == pytest.approx(side, abs=1e-3)
    assert extent.height() == pytest.approx(side, abs=1e-3)
    assert extent.width() * extent.height() == pytest.approx(6028.0, abs=1.0)


# Drawn value


def test_drawn_value_from_the_kit_model():
    # 1.5 fF/um2 and 0.04 fF/um of perimeter: 61.44 + 1.024 fF a unit of 6.4 um
    assert capmim.drawn_value(cells.CELLS["capmim_cc"]) == pytest.approx(64 * 62.464e-15, rel=1e-9)
    # 27.09375 + 0.68 fF a unit of 4.25 um
    assert capmim.drawn_value(cells.CELLS["capmim_filter"]) == pytest.approx(36 * 27.77375e-15, rel=1e-9)
    # dummies do not count
    wider = dataclasses.replace(SMALL, dummies=3)
    assert capmim.drawn_value(wider) == capmim.drawn_value(SMALL)


def test_signed_off_values():
    assert capmim.drawn_value(cells.CELLS["capmim_cc"]) == pytest.approx(4.0e-12, rel=0.01)
    assert capmim.drawn_value(cells.CELLS["capmim_filter"]) == pytest.approx(1.0e-12, rel=0.01)


# Schematic and ports


def test_schematic_devices_sized_as_drawn():
    found = {device.name: device for device in capmim.devices(TWO_RINGS)}
    assert found["C1"].pins == {"c0": "TOP", "c1": "BOT"}
    assert found["CD"].pins == {"c0": "BOT", "c1": "BOT"}
    assert found["C1"].params == {"w": "2.005u", "l": "2.355u", "m": "6"}
    assert found["CD"].params["m"] == str(7 * 6 - 6)
    cell = capmim.build("cap", TWO_RINGS)
    assert len(cell.on(M.mim)) == int(found["C1"].params["m"]) + int(found["CD"].params["m"])


def test_ports_equal_in_symbol_schematic_and_layout(tmp_path):
    name = "capmim_filter"
    params = cells.CELLS[name]
    ports = [port for port, _ in capmim.port_directions(params)]

    netlist = views.schematic(name, params, str(tmp_path / "xschem"), str(tmp_path))
    symbol = (tmp_path / "xschem" / f"{name}.sym").read_text()
    assert re.findall(r"^B 5 .*\{name=(\w+) dir=", symbol, re.M) == ports
    schematic = (tmp_path / "xschem" / f"{name}.sch").read_text()
    assert sorted(re.findall(r"^C \{devices/iopin\.sym\} .*lab=(\w+)\}", schematic, re.M)) == sorted(ports)
    subckt = next(line.split() for line in Path(netlist).read_text().splitlines() if line.startswith(".subckt"))
    assert subckt[2:] == ports

    gds = views.layout(name, params, str(tmp_path))
    layout = kdb.Layout()
    layout.read(gds)
    top = layout.top_cell()
    texts = sorted(shape.text_string for index in layout.layer_indexes()
                   for shape in top.shapes(index).each() if shape.is_text())
    assert texts == sorted(ports)


def test_committed_views_equal_the_generated_ones(tmp_path):
    for name in ORDER:
        views.schematic(name, cells.CELLS[name], str(tmp_path / "xschem"), str(tmp_path))
        for kind in ("sym", "sch"):
            assert (tmp_path / "xschem" / f"{name}.{kind}").read_text() == \
                (ROOT / "xschem" / f"{name}.{kind}").read_text(), f"xschem/{name}.{kind} is stale"


# Parameter limits


@pytest.mark.parametrize("change, words", [
    ({"w": 1.995}, "w = 1.995 um is below the kit's cap_cmim minimum of 2.0"),
    ({"l": 1.995}, "l = 1.995 um is below"),
    ({"w": 30.005}, "w = 30.005 um is above the kit's cap_cmim maximum of 30.0"),
    ({"l": 30.005}, "l = 30.005 um is above"),
    ({"w": 5.002}, "w = 5.002 um is off the 0.005 um grid"),
    ({"rows": 0}, "rows = 0"),
    ({"columns": 0}, "columns = 0"),
    ({"rows": 17}, "rows = 17 is above the limit of 16"),
    ({"columns": 17}, "columns = 17 is above the limit of 16"),
    ({"dummies": 0}, "dummies = 0"),
    ({"dummies": 4}, "dummies = 4 is above the limit of 3"),
    ({"w": 30.0, "l": 30.0, "rows": 12, "columns": 12}, "176400 um2 of MIM"),
])
def test_just_past_each_limit_raises(change, words):
    params = dataclasses.replace(SMALL, **change)
    with pytest.raises(ValueError, match=re.escape(words)):
        capmim.build("cap", params)


@pytest.mark.parametrize("change", [
    {"w": 2.0, "l": 2.0},
    {"w": 30.0, "l": 30.0},
    {"rows": 16, "columns": 16, "w": 2.0, "l": 2.0},
    {"dummies": 3},
    {"w": 30.0, "l": 30.0, "rows": 11, "columns": 12},
])
def test_just_inside_limits_builds(change):
    capmim.build("cap", dataclasses.replace(SMALL, **change))


@pytest.mark.parametrize("change, words", [
    ({"w": "4"}, "w = '4' is not a length"),
    ({"l": None}, "l = None is not a length"),
    ({"w": float("nan")}, "w = nan is not a length"),
    ({"l": float("inf")}, "l = inf is not a length"),
    ({"w": True}, "w = True is not a length"),
    ({"rows": 2.0}, "rows = 2.0"),
    ({"columns": "3"}, "columns = '3'"),
    ({"dummies": True}, "dummies = True"),
    ({"rows": -1}, "rows = -1"),
])
def test_garbled_parameters_raise(change, words):
    params = dataclasses.replace(SMALL, **change)
    with pytest.raises(ValueError, match=re.escape(words)):
        capmim.check(params)
    with pytest.raises(ValueError):
        capmim.devices(params)


@pytest.mark.parametrize("name, params, expected", SETS, ids=[entry[0] for entry in SETS])
def test_fixed_sets_are_refused_or_drawn(name, params, expected):
    if expected == "built":
        cell = capmim.build(name, params)
        assert {found.text for found in cell.labels} == {"TOP", "BOT", "VSS"}
        assert len(cell.on(M.mim)) == params.across * params.down
    else:
        with pytest.raises(ValueError, match=re.escape(expected)):
            capmim.check(params)


def test_illegal_parameters_write_nothing(tmp_path):
    bad = dataclasses.replace(SMALL, w=1.0)
    assert_refused_and_nothing_written("cap", bad, tmp_path)


# Bench deck


def deck_params():
    found = re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*(\S+)\s*$", DECK.read_text())
    return {name.lower(): ringcheck.spice_number(value) for name, value in found}


@pytest.mark.parametrize("cell", ORDER)
def test_deck_drawn_values_equal_the_layout(cell):
    assert deck_params()[f"drawn_{TAGS[cell]}"] == pytest.approx(capmim.drawn_value(cells.CELLS[cell]), rel=1e-9)


def test_deck_instances_in_print_order():
    instances = [line.split() for line in DECK.read_text().splitlines() if line[:1].upper() == "X"]
    assert [words[-1] for words in instances] == list(ORDER)
    order = re.search(r"foreach name (.+)", DECK.read_text()).group(1).split()
    assert order == [TAGS[cell] for cell in ORDER]


# Stand-in cells: an ideal TOP to BOT capacitor at a given share of the drawn value, with
# plate-to-substrate capacitors far larger than it, which the bench must not count.
MOCKS = """\
.subckt capmim_cc TOP BOT VSS
Cmain TOP BOT {cc}
Ctop TOP VSS 20p
Cbot BOT VSS 20p
.ends
.subckt {filter_name} TOP BOT VSS
{filter_line}
Ctop TOP VSS 20p
Cbot BOT VSS 20p
.ends
"""


def run_deck(folder, cc, filter_line, filter_name="capmim_filter"):
    """The bench deck with stand-in cells; returns ngspice's output, failed or not."""
    mocks = MOCKS.format(cc=cc, filter_line=filter_line, filter_name=filter_name)
    text = "* MIM bench with stand-in cells\n.param vdd=1.5\n" + mocks + spice.deck_body(DECK) + "\n.end\n"
    return spice.run(folder, "mock", text)[1]


def printed(log):
    return spice.printed(log, "cap_error_pct")


def test_deck_prints_the_error_magnitude_of_each_array(tmp_path):
    cc = 1.05 * capmim.drawn_value(cells.CELLS["capmim_cc"])
    low = 0.9 * capmim.drawn_value(cells.CELLS["capmim_filter"])
    log = run_deck(tmp_path, f"{cc:.9e}", f"Cmain TOP BOT {low:.9e}")
    assert not re.search(r"(?m)^\s*Error\b", log), log[-2000:]
    assert printed(log) == pytest.approx([5.0, 10.0], abs=1e-3)


def test_deck_reports_an_open_array_as_all_error(tmp_path):
    cc = capmim.drawn_value(cells.CELLS["capmim_cc"])
    log = run_deck(tmp_path, f"{cc:.9e}", "Rleak TOP BOT 1e15")
    assert printed(log) == pytest.approx([0.0, 100.0], abs=1e-3)


def test_deck_with_a_missing_cell_prints_nothing(tmp_path):
    log = run_deck(tmp_path, "1p", "Cmain TOP BOT 1p", filter_name="capmim_other")
    assert re.search(r"(?m)^\s*Error\b|unknown subckt", log, re.I), log[-2000:]
    assert printed(log) == []


# Bench against hand calculation


def bench_capacitance(path, cell):
    """The array's capacitance at tt in F, from the sign-off figure and the drawn value.

    Extraction only adds capacitance to the kit's nominal one at tt, so the printed
    magnitude is taken as an excess.
    """
    found = layout_figures(path, "cap_value", "tt")
    # signoff keeps the bench's print order, and merges equal values
    if len(found) != len(ORDER):
        raise ValueError(f"{path} holds {len(found)} cap_value lines at tt where {len(ORDER)} are "
                         f"expected, one for each of {', '.join(ORDER)}")
    return capmim.drawn_value(cells.CELLS[cell]) * (1 + found[ORDER.index(cell)] / 100)


# Hand figures from the kit's model: 1.5 fF/um2 and 0.04 fF/um of MIM perimeter. Magic's
# extraction adds its own 0.04 fF/um from the MIM's edge to Metal5 as wiring, which
# counts the perimeter a second time, so it is added once more here. Bridges and tabs
# add well under 1%.
HAND = {
    "capmim_cc": 64 * (1.5 * 6.4 * 6.4 + 0.04 * 4 * 6.4 + 0.04 * 4 * 6.4) * 1e-15,
    "capmim_filter": 36 * (1.5 * 4.25 * 4.25 + 0.04 * 4 * 4.25 + 0.04 * 4 * 4.25) * 1e-15,
}
TOLERANCE = 0.01


@pytest.mark.parametrize("cell", ORDER)
def test_bench_capacitance_matches_the_hand_figure(cell):
    bench = bench_capacitance(VALUES, cell)
    print(f"{cell}: bench {bench * 1e12:.4f} pF, hand {HAND[cell] * 1e12:.4f} pF")
    assert bench == pytest.approx(HAND[cell], rel=TOLERANCE)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_scaled_capacitance_is_refused(tmp_path, factor):
    rows = list(csv.DictReader(open(VALUES, newline="")))
    for row in rows:
        if row["row"] == "cap_value":
            measured = 1 + float(row["value"]) / 100
            row["value"] = str(100 * abs(factor * measured - 1))
    copy = tmp_path / "values.csv"
    with open(copy, "w", newline="") as stream:
        table = csv.DictWriter(stream, fieldnames=list(rows[0]))
        table.writeheader()
        table.writerows(rows)
    bench = bench_capacitance(copy, "capmim_cc")
    assert abs(bench / HAND["capmim_cc"] - 1) > TOLERANCE


HEADER = "row,where,value,unit,netlist\n"


def write_values(folder, lines):
    path = folder / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def test_reader_missing_table(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench_capacitance(tmp_path / "values.csv", "capmim_cc")


def test_reader_merged_values(tmp_path):
    path = write_values(tmp_path, ["cap_value,tt,1.5,%,layout", "cap_value,slow,11.3,%,layout"])
    with pytest.raises(ValueError, match="1 cap_value lines"):
        bench_capacitance(path, "capmim_cc")


def test_reader_garbled_value(tmp_path):
    path = write_values(tmp_path, ["cap_value,tt,1.5,%,layout", "cap_value,tt,x2.6,%,layout"])
    with pytest.raises(ValueError, match="not a number"):
        bench_capacitance(path, "capmim_filter")


def test_hand_figure_is_the_drawn_value_and_the_perimeter_again():
    for cell in ORDER:
        params = cells.CELLS[cell]
        perimeter = params.used * 4 * params.w * tech.CMIM_PERIMETER_F
        assert HAND[cell] == pytest.approx(capmim.drawn_value(params) + perimeter, rel=1e-9)
        assert not math.isclose(HAND[cell], 2 * capmim.drawn_value(params), rel_tol=0.1)
