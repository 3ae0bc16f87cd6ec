"""Build the signed-off cells, as `garprim build` builds a chip project's own.

    python -m garprim.build [CELL ...]

Layouts and netlists go to build/, the symbols and schematics to xschem/, where they are committed.
"""

import argparse
import os
import sys

from garprim import cells, magic, rppd, views, xschem

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
note = views.note


def layout(name, params, build_dir):
    """Draw the cell and write build_dir/{tcl,mag,gds} in place; nothing is written for bad parameters.

    The tests use this and schematic() to write one kind of view on its own. A chip
    project uses garprim.write(), which also keeps the folder as it was on a failure.
    """
    primitive = cells.module(params)
    cell = primitive.build(name, params)
    gds = magic.build(cell, build_dir)
    if primitive is rppd:
        rppd.add_extblock(gds)
    return gds


def schematic(name, params, xschem_dir, build_dir):
    """Write the symbol and schematic, then netlist the schematic into build_dir/spice."""
    primitive = cells.module(params)
    primitive.check(params)
    found = primitive.devices(params)
    ports = primitive.port_directions(params)
    os.makedirs(xschem_dir, exist_ok=True)
    sym = os.path.join(xschem_dir, name + ".sym")
    sch = os.path.join(xschem_dir, name + ".sch")
    xschem.write_symbol(sym, name, ports, note(params))
    xschem.write_schematic(sch, name, ports, found, note(params))
    os.makedirs(os.path.join(build_dir, "spice"), exist_ok=True)
    return xschem.netlist(sch, os.path.join(build_dir, "spice", name + ".spice"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m garprim.build")
    parser.add_argument("cells", nargs="*", help="default: every signed-off cell")
    args = parser.parse_args(argv)
    names = args.cells or cells.SIGNED_OFF
    unknown = [name for name in names if name not in cells.SIGNED_OFF]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}; the signed-off cells are {', '.join(cells.SIGNED_OFF)}")

    written = views.write_cells({name: cells.CELLS[name] for name in names}, os.path.join(ROOT, "build"),
                                xschem_folder=os.path.join(ROOT, "xschem"))
    for name, paths in written.items():
        print(f"{name}: {paths['gds']}, {paths['spice']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
