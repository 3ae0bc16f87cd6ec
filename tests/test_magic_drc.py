"""Magic's own DRC on the signed-off cells, and the runner that counts its flags."""

import pytest

from garprim import cells, magic, magicdrc, views
from garprim.layout import Cell, box, cut_box

# Via tiles drawn wider than their cuts once gave these flags, which the kit's KLayout deck
# does not raise; the vias are now drawn shrunk to their cuts.
MENDED = {"V1.c - M2.c", "V1.c1 - M2.c", "M2.c1 - M2.c", "M4.c1 - V3.c", "M5.c1 - V4.c", "V4.c1 - V4.c",
          "MIM.c + MIM.d + M5.b"}
# Flags that stay, with their reasons in tests/misses.md
LEFT = {"capmim_cc": {"MIM.e"}, "capmim_filter": {"MIM.e"},
        "rppd_divider": {"Sal.c + Sal.d"}, "rppd_filter": {"Sal.c + Sal.d"}}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("magic_drc")
    for name in cells.SIGNED_OFF:
        views.layout(name, cells.CELLS[name], str(folder))
    return folder / "mag"


@pytest.mark.parametrize("name", cells.SIGNED_OFF)
def test_cell_keeps_only_the_listed_flags(built, name):
    found = magicdrc.by_rule(magicdrc.check(str(built / f"{name}.mag")))
    assert not MENDED & set(found), found
    assert set(found) == LEFT.get(name, set()), found


# The runner


def landing(tight):
    """A Metal1 stripe crossing a Metal2 bus with one Via1 tile, as wide as the stripe or shrunk to its cut."""
    via = box("via1", 0.0, 0.5, 0.26, 0.8)
    return Cell("landing", rects=[box("metal1", 0.0, 0.0, 0.26, 1.0), box("metal2", -0.5, 0.5, 0.76, 0.8),
                                  cut_box(via) if tight else via])


def test_planted_flag_is_counted(tmp_path):
    magic.build(landing(tight=False), str(tmp_path))
    found = magicdrc.by_rule(magicdrc.check(str(tmp_path / "mag" / "landing.mag")))
    assert set(found) == {"V1.c - M2.c"} and found["V1.c - M2.c"] > 0
    assert magicdrc.main([str(tmp_path / "mag" / "landing.mag")]) == 1


def test_tight_via_is_clean(tmp_path):
    magic.build(landing(tight=True), str(tmp_path))
    assert magicdrc.check(str(tmp_path / "mag" / "landing.mag")) == {}
    assert magicdrc.main([str(tmp_path / "mag" / "landing.mag")]) == 0


def test_missing_layout_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no layout"):
        magicdrc.check(str(tmp_path / "absent.mag"))
    # Magic itself would load an empty cell and pass it
    with pytest.raises(RuntimeError, match="found no absent.mag"):
        magicdrc.run(str(tmp_path), "absent")


OUTPUT = """Loading DRC CIF style.
garprim-drc: style drc(full)
garprim-drc: 3 Metal1 overlap of Via1 < 0.005 (V1.c - M2.c)
garprim-drc: 0 Metal2 spacing < 0.21 (M2.b)
garprim-drc: 2 Metal2 overlap of Via1 < 0.045 in one direction (M2.c1 - M2.c)
garprim-drc: 1 Metal2 overlap of Via1 < 0.045 in one direction (M2.c1 - M2.c)
garprim-drc: done
"""


def test_output_is_counted_by_rule():
    found = magicdrc.parse(OUTPUT)
    assert found == {"Metal1 overlap of Via1 < 0.005 (V1.c - M2.c)": 3,
                     "Metal2 overlap of Via1 < 0.045 in one direction (M2.c1 - M2.c)": 3}
    assert magicdrc.by_rule(found) == {"V1.c - M2.c": 3, "M2.c1 - M2.c": 3}
    assert magicdrc.rule("Metal1 overlap (of Via1) < 0.005 (V1.c)") == "V1.c"
    assert magicdrc.rule("a rule without a name") == "a rule without a name"


@pytest.mark.parametrize("output, message", [
    ("", "did not finish"),
    (OUTPUT.replace("garprim-drc: done\n", ""), "did not finish"),
    (OUTPUT.replace("garprim-drc: 3 Metal1", "garprim-drc: three Metal1"), "unreadable"),
    (OUTPUT.replace("garprim-drc: style drc(full)\n", ""), "did not report its DRC style"),
    (OUTPUT.replace("drc(full)", "drc(fast)"), "not drc\\(full\\)"),
    ("garprim-drc: missing x.mag\ngarprim-drc: done\n", "found no x.mag"),
])
def test_unread_output_fails(output, message):
    with pytest.raises(RuntimeError, match=message):
        magicdrc.parse(output)
