import shlex

from trawlib.liberty import parse_file, round_trip, write_file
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
    library, found = round_trip(args.file)
    if found is not None:
        print(f"{args.file}: round trip differs at {found}")
        return 1
    print(f"{args.file}: round trip equal, {len(library.groups('cell'))} cells")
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
    if len(args.pairs) % 2:
        raise edit.EditError(f"set takes a path and a value, once or more, not {len(args.pairs)} words")
    library = parse_file(args.file)
    for path, value in zip(args.pairs[::2], args.pairs[1::2]):
        library = edit.set_attribute(library, path, value)
    return _derived(args, library)


def remove(args):
    library = parse_file(args.file)
    for path in args.paths:
        library = edit.remove(library, path, every=args.all)
    return _derived(args, library)
