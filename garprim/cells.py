"""The primitive instances that are built and signed off."""

from garprim import mirror, passarray

CELLS = {
    # the regulator's pass device: 20 mm at L = 0.4 um
    "passarray_20mm": passarray.Params(w=20.0, l=0.4, fingers=1000, rows=4, current_ma=150.0),
    # a tenth of it, at the same current density
    "passarray_2mm": passarray.Params(w=20.0, l=0.4, fingers=100, rows=2, current_ma=15.0),
}

SIGNED_OFF = list(CELLS)


def module(params):
    """The primitive module that draws these parameters."""
    for candidate in (passarray, mirror):
        if isinstance(params, candidate.Params):
            return candidate
    raise TypeError(f"no primitive draws {params!r}")
