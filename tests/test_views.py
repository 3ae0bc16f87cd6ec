import os
import shutil
import stat

import klayout.db as kdb
import pytest

import garprim
from garprim import capmim, cells, mirror, views

SMALL = capmim.Params(w=4.0, l=4.0, rows=1, columns=2, dummies=1)
VIEWS = ("tcl", "mag", "gds", "sym", "sch", "spice")


def snapshot(folder):
    """Every file under folder with its bytes, and every folder."""
    found = {}
    for root, dirs, files in os.walk(folder):
        for name in dirs:
            found[os.path.relpath(os.path.join(root, name), folder)] = None
        for name in files:
            path = os.path.join(root, name)
            with open(path, "rb") as handle:
                found[os.path.relpath(path, folder)] = handle.read()
    return found


def top_cell(gds):
    layout = kdb.Layout()
    layout.read(gds)
    return layout.top_cell().name


def fake_tool(monkeypatch, folder, name, body):
    """Put an executable called name, which runs the shell body, first on PATH."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("#!/bin/sh\n" + body + "\n")
    os.chmod(path, os.stat(path).st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", folder + os.pathsep + os.environ["PATH"])


# Paths


@pytest.mark.parametrize("parts", [("ldo.v2", "proj"), ("j.smith", "out.v2"), ("ldo v2", "my views"),
                                   ("python3.11", "site-packages", "a b.c")])
def test_dotted_and_spaced_paths_get_every_view(tmp_path, parts):
    folder = os.path.join(tmp_path, *parts)
    paths = garprim.write("cap2x1", SMALL, folder)
    assert set(paths) == set(VIEWS)
    for view, path in paths.items():
        assert os.path.isfile(path), view
        assert os.path.dirname(path) == os.path.join(folder, views._kind(view))
    assert paths["gds"].endswith(os.path.join("gds", "cap2x1.gds"))
    assert top_cell(paths["gds"]) == "cap2x1"
    with open(paths["spice"]) as handle:
        assert handle.readline().strip() == f"** sch_path: {paths['sch']}"
    assert not [entry for entry in os.listdir(folder) if entry.startswith(".garprim-")]


def test_the_script_names_no_folder(tmp_path):
    paths = garprim.write("cap2x1", SMALL, os.path.join(tmp_path, "a.b c"))
    with open(paths["tcl"]) as handle:
        text = handle.read()
    assert "gds write ../gds/cap2x1.gds" in text
    assert str(tmp_path) not in text


# Failed builds


def built(tmp_path):
    folder = os.path.join(tmp_path, "views")
    garprim.write("cap2x1", SMALL, folder)
    return folder, snapshot(folder)


def test_rebuild_without_the_kit_keeps_the_old_views(tmp_path, monkeypatch):
    folder, before = built(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(FileNotFoundError, match="kit not found"):
        garprim.write("cap2x1", SMALL, folder)
    assert snapshot(folder) == before


@pytest.mark.parametrize("tool, body, message", [
    ("magic", "echo 'Error: planted failure'; exit 1", "planted failure"),
    # xschem runs after the layout, so the new layout is already staged
    ("xschem", "exit 3", "exit status 3"),
])
def test_rebuild_with_a_tool_failing_keeps_the_old_views(tmp_path, monkeypatch, tool, body, message):
    folder, before = built(tmp_path)
    fake_tool(monkeypatch, str(tmp_path / "tools"), tool, body)
    changed = capmim.Params(w=5.0, l=4.0, rows=1, columns=2, dummies=1)
    with pytest.raises(RuntimeError, match=message):
        garprim.write("cap2x1", changed, folder)
    assert snapshot(folder) == before


def test_failed_build_into_a_new_folder_leaves_no_folder(tmp_path, monkeypatch):
    fake_tool(monkeypatch, str(tmp_path / "tools"), "xschem", "exit 3")
    with pytest.raises(RuntimeError):
        garprim.write("cap2x1", SMALL, str(tmp_path / "new" / "views"))
    assert not (tmp_path / "new").exists()


def test_one_failing_cell_of_several_writes_none(tmp_path, monkeypatch):
    folder, before = built(tmp_path)
    real = shutil.which("xschem")
    fake_tool(monkeypatch, str(tmp_path / "tools"), "xschem", f'case "$*" in *second*) exit 3;; esac; exec "{real}" "$@"')
    with pytest.raises(RuntimeError, match="second.sch failed"):
        garprim.write_cells({"first": SMALL, "second": SMALL}, folder)
    assert snapshot(folder) == before


# Names and parameters, before anything is written


@pytest.mark.parametrize("name", ["cap-2x2", "cap 2x2", "", "2x2", "_cap", "cap.v2", "cap/2", "a" * 65,
                                  "sg13_lv_nmos", "SG13_HV_PMOS", "sg13g2_inv_1", "cap_cmim", "rppd", "ptap1"])
def test_bad_name_writes_nothing(tmp_path, name):
    folder = tmp_path / "views"
    with pytest.raises(ValueError, match="cell name"):
        garprim.write(name, SMALL, str(folder))
    assert not folder.exists()


def test_name_at_its_longest_is_taken():
    views.check_name("a" * views.NAME_MAX)
    with pytest.raises(ValueError, match="longer than 64"):
        views.check_name("a" * (views.NAME_MAX + 1))


@pytest.mark.parametrize("names", [("Cap", "cap"), ("cap", "Cap")])
def test_names_that_differ_only_in_case_are_refused(names):
    with pytest.raises(ValueError, match="differ only in case"):
        views.check({names[0]: SMALL, names[1]: SMALL})


def test_bad_parameters_of_a_later_cell_write_nothing(tmp_path):
    bad = capmim.Params(w=1.0, l=4.0, rows=1, columns=2, dummies=1)
    folder = tmp_path / "views"
    with pytest.raises(ValueError, match="second: w = 1.0 um is below"):
        garprim.write_cells({"first": SMALL, "second": bad}, str(folder))
    assert not folder.exists()


def test_something_that_no_primitive_draws_is_refused(tmp_path):
    with pytest.raises(ValueError, match="no primitive draws .* the primitives are mirror"):
        garprim.write("odd", {"w": 1.0}, str(tmp_path / "views"))
    assert not (tmp_path / "views").exists()


# Parameters from text and TOML values


def test_parameters_from_command_line_text():
    primitive = views.primitives.named("rppd")
    params = views.parameters(primitive, {"w": "1", "l": "5", "segments": "4,4, 4",
                                          "taps": "TOP:0,MID:1,BOT:3", "dummies": "2"}, text=True)
    assert params == views.rppd.Params(w=1.0, l=5.0, segments=(4, 4, 4),
                                       taps=(("TOP", 0), ("MID", 1), ("BOT", 3)), dummies=2)
    assert isinstance(params.w, float) and isinstance(params.dummies, int)


def test_parameters_from_toml_values():
    primitive = views.primitives.named("rppd")
    params = views.parameters(primitive, {"w": 1, "segments": [5], "taps": [["A", 0], ["B", 1]]})
    assert params.w == 1.0 and params.segments == (5,) and params.taps == (("A", 0), ("B", 1))


@pytest.mark.parametrize("key, value, message", [
    ("w", "abc", "is not a number"),
    ("ref", "1.5", "is not a whole number"),
    ("ref", 1.0, "a whole number is needed"),
    ("ref", True, "a whole number is needed"),
    ("w", True, "a number is needed"),
    ("model", 3, "a word is needed"),
    ("wx", "1", "no parameter 'wx'"),
])
def test_garbled_parameters_are_refused(key, value, message):
    with pytest.raises(ValueError, match=message):
        views.parameters(views.primitives.named("mirror"), {key: value}, text=isinstance(value, str))


def test_toml_text_is_not_read_as_a_number():
    with pytest.raises(ValueError, match="ref = '2': a whole number is needed"):
        views.parameters(views.primitives.named("mirror"), {"ref": "2"})


def test_signed_off_cells_build_through_the_same_writer(monkeypatch):
    calls = []
    monkeypatch.setattr(views, "write_cells", lambda found, folder, **keys: calls.append((found, folder, keys))
                        or {name: {"gds": "g", "spice": "s"} for name in found})
    from garprim import build
    assert build.main(["mirror_sink_n"]) == 0
    found, folder, keys = calls[0]
    assert found == {"mirror_sink_n": cells.CELLS["mirror_sink_n"]}
    assert folder == os.path.join(build.ROOT, "build")
    assert keys == {"xschem_folder": os.path.join(build.ROOT, "xschem")}


def test_mirror_views_match_the_library_build(tmp_path):
    """garprim.write gives the same layout script and netlist as the tests' one-view helpers."""
    from garprim import build
    params = mirror.Params(model="sg13_lv_nmos", w=1.0, l=2.0, ref=1, out=4, cw=1.0, cl=1.0, unit_ua=5.0)
    paths = garprim.write("cm_n4", params, str(tmp_path / "one"))
    views.layout("cm_n4", params, str(tmp_path / "two"))
    views.schematic("cm_n4", params, str(tmp_path / "two" / "xschem"), str(tmp_path / "two"))
    for view in ("tcl", "sym", "sch"):
        with open(paths[view]) as mine, open(tmp_path / "two" / views._kind(view) / os.path.basename(paths[view])) as theirs:
            assert mine.read() == theirs.read(), view
