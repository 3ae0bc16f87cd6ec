"""Constant-gm bias: the beta multiplier's current, its nodes and its start-up branch."""

from dataclasses import dataclass, field

from garprim import rppd

from design.ldo import divider, kit, parts

TARGET_A = parts.BIAS_UA * 1e-6
RB_WIDTH = 1.0


@dataclass
class Point:
    current: float      # one bias unit, A
    nb: float           # gate of the NMOS units
    pb: float           # gate of the PMOS units
    rb_ohm: float
    vdss_n: float
    vdss_p: float
    gm_n: float = 0.0  # MB1's transconductance
    nodes: dict = field(default_factory=dict)
    headroom: dict = field(default_factory=dict)    # drain-source voltage less saturation voltage


# The beta multiplier with its cascodes and start-up branch; the unit copies
# (MB5, MB9 to MB13) belong to the blocks they feed.
CORE = ("MB1", "MB2", "MB3", "MB4", "MB15", "MB16", "MB17", "MB18", "MB19", "MB20", "MB21",
        "MS1", "MS2", "MS3", "MS4", "MS5")
# levels of the running state at tt, so the operating point does not settle with the core off
NODESET = {"NB": 0.24, "NC": 0.52, "N2B": 0.2, "RB": 0.06, "ST": 0.02, "SX": 0.01, "PX": 0.05}
FROM_VIN = {"PB": 0.75, "P3": 0.2, "P4": 0.2, "PC": 1.15}
SATURATED = ("MB1", "MB2", "MB3", "MB4", "MB15", "MB16", "MB17", "MB18", "MB19", "MB20")


def rb_params(length):
    """R_B as garprim's rppd string draws it: one unit of length um."""
    return rppd.Params(w=RB_WIDTH, l=length, segments=(1,), taps=(("A", 0), ("B", 1)))


def rb_ohm(length, condition):
    return divider.segment_ohm(1, condition, rb_params(length))


def net(name):
    return "0" if name == "VSS" else name


def core(condition, resistance, folder=None):
    """The beta multiplier's unit, its nodes and every core device's headroom at one condition.

    R_B is taken as a plain resistor of the kit rppd's resistance at the condition.
    """
    vin = condition.vin
    lines = [f"* bias core at {condition.name}\n", kit.library_lines(condition), f"Vin VIN 0 {vin:.6g}\n",
             f"Rb RB 0 {resistance:.6g}\n"]
    for name in CORE:
        drain, gate, source, bulk = (net(each) for each in parts.TERMINALS[name])
        lines.append(parts.find(name).device.line(name, drain, gate, source, bulk))
    levels = dict(NODESET) | {name: vin - drop for name, drop in FROM_VIN.items()}
    lines.append(".nodeset " + " ".join(f"v({name})={value:.4g}" for name, value in levels.items()) + "\n")
    lines.append(".control\nset num_threads=1\nop\n")
    for name in levels:
        lines.append(f"let level = v({name})\necho \"{name} = $&level\"\n")
    lines.append("let unit = v(RB) / " + f"{resistance:.6g}" + "\necho \"unit = $&unit\"\n")
    for name in SATURATED:
        instance = parts.find(name).device.instance(name)
        lines.append(f"let spare = abs(@{instance}[vds]) - abs(@{instance}[vdss])\necho \"{name} = $&spare\"\n")
        lines.append(f"let level = abs(@{instance}[vdss])\necho \"{name}_vdss = $&level\"\n")
    lines.append(f"let level = @{parts.find('MB1').device.instance('MB1')}[gm]\necho \"gm = $&level\"\n")
    lines.append(".endc\n.end\n")
    log, _ = kit.run("".join(lines), folder)
    nodes = {name: kit.printed(log, name) for name in levels}
    nodes.update({"VIN": vin, "VSS": 0.0})
    current = kit.printed(log, "unit")
    if current <= 0.1 * TARGET_A:
        raise kit.SimulationError(f"the bias core at {condition.name} settled off, with {current:.3g} A")
    headroom = {name: kit.printed(log, name) for name in SATURATED}
    return Point(current, nodes["NB"], nodes["PB"], resistance, kit.printed(log, "MB1_vdss"),
                 kit.printed(log, "MB3_vdss"), kit.printed(log, "gm"), nodes, headroom)


def size_rb(condition):
    """R_B's length in um for one bias unit at tt, on the layout grid."""
    # the current falls about as 1 / R_B, so a few scaled steps settle it
    length = 40.0
    for _ in range(6):
        found = core(condition, rb_ohm(length, condition)).current
        length = length * found / TARGET_A
    return round(round(length / 0.005) * 0.005, 3)


def startup(condition, point, folder=None):
    """Currents of the start-up branch with the bias running.

    MS2 pulls ST towards VIN from its gate at VSS; MS3, at NB, must sink it
    with ST near VSS so that MS1 (gate ST, source NB) stays off.
    """
    ms1, ms2, ms3 = (parts.find(name).device for name in ("MS1", "MS2", "MS3"))
    curves = kit.sweep(condition, {"ms2": (ms2, condition.vin - 0.05, 0.0),
                                   "ms3": (ms3, 0.05, 0.0),
                                   "ms1": (ms1, point.pb - point.nodes["NC"], point.nodes["NC"])}, vgs_max=1.7, step=0.005,
                       folder=folder)
    pull_up = curves["ms2"].at_vgs(condition.vin)["ids"]
    release = curves["ms3"].at_vgs(point.nb)["ids"]
    # ST settles where MS3's triode current equals MS2's; 50 mV is an upper bound when release > pull_up
    injector = curves["ms1"].values["ids"][0]
    return {"pull_up_a": pull_up, "release_a": release, "injector_off_a": float(injector)}
