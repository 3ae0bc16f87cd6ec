"""Constant-gm bias: the beta multiplier's current, its nodes and its start-up branch."""

from dataclasses import dataclass
import math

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


def rb_params(length):
    """R_B as garprim's rppd string draws it: one unit of length um."""
    return rppd.Params(w=RB_WIDTH, l=length, segments=(1,), taps=(("A", 0), ("B", 1)))


def rb_ohm(length, condition):
    return divider.segment_ohm(1, condition, rb_params(length))


def root(function, low, high):
    """Bisection on a log scale of a function that falls through zero between low and high."""
    if function(low) <= 0 or function(high) >= 0:
        raise ValueError(f"no root between {low:.3g} and {high:.3g}")
    for _ in range(80):
        middle = math.sqrt(low * high)
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def core(condition, resistance, folder=None):
    """The beta multiplier's current and nodes at one condition.

    MB1 is diode-connected, and MB2 (MIRROR_RATIO units) sits on R_B, so the
    current is where VGS(MB1) - VGS(MB2) = I R_B, with MB2's bulk at VSS.
    The PMOS mirror MB3/MB4 copies it one to one.
    """
    nmos, wide, pmos = parts.UNIT_N, parts.find("MB2").device, parts.UNIT_P
    current, drain = TARGET_A, 0.6
    for _ in range(3):
        curves = kit.sweep(condition, {"mb1": (nmos, None, 0.0), "mb2": (wide, drain, current * resistance),
                                       "mb3": (pmos, None, 0.0)}, vgs_max=1.3, step=0.002, folder=folder)

        def balance(amps):
            return (curves["mb1"].at_current(amps)["vgs"] - curves["mb2"].at_current(amps)["vgs"]
                    - amps * resistance)

        low = 1.01 * max(curves[name].values["ids"][0] for name in ("mb1", "mb2"))
        high = 0.99 * min(curves[name].values["ids"][-1] for name in ("mb1", "mb2"))
        current = root(balance, low, high)
        pb = condition.vin - curves["mb3"].at_current(current)["vgs"]
        drain = pb - current * resistance
    one, three = curves["mb1"].at_current(current), curves["mb3"].at_current(current)
    return Point(current, one["vgs"], pb, resistance, one["vdss"], three["vdss"])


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
                                   "ms1": (ms1, point.pb - point.nb, point.nb)}, vgs_max=1.7, step=0.005,
                       folder=folder)
    pull_up = curves["ms2"].at_vgs(condition.vin)["ids"]
    release = curves["ms3"].at_vgs(point.nb)["ids"]
    # ST settles where MS3's triode current equals MS2's; 50 mV is an upper bound when release > pull_up
    injector = curves["ms1"].values["ids"][0]
    return {"pull_up_a": pull_up, "release_a": release, "injector_off_a": float(injector)}
