"""Rectangles of a garprim cell as klayout regions in nm, and checks that every primitive's tests share."""

import pytest
import klayout.db as kdb


def nm(value):
    return round(value * 1000)


def region(rects):
    found = kdb.Region()
    for rect in rects:
        found.insert(kdb.Box(nm(rect.x0), nm(rect.y0), nm(rect.x1), nm(rect.y1)))
    return found.merged()


def narrow_rectangles(cell):
    """Rectangles narrower than their layer's minimum width, as text; a layer without one raises KeyError."""
    from garprim.tech import MIN_WIDTH

    return [f"{rect.layer} {min(rect.width, rect.height):.3f} um at ({rect.x0}, {rect.y0})"
            for rect in cell.rects if min(rect.width, rect.height) < MIN_WIDTH[rect.layer] - 1e-9]


def point(x, y):
    return kdb.Region(kdb.Box(nm(x) - 1, nm(y) - 1, nm(x) + 1, nm(y) + 1))


def narrow_in_sets(build, sets):
    """narrow_rectangles of every set that is meant to build, each named by its case."""
    found = []
    for case, params, expected in sets:
        if expected == "built":
            found += [f"{case}: {text}" for text in narrow_rectangles(build("cell", params))]
    return found


def assert_refused_and_nothing_written(name, params, folder):
    """Both views of an illegal set raise ValueError and leave the folder empty."""
    from garprim import build

    with pytest.raises(ValueError):
        build.layout(name, params, str(folder))
    with pytest.raises(ValueError):
        build.schematic(name, params, str(folder / "x"), str(folder))
    assert list(folder.iterdir()) == []
