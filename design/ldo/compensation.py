"""R_S, C_C and the loop's small-signal stages at each corner and load."""

import math

from garprim import capmim, rppd, tech

from design.ldo import divider, loop, passives

LOAD_STEP_A = 0.0145
DESIGN_STEP_V = 0.008           # load-step target: the 10 mV row less 20 % for wiring and extraction
ZERO_RATIO = 4.0                # the zero sits at the lowest f_u over this
RS_UNIT = rppd.Params(w=0.5, l=10.0, segments=(1,), taps=(("A", 0), ("B", 1)))
CC_SIDE = 6.4                   # C_C unit, as in capmim_cc
WIRING_ALLOWANCE_F = 5e-15      # each inner node, until the layout's extraction replaces it


def serpentine(units):
    """The rppd string of a serpentine resistor in units of 0.5 um by 10 um, in segments of at most the primitive's limit."""
    segments = []
    while units > 0:
        segments.append(min(units, rppd.SEGMENT_UNITS_MAX))
        units -= segments[-1]
    return rppd.Params(w=RS_UNIT.w, l=RS_UNIT.l, segments=tuple(segments), taps=(("A", 0), ("B", len(segments))))


def serpentine_ohm(units, condition):
    """R_S, R_CP and the detector's resistors as drawn: the sum of their segments."""
    params = serpentine(units)
    return sum(divider.segment_ohm(count, condition, params) for count in params.segments)


def rs_body_f(units):
    return passives.rppd_body_f(RS_UNIT.w, units * RS_UNIT.l)


def cc_params(units):
    """A near-square array of used C_C units with one ring of dummies."""
    columns = math.ceil(math.sqrt(units))
    rows = math.ceil(units / columns)
    return capmim.Params(w=CC_SIDE, l=CC_SIDE, rows=rows, columns=columns, dummies=1)


def cc_farad(params, passives_corner):
    """A MIM array's used units at a passives corner, with the kit's perimeter term."""
    unit = passives.cmim_area_f(passives_corner) * 1e-12 * params.w * params.l
    return params.used * (unit + tech.CMIM_PERIMETER_F * 2 * (params.w + params.l))


def beta(condition):
    """The drawn divider's feedback factor, RF2 over the whole string."""
    rf1, rf2 = divider.resistances(condition)
    return rf2 / (rf1 + rf2)


def plan_unity_hz(feedback, gm_pass, follower_gain, a_mid):
    return feedback * gm_pass * follower_gain * a_mid / (2 * math.pi * loop.LOAD_C)


def needed_unity_hz():
    return LOAD_STEP_A / (2 * math.pi * loop.LOAD_C * DESIGN_STEP_V)
