"""Device row drain current at tt against a hand figure from single fingers of the kit model."""

import math
import re
import shutil
from pathlib import Path

import pytest

import spice
from garprim import cells, views
from garprim.ringcheck import spice_number

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "mos.sp"
CELLS = ("mos_lvn", "mos_lvp", "mos_hvn", "mos_hvp")

# The bench prints one drain current and one ratio for each cell, in this order.
ORDER = ("lvn", "lvp", "hvn", "hvp")

LV_VOLTS = 0.9

# On the schematic netlist the row matches four single fingers to within 0.01 %,
# and sign-off's extracted row sits 1.5 % below its bare twin, so a band of 5 %
# holds both. Twice or half the current is 50 % or more away. With ng dropped
# to 1 and w kept, the row is one 8 um finger that carries 11 % more than four
# 2 um fingers, which the band also refuses.
TOLERANCE = 0.05

FINGERS = """\
* single fingers of the lv devices at the bench's bias
.lib {models} mos_tt
.temp 27
Vdn dn 0 {volts}
Vgn gn 0 {volts}
XN dn gn 0 0 sg13_lv_nmos w={n.w:g}u l={n.l:g}u ng=1
Vsp sp 0 {volts}
Vdp dp 0 0
XP dp 0 sp sp sg13_lv_pmos w={p.w:g}u l={p.l:g}u ng=1
.control
set num_threads=1
op
let model_lvn = @n.xn.nsg13_lv_nmos[ids] * 1e6
let drain_lvn = -i(vdn) * 1e6
let drain_lvp = -i(vdp) * 1e6
echo "finger_ids_lvn = $&model_lvn"
echo "finger_drain_ua_lvn = $&drain_lvn"
echo "finger_drain_ua_lvp = $&drain_lvp"
.endc
.end
"""

# Stand-in cells whose current is a known multiple of the bare twin: a doubled
# copy, one at half the fingers, an exact copy, and one that adds twice its own
# current through a current-controlled source.
MOCKS = {
    "mos_lvn": ".subckt mos_lvn D G S B\nXM D G S B sg13_lv_nmos w=8u l=0.5u ng=4 m=2\n.ends\n",
    "mos_lvp": ".subckt mos_lvp D G S B VSS\nXM D G S B sg13_lv_pmos w=8u l=0.5u ng=2\n.ends\n",
    "mos_hvn": ".subckt mos_hvn D G S B\nXM D G S B sg13_hv_nmos w=40u l=0.5u ng=8\n.ends\n",
    "mos_hvp": (".subckt mos_hvp D G S B VSS\nXM inner G S B sg13_hv_pmos w=20u l=1u ng=2\n"
                "Vsense inner D 0\nFmore S D Vsense 2\n.ends\n"),
}
MOCK_RATIOS = [2.0, 0.5, 1.0, 3.0]


# Log reader


def figure(log, name):
    """The value of the one `name = number` line in an ngspice log; ValueError for none, several or a garbled one."""
    lines = re.findall(rf"(?m)^[ \t]*{re.escape(name)}\b.*$", log)
    if not lines:
        raise ValueError(f"ngspice printed no {name} line")
    if len(lines) > 1:
        raise ValueError(f"ngspice printed {len(lines)} {name} lines where one is expected")
    match = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\S+)\s*", lines[0])
    try:
        value = float(match.group(1)) if match else math.nan
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ValueError(f"ngspice printed {lines[0].strip()!r}, which is not a number")
    return value


# ngspice runs


def ngspice(folder, name, text):
    code, log = spice.run(folder, name, text)
    if spice.failed(code, log):
        raise RuntimeError(f"ngspice failed on {Path(folder) / name}.sp:\n{log[-2000:]}")
    return log


def netlists(folder):
    """Schematic netlists of the four cells in folder/spice."""
    for name in CELLS:
        views.schematic(name, cells.CELLS[name], str(folder / "xschem"), str(folder))
    return folder / "spice"


def header():
    models = spice.models()
    return (f".lib {models / 'cornerMOSlv.lib'} mos_tt\n"
            f".lib {models / 'cornerMOShv.lib'} mos_tt\n"
            ".temp 27\n")


def bench_deck(spice_dir, body=None):
    """The bench at tt on the four netlists in spice_dir; FileNotFoundError if one is missing."""
    paths = [Path(spice_dir) / f"{name}.spice" for name in CELLS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise FileNotFoundError(f"netlist {', '.join(missing)} is missing")
    includes = "".join(f".include {path}\n" for path in paths)
    return "* mos bench at tt\n" + header() + includes + (spice.deck_body(DECK) if body is None else body) + ".end\n"


def bench_figures(folder, spice_dir, body=None):
    """drain_ua of every cell, and the ratios in print order."""
    log = ngspice(folder, "bench", bench_deck(spice_dir, body))
    return {name: figure(log, f"drain_ua_{name}") for name in ORDER}, spice.printed(log, "current_ratio")


def finger_figures(folder):
    """One finger of mos_lvn and of mos_lvp from the kit model at the bench's bias, in uA."""
    text = FINGERS.format(models=spice.models() / "cornerMOSlv.lib", volts=LV_VOLTS,
                          n=cells.CELLS["mos_lvn"], p=cells.CELLS["mos_lvp"])
    log = ngspice(folder, "fingers", text)
    return {name: figure(log, name) for name in ("finger_ids_lvn", "finger_drain_ua_lvn", "finger_drain_ua_lvp")}


def agrees(bench, hand):
    """Same sign, and within TOLERANCE of the hand figure."""
    return bench * hand > 0 and abs(bench - hand) <= TOLERANCE * abs(hand)


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mos_current")
    spice_dir = netlists(folder)
    drains, ratios = bench_figures(folder, spice_dir)
    return {"folder": folder, "spice": spice_dir, "drains": drains, "ratios": ratios}


@pytest.fixture(scope="module")
def fingers(tmp_path_factory):
    return finger_figures(tmp_path_factory.mktemp("mos_fingers"))


def hand_lvn(fingers):
    return cells.CELLS["mos_lvn"].fingers * fingers["finger_ids_lvn"]


# Bench against hand figure


def test_lvn_current_matches_hand_figure(schematic, fingers):
    bench = schematic["drains"]["lvn"]
    hand = hand_lvn(fingers)
    print(f"mos_lvn: one finger {fingers['finger_ids_lvn']:.2f} uA (terminal {fingers['finger_drain_ua_lvn']:.2f} uA), "
          f"hand {hand:.2f} uA, bench {bench:.2f} uA, ratio {bench / hand:.4f}")
    assert fingers["finger_ids_lvn"] == pytest.approx(fingers["finger_drain_ua_lvn"], rel=1e-3)
    assert agrees(bench, hand), f"mos_lvn carries {bench:.2f} uA, not within {TOLERANCE:.0%} of {hand:.2f} uA"


def test_lvp_current_leaves_the_drain(schematic, fingers):
    bench = schematic["drains"]["lvp"]
    hand = cells.CELLS["mos_lvp"].fingers * fingers["finger_drain_ua_lvp"]
    print(f"mos_lvp: hand {hand:.2f} uA, bench {bench:.2f} uA, ratio {bench / hand:.4f}")
    assert bench < 0 and hand < 0
    assert agrees(bench, hand)


def test_schematic_rows_equal_their_twins(schematic):
    assert schematic["ratios"] == pytest.approx([1.0] * len(ORDER), abs=1e-4)


def swap_terminals(line):
    words = line.split()
    words[1], words[3] = words[3], words[1]
    return " ".join(words)


def plant(text, start, change):
    """text with change applied to the one line that begins with start."""
    lines = text.splitlines()
    hits = [index for index, line in enumerate(lines) if line.startswith(start)]
    assert len(hits) == 1, f"{len(hits)} lines begin with {start!r}"
    lines[hits[0]] = change(lines[hits[0]])
    return "\n".join(lines) + "\n"


SWAP_MISS = "tests/misses.md row 'mos current: swapped source and drain'"

PLANTS = {
    "twice": ("netlist", "XM1 ", lambda line: line.replace("m=1", "m=2")),
    "half": ("netlist", "XM1 ", lambda line: line.replace("w=8u", "w=4u").replace("ng=4", "ng=2")),
    "one finger": ("netlist", "XM1 ", lambda line: line.replace("w=8u", "w=2u").replace("ng=4", "ng=1")),
    "ng dropped to 1": ("netlist", "XM1 ", lambda line: line.replace("ng=4", "ng=1")),
    "swapped in the netlist": ("netlist", "XM1 ", swap_terminals),
    "swapped in the deck": ("deck", "Xlvn ", swap_terminals),
}


@pytest.mark.parametrize("case", [
    pytest.param(case, marks=pytest.mark.xfail(strict=True, reason=SWAP_MISS)) if case.startswith("swapped")
    else case
    for case in PLANTS
])
def test_planted_fault_is_refused(schematic, fingers, tmp_path, case):
    where, start, change = PLANTS[case]
    spice_dir = tmp_path / "spice"
    shutil.copytree(schematic["spice"], spice_dir)
    body = spice.deck_body(DECK)
    if where == "netlist":
        path = spice_dir / "mos_lvn.spice"
        path.write_text(plant(path.read_text(), start, change))
    else:
        body = plant(body, start, change)

    bench = bench_figures(tmp_path, spice_dir, body)[0]["lvn"]
    hand = hand_lvn(fingers)
    print(f"{case}: bench {bench:.2f} uA, hand {hand:.2f} uA, ratio {bench / hand:.4f}")
    assert not agrees(bench, hand)


@pytest.mark.parametrize("bench, hand, expected", [
    (945.5, 945.5, True),
    (1.049 * 945.5, 945.5, True),
    (1.051 * 945.5, 945.5, False),
    (0.951 * 945.5, 945.5, True),
    (0.949 * 945.5, 945.5, False),
    (-945.5, 945.5, False),
    (-364.4, -364.4, True),
    (364.4, -364.4, False),
    (0.0, 945.5, False),
])
def test_agreement_band(bench, hand, expected):
    assert agrees(bench, hand) is expected


def bench_lines():
    return {line.split()[0].lower(): line.split() for line in DECK.read_text().splitlines()
            if line.strip() and line[0] not in "*.+"}


def test_hand_deck_biases_as_the_bench():
    lines = bench_lines()
    for source in ("vd_lvn", "vdk_lvn", "vg_lv", "vs_lv"):
        assert spice_number(lines[source][3]) == pytest.approx(LV_VOLTS)
    for cell, twin in (("mos_lvn", "xklvn"), ("mos_lvp", "xklvp")):
        params = cells.CELLS[cell]
        sizes = dict(word.split("=") for word in lines[twin][6:])
        assert spice_number(sizes["w"]) == pytest.approx(params.w * params.fingers * 1e-6)
        assert spice_number(sizes["l"]) == pytest.approx(params.l * 1e-6)
        assert int(sizes["ng"]) == params.fingers
        assert lines[twin][5] == params.model


# Bench deck on stand-in cells


def mock_deck(leave_out=None):
    mocks = "".join(text for name, text in MOCKS.items() if name != leave_out)
    return "* mos bench with stand-in cells\n" + header() + mocks + spice.deck_body(DECK) + ".end\n"


def test_deck_prints_each_ratio_in_order(tmp_path, fingers):
    log = ngspice(tmp_path, "mock", mock_deck())
    assert spice.printed(log, "current_ratio") == pytest.approx(MOCK_RATIOS, rel=1e-4)
    assert figure(log, "drain_ua_lvn") == pytest.approx(2 * hand_lvn(fingers), rel=1e-4)
    lvp = cells.CELLS["mos_lvp"].fingers * fingers["finger_drain_ua_lvp"]
    assert figure(log, "drain_ua_lvp") == pytest.approx(0.5 * lvp, rel=1e-4)


@pytest.mark.parametrize("cell", CELLS)
def test_deck_without_a_cell_fails(tmp_path, cell):
    code, log = spice.run(tmp_path, "mock", mock_deck(leave_out=cell))
    assert spice.failed(code, log)
    assert spice.printed(log, "current_ratio") == []
    with pytest.raises(ValueError, match="printed no drain_ua_lvn"):
        figure(log, "drain_ua_lvn")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        ngspice(tmp_path, "mock", mock_deck(leave_out=cell))


# Missing and garbled input


def test_missing_netlist_raises(schematic, tmp_path):
    spice_dir = tmp_path / "spice"
    shutil.copytree(schematic["spice"], spice_dir)
    (spice_dir / "mos_hvp.spice").unlink()
    with pytest.raises(FileNotFoundError, match="mos_hvp.spice is missing"):
        bench_deck(spice_dir)


def test_reader_takes_the_line():
    log = "No. of Data Rows : 1\ndrain_ua_lvn = 945.52\ncurrent_ratio = 1\ndrain_ua_lvp = -364.372\n"
    assert figure(log, "drain_ua_lvn") == pytest.approx(945.52)
    assert figure(log, "drain_ua_lvp") == pytest.approx(-364.372)


@pytest.mark.parametrize("log", ["", "drain_ua_lvp = -364.372\n", "drain_ua_lvnx = 945.52\n",
                                 "Error: unknown subckt: xlvn d_lvn g_lv 0 0 mos_lvn\n"])
def test_reader_without_the_line(log):
    with pytest.raises(ValueError, match="printed no drain_ua_lvn line"):
        figure(log, "drain_ua_lvn")


@pytest.mark.parametrize("line", ["drain_ua_lvn = 9x45.52", "drain_ua_lvn =", "drain_ua_lvn = nan",
                                  "drain_ua_lvn = -inf", "drain_ua_lvn 945.52", "drain_ua_lvn = 945.52 uA",
                                  "drain_ua_lvn = \x00\x01"])
def test_reader_garbled_line(line):
    with pytest.raises(ValueError, match="not a number"):
        figure(f"current_ratio = 1\n{line}\n", "drain_ua_lvn")


def test_reader_repeated_line():
    with pytest.raises(ValueError, match="2 drain_ua_lvn lines"):
        figure("drain_ua_lvn = 945.52\ndrain_ua_lvn = 931.61\n", "drain_ua_lvn")
