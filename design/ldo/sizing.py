"""Size the 1.2 V regulator from the kit's models and check it against the plan's budgets.

    python -m design.ldo.sizing [--json PATH] [--note PATH] [--jobs N]

Writes design/ldo/sizing.json and doc/ldo_sizing.rst, prints every check, and
exits 1 naming each failed check, or 2 when a model file or a simulation fails.
"""

import argparse
import dataclasses
import json
import math
import os
from pathlib import Path
import sys

import numpy as np

from garprim import capmim, cells, tech

from design.ldo import (bias, budgets, checks, compensation, divider, driver, kit, kitloop, loop, note, parts,
                        passdevice, softstart, spec, study)
from design.ldo.parts import find

ROOT = Path(__file__).resolve().parents[2]
JSON_PATH = ROOT / "design" / "ldo" / "sizing.json"
NOTE_PATH = ROOT / "doc" / "ldo_sizing.rst"

# Budgets of the plan that are not rows of the specification, each with its need
PSRR_OWN_DB = 46.0          # the psrr_10k row's 40 dB and 6 dB for wiring, extraction and ripple on VREF
IQ_TT_UA = 200.0            # the tt share of the quiescent budget, so the fast crossings stay under 250 uA
POLE_MIN_HZ = 60e6          # gate pole and R_S pole, far above every f_u so they take little phase
CC_TENTH_MAX_DEG = 40.0     # with C_C at a tenth the phase margin must fail the 50 degree row clearly
RAMP_S = (20e-6, 40e-6)     # the floor's release, from the startup rows' time budget
OFFSET_MAX_V = 1.5e-3       # input-referred sigma at tt: the vout rows' 40 samples with margin
TRIP_MARGIN_V = 0.050       # rising trip below VREF: a reference 40 mV low must still trip
HYSTERESIS_MIN_V = 0.030
DETECT_TAIL_MIN_V = 0.0     # the comparator's tail stays saturated at the rising trip
SATURATION_MIN_V = 0.0      # every device that must be saturated is, at every corner and crossing
RAMP_AT_TT_S = 30e-6
DETECT_R_OHM = 100e3
DETECT_C_F = 0.1e-12        # C_DET, 10 ns with R_DET
PM_SPARE_DEG = 10.0         # over the phase_margin row, for extraction and mismatch
RAMP_BOTTOM_BELOW_VIN_V = 1.2   # VR's bottom at most this far below VIN, so MC1's gate-drain stays under 1.32 V
CLAMP_LEAK_MAX_NA = 10.0    # MC1 into X once the ramp is over: 33 uV at the pair's input with 0.3 mS
QUIESCENT_SIGMAS = 3.0      # the bias unit's mismatch, which moves every copy together


def serpentine_units(ohm, condition):
    units = 1
    while compensation.serpentine_ohm(units, condition) < ohm:
        units += 1
    return units


def other_ends(condition):
    return [dataclasses.replace(condition, name=f"{condition.name} at {vin:g} V", vin=vin)
            for vin in study.INPUT_ENDS if abs(vin - condition.vin) > 1e-9]


def smallest_array(farad, passives_corner="typ"):
    """Square MIM units of at least farad in all, on a 0.05 um step, in the array of least area.

    Small units waste less in the dummy ring than a few large ones, down to the
    point where the gaps between units take over.
    """
    choices = []
    for rows in range(1, 13):
        for columns in (rows, rows + 1):
            side = capmim.SIDE_MIN
            params = capmim.Params(w=side, l=side, rows=rows, columns=columns, dummies=1)
            while compensation.cc_farad(params, passives_corner) < farad and side <= capmim.SIDE_MAX:
                side = round(side + 0.05, 2)
                params = capmim.Params(w=side, l=side, rows=rows, columns=columns, dummies=1)
            if side <= capmim.SIDE_MAX:
                choices.append((budgets.footprint(capmim, params), rows * columns, params))
    if not choices:
        raise ValueError(f"no MIM array of at most 12 x 13 units reaches {farad * 1e12:.3f} pF")
    return min(choices, key=lambda choice: choice[:2])[2]


def run(workers):
    limits = spec.load()
    window = (spec.bound(limits, "vout_lo", "min"), spec.bound(limits, "vout_hi", "max"))
    tt, slow = kit.CONDITIONS["tt"], kit.CONDITIONS["slow"]
    corners = [condition.name for condition in kit.CORNERS]
    found = {"conditions": {name: condition.label for name, condition in kit.CONDITIONS.items()},
             "divider": divider.figures(kit.CONDITIONS.values(), window)}
    vout = found["divider"]["vout_v"]

    # bias unit and the resistors sized from it
    rb_length = bias.size_rb(tt)
    unit_tt = bias.core(tt, bias.rb_ohm(rb_length, tt))
    rcp_units = serpentine_units(parts.FOLD_DROP_V / (find("MB12").units * unit_tt.current), tt)

    fingers = study.FINGERS
    jobs = [(condition, rb_length, rcp_units, fingers, vout) for condition in kit.CONDITIONS.values()]
    ends = [(condition, rb_length, rcp_units, fingers, vout)
            for corner in kit.CORNERS for condition in other_ends(corner)]
    results = study.run_jobs(jobs + ends, workers)
    own = {result["condition"].name: result for result in results[:len(jobs)]}
    at_ends = {result["condition"].name: result for result in results[len(jobs):]}

    # fingers that carry 100 mA at slow with the gate at the follower's floor there
    gate = max(follower.floor for follower in own["slow"]["followers"])
    floor_fingers, _ = passdevice.minimum_fingers(slow, 0.1, window[0], gate)
    regulating_fingers, _ = passdevice.minimum_fingers(slow, 0.1, vout, gate)

    # compensation from the specification's corners
    rs_units, cc_units = study.size_compensation([own[name] for name in corners])
    cc_params = compensation.cc_params(cc_units)
    fb_stage = study.stage(own["tt"], 0, rs_units, cc_params)
    ff_params = smallest_array(fb_stage.fb_c * fb_stage.rf2 / fb_stage.rf1)

    # the loop at every condition, and with C_C at a tenth
    loops, tenth = {}, {}
    for name, result in own.items():
        ff = compensation.cc_farad(ff_params, result["condition"].passives)
        loops[name] = study.loop_figures(result, rs_units, cc_params, ff_c=ff)
        tenth[name] = study.loop_figures(result, rs_units, cc_params, ff_c=ff, cc_scale=0.1)

    # the same loop around the kit's driver and pass device, plain and with the bond wire
    kit_loops = {name: kit_loop_rows(result, rs_units, cc_params,
                                     compensation.cc_farad(ff_params, result["condition"].passives), fingers, vout)
                 for name, result in own.items()}


    # dropout of the drawn array and of a quarter of it
    drops = {}
    for name in corners:
        result = own[name]
        floor = max(follower.floor for follower in result["followers"])
        drops[name] = {"gate_floor_v": floor,
                       "full_mv": 1e3 * passdevice.dropout(result["condition"], fingers, floor, vout - 0.012),
                       "quarter_mv": 1e3 * passdevice.dropout(result["condition"], fingers // 4, floor, vout - 0.012)}

    # soft start and detector
    x_low = min(follower.nodes["X"] for result in own.values() for follower in result["followers"])
    clamp_tt = softstart.ramp(tt, unit_tt.current, unit_tt.nb, x_low, 1e-12)
    ramp_f = clamp_tt.current_a * RAMP_AT_TT_S / (tt.vin - (x_low + clamp_tt.clamp_vgs))
    ramp_params = smallest_array(ramp_f)
    rth1, rth2 = softstart.threshold_units(unit_tt.current, tt, compensation.serpentine_ohm)
    rdet_units = serpentine_units(DETECT_R_OHM, tt)
    detect_params = smallest_array(DETECT_C_F)
    soft = {}
    for name, result in own.items():
        condition, point = result["condition"], result["bias"]
        lowest = min(follower.nodes["X"] for follower in result["followers"])
        ramp = softstart.ramp(condition, point.current, point.nb, x_low,
                              compensation.cc_farad(ramp_params, condition.passives), lowest)
        detector = softstart.detector(condition, point.current, compensation.serpentine_ohm(rth1, condition),
                                      compensation.serpentine_ohm(rth2, condition))
        soft[name] = {"ramp": ramp, "detector": detector}

    # the driver held: in the hold, and with VOUT low and X at the amplifier's low end
    states = {name: driver_states(result, soft[name]["ramp"], fingers) for name, result in own.items()}

    sizes = {
        "rb_length_um": rb_length, "rcp_units": rcp_units, "rs_units": rs_units, "cc": cc_params,
        "ff": ff_params, "ramp": ramp_params, "rth_units": (rth1, rth2), "rdet_units": rdet_units,
        "detect": detect_params, "fingers": fingers, "floor_fingers": floor_fingers,
        "regulating_fingers": regulating_fingers,
    }
    return assemble(found, limits, window, sizes, own, at_ends, loops, tenth, drops, soft, x_low, kit_loops, states)


def quiescent(result, found, follower):
    """VIN current less the load at one load point, the driver's own from its kit operating point."""
    name = result["condition"].name
    return budgets.quiescent(result["bias"].current, result["startup"]["pull_up_a"],
                             found["divider"]["conditions"][name]["current_a"], follower.vin_a, driver.from_vin())


KIT_LOOP_LOADS = (0, 2)     # 40 and 100 mA
OVERLOAD_VOUT_V = 1.0       # an overload pulls VOUT below the window, here by 0.16 V
LOW_STATES = ("output low", "overload")
FLOOR_DEVICE = "MC1"        # drain at VIN and source at X, which the low states pull towards N2


def kit_loop_rows(result, rs_units, cc_params, ff_c, fingers, vout):
    """Margins of the study's loop model and of the kit loop at 40 and 100 mA, plain and with bond wire and ESL."""
    hertz = loop.frequencies()
    rows = []
    for index in KIT_LOOP_LOADS:
        stage = study.stage(result, index, rs_units, cc_params, ff_c=ff_c)
        for wiring, henry in (("plain", 0.0), ("bond", loop.BOND_H + loop.ESL_H)):
            staged = dataclasses.replace(stage, load_h=henry)
            ours = loop.margins(hertz, loop.loop_gain(staged, hertz))
            theirs, _ = kitloop.run(staged, result, index, fingers, vout, henry)
            rows.append({"load_ma": 1e3 * result["pass"][index].load, "wiring": wiring,
                         "study": margin_row(ours), "kit": margin_row(theirs)})
    return rows


def margin_row(margins):
    return {"phase_margin_deg": margins.phase_margin, "gain_margin_db": margins.gain_margin_db,
            "crossings": len(margins.crossings_hz), "crossings_mhz": [hertz / 1e6 for hertz in margins.crossings_hz]}


def output_low_x(result, ramp):
    """X with VOUT low: the mirror pulls its six units out of X until MC1, gate at VR's bottom, supplies
    them, or until X reaches the mirror's node N2."""
    return max(result["amplifiers"][-1].nodes["N"], ramp.bottom - ramp.clamp_vgs)


def driver_states(result, ramp, fingers):
    """The driver's nets in the hold and with VOUT low, from kit operating points."""
    condition, point = result["condition"], result["bias"]
    low_end = output_low_x(result, ramp)
    return {"hold": driver.state(condition, point.current, fingers, ramp.floor_top, 0.0, hold=True),
            "output low": driver.state(condition, point.current, fingers, low_end, 0.0),
            "overload": driver.state(condition, point.current, fingers, low_end, OVERLOAD_VOUT_V)}


def assemble(found, limits, window, sizes, own, at_ends, loops, tenth, drops, soft, x_low, kit_loops, states):
    """Every figure of the study in one dictionary, and the checks on it."""
    corners = [condition.name for condition in kit.CORNERS]
    tt = own["tt"]
    found["sizes"] = sizes_table(sizes, tt)
    found["bias"] = {name: {"unit_ua": 1e6 * result["bias"].current, "nb_v": result["bias"].nb,
                            "pb_v": result["bias"].pb, "rb_kohm": result["bias"].rb_ohm / 1e3,
                            "startup_pull_up_ua": 1e6 * result["startup"]["pull_up_a"],
                            "startup_release_ua": 1e6 * result["startup"]["release_a"]}
                     for name, result in own.items()}
    found["pass"] = {
        "fingers": sizes["fingers"], "finger_w_um": passdevice.FINGER_W, "l_um": passdevice.FINGER_L,
        "fingers_for_floor": sizes["floor_fingers"], "fingers_to_regulate": sizes["regulating_fingers"],
        "table": {name: [{"load_ma": 1e3 * entry.load, "gate_v": entry.gate, "gm_s": entry.gm, "gds_s": entry.gds,
                          "cgg_pf": 1e12 * entry.cgg, "vsd_v": entry.vsd}
                         for entry in result["pass"]] for name, result in own.items()},
        "dropout": drops,
    }
    found["loop"] = {name: [loop_row(entry, result) for entry in loops[name]] for name, result in own.items()}
    found["cc_tenth"] = {name: [entry["margins"].phase_margin for entry in tenth[name]] for name in own}
    found["kit_loop"] = kit_loops
    found["driver"] = {name: [{"load_ma": 1e3 * follower.load, "x_v": follower.nodes["X"], "g_v": follower.nodes["G"],
                               "d0_v": follower.nodes["D0"], "d1_v": follower.nodes["D1"], "vcf_v": follower.nodes["VCF"],
                               "gate_pole_mhz": follower.gate_pole_hz / 1e6,
                               "peaking_db": follower.peaking_db, "gain": follower.gain,
                               "gate_pf": 1e12 * follower.gate_c, "sink_ua": 1e6 * follower.sink_a,
                               "slew_ns": 1e9 * follower.slew_s, "floor_v": follower.floor}
                              for follower in result["followers"]] for name, result in own.items()}
    found["amplifier"] = {name: amplifier_rows(result, loops[name]) for name, result in own.items()}
    found["headroom"] = {name: headroom_row(result) for name, result in list(own.items()) + list(at_ends.items())}
    found["soft_start"] = {name: {"ramp_na": 1e9 * entry["ramp"].current_a,
                                  "release_us": 1e6 * entry["ramp"].release_s,
                                  "floor_top_v": entry["ramp"].floor_top, "ramp_bottom_v": entry["ramp"].bottom,
                                  "bottom_spare_v": entry["ramp"].bottom - (own[name]["condition"].vin - RAMP_BOTTOM_BELOW_VIN_V),
                                  "clamp_leak_na": 1e9 * entry["ramp"].leak_a,
                                  "rise_v": entry["detector"].rise, "fall_v": entry["detector"].fall,
                                  "vin_minimum_v": entry["detector"].vin_minimum,
                                  "tail_headroom_v": entry["detector"].tail_headroom,
                                  "vref_current_pa": 1e12 * entry["detector"].gate_current_a}
                           for name, entry in soft.items()}
    found["soft_start_x_low_v"] = x_low
    found["quiescent_ua"] = {name: 1e6 * max(quiescent(result, found, follower) for follower in result["followers"])
                             for name, result in own.items()}
    total, shares = budgets.offset(tt["amplifiers"][1])
    found["offset_uv"] = {"total": 1e6 * total, **{name: 1e6 * value for name, value in shares.items()}}
    found["quiescent_mismatch_ua"] = {
        name: found["quiescent_ua"][name] * (1 + QUIESCENT_SIGMAS * budgets.unit_sigma(result["bias"]))
        for name, result in own.items()}
    found["stress"] = stress_rows(own, soft, states)
    found["area"] = area_rows(sizes)
    found["startup"] = startup_rows(own, loops, soft)
    found["startup_corner"] = startup_corner(found["startup"])
    found["checks"] = [dataclasses.asdict(item) | {"passed": item.passed}
                       for item in run_checks(found, limits, window, corners)]
    return found


def sizes_table(sizes, tt):
    condition = tt["condition"]
    table = []
    for part in parts.PARTS:
        device = part.device
        table.append({"name": part.name, "block": part.block, "model": device.model, "w_um": device.w,
                      "l_um": device.l, "fingers": device.fingers, "current_ua": part.units * parts.BIAS_UA,
                      "reason": part.reason})

    def mim(name, params, reason):
        return {"name": name, "kind": "cap_cmim", "size": f"{params.rows} x {params.columns} units of {params.w:g} um",
                "value": f"{compensation.cc_farad(params, 'typ') * 1e12:.3f} pF", "reason": reason}

    def kilohm(units, places):
        return f"{compensation.serpentine_ohm(units, condition) / 1e3:.{places}f}"

    passive = [
        {"name": "R_B", "kind": "rppd", "size": f"1 um by {sizes['rb_length_um']:g} um",
         "value": f"{bias.rb_ohm(sizes['rb_length_um'], condition) / 1e3:.2f} kOhm",
         "reason": "one bias unit, 5 uA, at tt"},
        {"name": "R_CP", "kind": "rppd", "size": f"{sizes['rcp_units']} units of 0.5 um by 10 um",
         "value": f"{kilohm(sizes['rcp_units'], 1)} kOhm",
         "reason": f"{parts.FOLD_DROP_V:g} V across the folding sources at tt"},
        {"name": "R_S", "kind": "rppd", "size": f"{sizes['rs_units']} units of 0.5 um by 10 um",
         "value": f"{kilohm(sizes['rs_units'], 1)} kOhm",
         "reason": "A_mid for a load step of 8 mV at the lowest f_u"},
        mim("C_C", sizes["cc"], "zero at a quarter of the lowest f_u"),
        mim("C_FF", sizes["ff"], "across RF1, so FB's capacitance puts no pole in the loop"),
        mim("C_R", sizes["ramp"], f"the floor's release in {RAMP_AT_TT_S * 1e6:g} us at tt"),
        {"name": "R_TH", "kind": "rppd", "size": f"{sizes['rth_units'][0]} and {sizes['rth_units'][1]} units",
         "value": f"{kilohm(sizes['rth_units'][0], 0)} and {kilohm(sizes['rth_units'][1], 0)} kOhm",
         "reason": "the detector's falling and rising thresholds"},
        {"name": "R_DET", "kind": "rppd", "size": f"{sizes['rdet_units']} units",
         "value": f"{kilohm(sizes['rdet_units'], 0)} kOhm", "reason": "the detector's own filter, 10 ns with C_DET"},
        mim("C_DET", sizes["detect"], "the detector's own filter"),
    ]
    return {"devices": table, "passives": passive}


def loop_row(entry, result):
    stage, margins = entry["stage"], entry["margins"]
    index = [point.load for point in result["pass"]].index(entry["load_a"])
    follower = result["followers"][index]
    gm_pass, gds_pass = result["pass"][index].composite()
    a_mid = stage.gm_ea * stage.r_s
    zero = 1 / (2 * math.pi * stage.r_s * stage.c_c)
    return {
        "load_ma": 1e3 * entry["load_a"], "gm_pass_s": gm_pass, "gds_pass_s": gds_pass,
        "output_pole_khz": (gds_pass + 1 / (stage.rf1 + stage.rf2)) / (2 * math.pi * loop.LOAD_C) / 1e3,
        "beta": stage.rf2 / (stage.rf1 + stage.rf2), "a_mid": a_mid, "zero_mhz": zero / 1e6,
        "plan_unity_mhz": compensation.plan_unity_hz(stage.rf2 / (stage.rf1 + stage.rf2), gm_pass, follower.gain,
                                                     a_mid) / 1e6,
        "unity_mhz": margins.unity_hz / 1e6, "crossings": len(margins.crossings_hz),
        "phase_margin_deg": margins.phase_margin, "gain_margin_db": margins.gain_margin_db,
        "gate_pole_mhz": follower.gate_pole_hz / 1e6,
        "rs_pole_mhz": 1 / (2 * math.pi * stage.r_s * x_farad(stage)) / 1e6,
        "x_pf": 1e12 * x_farad(stage),
        "psrr_10k_db": entry["psrr_10k_db"],
        "load_step_mv": 1e3 * compensation.LOAD_STEP_A / (2 * math.pi * margins.unity_hz * loop.LOAD_C),
    }


def x_farad(stage):
    """What R_S sees at X: the amplifier's drains, half of R_S's body and MF1's gate to bulk.

    MF1's gate-source part rides on G and its gate-drain part on D0, so the
    plan's R_S pole leaves both to the loop model, as it always has.
    """
    follower = {name: point for name, _, point in stage.follower}["MF1"]
    return stage.x_c + stage.rs_c / 2 + follower["cgg"] - follower["cgs"] - follower["cgd"]


def amplifier_rows(result, loop_entries):
    rows = []
    for amp, entry in zip(result["amplifiers"], loop_entries):
        stage = entry["stage"]
        rows.append({"load_ma": 1e3 * entry["load_a"], "gm_ms": 1e3 * amp.gm, "r_x_mohm": amp.r_x / 1e6,
                     "dc_gain_db": 20 * math.log10(amp.gm * amp.r_x),
                     "gain_10k": abs(loop.amplifier_response(stage, 1e4)),
                     "gain_4meg": abs(loop.amplifier_response(stage, 4e6)),
                     "boost_p": amp.boost_p, "boost_n": amp.boost_n,
                     "fold_pole_mhz": amp.fold_pole_hz / 1e6, "mirror_pole_mhz": amp.mirror_pole_hz / 1e6,
                     "current_ua": 1e6 * amp.current,
                     "headroom_v": amp.headroom})
    return rows


def headroom_row(result):
    """Needed and available ranges of X and G at one condition, both in V."""
    condition = result["condition"]
    followers, amps = result["followers"], result["amplifiers"]
    x_needed = (min(f.nodes["X"] for f in followers), max(f.nodes["X"] for f in followers))
    g_needed = (min(f.nodes["G"] for f in followers), max(f.nodes["G"] for f in followers))
    low_amp = amps[[f.nodes["X"] for f in followers].index(x_needed[0])]
    high_amp = amps[[f.nodes["X"] for f in followers].index(x_needed[1])]
    x_available = (low_amp.nodes["N"] + low_amp.points["MA13"]["vdss"],
                   high_amp.nodes["F"] - high_amp.points["MA9"]["vdss"])
    top = min(followers, key=lambda f: f.nodes["G"])
    g_available = (max(f.points["MF3"]["vdss"] for f in followers),
                   min(x_available[1] - f.points["MF1"]["vgs"] for f in followers))
    spare = min(x_needed[0] - x_available[0], x_available[1] - x_needed[1],
                g_needed[0] - g_available[0], g_available[1] - g_needed[1])
    spans = [(name, value) for amp in amps for name, value in amp.headroom.items()]
    spans += [(name, f.points[name]["vds"] - f.points[name]["vdss"]) for f in followers for name in DRIVER_SATURATED]
    spans += list(result["bias"].headroom.items())
    tightest, saturation = min(spans, key=lambda item: item[1])
    return {"vin_v": condition.vin, "x_needed": x_needed, "x_available": x_available, "g_needed": g_needed,
            "g_available": g_available, "spare_v": spare, "saturation_v": saturation,
            "tightest": tightest, "lowest_g_load_ma": 1e3 * top.load}


# the driver's devices that must stay saturated; MF6 is a closed switch while G is high
DRIVER_SATURATED = ("MF1", "MF5", "MF2", "MF3", "MF4")


def dc_nodes(result, index, soft):
    """Every net of the regulator at one DC point, VREF up and the hold released."""
    condition = result["condition"]
    amp, follower, point = result["amplifiers"][index], result["followers"][index], result["bias"]
    n, p = amp.nodes, amp.points
    ramp, detector = soft["ramp"], soft["detector"]
    nodes = dict(point.nodes)
    nodes.update({name: value for name, value in follower.nodes.items()})
    nodes.update(ramp.settled)
    nodes.update({"VIN": condition.vin, "VSS": 0.0, "VREFF": softstart.VREF, "FB": softstart.VREF,
             "VCI": n["VCI"], "CI1": n["VCI"] - p["MB10"]["vgs"], "VCP": n["VCP"], "CP1": n["VCP"] + p["MB12"]["vgs"],
             "T": n["T"], "PA": n["P"], "PB2": n["P"], "F1": n["F"], "F2": n["F"], "NG": n["NG"],
             "X": follower.nodes["X"], "BPG": n["BPG"], "N1": n["N1"], "N2": n["N"], "VCO": n["VCO"],
             "S1": n["S"], "S2": n["S"], "TP": n["TP"], "K1": p["MP8"]["vgs"]})
    nodes.update(detector.up)
    return nodes


def cascode_gate_at_1na(condition):
    return kit.sweep(condition, {"MA4": (find("MA4").device, 0.5, 0.8)})["MA4"].at_current(1e-9)["vgs"]


def output_low_nodes(result, soft, held, vout, drain):
    """VOUT below regulation with the floor released: FB low, X at the amplifier's low end, the driver held there.

    The feedback side of the pair carries nothing, so its drain rises to the
    hv cascode's gate voltage at 1 nA (drain) below VIN; the rest stays at its 100 mA level.
    """
    rf1, rf2 = divider.resistances(result["condition"])
    nodes = dc_nodes(result, len(result["pass"]) - 1, soft)
    nodes.update(held)
    nodes.update({"FB": vout * rf2 / (rf1 + rf2), "PA": drain})
    return nodes


def late_reference_nodes(result, soft, held, cascode):
    """The hold with VIN up and VREF at 0 V: G and VR held at VIN, the pair's gates at 0 V.

    With no current in the pair, its drains rise until the hv cascodes, gates
    at VIN, stop conducting; their gate voltage at 1 nA bounds that level.
    """
    condition = result["condition"]
    vin = condition.vin
    amp = result["amplifiers"][0]
    ramp, detector = soft["ramp"], soft["detector"]
    nodes = dc_nodes(result, 0, soft)
    nodes.update(held)
    nodes.update(ramp.hold)
    nodes.update({"VREFF": 0.0, "FB": 0.0, "T": 0.0, "PA": vin - cascode, "PB2": vin - cascode,
                  "F1": vin, "F2": vin, "VR": vin,
                  "S1": vin - amp.points["MP1"]["vgs"], "S2": vin - amp.points["MP1"]["vgs"]})
    nodes["TP"] = nodes["S1"] + amp.points["MP3"]["vgs"]
    nodes.update(detector.hold)
    return nodes


def stress_rows(own, soft, held):
    """The worst thin-oxide voltage at each condition: the three loads after the ramp, the hold, VOUT low and an overload."""
    rows = {}
    for name, result in own.items():
        states = {f"{1e3 * entry.load:g} mA": dc_nodes(result, index, soft[name])
                  for index, entry in enumerate(result["pass"])}
        cascode = cascode_gate_at_1na(result["condition"])
        drain = result["condition"].vin - cascode
        states["late reference"] = late_reference_nodes(result, soft[name], held[name]["hold"], cascode)
        states["output low"] = output_low_nodes(result, soft[name], held[name]["output low"], 0.0, drain)
        states["overload"] = output_low_nodes(result, soft[name], held[name]["overload"], OVERLOAD_VOUT_V, drain)
        for state, nodes in states.items():
            table = budgets.stress(nodes)
            if state in LOW_STATES:
                floor_values = table.pop(FLOOR_DEVICE)
                floor = budgets.worst_stress({FLOOR_DEVICE: floor_values})
                rows[f"{name}, {state}, floor device"] = {"device": floor[0], "pair": floor[1], "volts": floor[2],
                                                          "junction_v": floor_values["junction"]}
            device, pair, volts = budgets.worst_stress(table)
            junction = max(values["junction"] for values in table.values())
            rows[f"{name}, {state}"] = {"device": device, "pair": pair, "volts": volts, "junction_v": junction}
    return rows


def area_rows(sizes):
    serpentine = compensation.serpentine
    serpentines = {"R_S": serpentine(sizes["rs_units"]), "R_CP": serpentine(sizes["rcp_units"]),
                   "R_TH": serpentine(sum(sizes["rth_units"])), "R_DET": serpentine(sizes["rdet_units"]),
                   "R_B": bias.rb_params(sizes["rb_length_um"])}
    found = budgets.areas(sizes["cc"], sizes["ff"], sizes["ramp"], sizes["detect"], serpentines)
    blocks = sum(found.values())

    # what each change would save, with the packing factor
    drawn = cells.CELLS["passarray_20mm"]
    rows = -(-sizes["regulating_fingers"] // drawn.per_row)
    fewer = rows * drawn.per_row
    trimmed = budgets.footprint(budgets.passarray_module(), dataclasses.replace(drawn, fingers=fewer, rows=rows))
    third = smallest_array(compensation.cc_farad(sizes["ramp"], "typ") / 3)
    savings = {
        f"pass array at {fewer} fingers, the least that hold 1.2 V at slow and 100 mA":
            (found["pass array"] - trimmed) * budgets.PACKING,
        "C_R at a third of the ramp current": (found["C_R"] - budgets.footprint(capmim, third)) * budgets.PACKING,
        "packing and routing at 10 % instead of 15 %": blocks * (budgets.PACKING - 1.10),
    }
    return {"primitives_um2": found, "blocks_um2": blocks, "packing": budgets.PACKING,
            "total_um2": blocks * budgets.PACKING,
            "savings_um2": {change: saving for change, saving in savings.items() if saving > 0}}


def startup_rows(own, loops, soft):
    """Overshoot estimate for a start with the reference already up, at each condition.

    VOUT follows the pass current with the load's time constant R C, so when it
    reaches 1.2 V the current is ahead by its rate of rise times R C. The loop
    takes about 1 / (2 pi f_u) to answer, and the excess charges C_L meanwhile.
    """
    rows = {}
    for name, result in own.items():
        ramp = soft[name]["ramp"]
        overshoots, rises = {}, {}
        for position, resistance in ((0, 30.0), (2, 12.0)):
            entry, follower = result["pass"][position], result["followers"][position]
            rise = entry.composite()[0] * follower.gain * ramp.slope_v_per_s
            answer = 1 / (2 * math.pi * loops[name][position]["margins"].unity_hz)
            lag = resistance * loop.LOAD_C
            load = f"{resistance:g} Ohm"
            overshoots[load] = rise * (lag * answer + answer ** 2 / 2) / loop.LOAD_C
            rises[load] = rise
        load, overshoot = checks.worst(overshoots, "max")
        rows[name] = {"load": load, "overshoot_mv": 1e3 * overshoot, "current_rise_ma_per_us": rises[load] * 1e-3}
    return rows


def startup_corner(rows):
    """The condition with the highest overshoot, where the late-reference startup row runs."""
    return checks.worst({name: row["overshoot_mv"] for name, row in rows.items()}, "max")[0]


def run_checks(found, limits, window, corners):
    own = list(found["loop"])
    loop_at = {f"{name}, {row['load_ma']:g} mA": row for name in own for row in found["loop"][name]}
    kit_at = {f"{name}, {row['load_ma']:g} mA": row for name in own for row in found["kit_loop"][name]
              if row["wiring"] == "plain"}
    drops = found["pass"]["dropout"]
    # the quarter array must miss the row at one corner at least, so the highest corner stands for all
    quarter = checks.worst({name: row["quarter_mv"] for name, row in drops.items()}, "max")
    devices = found["sizes"]["devices"]
    soft = found["soft_start"]
    vref = softstart.VREF
    items = [
        checks.check("divider_vout_lo", "VOUT of the drawn divider at every condition", window[0], "min",
                     {name: row["vout_v"] for name, row in found["divider"]["conditions"].items()}, "V"),
        checks.check("divider_vout_hi", "VOUT of the drawn divider at every condition", window[1], "max",
                     {name: row["vout_v"] for name, row in found["divider"]["conditions"].items()}, "V"),
        checks.check("divider_segment_short", "distance outside the window with one segment shorted",
                     divider.MARGIN_V, "min",
                     {f"{row['half']} segment {row['segment']}": row["outside_v"]
                      for row in found["divider"]["segment_shorts"]}, "V"),
        checks.check("pass_fingers", "drawn fingers against those that carry 100 mA at slow with VOUT at 1.164 V",
                     found["pass"]["fingers_for_floor"], "min", {"slow": found["pass"]["fingers"]}, "fingers"),
        checks.check("dropout", "dropout at 70 mA of the drawn array", spec.bound(limits, "dropout", "max"), "max",
                     {name: row["full_mv"] for name, row in drops.items()}, "mV"),
        checks.check("dropout_quarter_width", "dropout at 70 mA of a quarter of the array, highest corner",
                     spec.bound(limits, "dropout", "max") + 1e-9, "min", dict([quarter]), "mV"),
        checks.check("finger_width", "widest finger of any device", 10.0, "max",
                     {row["name"]: row["w_um"] for row in devices}, "um"),
        checks.check("finger_length", "longest finger of any device", 10.0, "max",
                     {row["name"]: row["l_um"] for row in devices}, "um"),
        checks.check("finger_minimum_length", "channel length less the kit's minimum for the device", 0.0, "min",
                     {row["name"]: row["l_um"] - L_MIN[row["model"]] for row in devices}, "um"),
        checks.check("gate_pole", "follower's lower pole with the pass gate", POLE_MIN_HZ / 1e6, "min",
                     {where: row["gate_pole_mhz"] for where, row in loop_at.items()}, "MHz"),
        checks.check("rs_pole", "R_S against the capacitance at X", POLE_MIN_HZ / 1e6, "min",
                     {where: row["rs_pole_mhz"] for where, row in loop_at.items()}, "MHz"),
        checks.check("phase_margin", "worst over every unity-gain crossing, with 10 degrees for extraction and mismatch",
                     spec.bound(limits, "phase_margin", "min") + PM_SPARE_DEG, "min",
                     {where: row["phase_margin_deg"] for where, row in loop_at.items()}, "deg"),
        checks.check("loop_model_phase", "study's phase margin less the kit loop's, either way",
                     kitloop.PHASE_BAND_DEG, "max",
                     {where: abs(row["study"]["phase_margin_deg"] - row["kit"]["phase_margin_deg"])
                      for where, row in kit_at.items()}, "deg"),
        checks.check("loop_model_gain", "study's gain margin less the kit loop's, either way",
                     kitloop.GAIN_BAND_DB, "max",
                     {where: abs(row["study"]["gain_margin_db"] - row["kit"]["gain_margin_db"])
                      for where, row in kit_at.items()}, "dB"),
        checks.check("phase_margin_cc_tenth", "with C_C at a tenth, at the specification's corners",
                     CC_TENTH_MAX_DEG, "max",
                     {f"{name}, {row['load_ma']:g} mA": value for name in corners
                      for row, value in zip(found["loop"][name], found["cc_tenth"][name])}, "deg"),
        checks.check("psrr_10k", "VIN to VOUT at 10 kHz, full small-signal model", PSRR_OWN_DB, "min",
                     {where: row["psrr_10k_db"] for where, row in loop_at.items()}, "dB"),
        checks.check("load_step", "dI / (2 pi f_u C_L) for 14.5 mA", spec.bound(limits, "load_step", "max"), "max",
                     {where: row["load_step_mv"] for where, row in loop_at.items()}, "mV"),
        checks.check("quiescent_tt", "VIN current less the load at tt", IQ_TT_UA, "max",
                     {"tt": found["quiescent_ua"]["tt"]}, "uA"),
        checks.check("quiescent", "VIN current less the load at every corner and crossing",
                     spec.bound(limits, "quiescent", "max"), "max", found["quiescent_ua"], "uA"),
        checks.check("headroom", "spare of the X and G ranges, at both ends of the input range",
                     budgets.HEADROOM_SPARE_V, "min",
                     {name: row["spare_v"] for name, row in found["headroom"].items()}, "V"),
        checks.check("saturation", "drain voltage less saturation voltage, tightest amplifier device",
                     SATURATION_MIN_V, "min",
                     {name: row["saturation_v"] for name, row in found["headroom"].items()}, "V"),
        checks.check("thin_oxide", "largest gate-source, gate-drain or drain-source voltage of a thin-oxide device",
                     budgets.OXIDE_LIMIT_V, "max",
                     {where: row["volts"] for where, row in found["stress"].items()
                      if not where.endswith("floor device")}, "V"),
        checks.check("junction", "largest junction voltage of a thin-oxide device", budgets.JUNCTION_LIMIT_V, "max",
                     {where: row["junction_v"] for where, row in found["stress"].items()}, "V"),
        checks.check("slew", "the sink alone moves the whole gate capacitance by 60 mV",
                     1e9 * driver.SLEW_TIME_S, "max",
                     {f"{name}, {row['load_ma']:g} mA": row["slew_ns"]
                      for name in found["driver"] for row in found["driver"][name]}, "ns"),
        checks.check("ramp_bottom", "VR once the ramp is over, less VIN - 1.2 V", 0.0, "min",
                     {name: row["bottom_spare_v"] for name, row in soft.items()}, "V"),
        checks.check("clamp_leak", "MC1's current into X once the ramp is over, X at its lowest",
                     CLAMP_LEAK_MAX_NA, "max", {name: row["clamp_leak_na"] for name, row in soft.items()}, "nA"),
        checks.check("quiescent_mismatch", "quiescent current with the bias unit 3 sigma high",
                     spec.bound(limits, "quiescent", "max"), "max", found["quiescent_mismatch_ua"], "uA"),
        checks.check("ramp_short", "floor's release past the lowest X", RAMP_S[0] * 1e6, "min",
                     {name: soft[name]["release_us"] for name in corners}, "us"),
        checks.check("ramp_long", "floor's release past the lowest X", RAMP_S[1] * 1e6, "max",
                     {name: soft[name]["release_us"] for name in corners}, "us"),
        checks.check("detector_trip", "rising trip of the VREF detector", vref - TRIP_MARGIN_V, "max",
                     {name: row["rise_v"] for name, row in soft.items()}, "V"),
        checks.check("detector_hysteresis", "rising less falling trip", HYSTERESIS_MIN_V, "min",
                     {name: row["rise_v"] - row["fall_v"] for name, row in soft.items()}, "V"),
        checks.check("detector_tail", "comparator tail's headroom at the rising trip", DETECT_TAIL_MIN_V, "min",
                     {name: row["tail_headroom_v"] for name, row in soft.items()}, "V"),
        checks.check("offset", "input-referred sigma of the amplifier at tt", OFFSET_MAX_V * 1e6, "max",
                     {"tt": found["offset_uv"]["total"]}, "uV"),
        checks.check("bias_startup", "start-up release over pull-up, with the bias running", 3.0, "min",
                     {name: row["startup_release_ua"] / row["startup_pull_up_ua"]
                      for name, row in found["bias"].items()}, ""),
    ]
    return items


L_MIN = tech.L_MIN


def stretch(found, limits):
    """Stretch rows of the specification that the study estimates; printed, never failed."""
    loop_at = [row for rows in found["loop"].values() for row in rows]
    return [
        checks.Check("area", "regulator area from the primitives with packing", spec.bound(limits, "area", "max"),
                     "max", found["area"]["total_um2"], "all blocks", "um2"),
        checks.Check("gain_margin", "worst over every -180 degree crossing", spec.bound(limits, "gain_margin", "min"),
                     "min", min(row["gain_margin_db"] for row in loop_at), "all loads", "dB"),
        checks.check("floor_device_output_low", "MC1's largest terminal voltage with VOUT low (open, tests/misses.md)",
                     budgets.OXIDE_LIMIT_V, "max",
                     {where.removesuffix(", floor device"): row["volts"] for where, row in found["stress"].items()
                      if where.endswith("floor device")}, "V"),
        checks.check("phase_margin_bondwire", "kit loop with bond wire and ESL, worst over every crossing",
                     spec.bound(limits, "phase_margin_bondwire", "min"), "min",
                     {f"{name}, {row['load_ma']:g} mA": row["kit"]["phase_margin_deg"]
                      for name, rows in found["kit_loop"].items() for row in rows if row["wiring"] == "bond"}, "deg"),
    ]


def plain(value):
    """JSON-ready copy with floats to six significant digits."""
    if dataclasses.is_dataclass(value):
        return plain(dataclasses.asdict(value))
    if isinstance(value, dict):
        return {str(key): plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [plain(item) for item in value]
    if isinstance(value, (bool, np.bool_)):
        return bool(value)
    if isinstance(value, (int, np.integer)):
        return int(value)
    if isinstance(value, (float, np.floating)):
        return float(f"{value:.6g}") if math.isfinite(value) else str(value)
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m design.ldo.sizing", description=__doc__.split("\n")[0])
    parser.add_argument("--json", type=Path, default=JSON_PATH)
    parser.add_argument("--note", type=Path, default=NOTE_PATH)
    parser.add_argument("--jobs", type=int, default=min(4, os.cpu_count() or 1),
                        help="ngspice runs at once, each on one thread")
    options = parser.parse_args(argv)
    try:
        found = run(options.jobs)
        limits = spec.load()
    except (FileNotFoundError, kit.SimulationError, spec.SpecError, ValueError) as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 2
    items = [checks.Check(**{key: value for key, value in entry.items() if key != "passed"})
             for entry in found["checks"]]
    stretched = stretch(found, limits)
    found["stretch"] = [dataclasses.asdict(item) | {"passed": item.passed} for item in stretched]
    document = {"generated": "generated by design/ldo/sizing.py (make sizing) from the kit's models; edit the study, not this file"} | plain(found)
    options.json.parent.mkdir(parents=True, exist_ok=True)
    options.json.write_text(json.dumps(document, indent=1) + "\n")
    options.note.parent.mkdir(parents=True, exist_ok=True)
    options.note.write_text(note.render(document))
    for item in items + stretched:
        print(item.line() + ("  (stretch)" if item in stretched else ""))
    failed = checks.failures(items)
    if failed:
        print("sizing: failed: " + ", ".join(item.key for item in failed), file=sys.stderr)
        return 1
    print(f"sizing: all {len(items)} checks pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
