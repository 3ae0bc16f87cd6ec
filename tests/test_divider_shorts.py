"""VOUT with one divider segment, or one unit, shorted, from the study's divider figures."""

import dataclasses

import pytest

from design.ldo import divider, kit, spec
from design.ldo.divider import DIVIDER, halves, segment_shorts, vout

WINDOW = (1.164, 1.236)
MARGIN = 0.010


def outside(volts):
    return divider.outside(volts, WINDOW)


def test_study_takes_the_same_window_and_margin():
    limits = spec.load()
    assert (spec.bound(limits, "vout_lo", "min"), spec.bound(limits, "vout_hi", "max")) == WINDOW
    assert divider.MARGIN_V == MARGIN
    assert divider.VREF == 0.637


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
    """The same with each segment's resistance from the kit's model at tt, heads and bends included."""
    tt = kit.CONDITIONS["tt"]
    upper, lower = halves(DIVIDER)
    rf1, rf2 = divider.resistances(tt)
    for count in upper:
        assert outside(vout(rf1 - divider.segment_ohm(count, tt), rf2)) >= MARGIN
    for count in lower:
        assert outside(vout(rf1, rf2 - divider.segment_ohm(count, tt))) >= MARGIN


def test_single_unit_short_stays_inside():
    # No output row can catch this; only lvs can, and it lets it through (tests/misses.md).
    shorts = divider.unit_shorts(DIVIDER)
    low, high = shorts["RF1"], shorts["RF2"]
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
