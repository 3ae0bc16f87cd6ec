"""Fixed mirror parameter sets: edge cases, and sets from random draws of check()'s legal ranges.

Each entry is (name, parameters, expected), where expected is "built" or the words that
check() must name when it refuses the set.
"""

from garprim.mirror import Params

SETS = [
    # smallest fingers of each device
    ("lv_nmos_smallest", Params(model="sg13_lv_nmos", w=0.3, l=0.13, ref=1, out=1, cw=0.3, cl=0.13), "built"),
    ("lv_pmos_smallest", Params(model="sg13_lv_pmos", w=0.3, l=0.13, ref=1, out=1, cw=0.3, cl=0.13), "built"),
    ("hv_nmos_smallest", Params(model="sg13_hv_nmos", w=0.3, l=0.45, ref=1, out=1, cw=0.3, cl=0.45), "built"),
    ("hv_pmos_smallest", Params(model="sg13_hv_pmos", w=0.3, l=0.4, ref=1, out=1, cw=0.3, cl=0.4), "built"),
    # lengths that are odd multiples of the grid put a dummy gate's centre between grid points
    ("odd_grid_lengths", Params(model="sg13_lv_pmos", w=0.48, l=0.315, ref=4, out=6, cw=0.82, cl=0.19,
                                unit_fingers=10, dummies=2, unit_ua=25.0), "built"),
    # largest fingers of the kit's device range; its wide dummy blocks broke M1.f against the
    # ring and across the cascode strips' gap until both were widened
    ("largest_fingers", Params(model="sg13_hv_pmos", w=10.0, l=10.0, ref=1, out=2, cw=10.0, cl=10.0), "built"),
    # random draw, seed 20261223, set 10: drawn with cl = 0.445 um, below the hv NMOS minimum
    # (Gat.a3), which check() took from the hv PMOS rule until this draw failed DRC
    ("draw_20261223_10", Params(model="sg13_hv_nmos", w=2.81, l=0.445, ref=5, out=6, cw=4.58, cl=7.4,
                                unit_fingers=16, dummies=3, unit_ua=7.9), "l = 0.445 um is below"),
    # random draw, seed 20261222, sets 0 and 7, clean in DRC and LVS
    ("draw_20261222_00", Params(model="sg13_hv_pmos", w=5.32, l=4.985, ref=7, out=3, cw=5.59, cl=6.57,
                                unit_fingers=4, dummies=2, unit_ua=34.7), "built"),
    ("draw_20261222_07", Params(model="sg13_hv_pmos", w=5.06, l=9.975, ref=5, out=16, cw=9.595, cl=5.01,
                                unit_fingers=12, dummies=1, unit_ua=27.5), "built"),
    # sixteen output units at 82.6 uA each are too much for the output bus
    ("bus_current", Params(model="sg13_lv_pmos", w=5.0, l=1.0, ref=16, out=16, cw=5.0, cl=1.0,
                                     unit_ua=82.6), "above the 600 uA"),
]
