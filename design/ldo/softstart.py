"""Soft start and VREF detector: the floor's ramp, the hold, and the detector's trip points."""

from dataclasses import dataclass

from design.ldo import kit, parts
from design.ldo.parts import find

VREF = 0.637
# Each threshold in V at tt: a reference that arrives 40 mV low, as the first paper's bandgaps
# did, must still trip with margin at every corner, and the hysteresis rides over noise
RISE_AT_TT = 0.45
FALL_AT_TT = 0.38


@dataclass
class Detector:
    rise: float
    fall: float
    vin_minimum: float      # below this the comparator can't resolve VREF and the hold stays
    tail_headroom: float
    gate_current_a: float   # what the comparator's input draws from the VREF port
    up: dict                # the detector's nets with VREF up
    hold: dict              # and with VREF at 0 V


@dataclass
class Ramp:
    current_a: float
    slope_v_per_s: float
    floor_top: float        # X's floor at release
    release_s: float        # until the floor passes the lowest X of every corner and load
    bottom: float           # VR at the end of the ramp
    clamp_vgs: float
    settled: dict           # the soft start's nets once the ramp is over
    hold: dict              # and while the hold is asserted
    leak_a: float           # MC1's current into X once the ramp is over, X at its lowest


def threshold_units(unit_a_tt, condition_tt, serpentine_ohm):
    """RTH1 and RTH2 in serpentine units for RISE_AT_TT and FALL_AT_TT at tt."""
    current = find("MB14").units * unit_a_tt

    def nearest(target_v, below_ohm):
        # a serpentine's bends make its resistance not quite proportional to its units, so search
        return min(range(1, 200), key=lambda units: abs(current * (below_ohm + serpentine_ohm(units, condition_tt))
                                                        - target_v))
    first = nearest(FALL_AT_TT, 0.0)
    return first, nearest(RISE_AT_TT, serpentine_ohm(first, condition_tt))


def detector(condition, unit_a, rth1_ohm, rth2_ohm, folder=None):
    current = find("MB14").units * unit_a
    rise, fall = current * (rth1_ohm + rth2_ohm), current * rth1_ohm
    side, tail = find("MD1").units * unit_a, find("MD5").units * unit_a
    points = kit.operate(condition, {
        "MD1": (find("MD1").device, 0.5, 0.0, side),
        "whole": (find("MD1").device, 0.5, 0.0, tail),
        "MD3": (find("MD3").device, None, 0.0, tail),
        "MD5": (find("MD5").device, 0.3, 0.0, tail),
    }, folder=folder)
    # the comparator resolves only while its tail has headroom above an input at the rising trip
    top = rise + points["MD1"]["vgs"]
    gate = sum(points["MD1"].get(name, 0.0) for name in ("igs", "igd", "igb"))
    # with VREF up MD2, on the lower gate, takes the whole tail and KD2 rises to its tail node
    shared = points["whole"]["vgs"]
    up = {"VREFS": VREF, "VTH": fall, "TH1": fall, "TD": fall + shared, "KD1": 0.05, "KD2": fall + shared,
          "UPB": 0.0, "HOLDB": condition.vin}
    hold = {"VREFS": 0.0, "VTH": rise, "TH1": fall, "TD": shared, "KD1": points["MD3"]["vgs"], "KD2": 0.0,
            "UPB": condition.vin, "HOLDB": 0.0}
    return Detector(rise, fall, top + points["MD5"]["vdss"], condition.vin - top - points["MD5"]["vdss"], gate,
                    up, hold)


SOFT_START = [part.name for part in parts.PARTS if part.block == "soft start"]
NETS = ("VR", "R1", "R2", "VH", "LH1", "LH2")


def states(condition, unit_a, x_level, folder=None):
    """Operating points of the soft start after the ramp and in the hold, with X held at x_level.

    NB comes from a diode of MB1's size fed by one ideal unit, standing in for the bias.
    """
    found = []
    for holdb in (condition.vin, 0.0):
        lines = [f"* soft start at {condition.name}\n", kit.library_lines(condition),
                 f"Vin VIN 0 {condition.vin:.6g}\n", f"Vx X 0 {x_level:.6g}\n", f"Vhold HOLDB 0 {holdb:.6g}\n",
                 f"Inb VIN NB {unit_a:.6g}\n", find("MB1").device.line("MB1", "NB", "NB", "0", "0")]
        for name in SOFT_START:
            drain, gate, source, bulk = ("0" if each == "VSS" else each for each in parts.TERMINALS[name])
            lines.append(find(name).device.line(name, drain, gate, source, bulk))
        lines.append(".control\nset num_threads=1\nop\n")
        for name in NETS:
            lines.append(f"let level = v({name})\necho \"{name} = $&level\"\n")
        # what MC1 sources into X leaves through Vx from its positive node, so i(Vx) counts it positive
        lines.append("let leak = i(Vx)\necho \"leak = $&leak\"\n.endc\n.end\n")
        log, _ = kit.run("".join(lines), folder)
        nodes = {name: kit.printed(log, name) for name in NETS}
        found.append((nodes, kit.printed(log, "leak")))
    return found


def ramp(condition, unit_a, nb, x_low, cap_f, x_condition=None, folder=None):
    """VR falls from VIN at MR1's current into C_R; the floor on X is VR less MC1's gate voltage.

    x_condition is the lowest X of this condition, where MC1 must be off once the ramp is over.
    """
    clamp_a = find("MC1").units * unit_a
    curves = kit.sweep(condition, {
        "MR1": (find("MR1").device, 0.6, 0.0),
        "MC1": (find("MC1").device, condition.vin - x_low, x_low),
        "top": (find("MC1").device, 0.4, condition.vin - 0.45),
    }, folder=folder)
    current = curves["MR1"].at_vgs(nb)["ids"]
    clamp = curves["MC1"].at_current(clamp_a)["vgs"]
    slope = current / cap_f
    # at release the clamp holds X against the mirror with VR at VIN
    top = condition.vin - curves["top"].at_current(clamp_a)["vgs"]
    release = (condition.vin - (x_low + clamp)) / slope
    (settled, leak), (hold, _) = states(condition, unit_a, x_low if x_condition is None else x_condition, folder)
    return Ramp(current, slope, top, release, settled["VR"], clamp, settled, hold, leak)
