"""The sizing study's bias unit, quiescent current and divider VOUT against ngspice operating points."""

import dataclasses
import json
from pathlib import Path
import re
import shutil

import pytest

import spice
from garprim import rppd
from design.ldo import bias, budgets, divider, driver, kit, parts, spec
from design.ldo.study import FINGERS

SIZING = Path(__file__).resolve().parents[1] / "design" / "ldo" / "sizing.json"

VREF = 0.637
# the unit and its copy, both PMOS units and the start-up branch
METERED = ("MB1", "MB2", "MB3", "MB4", "MS1", "MS2")
# the core before its cascodes, as in git show HEAD~1:design/ldo/parts.py
UNCASCODED = {
    "MB1": ("NB", "NB", "VSS", "VSS"), "MB2": ("PB", "NB", "RB", "VSS"),
    "MB3": ("PB", "PB", "VIN", "VIN"), "MB4": ("NB", "PB", "VIN", "VIN"),
    "MS1": ("PB", "ST", "NB", "VSS"), "MS2": ("ST", "VSS", "VIN", "VIN"), "MS3": ("ST", "NB", "VSS", "VSS"),
}

# The study solves the same core netlist with R_B as a plain resistor of the
# rppd's resistance. Halving R_B more than doubles the unit.
UNIT_TOLERANCE = 0.03
# nearly all of the quiescent current is bias units
QUIESCENT_TOLERANCE = 0.03
# Both sides take the rppd from the kit's model; the study leaves out only
# the model's field and depletion terms, which are small at these voltages.
OHM_TOLERANCE = 0.001
DIVIDER_CURRENT_TOLERANCE = 0.01
VOUT_TOLERANCE_V = 0.5e-3
# The quiescent current at fast_hot_high with the unit 3 sigma high must stay
# under 250 uA, and the study puts it a few uA below that at VIN 1.6 V, so the
# unit may rise by no more than 1 % over the input range.
VIN_RISE_LIMIT = 0.01
LOW_VIN = 1.35
DRIVER_LOAD_MA = 40.0

# MB12's source hangs from VIN through R_CP, and MC1 clamps X only until the soft start ends
UNDER_RCP = ("MB12",)
CLAMPS = ("MC1",)


# Committed figures

def committed():
    found = json.loads(SIZING.read_text())
    rows = {row["name"]: row for row in found["sizes"]["passives"]}
    match = re.fullmatch(r"1 um by (\S+) um", rows["R_B"]["size"])
    if not match:
        raise ValueError(f"sizing.json: R_B reads {rows['R_B']['size']!r}, not '1 um by L um'")
    return found, float(match[1])


@pytest.fixture(scope="module")
def study():
    return committed()


def within(found, expected, tolerance):
    return found * expected > 0 and abs(found / expected - 1) <= tolerance


def low_end(condition):
    return dataclasses.replace(condition, name=f"{condition.name} at {LOW_VIN:g} V", vin=LOW_VIN)


# Decks

def corner_lines(condition):
    models = spice.models()
    return (f".lib {models / 'cornerMOSlv.lib'} mos_{condition.process}\n"
            f".lib {models / 'cornerMOShv.lib'} mos_{condition.process}\n"
            f".lib {models / 'cornerRES.lib'} res_{condition.passives}\n"
            f".temp {condition.temp:g}\n")


def mos_line(name, nets):
    device = parts.find(name).device
    return (f"X{name} {' '.join(nets)} {device.model} w={device.w * device.fingers:.6g}u l={device.l:.6g}u "
            f"ng={device.fingers}\n")


def bias_deck(condition, rb_length, terminals=None):
    """The beta multiplier and its start-up with a zero-volt meter in the drains that matter and in R_B."""
    if terminals is None:
        terminals = {name: parts.TERMINALS[name] for name in bias.CORE}
    drawn = next(device for device in rppd.devices(bias.rb_params(rb_length)) if device.pins["P"] != device.pins["M"])
    lines = [f"* bias core at {condition.name}\n", corner_lines(condition),
             f"Vin VIN 0 {condition.vin:.6g}\n", "Vss VSS 0 0\n"]
    for name, (drain, gate, source, body) in terminals.items():
        if name in METERED:
            lines.append(f"V{name} {drain} {drain}_{name} 0\n")
            drain = f"{drain}_{name}"
        lines.append(mos_line(name, (drain, gate, source, body)))
    lines.append("VRB RB RB_R 0\n")
    # R_B as garprim's schematic has it, head legs included
    lines.append(f"XRB RB_R VSS VSS rppd w={drawn.params['w']} l={drawn.params['l']} b={drawn.params['b']}\n")
    lines.append(".control\nset num_threads=1\nop\n")
    for name in METERED + ("RB",):
        # a vector named RB would hide the node's voltage
        lines.append(f"let amps_{name} = abs(i(v{name}))\necho \"{name} = $&amps_{name}\"\n")
    lines.append("let rb_ohm = v(RB) / i(VRB)\necho \"rb_ohm = $&rb_ohm\"\n"
                 "let supply = -i(Vin)\necho \"supply = $&supply\"\n.endc\n.end\n")
    return "".join(lines)


def divider_deck(condition, params=divider.DIVIDER):
    """The drawn string, segment by segment as its schematic has it, with FB held at VREF by feedback."""
    lines = [f"* output divider at {condition.name}\n",
             f".lib {spice.models() / 'cornerRES.lib'} res_{condition.passives}\n",
             f".temp {condition.temp:g}\n", "Vss VSS 0 0\n", f"Vref REF VSS {VREF}\n",
             "Eamp VSENSE VSS REF FB 1e9\n"]
    for device in rppd.devices(params):
        if device.pins["P"] == device.pins["M"]:
            continue
        size = device.params
        lines.append(f"X{device.name} {device.pins['P']} {device.pins['M']} {size['body']} rppd "
                     f"w={size['w']} l={size['l']} b={size['b']}\n")
    lines.append(".control\nset num_threads=1\nop\n"
                 "let vout = v(VSENSE)\necho \"vout = $&vout\"\n"
                 "let current = -i(Eamp)\necho \"current = $&current\"\n"
                 "let rf1 = (v(VSENSE) - v(FB)) / current\necho \"rf1 = $&rf1\"\n"
                 "let rf2 = v(FB) / current\necho \"rf2 = $&rf2\"\n.endc\n.end\n")
    return "".join(lines)


def simulate(folder, name, deck, wanted):
    code, log = spice.run(folder, name, deck)
    if spice.failed(code, log):
        raise RuntimeError(f"ngspice failed on {deck.splitlines()[0]!r}:\n{log[-2000:]}")
    found = {}
    for key in wanted:
        values = spice.printed(log, key)
        if len(values) != 1:
            raise RuntimeError(f"ngspice printed {len(values)} values of {key} where one was expected:\n{log[-2000:]}")
        found[key] = values[0]
    return found


def bias_op(condition, rb_length, folder, terminals=None):
    return simulate(folder, "bias", bias_deck(condition, rb_length, terminals), METERED + ("RB", "rb_ohm", "supply"))


@pytest.fixture(scope="module")
def kit_bias(study, tmp_path_factory):
    """The core at fast and at fast_hot_high, and at fast_hot_high with VIN at the low end."""
    _, rb_length = study
    hot = kit.CONDITIONS["fast_hot_high"]
    conditions = {"fast": kit.CONDITIONS["fast"], "fast_hot_high": hot, "fast_hot_high_low": low_end(hot)}
    return {name: bias_op(condition, rb_length, tmp_path_factory.mktemp("bias"))
            for name, condition in conditions.items()}


def divider_op(condition, folder):
    return simulate(folder, "divider", divider_deck(condition), ("vout", "current", "rf1", "rf2"))


# Bias unit at fast and at fast_hot_high

@pytest.mark.parametrize("name", ["fast", "fast_hot_high"])
def test_bias_unit_against_ngspice(study, kit_bias, name):
    found, _ = study
    figures = found["bias"][name]
    core = kit_bias[name]
    unit = figures["unit_ua"] * 1e-6
    print(f"{name}: unit {1e6 * unit:.4f} uA in the study, {1e6 * core['RB']:.4f} uA through R_B and "
          f"{1e6 * core['MB1']:.4f} uA in MB1 in ngspice; R_B {figures['rb_kohm']:.4f} kOhm and "
          f"{core['rb_ohm'] / 1e3:.4f} kOhm; start-up {figures['startup_pull_up_ua']:.4f} uA and "
          f"{1e6 * core['MS2']:.4f} uA")
    assert within(core["rb_ohm"], 1e3 * figures["rb_kohm"], OHM_TOLERANCE)
    assert within(core["RB"], unit, UNIT_TOLERANCE)
    assert within(core["MB1"], unit, UNIT_TOLERANCE)
    assert within(core["MS2"], 1e-6 * figures["startup_pull_up_ua"], UNIT_TOLERANCE)
    # the start-up injector is off once the core runs
    assert core["MS1"] < 1e-3 * unit


def test_halved_rb_in_the_study_is_caught(study, kit_bias):
    fast = kit.CONDITIONS["fast"]
    _, rb_length = study
    planted = bias.core(fast, bias.rb_ohm(rb_length, fast) / 2).current
    assert not within(kit_bias["fast"]["RB"], planted, UNIT_TOLERANCE)
    assert not within(kit_bias["fast"]["MB1"], planted, UNIT_TOLERANCE)


# Bias unit over the input range

def vin_rise(high, low):
    return high["RB"] / low["RB"] - 1


def test_unit_holds_over_vin_at_fast_hot_high(study, kit_bias):
    found, _ = study
    rise = vin_rise(kit_bias["fast_hot_high"], kit_bias["fast_hot_high_low"])
    limit = spec.bound(spec.load(), "quiescent", "max")
    figure = found["quiescent_mismatch_ua"]["fast_hot_high"]
    print(f"fast_hot_high: unit {1e6 * kit_bias['fast_hot_high_low']['RB']:.4f} uA at {LOW_VIN:g} V and "
          f"{1e6 * kit_bias['fast_hot_high']['RB']:.4f} uA at 1.6 V, a rise of {100 * rise:.3f} %; "
          f"quiescent with mismatch {figure:.3f} uA against {limit:g} uA")
    assert figure < limit
    assert rise < VIN_RISE_LIMIT


def test_uncascoded_core_rises_past_the_limit(study, tmp_path):
    _, rb_length = study
    hot = kit.CONDITIONS["fast_hot_high"]
    high = bias_op(hot, rb_length, tmp_path, UNCASCODED)
    low = bias_op(low_end(hot), rb_length, tmp_path, UNCASCODED)
    rise = vin_rise(high, low)
    print(f"fast_hot_high, uncascoded: unit {1e6 * low['RB']:.4f} uA at {LOW_VIN:g} V and "
          f"{1e6 * high['RB']:.4f} uA at 1.6 V, a rise of {100 * rise:.3f} %")
    assert min(low["RB"], high["RB"]) > 0.1 * bias.TARGET_A
    assert rise > VIN_RISE_LIMIT


# Quiescent current at fast_hot_high

def draws_from_vin(name):
    drain, _, source, _ = parts.TERMINALS[name]
    return (source if parts.find(name).device.polarity == "p" else drain) == "VIN"


def units_from_vin():
    """Bias units of every device that draws from VIN, from the terminal table."""
    return {name: parts.find(name).units for name in parts.TERMINALS
            if (draws_from_vin(name) or name in UNDER_RCP) and name not in CLAMPS and parts.find(name).units}


def driver_from_vin():
    """Devices of the driver's deck that draw from VIN; MB3 there is the core's, which feeds PB."""
    return [name for name in driver.devices() if name not in bias.CORE and draws_from_vin(name)]


def test_units_from_vin_are_the_studys():
    assert set(units_from_vin()) == set(budgets.FROM_VIN)
    assert set(driver_from_vin()) == set(driver.from_vin())


@pytest.fixture(scope="module")
def driver_draw(study, kit_bias):
    """What the driver draws from VIN at the study's X for 40 mA, and the load there, with the deck's unit."""
    found, _ = study
    hot = kit.CONDITIONS["fast_hot_high"]
    row = next(row for row in found["driver"]["fast_hot_high"] if row["load_ma"] == DRIVER_LOAD_MA)
    _, columns = driver.sweep(hot, kit_bias["fast_hot_high"]["RB"], FINGERS, found["divider"]["vout_v"],
                              (row["x_v"], row["x_v"] + driver.X_STEP_V))
    draw = sum(abs(columns[f"@{parts.find(name).device.instance(name)}[ids]"][0]) for name in driver_from_vin())
    return draw, abs(columns["i(vout)"][0])


def others_from_vin():
    return sum(units for name, units in units_from_vin().items() if name not in driver_from_vin())


def test_quiescent_against_ngspice(study, kit_bias, driver_draw, tmp_path):
    found, _ = study
    hot = kit.CONDITIONS["fast_hot_high"]
    core = kit_bias["fast_hot_high"]
    string = divider_op(hot, tmp_path)
    figures = found["bias"]["fast_hot_high"]
    unit = 1e-6 * figures["unit_ua"]
    startup = 1e-6 * figures["startup_pull_up_ua"]
    study_divider = found["divider"]["conditions"]["fast_hot_high"]["current_a"]
    figure = 1e-6 * found["quiescent_ua"]["fast_hot_high"]

    # the committed figure is the bookkeeping of the committed parts, the driver's draw at each load
    x, columns = driver.sweep(hot, unit, FINGERS, found["divider"]["vout_v"])
    drawn = []
    for row in found["driver"]["fast_hot_high"]:
        _, points = driver.at_load(hot, x, columns, 1e-3 * row["load_ma"])
        drawn.append(sum(points[name]["ids"] for name in driver.from_vin()))
    bookkeeping = max(budgets.quiescent(unit, startup, study_divider, draw, driver.from_vin()) for draw in drawn)
    assert bookkeeping == pytest.approx(figure, rel=1e-5)

    # the PMOS units from VIN copy MB3, which carries R_B's current
    draw, load = driver_draw
    simulated = others_from_vin() * core["RB"] + string["current"] + core["MS2"] + draw
    core_units = sum(units for name, units in units_from_vin().items() if name in bias.CORE)
    print(f"fast_hot_high: quiescent {1e6 * figure:.3f} uA in the study, {1e6 * simulated:.3f} uA from ngspice; "
          f"divider {1e6 * study_divider:.4f} uA and {1e6 * string['current']:.4f} uA; driver from VIN "
          f"{1e6 * max(drawn):.3f} uA and {1e6 * draw:.3f} uA at {1e3 * load:.3f} mA; core from VIN "
          f"{1e6 * (core_units * unit + startup):.4f} uA and {1e6 * core['supply']:.4f} uA")
    assert within(string["current"], study_divider, DIVIDER_CURRENT_TOLERANCE)
    assert within(core["supply"], core_units * unit + startup, QUIESCENT_TOLERANCE)
    assert within(simulated, figure, QUIESCENT_TOLERANCE)


def test_quiescent_errors_are_caught(study, kit_bias, driver_draw, monkeypatch):
    found, _ = study
    figures = found["bias"]["fast_hot_high"]
    unit, startup = 1e-6 * figures["unit_ua"], 1e-6 * figures["startup_pull_up_ua"]
    string = found["divider"]["conditions"]["fast_hot_high"]["current_a"]
    core = kit_bias["fast_hot_high"]
    draw, _ = driver_draw
    simulated = others_from_vin() * core["RB"] + string + core["MS2"] + draw

    assert not within(simulated, budgets.quiescent(unit / 2, startup, string, draw, driver.from_vin()),
                      QUIESCENT_TOLERANCE)
    monkeypatch.setattr(budgets, "FROM_VIN", tuple(name for name in budgets.FROM_VIN if name != "MA6"))
    assert not within(simulated, budgets.quiescent(unit, startup, string, draw, driver.from_vin()),
                      QUIESCENT_TOLERANCE)


# Divider VOUT at tt

def test_divider_vout_against_ngspice(study, tmp_path):
    found, _ = study
    figures = found["divider"]["conditions"]["tt"]
    string = divider_op(kit.CONDITIONS["tt"], tmp_path)
    print(f"tt: VOUT {figures['vout_v']:.6f} V in the study, {string['vout']:.6f} V in ngspice; "
          f"RF1 {figures['rf1_ohm'] / 1e3:.3f} and {string['rf1'] / 1e3:.3f} kOhm, "
          f"RF2 {figures['rf2_ohm'] / 1e3:.3f} and {string['rf2'] / 1e3:.3f} kOhm")
    assert abs(string["vout"] - figures["vout_v"]) <= VOUT_TOLERANCE_V
    assert within(string["rf1"], figures["rf1_ohm"], OHM_TOLERANCE)
    assert within(string["rf2"], figures["rf2_ohm"], OHM_TOLERANCE)


def test_divider_errors_are_caught(study, tmp_path):
    found, _ = study
    tt = kit.CONDITIONS["tt"]
    figures = found["divider"]["conditions"]["tt"]
    simulated = divider_op(tt, tmp_path)["vout"]

    swapped = divider.vout(figures["rf2_ohm"], figures["rf1_ohm"])
    assert abs(simulated - swapped) > VOUT_TOLERANCE_V
    segments = list(divider.DIVIDER.segments)
    segments[0] -= 1
    short = divider.resistances(tt, dataclasses.replace(divider.DIVIDER, segments=tuple(segments)))
    assert abs(simulated - divider.vout(*short)) > VOUT_TOLERANCE_V


# Missing and garbled models and runs

NOKIT_PROCESS = kit.Condition("nokit", "nokit", "typ", 1.5, 27.0)
NOKIT_PASSIVES = kit.Condition("nokit", "tt", "nokit", 1.5, 27.0)


def test_deck_with_a_dropped_line_raises(tmp_path):
    deck = re.sub(r"(?m)^XR1 .*$", "RR1 VSENSE J1", divider_deck(kit.CONDITIONS["tt"]), count=1)
    with pytest.raises(RuntimeError, match="ignored"):
        simulate(tmp_path, "divider", deck, ("vout",))


def test_bias_at_an_unknown_process_raises():
    with pytest.raises(kit.SimulationError, match="mos_nokit"):
        bias.core(NOKIT_PROCESS, 12e3)


def test_resistors_at_an_unknown_passives_corner_raise():
    with pytest.raises(ValueError, match="res_nokit"):
        bias.rb_ohm(47.815, NOKIT_PASSIVES)
    with pytest.raises(ValueError, match="res_nokit"):
        divider.resistances(NOKIT_PASSIVES)


def test_bias_without_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(kit.SimulationError, match="not on PATH"):
        bias.core(kit.CONDITIONS["tt"], 12e3)


def garbled_kit(tmp_path, name, change):
    """A copy of the kit's resistor files with one of them changed; change None removes it."""
    source = kit.models()
    folder = tmp_path / kit.KIT / "libs.tech" / "ngspice" / "models"
    folder.mkdir(parents=True)
    for each in ("resistors_mod.lib", "cornerRES.lib"):
        if each != name:
            shutil.copy(source / each, folder / each)
        elif change is not None:
            (folder / each).write_text(change((source / each).read_text()))
    return folder


def after(marker, old, new):
    """A change of the first old after marker into new."""
    def change(text):
        head, rest = text.split(marker, 1)
        return head + marker + rest.replace(old, new, 1)
    return change


@pytest.mark.parametrize("name, change, error, words", [
    ("resistors_mod.lib", None, FileNotFoundError, "resistors_mod.lib is missing"),
    ("resistors_mod.lib", lambda text: text.replace(".subckt rppd ", ".subckt rppx ", 1), ValueError,
     "no rppd subcircuit"),
    ("resistors_mod.lib", after(".subckt rppd ", "+kappa=", "+kapa="), ValueError, "no kappa"),
    ("resistors_mod.lib", after(".subckt rppd ", "rzspec=35e-6", "rzspec=thirtyfive"), ValueError, "no rzspec"),
    ("cornerRES.lib", None, FileNotFoundError, "cornerRES.lib is missing"),
    ("cornerRES.lib", lambda text: text.replace(".LIB res_typ\n", ".LIB res_other\n", 1), ValueError,
     "no section res_typ"),
    ("cornerRES.lib", after(".LIB res_typ\n", "rsh_rppd ", "rsh_other "), ValueError, "no rsh_rppd"),
])
def test_garbled_resistor_model_raises(tmp_path, monkeypatch, name, change, error, words):
    garbled_kit(tmp_path, name, change)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    tt = kit.CONDITIONS["tt"]
    with pytest.raises(error, match=words):
        divider.resistances(tt)
    with pytest.raises(error, match=words):
        bias.rb_ohm(47.815, tt)


def core_log(**changes):
    """The lines that bias.core reads from its run, a running core at tt; a change to None leaves one out."""
    values = {name: 0.5 for name in (*bias.NODESET, *bias.FROM_VIN)}
    values |= {name: 0.1 for name in bias.SATURATED} | {f"{name}_vdss": 0.05 for name in bias.SATURATED}
    values |= {"unit": bias.TARGET_A, "gm": 1e-4} | changes
    return "".join(f"{name} = {value}\n" for name, value in values.items() if value is not None)


def test_bias_reads_its_printed_values(monkeypatch):
    monkeypatch.setattr(kit, "run", lambda deck, folder=None: (core_log(), {}))
    point = bias.core(kit.CONDITIONS["tt"], 12e3)
    assert point.current == bias.TARGET_A
    assert point.gm_n == 1e-4


@pytest.mark.parametrize("changes, words", [
    ({"unit": None}, "printed 0 values of unit"),
    ({"NB": "0.2x"}, "NB = '0.2x', which is not a number"),
    ({"unit": 0.09 * bias.TARGET_A}, "settled off"),
])
def test_bias_on_garbled_ngspice_output_raises(monkeypatch, changes, words):
    monkeypatch.setattr(kit, "run", lambda deck, folder=None: (core_log(**changes), {}))
    with pytest.raises(kit.SimulationError, match=words):
        bias.core(kit.CONDITIONS["tt"], 12e3)
