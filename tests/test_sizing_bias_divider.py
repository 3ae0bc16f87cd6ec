"""The sizing study's bias unit, quiescent current and divider VOUT against ngspice operating points."""

import dataclasses
import json
from pathlib import Path
import re
import shutil

import pytest

import spice
from garprim import rppd
from design.ldo import bias, budgets, divider, kit, parts

SIZING = Path(__file__).resolve().parents[1] / "design" / "ldo" / "sizing.json"

VREF = 0.637
BIAS_CELL = ("MB1", "MB2", "MB3", "MB4", "MS1", "MS2", "MS3")

# The study copies the unit one to one through MB3 and MB4 and reads each
# device at a fixed drain voltage. In the cell MB4 sits at almost twice MB3's
# source-drain voltage, which at fast puts about 1 % more into MB1 and, through
# MB1's larger VGS, about 1 % more into R_B. Halving R_B more than doubles the unit.
UNIT_TOLERANCE = 0.03
# nearly all of the quiescent current is bias units
QUIESCENT_TOLERANCE = 0.03
# Both sides take the rppd from the kit's model; the study leaves out only
# the model's field and depletion terms, which are small at these voltages.
OHM_TOLERANCE = 0.001
DIVIDER_CURRENT_TOLERANCE = 0.01
VOUT_TOLERANCE_V = 0.5e-3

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


def bias_deck(condition, rb_length):
    """The beta multiplier and its start-up with a zero-volt meter in every drain and in R_B."""
    drawn = next(device for device in rppd.devices(bias.rb_params(rb_length)) if device.pins["P"] != device.pins["M"])
    lines = [f"* bias cell at {condition.name}\n", corner_lines(condition),
             f"Vin VIN 0 {condition.vin:.6g}\n", "Vss VSS 0 0\n"]
    for name in BIAS_CELL:
        drain, gate, source, body = parts.TERMINALS[name]
        lines.append(f"V{name} {drain} {drain}_{name} 0\n")
        lines.append(mos_line(name, (f"{drain}_{name}", gate, source, body)))
    lines.append("VRB RB RB_R 0\n")
    # R_B as garprim's schematic has it, head legs included
    lines.append(f"XRB RB_R VSS VSS rppd w={drawn.params['w']} l={drawn.params['l']} b={drawn.params['b']}\n")
    lines.append(".control\nset num_threads=1\nop\n")
    for name in BIAS_CELL + ("RB",):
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


@pytest.fixture(scope="module")
def fast_bias(study, tmp_path_factory):
    _, rb_length = study
    return simulate(tmp_path_factory.mktemp("bias"), "bias", bias_deck(kit.CONDITIONS["fast"], rb_length),
                    BIAS_CELL + ("RB", "rb_ohm", "supply"))


def divider_op(condition, folder):
    return simulate(folder, "divider", divider_deck(condition), ("vout", "current", "rf1", "rf2"))


# Bias unit at fast

def test_bias_unit_against_ngspice(study, fast_bias):
    found, _ = study
    figures = found["bias"]["fast"]
    unit = figures["unit_ua"] * 1e-6
    print(f"fast: unit {1e6 * unit:.4f} uA in the study, {1e6 * fast_bias['RB']:.4f} uA through R_B and "
          f"{1e6 * fast_bias['MB1']:.4f} uA in MB1 in ngspice; R_B {figures['rb_kohm']:.4f} kOhm and "
          f"{fast_bias['rb_ohm'] / 1e3:.4f} kOhm; start-up {figures['startup_pull_up_ua']:.4f} uA and "
          f"{1e6 * fast_bias['MS2']:.4f} uA")
    assert within(fast_bias["rb_ohm"], 1e3 * figures["rb_kohm"], OHM_TOLERANCE)
    assert within(fast_bias["RB"], unit, UNIT_TOLERANCE)
    assert within(fast_bias["MB1"], unit, UNIT_TOLERANCE)
    assert within(fast_bias["MS2"], 1e-6 * figures["startup_pull_up_ua"], UNIT_TOLERANCE)
    # the start-up injector is off once the cell runs
    assert fast_bias["MS1"] < 1e-3 * unit


def test_halved_rb_in_the_study_is_caught(study, fast_bias):
    fast = kit.CONDITIONS["fast"]
    _, rb_length = study
    planted = bias.core(fast, bias.rb_ohm(rb_length, fast) / 2).current
    assert not within(fast_bias["RB"], planted, UNIT_TOLERANCE)
    assert not within(fast_bias["MB1"], planted, UNIT_TOLERANCE)


# Quiescent current at fast

def units_from_vin():
    """Bias units of every device that draws from VIN, from the terminal table."""
    found = {}
    for name, (drain, _, source, _) in parts.TERMINALS.items():
        part = parts.find(name)
        top = source if part.device.polarity == "p" else drain
        if (top == "VIN" or name in UNDER_RCP) and name not in CLAMPS and part.units:
            found[name] = part.units
    return found


def test_units_from_vin_are_the_studys():
    assert set(units_from_vin()) == set(budgets.FROM_VIN)


def test_quiescent_against_ngspice(study, fast_bias, tmp_path):
    found, _ = study
    fast = kit.CONDITIONS["fast"]
    string = divider_op(fast, tmp_path)
    figures = found["bias"]["fast"]
    unit = 1e-6 * figures["unit_ua"]
    startup = 1e-6 * figures["startup_pull_up_ua"]
    study_divider = found["divider"]["conditions"]["fast"]["current_a"]

    # the committed figure is the bookkeeping of the committed parts
    figure = 1e-6 * found["quiescent_ua"]["fast"]
    assert budgets.quiescent(unit, startup, study_divider) == pytest.approx(figure, rel=1e-5)

    # the PMOS units from VIN copy MB3, which carries R_B's current
    simulated = sum(units_from_vin().values()) * fast_bias["RB"] + string["current"] + fast_bias["MS2"]
    print(f"fast: quiescent {1e6 * figure:.3f} uA in the study, {1e6 * simulated:.3f} uA from ngspice; "
          f"divider {1e6 * study_divider:.4f} uA and {1e6 * string['current']:.4f} uA; bias cell from VIN "
          f"{1e6 * (2 * unit + startup):.4f} uA and {1e6 * fast_bias['supply']:.4f} uA")
    assert within(string["current"], study_divider, DIVIDER_CURRENT_TOLERANCE)
    assert within(fast_bias["supply"], 2 * unit + startup, QUIESCENT_TOLERANCE)
    assert within(simulated, figure, QUIESCENT_TOLERANCE)


def test_quiescent_errors_are_caught(study, fast_bias, monkeypatch):
    found, _ = study
    figures = found["bias"]["fast"]
    unit, startup = 1e-6 * figures["unit_ua"], 1e-6 * figures["startup_pull_up_ua"]
    string = found["divider"]["conditions"]["fast"]["current_a"]
    simulated = sum(units_from_vin().values()) * fast_bias["RB"] + string + fast_bias["MS2"]

    assert not within(simulated, budgets.quiescent(unit / 2, startup, string), QUIESCENT_TOLERANCE)
    monkeypatch.setattr(budgets, "FROM_VIN", tuple(name for name in budgets.FROM_VIN if name != "MF2"))
    assert not within(simulated, budgets.quiescent(unit, startup, string), QUIESCENT_TOLERANCE)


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


def curves_table(rising=True, value="1e-6"):
    """A table for bias.core's three devices, ids first among each device's quantities."""
    rows = []
    for index in range(1, 6):
        ids = f"{index}e-7" if rising else f"{6 - index}e-7"
        block = [ids] + [value] * (len(kit.QUANTITIES) - 1)
        rows.append(" ".join(f"{0.1 * index:g} {word}" for word in block * 3))
    return "\n".join(rows) + "\n"


@pytest.mark.parametrize("tables, words", [
    ({}, "wrote no device curves"),
    ({"curves": "index vgs ids\n"}, "unreadable line"),
    ({"curves": "0.1 1e-6 0.1 2e-6\n"}, "does not hold"),
    ({"curves": curves_table(value="nan")}, "not a number"),
    ({"curves": curves_table(rising=False)}, "does not rise"),
])
def test_bias_on_garbled_ngspice_output_raises(monkeypatch, tables, words):
    monkeypatch.setattr(kit, "run", lambda deck, folder=None: ("", tables))
    with pytest.raises(kit.SimulationError, match=words):
        bias.core(kit.CONDITIONS["tt"], 12e3)
