"""Fixed pair parameter sets: edge cases, and sets from random draws of check()'s legal ranges.

Each entry is (name, parameters, expected), where expected is "built" or the words that
check() must name when it refuses the set.
"""

from garprim.diffpair import Params

SETS = [
    # smallest fingers of each device
    ("lv_nmos_smallest", Params(model="sg13_lv_nmos", w=0.3, l=0.13), "built"),
    ("lv_pmos_smallest", Params(model="sg13_lv_pmos", w=0.3, l=0.13), "built"),
    ("hv_nmos_smallest", Params(model="sg13_hv_nmos", w=0.3, l=0.45), "built"),
    ("hv_pmos_smallest", Params(model="sg13_hv_pmos", w=0.3, l=0.4), "built"),
    # lengths that are odd multiples of the grid put a dummy gate's centre between grid points
    ("odd_grid_length", Params(model="sg13_lv_pmos", w=0.485, l=0.135, units=4, unit_fingers=6, dummies=3,
                               tail_ua=45.0), "built"),
    # largest fingers with the most dummies, whose Metal1 blocks are wide enough for M1.f
    ("largest_fingers", Params(model="sg13_hv_pmos", w=10.0, l=10.0, units=2, unit_fingers=2, dummies=4,
                               tail_ua=100.0), "built"),
    # the longest row
    ("longest_row", Params(model="sg13_lv_nmos", w=0.5, l=0.13, units=16, unit_fingers=16, dummies=4,
                           tail_ua=200.0), "built"),
    # the whole tail through one side's four fingers, at the contact limit of a 0.3 um finger
    ("region_current", Params(model="sg13_lv_nmos", w=0.3, l=0.13, units=2, unit_fingers=2, tail_ua=600.0),
     "built"),
    ("region_current_over", Params(model="sg13_lv_nmos", w=0.3, l=0.13, units=2, unit_fingers=2, tail_ua=600.5),
     "region carries 300.2 uA"),
    ("bus_current_over", Params(model="sg13_lv_nmos", w=1.0, l=0.13, units=16, unit_fingers=16, tail_ua=600.5),
     "above the 600 uA"),
    ("odd_units", Params(units=3), "units = 3"),
    # random draw, seed 20261224, sets 0 and 2, clean in DRC, LVS and the ring check (all eight were)
    ("draw_20261224_00", Params(model="sg13_lv_nmos", w=8.7, l=5.36, units=8, unit_fingers=6, dummies=1,
                                tail_ua=94.6), "built"),
    ("draw_20261224_02", Params(model="sg13_lv_pmos", w=7.14, l=1.155, units=4, unit_fingers=4, dummies=4,
                                tail_ua=97.1), "built"),
]
