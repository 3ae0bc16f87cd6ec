"""The primitive instances that are built and signed off."""

from garprim import capmim, diffpair, mirror, mos, passarray, primitives, ringcell, rppd

CELLS = {
    # the regulator's pass device: 20 mm at L = 0.4 um in 10 um fingers, the kit's widest
    "passarray_20mm": passarray.Params(w=10.0, l=0.4, fingers=2000, rows=10, current_ma=150.0),
    # a tenth of it, at the same current density
    "passarray_2mm": passarray.Params(w=10.0, l=0.4, fingers=200, rows=4, current_ma=15.0),
    # regression cells from a random draw: an odd-grid l, where the dummy gates' contacts
    # once fell below their width, and a set whose plate via stacks lacked their end caps
    "passarray_oddl": passarray.Params(w=4.08, l=0.665, fingers=164, rows=2, current_ma=2.2),
    "passarray_stacks": passarray.Params(w=9.74, l=1.07, fingers=128, rows=4, current_ma=22.8),
    # regulator bias from VIN, 5 uA a unit at gm/Id 6.7 on 7.8 um2 a unit for a 1.3 % copy sigma;
    # with the mirror bench's diode bias, VC is 0.25 V above VSS at 1.35 V at the slow corner
    # (85 C) and lower when slow devices are cold (the datasheet, "Cascoded current mirror")
    "mirror_bias_p": mirror.Params(model="sg13_hv_pmos", w=3.0, l=1.3, ref=1, out=2, cw=4.0, cl=0.5,
                                   unit_fingers=2, dummies=1, unit_ua=5.0),
    # folded-cascode load, 10 uA a side at gm/Id 6.4 on 24 um2 a side for a 1.3 % copy sigma;
    # the wide, short cascode holds VC near 1.1 V at 1.35 V
    "mirror_fold_n": mirror.Params(model="sg13_hv_nmos", w=2.0, l=3.0, ref=2, out=2, cw=4.0, cl=0.5,
                                   unit_fingers=2, dummies=1, unit_ua=5.0),
    # a 1:4 sink from 5 uA in strong inversion, L = 4 um for the thin oxide's low Early voltage and
    # 0.5 um fingers, whose width spread counts at this size, for a 1.4 % copy sigma;
    # its cascode needs 0.4 V or more at the output, so it can't be the input pair's tail
    "mirror_sink_n": mirror.Params(model="sg13_lv_nmos", w=0.5, l=4.0, ref=1, out=4, cw=0.5, cl=1.0,
                                   unit_fingers=2, dummies=1, unit_ua=5.0),
    # error-amplifier input pair: 21.6 um by 1 um a side gives an offset sigma of 1.19 mV and 0.31 mS at 16 uA a side
    "diffpair_ea_n": diffpair.Params(model="sg13_lv_nmos", w=2.7, l=1.0, units=2, unit_fingers=4, dummies=1,
                                     tail_ua=32.0),
    # a VREF-detector comparator pair at a fifth of the gate area: 8 um by 0.5 um a side as ABBAABBA
    "diffpair_cmp_p": diffpair.Params(model="sg13_lv_pmos", w=1.0, l=0.5, units=4, unit_fingers=2, dummies=1,
                                      tail_ua=10.0),
    # C_C, 4.0 pF from X to VIN with BOT on VIN; 8 x 8 units of 6.4 um, because smaller units
    # shrink the dummy ring's share of the area until the gaps between units take it back
    "capmim_cc": capmim.Params(w=6.4, l=6.4, rows=8, columns=8, dummies=1),
    # reference filter, 1.0 pF to VSS (BOT on VSS); 6 x 6 units of 4.25 um, sized as C_C
    "capmim_filter": capmim.Params(w=4.25, l=4.25, rows=6, columns=6, dummies=1),
    # regulator output divider, RF1 = 38 and RF2 = 43 units of 1 um by 10 um, strapped in fours
    # and fives so that one shorted segment moves VOUT out of its window
    "rppd_divider": rppd.Params(w=1.0, l=10.0, segments=(5, 5, 5, 4, 4, 5, 5, 5) + (5, 5, 5, 5, 4, 4, 5, 5, 5),
                                taps=(("VSENSE", 0), ("FB", 8), ("VSS", 17)), dummies=1),
    # reference filter, A to M and M to B about 50 kOhm each, mirrored about M
    "rppd_filter": rppd.Params(w=1.0, l=10.0, segments=(5, 4, 4, 4, 4, 4, 4, 5),
                               taps=(("A", 0), ("M", 4), ("B", 8)), dummies=1),
    # each ring kind around one small device, because lvs needs a device to match
    "guardring_ptap": ringcell.Params(kind="ptap", model="sg13_lv_nmos", w=1.0, l=0.13, fingers=2, ring_width=0.5),
    "guardring_nwell": ringcell.Params(kind="nwell", model="sg13_hv_pmos", w=1.0, l=0.5, fingers=2, ring_width=0.5),
    # one device row of each type at sizes the regulator's single devices take, with their
    # design currents of 20 uA to 70 uA; the hv PMOS has the size of the bias unit MB3
    "mos_lvn": mos.Params(model="sg13_lv_nmos", w=2.0, l=0.5, fingers=4, dummies=1, current_ua=20.0),
    "mos_lvp": mos.Params(model="sg13_lv_pmos", w=4.0, l=0.5, fingers=4, dummies=1, current_ua=40.0),
    "mos_hvn": mos.Params(model="sg13_hv_nmos", w=5.0, l=0.5, fingers=8, dummies=1, current_ua=70.0),
    "mos_hvp": mos.Params(model="sg13_hv_pmos", w=10.0, l=1.0, fingers=2, dummies=1, current_ua=30.0),
}

SIGNED_OFF = list(CELLS)


def module(params):
    """The primitive module that draws these parameters."""
    return primitives.of(params).module
