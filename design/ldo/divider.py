"""Output divider: ratio, VOUT, resistance at each condition and VOUT under single shorts."""

from garprim import cells, rppd

from design.ldo import passives

VREF = 0.637
PLAN_RATIO = 0.884
MARGIN_V = 0.010        # a shorted segment must land this far outside the window
DIVIDER = cells.CELLS["rppd_divider"]


def halves(params=DIVIDER):
    """Unit counts of the segments in RF1 (VSENSE to FB) and RF2 (FB to VSS)."""
    taps = dict(params.taps)
    for name in ("VSENSE", "FB", "VSS"):
        if name not in taps:
            raise ValueError(f"the divider has no tap {name}")
    top, middle, bottom = taps["VSENSE"], taps["FB"], taps["VSS"]
    if not top < middle < bottom:
        raise ValueError(f"taps VSENSE, FB and VSS are at boundaries {top}, {middle} and {bottom}, not in order")
    return list(params.segments[top:middle]), list(params.segments[middle:bottom])


def vout(rf1, rf2):
    return VREF * (1 + rf1 / rf2)


def segment_ohm(count, condition, params=DIVIDER):
    length, bends = rppd.segment_size(params, count)
    return passives.rppd_ohm(params.w, length, bends, condition)


def resistances(condition, params=DIVIDER):
    upper, lower = halves(params)
    return (sum(segment_ohm(count, condition, params) for count in upper),
            sum(segment_ohm(count, condition, params) for count in lower))


def outside(volts, window):
    """How far VOUT lies outside the window, in V; negative inside."""
    return max(window[0] - volts, volts - window[1])


def segment_shorts(params=DIVIDER):
    """VOUT for each segment shorted in turn, as (half, position, units, volts), counting units."""
    upper, lower = halves(params)
    found = []
    for index, count in enumerate(upper):
        found.append(("RF1", index, count, vout(sum(upper) - count, sum(lower))))
    for index, count in enumerate(lower):
        found.append(("RF2", index, count, vout(sum(upper), sum(lower) - count)))
    return found


def unit_shorts(params=DIVIDER):
    upper, lower = halves(params)
    return {"RF1": vout(sum(upper) - 1, sum(lower)), "RF2": vout(sum(upper), sum(lower) - 1)}


def figures(conditions, window):
    upper, lower = halves()
    table = {}
    for condition in conditions:
        rf1, rf2 = resistances(condition)
        table[condition.name] = {"rf1_ohm": rf1, "rf2_ohm": rf2, "vout_v": vout(rf1, rf2),
                                 "current_a": vout(rf1, rf2) / (rf1 + rf2)}
    shorts = [{"half": half, "segment": index, "units": count, "vout_v": volts,
               "outside_v": outside(volts, window)} for half, index, count, volts in segment_shorts()]
    return {
        "plan_vout_v": VREF * (1 + PLAN_RATIO),
        "units": [sum(upper), sum(lower)],
        "ratio": sum(upper) / sum(lower),
        "vout_v": vout(sum(upper), sum(lower)),
        "segments": {"RF1": upper, "RF2": lower},
        "conditions": table,
        "segment_shorts": shorts,
        "unit_shorts": {half: {"vout_v": volts, "outside_v": outside(volts, window)}
                        for half, volts in unit_shorts().items()},
    }
