"""Super source follower from X to the pass gate G, from kit operating points of its own devices."""

from dataclasses import dataclass, field
import math

import numpy as np

from design.ldo import kit, loop, parts, passdevice
from design.ldo.parts import find

SLEW_STEP_V = 0.060         # the gate must move this far
SLEW_TIME_S = 30e-9         # in this long, by the sink alone
SATURATION_MARGIN = 0.05
X_STEP_V = 0.002

# The bias lines that the driver takes stand in for the bias block: PB from a
# diode fed by one ideal unit, and every reference the driver's gates need.
PB_DIODE = "MB3"
REFERENCES = ("MB5", "MB24", "MB25", "MB6", "MB22")
STAND_IN = {PB_DIODE: ("PB", "PB", "VIN", "VIN")}
NETS = ("X", "G", "D0", "D1", "D2", "VCF", "A", "BN3", "BR", "BY", "PB")


def devices():
    """The driver block's devices and the references of its bias lines, by name."""
    names = [part.name for part in parts.PARTS if part.block == "driver"]
    return [PB_DIODE, *REFERENCES, *names]


@dataclass
class Follower:
    load: float
    nodes: dict = field(default_factory=dict)
    points: dict = field(default_factory=dict)      # operating point of every device by name
    gate_c: float = 0.0                             # the pass gate and what the follower adds on G
    bandwidth_hz: float = 0.0                       # -3 dB of vG / vX with the pass gate
    peaking_db: float = 0.0
    gain: float = 0.0                               # vG / vX at low frequency
    sink_a: float = 0.0
    floor: float = 0.0                              # lowest G at which the sink stays saturated, with its margin
    vin_a: float = 0.0                              # what the driver and its references draw from VIN

    @property
    def gate_pole_hz(self):
        return self.bandwidth_hz

    @property
    def slew_s(self):
        """Time for the sink alone to move the whole gate capacitance by SLEW_STEP_V."""
        return self.gate_c * SLEW_STEP_V / self.sink_a

    def stamps(self):
        """(name, terminals, operating point) of every device, for the small-signal network."""
        return [(name, terminals(name), self.points[name]) for name in devices()]


def from_vin():
    """The driver's devices, references included, whose current comes straight from VIN."""
    return [name for name in devices() if name != PB_DIODE and terminals(name)[2] == "VIN"
            and find(name).device.polarity == "p"]


def net(name):
    return "0" if name == "VSS" else name


def terminals(name):
    return STAND_IN.get(name, parts.TERMINALS[name])


def device_lines():
    lines = []
    for name in devices():
        drain, gate, source, bulk = (net(node) for node in terminals(name))
        lines.append(find(name).device.line(name, drain, gate, source, bulk))
    return lines


def deck(condition, unit_a, fingers, vout, x_low, x_high, hold=False):
    """The driver with the kit's pass device, VOUT held, and X swept from x_low to x_high."""
    half = passdevice.WIRING_OHM / 2
    pass_device = passdevice.device(fingers)
    lines = [f"* gate driver at {condition.name}\n", kit.library_lines(condition),
             f"Vin VIN 0 {condition.vin:.6g}\n", f"Ipb PB 0 {find('MB3').units * unit_a:.6g}\n",
             "Vhold HOLDB 0 0\n" if hold else "Vhold HOLDB VIN 0\n", "Vx X 0 0.8\n", *device_lines(),
             f"Rsource VIN S {half:g}\n", pass_device.line("pass", "PD", "G", "S", "VIN"),
             f"Rdrain PD OUT {half:g}\n", f"Vout OUT 0 {vout:.6g}\n"]
    vectors = [f"v({name})" for name in NETS[1:]] + ["i(vout)"]
    for name in devices():
        instance = find(name).device.instance(name)
        vectors += [f"@{instance}[{quantity}]" for quantity in kit.QUANTITIES]
    lines.append(".control\nset num_threads=1\n"
                 f"save {' '.join(vectors)}\n"
                 f"dc Vx {x_low:.4f} {x_high:.4f} {X_STEP_V:g}\n"
                 f"wrdata driver.txt {' '.join(vectors)}\n"
                 ".endc\n.end\n")
    return "".join(lines), vectors


def sweep(condition, unit_a, fingers, vout, x_range=None, hold=False, folder=None):
    """Every net and device quantity of the driver over X, by default from 0.3 V to VIN."""
    low, high = x_range or (0.3, condition.vin)
    text, vectors = deck(condition, unit_a, fingers, vout, low, high, hold)
    _, tables = kit.run(text, folder)
    if "driver" not in tables:
        raise kit.SimulationError(f"ngspice wrote no driver sweep at {condition.name}")
    x, data = kit.read_table(tables["driver"], len(vectors))
    columns = {vector: data[:, index] for index, vector in enumerate(vectors)}
    return x, columns


def state(condition, unit_a, fingers, x_level, vout, hold=False, folder=None):
    """Every net of the driver with X held at x_level: the hold, or VOUT low with X at the amplifier's low end."""
    x, columns = sweep(condition, unit_a, fingers, vout, (x_level, x_level + X_STEP_V), hold, folder)
    nodes = {"X": float(x[0])}
    nodes.update({name: float(columns[f"v({name})"][0]) for name in NETS[1:]})
    return nodes


def at_load(condition, x, columns, load):
    """X, every net and every device's point where the pass device carries load."""
    current = columns["i(vout)"]
    if not current.min() < load < current.max():
        raise ValueError(f"the driver at {condition.name} carries {current.min() * 1e3:.3g} mA to "
                         f"{current.max() * 1e3:.3g} mA over its X sweep, not {load * 1e3:g} mA")
    order = np.argsort(current)
    level = float(np.interp(load, current[order], x[order]))
    nodes = {"X": level}
    nodes.update({name: float(np.interp(level, x, columns[f"v({name})"])) for name in NETS[1:]})
    points = {}
    for name in devices():
        instance = find(name).device.instance(name)
        point = {}
        for quantity in kit.QUANTITIES:
            value = float(np.interp(level, x, columns[f"@{instance}[{quantity}]"]))
            point[quantity] = value if quantity in kit.CHARGES else abs(value)
        points[name] = kit.complete(point)
    return nodes, points


def evaluate(condition, unit_a, table, fingers, vout, folder=None):
    """The follower at each pass-device operating point of table."""
    x, columns = sweep(condition, unit_a, fingers, vout, folder=folder)
    found = []
    for entry in table:
        nodes, points = at_load(condition, x, columns, entry.load)
        result = Follower(entry.load, nodes, points)
        result.gate_c = entry.cgg + gate_share(points)
        result.bandwidth_hz, result.peaking_db = bandwidth(result.stamps(), entry)
        result.gain = gain(result.stamps(), entry)
        result.sink_a = points["MF3"]["ids"]
        result.floor = points["MF3"]["vdss"] + SATURATION_MARGIN
        result.vin_a = sum(points[name]["ids"] for name in from_vin())
        found.append(result)
    return found


def gate_share(points):
    """Capacitance that the follower's own devices put on G: the drains and sources there."""
    total = 0.0
    for name in devices():
        drain, gate, source, _ = terminals(name)
        point = points[name]
        if drain == "G":
            total += point["cdrain"]
        if source == "G":
            total += point["cgs"] + point["cjs"]
        if gate == "G":
            total += point["cgg"]
    return total


def network(stamps, entry, s):
    """The follower's nets at s, X driven at 1 V and G loaded by the pass device's gate."""
    inner = [name for name in NETS if name != "X"]
    node = loop.Network(inner)
    node.set("X", 1.0)
    node.set("VIN", 0.0)
    node.set("HOLDB", 0.0)
    node.set("PD", 0.0)
    node.set("S", 0.0)
    for name, terminals, point in stamps:
        loop.stamp_mos(node, name, [net(each) for each in terminals], point, s)
    loop.stamp_mos(node, "pass", ("PD", "G", "S", "VIN"), entry.point, s)
    return node


def response(stamps, entry, hertz):
    return np.array([complex(network(stamps, entry, 2j * math.pi * each).solve()["G"]) for each in hertz])


def gain(stamps, entry):
    return float(abs(response(stamps, entry, [1.0])[0]))


def bandwidth(stamps, entry):
    """The -3 dB frequency of vG / vX in Hz, and its peaking over the low-frequency gain in dB."""
    hertz = np.logspace(5, 10, 251)
    magnitude = np.abs(response(stamps, entry, hertz))
    level = magnitude[0]
    below = np.nonzero(magnitude < level / math.sqrt(2))[0]
    if not len(below):
        raise ValueError("the follower's gain does not fall 3 dB below 10 GHz")
    index = below[0]
    share = (math.log(magnitude[index - 1]) - math.log(level / math.sqrt(2))) / (
        math.log(magnitude[index - 1]) - math.log(magnitude[index]))
    corner = hertz[index - 1] * (hertz[index] / hertz[index - 1]) ** share
    return float(corner), float(20 * math.log10(magnitude[:index].max() / level))
