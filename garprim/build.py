"""Build the signed-off cells, as `garprim build` builds a chip project's own.

    python -m garprim.build [CELL ...]

Layouts and netlists go to build/, the symbols and schematics to xschem/, where they are committed.
"""

import argparse
import os
import sys

from garprim import cells, views

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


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
