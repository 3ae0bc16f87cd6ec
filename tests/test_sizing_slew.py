"""The sizing study's slew estimate against a kit transient of its own driver netlist."""

import json
from pathlib import Path
import re

import numpy as np
import pytest

from design.ldo import bias, divider, driver, kit, passdevice
from design.ldo.parts import find

SIZING = Path(__file__).resolve().parents[1] / "design" / "ldo" / "sizing.json"

POINT = ("slow", 0.1)
X_STEP_V = 0.3
STEP_START_S = 2e-9
STEP_RISE_S = 1e-9
STOP_S = 100e-9

# The estimate holds the sink at its DC current and the gate capacitance at
# its DC point. In the transient the 1 ns ramp of X and MF2's release add
# about a nanosecond, while BN3 rises once X has cut MF11 off and the sink
# grows by a few percent. Over every corner and both load ends the estimate
# reads 0.96 to 1.08 of the transient, and about 1.05 at slow, 100 mA. A sink at half or
# twice its current is off by a factor of two, and a gate capacitance without
# its overlaps reads about 18 % short, so each falls outside.
RATIO_LOW = 0.95
RATIO_HIGH = 1.15


# Committed sizes

def committed():
    found = json.loads(SIZING.read_text())
    rows = {row["name"]: row for row in found["sizes"]["passives"]}
    match = re.fullmatch(r"1 um by (\S+) um", rows["R_B"]["size"])
    if not match:
        raise ValueError(f"sizing.json: R_B reads {rows['R_B']['size']!r}, not '1 um by L um'")
    upper, lower = divider.halves()
    return float(match[1]), found["pass"]["fingers"], divider.vout(sum(upper), sum(lower))


# Study and bench

def study_point(condition, load):
    """The bias unit and the study's follower and pass device point at one load."""
    rb_length, fingers, vout = committed()
    unit = bias.core(condition, bias.rb_ohm(rb_length, condition)).current
    table = passdevice.table(condition, fingers, vout)
    index = [round(entry.load, 6) for entry in table].index(load)
    follower = driver.evaluate(condition, unit, table, fingers, vout)[index]
    return unit, fingers, vout, follower, table[index]


def step_deck(condition, unit, fingers, vout, follower):
    """The study's driver netlist and pass device, VOUT held, X stepped down from the study's level."""
    half = passdevice.WIRING_OHM / 2
    x = follower.nodes["X"]
    start, end = STEP_START_S * 1e9, (STEP_START_S + STEP_RISE_S) * 1e9
    levels = " ".join(f"v({name})={value:.6g}" for name, value in follower.nodes.items() if name != "X")
    lines = [f"* driver slew at {condition.name}, {follower.load * 1e3:g} mA\n", kit.library_lines(condition),
             f"Vin VIN 0 {condition.vin:.6g}\n", f"Ipb PB 0 {find(driver.PB_DIODE).units * unit:.6g}\n",
             "Vhold HOLDB VIN 0\n",
             f"Vx X 0 pwl(0 {x:.6g} {start:g}n {x:.6g} {end:g}n {x - X_STEP_V:.6g})\n",
             *driver.device_lines(),
             f"Rsource VIN S {half:g}\n", passdevice.device(fingers).line("pass", "PD", "G", "S", "VIN"),
             f"Rdrain PD OUT {half:g}\n", f"Vout OUT 0 {vout:.6g}\n",
             f".nodeset {levels}\n",
             ".options method=gear\n",
             ".control\nset num_threads=1\n",
             f"tran 0.05n {STOP_S * 1e9:g}n 0 0.2n\n",
             "wrdata slew.txt v(G)\n.endc\n.end\n"]
    return "".join(lines)


def fall(deck, folder=None):
    """G at the start and the time from the step until G has fallen SLEW_STEP_V, s."""
    _, tables = kit.run(deck, folder)
    if "slew" not in tables:
        raise kit.SimulationError("ngspice wrote no slew table")
    time, data = kit.read_table(tables["slew"], 1)
    gate = data[:, 0]
    target = gate[0] - driver.SLEW_STEP_V
    below = np.nonzero(gate <= target)[0]
    if not len(below) or below[0] == 0:
        raise kit.SimulationError(f"G never fell {driver.SLEW_STEP_V * 1e3:g} mV in the slew run")
    index = below[0]
    crossing = np.interp(target, [gate[index], gate[index - 1]], [time[index], time[index - 1]])
    return float(gate[0]), float(crossing - STEP_START_S)


def overlaps_on_gate(follower, entry):
    """The overlap capacitances in the study's gate capacitance: the pass gate's and those of the devices on G."""
    total = entry.point["cgsol"] + entry.point["cgdol"]
    for name in driver.devices():
        drain, _, source, _ = driver.terminals(name)
        if drain == "G":
            total += follower.points[name]["cgdol"]
        if source == "G":
            total += follower.points[name]["cgsol"]
    return total


def within(estimate, measured):
    return RATIO_LOW <= estimate / measured <= RATIO_HIGH


@pytest.fixture(scope="module")
def slew_run(tmp_path_factory):
    name, load = POINT
    condition = kit.CONDITIONS[name]
    unit, fingers, vout, follower, entry = study_point(condition, load)
    deck = step_deck(condition, unit, fingers, vout, follower)
    gate, seconds = fall(deck, tmp_path_factory.mktemp("slew"))
    return follower, entry, gate, seconds


# Comparisons

def test_slew_against_kit_transient(slew_run):
    follower, _, gate, seconds = slew_run
    name, load = POINT
    seen = (f"{name}, {load * 1e3:g} mA: G {follower.nodes['G']:.4f} V in the study, {gate:.4f} V in ngspice; "
            f"60 mV in {follower.slew_s * 1e9:.2f} ns in the study, {seconds * 1e9:.2f} ns in ngspice")
    print(seen)
    # the transient starts from the study's own operating point
    assert gate == pytest.approx(follower.nodes["G"], abs=2e-3), seen
    assert within(follower.slew_s, seconds), seen


def test_planted_errors_fall_outside(slew_run):
    follower, entry, _, seconds = slew_run
    step = driver.SLEW_STEP_V
    assert not within(follower.gate_c * step / (follower.sink_a / 2), seconds)
    assert not within(follower.gate_c * step / (2 * follower.sink_a), seconds)
    bare = follower.gate_c - overlaps_on_gate(follower, entry)
    assert not within(bare * step / follower.sink_a, seconds)


# Missing and garbled runs

def slow_deck():
    """A step deck on made-up levels; the cases below never reach a real operating point."""
    follower = driver.Follower(0.1, nodes={"X": 0.5, "G": 0.2})
    return step_deck(kit.CONDITIONS["slow"], 5e-6, 2000, 1.2, follower)


def wave(levels):
    return "".join(f"{0.5e-9 * index:g} {level:g}\n" for index, level in enumerate(levels))


@pytest.mark.parametrize("tables, words", [
    ({}, "wrote no slew table"),
    ({"slew": " time v(g)\n0 0.2\n"}, "unreadable line"),
    ({"slew": "0 0.2 1e-9\n"}, "does not hold"),
    ({"slew": wave([0.2, 0.2, float("nan")])}, "not a number"),
    ({"slew": wave([0.2, 0.19, 0.17, 0.16])}, "never fell"),
])
def test_slew_on_garbled_ngspice_output_raises(monkeypatch, tables, words):
    monkeypatch.setattr(kit, "run", lambda deck, folder=None: ("", tables))
    with pytest.raises(kit.SimulationError, match=words):
        fall(slow_deck())


def test_slew_deck_with_a_dropped_line_raises(tmp_path):
    deck = re.sub(r"(?m)^XMF3 .*$", "XMF3 G BN3 0 0 sg13_hv_nmos w=", slow_deck(), count=1)
    with pytest.raises(kit.SimulationError, match="failed"):
        fall(deck, tmp_path)
