"""Fixed MIM array parameter sets: edge cases, and sets from a random draw of check()'s legal ranges.

Each entry is (name, parameters, expected), where expected is "built" or the words that
check() must name when it refuses the set.
"""

from garprim.capmim import Params

SETS = [
    # smallest unit of the kit's range, where the top plate is wider than its Vmim
    ("smallest", Params(w=2.0, l=2.0, rows=1, columns=1, dummies=1), "built"),
    # odd sides below 2.36 um leave the plate 5 nm off centre and widen the gaps
    ("odd_small", Params(w=2.005, l=2.355, rows=2, columns=3, dummies=2), "built"),
    ("mixed_sides", Params(w=2.0, l=30.0, rows=3, columns=2, dummies=3), "built"),
    # 182 units of 30 um, 163,800 um2 of MIM, just inside MIM.gR
    ("largest", Params(w=30.0, l=30.0, rows=11, columns=12, dummies=1), "built"),
    ("most_units", Params(w=2.0, l=2.0, rows=16, columns=16, dummies=3), "built"),
    ("one_row", Params(w=2.36, l=2.355, rows=1, columns=16, dummies=1), "built"),
    # random draw, seed 20261224, sets 2 and 7; all eight sets of the draw were clean in DRC and LVS
    ("draw_20261224_02", Params(w=26.27, l=7.745, rows=8, columns=10, dummies=2), "built"),
    ("draw_20261224_07", Params(w=4.54, l=2.965, rows=6, columns=11, dummies=2), "built"),
    # refused
    ("below_kit_range", Params(w=1.995, l=10.0), "w = 1.995 um is below"),
    ("above_kit_range", Params(w=10.0, l=30.005), "l = 30.005 um is above"),
    ("off_grid", Params(w=10.002, l=10.0), "off the 0.005 um grid"),
    ("no_dummy_ring", Params(dummies=0), "dummies = 0"),
    ("too_many_columns", Params(columns=17), "columns = 17 is above"),
    # 196 units of 30 um hold 176,400 um2 of MIM
    ("above_chip_mim", Params(w=30.0, l=30.0, rows=12, columns=12, dummies=1), "MIM.gR"),
]
