"""Fixed ring-cell parameter sets: edge cases, and sets from a random draw of check()'s legal ranges.

Each entry is (name, parameters, expected), where expected is "built" or the words that
check() must name when it refuses the set.
"""

from garprim.ringcell import Params

SETS = [
    # smallest finger and narrowest ring of each device
    ("lv_nmos_smallest", Params(kind="ptap", model="sg13_lv_nmos", w=0.3, l=0.13, ring_width=0.3), "built"),
    ("hv_nmos_smallest", Params(kind="ptap", model="sg13_hv_nmos", w=0.3, l=0.45, ring_width=0.32), "built"),
    ("lv_pmos_smallest", Params(kind="nwell", model="sg13_lv_pmos", w=0.3, l=0.13, ring_width=0.3), "built"),
    ("hv_pmos_smallest", Params(kind="nwell", model="sg13_hv_pmos", w=0.3, l=0.4, ring_width=0.32), "built"),
    # An hv ring of 0.30 um gets 0.84 um of ThickGateOx, below TGO.f. Both sets failed drc
    # until check() took the hv minimum from TGO.a and TGO.f.
    ("hv_nmos_narrow_ring", Params(kind="ptap", model="sg13_hv_nmos", w=0.3, l=0.45, ring_width=0.3),
     "ring_width = 0.3 um is below the minimum of 0.32 um"),
    ("hv_pmos_narrow_ring", Params(kind="nwell", model="sg13_hv_pmos", w=0.3, l=0.4, ring_width=0.31),
     "ring_width = 0.31 um is below the minimum of 0.32 um"),
    # largest fingers of the kit's device range, most fingers and the widest ring
    ("lv_nmos_largest", Params(kind="ptap", model="sg13_lv_nmos", w=10.0, l=10.0, fingers=16, ring_width=0.64),
     "built"),
    ("hv_pmos_largest", Params(kind="nwell", model="sg13_hv_pmos", w=10.0, l=10.0, fingers=16, ring_width=0.64),
     "built"),
    # odd multiples of the grid put a dummy gate's centre between grid points
    ("odd_grid_lengths", Params(kind="nwell", model="sg13_lv_pmos", w=0.485, l=0.315, fingers=4, ring_width=0.37),
     "built"),
    # a device whose bulk the ring can't tie
    ("nmos_in_nwell_ring", Params(kind="nwell", model="sg13_lv_nmos"), "kind = 'nwell' does not fit"),
    ("pmos_in_bare_ptap_ring", Params(kind="ptap", model="sg13_hv_pmos", l=0.5), "kind = 'ptap' does not fit"),
    # Random draw, seed 20261231, from check()'s first ranges (ring_width up to 2 um on the 5 nm grid).
    # Every set passed drc and lvs, but only set 01 passed the ring check: a ring wider than 0.64 um
    # leaves its edges more than 0.24 um from its one contact row, and a width of an odd multiple of
    # 5 nm snapped one side's contact row to 0.155 um, where Magic placed no contact at all.
    ("draw_20261231_00", Params(kind="nwell", model="sg13_hv_pmos", w=7.295, l=9.51, fingers=2, ring_width=1.06),
     "ring_width = 1.06 um is above the limit of 0.64 um"),
    ("draw_20261231_01", Params(kind="nwell", model="sg13_lv_pmos", w=5.93, l=0.3, fingers=6, ring_width=0.51),
     "built"),
    ("draw_20261231_02", Params(kind="nwell", model="sg13_hv_pmos", w=5.33, l=2.04, fingers=8, ring_width=1.875),
     "ring_width = 1.875 um is above the limit of 0.64 um"),
    ("draw_20261231_03", Params(kind="nwell", model="sg13_lv_pmos", w=5.415, l=4.05, fingers=2, ring_width=1.64),
     "ring_width = 1.64 um is above the limit of 0.64 um"),
    ("draw_20261231_04", Params(kind="ptap", model="sg13_lv_nmos", w=8.435, l=0.135, fingers=6, ring_width=1.715),
     "ring_width = 1.715 um is above the limit of 0.64 um"),
    ("draw_20261231_05", Params(kind="nwell", model="sg13_hv_pmos", w=3.35, l=0.425, fingers=10, ring_width=0.66),
     "ring_width = 0.66 um is above the limit of 0.64 um"),
    ("draw_20261231_06", Params(kind="ptap", model="sg13_lv_nmos", w=6.375, l=0.635, fingers=10, ring_width=0.625),
     "ring_width = 0.625 um is not a multiple of 0.01 um"),
    ("draw_20261231_07", Params(kind="ptap", model="sg13_hv_nmos", w=4.86, l=0.595, fingers=6, ring_width=0.68),
     "ring_width = 0.68 um is above the limit of 0.64 um"),
    # the same seed drawn again from the repaired ranges, sets 03 and 05; all eight were clean
    ("redraw_20261231_03", Params(kind="ptap", model="sg13_lv_nmos", w=7.98, l=0.165, fingers=16, ring_width=0.38),
     "built"),
    ("redraw_20261231_05", Params(kind="nwell", model="sg13_hv_pmos", w=9.545, l=2.45, fingers=10, ring_width=0.43),
     "built"),
]
