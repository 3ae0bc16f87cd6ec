"""Fixed single-device parameter sets: edge cases, and a random draw of the ranges that limits() accepts.

Each entry is (name, parameters, expected), where expected is "built" or the words that
check() must name when it refuses the set.
"""

from garprim.mos import Params

SETS = [
    # smallest finger of two devices, one finger, where the gate strap grows to the Metal1 area rule
    ("lv_nmos_smallest", Params(model="sg13_lv_nmos", w=0.3, l=0.13, fingers=1, dummies=1, current_ua=1.0), "built"),
    ("hv_pmos_smallest", Params(model="sg13_hv_pmos", w=0.3, l=0.4, fingers=1, dummies=1, current_ua=1.0), "built"),
    # odd finger counts, with the drain-end dummy; odd multiples of the grid put gate centres off it
    ("lv_pmos_odd_grid_odd_fingers",
     Params(model="sg13_lv_pmos", w=0.305, l=0.135, fingers=3, dummies=4, current_ua=10.0), "built"),
    ("hv_nmos_odd_fingers", Params(model="sg13_hv_nmos", w=1.0, l=0.45, fingers=5, dummies=2, current_ua=100.0),
     "built"),
    # every parameter at its top, and a 10 um Metal2 bus for 20 mA
    ("largest", Params(model="sg13_hv_pmos", w=10.0, l=10.0, fingers=64, dummies=4, current_ua=20000.0), "built"),
    # 1.36 mA on Metal2 needs a 0.68 um bus, which takes two rows of Via1 cuts. The set failed
    # M2.c1 and V1.c1 while each Via1 box filled its stripe's width and the bus height.
    ("bus_two_cut_rows", Params(model="sg13_lv_nmos", w=2.0, l=0.5, fingers=16, dummies=1, current_ua=1360.0),
     "built"),
    # 3 mA a region: a 3 um stripe on a 1.5 um bus, both past the 1.42 um at which Magic
    # widens the Via1 space to V1.b1, so the landing keeps one side below it
    ("landing_one_side_small", Params(model="sg13_lv_nmos", w=4.0, l=3.0, fingers=2, dummies=1, current_ua=3000.0),
     "built"),
    # the strap limits at the shortest finger
    ("contacts_over_em", Params(model="sg13_lv_nmos", w=0.3, l=0.13, fingers=1, dummies=1, current_ua=301.0),
     "above the 300 uA of its 1 contacts at w = 0.3 um"),
    ("stripe_over_pitch", Params(model="sg13_lv_nmos", w=2.0, l=0.13, fingers=2, dummies=1, current_ua=361.0),
     "which needs a 0.365 um Metal1 stripe, but only 0.33 um fit at l = 0.13 um"),

    # Printed by `python tests/cases/draw_mos.py 20261224 40`, which draws with random.Random(20261224),
    # and kept as printed. In a DRC run of all 39 built sets with both kit decks, four failed until
    # the Via1 boxes were cut to whole pitches and the rings kept clear of wide stripes: 10, 15 and 17
    # on M2.c1, and 12 (3.28 um stripes) on M1.b, V1.c and V1.c1. All 39 were clean in the run after.
    ("draw_20261224_00", Params(model="sg13_lv_nmos", w=9.615, l=8.58, fingers=64, dummies=3, current_ua=1.36),
     "built"),
    ("draw_20261224_01", Params(model="sg13_hv_nmos", w=0.335, l=8.73, fingers=27, dummies=1, current_ua=5510.0),
     "above the 300 uA of its 1 contacts at w = 0.335 um"),
    ("draw_20261224_02", Params(model="sg13_hv_nmos", w=7.3, l=7.125, fingers=39, dummies=2, current_ua=14600.0),
     "built"),
    ("draw_20261224_03", Params(model="sg13_hv_nmos", w=7.47, l=4.625, fingers=17, dummies=2, current_ua=95.0),
     "built"),
    ("draw_20261224_04", Params(model="sg13_lv_nmos", w=1.61, l=8.68, fingers=6, dummies=2, current_ua=5.0),
     "built"),
    ("draw_20261224_05", Params(model="sg13_lv_pmos", w=4.02, l=2.15, fingers=26, dummies=1, current_ua=67.5),
     "built"),
    ("draw_20261224_06", Params(model="sg13_hv_nmos", w=9.675, l=6.555, fingers=43, dummies=4, current_ua=264.0),
     "built"),
    ("draw_20261224_07", Params(model="sg13_lv_nmos", w=2.09, l=2.755, fingers=63, dummies=2, current_ua=64.1),
     "built"),
    ("draw_20261224_08", Params(model="sg13_hv_nmos", w=0.305, l=9.995, fingers=34, dummies=1, current_ua=25.4),
     "built"),
    ("draw_20261224_09", Params(model="sg13_hv_pmos", w=5.08, l=3.65, fingers=34, dummies=3, current_ua=2000.0),
     "built"),
    ("draw_20261224_10", Params(model="sg13_lv_pmos", w=1.66, l=9.415, fingers=38, dummies=1, current_ua=1360.0),
     "built"),
    ("draw_20261224_11", Params(model="sg13_lv_pmos", w=2.26, l=3.05, fingers=15, dummies=1, current_ua=6.35),
     "built"),
    ("draw_20261224_12", Params(model="sg13_hv_pmos", w=9.875, l=7.78, fingers=2, dummies=2, current_ua=3280.0),
     "built"),
    ("draw_20261224_13", Params(model="sg13_lv_nmos", w=6.295, l=5.755, fingers=62, dummies=3, current_ua=1.99),
     "built"),
    ("draw_20261224_14", Params(model="sg13_hv_pmos", w=7.325, l=3.735, fingers=33, dummies=4, current_ua=31.0),
     "built"),
    ("draw_20261224_15", Params(model="sg13_hv_pmos", w=5.555, l=2.82, fingers=52, dummies=3, current_ua=6250.0),
     "built"),
    ("draw_20261224_16", Params(model="sg13_hv_pmos", w=2.4, l=6.7, fingers=38, dummies=4, current_ua=656.0),
     "built"),
    ("draw_20261224_17", Params(model="sg13_hv_pmos", w=4.78, l=7.29, fingers=61, dummies=3, current_ua=19300.0),
     "built"),
    ("draw_20261224_18", Params(model="sg13_hv_nmos", w=1.795, l=4.095, fingers=54, dummies=1, current_ua=2.92),
     "built"),
    ("draw_20261224_19", Params(model="sg13_lv_pmos", w=1.685, l=7.005, fingers=39, dummies=4, current_ua=8.12),
     "built"),
    ("draw_20261224_20", Params(model="sg13_hv_pmos", w=4.87, l=0.87, fingers=27, dummies=4, current_ua=5.86),
     "built"),
    ("draw_20261224_21", Params(model="sg13_lv_pmos", w=7.815, l=2.125, fingers=64, dummies=2, current_ua=13600.0),
     "built"),
    ("draw_20261224_22", Params(model="sg13_hv_pmos", w=3.16, l=1.05, fingers=46, dummies=2, current_ua=8.21),
     "built"),
    ("draw_20261224_23", Params(model="sg13_hv_pmos", w=7.135, l=8.2, fingers=13, dummies=3, current_ua=8.14),
     "built"),
    ("draw_20261224_24", Params(model="sg13_hv_nmos", w=4.13, l=7.86, fingers=59, dummies=4, current_ua=289.0),
     "built"),
    ("draw_20261224_25", Params(model="sg13_hv_nmos", w=6.5, l=6.21, fingers=20, dummies=4, current_ua=6.05),
     "built"),
    ("draw_20261224_26", Params(model="sg13_lv_pmos", w=6.0, l=7.615, fingers=16, dummies=1, current_ua=11.9),
     "built"),
    ("draw_20261224_27", Params(model="sg13_lv_pmos", w=9.02, l=8.98, fingers=11, dummies=3, current_ua=591.0),
     "built"),
    ("draw_20261224_28", Params(model="sg13_hv_nmos", w=9.895, l=3.815, fingers=13, dummies=3, current_ua=838.0),
     "built"),
    ("draw_20261224_29", Params(model="sg13_hv_nmos", w=9.775, l=9.015, fingers=40, dummies=1, current_ua=1980.0),
     "built"),
    ("draw_20261224_30", Params(model="sg13_lv_nmos", w=8.27, l=5.52, fingers=21, dummies=2, current_ua=335.0),
     "built"),
    ("draw_20261224_31", Params(model="sg13_lv_nmos", w=1.71, l=2.73, fingers=18, dummies=4, current_ua=4690.0),
     "built"),
    ("draw_20261224_32", Params(model="sg13_hv_nmos", w=7.07, l=7.725, fingers=43, dummies=3, current_ua=125.0),
     "built"),
    ("draw_20261224_33", Params(model="sg13_lv_nmos", w=8.48, l=1.765, fingers=21, dummies=4, current_ua=293.0),
     "built"),
    ("draw_20261224_34", Params(model="sg13_lv_nmos", w=3.065, l=4.89, fingers=8, dummies=1, current_ua=490.0),
     "built"),
    ("draw_20261224_35", Params(model="sg13_hv_pmos", w=7.84, l=1.18, fingers=41, dummies=3, current_ua=3.85),
     "built"),
    ("draw_20261224_36", Params(model="sg13_hv_pmos", w=0.48, l=9.755, fingers=27, dummies=4, current_ua=7.07),
     "built"),
    ("draw_20261224_37", Params(model="sg13_lv_nmos", w=9.64, l=8.945, fingers=46, dummies=4, current_ua=3160.0),
     "built"),
    ("draw_20261224_38", Params(model="sg13_lv_pmos", w=9.085, l=6.07, fingers=20, dummies=2, current_ua=1130.0),
     "built"),
    ("draw_20261224_39", Params(model="sg13_lv_nmos", w=7.18, l=5.455, fingers=18, dummies=2, current_ua=2.58),
     "built"),
    # seed 20261224: 39 of 40 sets built, 1 refused by check()
]
