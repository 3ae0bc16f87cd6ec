"""Folded-cascode error amplifier: nodes, gm, output resistance and parasitic poles at one condition."""

from dataclasses import dataclass, field

from design.ldo import kit, parts
from design.ldo.parts import find

VREF = 0.637


@dataclass
class Amplifier:
    condition: str
    unit_a: float
    nodes: dict = field(default_factory=dict)      # V
    points: dict = field(default_factory=dict)     # operating points by part name
    gm: float = 0.0                                # pair, S
    r_up: float = 0.0                              # X to VIN through the folding cascode, Ohm
    r_down: float = 0.0                            # X to VSS through the mirror, Ohm
    boost_p: float = 0.0
    boost_n: float = 0.0
    fold_pole_hz: float = 0.0
    mirror_pole_hz: float = 0.0
    x_capacitance: float = 0.0                     # devices at X, F
    headroom: dict = field(default_factory=dict)   # name: VDS less saturation voltage, V

    @property
    def r_x(self):
        return 1 / (1 / self.r_up + 1 / self.r_down)

    @property
    def current(self):
        """Current that the amplifier and its boosters draw from VIN, A."""
        units = 2 * find("MA6").units + find("MP5").units + find("MP1").units + find("MP2").units + find("MN2").units
        return units * self.unit_a


def amps(name, unit_a):
    return find(name).units * unit_a


def dc(condition, unit_a, x_level, rcp_ohm, folder=None):
    """Every node of the amplifier with X at x_level, iterated three times over the device curves."""
    vin = condition.vin
    nodes = {"T": 0.3, "P": 0.55, "F": vin - 0.2, "N": 0.24, "NG": 0.6, "VCN": 1.1, "VCI": 0.85,
             "VCP": vin - 0.9, "VCO": 0.85, "S": vin - 0.6, "TP": vin - 0.25, "BPG": vin - 0.9, "X": x_level}
    pair, branch = amps("MA1", unit_a), amps("MA8", unit_a)
    for _ in range(3):
        n = nodes
        entries = {
            "MA1": (find("MA1").device, n["P"] - n["T"], n["T"], pair),
            "MA3": (find("MA3").device, n["T"], 0.0, 2 * pair),
            "MA4": (find("MA4").device, n["F"] - n["P"], n["P"], pair),
            "MA6": (find("MA6").device, vin - n["F"], 0.0, pair + branch),
            "MA8": (find("MA8").device, n["F"] - n["NG"], vin - n["F"], branch),
            "MA9": (find("MA9").device, n["F"] - x_level, vin - n["F"], branch),
            "MA10": (find("MA10").device, n["N"], 0.0, branch),
            "MA12": (find("MA12").device, n["NG"] - n["N"], n["N"], branch),
            "MA13": (find("MA13").device, x_level - n["N"], n["N"], branch),
            "MB10": (find("MB10").device, None, n["N"], amps("MB10", unit_a)),
            "MB12": (find("MB12").device, None, vin - n["F"], amps("MB12", unit_a)),
            "MB13": (find("MB13").device, None, 0.0, amps("MB13", unit_a)),
            "MN1": (find("MN1").device, n["VCO"], 0.0, amps("MN1", unit_a)),
            "MN2": (find("MN2").device, vin - n["VCO"], 0.0, amps("MN2", unit_a)),
            "MP1": (find("MP1").device, vin - n["S"], n["S"], amps("MP1", unit_a)),
            "MP3": (find("MP3").device, n["TP"] - n["BPG"], 0.0, amps("MP3", unit_a)),
            "MP4": (find("MP4").device, n["TP"] - n["BPG"], 0.0, amps("MP4", unit_a)),
            "MP5": (find("MP5").device, vin - n["TP"], 0.0, amps("MP5", unit_a)),
            "MP6": (find("MP6").device, n["S"], 0.0, amps("MP6", unit_a)),
            "MP8": (find("MP8").device, None, 0.0, amps("MP8", unit_a)),
            "MP9": (find("MP9").device, n["BPG"], 0.0, amps("MP9", unit_a)),
        }
        points = kit.operate(condition, entries, folder=folder)
        p = points
        nodes = dict(nodes)
        nodes["T"] = VREF - p["MA1"]["vgs"]
        nodes["VCN"] = vin
        nodes["P"] = nodes["VCN"] - p["MA4"]["vgs"]
        nodes["VCI"] = p["MB13"]["vgs"] + p["MB10"]["vgs"]
        nodes["N"] = p["MN1"]["vgs"]
        nodes["NG"] = p["MA10"]["vgs"]
        nodes["VCP"] = vin - amps("MB12", unit_a) * rcp_ohm - p["MB12"]["vgs"]
        nodes["F"] = nodes["VCP"] + p["MA8"]["vgs"]
        nodes["VCO"] = nodes["N"] + p["MA13"]["vgs"]
        nodes["S"] = nodes["F"] - p["MP1"]["vgs"]
        nodes["TP"] = nodes["S"] + p["MP3"]["vgs"]
        nodes["BPG"] = nodes["F"] - p["MA9"]["vgs"]
    # MA12's source sits on VCI less its gate voltage; BN holds MA13's at N
    nodes["N1"] = nodes["VCI"] - p["MA12"]["vgs"]
    return nodes, points


def headroom(nodes, points, vin):
    """Drain-source voltage less saturation voltage of every device that must stay saturated."""
    n, p = nodes, points
    spans = {
        "MA1": n["P"] - n["T"], "MA3": n["T"], "MA4": n["F"] - n["P"], "MA6": vin - n["F"],
        "MA8": n["F"] - n["NG"], "MA9": n["F"] - n["X"], "MA10": n["N1"], "MA11": n["N"],
        "MA12": n["NG"] - n["N1"], "MA13": n["X"] - n["N"], "MP5": vin - n["TP"],
        "MN2": vin - n["VCO"], "MP4": n["TP"] - n["BPG"],
    }
    found = {}
    for name, span in spans.items():
        found[name] = span - p["MA10" if name == "MA11" else name]["vdss"]
    return found


def evaluate(condition, unit_a, x_level, rcp_ohm, folder=None):
    nodes, points = dc(condition, unit_a, x_level, rcp_ohm, folder)
    p = points
    result = Amplifier(condition.name, unit_a, nodes, points)
    result.gm = p["MA1"]["gm"]

    # booster gains at their own nodes
    result.boost_p = p["MP3"]["gm"] / (p["MP4"]["gds"] + p["MP9"]["gds"]) * p["MP1"]["gm"] / (
        p["MP1"]["gm"] + p["MP1"]["gmb"] + p["MP1"]["gds"] + p["MP6"]["gds"])
    result.boost_n = p["MN1"]["gm"] / (p["MN1"]["gds"] + p["MN2"]["gds"])

    # X's resistance: each cascode multiplies the resistance below it by its own gain, and by the booster's
    up = p["MA9"]
    result.r_up = (up["gm"] + up["gmb"]) * (1 + result.boost_p) / up["gds"] / (p["MA6"]["gds"] + p["MA4"]["gds"] / (
        1 + (p["MA4"]["gm"] + p["MA4"]["gmb"]) / p["MA1"]["gds"]))
    down = p["MA13"]
    result.r_down = (down["gm"] + down["gmb"]) * (1 + result.boost_n) / down["gds"] / p["MA10"]["gds"]

    # folding node at X's side: MA9's source, unboosted at these frequencies
    fold_c = p["MA6"]["cdrain"] + p["MA4"]["cdrain"] + p["MA9"]["cgs"] + p["MA9"]["cjs"] + p["MP1"]["cgg"]
    result.fold_pole_hz = (up["gm"] + up["gmb"]) / fold_c / (2 * 3.141592653589793)
    mirror_c = 2 * p["MA10"]["cgg"] + p["MA12"]["cdrain"] + p["MA8"]["cdrain"]
    result.mirror_pole_hz = p["MA10"]["gm"] / mirror_c / (2 * 3.141592653589793)
    result.x_capacitance = up["cdrain"] + down["cdrain"]
    result.headroom = headroom(nodes, points, condition.vin)
    return result
