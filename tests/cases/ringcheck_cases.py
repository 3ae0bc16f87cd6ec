"""Generator of deliberate test cases for the ring check: a clean small pass array, then one fault a case."""

import os
import shutil

import klayout.db as kdb

from garprim import magic, passarray, ringcheck, tech, views

NAME = "ringsmall"
PARAMS = passarray.Params(w=5.0, l=0.4, fingers=8, rows=2, current_ma=1.0)
M = tech.Magic
TAP_LAYERS = {layer for kind in (M.ptap, M.ntap, M.ptap_contact, M.ntap_contact) for layer in kind.values()}


def gds_path(folder):
    return os.path.join(folder, "gds", NAME + ".gds")


def spice_path(folder):
    return os.path.join(folder, "spice", NAME + ".spice")


def clean(folder):
    """Draw and netlist the array into folder/{gds,spice}; the schematic goes to folder/xschem."""
    magic.build(passarray.build(NAME, PARAMS), folder)
    views.schematic(NAME, PARAMS, os.path.join(folder, "xschem"), folder)
    return gds_path(folder)


def with_netlist(source, folder):
    """Copy the clean netlist into a case folder and return the case's GDS path."""
    os.makedirs(os.path.join(folder, "gds"), exist_ok=True)
    os.makedirs(os.path.join(folder, "spice"), exist_ok=True)
    shutil.copy(spice_path(source), spice_path(folder))
    return gds_path(folder)


def edited(source, folder, change):
    """Apply change(layout, cell) to the clean GDS and write it to the case folder; return change's place."""
    target = with_netlist(source, folder)
    layout = kdb.Layout()
    layout.read(gds_path(source))
    cell = layout.cell(NAME)
    cell.flatten(True)
    place = change(layout, cell)
    layout.write(target)
    return target, place


def redrawn(source, folder, change):
    """Draw the array again after change(cell) has altered its rectangles; return change's place."""
    with_netlist(source, folder)
    cell = passarray.build(NAME, PARAMS)
    place = change(cell)
    return magic.build(cell, folder), place


def ring_polygon(layout, cell, kind):
    layers = ringcheck.front_end(layout, cell)
    gates = ringcheck.all_gates(ringcheck.gates_by_model(layers))
    taps = ringcheck.tap_regions(layers, gates)[kind]
    return max(taps.each(), key=lambda polygon: polygon.bbox().area()), layers


def um(point, dbu):
    return (round(point.x * dbu, 3), round(point.y * dbu, 3))


# Faults in the GDS


def contact_missing(source, folder):
    """Delete the contact nearest the middle of the p+ ring's bottom side."""
    def change(layout, cell):
        ring, _ = ring_polygon(layout, cell, "ptap")
        middle = ring.bbox().center().x
        inside = kdb.Region(ring)
        shapes = cell.shapes(layout.find_layer(*ringcheck.CONT))
        cuts = [shape for shape in shapes.each() if not inside.interacting(kdb.Region(shape.polygon)).is_empty()]
        cut = min(cuts, key=lambda shape: (shape.bbox().bottom, abs(shape.bbox().center().x - middle)))
        place = um(cut.bbox().center(), layout.dbu)
        shapes.erase(cut)
        return place
    return edited(source, folder, change)


def ring_gap(source, folder, kind="ptap", width=0.1):
    """Cut a slice across the ring's left side, level with its lowest opening, on every layer but the well."""
    def change(layout, cell):
        ring, layers = ring_polygon(layout, cell, kind)
        opening = min((ringcheck.holes(ring).each()), key=lambda hole: hole.bbox().bottom)
        y = opening.bbox().center().y
        left = ring.bbox().left
        side = opening.bbox().left - left
        half = round(width / 2 / layout.dbu)
        margin = round(0.3 / layout.dbu)
        slice_box = kdb.Box(left - margin, y - half, left + side + margin, y + half)
        well = layout.find_layer(*ringcheck.NWELL)
        for index in layout.layer_indexes():
            if index != well:
                cut(cell.shapes(index), slice_box)
        return um(kdb.Point(left + side // 2, y), layout.dbu)
    return edited(source, folder, change)


def cut(shapes, slice_box):
    hit = [shape for shape in shapes.each_overlapping(slice_box) if not shape.is_text()]
    for shape in hit:
        rest = kdb.Region(shape.polygon) - kdb.Region(slice_box)
        shapes.erase(shape)
        shapes.insert(rest)


def empty_top(source, folder):
    def change(layout, cell):
        cell.clear()
    return edited(source, folder, change)


def renumbered(source, folder, layer=(101, 0)):
    """Activ written to another layer number."""
    def change(layout, cell):
        layout.move_layer(layout.find_layer(*ringcheck.ACTIV), layout.layer(*layer))
    return edited(source, folder, change)


def rotated(source, folder):
    """The clean array turned by 90 degrees, so that its rows run upwards."""
    def change(layout, cell):
        cell.transform(kdb.Trans(kdb.Trans.R90))
    return edited(source, folder, change)


def truncated(source, folder):
    target = with_netlist(source, folder)
    with open(gds_path(source), "rb") as handle:
        data = handle.read()
    with open(target, "wb") as handle:
        handle.write(data[:len(data) // 2])
    return target, None


# Faults drawn in


def no_ring(source, folder):
    """The array with every tap rectangle dropped before drawing."""
    def change(cell):
        cell.rects = [rect for rect in cell.rects if rect.layer not in TAP_LAYERS]
    return redrawn(source, folder, change)


def missing_dummy(source, folder, end="first"):
    """The first row without the dummy gate at its left (first) or right (last) end."""
    index = 0 if end == "first" else PARAMS.per_row + 1
    x0 = tech.snap(passarray.gate_x(PARAMS, index))

    def change(cell):
        gate = next(rect for rect in cell.on(M.poly) if rect.x0 == x0 and rect.y0 < 0 < rect.y1)
        cell.rects.remove(gate)
        return (round(gate.x0 + PARAMS.l / 2, 3), round(PARAMS.w / 2, 3))
    return redrawn(source, folder, change)


CASES = {
    "contact_missing": contact_missing,
    "ring_gap": ring_gap,
    "nwell_ring_gap": lambda source, folder: ring_gap(source, folder, kind="nwell"),
    "empty_top": empty_top,
    "renumbered": renumbered,
    "no_ring": no_ring,
    "missing_first_dummy": missing_dummy,
    "missing_last_dummy": lambda source, folder: missing_dummy(source, folder, end="last"),
    "truncated": truncated,
}
