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
| KLayout (Python module `klayout`) | the kit's DRC deck, and GDS reading in the tests |
| netgen | LVS |
| `garprim.ringcheck` (KLayout Python) | our own check of guard rings, ring contacts and end dummies (MOS fingers, MIM units, rppd bodies) on the GDS, which extraction cannot see |
| `signoff` | the project's sign-off of every cell: DRC, LVS, extraction and the specification's rows at every corner |
| Python 3.11 or later with pytest, numpy and klayout | the library and its tests, installed by `make` into `build/venv` |

The IHP SG13G2 kit must be installed under `$PDK_ROOT` (default `/opt/pdk`). `signoff` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Set-up

The EDA tools above and the kit come with the machine. On a fresh Debian machine the rest is

```
apt-get install make patch rsync tcl python3-venv
```

and `make` creates a virtual environment in `build/venv` the first time it needs Python, and installs the project with its test extras there (`pip install -e '.[test]'`). Debian's own Python refuses `pip install` outside a virtual environment (PEP 668), so nothing is installed into it. `make clean` removes the environment with the rest of `build/`.

## Use

```
make          # every layout, symbol, schematic and netlist, from source
make check    # the above, then signoff run signoff/garprim.toml, make ringcheck and pytest
make ringcheck  # the guard-ring and dummy check on every signed-off cell that make has built
make sizing   # the regulator's sizing study: rewrites design/ldo/sizing.json and doc/ldo_sizing.rst
```

`.ci/run` installs the Debian packages above where they are missing and then runs `make check`, which also runs the sizing study into `build/ldo` and fails on any of its checks.

## Regulator sizing

The regulator is sized in Python before it is drawn. `design/ldo/sizing.py` takes every device size, bias current, compensation value and budget from ngspice runs of the kit's models at the specification's corners and four crossings, and exits non-zero naming each check that misses its limit. `doc/ldo_sizing.rst` is the design note that it writes, with every table, and `design/ldo/sizing.json` holds the same figures for the benches that come later. Both are generated and committed; a test compares the committed figures with the run that `make check` makes.

Layouts go to `build/gds` and `build/mag`, netlists to `build/spice`. The generated symbols and schematics of the signed-off cells are committed under `xschem/`. The specification's limits are copies of the locked files under `signoff/`, and `signoff/pending` lists every row, cell, check and fault that is not met or built yet.

A primitive raises `ValueError` naming the parameter and its limit when it is asked for something it can't draw (a channel below the kit's minimum, no fingers, straps too narrow for the current), and nothing is written.
