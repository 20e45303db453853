from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

import numpy as np

Position = tuple[str, int, int]


class LibertyError(Exception):
    """A fault in a Liberty file, shown as `FILE:LINE:COLUMN: message`."""

    def __init__(self, message: str, file: str, line: int, column: int):
        super().__init__(message, file, line, column)
        self.message = message
        self.file = file
        self.line = line
        self.column = column

    def __str__(self) -> str:
        return f"{self.file}:{self.line}:{self.column}: {self.message}"


class TableError(LibertyError, ValueError):
    """A table item that is not a finite number, or a row of another length, at its place in the file.

    It is a ValueError as well, because the callers of Group.table catch ValueError.
    """


_ESCAPE = re.compile(r"\\[ \t]*\r?\n|\\(.)", re.S)


def unquote(text: str) -> str:
    """Strip the quotes of a Liberty string, drop continuations, resolve escapes."""
    if len(text) >= 2 and text[0] == '"' and text[-1] == '"':
        return _ESCAPE.sub(lambda match: match.group(1) or "", text[1:-1])
    return text


def quote(text: str) -> str:
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


def _text(value: str | int | float | bool) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    return str(value)


@dataclass(slots=True)
class Attribute:
    """A simple attribute `name : value ;`, value kept as written."""

    name: str
    value: str
    pos: Position | None = field(default=None, compare=False, repr=False)


@dataclass(slots=True)
class ComplexAttribute:
    """A complex attribute `name (v1, v2) ;`, values kept as written.

    `source` is the statement as the parser read it, from which an error names the line and
    column of one number inside a table row.
    """

    name: str
    values: list[str]
    pos: Position | None = field(default=None, compare=False, repr=False)
    source: str | None = field(default=None, compare=False, repr=False)

    @classmethod
    def from_array(cls, name: str, array, digits: int = 6) -> ComplexAttribute:
        """A table attribute: a 1-D array gives one quoted row, a 2-D array one per row."""
        array = np.asarray(array, dtype=float)
        if array.ndim not in (1, 2):
            raise ValueError(f"{name}: a table has 1 or 2 dimensions, not {array.ndim}")
        rows = array.reshape(1, -1) if array.ndim == 1 else array
        return cls(name, ['"' + ", ".join(f"{x:.{digits}g}" for x in row) + '"' for row in rows])


@dataclass(slots=True)
class Define(ComplexAttribute):
    """`define (attribute, group, type) ;`, never equal to a plain complex attribute."""

    @classmethod
    def declare(cls, attribute: str, group: str, value_type: str) -> Define:
        return cls("define", [attribute, group, value_type])

    @property
    def attribute_name(self) -> str:
        return unquote(self.values[0])

    @property
    def group_name(self) -> str:
        return unquote(self.values[1])

    @property
    def value_type(self) -> str:
        return unquote(self.values[2])


@dataclass(slots=True, repr=False)
class Group:
    """A group `name (args) { children }`."""

    name: str
    args: list[str] = field(default_factory=list)
    children: list[Node] = field(default_factory=list)
    pos: Position | None = field(default=None, compare=False)

    def __repr__(self) -> str:
        return f"Group({self.name!r}, {self.args!r}, <{len(self.children)} children>)"

    def add(self, node: Node) -> Node:
        self.children.append(node)
        return node

    def groups(self, name: str | None = None) -> list[Group]:
        return [
            child
            for child in self.children
            if isinstance(child, Group) and (name is None or child.name == name)
        ]

    def find(self, name: str, arg: str) -> Group | None:
        """The first child group `name` whose first argument is `arg`, quotes ignored."""
        arg = unquote(arg)
        for child in self.children:
            if (
                isinstance(child, Group)
                and child.name == name
                and child.args
                and unquote(child.args[0]) == arg
            ):
                return child
        return None

    def attribute(self, name: str) -> str | None:
        for child in self.children:
            if isinstance(child, Attribute) and child.name == name:
                return child.value
        return None

    def complex_attribute(self, name: str) -> ComplexAttribute | None:
        for child in self.children:
            if isinstance(child, ComplexAttribute) and child.name == name:
                return child
        return None

    def set(self, name: str, value: str | int | float | bool) -> Attribute:
        """Replace the value of simple attribute `name`, or add it before the first child group."""
        value = _text(value)
        for child in self.children:
            if isinstance(child, Attribute) and child.name == name:
                child.value = value
                return child
        attribute = Attribute(name, value)
        for index, child in enumerate(self.children):
            if isinstance(child, Group):
                self.children.insert(index, attribute)
                return attribute
        self.children.append(attribute)
        return attribute

    def table(self, name: str = "values") -> np.ndarray:
        """Complex attribute `name` as finite floats: 2-D for several rows or beside an index_2.

        An item that is not a finite number, or a row of another length than the first, raises
        TableError, a ValueError, at its line and column.
        """
        attribute = self.complex_attribute(name)
        if attribute is None:
            raise KeyError(f"{self.name} ({', '.join(self.args)}) has no {name}")
        rows = table_rows(attribute)
        for index, row in enumerate(rows[1:], 1):
            if len(row) != len(rows[0]):
                raise TableError(
                    f"{name}: row {index + 1} has {len(row)} numbers, row 1 has {len(rows[0])}",
                    *table_position(attribute, index, 0),
                )
        if len(rows) > 1 or (name == "values" and self.complex_attribute("index_2")):
            return np.array(rows, dtype=float)
        return np.array(rows[0] if rows else [], dtype=float)


Node = Attribute | ComplexAttribute | Group


def _label(node) -> str:
    if isinstance(node, Group):
        return f"{node.name} ({', '.join(node.args)})"
    if isinstance(node, Attribute):
        return f"{node.name} : {node.value}"
    return f"{node.name} ({', '.join(node.values)})"


def _where(node) -> str:
    return "{}:{}:{}".format(*node.pos) if node.pos else "(no position)"


def difference(first: Group, second: Group) -> str | None:
    """The first place where two trees differ, with both positions, or None."""
    path = [_label(first)]

    def compare(a, b) -> str | None:
        if type(a) is not type(b) or a.name != b.name or (isinstance(a, Group) and a.args != b.args):
            return f"{_label(a)} at {_where(a)} against {_label(b)} at {_where(b)}"
        if not isinstance(a, Group):
            return None if a == b else f"{_label(a)} at {_where(a)} against {_label(b)} at {_where(b)}"
        for child_a, child_b in zip(a.children, b.children):
            if child_a == child_b:
                continue
            if isinstance(child_a, Group) and isinstance(child_b, Group) and (
                child_a.name, child_a.args) == (child_b.name, child_b.args):
                path.append(_label(child_a))
                return compare(child_a, child_b)
            return compare(child_a, child_b)
        if len(a.children) != len(b.children):
            extra, owner = (a.children, "first") if len(a.children) > len(b.children) else (b.children, "second")
            node = extra[min(len(a.children), len(b.children))]
            return f"only in the {owner}: {_label(node)} at {_where(node)}"
        return None

    if first.name != second.name or first.args != second.args:
        return f"{_label(first)} at {_where(first)} against {_label(second)} at {_where(second)}"
    found = compare(first, second)
    return None if found is None else " > ".join(path) + ": " + found


# numbers of tables

_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
_PIECE = re.compile(r"(?:[ \t\r\n]|\\[ \t]*\r?\n)*(?P<item>.*?)(?:[ \t\r\n]|\\[ \t]*\r?\n)*", re.S)
# what the lexer skips between two tokens
_GAP = re.compile(r"(?:[ \t\r\n]+|/\*.*?\*/|//[^\n]*|\\[ \t]*\r?\n)*", re.S)


def number(text: str) -> float | None:
    """The value of a Liberty number that is finite as a double, or None."""
    if _NUMBER.fullmatch(text):
        value = float(text)
        if math.isfinite(value):
            return value
    return None


def table_items(node: ComplexAttribute | Attribute) -> list[list[tuple[int, int, float]]]:
    """The items of each row of a table attribute (`values`, `index_N`, a simple `value`): start, end and value.

    Start and end index the row as written, quotes included. An item that is not a finite number
    raises TableError at its own line and column.
    """
    rows = [node.value] if isinstance(node, Attribute) else node.values
    found = []
    for row, text in enumerate(rows):
        quoted = len(text) >= 2 and text[0] == '"' and text[-1] == '"'
        first, last = (1, len(text) - 1) if quoted else (0, len(text))
        items = []
        while True:
            comma = text.find(",", first, last)
            end = last if comma < 0 else comma
            start, stop = _PIECE.fullmatch(text, first, end).span("item")
            value = number(text[start:stop])
            if value is None:
                shown = text[start:stop]
                shown = repr(shown if len(shown) <= 24 else shown[:20] + "...") if shown else "nothing"
                message = f"{node.name}: expected a finite number, found {shown}"
                raise TableError(message, *table_position(node, row, start))
            items.append((start, stop, value))
            if comma < 0:
                break
            first = comma + 1
        found.append(items)
    return found


def table_rows(node: ComplexAttribute | Attribute) -> list[list[float]]:
    """The rows of a table attribute as finite floats; TableError at the first item that is not one."""
    # the common case in one pass; float() also takes what is not a Liberty number (nan, inf, 1_0),
    # so anything but finite plain numbers goes the slow way, which finds the item's place
    rows = [node.value] if isinstance(node, Attribute) else node.values
    try:
        found = []
        for text in rows:
            if "_" in text or "\\" in text:
                raise ValueError(text)
            inner = text[1:-1] if len(text) >= 2 and text[0] == '"' and text[-1] == '"' else text
            found.append([float(item) for item in inner.split(",")])
        if all(math.isfinite(value) for row in found for value in row):
            return found
    except ValueError:
        pass
    return [[value for _, _, value in items] for items in table_items(node)]


def table_position(node: ComplexAttribute | Attribute, row: int, offset: int) -> Position:
    """File, line and column of character `offset` of row `row` of a parsed attribute.

    A node built in code, or whose rows were changed after the parse, gives its own position.
    """
    if node.pos is None:
        return ("(no position)", 0, 0)
    source = getattr(node, "source", None)
    start = None if source is None else _row_start(source, node.name, node.values, row)
    if start is None:
        return node.pos
    at = start + offset
    filename, line, column = node.pos
    breaks = source.count("\n", 0, at)
    if breaks:
        return (filename, line + breaks, at - source.rfind("\n", 0, at))
    return (filename, line, column + at)


def _row_start(source: str, name: str, values: list[str], row: int) -> int | None:
    """Offset in the statement `source` of the first character of row `row`, or None when it is not as written."""
    if not source.startswith(name):
        return None
    at = _GAP.match(source, len(name)).end()
    if not source.startswith("(", at):
        return None
    at += 1
    for value in values[:row]:
        at = _GAP.match(source, at).end()
        if not source.startswith(value, at):
            return None
        at = _GAP.match(source, at + len(value)).end()
        if not source.startswith(",", at):
            return None
        at += 1
    at = _GAP.match(source, at).end()
    return at if source.startswith(values[row], at) else None
