import shlex

from trawlib.liberty import difference, parse_file, parse_text, write_file, write_text
from trawlib.liberty import edit


def read(args):
    library = parse_file(args.file)
    cells = library.groups("cell")
    header = [child for child in library.children if not (hasattr(child, "children") and child.name == "cell")]
    print(f"{args.file}: library {', '.join(library.args)}, {len(cells)} cells, {len(header)} header items")
    for name in ("nom_process", "nom_voltage", "nom_temperature", "time_unit", "leakage_power_unit"):
        if library.attribute(name) is not None:
            print(f"  {name} : {library.attribute(name)}")
    for cell in cells:
        pins = cell.groups("pin") + cell.groups("bus") + cell.groups("bundle")
        print(f"  {cell.args[0]}: {len(pins)} pins")
    return 0


def roundtrip(args):
    first = parse_file(args.file)
    text = write_text(first)
    second = parse_text(text, filename=f"{args.file} (written)")
    found = difference(first, second)
    if found is not None:
        print(f"{args.file}: round trip differs at {found}")
        return 1
    if write_text(second) != text:
        print(f"{args.file}: a second write differs from the first")
        return 1
    print(f"{args.file}: round trip equal, {len(first.groups('cell'))} cells")
    return 0


def _derived(args, library):
    command = " ".join(shlex.quote(word) for word in ["trawlib", *args.argv])
    write_file(library, args.output, header_comment=f"Written by '{command}'.")
    print(f"wrote {args.output} ({len(library.groups('cell'))} cells)")
    return 0


def subset(args):
    return _derived(args, edit.subset(parse_file(args.file), args.cell))


def merge(args):
    return _derived(args, edit.merge([parse_file(path) for path in args.files], args.name))


def scale(args):
    try:
        factor = float(args.factor)
    except ValueError:
        raise edit.EditError(f"the factor must be a finite number, not {args.factor!r}") from None
    return _derived(args, edit.scale(parse_file(args.file), args.cell, args.group, factor))


def set_value(args):
    return _derived(args, edit.set_attribute(parse_file(args.file), args.path, args.value))
