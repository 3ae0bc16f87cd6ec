"""The soft start's settled ramp node in the study against a kit transient of the soft start released from its hold."""

import json
import re

import pytest

from design.ldo import kit, parts, softstart
from design.ldo.sizing import JSON_PATH

POINTS = ("fast_hot_high", "fast", "slow")
SETTLE_S = 1e-3
# the transient reaches its bottom from above within a fraction of a mV by 1 ms
TOLERANCE_V = 0.005


def committed():
    return json.loads(JSON_PATH.read_text())


def ramp_farad(found):
    """C_R at typ, from the committed value; the settled level does not depend on it."""
    row = next(row for row in found["sizes"]["passives"] if row["name"] == "C_R")
    match = re.fullmatch(r"(\S+) pF", row["value"])
    if not match:
        raise ValueError(f"sizing.json: C_R reads {row['value']!r}, not 'N pF'")
    return float(match[1]) * 1e-12


def lowest_x(found, name):
    return min(row["x_v"] for row in found["driver"][name])


def deck(found, name, devices=None):
    """The soft start from its hold (VR at VIN) with HOLDB rising at 1 us, X held at its lowest level."""
    condition = kit.CONDITIONS[name]
    vin = condition.vin
    lines = [f"* soft start released at {name}\n", kit.library_lines(condition), f"Vin VIN 0 {vin:.6g}\n",
             f"Vx X 0 {lowest_x(found, name):.6g}\n", f"Vhold HOLDB 0 pwl(0 0 1u 0 1.01u {vin:.6g})\n",
             f"Inb VIN NB {1e-6 * found['bias'][name]['unit_ua']:.6g}\n",
             parts.find("MB1").device.line("MB1", "NB", "NB", "0", "0"),
             f"Cr VR 0 {ramp_farad(found):.6g}\n"]
    for device in devices or softstart.SOFT_START:
        drain, gate, source, bulk = ("0" if each == "VSS" else each for each in parts.TERMINALS[device])
        lines.append(parts.find(device).device.line(device, drain, gate, source, bulk))
    lines.append(f".ic v(VR)={vin:.6g}\n.control\nset num_threads=1\n"
                 f"tran 0.2u {SETTLE_S:g} 0 1u uic\n"
                 "let level = v(VR)[length(v(VR)) - 1]\necho \"vr = $&level\"\n.endc\n.end\n")
    return "".join(lines)


def settled(found, name, folder, devices=None):
    log, _ = kit.run(deck(found, name, devices), folder)
    return kit.printed(log, "vr")


@pytest.mark.parametrize("name", POINTS)
def test_settled_ramp_node_against_a_transient(name, tmp_path):
    found = committed()
    study = found["soft_start"][name]["ramp_bottom_v"]
    level = settled(found, name, tmp_path)
    print(f"{name}: VR after the ramp {study:.4f} V in the study, {level:.4f} V at 1 ms in the transient")
    assert abs(level - study) <= TOLERANCE_V
    assert level >= kit.CONDITIONS[name].vin - 1.2


def test_ramp_without_its_bottom_falls_past_the_limit(tmp_path):
    # the soft start as it was before the bottom: the ramp sink drags VR down through its diodes
    found = committed()
    name = "fast_hot_high"
    old = [device for device in softstart.SOFT_START if device not in ("MR4", "MR5", "MR6", "MR7", "MR8")]
    level = settled(found, name, tmp_path, old)
    assert level < kit.CONDITIONS[name].vin - 1.2
    assert abs(level - found["soft_start"][name]["ramp_bottom_v"]) > TOLERANCE_V


def test_transient_without_its_level_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "run", lambda deck, folder=None: ("vr = nan\n", {}))
    with pytest.raises(kit.SimulationError, match="vr"):
        settled(committed(), "fast", tmp_path)
    monkeypatch.setattr(kit, "run", lambda deck, folder=None: ("", {}))
    with pytest.raises(kit.SimulationError, match="0 values of vr"):
        settled(committed(), "fast", tmp_path)


def test_clamp_current_counts_what_mc1_sources_into_x():
    # X held 0.26 V below the settled VR: MC1 conducts tens of uA into X, which must
    # read positive and far over the clamp_leak limit; X above VR reads almost nothing
    found = committed()
    name = "fast_hot_high"
    condition = kit.CONDITIONS[name]
    unit = 1e-6 * found["bias"][name]["unit_ua"]
    bottom = found["soft_start"][name]["ramp_bottom_v"]
    (_, low), _ = softstart.states(condition, unit, bottom - 0.26)
    (_, high), _ = softstart.states(condition, unit, bottom + 0.3)
    print(f"{name}: MC1 into X {1e9 * low:.1f} nA with X 0.26 V below VR, {1e9 * high:.4f} nA 0.3 V above")
    assert low > 1e-6
    assert abs(high) < 1e-9
