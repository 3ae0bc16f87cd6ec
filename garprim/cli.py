"""The garprim command: list the primitives, build cells into a chip project, check their rings."""

import argparse
import os
import re
import sys
import tomllib

from garprim import cells, primitives, views

USAGE = """\
garprim list [PRIMITIVE]
garprim build CELLS.toml -o FOLDER
garprim build PRIMITIVE NAME [PARAMETER=VALUE ...] -o FOLDER
garprim build CELL [NAME] [PARAMETER=VALUE ...] -o FOLDER
garprim ringcheck GDS CELL [--netlist SPICE]
garprim ringcheck FOLDER"""


class InputError(ValueError):
    """A cell, parameter or file that the user gave and garprim can't take."""


# Listing


def describe(primitive):
    defaults = primitives.defaults(primitive)
    lines = [f"{primitive.name}: {primitive.title}"]
    for parameter in primitive.parameters:
        default = defaults[parameter.name]
        lines.append(f"  {parameter.name:<13} {parameter.unit or '-':<4} {default!s:<14} "
                     f"{parameter.meaning}; {parameter.legal}")
    return "\n".join(lines)


def listing(name=None):
    if name:
        return describe(_primitive(name))
    parts = [describe(primitive) for primitive in primitives.PRIMITIVES.values()]
    signed = [f"  {cell:<17} {primitives.of(params).name}" for cell, params in cells.CELLS.items()]
    parts.append("signed-off cells, which `garprim build CELL` builds with their own parameters:\n"
                 + "\n".join(signed))
    return ("Columns: parameter, unit, default, meaning and legal values. Lengths are in um.\n\n"
            + "\n\n".join(parts))


def _primitive(name):
    try:
        return primitives.named(name)
    except ValueError as error:
        raise InputError(str(error)) from None


# Cells from the command line


def assignments(words):
    values = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals or not key:
            raise InputError(f"{word!r} is not PARAMETER=VALUE")
        if key in values:
            raise InputError(f"{key} is given twice")
        values[key] = value
    return values


def from_words(what, words):
    """{name: params} for `garprim build WHAT [NAME] [PARAMETER=VALUE ...]`."""
    base = None
    if what in primitives.PRIMITIVES:
        if not words or "=" in words[0]:
            raise InputError(f"garprim build {what} needs a cell name before its parameters")
        name, words, primitive = words[0], words[1:], primitives.PRIMITIVES[what]
    elif what in cells.CELLS:
        name, base, primitive = what, cells.CELLS[what], primitives.of(cells.CELLS[what])
        if words and "=" not in words[0]:
            name, words = words[0], words[1:]
    else:
        raise InputError(f"unknown primitive or cell {what!r}; the primitives are "
                         f"{', '.join(primitives.PRIMITIVES)}, and the signed-off cells "
                         f"{', '.join(cells.CELLS)}")
    values = assignments(words)
    try:
        return {name: views.parameters(primitive, values, text=True, base=base)}
    except (TypeError, ValueError) as error:
        raise InputError(f"{name}: {error}") from None


# Cells from a TOML file


def _line(text, table=None, key=None):
    """Line number of [table] (or of key inside it), else of key at the top; 1 if neither is found."""
    lines = text.splitlines()
    start, end = 0, len(lines)
    if table is not None:
        header = re.compile(r"\s*\[\s*(" + re.escape(table) + r'|"' + re.escape(table) + r'")\s*\]')
        found = [index for index, line in enumerate(lines) if header.match(line)]
        if not found:
            return 1
        start = found[0]
        later = [index for index in range(start + 1, len(lines)) if re.match(r"\s*\[", lines[index])]
        end = later[0] if later else len(lines)
    if key is not None:
        assignment = re.compile(r"\s*" + re.escape(key) + r"\s*=")
        for index in range(start, end):
            if assignment.match(lines[index]):
                return index + 1
    return start + 1


def read_cells(path):
    """{name: params} from a TOML file of cells; InputError with the file and line."""
    try:
        with open(path, "rb") as handle:
            raw = handle.read()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    text = raw.decode("utf-8", errors="replace")
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        where = re.search(r"\(at line (\d+), column \d+\)", str(error))
        line = int(where.group(1)) if where else max(1, len(text.splitlines()))
        message = re.sub(r"\s*\(at (line \d+, column \d+|end of document)\)", "", str(error))
        raise InputError(f"{path}:{line}: {message}") from None
    if not table:
        raise InputError(f"{path}:1: no cells; each cell is a table such as [my_mirror] with primitive = \"mirror\"")

    found = {}
    for name, entry in table.items():
        if not isinstance(entry, dict):
            raise InputError(f"{path}:{_line(text, key=name)}: {name} is not a table of a cell")
        values = dict(entry)
        kind = values.pop("primitive", None)
        if kind is None:
            raise InputError(f"{path}:{_line(text, name)}: cell {name} has no primitive; the primitives are "
                             f"{', '.join(primitives.PRIMITIVES)}")
        if kind not in primitives.PRIMITIVES:
            raise InputError(f"{path}:{_line(text, name, 'primitive')}: unknown primitive {kind!r}; "
                             f"the primitives are {', '.join(primitives.PRIMITIVES)}")
        try:
            params = views.parameters(primitives.PRIMITIVES[kind], values)
            views.check({name: params})
        except (TypeError, ValueError) as error:
            message = str(error)
            if message.startswith(name + ": "):
                message = message[len(name) + 2:]
            unknown = re.search(r"no parameter '(\w+)'", message)
            first = re.match(r"\w+", message)
            key = unknown.group(1) if unknown else first.group(0) if first else None
            line = _line(text, name, key if key in values else None)
            raise InputError(f"{path}:{line}: {name}: {message}") from None
        found[name] = params
    return found


# Command


def build(args, parser):
    if args.what.endswith(".toml"):
        if args.words:
            parser.error("a TOML file of cells takes no cell name or parameters")
        wanted = read_cells(args.what)
    else:
        wanted = from_words(args.what, args.words)
    try:
        written = views.write_cells(wanted, args.out)
    except ValueError as error:
        raise InputError(str(error)) from None
    for name, paths in written.items():
        print(f"{name}:")
        for view, path in paths.items():
            print(f"  {view:<6} {path}")
    return 0


def check_rings(args, parser):
    from garprim import ringcheck
    if args.cell:
        return ringcheck.main([args.gds, args.cell] + (["--netlist", args.netlist] if args.netlist else []))
    if args.netlist or not os.path.isdir(args.gds):
        parser.error("give GDS and CELL, or a FOLDER that garprim build wrote")
    found = sorted(entry[:-4] for entry in os.listdir(os.path.join(args.gds, "gds"))
                   if entry.endswith(".gds")) if os.path.isdir(os.path.join(args.gds, "gds")) else []
    if not found:
        print(f"ringcheck: FAIL, no GDS in {os.path.join(args.gds, 'gds')}")
        return 1
    failed = 0
    for cell in found:
        result = ringcheck.check(os.path.join(args.gds, "gds", cell + ".gds"), cell,
                                 os.path.join(args.gds, "spice", cell + ".spice"))
        failed += ringcheck.report(result)
    print(f"ringcheck: FAIL, {failed} of {len(found)} cells" if failed else f"ringcheck: PASS, {len(found)} cells")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="garprim", usage=USAGE,
                                     description="IHP SG13G2 layout primitives as Magic Tcl, with xschem views")
    commands = parser.add_subparsers(dest="command", required=True)
    listed = commands.add_parser("list", help="every primitive with its parameters, units and legal ranges")
    listed.add_argument("primitive", nargs="?")
    built = commands.add_parser("build", help="build cells into FOLDER/{gds,mag,tcl,spice,xschem}")
    built.add_argument("what", help="a TOML file of cells, a primitive, or a signed-off cell")
    built.add_argument("words", nargs="*", help="the cell's name, then PARAMETER=VALUE")
    built.add_argument("-o", "--out", required=True, help="the folder to build into")
    rings = commands.add_parser("ringcheck", help="guard rings and end dummies of a built cell, "
                                "or of every cell in FOLDER/gds")
    rings.add_argument("gds", help="a GDS file, or a folder that garprim build wrote")
    rings.add_argument("cell", nargs="?")
    rings.add_argument("--netlist", help="default: spice/CELL.spice beside the GDS folder")
    args = parser.parse_args(argv)

    try:
        if args.command == "list":
            print(listing(args.primitive))
            return 0
        if args.command == "build":
            return build(args, parser)
        return check_rings(args, parser)
    except InputError as error:
        print(f"garprim: error: {error}", file=sys.stderr)
        return 2
    except (RuntimeError, OSError) as error:
        print(f"garprim: build failed, and the folder was left as it was: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
