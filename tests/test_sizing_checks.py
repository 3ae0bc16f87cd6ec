"""The regulator study's checks, limits and error exits, on copies of the committed figures."""

import dataclasses
from dataclasses import dataclass
from functools import partial
import json
import math
from pathlib import Path
import subprocess
import sys

import pytest

from design.ldo import checks, kit, sizing, spec

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
COMMITTED = ROOT / "design" / "ldo" / "sizing.json"
TEXT = COMMITTED.read_text()

LIMITS = spec.load()
WINDOW = (spec.bound(LIMITS, "vout_lo", "min"), spec.bound(LIMITS, "vout_hi", "max"))
CORNERS = [condition.name for condition in kit.CORNERS]

FLOOR_DEVICE = "floor device"

REJECTED = "* deck with an unknown subcircuit\nV1 a 0 1\nX1 a 0 nosuch\n.control\nop\n.endc\n.end\n"


def document():
    return json.loads(TEXT)


def run_checks(doc):
    return {item.key: item for item in sizing.run_checks(doc, LIMITS, WINDOW, CORNERS)}


BASE = run_checks(document())


# Places of each check

def slot(container, index, value):
    container[index] = value


def rows(table, field, only=None):
    return {name: partial(slot, row, field) for name, row in table.items() if only is None or name in only}


def loop_rows(field):
    return lambda doc: {f"{name}, {row['load_ma']:g} mA": partial(slot, row, field)
                        for name, entries in doc["loop"].items() for row in entries}


def device_rows(field):
    return lambda doc: {row["name"]: partial(slot, row, field) for row in doc["sizes"]["devices"]}


def stress_rows(field):
    return lambda doc: {where: partial(slot, row, field) for where, row in doc["stress"].items()
                        if not where.endswith(FLOOR_DEVICE)}


def plain_loop(doc):
    return {f"{name}, {row['load_ma']:g} mA": row
            for name, entries in doc["kit_loop"].items() for row in entries if row["wiring"] == "plain"}


def plain_loop_rows(setter):
    return lambda doc: {where: partial(setter, row) for where, row in plain_loop(doc).items()}


def plain_loop_pairs(field):
    return lambda doc: {where: (row["study"][field], row["kit"][field]) for where, row in plain_loop(doc).items()}


def rounding(figures):
    """Half a unit in the sixth significant digit of each figure, as sizing.plain() writes them."""
    return sum(0.5 * 10.0 ** (math.floor(math.log10(abs(value))) - 5) for value in figures if value)


# Checks of a difference or a ratio get fixed operands, so rounding leaves the value at the limit or just inside

def length_over_minimum(row, value):
    row["l_um"] = sizing.L_MIN[row["model"]] + value


def phase_gap(row, value):
    row["kit"]["phase_margin_deg"] = 60.0
    row["study"]["phase_margin_deg"] = 60.0 + value


def gain_gap(row, value):
    row["kit"]["gain_margin_db"] = 10.0
    row["study"]["gain_margin_db"] = 10.0 + value


def hysteresis(row, value):
    row["fall_v"] = 0.5
    row["rise_v"] = 0.5 + value


def release_over_pull_up(row, value):
    row["startup_pull_up_ua"] = 1.0
    row["startup_release_ua"] = value


@dataclass
class Case:
    key: str
    places: object          # document -> {where: setter of the figure the check reads there}
    step: float = None      # beyond the limit; None for a thousandth of the limit
    pick: str = None        # side of the reported value when it is not the check's own side
    rest: float = None      # value put at every other place first
    operands: object = None # document -> {where: rounded figures the check takes the difference of}

    def side(self):
        return self.pick or BASE[self.key].side

    def beyond(self, times=1):
        limit = BASE[self.key].limit
        step = self.step if self.step is not None else 1e-3 * abs(limit)
        return limit - times * step if BASE[self.key].side == "min" else limit + times * step

    def inside(self):
        return 2 * BASE[self.key].limit - self.beyond()

    def prepared(self):
        doc = document()
        places = self.places(doc)
        if self.rest is not None:
            for put in places.values():
                put(self.rest)
        return doc, places


CHECKS = [
    Case("divider_vout_lo", lambda doc: rows(doc["divider"]["conditions"], "vout_v")),
    Case("divider_vout_hi", lambda doc: rows(doc["divider"]["conditions"], "vout_v")),
    Case("divider_segment_short", lambda doc: {f"{row['half']} segment {row['segment']}":
                                               partial(slot, row, "outside_v")
                                               for row in doc["divider"]["segment_shorts"]}),
    Case("pass_fingers", lambda doc: {"slow": partial(slot, doc["pass"], "fingers")}, step=1),
    Case("dropout", lambda doc: rows(doc["pass"]["dropout"], "full_mv")),
    # passes when a quarter of the array misses the dropout row at any corner, so it reports the highest
    Case("dropout_quarter_width", lambda doc: rows(doc["pass"]["dropout"], "quarter_mv"), pick="max", rest=100.0),
    Case("finger_width", device_rows("w_um")),
    Case("finger_length", device_rows("l_um")),
    Case("finger_minimum_length", lambda doc: {row["name"]: partial(length_over_minimum, row)
                                               for row in doc["sizes"]["devices"]}, step=1e-3),
    Case("gate_pole", loop_rows("gate_pole_mhz")),
    Case("rs_pole", loop_rows("rs_pole_mhz")),
    Case("phase_margin", loop_rows("phase_margin_deg")),
    Case("loop_model_phase", plain_loop_rows(phase_gap), operands=plain_loop_pairs("phase_margin_deg")),
    Case("loop_model_gain", plain_loop_rows(gain_gap), operands=plain_loop_pairs("gain_margin_db")),
    Case("phase_margin_cc_tenth", lambda doc: {f"{name}, {row['load_ma']:g} mA": partial(slot, doc["cc_tenth"][name], index)
                                               for name in CORNERS for index, row in enumerate(doc["loop"][name])}),
    Case("psrr_10k", loop_rows("psrr_10k_db")),
    Case("load_step", loop_rows("load_step_mv")),
    Case("quiescent_tt", lambda doc: {"tt": partial(slot, doc["quiescent_ua"], "tt")}),
    Case("quiescent", lambda doc: {name: partial(slot, doc["quiescent_ua"], name) for name in doc["quiescent_ua"]}),
    Case("headroom", lambda doc: rows(doc["headroom"], "spare_v")),
    Case("saturation", lambda doc: rows(doc["headroom"], "saturation_v"), step=1e-4),
    Case("thin_oxide", stress_rows("volts")),
    Case("junction", stress_rows("junction_v")),
    Case("slew", lambda doc: {f"{name}, {row['load_ma']:g} mA": partial(slot, row, "slew_ns")
                              for name, entries in doc["driver"].items() for row in entries}),
    Case("ramp_bottom", lambda doc: rows(doc["soft_start"], "bottom_spare_v"), step=1e-3),
    Case("clamp_leak", lambda doc: rows(doc["soft_start"], "clamp_leak_na")),
    Case("quiescent_mismatch", lambda doc: {name: partial(slot, doc["quiescent_mismatch_ua"], name)
                                            for name in doc["quiescent_mismatch_ua"]}),
    Case("ramp_short", lambda doc: rows(doc["soft_start"], "release_us", CORNERS)),
    Case("ramp_long", lambda doc: rows(doc["soft_start"], "release_us", CORNERS)),
    Case("detector_trip", lambda doc: rows(doc["soft_start"], "rise_v")),
    Case("detector_hysteresis", lambda doc: {name: partial(hysteresis, row)
                                             for name, row in doc["soft_start"].items()}),
    Case("detector_tail", lambda doc: rows(doc["soft_start"], "tail_headroom_v"), step=1e-3),
    Case("offset", lambda doc: {"tt": partial(slot, doc["offset_uv"], "total")}),
    Case("bias_startup", lambda doc: {name: partial(release_over_pull_up, row) for name, row in doc["bias"].items()}),
]

BY_KEY = {case.key: case for case in CHECKS}
PLACES = {case.key: list(case.places(document())) for case in CHECKS}
SPREAD = [case.key for case in CHECKS if len(PLACES[case.key]) > 1]


def assert_reported(item, key, where, value):
    assert item.key == key
    assert item.where == where
    assert item.value == pytest.approx(value, rel=1e-9, abs=1e-12)


def test_cases_cover_every_check():
    assert [case.key for case in CHECKS] == list(BASE)
    assert len(BASE) == 34


@pytest.mark.parametrize("key", list(BY_KEY))
def test_committed_document_passes(key):
    committed = {entry["key"]: entry for entry in document()["checks"]}[key]
    item = BASE[key]
    assert item.passed and committed["passed"]
    assert (item.side, item.unit) == (committed["side"], committed["unit"])
    assert item.limit == pytest.approx(committed["limit"], rel=1e-6)

    # a small difference of two written figures keeps only their rounding, not four digits of its own
    case = BY_KEY[key]
    slack = rounding(case.operands(document())[committed["where"]]) if case.operands else 0.0
    assert item.value == pytest.approx(committed["value"], rel=1e-4, abs=1e-9 + slack)


@pytest.mark.parametrize("key", list(BY_KEY))
def test_beyond_limit_fails_at_its_place(key):
    case = BY_KEY[key]
    target = case.beyond()
    for where in PLACES[key]:
        doc, places = case.prepared()
        places[where](target)
        item = run_checks(doc)[key]
        assert not item.passed, where
        assert_reported(item, key, where, target)


@pytest.mark.parametrize("edge", ["at", "inside"])
@pytest.mark.parametrize("key", list(BY_KEY))
def test_at_or_inside_limit_passes(key, edge):
    case = BY_KEY[key]
    target = BASE[key].limit if edge == "at" else case.inside()
    for where in PLACES[key]:
        doc, places = case.prepared()
        places[where](target)
        item = run_checks(doc)[key]
        assert item.passed, (where, item.value)
        if case.rest is not None:
            assert item.where == where


@pytest.mark.parametrize("farther", ["first", "last"])
@pytest.mark.parametrize("key", SPREAD)
def test_worst_of_two_places_is_reported(key, farther):
    case = BY_KEY[key]
    first, last = PLACES[key][0], PLACES[key][-1]
    near, far = case.beyond(1), case.beyond(2)
    values = {first: far, last: near} if farther == "first" else {first: near, last: far}
    reported = min(near, far) if case.side() == "min" else max(near, far)
    doc, places = case.prepared()
    for where, value in values.items():
        places[where](value)
    item = run_checks(doc)[key]
    assert not item.passed
    assert_reported(item, key, next(where for where, value in values.items() if value == reported), reported)


@pytest.mark.parametrize("position", ["first", "last"])
@pytest.mark.parametrize("key", list(BY_KEY))
def test_not_a_number_fails_at_its_place(key, position):
    where = PLACES[key][0 if position == "first" else -1]
    doc = document()
    BY_KEY[key].places(doc)[where](math.nan)
    item = run_checks(doc)[key]
    assert not item.passed
    assert item.where == where
    assert math.isnan(item.value)


# Rows a check leaves out, and the stretch rows

def stretch_rows(doc):
    return {item.key: item for item in sizing.stretch(doc, LIMITS)}


@pytest.mark.parametrize("key, field", [("loop_model_phase", "phase_margin_deg"),
                                        ("loop_model_gain", "gain_margin_db")])
def test_loop_model_counts_the_study_below_the_kit(key, field):
    case = BY_KEY[key]
    target = case.beyond()
    for where in PLACES[key]:
        doc = document()
        row = plain_loop(doc)[where]
        row["kit"][field] = 50.0
        row["study"][field] = 50.0 - target
        item = run_checks(doc)[key]
        assert not item.passed, where
        assert_reported(item, key, where, target)


@pytest.mark.parametrize("key, field", [("loop_model_phase", "phase_margin_deg"),
                                        ("loop_model_gain", "gain_margin_db")])
def test_loop_model_leaves_the_bond_wire_rows_out(key, field):
    doc = document()
    for entries in doc["kit_loop"].values():
        for row in entries:
            if row["wiring"] == "bond":
                row["study"][field] = row["kit"][field] + 10 * BASE[key].limit
    item = run_checks(doc)[key]
    assert item.passed
    assert (item.where, item.value) == (BASE[key].where, BASE[key].value)


def test_bond_wire_stretch_takes_the_lowest_bond_row():
    committed = {entry["key"]: entry for entry in document()["stretch"]}["phase_margin_bondwire"]
    doc = document()
    plain = next(row for row in doc["kit_loop"]["tt"] if row["wiring"] == "plain")
    bond = next(row for row in doc["kit_loop"]["ff_wcs"] if row["wiring"] == "bond")
    plain["kit"]["phase_margin_deg"] = 1.0
    assert stretch_rows(doc)["phase_margin_bondwire"].value == pytest.approx(committed["value"], rel=1e-9)
    bond["kit"]["phase_margin_deg"] = 20.0
    item = stretch_rows(doc)["phase_margin_bondwire"]
    assert not item.passed
    assert item.value == 20.0


@pytest.mark.parametrize("state", ["output low", "overload"])
def test_floor_device_fails_only_its_stretch_row(state):
    place = f"tt, {state}"
    volts = BASE["thin_oxide"].limit + 0.5
    doc = document()
    doc["stress"][f"{place}, {FLOOR_DEVICE}"].update(volts=volts)
    found = run_checks(doc)
    assert found["thin_oxide"].passed
    assert (found["thin_oxide"].where, found["thin_oxide"].value) == (BASE["thin_oxide"].where, BASE["thin_oxide"].value)
    item = stretch_rows(doc)["floor_device_output_low"]
    assert not item.passed
    assert_reported(item, "floor_device_output_low", place, volts)


@pytest.mark.parametrize("state", ["output low", "overload"])
def test_floor_device_junction_is_judged(state):
    # the floor device leaves the oxide check in the low states, but not the junction check
    place = f"tt, {state}, {FLOOR_DEVICE}"
    doc = document()
    doc["stress"][place].update(junction_v=BASE["junction"].limit + 1.0)
    found = run_checks(doc)["junction"]
    assert not found.passed
    assert found.where == place


# worst() and Check

@pytest.mark.parametrize("side, values, expected", [
    ("min", {"a": 1.0, "b": 2.0}, ("a", 1.0)),
    ("min", {"a": 2.0, "b": 1.0}, ("b", 1.0)),
    ("max", {"a": 1.0, "b": 2.0}, ("b", 2.0)),
    ("max", {"a": 2.0, "b": 1.0}, ("a", 2.0)),
    ("min", {"a": -3, "b": 0.5}, ("a", -3)),
])
def test_worst_picks_either_order(side, values, expected):
    assert checks.worst(values, side) == expected


@pytest.mark.parametrize("side", ["min", "max"])
@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, "1.0", None, [1.0]])
def test_worst_takes_a_non_number_as_worst(side, bad):
    where, value = checks.worst({"a": 1.0, "b": bad, "c": -5.0 if side == "min" else 5.0}, side)
    assert where == "b"
    assert math.isnan(value)


@pytest.mark.parametrize("values, side", [({}, "min"), ({}, "max"), ({"a": 1.0}, "low"), ({"a": 1.0}, None)])
def test_worst_refuses_empty_or_unknown_side(values, side):
    with pytest.raises(ValueError):
        checks.worst(values, side)


@pytest.mark.parametrize("side, value, passed", [
    ("min", 1.0, True), ("min", math.nextafter(1.0, 0.0), False), ("min", 0.999, False), ("min", 1.001, True),
    ("max", 1.0, True), ("max", math.nextafter(1.0, 2.0), False), ("max", 1.001, False), ("max", 0.999, True),
    ("min", math.nan, False), ("max", math.nan, False), ("min", math.inf, False), ("max", -math.inf, False),
])
def test_check_passed(side, value, passed):
    assert checks.Check("k", "about", 1.0, side, value, "here", "V").passed is passed


def test_check_line_names_the_failure():
    line = checks.Check("k", "about", 1.0, "max", math.nan, "slow, 40 mA", "V").line()
    assert line.startswith("FAIL k: nan V at slow, 40 mA")


# Limits file

def test_limits_syntax_error_raises():
    with pytest.raises(spec.SpecError, match="not readable TOML"):
        spec.load(CASES / "ldo_limits_syntax.toml")


def test_limits_file_absent_raises(tmp_path):
    with pytest.raises(spec.SpecError, match="missing"):
        spec.load(tmp_path / "ldo.limits.toml")


def test_limits_row_absent_raises():
    limits = spec.load(CASES / "ldo_limits_no_row.toml")
    assert spec.bound(limits, "dropout", "max") == 150.0
    with pytest.raises(spec.SpecError, match="vout_lo"):
        spec.bound(limits, "vout_lo", "min")


def test_limits_row_twice_raises():
    limits = {"spec": [{"name": "dropout", "max": 150}, {"name": "dropout", "max": 100}]}
    with pytest.raises(spec.SpecError, match="2 rows"):
        spec.bound(limits, "dropout", "max")


@pytest.mark.parametrize("name, side", [("vout_lo", "min"), ("dropout", "max"), ("vout_hi", "min")])
def test_limits_bound_absent_or_not_a_number_raises(name, side):
    limits = spec.load(CASES / "ldo_limits_no_bound.toml")
    with pytest.raises(spec.SpecError, match=name):
        spec.bound(limits, name, side)


def test_limits_spec_as_one_table_raises():
    limits = spec.load(CASES / "ldo_limits_spec_table.toml")
    with pytest.raises(spec.SpecError):
        spec.bound(limits, "vout_lo", "min")


# Kit and ngspice

def kit_without(tmp_path, missing):
    folder = tmp_path / kit.KIT / "libs.tech" / "ngspice" / "models"
    folder.mkdir(parents=True)
    for name in kit.MODEL_FILES:
        if name != missing:
            (folder / name).write_text("* empty\n")
    return folder


@pytest.mark.parametrize("missing", kit.MODEL_FILES)
def test_model_file_absent_raises(tmp_path, monkeypatch, missing):
    kit_without(tmp_path, missing)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError, match=missing):
        kit.library_lines(kit.CONDITIONS["tt"])


def test_kit_absent_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError, match=kit.KIT):
        kit.library_lines(kit.CONDITIONS["tt"])


def test_rejected_deck_raises():
    with pytest.raises(kit.SimulationError, match="unknown subckt"):
        kit.run(REJECTED)


def test_unknown_process_fails_in_ngspice():
    condition = kit.Condition("nokit", "nokit", "typ", 1.5, 27.0)
    deck = "* unknown process\n" + kit.library_lines(condition) + "V1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(kit.SimulationError, match="mos_nokit"):
        kit.run(deck)


# sizing.main

def rechecked(doc):
    doc["checks"] = [dataclasses.asdict(item) | {"passed": item.passed} for item in run_checks(doc).values()]
    return doc


def call_main(tmp_path, capsys):
    code = sizing.main(["--json", str(tmp_path / "sizing.json"), "--note", str(tmp_path / "ldo_sizing.rst")])
    output = capsys.readouterr()
    return code, output.out, output.err


@pytest.fixture
def committed_unchanged():
    paths = [COMMITTED, sizing.NOTE_PATH]
    before = [path.read_bytes() if path.exists() else None for path in paths]
    yield
    assert [path.read_bytes() if path.exists() else None for path in paths] == before


def model_missing(tmp_path, monkeypatch):
    kit_without(tmp_path, "cornerCAP.lib")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit.library_lines(kit.CONDITIONS["tt"])


def simulation_failed(tmp_path, monkeypatch):
    kit.run(REJECTED)


def limits_row_absent(tmp_path, monkeypatch):
    spec.bound(spec.load(CASES / "ldo_limits_no_row.toml"), "vout_lo", "min")


@pytest.mark.parametrize("failure, words", [
    (model_missing, "cornerCAP.lib is missing"),
    (simulation_failed, "unknown subckt"),
    (limits_row_absent, "rows named 'vout_lo'"),
])
def test_main_exits_2_on_an_error(tmp_path, monkeypatch, capsys, committed_unchanged, failure, words):
    def run(workers):
        failure(tmp_path, monkeypatch)
        pytest.fail("the failure raised nothing")

    monkeypatch.setattr(sizing, "run", run)
    code, _, err = call_main(tmp_path, capsys)
    assert code == 2
    assert err.startswith("sizing: error: ") and words in err
    assert not (tmp_path / "sizing.json").exists()


@pytest.mark.parametrize("name", ["syntax", "no_row", "no_bound", "spec_table"])
def test_main_exits_2_on_garbled_limits(tmp_path, monkeypatch, capsys, committed_unchanged, name):
    real_load = spec.load

    # the study must stop at the limits, before any ngspice run
    def study_started(*args, **kwargs):
        pytest.fail("the study started past a garbled limits file")

    monkeypatch.setattr(spec, "load", lambda path=None: real_load(CASES / f"ldo_limits_{name}.toml"))
    monkeypatch.setattr(sizing.divider, "figures", study_started)
    code, _, err = call_main(tmp_path, capsys)
    assert code == 2
    assert err.startswith("sizing: error: ")


def test_command_exits_2_on_garbled_limits(tmp_path):
    # the whole command, imports included, so a limits file read outside main() would show here
    script = ("import runpy, sys\n"
              "from design.ldo import spec\n"
              "real_load = spec.load\n"
              f"spec.load = lambda path=None: real_load({str(CASES / 'ldo_limits_syntax.toml')!r})\n"
              f"sys.argv = ['sizing', '--json', {str(tmp_path / 'sizing.json')!r}, "
              f"'--note', {str(tmp_path / 'ldo_sizing.rst')!r}]\n"
              "runpy.run_module('design.ldo.sizing', run_name='__main__')\n")
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 2, result.stderr[-2000:]
    assert "sizing: error: " in result.stderr


@pytest.mark.parametrize("key", list(BY_KEY))
def test_main_exits_1_naming_the_failed_check(tmp_path, monkeypatch, capsys, committed_unchanged, key):
    case = BY_KEY[key]
    where = PLACES[key][-1]
    doc, places = case.prepared()
    places[where](case.beyond())
    monkeypatch.setattr(sizing, "run", lambda workers: rechecked(doc))
    code, out, err = call_main(tmp_path, capsys)
    assert code == 1
    assert err.strip().splitlines()[-1] == f"sizing: failed: {key}"
    assert f"FAIL {key}: " in out and f" at {where} (" in out
    written = json.loads((tmp_path / "sizing.json").read_text())
    assert [entry["key"] for entry in written["checks"] if not entry["passed"]] == [key]


def test_main_exits_0_when_every_check_passes(tmp_path, monkeypatch, capsys, committed_unchanged):
    monkeypatch.setattr(sizing, "run", lambda workers: rechecked(document()))
    code, out, err = call_main(tmp_path, capsys)
    assert code == 0
    assert err == ""
    assert out.strip().splitlines()[-1] == "sizing: all 34 checks pass"

    # a stretch row is printed but never fails the run
    assert "FAIL area: " in out and "(stretch)" in out
    written = json.loads((tmp_path / "sizing.json").read_text())
    assert all(entry["passed"] for entry in written["checks"])
    assert [entry["key"] for entry in written["stretch"]] == ["area", "gain_margin", "floor_device_output_low",
                                                              "phase_margin_bondwire"]
    assert (tmp_path / "ldo_sizing.rst").exists()


def test_floor_device_above_the_limit_leaves_the_exit_at_0(tmp_path, monkeypatch, capsys, committed_unchanged):
    place = "tt, output low"
    volts = BASE["thin_oxide"].limit + 0.5
    doc = document()
    doc["stress"][f"{place}, {FLOOR_DEVICE}"]["volts"] = volts
    monkeypatch.setattr(sizing, "run", lambda workers: rechecked(doc))
    code, out, err = call_main(tmp_path, capsys)
    assert code == 0
    assert err == ""
    line = next(line for line in out.splitlines() if line.startswith("FAIL floor_device_output_low: "))
    assert f" at {place} (" in line and line.endswith("(stretch)")
    assert "FAIL thin_oxide" not in out
