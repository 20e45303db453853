from __future__ import annotations

import copy
import math
import re

from .parser import LibertyError, parse_text
from .tree import Attribute, ComplexAttribute, Define, Group, difference, number, table_items, table_position, unquote


class EditError(ValueError):
    pass


# file attributes; merge keeps the first input's
DESCRIPTIVE = {"comment", "date", "revision"}

# complex attributes whose first value names what they describe
KEYED = {"voltage_map"}


def _source(library: Group) -> str:
    return library.pos[0] if library.pos else library.args[0] if library.args else "<library>"


def _cells(library: Group) -> dict[str, Group]:
    return {unquote(cell.args[0]): cell for cell in library.groups("cell") if cell.args}


def _unknown(library: Group, names) -> None:
    known = _cells(library)
    unknown = [name for name in names if name not in known]
    if unknown:
        raise EditError(f"{_source(library)}: no cell {', '.join(unknown)}")


def subset(library: Group, cells: list[str]) -> Group:
    """The header of `library` and the named cells, in the order of the file."""
    if not cells:
        raise EditError("subset needs at least one cell")
    _unknown(library, cells)
    keep = set(cells)
    children = [
        child for child in library.children
        if not (isinstance(child, Group) and child.name == "cell") or unquote(child.args[0]) in keep
    ]
    return Group(library.name, list(library.args), children, library.pos)


# merge libraries

def _same(a: str, b: str) -> bool:
    """Equal as numbers where both are finite numbers, otherwise equal without quotes and spaces."""
    # 1e999 and 2e999 would both read as inf
    x, y = number(unquote(a).strip()), number(unquote(b).strip())
    if x is not None and y is not None:
        return x == y
    return " ".join(unquote(a).split()) == " ".join(unquote(b).split())


def _header(library: Group) -> dict[str, list[tuple[str, ...]]]:
    """Header attributes by name, each with the values of all its occurrences; voltage_map by supply."""
    found: dict[str, list] = {}
    for child in library.children:
        if isinstance(child, (Group, Define)) or child.name in DESCRIPTIVE:
            continue
        if child.name in KEYED and child.values:
            found.setdefault(f"{child.name} ({unquote(child.values[0])})", []).append(tuple(child.values[1:]))
        elif isinstance(child, Attribute):
            found.setdefault(child.name, []).append((child.value,))
        else:
            found.setdefault(child.name, []).append(tuple(child.values))
    return found


def _agree(a: list[tuple[str, ...]] | None, b: list[tuple[str, ...]] | None) -> bool:
    return (
        a is not None and b is not None and len(a) == len(b)
        and all(len(x) == len(y) and all(map(_same, x, y)) for x, y in zip(a, b))
    )


def _shown(values: list[tuple[str, ...]] | None) -> str:
    if not values:
        return "not set"
    return " and ".join(", ".join(value) for value in values)


def _group_key(group: Group) -> tuple:
    return (group.name, tuple(" ".join(unquote(arg).split()) for arg in group.args))


def header_conflicts(first: Group, second: Group) -> list[str]:
    """Each header item that a cell can inherit or refer to and that the two libraries set differently."""
    # header attributes
    conflicts = []
    a, b = _header(first), _header(second)
    for name in sorted(set(a) | set(b)):
        values_a, values_b = a.get(name), b.get(name)
        if not _agree(values_a, values_b):
            conflicts.append(
                f"{name}: {_shown(values_a)} in {_source(first)}, {_shown(values_b)} in {_source(second)}"
            )

    # defines of both
    defines_a = {tuple(map(unquote, d.values[:2])): d for d in first.children if isinstance(d, Define)}
    for define in (d for d in second.children if isinstance(d, Define)):
        other = defines_a.get(tuple(map(unquote, define.values[:2])))
        if other is not None and not _agree([tuple(other.values)], [tuple(define.values)]):
            conflicts.append(
                f"define ({', '.join(define.values[:2])}): {', '.join(other.values)} in {_source(first)}, "
                f"{', '.join(define.values)} in {_source(second)}"
            )

    # header groups, those that share a name and arguments paired in their order
    groups_a, groups_b = _header_groups(first), _header_groups(second)
    for key, found_b in groups_b.items():
        found_a = groups_a.get(key)
        if found_a is None:
            continue
        label = f"{key[0]} ({', '.join(found_b[0].args)})"
        if len(found_a) != len(found_b):
            conflicts.append(
                f"{label}: {len(found_a)} groups in {_source(first)}, {len(found_b)} in {_source(second)}"
            )
            continue
        for group_a, group_b in zip(found_a, found_b):
            found = difference(group_a, group_b)
            if found is not None:
                conflicts.append(f"{label} differs: {found}")
    return conflicts


def _header_groups(library: Group) -> dict[tuple, list[Group]]:
    found: dict[tuple, list[Group]] = {}
    for group in library.groups():
        if group.name != "cell":
            found.setdefault(_group_key(group), []).append(group)
    return found


def merge(libraries: list[Group], name: str | None = None) -> Group:
    """One header and every cell; the headers must agree in all a cell can inherit or refer to."""
    if len(libraries) < 2:
        raise EditError("merge needs at least two libraries")

    # header of the first
    first = libraries[0]
    header = [child for child in first.children if not (isinstance(child, Group) and child.name == "cell")]
    merged = Group(first.name, [name] if name else list(first.args), header, first.pos)
    owners = {cell: _source(first) for cell in _cells(first)}
    cells = list(first.groups("cell"))

    # cells and header of others
    for library in libraries[1:]:
        conflicts = header_conflicts(merged, library)
        if conflicts:
            raise EditError(
                f"headers of {_source(first)} and {_source(library)} differ:\n  " + "\n  ".join(conflicts)
            )
        for cell, group in _cells(library).items():
            if cell in owners:
                raise EditError(f"cell {cell} is in both {owners[cell]} and {_source(library)}")
            owners[cell] = _source(library)
            cells.append(group)
        have_groups = {_group_key(g) for g in merged.groups()}
        have_defines = {tuple(map(unquote, d.values[:2])) for d in header if isinstance(d, Define)}
        for child in library.children:
            if isinstance(child, Group) and child.name != "cell" and _group_key(child) not in have_groups:
                header.append(child)
            elif isinstance(child, Define) and tuple(map(unquote, child.values[:2])) not in have_defines:
                header.insert(_after_defines(header), child)
    merged.children = header + cells
    return merged


def _after_defines(header: list) -> int:
    places = [index for index, child in enumerate(header) if isinstance(child, Define)]
    return places[-1] + 1 if places else 0


# scale tables

def _scaled(node: Attribute | ComplexAttribute, factor: float) -> list[str]:
    """The rows of a table attribute with every number multiplied, the text between numbers kept."""
    rows = [node.value] if isinstance(node, Attribute) else node.values
    scaled = []
    for row, (text, items) in enumerate(zip(rows, table_items(node))):
        parts, last = [], 0
        for start, end, value in items:
            # ten digits can round a finite product past the largest double
            written = f"{value * factor:.10g}"
            if number(written) is None:
                where = "{}:{}:{}".format(*table_position(node, row, start))
                raise EditError(
                    f"{where}: {node.name}: {text[start:end]} times {factor!r} is written {written}, "
                    "which is not a finite number"
                )
            parts += [text[last:start], written]
            last = end
        parts.append(text[last:])
        scaled.append("".join(parts))
    return scaled


def _tables(group: Group):
    for child in group.children:
        if isinstance(child, Group):
            yield from _tables(child)
        elif child.name == "values" and isinstance(child, ComplexAttribute):
            yield group, child
        elif child.name == "value" and isinstance(child, Attribute):
            yield group, child


def _groups_named(group: Group, name: str):
    for child in group.groups():
        if child.name == name:
            yield child
        else:
            yield from _groups_named(child, name)


def scale(library: Group, cells: list[str], group_name: str, factor: float) -> Group:
    """Multiply every table (`values`) and `value` inside the named groups of the named cells."""
    if not isinstance(factor, (int, float)) or not math.isfinite(factor):
        raise EditError(f"the factor must be a finite number, not {factor}")
    if not cells:
        raise EditError("scale needs at least one cell")
    _unknown(library, cells)

    # named cells copied and scaled
    result = Group(library.name, list(library.args), list(library.children), library.pos)
    for index, child in enumerate(result.children):
        if not (isinstance(child, Group) and child.name == "cell" and unquote(child.args[0]) in cells):
            continue
        cell = copy.deepcopy(child)
        result.children[index] = cell
        targets = list(_groups_named(cell, group_name))
        if not targets:
            raise EditError(f"{_source(library)}: cell {unquote(cell.args[0])} has no {group_name} group")
        count = 0
        for target in targets:
            for _, node in _tables(target):
                if isinstance(node, Attribute):
                    node.value = _scaled(node, factor)[0]
                else:
                    node.values = _scaled(node, factor)
                count += 1
        if not count:
            raise EditError(
                f"{_source(library)}: the {group_name} groups of {unquote(cell.args[0])} hold no values"
            )
    return result


# set and remove by path

_STEP = re.compile(r"\s*([A-Za-z_][\w.]*)\s*(?:\(([^()]*)\))?\s*(?:\[(\d+)\])?\s*$")


def _steps(path: str) -> list[tuple[str, list[str] | None, int | None]]:
    steps = []
    for text in path.split("/"):
        match = _STEP.match(text)
        if not match:
            raise EditError(f"path {path!r}: cannot read step {text!r}")
        name, args, index = match.groups()
        arguments = None if args is None else [" ".join(unquote(a.strip()).split()) for a in args.split(",")]
        if arguments == [""]:
            arguments = []
        steps.append((name, arguments, None if index is None else int(index)))
    return steps


def _pick(found: list, description: str, index: int | None, where: str):
    if not found:
        raise EditError(f"{where} has no {description}")
    if index is None:
        if len(found) > 1:
            raise EditError(f"{where} has {len(found)} {description}; add [N] to pick one")
        return found[0]
    if index >= len(found):
        raise EditError(f"{where} has {len(found)} {description}, so [{index}] is out of range")
    return found[index]


def _place(children: list, node) -> int:
    return next(index for index, child in enumerate(children) if child is node)


def _key(text: str) -> str:
    return " ".join(unquote(text).split())


def _leading(node, arguments: list[str]) -> bool:
    """Whether a complex attribute's values begin with `arguments`, quotes and spaces ignored."""
    return len(node.values) >= len(arguments) and [_key(v) for v in node.values[: len(arguments)]] == arguments


def _walk(library: Group, steps) -> tuple[Group, Group, str]:
    """A copy of `library` with the groups along the path copied, the last of them, and its place."""
    # the rest of the tree stays shared with `library`
    result = Group(library.name, list(library.args), list(library.children), library.pos)
    group, where = result, f"library ({', '.join(library.args)})"
    for name, arguments, index in steps:
        found = [
            child for child in group.groups(name)
            if arguments is None or [_key(a) for a in child.args] == arguments
        ]
        chosen = _pick(found, f"group {_label(name, arguments)}", index, where)
        copied = Group(chosen.name, list(chosen.args), list(chosen.children), chosen.pos)
        group.children[_place(group.children, chosen)] = copied
        group = copied
        where = f"{where} > {name} ({', '.join(group.args)})"
    return result, group, where


def _attributes(group: Group, name: str, arguments: list[str] | None) -> list:
    """Attributes `name`; with arguments, the complex ones whose values begin with them."""
    return [
        child for child in group.children
        if not isinstance(child, Group) and child.name == name
        and (arguments is None or (isinstance(child, ComplexAttribute) and _leading(child, arguments)))
    ]


def _label(name: str, arguments: list[str] | None) -> str:
    return name if arguments is None else f"{name} ({', '.join(arguments)})"


def set_attribute(library: Group, path: str, value: str) -> Group:
    """Set one attribute addressed by a group path such as `cell(CELL)/pin(A)/capacitance`.

    A group step without arguments matches any arguments; `[N]` picks among several matches.
    A last step with arguments, such as `voltage_map(VSS)`, addresses the complex attribute
    whose values begin with them. The value is written as given and must read as Liberty.
    """
    steps = _steps(path)
    name, arguments, index = steps[-1]
    result, group, where = _walk(library, steps[:-1])

    # the value as liberty
    existing = _attributes(group, name, arguments)
    if not existing and arguments is not None and any(
        [_key(a) for a in child.args] == arguments for child in group.groups(name)
    ):
        raise EditError(f"path {path!r} must end in an attribute, not a group")
    complex_kind = (
        isinstance(existing[0], ComplexAttribute) if existing
        else arguments is not None or (value.strip().startswith("(") and value.strip().endswith(")"))
    )
    if complex_kind:
        inner = value.strip()
        if inner.startswith("(") and inner.endswith(")"):
            inner = inner[1:-1]
        text = f"library (x) {{\n{name} ({inner});\n}}\n"
    else:
        text = f"library (x) {{\n{name} : {value};\n}}\n"
    try:
        parsed = parse_text(text, filename="<value>")
    except LibertyError as error:
        raise EditError(f"value {value!r} for {name} is not Liberty: {error.message}") from None
    if len(parsed.children) != 1:
        raise EditError(f"value {value!r} for {name} is not one Liberty value")
    node = parsed.children[0]
    node.pos = None

    # the value must keep the key that the path gives, and a keyed attribute its key
    if arguments is not None and not _leading(node, arguments):
        raise EditError(f"value {value!r} does not begin with {', '.join(arguments)} as the path {path!r} does")
    target = _pick(existing, f"attribute {_label(name, arguments)}", index, where) if existing else None
    if arguments is None and name in KEYED and target is not None and isinstance(node, ComplexAttribute):
        if node.values[:1] and target.values[:1] and _key(node.values[0]) != _key(target.values[0]):
            raise EditError(
                f"value {value!r} would replace {name} ({', '.join(target.values)}); "
                f"address a {name} by its first value, such as {name}({_key(node.values[0])})"
            )

    # replace or insert
    if target is not None:
        group.children[_place(group.children, target)] = node
    elif index is not None:
        raise EditError(f"{where} has no attribute {_label(name, arguments)}")
    else:
        group.children.insert(_insertion(group, name), node)
    return result


def _insertion(group: Group, name: str) -> int:
    """After the last attribute of that name, else before the first group."""
    same = [i for i, child in enumerate(group.children) if not isinstance(child, Group) and child.name == name]
    if same:
        return same[-1] + 1
    places = [i for i, child in enumerate(group.children) if isinstance(child, Group)]
    return places[0] if places else len(group.children)


def remove(library: Group, path: str, every: bool = False) -> Group:
    """Remove the attribute or group addressed by a path; with `every`, all that it matches.

    A last step without arguments matches the attributes of that name and the groups of that
    name whatever their arguments; with arguments, the groups with those arguments and the
    complex attributes whose values begin with them.
    """
    steps = _steps(path)
    name, arguments, index = steps[-1]
    result, group, where = _walk(library, steps[:-1])
    found = _attributes(group, name, arguments) + [
        child for child in group.groups(name) if arguments is None or [_key(a) for a in child.args] == arguments
    ]
    found.sort(key=lambda node: _place(group.children, node))
    description = _label(name, arguments)
    if every and index is None:
        if not found:
            raise EditError(f"{where} has no {description}")
        chosen = found
    else:
        chosen = [_pick(found, description, index, where)]
    group.children = [child for child in group.children if not any(child is node for node in chosen)]
    return result
