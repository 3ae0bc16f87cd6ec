"""Corners, ngspice runs and device curves of the kit's models for the regulator study."""

from dataclasses import dataclass
import functools
import math
import os
from pathlib import Path
import re
import shutil
import subprocess
import tempfile

import numpy as np

from garprim import tech

from design.ldo import spec

KIT = "ihp-sg13g2"
# an instance line that ngspice can't parse is dropped with only a warning, so it counts as a failure
FAILED = re.compile(r"(?m)^\s*(Error\b|ERROR\b)|simulation\(s\) aborted|fatal error|ignored!")

# Every ngspice run is a batch run on one thread; a run that takes longer than
# this many seconds is a hang, not a slow sweep (each takes well under 10 s).
RUN_LIMIT_S = 300


class SimulationError(RuntimeError):
    """An ngspice run that failed, printed an error or did not print what was asked."""


@dataclass(frozen=True)
class Condition:
    """A process corner with its passives, supply and temperature."""
    name: str
    process: str
    passives: str
    vin: float
    temp: float

    @property
    def label(self):
        return f"{self.process}, {self.passives} passives, {self.vin:g} V, {self.temp:g} C"


@functools.cache
def corners():
    return tuple(Condition(*entry) for entry in spec.corners(spec.load()))


# The crossings of the plan. The passives crossings take the transistor
# corner's temperature and supply; slow and cold with fast passives is the
# case where a bias set by VGS/R would be worst (design review, finding 3).
# Fast and hot at the high supply has the largest bias unit and the smallest
# diode drops, so the quiescent current and the ramp's bottom are worst there.
CROSSINGS = (
    Condition("slow_cold", "ss", "wcs", 1.35, -40.0),
    Condition("fast_hot", "ff", "bcs", 1.35, 85.0),
    Condition("fast_hot_high", "ff", "bcs", 1.6, 85.0),
    Condition("ss_bcs", "ss", "bcs", 1.35, -40.0),
    Condition("ff_wcs", "ff", "wcs", 1.6, -40.0),
    )


def __getattr__(name):
    # The limits file is read on first use, not on import, so that a garbled one
    # fails inside the study's own error handling.
    if name == "CORNERS":
        return corners()
    if name == "CONDITIONS":
        return {condition.name: condition for condition in corners() + CROSSINGS}
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")


MODEL_FILES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib")


def kit_root():
    return Path(tech.pdk_root())


def models():
    return kit_root() / "libs.tech" / "ngspice" / "models"


def library_lines(condition):
    """The .lib and .temp lines of one condition; FileNotFoundError names a missing model file."""
    folder = models()
    for name in MODEL_FILES:
        if not (folder / name).is_file():
            raise FileNotFoundError(f"the kit's model file {folder / name} is missing")
    process = f"mos_{condition.process}"
    return (f".lib {folder / 'cornerMOSlv.lib'} {process}\n"
            f".lib {folder / 'cornerMOShv.lib'} {process}\n"
            f".lib {folder / 'cornerRES.lib'} res_{condition.passives}\n"
            f".lib {folder / 'cornerCAP.lib'} cap_{condition.passives}\n"
            f".temp {condition.temp:g}\n")


def run(deck, folder=None):
    """Run one ngspice deck in batch beside the kit's .spiceinit; returns the log.

    SimulationError for a non-zero exit, an error line, or a run past RUN_LIMIT_S.
    """
    kit = kit_root()
    with tempfile.TemporaryDirectory(prefix="ldo-sizing-") as scratch:
        where = Path(folder) if folder else Path(scratch)
        where.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", where / ".spiceinit")
        (where / "run.sp").write_text(deck)
        env = dict(os.environ, PDK_ROOT=str(kit.parent), PDK=KIT, OMP_NUM_THREADS="1")
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=where, env=env, capture_output=True,
                                    text=True, timeout=RUN_LIMIT_S)
        except FileNotFoundError:
            raise SimulationError("ngspice is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise SimulationError(f"ngspice ran past {RUN_LIMIT_S} s on {deck.splitlines()[0]!r}") from None
        log = result.stdout + result.stderr
        (where / "run.log").write_text(log)
        if result.returncode != 0 or FAILED.search(log):
            raise SimulationError(f"ngspice failed on {deck.splitlines()[0]!r}:\n{log[-3000:]}")
        tables = {path.stem: path.read_text() for path in where.glob("*.txt")}
    return log, tables


def printed(log, name):
    """The one value printed as `name = number`; SimulationError when there is not exactly one."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise SimulationError(f"ngspice printed {len(found)} values of {name} where one was expected")
    try:
        value = float(found[0])
    except ValueError:
        raise SimulationError(f"ngspice printed {name} = {found[0]!r}, which is not a number") from None
    if not math.isfinite(value):
        raise SimulationError(f"ngspice printed {name} = {found[0]!r}")
    return value


def read_rows(text, width, what="an ngspice table"):
    """The numbers of a wrdata table, width of them on every line."""
    rows = []
    for line in text.splitlines():
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise SimulationError(f"unreadable line in {what}: {line[:80]!r}") from None
    if not rows or any(len(row) != width for row in rows):
        raise SimulationError(f"{what} does not hold {width} numbers on every line")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{what} holds a value that is not a number")
    return data


def read_table(text, columns):
    """Columns of a wrdata table, which holds a scale and a value for each vector."""
    data = read_rows(text, 2 * columns)
    return data[:, 0], data[:, 1::2]


# Device curves

@dataclass(frozen=True)
class Device:
    """One kit MOS device: model, finger width and length in um, and finger count."""
    model: str
    w: float
    l: float
    fingers: int = 1

    @property
    def polarity(self):
        return self.model[-4]

    @property
    def width(self):
        return self.w * self.fingers

    @property
    def area(self):
        return self.width * self.l

    def line(self, name, drain, gate, source, bulk):
        return (f"X{name} {drain} {gate} {source} {bulk} {self.model} "
                f"w={self.width:.6g}u l={self.l:.6g}u ng={self.fingers}\n")

    def instance(self, name):
        """The PSP instance inside the kit's subcircuit, as ngspice names it."""
        return f"n.x{name}.n{self.model}".lower()


TERMINALS = "dgsb"
# PSP's intrinsic capacitances, cXY = -dQX/dVY between terminals and cXX = dQX/dVX,
# which keep their signs; every other quantity is taken as a magnitude
CHARGES = tuple(f"c{one}{other}" for one in TERMINALS for other in TERMINALS)
QUANTITIES = ("ids", "gm", "gds", "gmb", "cgsol", "cgdol", "cjd", "cjs", "rg", "vth", "vdss", "vds", "vgs",
              "igs", "igd", "igb") + CHARGES
# PSP gives the gate's overlap capacitances apart from its intrinsic cgg, cgs, cgd and cdd
OVERLAPS = {"cgg": ("cgsol", "cgdol"), "cgs": ("cgsol",), "cgd": ("cgdol",), "cdd": ("cgdol",),
            "csg": ("cgsol",), "css": ("cgsol",), "cdg": ("cgdol",)}


@dataclass
class Curve:
    """One device's quantities over |VGS| at a fixed |VDS| and |VSB|, as magnitudes."""
    device: Device
    vds: float
    vsb: float
    vgs: np.ndarray
    values: dict

    def at_current(self, current):
        """Every quantity, with vgs, where the drain current is `current` (A); cgg, cgs, cgd and cdd hold the overlaps."""
        ids = self.values["ids"]
        if not ids[0] < current < ids[-1]:
            raise ValueError(f"{self.device.model} {self.device.width:g}/{self.device.l:g} um carries "
                             f"{ids[0]:.3g} A to {ids[-1]:.3g} A over the sweep, not {current:.3g} A")
        position = np.interp(math.log(current), np.log(ids), np.arange(len(ids)))
        return self._at(position)

    def at_vgs(self, vgs):
        if not self.vgs[0] <= vgs <= self.vgs[-1]:
            raise ValueError(f"|VGS| = {vgs:.3f} V is outside the sweep")
        return self._at(np.interp(vgs, self.vgs, np.arange(len(self.vgs))))

    def _at(self, position):
        index = np.arange(len(self.vgs))
        point = {name: float(np.interp(position, index, values)) for name, values in self.values.items()}
        point["vgs"] = float(np.interp(position, index, self.vgs))
        return complete(point)


def complete(point):
    """A device's raw PSP quantities with the overlaps added to its capacitances, and its junctions."""
    point = dict(point)
    for name, overlaps in OVERLAPS.items():
        point[name] += sum(point[overlap] for overlap in overlaps)
    # PSP leaves the junctions, cjd and cjs at their bias, out of cdd
    point["cdrain"] = point["cdd"] + point["cjd"]
    point["charges"] = charge_matrix(point)
    return point


def charge_matrix(point):
    """dQX/dVY of every terminal pair with the overlaps and junctions, as {(X, Y): farad}."""
    matrix = {}
    for one in TERMINALS:
        for other in TERMINALS:
            value = point[f"c{one}{other}"]
            matrix[one, other] = value if one == other else -value
    for one, other, value in (("d", "b", point["cjd"]), ("s", "b", point["cjs"])):
        matrix[one, one] += value
        matrix[other, other] += value
        matrix[one, other] -= value
        matrix[other, one] -= value
    return matrix


def sweep(condition, entries, vgs_max=1.6, step=0.0025, folder=None):
    """Curves of several devices at one condition from one ngspice run.

    entries maps a name to (Device, |VDS|, |VSB|). Each device's |VGS| is swept
    from 0 to vgs_max with its drain and source held, bulk at 0 V. A |VDS| of
    None ties the drain to the gate, as in a diode-connected device.
    """
    lines = [f"* device curves at {condition.name}\n", library_lines(condition), "Vsweep sweep 0 0\n"]
    saved = []
    for index, (name, (device, vds, vsb)) in enumerate(entries.items()):
        sign = 1 if device.polarity == "n" else -1
        tag = f"d{index}"
        lines.append(f"V{tag}s s{tag} 0 {sign * vsb:.6g}\n")
        lines.append(f"E{tag}g g{tag} s{tag} sweep 0 {sign}\n")
        if vds is None:
            lines.append(device.line(tag, f"g{tag}", f"g{tag}", f"s{tag}", "0"))
        else:
            lines.append(f"V{tag}d d{tag} s{tag} {sign * vds:.6g}\n")
            lines.append(device.line(tag, f"d{tag}", f"g{tag}", f"s{tag}", "0"))
        saved.append([f"@{device.instance(tag)}[{quantity}]" for quantity in QUANTITIES])
    vectors = " ".join(vector for group in saved for vector in group)
    lines.append(".control\nset num_threads=1\n"
                 f"save {vectors}\n"
                 f"dc Vsweep {step:g} {vgs_max:g} {step:g}\n"
                 f"wrdata curves.txt {vectors}\n"
                 ".endc\n.end\n")
    _, tables = run("".join(lines), folder)
    if "curves" not in tables:
        raise SimulationError("ngspice wrote no device curves")
    vgs, data = read_table(tables["curves"], len(saved) * len(QUANTITIES))
    curves = {}
    for index, (name, (device, vds, vsb)) in enumerate(entries.items()):
        block = data[:, index * len(QUANTITIES):(index + 1) * len(QUANTITIES)]
        values = {quantity: block[:, column] if quantity in CHARGES else np.abs(block[:, column])
                  for column, quantity in enumerate(QUANTITIES)}
        if values["ids"][0] <= 0 or not np.all(np.diff(values["ids"]) > 0):
            raise SimulationError(f"the drain current of {name} does not rise over the whole sweep")
        curves[name] = Curve(device, vds, vsb, vgs, values)
    return curves


def operate(condition, entries, folder=None):
    """Operating points of several devices at one condition from one run.

    entries maps a name to (Device, |VDS|, |VSB|, current in A), with |VDS|
    None for a diode; each point holds every quantity and vgs at that current.
    """
    # a device pushed out of its range is reported by the headroom checks, so its sweep stays legal
    legal = {name: (device, None if vds is None else max(vds, 0.02), max(vsb, 0.0))
             for name, (device, vds, vsb, _) in entries.items()}
    curves = sweep(condition, legal, folder=folder)
    return {name: curves[name].at_current(entry[3]) for name, entry in entries.items()}
