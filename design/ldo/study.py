"""The regulator study at every condition: operating points, then compensation, then the loop."""

from concurrent.futures import ProcessPoolExecutor
import math

from garprim import cells

from design.ldo import amplifier, bias, compensation, divider, driver, loop, passdevice, passives

FINGERS = cells.CELLS["passarray_20mm"].fingers
INPUT_ENDS = (1.35, 1.6)


def at_condition(job):
    """Operating points of one condition (at its own VIN, or at another end of the input range)."""
    condition, rb_length, rcp_units, fingers, vout = job
    point = bias.core(condition, bias.rb_ohm(rb_length, condition))
    rcp = compensation.serpentine_ohm(rcp_units, condition)
    table = passdevice.table(condition, fingers, vout)
    followers = driver.evaluate(condition, point.current, table, fingers, vout)
    amplifiers = [amplifier.evaluate(condition, point.current, follower.nodes["X"], rcp) for follower in followers]
    return {"condition": condition, "bias": point, "pass": table, "followers": followers,
            "amplifiers": amplifiers, "startup": bias.startup(condition, point)}


def run_jobs(jobs, workers):
    if workers <= 1:
        return [at_condition(job) for job in jobs]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(at_condition, jobs))


def stage(result, index, rs_units, cc_params, ff_c=0.0, cc_scale=1.0):
    """The loop's small-signal values at one condition and load."""
    condition = result["condition"]
    amp, follower, entry = result["amplifiers"][index], result["followers"][index], result["pass"][index]
    rf1, rf2 = divider.resistances(condition)
    pair = amp.points["MA1"]
    upper, lower = divider.halves()
    divider_c = passives.rppd_body_f(divider.DIVIDER.w, divider.DIVIDER.l * (sum(upper) + sum(lower)))
    x_c = amp.x_capacitance + compensation.WIRING_ALLOWANCE_F
    return loop.Stage(
        gm_ea=amp.gm, fold_pole_hz=amp.fold_pole_hz, mirror_pole_hz=amp.mirror_pole_hz,
        r_up=amp.r_up, r_down=amp.r_down, x_c=x_c,
        r_s=compensation.serpentine_ohm(rs_units, condition),
        c_c=cc_scale * compensation.cc_farad(cc_params, condition.passives),
        rs_c=compensation.rs_body_f(rs_units),
        follower=follower.stamps(), wiring_c=compensation.WIRING_ALLOWANCE_F,
        pass_point=entry.point,
        wiring=passdevice.WIRING_OHM, rf1=rf1, rf2=rf2,
        # half of the divider's body on FB, and the pair's gate less what its source takes along
        fb_c=divider_c / 4 + pair["cgg"] - pair["cgs"] / 2 + compensation.WIRING_ALLOWANCE_F,
        ff_c=ff_c)


def size_compensation(results):
    """R_S in rppd units and C_C in MIM units from the plan's f_u and zero rules."""
    needed = compensation.needed_unity_hz()
    units = 1
    for result in results:
        condition = result["condition"]
        feedback = compensation.beta(condition)
        for amp, follower, entry in zip(result["amplifiers"], result["followers"], result["pass"]):
            gm_pass, _ = entry.composite()
            a_mid = needed * 2 * math.pi * loop.LOAD_C / (feedback * gm_pass * follower.gain)
            ohm = a_mid / amp.gm
            while compensation.serpentine_ohm(units, condition) < ohm:
                units += 1
    cc_units = 1
    for result in results:
        condition = result["condition"]
        r_s = compensation.serpentine_ohm(units, condition)
        feedback = compensation.beta(condition)
        for amp, follower, entry in zip(result["amplifiers"], result["followers"], result["pass"]):
            gm_pass, _ = entry.composite()
            unity = compensation.plan_unity_hz(feedback, gm_pass, follower.gain, amp.gm * r_s)
            farad = compensation.ZERO_RATIO / (2 * math.pi * r_s * unity)
            while compensation.cc_farad(compensation.cc_params(cc_units), condition.passives) < farad:
                cc_units += 1
    return units, cc_units


def loop_figures(result, rs_units, cc_params, **options):
    found = []
    hertz = loop.frequencies()
    for index, entry in enumerate(result["pass"]):
        values = stage(result, index, rs_units, cc_params, **options)
        margins = loop.margins(hertz, loop.loop_gain(values, hertz))
        found.append({"load_a": entry.load, "stage": values, "margins": margins,
                      "psrr_10k_db": loop.psrr_db(values, 1e4)})
    return found
