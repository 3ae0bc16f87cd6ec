from dataclasses import fields
import os
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from garprim import cells, cli, primitives, rppd

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
EXAMPLE = os.path.join(ROOT, "doc", "example_cells.toml")
GARPRIM = os.path.join(os.path.dirname(sys.executable), "garprim")


def run(*args, cwd=None):
    return subprocess.run([GARPRIM, *args], cwd=cwd, capture_output=True, text=True, stdin=subprocess.DEVNULL)


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


# garprim list


def test_list_names_every_primitive_and_parameter():
    result = run("list")
    assert result.returncode == 0, result.stderr
    text = result.stdout
    for primitive in primitives.PRIMITIVES.values():
        block = re.search(rf"^{primitive.name}: .*?(?=\n\n|\Z)", text, re.S | re.M)
        assert block, primitive.name
        listed = [line.split()[0] for line in block.group(0).splitlines()[1:]]
        assert listed == [field.name for field in fields(primitive.params)], primitive.name
    for cell in cells.CELLS:
        assert re.search(rf"^  {cell} ", text, re.M), cell


def test_every_parameter_has_a_unit_column_and_legal_values():
    for primitive in primitives.PRIMITIVES.values():
        assert [parameter.name for parameter in primitive.parameters] == [field.name for field in fields(primitive.params)]
        for parameter in primitive.parameters:
            assert parameter.legal and parameter.meaning, (primitive.name, parameter.name)
            lengths = parameter.name in ("w", "l", "cw", "cl", "ring_width")
            assert (parameter.unit == "um") == lengths, (primitive.name, parameter.name)


def test_list_of_one_primitive_and_of_an_unknown_one():
    assert run("list", "capmim").stdout.startswith("capmim: ")
    result = run("list", "nothing")
    assert result.returncode == 2
    assert "unknown primitive 'nothing'; the primitives are mirror, diffpair" in result.stderr


# garprim build from the command line


def test_build_one_cell_from_the_command_line(tmp_path):
    result = run("build", "capmim", "cap_2x1", "w=4", "l=4", "rows=1", "columns=2", "-o", "my views.v1", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    for kind, suffix in (("gds", ".gds"), ("mag", ".mag"), ("tcl", ".tcl"), ("spice", ".spice"),
                         ("xschem", ".sym"), ("xschem", ".sch")):
        assert (tmp_path / "my views.v1" / kind / ("cap_2x1" + suffix)).is_file(), (kind, suffix)


def test_build_from_a_signed_off_cell_with_a_new_name_and_value():
    found = cli.from_words("rppd_filter", ["rppd_short", "l=5"])
    assert list(found) == ["rppd_short"]
    assert found["rppd_short"] == rppd.Params(**{**cells.CELLS["rppd_filter"].__dict__, "l": 5.0})
    assert cli.from_words("mirror_sink_n", []) == {"mirror_sink_n": cells.CELLS["mirror_sink_n"]}


@pytest.mark.parametrize("what, words, message", [
    ("nothing", ["x"], "unknown primitive or cell 'nothing'; the primitives are mirror, .* signed-off cells passarray_20mm"),
    ("mirror", [], "needs a cell name"),
    ("mirror", ["w=1"], "needs a cell name"),
    ("mirror", ["m", "w"], "'w' is not PARAMETER=VALUE"),
    ("mirror", ["m", "w=1", "w=2"], "w is given twice"),
    ("mirror", ["m", "q=1"], "m: mirror has no parameter 'q'"),
])
def test_bad_command_lines(what, words, message):
    with pytest.raises(cli.InputError, match=message):
        cli.from_words(what, words)


def test_bad_name_on_the_command_line_writes_nothing(tmp_path):
    result = run("build", "capmim", "cap-2x2", "rows=2", "columns=2", "-o", "views", cwd=tmp_path)
    assert result.returncode == 2
    assert "cell name 'cap-2x2'" in result.stderr
    assert os.listdir(tmp_path) == []


def test_missing_kit_fails_and_writes_nothing(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = subprocess.run([GARPRIM, "build", "mirror_sink_n", "-o", "views"], cwd=tmp_path, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "kit not found" in result.stderr
    assert os.listdir(tmp_path) == []


# garprim build from a TOML file of cells


GOOD = """\
[one]
primitive = "capmim"
w = 4.0
l = 4.0
rows = 1
columns = 2
"""


@pytest.mark.parametrize("text, line, message", [
    (GOOD + "rows = 3\n", 7, "Cannot overwrite a value"),
    ("[one]\nprimitive = \"capmim\"\nw = 4.0.0\n", 3, "Expected newline"),
    ("[one]\nprimitive = \"capmim\"\nsegments = [1, 2\n", 3, ""),
    (GOOD + "\n[two]\nprimitive = \"capmim\"\nw = 1.0\n", 10, "two: w = 1.0 um is below"),
    (GOOD + "\n[two]\nprimitive = \"capmim\"\nrows = 2\nwidth = 3\n", 11, "two: capmim has no parameter 'width'"),
    (GOOD + "\n[two]\nprimitive = \"capmim\"\nrows = \"2\"\n", 10, "two: rows = '2'"),
    (GOOD + "\n[two]\nprimitive = \"capacitor\"\n", 9, "unknown primitive 'capacitor'; the primitives are mirror"),
    (GOOD + "\n[two]\nrows = 2\n", 8, "cell two has no primitive"),
    ("loose = 3\n" + GOOD, 1, "loose is not a table of a cell"),
    ("# nothing here\n", 1, "no cells"),
    (GOOD + "\n[two-x]\nprimitive = \"capmim\"\n", 8, "cell name 'two-x'"),
])
def test_garbled_toml_fails_with_file_and_line(tmp_path, text, line, message):
    path = write(tmp_path, "cells.toml", text)
    with pytest.raises(cli.InputError) as error:
        cli.read_cells(path)
    assert str(error.value).startswith(f"{path}:{line}: "), str(error.value)
    assert message in str(error.value)


def test_garbled_toml_from_the_command_writes_nothing(tmp_path):
    write(tmp_path, "cells.toml", GOOD + "\n[two]\nprimitive = \"capmim\"\nw = 1.0\n")
    result = run("build", "cells.toml", "-o", "views", cwd=tmp_path)
    assert result.returncode == 2
    assert result.stderr.startswith("garprim: error: cells.toml:10: two: w = 1.0 um")
    assert os.listdir(tmp_path) == ["cells.toml"]


def test_missing_toml_file_fails(tmp_path):
    with pytest.raises(cli.InputError, match="No such file"):
        cli.read_cells(str(tmp_path / "cells.toml"))


# garprim ringcheck


def test_ringcheck_of_a_folder(tmp_path):
    assert run("build", "mirror_sink_n", "-o", "views", cwd=tmp_path).returncode == 0
    result = run("ringcheck", "views", cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "ringcheck: PASS, 1 cells"
    result = run("ringcheck", "views/gds/mirror_sink_n.gds", "mirror_sink_n", cwd=tmp_path)
    assert result.returncode == 0 and "mirror_sink_n: PASS" in result.stdout


def test_ringcheck_of_a_folder_without_views_fails(tmp_path):
    result = run("ringcheck", str(tmp_path))
    assert result.returncode == 1
    assert "no GDS in" in result.stdout


def test_ringcheck_of_a_folder_with_a_missing_netlist_fails(tmp_path):
    assert run("build", "mirror_sink_n", "-o", "views", cwd=tmp_path).returncode == 0
    os.remove(tmp_path / "views" / "spice" / "mirror_sink_n.spice")
    assert run("ringcheck", "views", cwd=tmp_path).returncode == 1


# The README's example


def test_example_cells_are_signed_off_and_new():
    example = cli.read_cells(EXAMPLE)
    with open(os.path.join(ROOT, "signoff", "garprim.toml"), "rb") as handle:
        config = tomllib.load(handle)
    entries = {entry["name"]: entry for entry in config.get("cell", [])}
    assert set(entries) == set(example)
    for name, entry in entries.items():
        assert entry["layout"] == f"build/example/gds/{name}.gds"
        assert entry["schematic"] == f"build/example/spice/{name}.spice"
    assert not set(example) & set(cells.CELLS)
    signed = list(cells.CELLS.values())
    assert not [name for name, params in example.items() if params in signed]


def readme_section():
    with open(os.path.join(ROOT, "README.md")) as handle:
        text = handle.read()
    return text[text.index("## Using garprim in a chip project"):]


def test_readme_toml_is_part_of_the_example():
    section = readme_section()
    shown = tomllib.loads(re.search(r"```toml\n(.*?)```", section, re.S).group(1))
    with open(EXAMPLE, "rb") as handle:
        example = tomllib.load(handle)
    assert shown and all(example[name] == table for name, table in shown.items())


def test_readme_example_runs_as_written(tmp_path):
    """Every garprim command and the Python block of the README, in a fresh folder."""
    section = readme_section()
    blocks = re.findall(r"```(\w*)\n(.*?)```", section, re.S)
    toml = next(body for kind, body in blocks if kind == "toml")
    write(tmp_path, "cells.toml", toml)
    env = dict(os.environ, PATH=os.path.dirname(GARPRIM) + os.pathsep + os.environ["PATH"])
    commands = [line for kind, body in blocks if not kind for line in body.splitlines()
                if line.startswith("garprim ")]
    assert len(commands) >= 4
    for command in commands:
        result = subprocess.run(command, shell=True, cwd=tmp_path, env=env, capture_output=True, text=True)
        assert result.returncode == 0, (command, result.stdout, result.stderr)
    python = next(body for kind, body in blocks if kind == "python")
    result = subprocess.run([sys.executable, "-c", python], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for name in ("cm_n4", "sink_x8", "ex_sink_n4", "ex_divider"):
        assert (tmp_path / "views" / "gds" / f"{name}.gds").is_file(), name
    assert shutil.which("garprim", path=env["PATH"])


def test_the_ring_check_needs_no_extras():
    from importlib.metadata import requires
    needed = [line for line in requires("garprim") if "extra ==" not in line]
    assert any(line.split()[0].startswith("klayout") for line in needed)
