"""Generator of deliberate test cases for the ring check on passives: a small MIM array and rppd string, then one fault a case."""

import os
import shutil
from unittest import mock

import klayout.db as kdb

from garprim import capmim, magic, ringcheck, rppd, tech, views

M = tech.Magic
TAP_LAYERS = {layer for kind in (M.ptap, M.ptap_contact) for layer in kind.values()}

ARRAY = ("mimsmall", capmim.Params(w=4.0, l=4.0, rows=2, columns=2, dummies=1))
STRING = ("rppdsmall", rppd.Params(w=1.0, l=3.0, segments=(2, 3), taps=(("A", 0), ("B", 2)), dummies=1))


def gds_path(folder, name):
    return os.path.join(folder, "gds", name + ".gds")


def spice_path(folder, name):
    return os.path.join(folder, "spice", name + ".spice")


def draw(cell, params, folder):
    """Magic's GDS of a drawn cell, with EXTBlock added for a string as the build does."""
    gds = magic.build(cell, folder)
    if isinstance(params, rppd.Params):
        rppd.add_extblock(gds)
    return gds


def clean(folder, sample):
    """Draw and netlist one sample into folder/{gds,spice}; the schematic goes to folder/xschem."""
    name, params = sample
    views.layout(name, params, folder)
    views.schematic(name, params, os.path.join(folder, "xschem"), folder)
    return gds_path(folder, name)


def with_netlist(source, folder, name):
    os.makedirs(os.path.join(folder, "spice"), exist_ok=True)
    shutil.copy(spice_path(source, name), spice_path(folder, name))


def redrawn(source, folder, sample, change):
    """Draw the sample again after change(cell) has altered its rectangles; the clean netlist is kept."""
    name, params = sample
    with_netlist(source, folder, name)
    cell = sample_module(params).build(name, params)
    change(cell)
    return draw(cell, params, folder)


def sample_module(params):
    return capmim if isinstance(params, capmim.Params) else rppd


# Faults drawn in


def no_ring(source, folder, sample):
    """Every p+ tap rectangle dropped before drawing."""
    def change(cell):
        cell.rects = [rect for rect in cell.rects if rect.layer not in TAP_LAYERS]
    return redrawn(source, folder, sample, change)


def array_without_dummies(source, folder):
    """Every unit of the array drawn and bridged as a used unit, without the ties, so the edge units carry TOP."""
    name, params = ARRAY
    with_netlist(source, folder, name)
    with mock.patch.object(capmim, "is_dummy", lambda *_: False):
        cell = capmim.build(name, params)
    cell.rects = [rect for rect in cell.rects if rect.layer != M.via[5]]
    return draw(cell, params, folder)


def array_ties_cut(source, folder):
    """The dummies' TopVia1 ties onto the bottom plate dropped, so their top plates float."""
    def change(cell):
        cell.rects = [rect for rect in cell.rects if rect.layer != M.via[5]]
    return redrawn(source, folder, ARRAY, change)


def string_dummy_untied(source, folder, end="first"):
    """The Metal1 from one end dummy's heads to the ring dropped, so its heads float apart."""
    name, params = STRING
    legs = rppd.plan(params).legs
    leg = legs[0] if end == "first" else legs[-1]

    def change(cell):
        heads = [rect for rect in cell.on(M.metal[1]) if rect.x0 <= leg.x + params.w and rect.x1 >= leg.x]
        inner = [rect for rect in heads if rect.height < 1.0]
        cell.rects = [rect for rect in cell.rects if rect not in heads or rect in inner]
    return redrawn(source, folder, STRING, change)


def renumbered(source, folder, sample, layer, to=(101, 0)):
    """One device layer written to another layer number in the clean GDS."""
    name, _ = sample
    with_netlist(source, folder, name)
    os.makedirs(os.path.join(folder, "gds"), exist_ok=True)
    layout = kdb.Layout()
    layout.read(gds_path(source, name))
    layout.move_layer(layout.find_layer(*layer), layout.layer(*to))
    layout.write(gds_path(folder, name))
    return gds_path(folder, name)


CASES = {
    "array_no_ring": (ARRAY, lambda source, folder: no_ring(source, folder, ARRAY)),
    "array_without_dummies": (ARRAY, array_without_dummies),
    "array_ties_cut": (ARRAY, array_ties_cut),
    "array_renumbered": (ARRAY, lambda source, folder: renumbered(source, folder, ARRAY, ringcheck.MIM)),
    "string_no_ring": (STRING, lambda source, folder: no_ring(source, folder, STRING)),
    "string_first_dummy_untied": (STRING, string_dummy_untied),
    "string_last_dummy_untied": (STRING, lambda source, folder: string_dummy_untied(source, folder, end="last")),
    "string_renumbered": (STRING, lambda source, folder: renumbered(source, folder, STRING, ringcheck.POLYRES)),
}
