"""Super source follower from X to the pass gate G: levels, poles, slew and gate floor."""

from dataclasses import dataclass, field
import math

import numpy as np

from design.ldo import kit
from design.ldo.parts import find

SLEW_STEP_V = 0.060         # the gate must move this far
SLEW_TIME_S = 30e-9         # in this long, by the sink alone
SATURATION_MARGIN = 0.05


@dataclass
class Follower:
    load: float
    nodes: dict = field(default_factory=dict)
    points: dict = field(default_factory=dict)
    gate_c: float = 0.0
    drain_c: float = 0.0
    poles_hz: tuple = ()
    damping: float = 0.0
    sink_a: float = 0.0
    slew_a: float = 0.0     # sink current that the slew rule asks for
    floor: float = 0.0      # lowest G at which the sink stays saturated, with its margin

    @property
    def gate_pole_hz(self):
        return min(self.poles_hz)

    @property
    def gain(self):
        """Low-frequency gain from X to G."""
        a11, b, c, d = node_terms(self.points)
        # vG / vX from the two node equations with vX driving MF1's gate
        return self.points["MF1"]["gm"] * (a11 - c) / (a11 * d - b * c)


def amps(name, unit_a):
    return find(name).units * unit_a


def node_terms(points):
    """Conductance terms of the node equations at D1 and G."""
    one, two = points["MF1"], points["MF2"]
    a11 = points["MF4"]["gds"] + one["gds"]
    b = one["gm"] + one["gmb"] + one["gds"]
    c = one["gds"] - two["gm"]
    d = b + two["gds"] + points["MF3"]["gds"]
    return a11, b, c, d


def poles(points, gate_c, drain_c):
    """The two natural frequencies of the follower loaded by gate_c, in Hz, and its damping."""
    a11, b, c, d = node_terms(points)
    roots = np.roots([drain_c * gate_c, a11 * gate_c + d * drain_c, a11 * d - b * c])
    natural = math.sqrt((a11 * d - b * c) / (drain_c * gate_c))
    damping = (a11 * gate_c + d * drain_c) / (2 * natural * drain_c * gate_c)
    return tuple(float(abs(root)) / (2 * math.pi) for root in roots), damping


def evaluate(condition, unit_a, pass_point, folder=None):
    """The follower holding G at pass_point.gate, with the pass device's gate capacitance."""
    vin = condition.vin
    gate = pass_point.gate
    first, sink = amps("MF1", unit_a), amps("MF3", unit_a)
    nodes = {"G": gate, "D1": vin - 0.5}
    for _ in range(2):
        entries = {
            "MF1": (find("MF1").device, nodes["D1"] - gate, gate, first),
            "MF2": (find("MF2").device, vin - gate, 0.0, sink - first),
            "MF3": (find("MF3").device, gate, 0.0, sink),
            "MF4": (find("MF4").device, vin - nodes["D1"], 0.0, first),
        }
        points = kit.operate(condition, entries, folder=folder)
        nodes["D1"] = vin - points["MF2"]["vgs"]
    nodes["X"] = gate + points["MF1"]["vgs"]
    result = Follower(pass_point.load, nodes, points)
    p = points
    result.gate_c = pass_point.cgg + p["MF2"]["cdrain"] + p["MF3"]["cdrain"] + p["MF1"]["cjs"]
    result.drain_c = p["MF2"]["cgg"] + p["MF1"]["cdrain"] + p["MF4"]["cdrain"]
    result.poles_hz, result.damping = poles(p, result.gate_c, result.drain_c)
    result.sink_a = sink
    result.slew_a = pass_point.cgg * SLEW_STEP_V / SLEW_TIME_S
    result.floor = p["MF3"]["vdss"] + SATURATION_MARGIN
    return result
