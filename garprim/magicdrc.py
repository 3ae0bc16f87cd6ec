"""Magic's own DRC on a built .mag, counted by rule.

    python -m garprim.magicdrc build/mag/mirror_bias_p.mag [...]
"""

import argparse
import os
import re
import subprocess
import sys

from garprim import tech

MARK = "garprim-drc:"
STYLE = "drc(full)"


def script(cell):
    """Tcl that checks one cell and prints every rule's error count between marks."""
    return "\n".join([
        f"if {{![file exists {cell}.mag]}} {{ puts \"{MARK} missing {cell}.mag\"; quit -noprompt }}",
        f"load {cell} -silent",
        f"drc style {STYLE}",
        "select top cell",
        "drc check",
        "drc catchup",
        f"puts \"{MARK} style [drc list style]\"",
        f"foreach {{why boxes}} [drc listall why] {{ puts \"{MARK} [llength $boxes] $why\" }}",
        f"puts \"{MARK} done\"",
        "quit -noprompt",
    ]) + "\n"


def parse(output):
    """Error count of each rule text in Magic's output, or RuntimeError unless the run finished cleanly."""
    found = {}
    lines = [line[len(MARK):].strip() for line in output.splitlines() if line.startswith(MARK)]
    for line in lines:
        if line.startswith("missing "):
            raise RuntimeError(f"Magic found no {line.split(' ', 1)[1]}")
    if not lines or lines[-1] != "done":
        raise RuntimeError("Magic's DRC did not finish:\n" + "\n".join(output.splitlines()[-20:]))
    for line in lines[:-1]:
        if line.startswith("style "):
            if line.split(" ", 1)[1] != STYLE:
                raise RuntimeError(f"Magic ran DRC style {line.split(' ', 1)[1]!r}, not {STYLE}")
            continue
        match = re.fullmatch(r"(\d+) (\S.*)", line)
        if not match:
            raise RuntimeError(f"unreadable DRC line from Magic: {line!r}")
        count, why = int(match.group(1)), match.group(2)
        if count:
            found[why] = found.get(why, 0) + count
    if not any(line.startswith("style ") for line in lines):
        raise RuntimeError("Magic did not report its DRC style")
    return found


def rule(why):
    """The rule named in the last parentheses of a DRC text, e.g. 'V1.c - M2.c', or the whole text."""
    names = re.findall(r"\(([^()]*)\)", why)
    return names[-1] if names else why


def by_rule(found):
    counts = {}
    for why, count in found.items():
        counts[rule(why)] = counts.get(rule(why), 0) + count
    return counts


def run(folder, cell, timeout=600):
    """Run Magic's DRC on folder/cell.mag with the kit's magicrc; returns {rule text: error count}.

    Magic's `load` makes an empty cell of a name it can't find, which would pass,
    so the script checks for the file itself.
    """
    command = ["magic", "-dnull", "-noconsole", "-rcfile", tech.magicrc()]
    # The script goes in on stdin, so nothing is written beside the layout.
    result = subprocess.run(command, cwd=folder, input=script(cell), capture_output=True,
                            text=True, timeout=timeout)
    if result.returncode != 0:
        raise RuntimeError(f"magic exited with {result.returncode} on {cell} in {folder}")
    return parse(result.stdout + result.stderr)


def check(mag_path, timeout=600):
    """run() on a .mag given by its path."""
    if not mag_path.endswith(".mag") or not os.path.isfile(mag_path):
        raise RuntimeError(f"no layout {mag_path}")
    folder, name = os.path.split(os.path.abspath(mag_path))
    return run(folder, name[:-len(".mag")], timeout)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m garprim.magicdrc")
    parser.add_argument("layouts", nargs="+", help=".mag files")
    args = parser.parse_args(argv)
    dirty = 0
    for path in args.layouts:
        counts = by_rule(check(path))
        total = sum(counts.values())
        dirty += bool(total)
        print(f"{os.path.basename(path)}: {total}")
        for name, count in sorted(counts.items()):
            print(f"  {count:5d}  {name}")
    return 1 if dirty else 0


if __name__ == "__main__":
    sys.exit(main())
