"""Quiescent current, offset, area, headroom and thin-oxide stress of the sized regulator."""

import math
import re

from garprim import capmim, cells, diffpair, mirror, ringcell, rppd

from design.ldo import kit, parts
from design.ldo.parts import find

OXIDE_LIMIT_V = 1.32        # thin oxide: 1.2 V and 10 %
JUNCTION_LIMIT_V = 12.0     # junction breakdown, SG13G2 Process Specification
HEADROOM_SPARE_V = 0.050
PACKING = 1.15              # packing and routing on top of the primitives' own areas

# Devices whose current comes from VIN; every other branch is fed through one of them
FROM_VIN = ("MB3", "MB4", "MB5", "MB24", "MB9", "MB12", "MA6", "MA7", "MP1", "MP2", "MP5", "MN2",
            "MF2", "MF4", "MF7", "MF10", "MR6", "MB19", "MD5", "MB14")


def quiescent(unit_a, startup_a, divider_a, driver_a=None, driver_names=()):
    """VIN current less the load, A.

    driver_a is what the devices named in driver_names draw from VIN in the
    driver's own kit operating point; every other device counts its units.
    """
    counted = [name for name in FROM_VIN if driver_a is None or name not in driver_names]
    return (unit_a * sum(find(name).units for name in counted) + (driver_a or 0.0)) + startup_a + divider_a


# Matching

def unit_sigma(point):
    """Relative sigma of the bias unit from the threshold mismatch of MB1 and MB2 and of MB3 and MB4.

    The unit sets I R_B = n Vt ln(K) in weak inversion, so a threshold offset
    dV in either pair moves it by dV / (I R_B + n Vt), with n Vt = I / gm of MB1.
    """
    spread = 0.0
    for pair in (("MB1", "MB2"), ("MB3", "MB4")):
        for name in pair:
            device = find(name).device
            spread += (mismatch_parameters(device.model)["delvto_mm"] / math.sqrt(device.area)) ** 2
    return math.sqrt(spread) / (point.current * point.rb_ohm + point.current / point.gm_n)


def mismatch_parameters(model):
    """delvto_mm, factuo_mm, dw_mm and dl_mm of a device from the kit's mismatch file."""
    oxide = model[5:7]
    path = kit.models() / f"sg13g2_mos{oxide}_mismatch.lib"
    if not path.is_file():
        raise FileNotFoundError(f"the kit's model file {path} is missing")
    text = path.read_text()
    stem = "sg13g2_" + model.removeprefix("sg13_")
    found = {}
    for name in ("delvto_mm", "factuo_mm", "dw_mm", "dl_mm"):
        match = re.search(rf"(?mi)^\.param\s+{stem}_{name}\s*=\s*(\S+)", text)
        if not match:
            raise ValueError(f"{path} has no {stem}_{name}")
        found[name] = float(match[1])
    return found


def pair_sigmas(device):
    """Sigma of the threshold difference (V) and of the current factor difference of two equal devices.

    Every finger is its own device, so the width and length terms shrink with
    the root of the finger count.
    """
    kit_values = mismatch_parameters(device.model)
    area = device.area
    threshold = math.sqrt(2) * kit_values["delvto_mm"] / math.sqrt(area)
    factor = math.sqrt(2) * math.sqrt(kit_values["factuo_mm"] ** 2 / area
                                      + (kit_values["dw_mm"] * 1e6 / device.w) ** 2 / device.fingers
                                      + (kit_values["dl_mm"] * 1e6 / device.l) ** 2 / device.fingers)
    return threshold, factor


def offset(amp):
    """Input-referred offset sigma of the amplifier in V, with each share, from the tt operating point."""
    p = amp.points
    shares = {}
    threshold, factor = pair_sigmas(find("MA1").device)
    shares["pair"] = math.hypot(threshold, factor * p["MA1"]["ids"] / p["MA1"]["gm"])
    for name, label in (("MA10", "mirror"), ("MA6", "folding sources")):
        threshold, factor = pair_sigmas(find(name).device)
        current = p[name]["ids"]
        spread = math.hypot(p[name]["gm"] * threshold, current * factor)
        shares[label] = spread / amp.gm
    total = math.sqrt(sum(value ** 2 for value in shares.values()))
    return total, shares


# Area

def ring_rows(name, part):
    """Ring cells that stand in for one device row: even fingers, at most 16 a row, a dummy at each end."""
    device = part.device
    kind = "ptap" if device.polarity == "n" else "nwell"
    fingers = max(2, device.fingers + device.fingers % 2)
    rows = []
    while fingers > 0:
        take = min(fingers, ringcell.FINGERS_MAX)
        rows.append(ringcell.Params(kind=kind, model=device.model, w=device.w, l=device.l, fingers=take))
        fingers -= take
    return rows


def footprint(module, params):
    x0, y0, x1, y1 = module.build("area", params).bbox()
    return (x1 - x0) * (y1 - y0)


def areas(cc_params, ff_params, ramp_params, detect_params, serpentines):
    """Area of each primitive with its rings, um2, by what it is."""
    found = {
        "pass array": footprint(passarray_module(), cells.CELLS["passarray_20mm"]),
        "C_C": footprint(capmim, cc_params),
        "C_FF": footprint(capmim, ff_params),
        "C_R": footprint(capmim, ramp_params),
        "C_DET": footprint(capmim, detect_params),
        "reference filter C": footprint(capmim, cells.CELLS["capmim_filter"]),
        "divider": footprint(rppd, cells.CELLS["rppd_divider"]),
        "reference filter R": footprint(rppd, cells.CELLS["rppd_filter"]),
        "input pair": footprint(diffpair, pair_params()),
        "mirror under X": footprint(mirror, mirror_params()),
    }
    for label, params in serpentines.items():
        found[label] = footprint(rppd, params)
    drawn = {"MA1", "MA2", "MA10", "MA11", "MA12", "MA13"}
    rows = 0.0
    for part in parts.PARTS:
        if part.name in drawn:
            continue
        rows += sum(footprint(ringcell, params) for params in ring_rows(part.name, part))
    found["device rows"] = rows
    return found


def passarray_module():
    from garprim import passarray
    return passarray


def pair_params():
    device = find("MA1").device
    return diffpair.Params(model=device.model, w=device.w, l=device.l, units=2, unit_fingers=device.fingers // 2,
                           tail_ua=find("MA3").units * parts.BIAS_UA)


def mirror_params():
    device, cascode = find("MA10").device, find("MA12").device
    return mirror.Params(model=device.model, w=device.w, l=device.l, ref=1, out=1, cw=cascode.w, cl=cascode.l,
                         unit_fingers=device.fingers, dummies=1, unit_ua=find("MA10").units * parts.BIAS_UA)


# Thin-oxide stress

def stress(nodes):
    """Largest |VGS|, |VGD|, |VDS| and junction voltage of every thin-oxide device at one DC point."""
    found = {}
    for name, (drain, gate, source, bulk) in parts.TERMINALS.items():
        part = find(name)
        if part.device.model[5:7] != "lv":
            continue
        v = {node: nodes[node] for node in (drain, gate, source, bulk)}
        found[name] = {
            "vgs": abs(v[gate] - v[source]), "vgd": abs(v[gate] - v[drain]), "vds": abs(v[drain] - v[source]),
            "junction": max(abs(v[drain] - v[bulk]), abs(v[source] - v[bulk])),
        }
    return found


def worst_stress(found):
    """(device, terminal pair, volts) of the largest oxide voltage in a stress table."""
    best = None
    for name, values in found.items():
        for pair in ("vgs", "vgd", "vds"):
            if best is None or values[pair] > best[2]:
                best = (name, pair, values[pair])
    return best
