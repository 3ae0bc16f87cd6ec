"""R_S, C_C and the loop's small-signal stages at each corner and load."""

import math

from garprim import capmim, rppd

from design.ldo import loop, passives

BETA = 38 / (38 + 43)
LOAD_STEP_A = 0.0145
DESIGN_STEP_V = 0.008           # load-step target: the 10 mV row less 20 % for wiring and extraction
ZERO_RATIO = 4.0                # the zero sits at the lowest f_u over this
RS_UNIT = rppd.Params(w=0.5, l=10.0, segments=(1,), taps=(("A", 0), ("B", 1)))
CC_SIDE = 6.4                   # C_C unit, as in capmim_cc
WIRING_ALLOWANCE_F = 5e-15      # each inner node, until the layout's extraction replaces it


def serpentine_ohm(units, condition):
    """One serpentine segment of rppd units of 0.5 um by 10 um, as R_S and R_CP are drawn."""
    params = rppd.Params(w=RS_UNIT.w, l=RS_UNIT.l, segments=(units,), taps=(("A", 0), ("B", 1)))
    length, bends = rppd.segment_size(params, units)
    return passives.rppd_ohm(RS_UNIT.w, length, bends, condition)


def rs_body_f(units):
    return passives.rppd_body_f(RS_UNIT.w, units * RS_UNIT.l)


def cc_params(units):
    """A near-square array of used C_C units with one ring of dummies."""
    columns = math.ceil(math.sqrt(units))
    rows = math.ceil(units / columns)
    return capmim.Params(w=CC_SIDE, l=CC_SIDE, rows=rows, columns=columns, dummies=1)


def cc_farad(params, passives_corner):
    unit = passives.cmim_area_f(passives_corner) * 1e-12 * params.w * params.l
    return params.used * (unit + 40e-18 * 2 * (params.w + params.l))


def plan_unity_hz(gm_pass, follower_gain, a_mid):
    return BETA * gm_pass * follower_gain * a_mid / (2 * math.pi * loop.LOAD_C)


def needed_unity_hz():
    return LOAD_STEP_A / (2 * math.pi * loop.LOAD_C * DESIGN_STEP_V)
