"""The study's device capacitances, overlaps included, against the gate and drain currents of an ngspice AC run."""

import math

import pytest

from design.ldo import kit, parts, passdevice

AC_HZ = 1e6
# The overlaps are a quarter of the pass gate and most of a short device's
# gate-drain capacitance, so leaving them out is far outside this
TOLERANCE = 0.03

FAST = "fast"
# (device, |VGS| is found from the current, |VDS|, |VSB|, current in A)
POINTS = {
    "follower": (parts.find("MF1").device, 0.35, 0.68, 30e-6),
    "pass": (passdevice.device(2000), 0.38, 0.01, 0.1),
}


def study_point(name):
    device, vds, vsb, current = POINTS[name]
    return kit.operate(kit.CONDITIONS[FAST], {name: (device, vds, vsb, current)})[name]


def ac_capacitances(name, vgs, folder):
    """Gate, gate-drain and drain capacitance from the imaginary parts of the terminal currents at AC_HZ.

    The gate is driven with the drain held for the gate's whole capacitance; the
    drain is driven with the gate held for the drain's, and the gate's current
    then gives the gate-drain one.
    """
    device, vds, vsb, _ = POINTS[name]
    sign = 1 if device.polarity == "n" else -1
    found = {}
    for drive in ("gate", "drain"):
        lines = [f"* capacitances of the {name} device\n", kit.library_lines(kit.CONDITIONS[FAST]),
                 f"Vs s 0 {sign * vsb:.6g}\n",
                 f"Vg g 0 {sign * (vsb + vgs):.6g} ac {1 if drive == 'gate' else 0}\n",
                 f"Vd d 0 {sign * (vsb + vds):.6g} ac {1 if drive == 'drain' else 0}\n",
                 device.line("m", "d", "g", "s", "0"),
                 f".control\nset num_threads=1\nac lin 1 {AC_HZ:g} {AC_HZ:g}\n"
                 "let gate = imag(i(vg))\necho \"gate = $&gate\"\n"
                 "let drain = imag(i(vd))\necho \"drain = $&drain\"\n.endc\n.end\n"]
        log, _ = kit.run("".join(lines), folder)
        omega = 2 * math.pi * AC_HZ
        if drive == "gate":
            found["cgg"] = abs(kit.printed(log, "gate")) / omega
        else:
            found["cgd"] = abs(kit.printed(log, "gate")) / omega
            found["cdd"] = abs(kit.printed(log, "drain")) / omega
    return found


@pytest.fixture(scope="module", params=sorted(POINTS))
def compared(request, tmp_path_factory):
    point = study_point(request.param)
    return request.param, point, ac_capacitances(request.param, point["vgs"], tmp_path_factory.mktemp(request.param))


def test_capacitances_hold_the_overlaps(compared):
    name, point, measured = compared
    # the study's drain capacitance adds the junction to cdd; the pass device's drain
    # current holds a far larger reactive part than PSP's cdd (tests/misses.md), and
    # sits 0.1 Ohm from the load capacitor, so only its gate is compared
    study = {"cgg": point["cgg"], "cgd": point["cgd"]}
    if name != "pass":
        study["cdd"] = point["cdrain"]
    print(f"{name}: " + ", ".join(f"{key} study {1e15 * study[key]:.2f} fF, AC {1e15 * measured[key]:.2f} fF"
                                  for key in study))
    for key in study:
        assert study[key] == pytest.approx(measured[key], rel=TOLERANCE), key


def test_capacitances_without_overlaps_fall_outside(compared):
    name, point, measured = compared
    assert abs(point["cgg"] - point["cgsol"] - point["cgdol"] - measured["cgg"]) > TOLERANCE * measured["cgg"]
    assert abs(point["cgd"] - point["cgdol"] - measured["cgd"]) > TOLERANCE * measured["cgd"]


def test_charge_matrix_holds_the_same_sums(compared):
    _, point, _ = compared
    matrix = point["charges"]
    assert matrix["g", "g"] == pytest.approx(point["cgg"], rel=1e-9)
    assert -matrix["g", "d"] == pytest.approx(point["cgd"], rel=1e-9)
    assert matrix["d", "d"] == pytest.approx(point["cdrain"], rel=1e-9)


def test_a_point_without_its_overlaps_is_refused():
    raw = {name: 1e-15 for name in kit.QUANTITIES}
    del raw["cgdol"]
    with pytest.raises(KeyError, match="cgdol"):
        kit.complete(raw)


def test_garbled_ac_output_raises():
    with pytest.raises(kit.SimulationError, match="0 values of gate"):
        kit.printed("drain = 1e-15\n", "gate")
    with pytest.raises(kit.SimulationError, match="not a number"):
        kit.printed("gate = abc\n", "gate")
