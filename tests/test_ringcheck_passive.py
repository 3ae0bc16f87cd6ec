import re

import klayout.db as kdb
import pytest

from cases import ringcheck_passive_cases as cases
from garprim import ringcheck

PLACE = re.compile(r"\((-?\d+\.\d\d), (-?\d+\.\d\d)\) um")


@pytest.fixture(scope="session")
def clean(tmp_path_factory):
    folders = {}
    for sample in (cases.ARRAY, cases.STRING):
        folder = str(tmp_path_factory.mktemp("passive") / sample[0])
        cases.clean(folder, sample)
        folders[sample[0]] = folder
    return folders


def run(folder, sample):
    name, _ = sample
    return ringcheck.check(cases.gds_path(folder, name), name, cases.spice_path(folder, name))


# Clean samples


@pytest.mark.parametrize("sample, model, count", [(cases.ARRAY, "cap_cmim", 16), (cases.STRING, "rppd", 4)])
def test_clean_sample_passes(clean, sample, model, count):
    result = run(clean[sample[0]], sample)
    assert result.problems == []
    assert dict(result.devices) == {model: count}
    assert result.rings == {"ptap": 1}


# Deliberate faults


@pytest.mark.parametrize("case, words, count", [
    ("array_no_ring", ["no tap ring at all around the 16 devices"], 1),
    ("array_without_dummies", ["edge unit of the MIM array", "is not a dummy (top plate TOP, bottom plate BOT)"], 12),
    ("array_ties_cut", ["edge unit of the MIM array", "is not a dummy", "bottom plate BOT"], 12),
    ("array_renumbered", ["no device (MOS gate", "0 cap_cmim devices in the layout, 16 in"], 2),
    ("string_no_ring", ["no tap ring at all around the 4 devices"], 1),
    ("string_first_dummy_untied", ["end body of the rppd string", "is not a dummy (heads on"], 1),
    ("string_last_dummy_untied", ["end body of the rppd string", "is not a dummy (heads on"], 1),
    ("string_renumbered", ["no device (MOS gate", "0 rppd devices in the layout, 4 in"], 2),
])
def test_fault_is_named_and_placed(clean, tmp_path, case, words, count):
    sample, make = cases.CASES[case]
    folder = str(tmp_path / case)
    make(clean[sample[0]], folder)
    result = run(folder, sample)
    text = "\n".join(result.problems)
    for word in words:
        assert word in text, text
    assert len(result.problems) == count, text
    assert all(line.startswith(sample[0] + ": ") for line in result.problems)
    assert PLACE.search(text), f"no place in um: {text}"


def test_untied_dummy_is_the_one_at_that_end(clean, tmp_path):
    for end, case in (("first", "string_first_dummy_untied"), ("last", "string_last_dummy_untied")):
        sample, make = cases.CASES[case]
        folder = str(tmp_path / case)
        make(clean[sample[0]], folder)
        (problem,) = run(folder, sample).problems
        x = float(PLACE.findall(problem)[1][0])
        legs = cases.rppd.plan(sample[1]).legs
        leg = legs[0] if end == "first" else legs[-1]
        assert leg.x <= x <= leg.x + sample[1].w, problem


# Geometry helpers


def boxes(*corners):
    return [kdb.Polygon(kdb.Box(*corner)) for corner in corners]


def test_outer_units_of_a_three_by_three_array():
    units = boxes(*[(x, y, x + 10, y + 10) for x in (0, 20, 40) for y in (0, 20, 40)])
    outer = ringcheck.outer_units(units)
    assert len(outer) == 8
    assert units[4] not in outer


def test_outer_units_of_one_row_and_one_unit():
    row = boxes((0, 0, 10, 10), (20, 0, 30, 10), (40, 0, 50, 10))
    assert ringcheck.outer_units(row) == row
    single = boxes((0, 0, 10, 10))
    assert ringcheck.outer_units(single) == single


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 0, 1), (1, 2, 0)])
def test_string_ends_in_any_order(order):
    bodies = boxes((0, 0, 10, 100), (20, 0, 30, 100), (40, 0, 50, 100))
    ends = ringcheck.string_ends([bodies[index] for index in order])
    assert ends == [bodies[0], bodies[2]]


def test_string_ends_of_an_upright_string():
    bodies = boxes((0, 40, 100, 50), (0, 0, 100, 10), (0, 20, 100, 30))
    assert ringcheck.string_ends(bodies) == [bodies[1], bodies[0]]


@pytest.mark.parametrize("gap, groups", [(2900, 1), (3100, 2)])
def test_array_gap_limit(gap, groups):
    found = kdb.Region()
    found.insert(kdb.Box(0, 0, 10000, 10000))
    found.insert(kdb.Box(10000 + gap, 0, 20000 + gap, 10000))
    assert len(ringcheck.groups(found, 0.001)) == groups
