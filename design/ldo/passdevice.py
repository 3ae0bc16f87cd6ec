"""The sg13_hv_pmos pass device: finger count, operating points, dropout."""

from dataclasses import dataclass, field

import numpy as np

from design.ldo import kit

MODEL = "sg13_hv_pmos"
FINGER_W = 10.0
FINGER_L = 0.4
WIRING_OHM = 0.2            # source and drain wiring together, split evenly
LOADS_A = (0.04, 0.07, 0.1)


def device(fingers):
    return kit.Device(MODEL, FINGER_W, FINGER_L, fingers)


@dataclass
class Point:
    load: float
    gate: float         # V
    gm: float           # S, device alone
    gds: float
    gmb: float
    cgg: float          # F
    cgd: float
    cgs: float
    vsd: float          # across the device
    point: dict = field(default_factory=dict, repr=False)   # every quantity, for the loop's stamp

    def composite(self):
        """gm and gds of the device with its wiring, seen from the gate and across the ports."""
        half = WIRING_OHM / 2
        divisor = 1 + (self.gm + self.gmb) * half + self.gds * WIRING_OHM
        return self.gm / divisor, self.gds / divisor


def table(condition, fingers, vout, folder=None):
    """Operating points at LOADS_A with VOUT held at vout and VIN at the condition's."""
    vin = condition.vin
    half = WIRING_OHM / 2
    entries = {f"load{index}": (device(fingers), vin - vout - WIRING_OHM * load, half * load, load)
               for index, load in enumerate(LOADS_A)}
    points = kit.operate(condition, entries, folder=folder)
    found = []
    for index, load in enumerate(LOADS_A):
        point = points[f"load{index}"]
        found.append(Point(load, vin - half * load - point["vgs"], point["gm"], point["gds"], point["gmb"],
                           point["cgg"], point["cgd"], point["cgs"], entries[f"load{index}"][1], point))
    return found


def currents(condition, counts, gate, vout, vin, folder=None):
    """Current of the device at each finger count, with VIN, the gate and VOUT held, through its wiring."""
    half = WIRING_OHM / 2
    lines = [f"* pass device current against finger count at {condition.name}\n", kit.library_lines(condition),
             f"Vin vin 0 {vin:.6g}\nVg g 0 {gate:.6g}\nVout out 0 {vout:.6g}\n"]
    for count in counts:
        lines.append(f"Rs{count} vin s{count} {half:g}\nRd{count} d{count} m{count} {half:g}\n"
                     f"Vm{count} m{count} out 0\n")
        lines.append(device(count).line(f"p{count}", f"d{count}", "g", f"s{count}", "vin"))
    lines.append(".control\nset num_threads=1\nop\n")
    for count in counts:
        lines.append(f"let i{count} = i(vm{count})\necho \"i{count} = $&i{count}\"\n")
    lines.append(".endc\n.end\n")
    log, _ = kit.run("".join(lines), folder)
    return {count: kit.printed(log, f"i{count}") for count in counts}


def minimum_fingers(condition, load, vout, gate, counts=range(1000, 2401, 20), folder=None):
    """Smallest finger count that carries load with VOUT at vout and the gate at its floor."""
    found = currents(condition, list(counts), gate, vout, condition.vin, folder)
    enough = [count for count, amps in found.items() if amps >= load]
    if not enough:
        raise ValueError(f"no finger count up to {max(counts)} carries {load * 1e3:g} mA at {condition.name}")
    return min(enough), found


def dropout(condition, fingers, gate, vout, load=0.07, folder=None):
    """VIN - VOUT where the device, its gate at its floor, carries load with VOUT at vout.

    VIN is swept down from 1.6 V; the loop holds VOUT until the gate reaches its
    floor, so that is where VOUT has fallen the row's 12 mV.
    """
    half = WIRING_OHM / 2
    deck = (f"* dropout at {condition.name}\n" + kit.library_lines(condition)
            + f"Vin vin 0 1.6\nVg g 0 {gate:.6g}\nVout out 0 {vout:.6g}\n"
            + f"Rs vin s {half:g}\nRd d m {half:g}\nVm m out 0\n"
            + device(fingers).line("p", "d", "g", "s", "vin")
            + ".control\nset num_threads=1\ndc Vin 1.6 1.0 -0.001\nwrdata sweep.txt i(vm)\n.endc\n.end\n")
    _, tables = kit.run(deck, folder)
    if "sweep" not in tables:
        raise kit.SimulationError("ngspice wrote no dropout sweep")
    vin, data = kit.read_table(tables["sweep"], 1)
    current = data[:, 0]
    order = np.argsort(current)
    if not current.min() < load < current.max():
        raise ValueError(f"the dropout sweep at {condition.name} never crosses {load * 1e3:g} mA")
    crossing = float(np.interp(load, current[order], vin[order]))
    return crossing - vout
