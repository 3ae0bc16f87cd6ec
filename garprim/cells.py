"""The primitive instances that are built and signed off."""

from garprim import mirror, passarray

CELLS = {
    # the regulator's pass device: 20 mm at L = 0.4 um
    "passarray_20mm": passarray.Params(w=20.0, l=0.4, fingers=1000, rows=4, current_ma=150.0),
    # a tenth of it, at the same current density
    "passarray_2mm": passarray.Params(w=20.0, l=0.4, fingers=100, rows=2, current_ma=15.0),
    # regulator bias from VIN, 5 uA a unit at gm/Id 9, so VC stays 0.25 V above VSS at 1.35 V
    "mirror_bias_p": mirror.Params(model="sg13_hv_pmos", w=2.0, l=0.5, ref=1, out=2, cw=2.0, cl=0.5,
                                   unit_fingers=2, dummies=1, unit_ua=5.0),
    # folded-cascode load, 10 uA a side at gm/Id 11, with VC near 1.1 V at 1.35 V
    "mirror_fold_n": mirror.Params(model="sg13_hv_nmos", w=2.0, l=1.0, ref=2, out=2, cw=2.0, cl=1.0,
                                   unit_fingers=2, dummies=1, unit_ua=5.0),
    # a 1:4 sink from 5 uA in strong inversion, L = 2 um for the thin oxide's low Early voltage;
    # its cascode needs 0.4 V or more at the output, so it can't be the input pair's tail
    "mirror_sink_n": mirror.Params(model="sg13_lv_nmos", w=0.3, l=2.0, ref=1, out=4, cw=0.5, cl=1.0,
                                   unit_fingers=2, dummies=1, unit_ua=5.0),
}

SIGNED_OFF = list(CELLS)


def module(params):
    """The primitive module that draws these parameters."""
    for candidate in (passarray, mirror):
        if isinstance(params, candidate.Params):
            return candidate
    raise TypeError(f"no primitive draws {params!r}")
