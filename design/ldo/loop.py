"""Small-signal model of the regulator: loop gain, phase margin, PSRR and the amplifier's response."""

from dataclasses import dataclass
import math

import numpy as np

LOAD_C = 100e-9
# the driver's nets, each an unknown of the network
INNER = ("G", "D0", "D1", "D2", "VCF", "A", "BN3", "BR", "BY", "PB")
LOAD_ESR = 0.01
BOND_H = 1e-9               # bond wire in series with the load capacitor
ESL_H = 0.5e-9              # the capacitor's own inductance
SWEEP_HZ = (1e3, 1e9)
MIN_GATE_OHM = 1e-3
POINTS_PER_DECADE = 200


class Network:
    """Nodal admittances at one complex frequency; ground is "0" and known nodes are given values."""

    def __init__(self, unknown):
        self.index = {name: position for position, name in enumerate(unknown)}
        self.known = {}
        self.pending = []

    def set(self, node, value):
        self.known[node] = value

    def add(self, node):
        """One more unknown node, such as a device's inner gate."""
        self.index.setdefault(node, len(self.index))

    def admittance(self, a, b, y):
        self.pending.append(("y", a, b, y))

    def transconductance(self, out_from, out_to, plus, minus, g):
        """Current g (v(plus) - v(minus)) leaves node out_from and enters node out_to."""
        self.pending.append(("g", out_from, out_to, plus, minus, g))

    def _stamp(self, row, column, value):
        if row in self.index:
            if column in self.index:
                self.matrix[self.index[row], self.index[column]] += value
            elif column != "0":
                self.right[self.index[row]] -= value * self.known[column]

    def assembled(self):
        """The nodal matrix of the unknown nodes."""
        self._fill()
        return self.matrix.copy()

    def _fill(self):
        size = len(self.index)
        self.matrix = np.zeros((size, size), dtype=complex)
        self.right = np.zeros(size, dtype=complex)
        for item in self.pending:
            if item[0] == "y":
                _, a, b, y = item
                self._stamp(a, a, y)
                self._stamp(b, b, y)
                self._stamp(a, b, -y)
                self._stamp(b, a, -y)
            else:
                _, out_from, out_to, plus, minus, g = item
                self._stamp(out_from, plus, g)
                self._stamp(out_from, minus, -g)
                self._stamp(out_to, plus, -g)
                self._stamp(out_to, minus, g)

    def solve(self):
        self._fill()
        values = np.linalg.solve(self.matrix, self.right)
        found = dict(self.known)
        found.update({name: values[position] for name, position in self.index.items()})
        found["0"] = 0
        return found


def stamp_mos(net, name, terminals, point, s):
    """One MOS device's small-signal model between its drain, gate, source and bulk nets.

    gm, gmb and gds are PSP's magnitudes; a PMOS has the same stamp with its
    terminals as they are, because every current and charge turns sign with
    its voltages.
    """
    drain, outer, source, bulk = terminals
    # PSP's gate resistance stands between the gate net and the channel
    gate = f"{outer}.{name}"
    net.add(gate)
    net.admittance(outer, gate, 1 / max(point["rg"], MIN_GATE_OHM))
    net.transconductance(drain, source, gate, source, point["gm"])
    net.transconductance(drain, source, bulk, source, point["gmb"])
    net.admittance(drain, source, point["gds"])
    # charge currents into each terminal from the whole capacitance matrix, which is not symmetric
    nodes = {"d": drain, "g": gate, "s": source, "b": bulk}
    for (one, other), farad in point["charges"].items():
        net.transconductance(nodes[one], "0", nodes[other], "0", s * farad)


@dataclass
class Stage:
    """Small-signal values of one operating point (corner and load), all in S, F and Ohm."""
    gm_ea: float
    fold_pole_hz: float
    mirror_pole_hz: float
    r_up: float
    r_down: float
    x_c: float
    r_s: float
    c_c: float
    rs_c: float             # rppd body capacitance of R_S, half at each end
    follower: list          # (name, terminals, operating point) of every device of the driver
    wiring_c: float         # on each of the driver's inner nets
    pass_point: dict        # the pass device's operating point, for its whole stamp
    wiring: float
    rf1: float
    rf2: float
    fb_c: float
    ff_c: float = 0.0       # feedforward capacitor across RF1
    load_h: float = 0.0     # bond wire and ESL in series with the load capacitor


def amplifier_gain(stage, s):
    """Transfer of the pair's current through the folding node and the mirror's pole and zero."""
    fold = 1 / (1 + s / (2 * math.pi * stage.fold_pole_hz))
    mirror = 1 / (1 + s / (2 * math.pi * stage.mirror_pole_hz))
    return stage.gm_ea * fold * (1 + mirror) / 2


def network(stage, s, loop_open, ripple):
    """The regulator's nodes at s. With loop_open the pair's input is a test source at 1 V; ripple drives VIN."""
    net = Network(["X", "C", *INNER, "S", "D", "OUT", "CAP", "FB"] + (["IN"] if not loop_open else []))
    net.set("VIN", 1.0 if ripple else 0.0)
    net.set("HOLDB", 1.0 if ripple else 0.0)
    if loop_open:
        net.set("IN", 1.0)
    # amplifier: the pair's current into X, X's resistance to both rails, R_S and C_C to VIN
    net.transconductance("0", "X", "IN", "0", amplifier_gain(stage, s))
    net.admittance("X", "VIN", 1 / stage.r_up)
    net.admittance("X", "0", 1 / stage.r_down + s * (stage.x_c + stage.rs_c / 2))
    net.admittance("X", "C", 1 / stage.r_s)
    net.admittance("C", "0", s * stage.rs_c / 2)
    net.admittance("C", "VIN", s * stage.c_c)
    # the driver's own devices; its bias lines have no signal source of their own
    for name, terminals, point in stage.follower:
        stamp_mos(net, name, [node if node != "VSS" else "0" for node in terminals], point, s)
    for node in INNER:
        if node != "G":
            net.admittance(node, "0", s * stage.wiring_c)
    # pass device between its inner source S and drain D, bulk at VIN
    stamp_mos(net, "pass", ("D", "G", "S", "VIN"), stage.pass_point, s)
    net.admittance("VIN", "S", 2 / stage.wiring)
    net.admittance("D", "OUT", 2 / stage.wiring)
    # load capacitor with its ESR, the divider and the pair's input on FB
    net.admittance("OUT", "CAP", 1 / (LOAD_ESR + s * stage.load_h))
    net.admittance("CAP", "0", s * LOAD_C)
    net.admittance("OUT", "FB", 1 / stage.rf1 + s * stage.ff_c)
    net.admittance("FB", "0", 1 / stage.rf2 + s * stage.fb_c)
    if not loop_open:
        # the pair's input is FB itself, through a short
        net.admittance("IN", "FB", 1e6)
    return net.solve()


def frequencies():
    decades = math.log10(SWEEP_HZ[1] / SWEEP_HZ[0])
    return np.logspace(math.log10(SWEEP_HZ[0]), math.log10(SWEEP_HZ[1]), int(decades * POINTS_PER_DECADE) + 1)


def loop_gain(stage, hertz):
    """T(jw) = -v(FB) / v(IN) with the loop opened at the pair's input."""
    return np.array([-network(stage, 2j * math.pi * f, True, False)["FB"] for f in hertz])


@dataclass
class Margins:
    crossings_hz: list
    phase_margins: list
    gain_margins_db: list

    @property
    def phase_margin(self):
        return min(self.phase_margins)

    @property
    def unity_hz(self):
        return self.crossings_hz[0]

    @property
    def gain_margin_db(self):
        return min(self.gain_margins_db) if self.gain_margins_db else math.inf


def margins(hertz, gain):
    """Phase margin at every unity-gain crossing and gain margin at every -180 degree crossing.

    Raises ValueError when the loop gain never crosses one, because then there is no margin to report.
    """
    magnitude = np.abs(gain)
    phase = np.unwrap(np.angle(gain))
    crossings, phase_margins, gain_margins = [], [], []
    for index in range(len(hertz) - 1):
        low, high = magnitude[index], magnitude[index + 1]
        if (low - 1) * (high - 1) < 0:
            share = math.log(low) / (math.log(low) - math.log(high))
            crossings.append(hertz[index] * (hertz[index + 1] / hertz[index]) ** share)
            angle = phase[index] + share * (phase[index + 1] - phase[index])
            phase_margins.append(180 + math.degrees(angle))
        turn = -math.pi
        if (phase[index] - turn) * (phase[index + 1] - turn) < 0:
            share = (phase[index] - turn) / (phase[index] - phase[index + 1])
            level = math.exp(math.log(low) + share * (math.log(high) - math.log(low)))
            gain_margins.append(-20 * math.log10(level))
    if not crossings:
        raise ValueError("the loop gain never crosses one between "
                         f"{hertz[0]:.3g} Hz and {hertz[-1]:.3g} Hz")
    return Margins(crossings, phase_margins, gain_margins)


def psrr_db(stage, hertz):
    """VIN to VOUT rejection of the closed loop, in dB."""
    found = network(stage, 2j * math.pi * hertz, False, True)
    return -20 * math.log10(abs(found["OUT"]))


def amplifier_response(stage, hertz):
    """v(X) over the pair's input, with the follower and the loop's load on X."""
    return network(stage, 2j * math.pi * hertz, True, False)["X"]
