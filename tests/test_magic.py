import pytest

from garprim import magic
from garprim.layout import Cell, Label, Rect


def test_script_paints_in_plane_order_and_labels_ports():
    cell = Cell("order", rects=[Rect("metal1", 0, 0, 1, 1), Rect("nwell", -1, -1, 2, 2), Rect("pdiff", 0, 0, 1, 1)],
                labels=[Label("A", "metal1", 0.5, 0.5)])
    lines = magic.script(cell).splitlines()
    painted = [line.split()[1] for line in lines if line.startswith("paint ")]
    assert painted == ["nwell", "pdiff", "metal1"]
    assert "label A FreeSans 0.3 0 0 0 center metal1" in lines
    assert lines.index("port make 1") == lines.index("label A FreeSans 0.3 0 0 0 center metal1") + 1
    assert lines[-1] == "quit -noprompt"


def test_empty_rectangle_raises():
    with pytest.raises(ValueError, match="empty"):
        Rect("metal1", 1, 0, 1, 1)


def test_magic_fails_on_a_missing_script(tmp_path):
    with pytest.raises(RuntimeError):
        magic.run(str(tmp_path / "missing.tcl"), str(tmp_path))


def test_magic_fails_on_an_unknown_layer(tmp_path):
    from garprim.layout import Cell, Rect
    cell = Cell("bad", rects=[Rect("nokitlayer", 0, 0, 1, 1)])
    with pytest.raises(RuntimeError, match="Unrecognized layer"):
        magic.build(cell, str(tmp_path))


def test_kit_device_is_generated_as_a_subcell(tmp_path):
    import klayout.db as kdb
    from garprim.layout import KitDevice
    cell = Cell("onefet")
    cell.add([KitDevice("sg13_lv_nmos", "fet", 1.0, 2.0, (("w", 1.0), ("l", 0.13), ("nf", 2)))])
    assert "magic::gencell sg13g2::sg13_lv_nmos fet w 1 l 0.13 nf 2" in magic.script(cell)
    gds = magic.build(cell, str(tmp_path))
    layout = kdb.Layout()
    layout.read(gds)
    top = layout.top_cell()
    assert top.name == "onefet"
    children = [layout.cell(index).name for index in top.each_child_cell()]
    assert len(children) == 1 and children[0].startswith("sg13_lv_nmos")
    assert abs(top.dbbox().left - 1.0) < 0.5
