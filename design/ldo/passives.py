"""rppd resistance and cap_cmim capacitance at a condition, from the kit's model files."""

import re

from design.ldo import kit

TNOM = 27.0


def section_params(path, section):
    """The .param values of one .LIB section of a corner file."""
    text = path.read_text() if path.is_file() else None
    if text is None:
        raise FileNotFoundError(f"the kit's model file {path} is missing")
    match = re.search(rf"(?ms)^\.LIB\s+{section}\s*$(.*?)^\.ENDL", text)
    if not match:
        raise ValueError(f"{path} has no section {section}")
    found = {}
    for name, value in re.findall(r"(?m)^\s*\.param\s+(\w+)\s*=\s*(.+?)\s*$", match[1]):
        found[name] = value
    return found


def rppd_model():
    """Width offsets, bend factor, head resistance, temperature coefficients and body capacitance of the kit's rppd."""
    path = kit.models() / "resistors_mod.lib"
    if not path.is_file():
        raise FileNotFoundError(f"the kit's model file {path} is missing")
    text = path.read_text()
    block = re.search(r"(?ms)^\.subckt rppd\b(.*?)^\.ends rppd", text)
    if not block:
        raise ValueError(f"{path} has no rppd subcircuit")
    found = {}
    for name in ("kappa", "rzspec", "xw", "tc1", "tc2", "tc1rc", "ps", "cax", "cpx"):
        match = re.search(rf"(?m)^\+?\s*(?:\.param\s+.*?\s)?{name}\s*=\s*([0-9.eE+-]+)", block[1])
        if not match:
            raise ValueError(f"{path}: the rppd model has no {name}")
        found[name] = float(match[1])
    return found


def rppd_sheet(passives):
    params = section_params(kit.models() / "cornerRES.lib", f"res_{passives}")
    if "rsh_rppd" not in params:
        raise ValueError(f"cornerRES.lib section res_{passives} has no rsh_rppd")
    return float(params["rsh_rppd"])


def rppd_ohm(w, l, bends, condition):
    """One rppd device of width w, leg length l (um) and the given bends, at a condition.

    The kit's subcircuit widens the body by xw and its model widens it by xw
    again, and the heads follow their own temperature coefficient.
    """
    model = rppd_model()
    sheet = rppd_sheet(condition.passives)
    # the subcircuit's offset is in m and the model's in um; both are 6 nm
    xw = model["xw"]
    weff = w + xw
    leff = (bends + 1) * l + (2 / model["kappa"] * weff + model["ps"] * 1e6) * bends
    delta = condition.temp - TNOM
    body = sheet * leff / (weff + xw) * (1 + model["tc1"] * delta + model["tc2"] * delta ** 2)
    heads = 2 * model["rzspec"] / (w * 1e-6) * (1 + model["tc1rc"] * delta)
    return body + heads


def cmim_area_f(passives):
    """cap_cmim capacitance a um2 at a passives corner."""
    params = section_params(kit.models() / "cornerCAP.lib", f"cap_{passives}")
    if "cap_carea" not in params:
        raise ValueError(f"cornerCAP.lib section cap_{passives} has no cap_carea")
    value = params["cap_carea"].replace("E", "e")
    factor, _, base = value.partition("*")
    return (float(factor) * float(base) if base else float(factor)) * 1e12


def rppd_body_f(w, length):
    """Capacitance of an rppd body to the substrate: the model's area and perimeter terms, in F."""
    model = rppd_model()
    return model["cax"] * w * length + model["cpx"] * 2 * (w + length)
