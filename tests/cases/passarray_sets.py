"""Fixed pass-array parameter sets: sets that once failed, edge cases, and random draws.

Each entry is (name, parameters, expected), where expected is "built" or the words that
check() must name when it refuses the set. Parameters are (w, l, fingers, rows, current_ma).
"""

from garprim.passarray import Params

SETS = [
    # A draw with random.Random(20261222) of the ranges that check() once accepted (w up to
    # 20 um). Sets wider than the kit's 10 um finger are moved inside it by taking 10 um off w.
    # These raised in straps() after check() had accepted them.
    ("band_over_em", Params(3.28, 0.63, 128, 4, 21.3), "Metal2 band"),
    ("stripe_over_em", Params(3.94, 0.64, 132, 3, 33.0), "Metal1 stripe"),
    ("trunk_over_slot", Params(8.39, 0.80, 192, 8, 35.7), "Metal3 trunk"),
    ("plates_too_short_two_rows", Params(1.70, 0.425, 148, 2, 5.7), "too short for two TopMetal1"),
    ("plates_too_short_one_row", Params(3.39, 1.475, 18, 1, 2.3), "too short for two TopMetal1"),
    ("stripe_over_em_long_gates", Params(9.21, 1.71, 60, 5, 21.4), "Metal1 stripe"),
    ("trunk_over_slot_short_rows", Params(9.13, 1.93, 32, 8, 29.1), "Metal3 trunk"),
    # An odd-grid l left the dummy gates' contact pads 0.155 um wide, so they floated.
    ("odd_grid_length", Params(4.08, 0.665, 164, 2, 2.2), "built"),
    ("odd_grid_length_seven_rows", Params(2.96, 1.575, 98, 7, 13.6), "built"),
    ("odd_grid_length_six_rows", Params(4.71, 0.465, 84, 6, 9.5), "built"),
    # The plate stacks left 0.015 um and 0.045 um of Metal4 and Metal5 round their cuts.
    ("plate_stack_end_caps", Params(9.74, 1.07, 128, 4, 22.8), "built"),
    # The same sets at their first widths, now outside the kit's finger range
    ("wide_finger_stripe", Params(13.94, 0.64, 132, 3, 33.0), "w = 13.94 um is above the kit's device range"),
    ("wide_finger_trunk", Params(18.39, 0.80, 192, 8, 35.7), "w = 18.39 um is above the kit's device range"),
    ("wide_finger_long_gates", Params(19.21, 1.71, 60, 5, 21.4), "w = 19.21 um is above the kit's device range"),
    ("wide_finger_odd_length", Params(12.96, 1.575, 98, 7, 13.6), "w = 12.96 um is above the kit's device range"),

    # Draw with random.Random(20261223) by tests/cases/draw_passarray.py: set 02 failed TM1.b
    # because the plate height was rounded up and the gap between the plates came out 1.635 um.
    # All sixteen sets are clean in drc, lvs and the ring check since.
    ("draw_20261223_02_plate_gap", Params(3.895, 1.405, 182, 7, 5.1), "built"),
    ("draw_20261223_00", Params(7.675, 0.565, 144, 2, 5.6), "built"),
    ("draw_20261223_13", Params(7.39, 1.665, 24, 1, 2.0), "built"),
    # After the repair a draw with random.Random(20261226) gave sixteen sets, all clean.
    ("draw_20261226_03", Params(7.53, 0.455, 198, 3, 28.9), "built"),
    ("draw_20261226_06", Params(2.985, 1.965, 192, 3, 1.4), "built"),

    # edges of the range
    ("narrowest_finger", Params(1.34, 0.4, 6, 3, 0.1), "built"),
    ("widest_longest_finger", Params(10.0, 10.0, 8, 2, 1.0), "built"),
    ("one_finger_pair_a_row", Params(6.46, 0.4, 2, 1, 0.1), "built"),
]
