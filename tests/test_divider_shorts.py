"""VOUT with one divider segment, or one unit, shorted, from the divider's own parameters."""

import dataclasses

import pytest

from garprim import cells, rppd

VREF = 0.637
WINDOW = (1.164, 1.236)
MARGIN = 0.010


def halves(params):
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


def segment_shorts(params):
    """VOUT for each segment shorted in turn, as (half, position, units, volts)."""
    upper, lower = halves(params)
    found = []
    for index, count in enumerate(upper):
        found.append(("RF1", index, count, vout(sum(upper) - count, sum(lower))))
    for index, count in enumerate(lower):
        found.append(("RF2", index, count, vout(sum(upper), sum(lower) - count)))
    return found


def outside(volts):
    """How far VOUT lies outside the window, in V; negative inside."""
    return max(WINDOW[0] - volts, volts - WINDOW[1])


DIVIDER = cells.CELLS["rppd_divider"]


def test_divider_as_drawn_sits_in_the_window():
    upper, lower = halves(DIVIDER)
    assert (sum(upper), sum(lower)) == (38, 43)
    assert vout(sum(upper), sum(lower)) == pytest.approx(1.19993, abs=1e-5)


@pytest.mark.parametrize("case", segment_shorts(DIVIDER), ids=lambda case: f"{case[0]}_{case[1]}")
def test_every_segment_short_leaves_the_window(case):
    half, index, count, volts = case
    assert outside(volts) >= MARGIN, f"{half} segment {index} ({count} units) shorted gives {volts:.4f} V"


def test_segment_shorts_land_where_expected():
    volts = {(half, count): round(value, 4) for half, _, count, value in segment_shorts(DIVIDER)}
    assert volts == {("RF1", 5): 1.1259, ("RF1", 4): 1.1407, ("RF2", 5): 1.274, ("RF2", 4): 1.2577}


def test_segment_shorts_as_drawn():
    """The same with each segment's resistance from the kit's model, heads and bends included."""
    def ohms(count):
        length, bends = rppd.segment_size(DIVIDER, count)
        weff = DIVIDER.w + 0.006
        return 260 * ((bends + 1) * length + bends * (2 / 1.85 * weff + rppd.GAP)) / weff + 70 / DIVIDER.w

    upper, lower = halves(DIVIDER)
    rf1, rf2 = sum(map(ohms, upper)), sum(map(ohms, lower))
    for count in upper:
        assert outside(vout(rf1 - ohms(count), rf2)) >= MARGIN
    for count in lower:
        assert outside(vout(rf1, rf2 - ohms(count))) >= MARGIN


def test_single_unit_short_stays_inside():
    # No output row can catch this; only lvs can, and it lets it through (tests/misses.md).
    upper, lower = halves(DIVIDER)
    low = vout(sum(upper) - 1, sum(lower))
    high = vout(sum(upper), sum(lower) - 1)
    assert (round(low, 4), round(high, 4)) == (1.1851, 1.2133)
    assert outside(low) < 0 and outside(high) < 0


def test_a_six_unit_segment_in_rf2_would_pass_and_a_three_unit_one_fail():
    longer = dataclasses.replace(DIVIDER, segments=DIVIDER.segments[:8] + (6, 6, 6, 6, 6, 6, 7))
    assert all(outside(case[3]) >= MARGIN for case in segment_shorts(longer))
    shorter = dataclasses.replace(DIVIDER, segments=DIVIDER.segments[:8] + (3,) + DIVIDER.segments[9:])
    assert any(outside(case[3]) < MARGIN for case in segment_shorts(shorter))


@pytest.mark.parametrize("volts, expected", [(1.154, 0.010), (1.246, 0.010), (1.2, -0.036), (1.1641, -0.0001)])
def test_distance_outside_the_window(volts, expected):
    assert outside(volts) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("taps, word", [
    ((("VSENSE", 0), ("VSS", 17)), "no tap FB"),
    ((("VSENSE", 0), ("FB", 8)), "no tap VSS"),
    ((("FB", 0), ("VSENSE", 8), ("VSS", 17)), "not in order"),
])
def test_divider_without_its_taps_fails(taps, word):
    with pytest.raises(ValueError, match=word):
        segment_shorts(dataclasses.replace(DIVIDER, taps=taps))
