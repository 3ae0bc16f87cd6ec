"""Via stacks: our model of Magic's cut arrays against the cuts that Magic writes."""

import klayout.db as kdb
import pytest

from garprim import magic, tech
from garprim.layout import Cell, Rect, cut_array, cut_box, stack_span, via_stack

STACK = [3, 4, 5]
# (width, height) of the room given to a stack; the last two sit either side of the
# 1.42 um size at which Magic widens the space between cuts
ROOMS = [(1.0, 1.0), (0.8, 20.0), (2.21, 3.07), (9.0, 20.0), (1.5, 1.6), (2.635, 1.64), (1.64, 2.635), (3.3, 1.55)]


def written_cuts(gds, layer, box):
    """(across, along, enclosures) of the cuts Magic wrote inside box, in um."""
    layout = kdb.Layout()
    layout.read(gds)
    index = layout.find_layer(*layer)
    inside = kdb.Box(*(round(value * 1000) for value in box))
    cuts = [shape.bbox() for shape in layout.top_cell().shapes(index).each() if inside.contains(shape.bbox().center())]
    left = (min(cut.left for cut in cuts) - inside.left) / 1000
    right = (inside.right - max(cut.right for cut in cuts)) / 1000
    bottom = (min(cut.bottom for cut in cuts) - inside.bottom) / 1000
    top = (inside.top - max(cut.top for cut in cuts)) / 1000
    return len({cut.left for cut in cuts}), len({cut.bottom for cut in cuts}), (left, right, bottom, top)


def test_model_matches_magic(tmp_path):
    cell = Cell("stacks")
    boxes = []
    x = 0.0
    for width, height in ROOMS:
        shapes = via_stack(x, 0.0, x + width, height, 3, 6)
        cell.add(shapes)
        (stack,) = [shape for shape in shapes if shape.layer == "metal4"]
        boxes.append((stack.x0, stack.y0, stack.x1, stack.y1))
        x += width + 3.0
    gds = magic.build(cell, str(tmp_path))
    for level, layer in ((3, "Via3"), (4, "Via4"), (5, "TopVia1")):
        for x0, y0, x1, y1 in boxes:
            across, along, enclosure_x, enclosure_y = cut_array(x1 - x0, y1 - y0, level)
            found = written_cuts(gds, tech.GDS[layer], (x0, y0, x1, y1))
            assert found[:2] == (across, along), f"{layer} in {x1 - x0:.3f} by {y1 - y0:.3f} um"
            assert found[2] == pytest.approx((enclosure_x, enclosure_x, enclosure_y, enclosure_y), abs=1e-4)
            if level < 5:
                assert min(found[2]) >= tech.CUT_ENDCAP - 1e-9


def test_stack_metals_hold_the_vias():
    shapes = via_stack(0.0, 0.0, 2.21, 3.07, 3, 6)
    assert [shape.layer for shape in shapes] == ["metal4", "metal5", "via3", "via4", "via5"]
    metal = shapes[0]
    assert shapes[1] == Rect("metal5", metal.x0, metal.y0, metal.x1, metal.y1)
    for via in shapes[2:]:
        assert metal.x0 <= via.x0 and via.x1 <= metal.x1 and metal.y0 <= via.y0 and via.y1 <= metal.y1


@pytest.mark.parametrize("width, height, level, shrunk", [
    (0.26, 0.30, 1, (0.20, 0.20)),       # a landing: one cut
    (0.26, 4.53, 1, (0.20, 4.30)),       # a pass array band: a column of 11 cuts
    (0.265, 0.29, 1, (0.205, 0.20)),     # an odd enclosure keeps its centre
    (9.0, 20.0, 3, (8.84, 19.88)),       # the wide space of a large array
    (1.5, 1.6, 3, (1.43, 1.43)),         # three cuts at the wide space: the box stays above 1.42 um
    (0.62, 1.5, 5, (0.62, 1.46)),        # TopVia1 keeps its 0.1 um border
])
def test_cut_box_keeps_the_cuts(width, height, level, shrunk):
    via = Rect(tech.Magic.via[level], 1.0, 2.0, 1.0 + width, 2.0 + height)
    found = cut_box(via)
    assert (found.width, found.height) == pytest.approx(shrunk, abs=1e-6)
    assert (found.x0 + found.x1, found.y0 + found.y1) == pytest.approx((via.x0 + via.x1, via.y0 + via.y1), abs=1e-6)
    assert cut_array(found.width, found.height, level)[:2] == cut_array(width, height, level)[:2]
    border = tech.CUTS[level][3]
    assert min(cut_array(found.width, found.height, level)[2:]) >= border - 1e-9


def test_cut_box_refuses_a_box_without_a_cut():
    with pytest.raises(ValueError, match="holds no cut"):
        cut_box(Rect("via1", 0.0, 0.0, 0.19, 0.5))


def test_plain_and_large_spacing():
    # 0.22 um between cuts in a small box and 0.29 um once both sides pass 1.42 um; at
    # 1.43 by 1.41 um four cuts at 0.22 um leave 5 nm of metal at the ends
    assert cut_array(1.11, 1.11, 3) == (3, 3, 0.05, 0.05)
    assert cut_array(1.43, 1.43, 3) == (3, 3, 0.14, 0.14)
    assert cut_array(1.43, 1.41, 3) == (4, 3, 0.005, 0.2)


def test_stack_span_same_in_both_orders():
    for width, height in ROOMS:
        assert stack_span(width, height, STACK) == tuple(reversed(stack_span(height, width, STACK)))


def test_stack_span_takes_the_stronger_box():
    # At 0.22 um, four rows of cuts fit in 1.52 um, but a box that large on both sides is
    # spaced at 0.29 um; the box keeps two rows of TopVia1, which carry more than Via3 loses.
    spans = stack_span(2.635, 1.64, STACK)
    assert spans == (2.34, 1.52)
    assert cut_array(*spans, 5)[:2] == (3, 2)


def test_stack_needs_room_for_one_top_via():
    assert stack_span(0.62, 5.0, STACK) is None
    assert stack_span(0.77, 0.77, STACK) == (0.77, 0.77)
    with pytest.raises(ValueError, match="does not fit"):
        via_stack(0.0, 0.0, 0.6, 5.0, 3, 6)


@pytest.mark.parametrize("value, down, up", [(18.1425, 18.14, 18.145), (18.14, 18.14, 18.14),
                                             (-18.1425, -18.145, -18.14), (-0.0025, -0.005, 0.0)])
def test_snap_down_and_up(value, down, up):
    assert tech.snap_down(value) == down
    assert tech.snap_up(value) == up
