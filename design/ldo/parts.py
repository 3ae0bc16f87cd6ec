"""Every device and passive of the regulator, with the reason for its size."""

from dataclasses import dataclass

from design.ldo.kit import Device

BIAS_UA = 5.0          # one bias unit at tt


@dataclass(frozen=True)
class Part:
    name: str
    block: str
    device: Device
    units: float        # drain current in bias units (BIAS_UA at tt); 0 for a switch or a gate
    reason: str


def mos(model, w, l, fingers=1):
    return Device(model, w, l, fingers)


def find(name):
    for part in PARTS:
        if part.name == name:
            return part
    raise KeyError(f"no part named {name}")


# Unit devices of the current mirrors
UNIT_N = mos("sg13_lv_nmos", 10.0, 1.0)
UNIT_P = mos("sg13_hv_pmos", 10.0, 1.0, 2)
HALF_N = mos("sg13_lv_nmos", 5.0, 1.0)
HALF_P = mos("sg13_hv_pmos", 10.0, 1.0)
MIRROR_RATIO = 4

# Currents in bias units
PAIR_UNITS = 4          # each side of the input pair
BRANCH_UNITS = 2        # each cascode branch of the folded cascode
FOLLOWER_UNITS = 6      # the follower's input device
SINK_UNITS = 18         # the follower's sink at tt
SINK_FINGERS = 76       # of 10 um by 2 um in the sink
BOOSTER_UNITS = 0.5     # each booster's tail
CASCODE_LEVEL_UNITS = 0.25  # each branch of the follower cascode's gate level
LADDER_UNITS = 0.03     # the ladder that splits VIN in half for the ramp's bottom

BIAS = (
    Part("MB1", "bias", UNIT_N, 1,
         "lv NMOS unit in weak inversion, so the pair's and the tail's gm track the bias"),
    Part("MB2", "bias", mos("sg13_lv_nmos", 10.0, 1.0, MIRROR_RATIO), 1,
         "four units: the beta multiplier's ratio, about ln 4 of n kT/q across R_B"),
    Part("MB3", "bias", UNIT_P, 1,
         "hv PMOS unit from VIN at W/L = 20, so the folding sources saturate at 0.14 V or less"),
    Part("MB4", "bias", UNIT_P, 1, "equal to MB3, so both branches carry one unit"),
    Part("MB15", "bias", mos("sg13_hv_pmos", 10.0, 0.5, 2), 1,
         "cascode over MB3, gate PC; PB is taken at its drain, so MB3 and MB4 sit at one drain voltage"),
    Part("MB16", "bias", mos("sg13_hv_pmos", 10.0, 0.5, 2), 1, "cascode over MB4, gate PC"),
    Part("MB17", "bias", mos("sg13_lv_nmos", 10.0, 2.0), 1,
         "diode on MB1 that makes NC, MB18's gate, from MB4's own current"),
    Part("MB18", "bias", mos("sg13_lv_nmos", 10.0, 2.0, 4), 1,
         "cascode over MB2: PB follows VIN, and MB2's drain-induced barrier lowering would move the unit "
         "by about 10 % over the input range"),
    Part("MB19", "bias", mos("sg13_hv_pmos", 2.5, 10.0), 0.19,
         "weak hv diode from VIN that makes PC, about 1.1 V below VIN"),
    Part("MB20", "bias", mos("sg13_lv_nmos", 2.5, 1.0), 0.19, "PC's sink, a quarter of MB1's W/L"),
    Part("MB21", "bias", mos("sg13_hv_nmos", 2.5, 0.45), 0,
         "guard over MB20 with its gate at VIN, so MB20 sees no fast VIN step"),
    Part("MS1", "bias", mos("sg13_hv_nmos", 1.0, 0.45), 0,
         "start-up injector from PB to NC; hv, because PB sits near VIN"),
    Part("MS2", "bias", mos("sg13_hv_pmos", 0.3, 10.0), 0,
         "start-up pull-up with its gate at VSS; the longest finger keeps its current under 1 uA"),
    Part("MS3", "bias", UNIT_N, 0,
         "start-up release, one unit at NB, which outweighs MS2 several times once the bias runs"),
    Part("MS4", "bias", mos("sg13_hv_nmos", 1.0, 0.45), 0,
         "pulls PC low while ST is high, because the cascodes would otherwise hold the core off"),
    Part("MS5", "bias", mos("sg13_hv_nmos", 2.5, 0.45), 0, "guard over MS3 with its gate at VIN"),
    # the sink's reference: a share of a unit and an lv PMOS into BN3, which runs highest where the unit runs lowest
    Part("MB5", "bias", mos("sg13_hv_pmos", 5.5, 1.0), 0.28,
         "hv PMOS share of a unit into BN3, about 30 % of the sink's reference at tt"),
    Part("MB24", "bias", mos("sg13_lv_pmos", 1.95, 4.0), 0.67,
         "lv PMOS on PB into BN3: its threshold falls where the hv unit is weak (slow, cold), so MF3 "
         "carries 80 to 120 uA at every corner while the unit spans 3.4 to 6.9 uA"),
    Part("MB25", "bias", mos("sg13_hv_pmos", 10.0, 0.4, 2), 0.67,
         "cascode over MB24 with its gate at VSS: it holds MB24's drain 0.7 V or more above VSS, so MB24 "
         "sees no more than about 0.85 V"),
    Part("MB6", "bias", mos("sg13_hv_nmos", 10.0, 2.0, 3), 0.71,
         "sink reference, three fingers of MF3's size; MF11 holds its drain at G while G is below BN3, so it "
         "copies MF3 where MF3 nears the edge of saturation"),
    Part("MB22", "bias", mos("sg13_hv_nmos", 10.0, 2.0), 0.24,
         "diode share on BN3: it bounds BN3 when X falls far enough to cut MF11 off"),
    Part("MB9", "bias", HALF_P, 0.5, "half unit into VCI, the mirror's input-side cascode gate"),
    Part("MB10", "bias", mos("sg13_hv_nmos", 7.5, 0.5), 0.5,
         "replica of MA12 at its current density, on top of MB13"),
    Part("MB13", "bias", mos("sg13_lv_nmos", 2.5, 2.0), 0.5,
         "replica of MN1 at its current density, so the mirror's input side sits where BN holds its output side"),
    Part("MB11", "bias", HALF_N, 0.5, "half unit out of VCP, the folding cascodes' gate"),
    Part("MB12", "bias", mos("sg13_hv_pmos", 7.5, 0.5, 2), 0.5,
         "replica of MA8 at its current density under R_CP, so the folding sources take R_CP's drop"),
)

AMPLIFIER = (
    Part("MA1", "amplifier", mos("sg13_lv_nmos", 5.0, 1.0, 12), PAIR_UNITS,
         "input pair side, 60 um by 1 um, deep in weak inversion for gm at little current and a small offset"),
    Part("MA2", "amplifier", mos("sg13_lv_nmos", 5.0, 1.0, 12), PAIR_UNITS, "the other side of the pair"),
    Part("MA3", "amplifier", mos("sg13_lv_nmos", 10.0, 1.0, 2 * PAIR_UNITS), 2 * PAIR_UNITS,
         "tail, eight NMOS units off NB; 0.1 V of saturation voltage under a tail node of 0.29 V or more"),
    Part("MA4", "amplifier", mos("sg13_hv_nmos", 10.0, 0.5, 4), PAIR_UNITS,
         "hv cascode on the pair's drain with its gate at VIN, so no thin-oxide device sees VIN with "
         "VREF absent; it holds the pair's drains a gate voltage below VIN"),
    Part("MA5", "amplifier", mos("sg13_hv_nmos", 10.0, 0.5, 4), PAIR_UNITS, "the other pair cascode"),
    Part("MA6", "amplifier", mos("sg13_hv_pmos", 10.0, 1.0, 2 * (PAIR_UNITS + BRANCH_UNITS)),
         PAIR_UNITS + BRANCH_UNITS,
         "folding source, six PMOS units: 120 um2 keeps its share of the offset near 0.5 mV"),
    Part("MA7", "amplifier", mos("sg13_hv_pmos", 10.0, 1.0, 2 * (PAIR_UNITS + BRANCH_UNITS)),
         PAIR_UNITS + BRANCH_UNITS, "the other folding source"),
    Part("MA8", "amplifier", mos("sg13_hv_pmos", 10.0, 0.5, 6), BRANCH_UNITS,
         "folding cascode of the mirror side, gate at VCP"),
    Part("MA9", "amplifier", mos("sg13_hv_pmos", 10.0, 0.5, 6), BRANCH_UNITS,
         "folding cascode at X, gate driven by booster BP; wide for a small saturation voltage"),
    Part("MA10", "amplifier", mos("sg13_hv_nmos", 10.0, 2.0, 4), BRANCH_UNITS,
         "mirror input, 80 um2 for its share of the offset, W/L = 20 for 0.12 V of saturation voltage"),
    Part("MA11", "amplifier", mos("sg13_hv_nmos", 10.0, 2.0, 4), BRANCH_UNITS, "mirror output under X"),
    Part("MA12", "amplifier", mos("sg13_hv_nmos", 10.0, 0.5, 3), BRANCH_UNITS,
         "mirror input cascode, gate at VCI"),
    Part("MA13", "amplifier", mos("sg13_hv_nmos", 10.0, 0.5, 3), BRANCH_UNITS,
         "mirror output cascode at X, gate VCO driven by booster BN; W/L = 60 keeps X's floor near 0.4 V "
         "with little drain capacitance on X"),
    # booster BP: lv NMOS followers shift F1 and F2 down into an lv PMOS pair, NMOS mirror load
    Part("MP1", "amplifier", mos("sg13_lv_nmos", 0.5, 4.0), BOOSTER_UNITS,
         "BP level shifter on F1; long and narrow, so it brings the input 0.6 V down, into the PMOS pair's range"),
    Part("MP2", "amplifier", mos("sg13_lv_nmos", 0.5, 4.0), BOOSTER_UNITS, "BP level shifter on F2"),
    Part("MP3", "amplifier", mos("sg13_lv_pmos", 5.0, 1.0), BOOSTER_UNITS / 2,
         "BP input pair, well on its tail; its output reaches down to MA9's gate near VIN - 0.9 V"),
    Part("MP4", "amplifier", mos("sg13_lv_pmos", 5.0, 1.0), BOOSTER_UNITS / 2, "BP input pair, output side"),
    Part("MP5", "amplifier", HALF_P, BOOSTER_UNITS, "BP tail, half a PMOS unit"),
    Part("MP6", "amplifier", HALF_N, BOOSTER_UNITS, "MP1's sink"),
    Part("MP7", "amplifier", HALF_N, BOOSTER_UNITS, "MP2's sink"),
    Part("MP8", "amplifier", mos("sg13_lv_nmos", 2.0, 2.0), BOOSTER_UNITS / 2, "BP mirror load"),
    Part("MP9", "amplifier", mos("sg13_lv_nmos", 2.0, 2.0), BOOSTER_UNITS / 2, "BP mirror load, output side"),
    # booster BN: one NMOS unit holds N2 at its gate voltage, as MB1 holds NB
    Part("MN1", "amplifier", mos("sg13_lv_nmos", 10.0, 2.0), 1,
         "BN, gate N2 and drain VCO: one unit at half of MB1's W/L holds N2 near 0.27 V, above the "
         "mirror's saturation voltage and low enough for X's floor at slow"),
    Part("MN2", "amplifier", UNIT_P, 1, "BN's load, one PMOS unit"),
)

DRIVER = (
    Part("MF1", "driver", mos("sg13_lv_nmos", 10.0, 0.3, 4), FOLLOWER_UNITS,
         "follower input, lv, gate X and source G: 40 um wide in weak inversion keeps X 1.2 V or lower, and "
         "its gate-to-bulk capacitance small enough for the R_S pole"),
    Part("MF5", "driver", mos("sg13_lv_nmos", 10.0, 0.3, 4), FOLLOWER_UNITS,
         "cascode on MF1's drain, gate VCF, so D1's swing no longer reaches X through MF1's gate-drain overlap"),
    Part("MF2", "driver", mos("sg13_lv_pmos", 5.0, 0.2, 6), SINK_UNITS - FOLLOWER_UNITS,
         "shunt from VIN to G, lv for its small gate; carries the sink's current less MF1's, and 30 um "
         "keep D1 high enough for MF1 and its cascode to stay saturated at ff, 85 C, 1.6 V"),
    Part("MF6", "driver", mos("sg13_hv_pmos", 10.0, 0.4, 4), SINK_UNITS - FOLLOWER_UNITS,
         "hv guard between MF2 and G, gate at VSS: a closed switch while G is high, and while G is low "
         "it holds MF2's drain near its own threshold, so MF2 sees no more than about 1 V"),
    Part("MF3", "driver", mos("sg13_hv_nmos", 10.0, 2.0, SINK_FINGERS), SINK_UNITS,
         "sink, hv because G reaches VIN during the hold; moves the gate by 60 mV in under 30 ns at every "
         "condition with a few percent to spare, and the 2 um length keeps its current flat over G"),
    Part("MF11", "driver", mos("sg13_lv_nmos", 4.75, 0.3), 0.71,
         "replica of MF1 at its current density, gate X, from BN3 down to MB6: its source BR follows G"),
    Part("MF4", "driver", mos("sg13_hv_pmos", 10.0, 1.0, 2 * FOLLOWER_UNITS), FOLLOWER_UNITS,
         "MF1's current source, six PMOS units"),
    Part("MF7", "driver", mos("sg13_lv_pmos", 0.46, 0.2), 2 / SINK_FINGERS * SINK_UNITS - CASCODE_LEVEL_UNITS,
         "VCF's level: a replica of MF2 at its current density, so A sits as far below VIN as D1"),
    Part("MF8", "driver", mos("sg13_lv_nmos", 10.0, 0.3, 12), CASCODE_LEVEL_UNITS,
         "VCF's level: a replica of MF5 at a 72nd of its current density, diode from VCF to A, so MF5 keeps "
         "its saturation voltage and about 20 mV across it at every corner"),
    Part("MF9", "driver", mos("sg13_hv_nmos", 10.0, 2.0, 2), 2 / SINK_FINGERS * SINK_UNITS,
         "VCF's level: two of MF3's fingers off BN3 under A, so it tracks the sink as MF2 does"),
    Part("MF10", "driver", mos("sg13_hv_pmos", 5.0, 1.0), CASCODE_LEVEL_UNITS,
         "VCF's level: a quarter PMOS unit into VCF"),
    Part("MH1", "driver", mos("sg13_hv_pmos", 10.0, 0.4, 2), 0,
         "hold switch from VIN to G, hv, gate pulled to VSS during the hold; outweighs the sink"),
)

SOFT_START = (
    Part("MC1", "soft start", mos("sg13_lv_nmos", 10.0, 0.3, 2), PAIR_UNITS + BRANCH_UNITS,
         "floor clamp from VIN onto X, gate VR; lv for a small gate voltage, so the floor starts above "
         "X's range; it must outweigh the mirror's pull on X"),
    Part("MH2", "soft start", mos("sg13_hv_pmos", 2.0, 0.4), 0, "holds VR at VIN during the hold"),
    Part("MR1", "soft start", mos("sg13_lv_nmos", 0.3, 10.0), 0,
         "ramp sink off NB: its W/L, 1/330 of MB1's, gives a current of tens of nA"),
    Part("MR2", "soft start", mos("sg13_lv_nmos", 0.3, 10.0), 0,
         "diode under VR, with MR3 it stops the ramp two diode drops above VSS, so MC1's gate-drain stays below 1.32 V"),
    Part("MR3", "soft start", mos("sg13_lv_nmos", 0.3, 10.0), 0, "second diode under VR"),
    Part("MR4", "soft start", mos("sg13_lv_nmos", 0.3, 10.0), 0,
         "follower from VIN onto VR with its gate at VH: off during the ramp, it gives VR its bottom near "
         "VIN / 2, so MC1's gate-drain stays near VIN / 2 once the floor has fallen"),
    Part("MR5", "soft start", mos("sg13_lv_pmos", 0.3, 10.0), LADDER_UNITS,
         "upper half of the VH ladder, with MR6 in one n-well at VIN"),
    Part("MR6", "soft start", mos("sg13_lv_pmos", 0.3, 10.0), LADDER_UNITS, "upper half of the VH ladder"),
    Part("MR7", "soft start", mos("sg13_lv_pmos", 0.3, 10.0), LADDER_UNITS,
         "lower half of the VH ladder, with MR8 in its own n-well at VH, so both halves are the same "
         "device at the same current and VH sits at VIN / 2 at every corner"),
    Part("MR8", "soft start", mos("sg13_lv_pmos", 0.3, 10.0), LADDER_UNITS, "lower half of the VH ladder"),
)

DETECTOR = (
    Part("MD1", "detector", mos("sg13_lv_pmos", 1.0, 0.5, 4), 0.25,
         "comparator input on the sensed VREF, well on its tail; 4 um by 0.5 um a side at about 1 uA"),
    Part("MD2", "detector", mos("sg13_lv_pmos", 1.0, 0.5, 4), 0.25, "comparator input on the threshold VTH"),
    Part("MD3", "detector", mos("sg13_lv_nmos", 1.0, 2.0), 0.25, "comparator mirror load"),
    Part("MD4", "detector", mos("sg13_lv_nmos", 1.0, 2.0), 0.25, "comparator mirror load, output side"),
    Part("MD5", "detector", HALF_P, 0.5, "comparator tail, half a PMOS unit, 2.5 uA at tt"),
    Part("MD6", "detector", mos("sg13_hv_nmos", 1.0, 1.0), 0,
         "first inverter, hv because its output swings to VIN"),
    Part("MD7", "detector", mos("sg13_hv_pmos", 0.5, 4.0), 0, "first inverter's load off PB, a few tens of nA"),
    Part("MD8", "detector", mos("sg13_hv_nmos", 1.0, 0.5), 0, "second inverter, drives HOLDB"),
    Part("MD9", "detector", mos("sg13_hv_pmos", 2.0, 0.4), 0, "second inverter, drives HOLDB"),
    Part("MD10", "detector", mos("sg13_hv_nmos", 1.0, 0.5), 0,
         "shorts RTH2 while VREF is up, which lowers the threshold: the hysteresis"),
    Part("MB14", "detector", HALF_P, 0.5, "half unit through RTH1 and RTH2: the threshold VTH"),
)

PARTS = BIAS + AMPLIFIER + DRIVER + SOFT_START + DETECTOR


@dataclass(frozen=True)
class Resistor:
    name: str
    block: str
    w: float
    reason: str


RESISTORS = (
    Resistor("RB", "bias", 1.0, "sets the bias unit: 5 uA at tt"),
    Resistor("RCP", "bias", 0.5, "the folding sources' drain-source voltage: half a unit across it"),
    Resistor("RS", "compensation", 0.5, "R_S; the narrowest rppd keeps its body capacitance off X"),
    Resistor("RTH1", "detector", 0.5, "the falling threshold with half a unit"),
    Resistor("RTH2", "detector", 0.5, "added to RTH1 for the rising threshold"),
    Resistor("RDET", "detector", 0.5, "the detector's own filter on the VREF port"),
)
FOLD_DROP_V = 0.15      # across the folding sources at tt: their saturation voltage and a margin

# Drain, gate, source and bulk of every device, by net
TERMINALS = {
    "MB1": ("NB", "NB", "VSS", "VSS"), "MB2": ("N2B", "NB", "RB", "VSS"),
    "MB3": ("P3", "PB", "VIN", "VIN"), "MB4": ("P4", "PB", "VIN", "VIN"),
    "MB15": ("PB", "PC", "P3", "VIN"), "MB16": ("NC", "PC", "P4", "VIN"),
    "MB17": ("NC", "NC", "NB", "VSS"), "MB18": ("PB", "NC", "N2B", "VSS"),
    "MB19": ("PC", "PC", "VIN", "VIN"), "MB20": ("PX", "NB", "VSS", "VSS"), "MB21": ("PC", "VIN", "PX", "VSS"),
    "MS1": ("PB", "ST", "NC", "VSS"), "MS2": ("ST", "VSS", "VIN", "VIN"), "MS3": ("SX", "NB", "VSS", "VSS"),
    "MS4": ("PC", "ST", "VSS", "VSS"), "MS5": ("ST", "VIN", "SX", "VSS"),
    "MB5": ("BN3", "PB", "VIN", "VIN"), "MB24": ("BY", "PB", "VIN", "VIN"), "MB25": ("BN3", "VSS", "BY", "VIN"),
    "MB6": ("BR", "BN3", "VSS", "VSS"), "MB22": ("BN3", "BN3", "VSS", "VSS"),
    "MB9": ("VCI", "PB", "VIN", "VIN"), "MB10": ("VCI", "VCI", "CI1", "VSS"), "MB13": ("CI1", "CI1", "VSS", "VSS"),
    "MB11": ("VCP", "NB", "VSS", "VSS"), "MB12": ("VCP", "VCP", "CP1", "VIN"),
    "MA1": ("PA", "FB", "T", "VSS"), "MA2": ("PB2", "VREFF", "T", "VSS"), "MA3": ("T", "NB", "VSS", "VSS"),
    "MA4": ("F1", "VIN", "PA", "VSS"), "MA5": ("F2", "VIN", "PB2", "VSS"),
    "MA6": ("F1", "PB", "VIN", "VIN"), "MA7": ("F2", "PB", "VIN", "VIN"),
    "MA8": ("NG", "VCP", "F1", "VIN"), "MA9": ("X", "BPG", "F2", "VIN"),
    "MA10": ("N1", "NG", "VSS", "VSS"), "MA11": ("N2", "NG", "VSS", "VSS"),
    "MA12": ("NG", "VCI", "N1", "VSS"), "MA13": ("X", "VCO", "N2", "VSS"),
    "MP1": ("VIN", "F1", "S1", "VSS"), "MP2": ("VIN", "F2", "S2", "VSS"),
    "MP3": ("K1", "S1", "TP", "TP"), "MP4": ("BPG", "S2", "TP", "TP"), "MP5": ("TP", "PB", "VIN", "VIN"),
    "MP6": ("S1", "NB", "VSS", "VSS"), "MP7": ("S2", "NB", "VSS", "VSS"),
    "MP8": ("K1", "K1", "VSS", "VSS"), "MP9": ("BPG", "K1", "VSS", "VSS"),
    "MN1": ("VCO", "N2", "VSS", "VSS"), "MN2": ("VCO", "PB", "VIN", "VIN"),
    "MF1": ("D0", "X", "G", "VSS"), "MF5": ("D1", "VCF", "D0", "VSS"), "MF2": ("D2", "D1", "VIN", "VIN"),
    "MF6": ("G", "VSS", "D2", "VIN"), "MF3": ("G", "BN3", "VSS", "VSS"),
    "MF11": ("BN3", "X", "BR", "VSS"), "MF4": ("D1", "PB", "VIN", "VIN"),
    "MF7": ("A", "A", "VIN", "VIN"), "MF8": ("VCF", "VCF", "A", "VSS"), "MF9": ("A", "BN3", "VSS", "VSS"),
    "MF10": ("VCF", "PB", "VIN", "VIN"), "MH1": ("G", "HOLDB", "VIN", "VIN"),
    "MC1": ("VIN", "VR", "X", "VSS"), "MH2": ("VR", "HOLDB", "VIN", "VIN"),
    "MR2": ("VR", "VR", "R2", "VSS"), "MR3": ("R2", "R2", "R1", "VSS"), "MR1": ("R1", "NB", "VSS", "VSS"),
    "MR4": ("VIN", "VH", "VR", "VSS"), "MR5": ("VH", "VH", "LH1", "VIN"), "MR6": ("LH1", "VH", "VIN", "VIN"),
    "MR7": ("VSS", "VSS", "LH2", "VH"), "MR8": ("LH2", "VSS", "VH", "VH"),
    "MD1": ("KD1", "VREFS", "TD", "TD"), "MD2": ("KD2", "VTH", "TD", "TD"),
    "MD3": ("KD1", "KD1", "VSS", "VSS"), "MD4": ("KD2", "KD1", "VSS", "VSS"), "MD5": ("TD", "PB", "VIN", "VIN"),
    "MD6": ("UPB", "KD2", "VSS", "VSS"), "MD7": ("UPB", "PB", "VIN", "VIN"),
    "MD8": ("HOLDB", "UPB", "VSS", "VSS"), "MD9": ("HOLDB", "UPB", "VIN", "VIN"),
    "MD10": ("VTH", "HOLDB", "TH1", "VSS"), "MB14": ("VTH", "PB", "VIN", "VIN"),
}
