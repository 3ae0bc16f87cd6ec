"""The primitives that a chip project can build, with their parameters, units and legal ranges."""

from dataclasses import dataclass, fields

from garprim import capmim, diffpair, guardring, mirror, mos, passarray, ringcell, rppd, tech


@dataclass(frozen=True)
class Parameter:
    name: str
    unit: str
    legal: str
    meaning: str


def _um(low, high):
    return f"{low:g} to {high:g}, on the {tech.GRID:g} um grid"


def _channel(models):
    lows = ", ".join(f"{tech.L_MIN[model]:g} ({model})" for model in models)
    return f"from {lows} to {tech.FINGER_L_MAX:g}, on the {tech.GRID:g} um grid"


MODELS = " or ".join(tech.MOS_MODELS)
CURRENT = "above 0, up to what the straps carry"

# the device parameters of every MOS primitive but the pass array
MODEL = Parameter("model", "", MODELS, "device type")
WIDTH = Parameter("w", "um", _um(mirror.W_MIN, tech.FINGER_W_MAX), "finger width")
LENGTH = Parameter("l", "um", _channel(tech.MOS_MODELS), "channel length")

_MIRROR = (
    MODEL,
    Parameter("w", "um", WIDTH.legal, "mirror finger width"),
    Parameter("l", "um", LENGTH.legal, "mirror channel length"),
    Parameter("ref", "", f"1 or more, ref + out at most {mirror.UNITS_MAX}", "reference units"),
    Parameter("out", "", f"1 or more, ref + out at most {mirror.UNITS_MAX}", "output units"),
    Parameter("cw", "um", WIDTH.legal, "cascode finger width"),
    Parameter("cl", "um", LENGTH.legal, "cascode channel length"),
    Parameter("unit_fingers", "", f"even, 2 to {mirror.UNIT_FINGERS_MAX}", "fingers of one unit"),
    Parameter("dummies", "", f"1 to {mirror.DUMMIES_MAX}", "dummy fingers at each end of every strip"),
    Parameter("unit_ua", "uA", CURRENT, "design current of one unit"),
)

_DIFFPAIR = (
    MODEL,
    WIDTH,
    LENGTH,
    Parameter("units", "", f"even, 2 to {diffpair.UNITS_MAX}", "units a side, placed ABBA"),
    Parameter("unit_fingers", "", f"even, 2 to {diffpair.UNIT_FINGERS_MAX}", "fingers of one unit"),
    Parameter("dummies", "", f"1 to {diffpair.DUMMIES_MAX}", "dummy fingers at each end of the row"),
    Parameter("tail_ua", "uA", CURRENT, "design tail current"),
)

_PASSARRAY = (
    Parameter("w", "um", _um(passarray.W_NARROWEST, tech.FINGER_W_MAX), "finger width"),
    Parameter("l", "um", _channel((passarray.MODEL,)), "channel length"),
    Parameter("fingers", "", "1 or more, an even number in each row", "active fingers, dummies not counted"),
    Parameter("rows", "", "1 or more, dividing fingers", "rows of fingers"),
    Parameter("current_ma", "mA", CURRENT, "design current of the straps"),
)

_CAPMIM = (
    Parameter("w", "um", _um(capmim.SIDE_MIN, capmim.SIDE_MAX), "unit width along x"),
    Parameter("l", "um", _um(capmim.SIDE_MIN, capmim.SIDE_MAX), "unit length along y"),
    Parameter("rows", "", f"1 to {capmim.COUNT_MAX}", "rows of used units"),
    Parameter("columns", "", f"1 to {capmim.COUNT_MAX}", "columns of used units"),
    Parameter("dummies", "", f"1 to {capmim.DUMMIES_MAX}, all units within {tech.RULES['MIM.gR']:g} um2 (MIM.gR)",
              "rings of dummy units around the used ones"),
)

_RPPD = (
    Parameter("w", "um", _um(rppd.W_MIN, rppd.W_MAX), "unit width"),
    Parameter("l", "um", _um(rppd.L_MIN, rppd.L_MAX), "unit length between the bends"),
    Parameter("segments", "", f"list of unit counts, 1 to {rppd.SEGMENT_UNITS_MAX} each, "
              f"{rppd.UNITS_MAX} units in all", "units of each segment, in order along the string"),
    Parameter("taps", "", "list of (port, boundary) pairs, with a tap at both ends of the string",
              "ports on segment boundaries, 0 to the number of segments"),
    Parameter("dummies", "", f"1 to {rppd.DUMMIES_MAX}", "dummy units at each end"),
)

_RINGCELL = (
    Parameter("kind", "", " or ".join(guardring.KINDS), "ptap around an NMOS, nwell (inside a p+ ring) around a PMOS"),
    Parameter("model", "", MODELS, "device type, of the polarity that the kind takes"),
    WIDTH,
    LENGTH,
    Parameter("fingers", "", f"even, 2 to {ringcell.FINGERS_MAX}", "active fingers, in pairs sharing a drain"),
    Parameter("ring_width", "um", f"{guardring.TAP_MIN:g} ({guardring.TAP_MIN_HV:g} for hv) to "
              f"{guardring.TAP_MAX:g}, a multiple of {guardring.TAP_GRID:g}", "ring width"),
)

_MOS = (
    MODEL,
    WIDTH,
    LENGTH,
    Parameter("fingers", "", f"1 to {mos.FINGERS_MAX}", "active fingers"),
    Parameter("dummies", "", f"1 to {mos.DUMMIES_MAX}", "dummy fingers at each end"),
    Parameter("current_ua", "uA", CURRENT, "design drain current, for the straps"),
)


@dataclass(frozen=True)
class Primitive:
    name: str
    module: object
    title: str
    parameters: tuple

    @property
    def params(self):
        return self.module.Params


PRIMITIVES = {primitive.name: primitive for primitive in (
    Primitive("mirror", mirror, "cascoded current mirror (n or p, lv or hv)", _MIRROR),
    Primitive("diffpair", diffpair, "common-centroid differential pair", _DIFFPAIR),
    Primitive("passarray", passarray, "sg13_hv_pmos pass-device array", _PASSARRAY),
    Primitive("capmim", capmim, "cap_cmim array with a ring of dummy units", _CAPMIM),
    Primitive("rppd", rppd, "rppd string in strapped segments, with taps", _RPPD),
    Primitive("ringcell", ringcell, "one small device in a p+ tap ring or an n-well ring", _RINGCELL),
    Primitive("mos", mos, "device row: one MOS device with dummies at both ends", _MOS),
)}


def of(params):
    """The primitive that draws these parameters; TypeError for anything else."""
    for primitive in PRIMITIVES.values():
        if isinstance(params, primitive.params):
            return primitive
    raise TypeError(f"no primitive draws {params!r}; the primitives are {', '.join(PRIMITIVES)}")


def named(name):
    """The primitive of this name; ValueError listing the known ones."""
    if name not in PRIMITIVES:
        raise ValueError(f"unknown primitive {name!r}; the primitives are {', '.join(PRIMITIVES)}")
    return PRIMITIVES[name]


def defaults(primitive):
    return {field.name: field.default for field in fields(primitive.params)}
