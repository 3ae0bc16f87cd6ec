"""The loop with the kit's driver and pass device around the study's amplifier, broken in the sense line."""

import math

import numpy as np

from design.ldo import driver, kit, loop, passdevice

SERVO_GAIN = 10.0
SERVO_HENRY = 1e6           # opens the servo on X above a few Hz
PHASE_BAND_DEG = 3.0        # study and kit loop may differ this much before the study's loop model is wrong
GAIN_BAND_DB = 1.0
LEVEL_BAND_V = 0.005        # the kit loop's operating point against the study's driver sweep


def deck(stage, result, index, fingers, vout, load_h=0.0, ripple=False):
    """The kit's driver and pass device with the study's amplifier, divider and load, probed in the sense line.

    With ripple the probe carries no signal and VIN does, for PSRR.

    The amplifier is linear and carries no bias, so a servo through a large
    inductor sets X's DC level to hold VOUT at its target.
    """
    condition = result["condition"]
    entry, follower = result["pass"][index], result["followers"][index]
    half = passdevice.WIRING_OHM / 2
    unit = result["bias"].current
    fb_level = vout * stage.rf2 / (stage.rf1 + stage.rf2)
    sink = entry.load - vout / (stage.rf1 + stage.rf2)
    fold_c = 1 / (2 * math.pi * stage.fold_pole_hz)
    lines = [
        f"* loop with the kit's driver at {condition.name}, {entry.load * 1e3:g} mA\n",
        kit.library_lines(condition),
        f"Vin VIN 0 {condition.vin:.6g} ac {1 if ripple else 0}\n",
        f"Ipb PB 0 {driver.find('MB3').units * unit:.6g}\n",
        "Vhold HOLDB VIN 0\n",
        *driver.device_lines(),

        "* pass device, load and divider, the probe between VOUT and VSENSE\n",
        f"Rsource VIN S {half:g}\n",
        passdevice.device(fingers).line("pass", "PD", "G", "S", "VIN"),
        f"Rdrain PD OUT {half:g}\n",
        f"Iload OUT 0 {sink:.9g}\n",
        f"Lload OUT LC {load_h:.6g}\n" if load_h else "Vload OUT LC 0\n",
        f"Resr LC CAP {loop.LOAD_ESR:g}\n",
        f"Cload CAP 0 {loop.LOAD_C:g}\n",
        f"Vprobe SENSE OUT 0 ac {0 if ripple else 1}\n",
        f"Rf1 SENSE FB {stage.rf1:.9g}\n",
        f"Cff SENSE FB {stage.ff_c:.6g}\n",
        f"Rf2 FB 0 {stage.rf2:.9g}\n",
        f"Cfb FB 0 {stage.fb_c:.6g}\n",

        "* servo on X's DC level\n",
        f"Vxdc XDC 0 {follower.nodes['X']:.6g}\n",
        f"Vtarget TARGET 0 {vout:.9g}\n",
        f"Eservo SERVO XDC SENSE TARGET {SERVO_GAIN:g}\n",
        f"Lservo SERVO X {SERVO_HENRY:g}\n",

        "* amplifier, half through the mirror\n",
        f"Vfb FBDC 0 {fb_level:.9g}\n",
        f"Gdirect 0 FOLD1 FB FBDC {stage.gm_ea / 2:.6g}\n",
        "Rdirect FOLD1 0 1\n",
        f"Cdirect FOLD1 0 {fold_c:.6g}\n",
        "Gx1 0 X FOLD1 0 1\n",
        f"Gmirror 0 FOLD2 FB FBDC {stage.gm_ea / 2:.6g}\n",
        "Rmirror FOLD2 0 1\n",
        f"Cmirror FOLD2 0 {fold_c:.6g}\n",
        "Gnode 0 MIRROR FOLD2 0 1\n",
        "Rnode MIRROR 0 1\n",
        f"Cnode MIRROR 0 {1 / (2 * math.pi * stage.mirror_pole_hz):.6g}\n",
        "Gx2 0 X MIRROR 0 1\n",

        "* X, R_S and C_C\n",
        f"Rup X VIN {stage.r_up:.6g}\n",
        f"Rdown X 0 {stage.r_down:.6g}\n",
        f"Cx X 0 {stage.x_c + stage.rs_c / 2:.6g}\n",
        f"Rs X C {stage.r_s:.6g}\n",
        f"Crs C 0 {stage.rs_c / 2:.6g}\n",
        f"Cc C VIN {stage.c_c:.6g}\n",
    ]
    for name in loop.INNER:
        if name != "G":
            lines.append(f"Cwire{name} {name} 0 {stage.wiring_c:.6g}\n")
    # every net of the driver gets its level, because from VOUT alone the
    # operating point can settle with X far below VSS and VOUT nearly right
    levels = " ".join(f"v({name})={value:.6g}" for name, value in follower.nodes.items())
    start, stop = loop.SWEEP_HZ
    lines.append(f".nodeset {levels} v(OUT)={vout:.6g} v(SENSE)={vout:.6g} v(FB)={fb_level:.6g}\n"
                 ".control\nset num_threads=1\nop\n"
                 "let level = v(OUT)\necho \"vout = $&level\"\n"
                 "let level = v(X)\necho \"x = $&level\"\n"
                 "let level = v(G)\necho \"g = $&level\"\n"
                 f"ac dec {loop.POINTS_PER_DECADE} {start:g} {stop:g}\n"
                 "wrdata loop.txt v(OUT) v(SENSE)\n"
                 ".endc\n.end\n")
    return "".join(lines)


def read_complex(text):
    """Frequencies and the complex v(OUT) and v(SENSE) of an ngspice AC wrdata table."""
    data = kit.read_rows(text, 6, "the loop table")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5]


def run(stage, result, index, fingers, vout, load_h=0.0, folder=None):
    """Margins of the kit loop at one condition and load, with its operating point."""
    log, tables = kit.run(deck(stage, result, index, fingers, vout, load_h), folder)
    if "loop" not in tables:
        raise kit.SimulationError("ngspice wrote no loop table")
    hertz, out, sense = read_complex(tables["loop"])
    levels = {name: kit.printed(log, name) for name in ("vout", "x", "g")}
    follower = result["followers"][index]
    expected = {"vout": vout, "x": follower.nodes["X"], "g": follower.nodes["G"]}
    for name, value in expected.items():
        if abs(levels[name] - value) > LEVEL_BAND_V:
            raise kit.SimulationError(f"the kit loop at {result['condition'].name}, {follower.load * 1e3:g} mA settled "
                                      f"with {name} at {levels[name]:.4f} V where the study has {value:.4f} V")
    return loop.margins(hertz, -out / sense), levels


def psrr_db(stage, result, index, fingers, vout, hertz, folder=None):
    """VIN to VOUT rejection of the kit loop at each frequency in hertz, in dB."""
    log, tables = kit.run(deck(stage, result, index, fingers, vout, ripple=True), folder)
    if "loop" not in tables:
        raise kit.SimulationError("ngspice wrote no loop table")
    swept, out, _ = read_complex(tables["loop"])
    return [float(-20 * np.log10(abs(np.interp(math.log(each), np.log(swept), out.real)
                                     + 1j * np.interp(math.log(each), np.log(swept), out.imag)))) for each in hertz]


def agrees(study, kit_margins):
    """The worst phase margin within PHASE_BAND_DEG and the worst gain margin within GAIN_BAND_DB."""
    phase = abs(study.phase_margin - kit_margins.phase_margin)
    if math.isinf(study.gain_margin_db) and math.isinf(kit_margins.gain_margin_db):
        return phase <= PHASE_BAND_DEG
    return phase <= PHASE_BAND_DEG and abs(study.gain_margin_db - kit_margins.gain_margin_db) <= GAIN_BAND_DB
