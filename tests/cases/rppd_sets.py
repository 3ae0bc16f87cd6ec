"""Fixed rppd string parameter sets: edge cases, and sets from a random draw of check()'s legal ranges.

Each entry is (name, parameters, expected), where expected is "built" or the words that
check() must name when it refuses the set.
"""

from garprim.rppd import Params

SETS = [
    # one unit of the smallest body, a single segment
    ("smallest", Params(w=0.5, l=0.5, segments=(1,), taps=(("A", 0), ("B", 1)), dummies=1), "built"),
    # widest and longest units, longest segment, most dummies
    ("largest", Params(w=10.0, l=100.0, segments=(16, 1), taps=(("A", 0), ("B", 2)), dummies=4), "built"),
    # widths and lengths that are odd multiples of the grid put the contact row's centre between grid points
    ("odd_grid", Params(w=0.505, l=0.755, segments=(2, 3, 1), taps=(("A", 0), ("M", 2), ("B", 3)), dummies=2), "built"),
    # VSS tapped inside the string, so its strap runs out to the ring between other heads
    ("inner_vss", Params(w=1.0, l=5.0, segments=(1, 1, 2, 3), taps=(("A", 0), ("VSS", 2), ("B", 4))), "built"),
    ("tap_off_boundary", Params(segments=(5, 5), taps=(("A", 0), ("B", 3))), "taps: B at boundary 3"),
    ("open_end", Params(segments=(5, 5), taps=(("A", 0), ("B", 1))), "boundary 2 is an end"),
    ("two_taps_one_boundary", Params(segments=(5, 5), taps=(("A", 0), ("M", 1), ("N", 1), ("B", 2))),
     "boundary 1 has two taps"),
    ("lower_case_vss", Params(segments=(5,), taps=(("A", 0), ("vss", 1))), "clashes with the ring's VSS"),
    ("too_many_units", Params(segments=(16,) * 12 + (9,), taps=(("A", 0), ("B", 13))), "201 units"),
    # random draw, seed 20261224, sets 0, 1 and 7: all eight drawn sets were clean in DRC and LVS
    ("draw_20261224_00", Params(w=4.23, l=27.93, segments=(6, 1, 1, 7, 3, 8),
                                taps=(("T0", 0), ("T1", 1), ("T2", 2), ("T3", 4), ("T4", 5), ("T5", 6)),
                                dummies=4), "built"),
    ("draw_20261224_01", Params(w=6.765, l=3.31, segments=(2, 8, 6),
                                taps=(("T0", 0), ("VSS", 1), ("T2", 2), ("T3", 3)), dummies=1), "built"),
    ("draw_20261224_07", Params(w=8.28, l=99.51, segments=(7,), taps=(("T0", 0), ("VSS", 1)), dummies=1), "built"),
]
