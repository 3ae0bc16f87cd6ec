import klayout.db as kdb
import pytest

from garprim import guardring, magic, tech

M = tech.Magic


def region(shapes, layer):
    found = kdb.Region()
    for rect in shapes:
        if rect.layer == layer:
            found.insert(kdb.Box(*(round(v * 1000) for v in (rect.x0, rect.y0, rect.x1, rect.y1))))
    return found.merged()


@pytest.mark.parametrize("kind, oxide", [("ptap", "hv"), ("ptap", "lv"), ("nwell", "hv"), ("nwell", "lv")])
def test_ring_is_closed_and_contacted(kind, oxide):
    ring = guardring.tap_ring(kind, (0, 0, 12, 7), width=0.5, oxide=oxide)
    diffusion = (M.ntap if kind == "nwell" else M.ptap)[oxide]
    contact = (M.ntap_contact if kind == "nwell" else M.ptap_contact)[oxide]
    for layer in (diffusion, contact, M.metal[1]):
        polygons = list(region(ring.shapes, layer).each())
        assert len(polygons) == 1 and polygons[0].holes() == 1, f"{layer} is not one closed ring"
    hole = kdb.Polygon(list(polygons[0].each_point_hole(0))).bbox()
    assert hole == kdb.Box(0, 0, 12000, 7000)


def test_nwell_encloses_its_ring():
    for oxide, rule in (("hv", "NW.e1"), ("lv", "NW.e")):
        ring = guardring.tap_ring("nwell", (0, 0, 5, 5), width=0.5, oxide=oxide)
        well = region(ring.shapes, M.nwell)
        tap = region(ring.shapes, M.ntap[oxide])
        assert (tap - well).is_empty()
        assert well.bbox() == tap.bbox().enlarged(round(tech.RULES[rule] * 1000))


def test_port_on_metal1():
    ring = guardring.tap_ring("ptap", (0, 0, 5, 5))
    metal = region(ring.shapes, M.metal[1])
    assert ring.port.layer == M.metal[1] and ring.port.text == "VSS"
    assert metal.interacting(kdb.Region(kdb.Box(round(ring.port.x * 1000) - 1, round(ring.port.y * 1000) - 1,
                                                round(ring.port.x * 1000) + 1, round(ring.port.y * 1000) + 1))).count() == 1


@pytest.mark.parametrize("arguments, word", [
    ({"kind": "ntap"}, "ring kind"),
    ({"width": 0.295, "oxide": "lv"}, "width = 0.295 um is below the minimum of 0.30"),
    ({"width": 0.315}, "width = 0.315 um is below the minimum of 0.32"),
    ({"width": 0.65}, "width = 0.65 um is above the limit of 0.64"),
    ({"width": 0.505}, "width = 0.505 um is not a multiple of 0.01"),
    ({"width": "0.5"}, "width = '0.5' is not a length"),
    ({"inner": (0, 0, 0.4, 5)}, "too small"),
    ({"oxide": "thick"}, "oxide"),
])
def test_just_past_each_limit_raises(arguments, word):
    call = {"kind": "ptap", "inner": (0, 0, 5, 5), "width": 0.5, "oxide": "hv", **arguments}
    with pytest.raises(ValueError, match=word):
        guardring.tap_ring(**call)


@pytest.mark.parametrize("oxide, width", [("lv", guardring.TAP_MIN), ("hv", guardring.TAP_MIN_HV),
                                          ("hv", guardring.TAP_MAX)])
def test_narrowest_and_widest_rings_build(oxide, width):
    guardring.tap_ring("ptap", (0, 0, 0.42, 0.42), width=width, oxide=oxide)


def test_ring_cell_writes_gds_with_its_label(tmp_path):
    cell = guardring.build("ring", guardring.Params(kind="nwell"))
    gds = magic.build(cell, str(tmp_path))
    layout = kdb.Layout()
    layout.read(gds)
    texts = {shape.text_string for index in layout.layer_indexes()
             for shape in layout.top_cell().shapes(index).each() if shape.is_text()}
    assert texts == {"VDD"}
