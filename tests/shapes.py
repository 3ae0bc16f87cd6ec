"""Rectangles of a garprim cell as klayout regions, in nm."""

import klayout.db as kdb


def nm(value):
    return round(value * 1000)


def region(rects):
    found = kdb.Region()
    for rect in rects:
        found.insert(kdb.Box(nm(rect.x0), nm(rect.y0), nm(rect.x1), nm(rect.y1)))
    return found.merged()


def point(x, y):
    return kdb.Region(kdb.Box(nm(x) - 1, nm(y) - 1, nm(x) + 1, nm(y) + 1))
