import os
import re
import shutil
import subprocess
import sys

import klayout.db as kdb
import pytest

from cases import ringcheck_cases as cases
from garprim import magic, mirror, passarray, ringcheck, views

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PLACE = re.compile(r"\((-?\d+\.\d\d), (-?\d+\.\d\d)\) um")


@pytest.fixture(scope="session")
def clean(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("ringcheck") / "clean")
    cases.clean(folder)
    return folder


def run(folder):
    return ringcheck.check(cases.gds_path(folder), cases.NAME, cases.spice_path(folder))


def places(text):
    return [(float(x), float(y)) for x, y in PLACE.findall(text)]


def near(place, found, within=0.05):
    return any(abs(place[0] - x) <= within and abs(place[1] - y) <= within for x, y in found)


# Clean array


def test_clean_array_passes(clean):
    result = run(clean)
    assert result.problems == []
    assert result.devices == {"sg13_hv_pmos": cases.PARAMS.fingers + 2 * cases.PARAMS.rows}
    assert result.rings == {"ptap": 1, "nwell": 1}
    assert ringcheck.summary(result) == ("ringsmall: PASS, 12 sg13_hv_pmos devices, "
                                         "2 rings (1 p+ tap ring, 1 n-well ring)")


def test_rows_running_upwards_pass(clean, tmp_path):
    cases.rotated(clean, str(tmp_path))
    assert run(str(tmp_path)).problems == []


@pytest.mark.parametrize("params", [
    mirror.Params(model="sg13_lv_nmos", w=1.0, l=0.5, ref=1, out=2, cw=1.0, cl=0.3),
    mirror.Params(model="sg13_hv_pmos", w=2.0, l=1.0, ref=2, out=2, cw=1.5, cl=0.5, unit_fingers=4, dummies=2),
])
def test_clean_mirror_passes(tmp_path, params):
    gds = magic.build(mirror.build("mirror", params), str(tmp_path))
    netlist = views.schematic("mirror", params, str(tmp_path / "xschem"), str(tmp_path))
    result = ringcheck.check(gds, "mirror", netlist)
    assert result.problems == []
    assert result.rings == ({"ptap": 1, "nwell": 1} if "pmos" in params.model else {"ptap": 1})


# Deliberate faults


@pytest.mark.parametrize("case, words, placed", [
    ("contact_missing", ["p+ tap ring", "stretch without contacts"], True),
    ("ring_gap", ["p+ tap ring around sg13_hv_pmos gate", "is open, gap at"], True),
    ("nwell_ring_gap", ["n-well ring around sg13_hv_pmos gate", "is open, gap at"], True),
    ("no_ring", ["no tap ring at all around the 12 devices"], False),
    ("missing_first_dummy", ["end finger", "is not a dummy", "gate G"], False),
    ("missing_last_dummy", ["end finger", "is not a dummy", "gate G"], False),
    ("renumbered", ["no device (MOS gate: GatPoly 5/0 AND Activ 1/0", "0 sg13_hv_pmos devices in the layout, 12 in"], False),
])
def test_geometric_fault_is_named_and_placed(clean, tmp_path, case, words, placed):
    folder = str(tmp_path / case)
    _, place = cases.CASES[case](clean, folder)
    result = run(folder)
    text = "\n".join(result.problems)
    for word in words:
        assert word in text, text
    assert all(line.startswith("ringsmall: ") for line in result.problems)
    assert places(text), f"no place in um: {text}"
    if placed:
        assert near(place, places(text)), f"{place} not reported: {text}"


@pytest.mark.parametrize("case, words", [
    ("empty_top", "is empty"),
    ("truncated", "unreadable or truncated"),
])
def test_unreadable_layout_fails(clean, tmp_path, case, words):
    folder = str(tmp_path / case)
    cases.CASES[case](clean, folder)
    result = run(folder)
    assert len(result.problems) == 1 and words in result.problems[0]


def test_missing_gds_and_cell_fail(clean, tmp_path):
    result = ringcheck.check(str(tmp_path / "none.gds"), cases.NAME, cases.spice_path(clean))
    assert "is missing" in result.problems[0]
    result = ringcheck.check(cases.gds_path(clean), "nocell", cases.spice_path(clean))
    assert any("has no cell nocell" in problem for problem in result.problems)


def test_check_that_cannot_run_fails(clean, monkeypatch):
    def broken(*args):
        raise RuntimeError("extractor lost")
    monkeypatch.setattr(ringcheck, "extract", broken)
    result = run(clean)
    assert result.problems == ["ringsmall: check failed to run: RuntimeError: extractor lost"]


# Limits


def contact_row(gap):
    """A 0.5 um tap strip with a row of contacts `gap` um apart, in dbu."""
    count = 6
    step = 160 + round(gap * 1000)
    length = 2 * 170 + count * 160 + (count - 1) * (step - 160)
    cont = kdb.Region([kdb.Box(170 + index * step, 170, 330 + index * step, 330) for index in range(count)])
    return kdb.Polygon(kdb.Box(0, 0, length, 500)), cont


@pytest.mark.parametrize("gap, bare", [(ringcheck.CONTACT_GAP_MAX, False), (ringcheck.CONTACT_GAP_MAX + 0.01, True)])
def test_contact_gap_limit(gap, bare):
    strip, cont = contact_row(gap)
    assert (not ringcheck.uncontacted(strip, cont, 0.001).is_empty()) == bare


def test_widest_strip_junction_passes(tmp_path, monkeypatch):
    # Magic's contacts in this array's tap strips start 0.45 um from the ring's own contacts
    params = passarray.Params(w=5.0, l=0.55, fingers=8, rows=2, current_ma=1.0)
    gds = magic.build(passarray.build("junction", params), str(tmp_path))
    netlist = views.schematic("junction", params, str(tmp_path / "xschem"), str(tmp_path))
    assert ringcheck.check(gds, "junction", netlist).problems == []
    monkeypatch.setattr(ringcheck, "CONTACT_GAP_MAX", 0.44)
    assert "n-well ring with its corner" in "\n".join(ringcheck.check(gds, "junction", netlist).problems)


def ring_with_gap(gap):
    """A 10 um square ring 0.5 um wide with a gap `gap` um tall in its left side (none for 0), and a gate inside."""
    ring = kdb.Region(kdb.Box(0, 0, 10000, 10000)) - kdb.Region(kdb.Box(500, 500, 9500, 9500))
    if gap:
        ring -= kdb.Region(kdb.Box(-10, 5000, 510, 5000 + round(gap * 1000)))
    gate = kdb.Region(kdb.Box(4900, 4000, 5030, 6000))
    return ring.merged(), {"sg13_lv_nmos": gate}


@pytest.mark.parametrize("gap, words", [
    (ringcheck.CLOSING, "is open, gap at (0.25, 5.15) um"),
    (ringcheck.CLOSING + 0.01, "is not enclosed by a p+ tap ring"),
])
def test_gap_closing_limit(gap, words):
    taps, gates = ring_with_gap(gap)
    found = ringcheck.ring_problems("ptap", taps, gates, 0.001)
    assert len(found) == 1 and words in found[0]


def test_closed_ring_has_no_problem():
    taps, gates = ring_with_gap(0)
    assert ringcheck.ring_problems("ptap", taps, gates, 0.001) == []


def staggered_strip(upwards):
    """A strip 10 um long with a wider foot and five gates across it; the foot's gate is off the strip's axis."""
    activ = kdb.Region(kdb.Box(0, 0, 1000, 10000)) + kdb.Region(kdb.Box(0, 0, 2000, 1500))
    poly = kdb.Region([kdb.Box(-200, 500 + 2000 * index, 2200, 800 + 2000 * index) for index in range(5)])
    if not upwards:
        turn = kdb.Trans(kdb.Trans.M45)
        activ, poly = activ.transformed(turn), poly.transformed(turn)
    return {"activ": activ.merged()}, (activ & poly).merged()


@pytest.mark.parametrize("upwards", [True, False])
def test_gates_sorted_along_the_strip(upwards):
    layers, gates = staggered_strip(upwards)
    (_, inside), = ringcheck.rows(layers, gates)
    along = [ringcheck.center(gate).y if upwards else ringcheck.center(gate).x for gate in inside]
    assert along == [650 + 2000 * index for index in range(5)]


# Netlist


def netlist_variant(clean, tmp_path, change):
    folder = str(tmp_path / "variant")
    shutil.copytree(os.path.join(clean, "gds"), os.path.join(folder, "gds"))
    os.makedirs(os.path.join(folder, "spice"))
    with open(cases.spice_path(clean)) as handle:
        text = handle.read()
    if change is not None:
        with open(cases.spice_path(folder), "w") as handle:
            handle.write(change(text))
    return run(folder)


@pytest.mark.parametrize("fingers, expected", [(9, 13), (7, 11)])
def test_netlist_count_differs(clean, tmp_path, fingers, expected):
    result = netlist_variant(clean, tmp_path, lambda text: text.replace("ng=8 ", f"ng={fingers} "))
    assert result.problems == [f"ringsmall: 12 sg13_hv_pmos devices in the layout, {expected} in "
                               f"{cases.spice_path(str(tmp_path / 'variant'))}"]


@pytest.mark.parametrize("card, expected", [
    ("XR1 VIN VOUT VSS rppd w=1u l=10u m=1 b=0", "0 rppd devices in the layout, 1 in"),
    ("XC1 VIN VOUT cap_cmim w=10u l=10u m=3", "0 cap_cmim devices in the layout, 3 in"),
])
def test_passive_in_netlist_only(clean, tmp_path, card, expected):
    result = netlist_variant(clean, tmp_path, lambda text: text.replace(".ends", card + "\n.ends"))
    assert len(result.problems) == 1 and expected in result.problems[0], result.problems


def test_continued_netlist_line_counts(clean, tmp_path):
    result = netlist_variant(clean, tmp_path, lambda text: text.replace(" ng=8 ", "\n+ ng=8 "))
    assert result.problems == []


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace(".ends", "XR1 VIN VOUT VSS rhigh w=0.5u l=2u\n.ends"), "unknown device"),
    (lambda text: text.replace(".ends", "XR1 VIN VOUT rppd w=0.5u l=2u\n.ends"), "rppd in line"),
    (lambda text: text.replace(".ends", "XC1 VIN VOUT VSS cap_cmim w=5u l=5u\n.ends"), "has 3 nodes, not 2"),
    (lambda text: text.replace(".ends", "XR1 VIN VOUT VSS rppd w=0.5u l=2u m=1.5\n.ends"), "not a whole count"),
    (lambda text: text.replace("ng=8 ", "ng=eight "), "not a number"),
    (lambda text: text.replace("l=0.4u", "l={L}"), "not a number"),
    (lambda text: text.replace("ng=8 ", "ng=2.5 "), "not a whole count"),
    (lambda text: text.replace(".ends", ".include other.spice\n.ends"), "unknown line"),
    (lambda text: text.replace(" VIN VIN sg13", " VIN sg13", 1), "has 3 nodes"),
    (lambda text: text.replace(".ends", ""), "truncated"),
    (lambda text: text[:len(text) // 2], "truncated"),
    (lambda text: text.replace(".subckt ringsmall", ".subckt other"), "defines subckt other"),
    (lambda text: "", "has no subckt ringsmall"),
    (None, "is missing"),
])
def test_garbled_or_missing_netlist_fails(clean, tmp_path, change, words):
    result = netlist_variant(clean, tmp_path, change)
    assert len(result.problems) == 1 and words in result.problems[0], result.problems


@pytest.mark.parametrize("text, value", [("2000u", 2e-3), ("0.4u", 0.4e-6), ("1meg", 1e6), ("1e-6", 1e-6), ("8", 8.0)])
def test_spice_numbers(text, value):
    assert ringcheck.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["eight", "4uu", "", "1,5"])
def test_spice_garbage_raises(text):
    with pytest.raises(ValueError):
        ringcheck.spice_number(text)


# Command line


def test_exit_codes(clean, tmp_path, capsys):
    assert ringcheck.main([cases.gds_path(clean), cases.NAME]) == 0
    assert capsys.readouterr().out.splitlines()[-1].startswith("ringsmall: PASS")

    folder = str(tmp_path / "open")
    cases.ring_gap(clean, folder)
    assert ringcheck.main([cases.gds_path(folder), cases.NAME]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "ringsmall: FAIL, 1 problem"

    for argv in ([], [cases.gds_path(clean)], ["--signed-off", cases.gds_path(clean)],
                 [cases.gds_path(clean), cases.NAME, "--build", clean], ["--signed-off", "--netlist", "x"]):
        with pytest.raises(SystemExit) as stop:
            ringcheck.main(argv)
        assert stop.value.code == 2


def test_module_runs_from_the_shell(clean, tmp_path):
    command = [sys.executable, "-m", "garprim.ringcheck"]
    passed = subprocess.run(command + [cases.gds_path(clean), cases.NAME], cwd=ROOT, capture_output=True, text=True)
    assert passed.returncode == 0, passed.stdout + passed.stderr
    missing = subprocess.run(command + ["--signed-off", "--build", str(tmp_path)], cwd=ROOT,
                             capture_output=True, text=True)
    assert missing.returncode == 1
    assert "is missing" in missing.stdout and missing.stdout.splitlines()[-1].startswith("ringcheck: FAIL")


def test_no_signed_off_cell_fails(monkeypatch, capsys):
    monkeypatch.setattr(ringcheck.cells, "SIGNED_OFF", [])
    assert ringcheck.main(["--signed-off"]) == 1
    assert capsys.readouterr().out.strip() == "ringcheck: FAIL, no signed-off cell to check"
