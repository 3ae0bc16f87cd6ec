"""Pair offset sigma from sign-off against a Pelgrom estimate from the kit's mismatch parameters."""

import csv
import math
import re
from pathlib import Path

import pytest

import spice
from garprim import cells
from values import VALUES, layout_figures
from design.ldo.budgets import mismatch_parameters

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "diffpair.sp"
CELL = "diffpair_ea_n"
SAMPLES = 30
WHERE = f"tt, sigma of {SAMPLES} samples"

# A sigma taken from 30 samples spreads by about 1 / sqrt(2 * 29), 13%, about the
# true one, so a band of 40% is three of those spreads wide. A figure at twice or
# half the estimate falls outside it, and so does a sigma of zero.
TOLERANCE = 0.40


def sign_off_sigma(path):
    """The pair_offset sigma over the mismatch samples at tt, in mV."""
    found = layout_figures(path, "pair_offset", WHERE)
    if len(found) != 1:
        raise ValueError(f"{path} holds {len(found)} pair_offset lines at {WHERE!r} where one is expected")
    return found[0]


def agrees(bench, estimate):
    return bench > 0 and abs(bench - estimate) <= TOLERANCE * estimate


# Kit mismatch parameters


def pelgrom(params, id_over_gm):
    """Offset sigma of the pair in mV.

    Every finger is extracted as its own device, so each draws its own threshold,
    current factor, width and length. The side's threshold sigma is delvto_mm over
    the root of its whole area, and the width and length terms shrink with the root
    of its finger count. The current terms reach the input through Id / gm.
    """
    kit = mismatch_parameters(params.model)
    fingers = params.units * params.unit_fingers
    area = params.w * fingers * params.l
    threshold = kit["delvto_mm"] / math.sqrt(area)
    factor = kit["factuo_mm"] / math.sqrt(area)
    width = kit["dw_mm"] * 1e6 / params.w / math.sqrt(fingers)
    length = kit["dl_mm"] * 1e6 / params.l / math.sqrt(fingers)
    side = math.sqrt(threshold ** 2 + id_over_gm ** 2 * (factor ** 2 + width ** 2 + length ** 2))
    return 1e3 * math.sqrt(2) * side


# ngspice runs


def deck_tail_ua():
    for line in DECK.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == "itail":
            return float(words[3].lower().removesuffix("u"))
    raise ValueError(f"{DECK} has no Itail line")


def schematic_point(folder):
    """The bench on the schematic at tt without mismatch: its offset in mV and the pair's Id / gm in V."""
    netlist = ROOT / "build" / "spice" / f"{CELL}.spice"
    if not netlist.is_file():
        raise FileNotFoundError(f"{netlist} is missing: run `make` first")
    models = spice.models()
    gm = (".control\n"
          "let slope = abs(deriv(i(vdp) - i(vdn)))\n"
          "let middle = slope[floor(length(slope) / 2)]\n"
          "echo \"gm_s = $&middle\"\n"
          ".endc\n")
    text = (f"* {CELL} bench on the schematic\n.lib {models / 'cornerMOSlv.lib'} mos_tt\n"
            f".temp 27\n.param vdd=1.5\n.include {netlist}\n" + spice.deck_body(DECK) + gm + ".end\n")
    code, log = spice.run(folder, "run", text)
    offset, gm_s = spice.printed(log, "offset_sigma_mv"), spice.printed(log, "gm_s")
    if code or len(offset) != 1 or len(gm_s) != 1:
        raise RuntimeError(f"the bench did not run on the schematic:\n{log[-2000:]}")
    id_over_gm = deck_tail_ua() * 1e-6 / 2 / gm_s[0]
    return offset[0], id_over_gm


# Sign-off figure against the estimate


def test_sign_off_sigma_matches_pelgrom(tmp_path):
    params = cells.CELLS[CELL]
    bench = sign_off_sigma(VALUES)
    nominal, id_over_gm = schematic_point(tmp_path)
    estimate = pelgrom(params, id_over_gm)
    print(f"{CELL}: sign-off sigma {bench:.3f} mV, Pelgrom {estimate:.3f} mV, ratio {bench / estimate:.2f}, "
          f"Id/gm {1e3 * id_over_gm:.1f} mV, offset without mismatch {1e3 * nominal:.2f} uV")
    assert abs(nominal) < 0.01, "the schematic has an offset without mismatch"
    assert agrees(bench, estimate), f"sign-off sigma {bench:.3f} mV is not within {TOLERANCE:.0%} of {estimate:.3f} mV"


@pytest.mark.parametrize("factor", [2.0, 0.5, 0.0, -1.0])
def test_scaled_figure_is_refused(tmp_path, factor):
    bench = sign_off_sigma(VALUES)
    _, id_over_gm = schematic_point(tmp_path)
    estimate = pelgrom(cells.CELLS[CELL], id_over_gm)
    copy = tmp_path / "values.csv"
    with open(VALUES, newline="") as stream:
        rows = list(csv.DictReader(stream))
    for row in rows:
        if row["row"] == "pair_offset":
            row["value"] = str(factor * bench)
    with open(copy, "w", newline="") as stream:
        table = csv.DictWriter(stream, fieldnames=list(rows[0]))
        table.writeheader()
        table.writerows(rows)
    assert not agrees(sign_off_sigma(copy), estimate)


@pytest.mark.parametrize("bench, estimate, expected", [
    (1.2, 1.2, True),
    (1.39 * 1.2, 1.2, True),
    (1.41 * 1.2, 1.2, False),
    (0.61 * 1.2, 1.2, True),
    (0.59 * 1.2, 1.2, False),
    (0.0, 1.2, False),
    (-1.2, 1.2, False),
])
def test_agreement_band(bench, estimate, expected):
    assert agrees(bench, estimate) is expected


def test_estimate_from_the_kit():
    kit = mismatch_parameters("sg13_lv_nmos")
    assert kit["delvto_mm"] == pytest.approx(0.0039) and kit["factuo_mm"] == pytest.approx(0.005)
    assert mismatch_parameters("sg13_lv_pmos")["delvto_mm"] == pytest.approx(0.0022)
    # 21.6 um by 1 um a side: sqrt(2) * 3.9 mV um / sqrt(21.6 um2) = 1.187 mV, and the
    # current terms add under 1% at Id / gm = 55 mV
    assert pelgrom(cells.CELLS[CELL], 0.0) == pytest.approx(1.1867, abs=1e-3)
    assert 1.187 < pelgrom(cells.CELLS[CELL], 0.055) < 1.20
    quarter = cells.CELLS[CELL].__class__(model="sg13_lv_nmos", w=1.35, l=1.0, units=2, unit_fingers=2)
    assert pelgrom(quarter, 0.0) == pytest.approx(2 * pelgrom(cells.CELLS[CELL], 0.0))


def test_kit_parameter_missing(monkeypatch, tmp_path):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "sg13g2_moslv_mismatch.lib").write_text(".param sg13g2_lv_nmos_delvto_mm = 0.0039\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ValueError, match="factuo_mm"):
        mismatch_parameters("sg13_lv_nmos")


# Values reader

HEADER = "row,where,value,unit,netlist\n"


def write_values(folder, lines):
    path = folder / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def test_reader_takes_the_sigma(tmp_path):
    path = write_values(tmp_path, ["mirror_copy,tt,0.23,%,layout", f'pair_offset,"{WHERE}",0.98,mV,layout'])
    assert sign_off_sigma(path) == pytest.approx(0.98)


def test_reader_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="signoff run signoff/garprim.toml"):
        sign_off_sigma(tmp_path / "values.csv")


@pytest.mark.parametrize("lines", [
    ["mirror_copy,tt,0.23,%,layout"],
    ['pair_offset,"tt, sigma of 3 samples",0.98,mV,layout'],
    ["pair_offset,tt,0.98,mV,layout"],
    [f'pair_offset,"{WHERE}",0.98,mV,layout', f'pair_offset,"{WHERE}",1.1,mV,layout'],
])
def test_reader_wrong_rows(tmp_path, lines):
    with pytest.raises(ValueError, match="pair_offset lines"):
        sign_off_sigma(write_values(tmp_path, lines))


@pytest.mark.parametrize("value", ["0.98x", "", "nan"])
def test_reader_garbled_value(tmp_path, value):
    path = write_values(tmp_path, [f'pair_offset,"{WHERE}",{value},mV,layout'])
    with pytest.raises(ValueError, match="not a number"):
        sign_off_sigma(path)


def test_reader_garbled_table(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("\x00\x01garbage\n")
    with pytest.raises(ValueError, match="0 pair_offset lines"):
        sign_off_sigma(path)


def test_reader_schematic_figure(tmp_path):
    path = write_values(tmp_path, [f'pair_offset,"{WHERE}",0.98,mV,schematic'])
    with pytest.raises(ValueError, match="not the layout"):
        sign_off_sigma(path)


# Bench deck with a stand-in pair

# The stand-in splits the tail by a tanh of the input difference less a known offset.
MOCK = """\
.subckt diffpair_ea_n INP INN DP DN TAIL VSS
Bp DP TAIL I = {half} * (1 + tanh((V(INP) - V(INN) - {offset}) / 0.04))
Bn DN TAIL I = {half} * (1 - tanh((V(INP) - V(INN) - {offset}) / 0.04))
Rtail TAIL VSS 1meg
.ends
"""


def run_mock(folder, offset):
    text = ("* pair bench with a stand-in pair\n.param vdd=1.5\n"
            + MOCK.format(half=f"{deck_tail_ua() / 2}u", offset=offset) + spice.deck_body(DECK) + "\n.end\n")
    return spice.run(folder, "run", text)


@pytest.mark.parametrize("offset_mv", [1.234, -2.5, 0.0, 0.05, 37.3])
def test_deck_prints_the_offset(tmp_path, offset_mv):
    # The sweep's 0.1 mV steps and a linear crossing are exact to well under a microvolt here.
    code, log = run_mock(tmp_path, offset_mv * 1e-3)
    assert code == 0, log[-2000:]
    assert spice.printed(log, "offset_sigma_mv") == [pytest.approx(offset_mv, abs=1e-4)]


def test_deck_offset_outside_the_sweep_prints_no_figure(tmp_path):
    _, log = run_mock(tmp_path, 0.06)
    assert re.search(r"(?m)^Error\b.*offset", log), log[-2000:]
    assert spice.printed(log, "offset_sigma_mv") == []


def test_deck_feeds_the_design_current():
    assert deck_tail_ua() == cells.CELLS[CELL].tail_ua
    instances = [line.split() for line in DECK.read_text().splitlines() if line[:1] in ("X", "x")]
    assert [words[-1] for words in instances] == [CELL]
