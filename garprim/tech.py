"""SG13G2 layers, design rules and electrical limits used by the primitives."""

import math
import os

# Grid and units
GRID = 0.005  # SG13G2 Layout Rules, 3.1 (Magic writes on a 5 nm grid)


def snap(value):
    """Round a length in um to the layout grid."""
    return round(round(value / GRID) * GRID, 4)


def um_text(value):
    """A length in um as text for Magic and SPICE, without trailing zeros."""
    return f"{value:.4f}".rstrip("0").rstrip(".")


def check_length(name, value, low, high, low_text, high_text):
    """Raise ValueError unless value is a length in um on the grid, from low to high.

    The texts name each limit for the message, for example "the minimum of 0.13 um for sg13_lv_nmos".
    """
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ValueError(f"{name} = {value!r} is not a length in um")
    if value < low - 1e-9:
        raise ValueError(f"{name} = {value} um is below {low_text}")
    if value > high + 1e-9:
        raise ValueError(f"{name} = {value} um is above {high_text}")
    if abs(snap(value) - value) > 1e-9:
        raise ValueError(f"{name} = {value} um is off the {GRID} um grid")


def check_finger(name, value, low, model):
    """check_length() for a MOS finger's width or length, up to the kit's device range."""
    high = FINGER_W_MAX if name.endswith("w") else FINGER_L_MAX
    check_length(name, value, low, high, f"the minimum of {low:.2f} um for {model}",
                 f"the kit's device range of {high} um a finger")


def snap_down(value):
    """Round a length in um down to the layout grid."""
    steps = value / GRID
    if abs(steps - round(steps)) < 1e-6:
        return round(round(steps) * GRID, 4)
    return round(math.floor(steps) * GRID, 4)


def snap_up(value):
    """Round a length in um up to the layout grid."""
    steps = value / GRID
    if abs(steps - round(steps)) < 1e-6:
        return round(round(steps) * GRID, 4)
    return round(math.ceil(steps) * GRID, 4)


# Magic layer names (ihp-sg13g2.tech, types section)
class Magic:
    nwell = "nwell"
    poly = "poly"
    rppd = "pres"
    poly_contact = "pc"
    metal = {1: "metal1", 2: "metal2", 3: "metal3", 4: "metal4", 5: "metal5", 6: "metal6"}
    via = {1: "via1", 2: "via2", 3: "via3", 4: "via4", 5: "via5"}
    # thin (lv) and thick (hv) oxide variants
    pdiff = {"lv": "pdiff", "hv": "hvpdiff"}
    pdiff_contact = {"lv": "pdc", "hv": "hvpdc"}
    ndiff = {"lv": "ndiff", "hv": "hvndiff"}
    ndiff_contact = {"lv": "ndc", "hv": "hvndc"}
    ntap = {"lv": "nsd", "hv": "hvnsd"}
    ntap_contact = {"lv": "nsc", "hv": "hvnsc"}
    ptap = {"lv": "psd", "hv": "hvpsd"}
    ptap_contact = {"lv": "psc", "hv": "hvpsc"}
    mim = "mimcap"
    mim_contact = "mimcc"      # Vmim, with TopMetal1 over it


# GDS layer and datatype of each drawing layer (SG13G2 Layout Rules, 2)
GDS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "EXTBlock": (111, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "PolyRes": (128, 0),
    "Vmim": (129, 0),
}
LABEL_DATATYPE = 25

# Design rules in um, each with its rule name in the SG13G2 Layout Rules
RULES = {
    # 5.1 NWell
    "NW.a": 0.62,
    "NW.c": 0.31,
    "NW.c1": 0.62,
    "NW.d1": 0.62,
    "NW.e": 0.24,
    "NW.e1": 0.62,
    "NW.f1": 0.62,
    # 5.5 Activ
    "Act.a": 0.15,
    "Act.b": 0.21,
    "Act.c": 0.23,
    # 5.7 ThickGateOxide
    "TGO.a": 0.27,
    "TGO.c": 0.34,
    "TGO.e": 0.86,
    "TGO.f": 0.86,
    # 5.8 GatPoly
    "Gat.a": 0.13,
    "Gat.a1": 0.13,
    "Gat.a2": 0.13,
    "Gat.a3": 0.45,
    "Gat.a4": 0.40,
    "Gat.b": 0.18,
    "Gat.c": 0.18,
    "Gat.d": 0.07,
    # 5.10 pSD
    "pSD.c": 0.18,
    "pSD.d1": 0.03,
    "pSD.i1": 0.40,
    # 5.12 EXTBlock
    "EXTB.a": 0.31,
    "EXTB.b": 0.31,
    "EXTB.c": 0.31,
    # 5.13 SalBlock
    "Sal.a": 0.42,
    "Sal.b": 0.42,
    "Sal.c": 0.20,
    "Sal.d": 0.20,
    "Sal.e": 0.20,
    # 5.14 Cont
    "Cnt.a": 0.16,
    "Cnt.b": 0.18,
    "Cnt.c": 0.07,
    "Cnt.d": 0.07,
    "Cnt.e": 0.14,
    "Cnt.f": 0.11,
    # 5.16 Metal1
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.c1": 0.05,
    "M1.d": 0.09,    # um2
    "M1.e": 0.22,
    "M1.f": 0.60,    # the kit's KLayout deck applies it from 5 um of width, not 10
    # 5.17 Metal(n=2-5)
    "Mn.a": 0.20,
    "Mn.b": 0.21,
    "Mn.c1": 0.05,
    "Mn.d": 0.144,   # um2
    "Mn.e": 0.24,
    "Mn.f": 0.60,
    # 5.19 Via1 and 5.20 Via(n=2-4)
    "V1.a": 0.19,
    "V1.b": 0.22,
    "V1.b1": 0.29,
    "V1.c": 0.01,
    "V1.c1": 0.05,
    "Vn.a": 0.19,
    "Vn.b": 0.22,
    "Vn.b1": 0.29,
    "Vn.c1": 0.05,
    # 5.21 TopVia1 and 5.22 TopMetal1
    "TV1.a": 0.42,
    "TV1.b": 0.42,
    "TV1.c": 0.10,
    "TV1.d": 0.42,
    "TM1.a": 1.64,
    "TM1.b": 1.64,
    # 6.3 Rppd
    "Rppd.a": 0.50,
    "Rppd.b": 0.18,
    "Rppd.c": 0.20,
    "Rppd.d": 0.18,
    "Rppd.e": 0.50,
    # 6.11 MIM
    "MIM.a": 1.14,
    "MIM.b": 0.60,
    "MIM.c": 0.60,
    "MIM.d": 0.36,
    "MIM.e": 0.60,
    "MIM.f": 1.30,
    "MIM.g": 5625.0,     # um2 a device
    "MIM.gR": 174800.0,  # um2 a chip, recommended
    # 7.2.2 Latch-up: tie distance
    "LU.a": 20.0,
    "LU.b": 20.0,
}

MOS_MODELS = ("sg13_lv_nmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_hv_pmos")


class MosModel:
    """Polarity ("n" or "p"), oxide ("lv" or "hv") and source rail of a parameter set's `model`."""

    @property
    def polarity(self):
        return self.model[-4]

    @property
    def oxide(self):
        return self.model[5:7]

    @property
    def rail(self):
        return "VSS" if self.polarity == "n" else "VDD"

# The kit's device range for one finger, which its xschem device check enforces
FINGER_W_MAX = 10.0
FINGER_L_MAX = 10.0

# Smallest drawn channel of each device (SG13G2 Layout Rules, 5.8)
L_MIN = {
    "sg13_lv_nmos": RULES["Gat.a1"],
    "sg13_lv_pmos": RULES["Gat.a2"],
    "sg13_hv_nmos": RULES["Gat.a3"],
    "sg13_hv_pmos": RULES["Gat.a4"],
}
W_MIN = RULES["Act.a"]

# Cut arrays as the kit's Magic cifoutput draws them in a via box: cut, space,
# the space of a large array, and the border left at each side. Magic centres
# the array, so whatever the pitch leaves over becomes enclosure. Via1 to Via4
# switch to the wider space in boxes more than LARGE_ARRAY_UM on both sides.
CUTS = {
    1: (RULES["V1.a"], RULES["V1.b"], RULES["V1.b1"], 0.005),
    2: (RULES["Vn.a"], RULES["Vn.b"], RULES["Vn.b1"], 0.005),
    3: (RULES["Vn.a"], RULES["Vn.b"], RULES["Vn.b1"], 0.005),
    4: (RULES["Vn.a"], RULES["Vn.b"], RULES["Vn.b1"], 0.005),
    5: (RULES["TV1.a"], RULES["TV1.b"], RULES["TV1.b"], RULES["TV1.c"]),
}
LARGE_ARRAY_UM = 1.42
CUT_ENDCAP = RULES["Vn.c1"]

# Narrowest box that Magic draws on each layer with its own shape or cut
# (SG13G2 Layout Rules, 5.1 to 5.22); a via box must hold one cut and its border
MIN_WIDTH = {
    Magic.nwell: RULES["NW.a"],
    Magic.poly: RULES["Gat.a"],
    Magic.poly_contact: RULES["Cnt.a"],
    Magic.metal[1]: RULES["M1.a"],
    **{Magic.metal[level]: RULES["Mn.a"] for level in (2, 3, 4, 5)},
    Magic.metal[6]: RULES["TM1.a"],
    Magic.mim: RULES["MIM.a"],
    # Vmim takes the TopVia1 rules (6.11), and Magic leaves 0.36 um round its cut
    Magic.mim_contact: RULES["TV1.a"] + 2 * 0.36,
    **{Magic.via[level]: CUTS[level][0] + 2 * CUTS[level][3] for level in CUTS},
    **{layer[oxide]: RULES["Act.a"] for layer in (Magic.pdiff, Magic.ndiff, Magic.ntap, Magic.ptap)
       for oxide in ("lv", "hv")},
    **{layer[oxide]: RULES["Cnt.a"]
       for layer in (Magic.pdiff_contact, Magic.ndiff_contact, Magic.ntap_contact, Magic.ptap_contact)
       for oxide in ("lv", "hv")},
}

# The kit's cap_cmim range for each side, which its Magic generator clamps to
CMIM_SIDE_MIN = 2.0
CMIM_SIDE_MAX = 30.0

# Nominal cap_cmim capacitance: CJ a um2 and CJSW a um of perimeter, from the kit's
# cmim_core model at the typical corner
CMIM_AREA_F = 1.5e-15
CMIM_PERIMETER_F = 40e-18

# Electromigration limits at 105 C (SG13G2 Process Specification, 2.15)
EM_MA_PER_UM = {1: 1.0, 2: 2.0, 3: 2.0, 4: 2.0, 5: 2.0, 6: 15.0}
EM_MA_NARROW = {1: 0.36, 2: 0.6, 3: 0.6, 4: 0.6, 5: 0.6}
EM_NARROW_UM = {1: 0.36, 2: 0.3, 3: 0.3, 4: 0.3, 5: 0.3}
EM_MA_PER_CUT = {"Cont": 0.3, 1: 0.4, 2: 0.4, 3: 0.4, 4: 0.4, 5: 1.4}

# Sheet resistance in Ohm per square, typical (SG13G2 Process Specification, 2.13)
SHEET_OHM = {1: 0.110, 2: 0.088, 3: 0.088, 4: 0.088, 5: 0.088, 6: 0.018}
# Resistance per cut in Ohm, typical (SG13G2 Process Specification, 2.14)
CUT_OHM = {"Cont": 17.0, 1: 9.0, 2: 9.0, 3: 9.0, 4: 9.0, 5: 2.2}


def em_limit_ma(layer, width):
    """Largest DC current in mA that a metal line of the given width may carry."""
    if layer in EM_NARROW_UM and width <= EM_NARROW_UM[layer]:
        return EM_MA_NARROW[layer]
    return EM_MA_PER_UM[layer] * width


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(root, "ihp-sg13g2")
    if not os.path.isdir(path):
        raise FileNotFoundError(f"ihp-sg13g2 kit not found under PDK_ROOT={root}")
    return path


def magicrc():
    return os.path.join(pdk_root(), "libs.tech", "magic", "ihp-sg13g2.magicrc")


def xschemrc():
    return os.path.join(pdk_root(), "libs.tech", "xschem", "xschemrc")
