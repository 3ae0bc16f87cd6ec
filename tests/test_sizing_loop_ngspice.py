"""The sizing study's loop model and PSRR against loops of the kit's driver and pass device around its amplifier."""

import dataclasses
import json
from pathlib import Path
import re

import pytest

from garprim import capmim
from design.ldo import compensation, divider, kit, kitloop, loop, study

SIZING = Path(__file__).resolve().parents[1] / "design" / "ldo" / "sizing.json"

PASS_MODEL = "sg13_hv_pmos"
FINGER_W = 10.0
FINGER_L = 0.4

PSRR_POINT = ("slow", 2)        # 100 mA, the hardest PSRR of the plan
LOOP_POINT = ("ff_wcs", 2)      # 100 mA, where the follower's overlap cost the most phase
PSRR_HZ = 1e4

# A factor of 2 in the pass device's gds is 6 dB at slow and 100 mA, while the
# study's model and PSP differ by hundredths of a dB
PSRR_TOLERANCE_DB = 2.0


# Committed sizes

def _size(row, pattern):
    match = re.fullmatch(pattern, row["size"])
    if not match:
        raise ValueError(f"sizing.json: {row['name']} reads {row['size']!r}, which does not match {pattern!r}")
    return match.groups()


def committed():
    """The drawn sizes read back from sizing.json, with its loop rows."""
    found = json.loads(SIZING.read_text())
    rows = {row["name"]: row for row in found["sizes"]["passives"]}
    (rb_length,) = _size(rows["R_B"], r"1 um by (\S+) um")
    (rcp_units,) = _size(rows["R_CP"], r"(\d+) units of 0\.5 um by 10 um")
    (rs_units,) = _size(rows["R_S"], r"(\d+) units of 0\.5 um by 10 um")
    cc_rows, cc_columns, cc_side = _size(rows["C_C"], r"(\d+) x (\d+) units of (\S+) um")
    ff_rows, ff_columns, ff_side = _size(rows["C_FF"], r"(\d+) x (\d+) units of (\S+) um")
    upper, lower = divider.halves()
    drawn = {
        "rb_length": float(rb_length), "rcp_units": int(rcp_units), "rs_units": int(rs_units),
        "cc": capmim.Params(w=float(cc_side), l=float(cc_side), rows=int(cc_rows), columns=int(cc_columns),
                            dummies=1),
        "ff": capmim.Params(w=float(ff_side), l=float(ff_side), rows=int(ff_rows), columns=int(ff_columns), dummies=1),
        "fingers": found["pass"]["fingers"], "vout": divider.vout(sum(upper), sum(lower)),
        "loop": found["loop"], "kit_loop": found["kit_loop"],
    }

    # the values printed beside the sizes, so a misread size shows here
    tt = kit.CONDITIONS["tt"]
    assert f"{compensation.cc_farad(drawn['cc'], 'typ') * 1e12:.3f} pF" == rows["C_C"]["value"]
    assert f"{compensation.cc_farad(drawn['ff'], 'typ') * 1e12:.3f} pF" == rows["C_FF"]["value"]
    assert f"{compensation.serpentine_ohm(drawn['rs_units'], tt) / 1e3:.1f} kOhm" == rows["R_S"]["value"]
    assert drawn["vout"] == pytest.approx(found["divider"]["vout_v"], abs=1e-5)
    assert (found["pass"]["finger_w_um"], found["pass"]["l_um"]) == (FINGER_W, FINGER_L)
    return drawn


RESULTS = {}


def study_point(drawn, name, index):
    """The study's stage at one condition and load, from a single at_condition job run once a condition."""
    condition = kit.CONDITIONS[name]
    if name not in RESULTS:
        RESULTS[name] = study.at_condition((condition, drawn["rb_length"], drawn["rcp_units"], drawn["fingers"],
                                            drawn["vout"]))
    result = RESULTS[name]
    ff_c = compensation.cc_farad(drawn["ff"], condition.passives)
    return result, study.stage(result, index, drawn["rs_units"], drawn["cc"], ff_c=ff_c)


def study_margins(stage):
    hertz = loop.frequencies()
    return loop.margins(hertz, loop.loop_gain(stage, hertz))


def without_overlaps(point):
    """A device's point with its gate overlaps taken out of the charge matrix, as the study had it before."""
    found = dict(point)
    charges = dict(point["charges"])
    for one, other, farad in (("g", "d", point["cgdol"]), ("g", "s", point["cgsol"])):
        charges[one, other] += farad
        charges[other, one] += farad
        charges[one, one] -= farad
        charges[other, other] -= farad
    found["charges"] = charges
    return found


# Runs, one of each

@pytest.fixture(scope="module")
def drawn():
    return committed()


@pytest.fixture(scope="module")
def psrr_run(drawn, tmp_path_factory):
    name, index = PSRR_POINT
    result, stage = study_point(drawn, name, index)
    (found,) = kitloop.psrr_db(stage, result, index, drawn["fingers"], drawn["vout"], [PSRR_HZ],
                               tmp_path_factory.mktemp("psrr"))
    return stage, found


@pytest.fixture(scope="module")
def loop_run(drawn, tmp_path_factory):
    name, index = LOOP_POINT
    result, stage = study_point(drawn, name, index)
    margins, levels = kitloop.run(stage, result, index, drawn["fingers"], drawn["vout"],
                                  folder=tmp_path_factory.mktemp("loop"))
    return stage, margins, levels


# Comparisons

def test_psrr_against_the_kit_loop(drawn, psrr_run):
    stage, found = psrr_run
    name, index = PSRR_POINT
    figure = loop.psrr_db(stage, PSRR_HZ)
    assert figure == pytest.approx(drawn["loop"][name][index]["psrr_10k_db"], abs=0.01)
    assert abs(figure - found) <= PSRR_TOLERANCE_DB, f"PSRR at 10 kHz, {name}: study {figure:.2f} dB, kit {found:.2f} dB"


def test_loop_against_the_kit_loop(drawn, loop_run):
    stage, margins, levels = loop_run
    name, index = LOOP_POINT
    row = next(entry for entry in drawn["kit_loop"][name]
               if entry["wiring"] == "plain" and entry["load_ma"] == 1e3 * loop_load(index))
    ours = study_margins(stage)
    print(f"{name}, {row['load_ma']:g} mA: phase margin study {ours.phase_margin:.2f} deg, kit {margins.phase_margin:.2f} "
          f"deg; gain margin study {ours.gain_margin_db:.2f} dB, kit {margins.gain_margin_db:.2f} dB; X {levels['x']:.4f} V")

    # the committed rows are the run that made them
    assert ours.phase_margin == pytest.approx(row["study"]["phase_margin_deg"], abs=0.05)
    assert margins.phase_margin == pytest.approx(row["kit"]["phase_margin_deg"], abs=0.05)
    assert margins.gain_margin_db == pytest.approx(row["kit"]["gain_margin_db"], abs=0.05)
    assert len(margins.crossings_hz) == row["kit"]["crossings"] == 1
    assert kitloop.agrees(ours, margins)


def loop_load(index):
    return (0.04, 0.07, 0.1)[index]


@pytest.mark.parametrize("plant", ["cc_half", "pass_overlaps", "follower_overlaps", "pass_gm_double"])
def test_planted_errors_fall_outside(loop_run, plant):
    stage, margins, _ = loop_run
    if plant == "cc_half":
        planted = dataclasses.replace(stage, c_c=stage.c_c / 2)
    elif plant == "pass_overlaps":
        planted = dataclasses.replace(stage, pass_point=without_overlaps(stage.pass_point))
    elif plant == "follower_overlaps":
        planted = dataclasses.replace(stage, follower=[(name, terminals, without_overlaps(point) if name == "MF1" else point)
                                                       for name, terminals, point in stage.follower])
    else:
        planted = dataclasses.replace(stage, pass_point=dict(stage.pass_point, gm=2 * stage.pass_point["gm"]))
    assert not kitloop.agrees(study_margins(planted), margins)


def test_planted_psrr_error_falls_outside(psrr_run):
    stage, found = psrr_run
    planted = dataclasses.replace(stage, pass_point=dict(stage.pass_point, gds=2 * stage.pass_point["gds"]))
    assert abs(loop.psrr_db(planted, PSRR_HZ) - found) > PSRR_TOLERANCE_DB


# Bands, garbled tables and false operating points

def margins_of(phase, gain):
    return loop.Margins([1e6], [phase], [gain] if gain is not None else [])


@pytest.mark.parametrize("study, kit_loop, expected", [
    ((60.0, 8.0), (63.0, 8.0), True),
    ((63.0, 8.0), (60.0, 8.0), True),
    ((60.0, 8.0), (63.01, 8.0), False),
    ((63.01, 8.0), (60.0, 8.0), False),
    ((60.0, 8.0), (60.0, 9.0), True),
    ((60.0, 9.0), (60.0, 8.0), True),
    ((60.0, 8.0), (60.0, 9.01), False),
    ((60.0, 9.01), (60.0, 8.0), False),
    ((60.0, None), (60.0, None), True),
    ((60.0, 8.0), (60.0, None), False),
])
def test_agreement_bands(study, kit_loop, expected):
    assert kitloop.agrees(margins_of(*study), margins_of(*kit_loop)) is expected


@pytest.mark.parametrize("text, words", [
    ("", "does not hold"),
    ("1e3 0.5 0.1 1e3 1.0 0.0\nfrequency\n", "unreadable line"),
    ("1e3 0.5 0.1 1e3 1.0\n", "does not hold"),
    ("1e3 nan 0.1 1e3 1.0 0.0\n", "not a number"),
])
def test_garbled_loop_table_raises(text, words):
    with pytest.raises(kit.SimulationError, match=words):
        kitloop.read_complex(text)


def test_loop_without_a_table_raises(drawn, monkeypatch):
    name, index = LOOP_POINT
    result, stage = study_point(drawn, name, index)
    monkeypatch.setattr(kit, "run", lambda deck, folder=None: ("vout = 1.2\nx = 1.0\ng = 0.7\n", {}))
    with pytest.raises(kit.SimulationError, match="no loop table"):
        kitloop.run(stage, result, index, drawn["fingers"], drawn["vout"])


def test_false_operating_point_raises(drawn, monkeypatch):
    name, index = LOOP_POINT
    result, stage = study_point(drawn, name, index)
    follower = result["followers"][index]
    table = "1e3 0.5 0.1 1e3 1.0 0.0\n2e3 0.4 0.1 2e3 1.0 0.0\n"
    # VOUT right and X far below VSS, the false state a loop deck can settle in
    log = f"vout = {drawn['vout']}\nx = -24.0\ng = {follower.nodes['G']}\n"
    monkeypatch.setattr(kit, "run", lambda deck, folder=None: (log, {"loop": table}))
    with pytest.raises(kit.SimulationError, match="settled with x"):
        kitloop.run(stage, result, index, drawn["fingers"], drawn["vout"])
