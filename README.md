# garprim

garprim draws parameterised analog layout primitives for the IHP SG13G2 process. Each primitive is a Python module that returns its geometry, which garprim writes out as a Magic Tcl script, together with an xschem symbol and schematic sized from the same parameters. Magic runs the script in batch to give the layout (`.mag` and GDS), and xschem netlists the schematic, so the views can't drift apart.

The first block built from garprim is the 1.2 V linear regulator that sits beside every front end, fed from 1.35 V to 1.6 V. Its pass device is the first primitive in the library.

## Primitives

| primitive | module | signed-off cells |
|---|---|---|
| p+ tap ring, n-well ring | `garprim/guardring.py` | used inside every other primitive |
| sg13_hv_pmos pass-device array | `garprim/passarray.py` | `passarray_20mm`, `passarray_2mm`, and the regression cells `passarray_oddl`, `passarray_stacks` |
| cascoded current mirror (n or p, lv or hv) | `garprim/mirror.py` | `mirror_bias_p`, `mirror_fold_n`, `mirror_sink_n` |
| common-centroid differential pair (ABBA) | `garprim/diffpair.py` | `diffpair_ea_n`, `diffpair_cmp_p` |
| cap_cmim array with a ring of dummy units | `garprim/capmim.py` | `capmim_cc`, `capmim_filter` |
| rppd string in strapped segments, with taps | `garprim/rppd.py` | `rppd_divider`, `rppd_filter` |
| device row: one MOS device (n or p, lv or hv) with dummies at both ends | `garprim/mos.py` | `mos_lvn`, `mos_lvp`, `mos_hvn`, `mos_hvp` |

The design rules live in `garprim/tech.py`, each value with its rule name from the SG13G2 Layout Rules. The signed-off instances and their parameters are listed in `garprim/cells.py`, and `doc/primitives.rst` is a short datasheet of each primitive.

## Tools

| tool | used for |
|---|---|
| Magic 8.3 | layout from the generated Tcl (`magic -dnull -noconsole` with the kit's magicrc) |
| xschem 3.4 | netlists of the generated schematics |
| ngspice 45 | benches and the hand-calculation tests |
| KLayout (Python module `klayout`) | the kit's DRC deck, the ring check, and GDS reading in the tests |
| netgen | LVS |
| `garprim ringcheck` (KLayout Python) | our own check of guard rings, ring contacts and end dummies (MOS fingers, MIM units, rppd bodies) on the GDS, which extraction cannot see |
| `signoff` | the project's sign-off of every cell: DRC, LVS, extraction and the specification's rows at every corner |
| Python 3.11 or later with klayout | the library and the ring check; pytest and numpy for the tests and the regulator's sizing study, installed by `make` into `build/venv` |

The IHP SG13G2 kit must be installed under `$PDK_ROOT` (default `/opt/pdk`). `signoff` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

The kit's KLayout deck is the sign-off reference for DRC. signoff runs its main deck and its extra rules (`sg13g2_maximal.drc`), and every signed-off cell must pass both with no violation. Magic's own deck measures a via's enclosure from the edge of the via tile rather than from the cut, so every via tile is drawn shrunk to the cuts that Magic places in it (`garprim.layout.cut_box`). With that, the mirrors, pairs, ring cells, device rows and pass arrays are also clean in Magic's full DRC style. The MIM arrays and the rppd strings are not: Magic flags the TopMetal1 over each MIM (MIM.e) and the head of the neighbouring leg of a resistor (Sal.c + Sal.d), both of which the Layout Rules allow. `tests/misses.md` gives the reasons, and `python -m garprim.magicdrc build/mag/CELL.mag` counts the flags by rule.

## Set-up

The EDA tools above and the kit come with the machine. On a fresh Debian machine the rest is

```
apt-get update
apt-get install make patch rsync tcl python3-venv
```

and `make` creates a virtual environment in `build/venv` the first time it needs Python, and installs the project with its test extras there (`pip install -e '.[test]'`). Debian's own Python refuses `pip install` outside a virtual environment (PEP 668), so nothing is installed into it. `make clean` removes the environment with the rest of `build/`.

## Use

```
make          # every view of the signed-off cells, and the example cells of the next section
make check    # the above, then signoff run signoff/garprim.toml, make ringcheck and pytest
make ringcheck  # the guard-ring and dummy check on every cell that make has built
make sizing   # the regulator's sizing study: rewrites design/ldo/sizing.json and doc/ldo_sizing.rst
```

`.ci/run` installs the Debian packages above where they are missing and then runs `make check`, which also runs the sizing study into `build/ldo` and fails on any of its checks.

## Regulator sizing

The regulator is sized in Python before it is drawn. `design/ldo/sizing.py` takes every device size, bias current, compensation value and budget from ngspice runs of the kit's models at the specification's corners and the five crossings of `doc/crossings.rst`, checks its loop model against a loop of the kit's driver and pass device, and exits non-zero naming each check that misses its limit. Stretch rows and the open row of the floor device are printed and never fail it. `doc/ldo_sizing.rst` is the design note that it writes, with every table, and `design/ldo/sizing.json` holds the same figures for the benches that come later. Both are generated and committed; a test compares the committed figures with the run that `make check` makes.

Layouts go to `build/gds` and `build/mag`, netlists to `build/spice`. The generated symbols and schematics of the signed-off cells are committed under `xschem/`. `make` builds them with the same code as `garprim build` below. The specification's limits are copies of the locked files under `signoff/`, and `signoff/pending` lists every row, cell, check and fault that is not met or built yet.

## Using garprim in a chip project

garprim builds any legal parameter set of any primitive into a folder of your own chip project. Install it into the project's Python environment; Magic, xschem and the kit under `$PDK_ROOT` must be there as above.

```
python3 -m venv .venv
.venv/bin/pip install /path/to/garprim
. .venv/bin/activate
garprim list
```

`garprim list` prints every primitive with its parameters, their units, defaults and legal values, and the signed-off cells. A single cell is built from the command line by primitive, cell name and parameters, and any parameter left out takes its default:

```
garprim build mirror cm_n4 model=sg13_lv_nmos w=1 l=2 ref=1 out=4 cw=1 cl=1 unit_ua=5 -o views
garprim build mirror_sink_n sink_x8 out=8 -o views
```

The second line starts from the signed-off `mirror_sink_n` and changes one parameter. A project with several cells keeps them in a TOML file, one table for each cell (`doc/example_cells.toml` holds the example that `make` builds and signs off):

```toml
# a 1:4 lv NMOS current sink from a 5 uA reference
[ex_sink_n4]
primitive = "mirror"
model = "sg13_lv_nmos"
w = 1.0
l = 2.0
ref = 1
out = 4
cw = 1.0
cl = 1.0
unit_ua = 5.0

# a three-tap divider of 16 units of 1 um by 5 um in four segments
[ex_divider]
primitive = "rppd"
w = 1.0
l = 5.0
segments = [4, 4, 4, 4]
taps = [["TOP", 0], ["MID", 2], ["BOT", 4]]
```

```
garprim build cells.toml -o views
garprim ringcheck views
```

The same build is one Python call, which returns the paths of the views:

```python
import garprim
from garprim.mirror import Params

paths = garprim.write("cm_n4", Params(model="sg13_lv_nmos", w=1.0, l=2.0, ref=1, out=4,
                                      cw=1.0, cl=1.0, unit_ua=5.0), "views")
print(paths["gds"], paths["spice"])
```

Each cell gets these views:

| view | file |
|---|---|
| Magic script | `views/tcl/NAME.tcl` |
| layout | `views/mag/NAME.mag`, `views/gds/NAME.gds` |
| symbol and schematic | `views/xschem/NAME.sym`, `views/xschem/NAME.sch` |
| netlist | `views/spice/NAME.spice` |

The symbols use the kit's device symbols, so the schematics open and netlist in xschem with the kit's xschemrc. `garprim ringcheck GDS CELL` checks one cell's guard rings and end dummies, and `garprim ringcheck FOLDER` every cell in `FOLDER/gds`. For sign-off, list the cells in your own `signoff` configuration with their layout and netlist, as `signoff/garprim.toml` does for the example.

A cell name is a letter followed by letters, digits or underscores, at most 64 characters, and must not be the name of a kit device. Every name and parameter is checked before anything is written. A primitive raises `ValueError` naming the parameter and its limit when it is asked for something it can't draw (a channel below the kit's minimum, no fingers, straps too narrow for the current), and `garprim build` prints it with the file and line of a TOML file of cells. The views are written into a temporary folder (`.garprim-*`) inside the output folder and moved into place only when all of them are done, so a build that fails, for example with `PDK_ROOT` pointing at the wrong place, leaves the folder as it was. Paths may hold dots and spaces.
