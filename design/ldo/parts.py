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
SINK_UNITS = 14         # the follower's sink
BOOSTER_UNITS = 0.5     # each booster's tail

BIAS = (
    Part("MB1", "bias", UNIT_N, 1,
         "lv NMOS unit in weak inversion, so the pair's and the tail's gm track the bias"),
    Part("MB2", "bias", mos("sg13_lv_nmos", 10.0, 1.0, MIRROR_RATIO), 1,
         "four units: the beta multiplier's ratio, about ln 4 of n kT/q across R_B"),
    Part("MB3", "bias", UNIT_P, 1,
         "hv PMOS unit from VIN at W/L = 20, so the folding sources saturate at 0.14 V or less"),
    Part("MB4", "bias", UNIT_P, 1, "equal to MB3, so both branches carry one unit"),
    Part("MS1", "bias", mos("sg13_hv_nmos", 1.0, 0.45), 0,
         "start-up injector from PB to NB; hv, because PB sits near VIN"),
    Part("MS2", "bias", mos("sg13_hv_pmos", 0.3, 10.0), 0,
         "start-up pull-up with its gate at VSS; the longest finger keeps its current under 1 uA"),
    Part("MS3", "bias", UNIT_N, 0,
         "start-up release, one unit at NB, which outweighs MS2 several times once the bias runs"),
    Part("MB5", "bias", UNIT_P, 1, "PMOS unit that feeds the follower sink's reference MB6"),
    Part("MB6", "bias", mos("sg13_hv_nmos", 10.0, 1.0, 2), 1,
         "hv NMOS reference of the sink, at the sink's current density"),
    Part("MB9", "bias", HALF_P, 0.5, "half unit into VCI, the mirror's input-side cascode gate"),
    Part("MB10", "bias", mos("sg13_hv_nmos", 10.0, 0.5), 0.5,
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
    Part("MA12", "amplifier", mos("sg13_hv_nmos", 10.0, 0.5, 4), BRANCH_UNITS,
         "mirror input cascode, gate at VCI"),
    Part("MA13", "amplifier", mos("sg13_hv_nmos", 10.0, 0.5, 4), BRANCH_UNITS,
         "mirror output cascode at X, gate VCO driven by booster BN; W/L = 80 keeps X's floor near 0.4 V"),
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
    Part("MN1", "amplifier", mos("sg13_lv_nmos", 5.0, 2.0), 1,
         "BN, gate N2 and drain VCO: one unit at a quarter of MB1's W/L holds N2 near 0.28 V, above the "
         "mirror's saturation voltage"),
    Part("MN2", "amplifier", UNIT_P, 1, "BN's load, one PMOS unit"),
)

DRIVER = (
    Part("MF1", "driver", mos("sg13_lv_nmos", 10.0, 0.3, 4), FOLLOWER_UNITS,
         "follower input, lv, gate X and source G: 40 um wide in weak inversion keeps X 1.2 V or lower"),
    Part("MF2", "driver", mos("sg13_lv_pmos", 5.0, 0.2, 4), SINK_UNITS - FOLLOWER_UNITS,
         "shunt from VIN to G, lv for its small gate; carries the sink's current less MF1's"),
    Part("MF3", "driver", mos("sg13_hv_nmos", 10.0, 1.0, 2 * SINK_UNITS), SINK_UNITS,
         "sink, hv because G reaches VIN during the hold; moves the gate by 60 mV in 30 ns"),
    Part("MF4", "driver", mos("sg13_hv_pmos", 10.0, 1.0, 2 * FOLLOWER_UNITS), FOLLOWER_UNITS,
         "MF1's current source, six PMOS units"),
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
FOLD_DROP_V = 0.20      # across the folding sources at tt: their saturation voltage and a margin

# Drain, gate, source and bulk of every device, by net
TERMINALS = {
    "MB1": ("NB", "NB", "VSS", "VSS"), "MB2": ("PB", "NB", "RB", "VSS"),
    "MB3": ("PB", "PB", "VIN", "VIN"), "MB4": ("NB", "PB", "VIN", "VIN"),
    "MS1": ("PB", "ST", "NB", "VSS"), "MS2": ("ST", "VSS", "VIN", "VIN"), "MS3": ("ST", "NB", "VSS", "VSS"),
    "MB5": ("BN3", "PB", "VIN", "VIN"), "MB6": ("BN3", "BN3", "VSS", "VSS"),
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
    "MF1": ("D1", "X", "G", "VSS"), "MF2": ("G", "D1", "VIN", "VIN"), "MF3": ("G", "BN3", "VSS", "VSS"),
    "MF4": ("D1", "PB", "VIN", "VIN"), "MH1": ("G", "HOLDB", "VIN", "VIN"),
    "MC1": ("VIN", "VR", "X", "VSS"), "MH2": ("VR", "HOLDB", "VIN", "VIN"),
    "MR2": ("VR", "VR", "R2", "VSS"), "MR3": ("R2", "R2", "R1", "VSS"), "MR1": ("R1", "NB", "VSS", "VSS"),
    "MD1": ("KD1", "VREFS", "TD", "TD"), "MD2": ("KD2", "VTH", "TD", "TD"),
    "MD3": ("KD1", "KD1", "VSS", "VSS"), "MD4": ("KD2", "KD1", "VSS", "VSS"), "MD5": ("TD", "PB", "VIN", "VIN"),
    "MD6": ("UPB", "KD2", "VSS", "VSS"), "MD7": ("UPB", "PB", "VIN", "VIN"),
    "MD8": ("HOLDB", "UPB", "VSS", "VSS"), "MD9": ("HOLDB", "UPB", "VIN", "VIN"),
    "MD10": ("VTH", "HOLDB", "TH1", "VSS"), "MB14": ("VTH", "PB", "VIN", "VIN"),
}
