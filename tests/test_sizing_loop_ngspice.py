"""The sizing study's PSRR and loop figures against ngspice AC runs of the pass stage with the kit's device."""

import dataclasses
import json
import math
from pathlib import Path
import re

import pytest

from garprim import capmim
from design.ldo import compensation, divider, kit, loop, study

SIZING = Path(__file__).resolve().parents[1] / "design" / "ldo" / "sizing.json"

PASS_MODEL = "sg13_hv_pmos"
FINGER_W = 10.0
FINGER_L = 0.4

PSRR_POINT = ("slow", 2)        # 100 mA
LOOP_POINT = ("tt", 1)          # 70 mA
PSRR_HZ = 1e4

# A factor of 2 is 6 dB, while the study's small-signal pass device and PSP differ by tenths of a dB
PSRR_TOLERANCE_DB = 2.0
# A factor of 2 in f_u or a swapped pole and zero lies far outside these, the pass device's charges well inside
UNITY_TOLERANCE = 0.20
MARGIN_TOLERANCE_DEG = 5.0

SERVO_GAIN = 10.0
SERVO_HENRY = 1e6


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
        "loop": found["loop"],
    }

    # the values printed beside the sizes, so a misread size shows here
    tt = kit.CONDITIONS["tt"]
    assert f"{compensation.cc_farad(drawn['cc'], 'typ') * 1e12:.3f} pF" == rows["C_C"]["value"]
    assert f"{compensation.cc_farad(drawn['ff'], 'typ') * 1e12:.3f} pF" == rows["C_FF"]["value"]
    assert f"{compensation.serpentine_ohm(drawn['rs_units'], tt) / 1e3:.1f} kOhm" == rows["R_S"]["value"]
    assert drawn["vout"] == pytest.approx(found["divider"]["vout_v"], abs=1e-5)
    assert (found["pass"]["finger_w_um"], found["pass"]["l_um"]) == (FINGER_W, FINGER_L)
    return drawn


def study_point(drawn, name, index):
    """The study's stage at one condition and load, from a single at_condition job."""
    condition = kit.CONDITIONS[name]
    result = study.at_condition((condition, drawn["rb_length"], drawn["rcp_units"], drawn["fingers"],
                                 drawn["vout"]))
    ff_c = compensation.cc_farad(drawn["ff"], condition.passives)
    return result, study.stage(result, index, drawn["rs_units"], drawn["cc"], ff_c=ff_c)


# Bench

def bench(stage, result, index, fingers, vout, test):
    """The kit's pass device with its load and divider, and the rest as linear elements with the study's values.

    With test "psrr" the loop is closed and VIN carries the AC source. With
    "loop" the pair's input is a source of its own and the loop gain is -v(FB).
    """
    condition, entry = result["condition"], result["pass"][index]
    f = stage.follower
    device = kit.Device(PASS_MODEL, FINGER_W, FINGER_L, fingers)
    fb_level = vout * stage.rf2 / (stage.rf1 + stage.rf2)
    sink = entry.load - vout / (stage.rf1 + stage.rf2)
    pair = "fb" if test == "psrr" else "in"
    fold_c = 1 / (2 * math.pi * stage.fold_pole_hz)
    lines = [
        f"* regulator pass stage at {condition.name}, {entry.load * 1e3:g} mA: {test}\n",
        kit.library_lines(condition),
        f"Vin vin 0 {condition.vin:.6g} ac {1 if test == 'psrr' else 0}\n",

        "* pass device and wiring\n",
        f"Rsource vin s {stage.wiring / 2:.6g}\n",
        f"Rdrain d out {stage.wiring / 2:.6g}\n",
        device.line("pass", "d", "g", "s", "vin"),

        "* load and divider\n",
        f"Iload out 0 {sink:.9g}\n",
        f"Resr out cap {loop.LOAD_ESR:g}\n",
        f"Cload cap 0 {loop.LOAD_C:g}\n",
        f"Rf1 out fb {stage.rf1:.9g}\n",
        f"Cff out fb {stage.ff_c:.6g}\n",
        f"Rf2 fb 0 {stage.rf2:.9g}\n",
        f"Cfb fb 0 {stage.fb_c:.6g}\n",

        # The linear elements carry no bias, so a servo sets the pass gate's DC
        # level to hold VOUT with the load. Its inductor opens it above a few Hz.
        "* gate servo\n",
        f"Vgate gate 0 {entry.gate:.6g}\n",
        f"Vtarget target 0 {vout:.9g}\n",
        f"Eservo servo gate out target {SERVO_GAIN:g}\n",
        f"Lservo servo g {SERVO_HENRY:g}\n",

        "* amplifier, half through the mirror\n",
        f"Vfb fbdc 0 {fb_level:.9g}\n",
        f"Gdirect 0 fold1 {pair} fbdc {stage.gm_ea / 2:.6g}\n",
        "Rdirect fold1 0 1\n",
        f"Cdirect fold1 0 {fold_c:.6g}\n",
        "Gx1 0 x fold1 0 1\n",
        f"Gmirror 0 fold2 {pair} fbdc {stage.gm_ea / 2:.6g}\n",
        "Rmirror fold2 0 1\n",
        f"Cmirror fold2 0 {fold_c:.6g}\n",
        "Gnode 0 mirror fold2 0 1\n",
        "Rnode mirror 0 1\n",
        f"Cnode mirror 0 {1 / (2 * math.pi * stage.mirror_pole_hz):.6g}\n",
        "Gx2 0 x mirror 0 1\n",

        "* X, R_S and C_C\n",
        f"Rup x vin {stage.r_up:.6g}\n",
        f"Rdown x 0 {stage.r_down:.6g}\n",
        f"Cx x 0 {stage.x_c + stage.rs_c / 2:.6g}\n",
        f"Rs x c {stage.r_s:.6g}\n",
        f"Crs c 0 {stage.rs_c / 2:.6g}\n",
        f"Cc c vin {stage.c_c:.6g}\n",

        "* follower MF1 to MF4\n",
        f"Gf1 d1 g x g {f['gm1']:.6g}\n",
        f"Gf1b d1 g 0 g {f['gmb1']:.6g}\n",
        f"Rf1ds d1 g {1 / f['gds1']:.6g}\n",
        f"Cf1gs x g {f['cgs1']:.6g}\n",
        f"Cf1gd x d1 {f['cgd1']:.6g}\n",
        f"Gf2 vin g vin d1 {f['gm2']:.6g}\n",
        f"Rf2ds vin g {1 / f['gds2']:.6g}\n",
        f"Rf3ds g 0 {1 / f['gds3']:.6g}\n",
        f"Rf4ds vin d1 {1 / f['gds4']:.6g}\n",
        f"Cd1 vin d1 {f['drain_c']:.6g}\n",
        # the study's gate capacitance less the pass device's own, which the model brings
        f"Cgate g vin {f['gate_c'] - entry.cgg:.6g}\n",
    ]
    if test == "loop":
        lines.append(f"Vtest in 0 {fb_level:.9g} ac 1\n")
    lines.append(f".nodeset v(g)={entry.gate:.6g} v(out)={vout:.6g}\n"
                 ".control\nset num_threads=1\nop\n"
                 "let vout = v(out)\necho \"vout = $&vout\"\n"
                 "let gate = v(g)\necho \"gate = $&gate\"\n")
    if test == "psrr":
        lines.append(f"ac lin 1 {PSRR_HZ:g} {PSRR_HZ:g}\n"
                     "let psrr = -vdb(out)\necho \"psrr = $&psrr\"\n")
    else:
        lines.append("ac dec 200 1k 1g\n"
                     "let degrees = 180 / pi * cph(-v(fb))\n"
                     "meas ac crossing when vdb(fb)=0 fall=1\n"
                     "meas ac phase find degrees at=$&crossing\n"
                     "let margin = 180 + phase\n"
                     "echo \"unity = $&crossing\"\necho \"margin = $&margin\"\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def simulate(drawn, result, stage, index, test, folder):
    deck = bench(stage, result, index, drawn["fingers"], drawn["vout"], test)
    log, _ = kit.run(deck, folder)
    names = ("vout", "gate") + (("psrr",) if test == "psrr" else ("unity", "margin"))
    found = {name: kit.printed(log, name) for name in names}

    # the servo holds VOUT where the study put it, with the study's gate level
    assert found["vout"] == pytest.approx(drawn["vout"], abs=1e-3)
    assert found["gate"] == pytest.approx(result["pass"][index].gate, abs=5e-3)
    return found


def study_margins(stage):
    hertz = loop.frequencies()
    return loop.margins(hertz, loop.loop_gain(stage, hertz))


# Runs, one of each

@pytest.fixture(scope="module")
def drawn():
    return committed()


@pytest.fixture(scope="module")
def psrr_run(drawn, tmp_path_factory):
    name, index = PSRR_POINT
    result, stage = study_point(drawn, name, index)
    return stage, simulate(drawn, result, stage, index, "psrr", tmp_path_factory.mktemp("psrr"))


@pytest.fixture(scope="module")
def loop_run(drawn, tmp_path_factory):
    name, index = LOOP_POINT
    result, stage = study_point(drawn, name, index)
    return stage, simulate(drawn, result, stage, index, "loop", tmp_path_factory.mktemp("loop"))


# Comparisons

def test_psrr_against_ngspice(drawn, psrr_run):
    stage, found = psrr_run
    name, index = PSRR_POINT
    figure = loop.psrr_db(stage, PSRR_HZ)
    assert figure == pytest.approx(drawn["loop"][name][index]["psrr_10k_db"], abs=0.01)
    assert abs(figure - found["psrr"]) <= PSRR_TOLERANCE_DB, \
        f"PSRR at 10 kHz, {name}: study {figure:.2f} dB, ngspice {found['psrr']:.2f} dB"


def test_loop_against_ngspice(drawn, loop_run):
    stage, found = loop_run
    name, index = LOOP_POINT
    margins = study_margins(stage)
    row = drawn["loop"][name][index]
    assert margins.unity_hz / 1e6 == pytest.approx(row["unity_mhz"], rel=1e-3)
    assert margins.phase_margin == pytest.approx(row["phase_margin_deg"], abs=0.05)
    assert len(margins.crossings_hz) == 1

    seen = (f"{name}, {row['load_ma']:g} mA: f_u study {margins.unity_hz / 1e6:.3f} MHz, ngspice "
            f"{found['unity'] / 1e6:.3f} MHz; phase margin study {margins.phase_margin:.1f} deg, "
            f"ngspice {found['margin']:.1f} deg")
    assert margins.unity_hz == pytest.approx(found["unity"], rel=UNITY_TOLERANCE), seen
    assert margins.phase_margin == pytest.approx(found["margin"], abs=MARGIN_TOLERANCE_DEG), seen


def test_planted_errors_fall_outside(psrr_run, loop_run):
    stage, found = psrr_run
    planted = loop.psrr_db(dataclasses.replace(stage, gds_p=2 * stage.gds_p), PSRR_HZ)
    assert abs(planted - found["psrr"]) > PSRR_TOLERANCE_DB

    stage, found = loop_run
    planted = study_margins(dataclasses.replace(stage, c_c=stage.c_c / 2))
    assert abs(planted.phase_margin - found["margin"]) > MARGIN_TOLERANCE_DEG
    planted = study_margins(dataclasses.replace(stage, gm_p=2 * stage.gm_p))
    assert abs(planted.unity_hz / found["unity"] - 1) > UNITY_TOLERANCE
