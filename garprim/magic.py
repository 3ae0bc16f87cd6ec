"""Magic Tcl writer and batch runner."""

import os
import subprocess

from garprim import tech

# Paint order: lower planes first, so that contacts and devices compose
# over the diffusion and poly already painted.
_ORDER = [
    "nwell",
    "pdiff", "hvpdiff", "ndiff", "hvndiff", "nsd", "hvnsd", "psd", "hvpsd",
    "poly",
    "pdc", "hvpdc", "ndc", "hvndc", "nsc", "hvnsc", "psc", "hvpsc", "pc",
    "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4",
    "metal5", "via5", "metal6",
]


DONE = "garprim: magic done"
FAILURES = ("Error", "Unrecognized layer", "Unknown", "couldn't")


def _rank(layer):
    return _ORDER.index(layer) if layer in _ORDER else len(_ORDER)


def paint(rect):
    return (f"box values {tech.um_text(rect.x0)} {tech.um_text(rect.y0)} {tech.um_text(rect.x1)} {tech.um_text(rect.y1)}\n"
            f"paint {rect.layer}")


def label(lab, size=0.3):
    return (f"box values {tech.um_text(lab.x)} {tech.um_text(lab.y)} {tech.um_text(lab.x)} {tech.um_text(lab.y)}\n"
            f"label {lab.text} FreeSans {tech.um_text(size)} 0 0 0 center {lab.layer}")


def gencell(device):
    """A call of the kit's device generator, which draws the device as a subcell."""
    params = " ".join(f"{key} {tech.um_text(value) if isinstance(value, float) else value}"
                      for key, value in device.params)
    return (f"box values {tech.um_text(device.x)} {tech.um_text(device.y)} {tech.um_text(device.x)} {tech.um_text(device.y)}\n"
            f"magic::gencell sg13g2::{device.procedure} {device.name} {params}")


def script(cell):
    """Tcl that draws the cell in an empty layout and writes .mag and .gds.

    Magic runs in the .mag folder, because `save` with a path renames the cell. The GDS
    goes to ../gds by a relative path with its extension, because Magic takes any dot in
    the path for the start of an extension and Tcl splits a path at its spaces.
    """
    lines = [f"# garprim layout of {cell.name}; generated, do not edit",
             "drc off",
             f"load {cell.name} -silent",
             "units microns",
             "snap internal"]
    for device in cell.devices:
        lines.append(gencell(device))
    for rect in sorted(cell.rects, key=lambda r: _rank(r.layer)):
        lines.append(paint(rect))
    for index, lab in enumerate(cell.labels, start=1):
        lines.append(label(lab))
        lines.append(f"port make {index}")
    lines += [
        "select top cell",
        "writeall force",
        f"gds write ../gds/{cell.name}.gds",
        f'puts "{DONE}"',
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"


def run(tcl_path, workdir, timeout=600):
    """Run a Tcl script in Magic with the kit's magicrc, batch and headless."""
    if not os.path.isfile(tcl_path):
        raise RuntimeError(f"no Tcl script {tcl_path}")
    # a relative script path, so that Magic never sees the folder's dots or spaces
    command = ["magic", "-dnull", "-noconsole", "-rcfile", tech.magicrc(), os.path.relpath(tcl_path, workdir)]
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True,
                            timeout=timeout, stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    # Magic exits 0 after a Tcl error or an unknown layer, so its output is read too.
    trouble = [line for line in output.splitlines() if line.startswith(FAILURES)]
    if result.returncode != 0 or trouble or DONE not in output:
        raise RuntimeError(f"magic failed on {tcl_path}:\n" + "\n".join(trouble or output.splitlines()[-20:]))
    return result.stdout


def build(cell, build_dir):
    """Write build/tcl/CELL.tcl, run Magic, and return the GDS path."""
    paths = {kind: os.path.join(build_dir, kind) for kind in ("tcl", "mag", "gds")}
    for path in paths.values():
        os.makedirs(path, exist_ok=True)
    tcl_path = os.path.join(paths["tcl"], cell.name + ".tcl")
    with open(tcl_path, "w") as handle:
        handle.write(script(cell))
    # `load` opens an existing .mag, so a stale one would be painted over
    gds = os.path.join(paths["gds"], cell.name + ".gds")
    for stale in (gds, os.path.join(paths["mag"], cell.name + ".mag")):
        if os.path.exists(stale):
            os.remove(stale)
    run(os.path.abspath(tcl_path), paths["mag"])
    if not os.path.exists(gds):
        raise RuntimeError(f"magic wrote no {gds}")
    return gds
