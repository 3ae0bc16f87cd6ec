"""Rectangles of a garprim cell as klayout regions in nm, and checks that every primitive's tests share."""

import pytest
import klayout.db as kdb


def nm(value):
    return round(value * 1000)


def region(rects):
    found = kdb.Region()
    for rect in rects:
        found.insert(kdb.Box(nm(rect.x0), nm(rect.y0), nm(rect.x1), nm(rect.y1)))
    return found.merged()


def narrow_rectangles(cell):
    """Rectangles narrower than their layer's minimum width, as text; a layer without one raises KeyError."""
    from garprim.tech import MIN_WIDTH

    return [f"{rect.layer} {min(rect.width, rect.height):.3f} um at ({rect.x0}, {rect.y0})"
            for rect in cell.rects if min(rect.width, rect.height) < MIN_WIDTH[rect.layer] - 1e-9]


def point(x, y):
    return kdb.Region(kdb.Box(nm(x) - 1, nm(y) - 1, nm(x) + 1, nm(y) + 1))


def narrow_in_sets(build, sets):
    """narrow_rectangles of every set that is meant to build, each named by its case."""
    found = []
    for case, params, expected in sets:
        if expected == "built":
            found += [f"{case}: {text}" for text in narrow_rectangles(build("cell", params))]
    return found


def assert_refused_and_nothing_written(name, params, folder):
    """Both views of an illegal set raise ValueError and leave the folder empty."""
    from garprim import views

    with pytest.raises(ValueError):
        views.layout(name, params, str(folder))
    with pytest.raises(ValueError):
        views.schematic(name, params, str(folder / "x"), str(folder))
    assert list(folder.iterdir()) == []


def gds_texts(path):
    """Label texts of a GDS file's top cell, sorted."""
    layout = kdb.Layout()
    layout.read(path)
    top = layout.top_cell()
    return sorted(shape.text_string for index in layout.layer_indexes()
                  for shape in top.shapes(index).each() if shape.is_text())


# MOS rings


def diffusion_layer(params):
    from garprim.tech import Magic

    return (Magic.ndiff if params.polarity == "n" else Magic.pdiff)[params.oxide]


def holes_of(found):
    return [kdb.Polygon(list(polygon.each_point_hole(index)))
            for polygon in found.each() for index in range(polygon.holes())]


def ring_kinds(params):
    """(tap, contact) layers of each ring of a MOS primitive, a PMOS's n-well ring last."""
    from garprim.tech import Magic

    rings = [(Magic.ptap, Magic.ptap_contact)]
    if params.polarity == "p":
        rings.append((Magic.ntap, Magic.ntap_contact))
    return rings


def assert_rings_around(cell, params):
    """Every ring closed and contacted round the device's diffusion and poly, its contacts under Metal1."""
    from garprim.tech import Magic

    device = region(cell.on(diffusion_layer(params)) + cell.on(Magic.poly))
    metal = region(cell.on(Magic.metal[1]))
    for tap_layers, contact_layers in ring_kinds(params):
        tap_layer, contact = tap_layers[params.oxide], contact_layers[params.oxide]
        for layer in (tap_layer, contact, Magic.metal[1]):
            assert any(polygon.holes() for polygon in region(cell.on(layer)).each()), f"no closed {layer} ring"
        tap = region(cell.on(tap_layer))
        assert tap.count() == 1 and len(holes_of(tap)) == 1
        assert (device - kdb.Region(holes_of(tap)[0])).is_empty(), f"the device pokes out of its {tap_layer} ring"
        cuts = region(cell.on(contact))
        assert cuts.count() == 1 and len(holes_of(cuts)) == 1 and (cuts - tap).is_empty()
        assert (cuts - metal).is_empty(), f"the {contact} ring is not all under Metal1"


def assert_well_inside_ptap(cell, params):
    """A PMOS's n-well holds its ring and device, and sits inside the p+ ring at NW.f1 or more."""
    from garprim.tech import RULES, Magic

    well = region(cell.on(Magic.nwell))
    ptap = region(cell.on(Magic.ptap[params.oxide]))
    inner = region(cell.on(Magic.ntap[params.oxide])) + region(cell.on(diffusion_layer(params)))
    assert (inner - well).is_empty()
    assert (well & ptap).is_empty()
    assert well.separation_check(ptap, nm(RULES["NW.f1"])).is_empty()
    (hole,) = holes_of(ptap)
    assert (well - kdb.Region(hole)).is_empty()
