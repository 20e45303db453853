from __future__ import annotations

import re
from dataclasses import dataclass, field

import numpy as np

Position = tuple[str, int, int]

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
    """A complex attribute `name (v1, v2) ;`, values kept as written."""

    name: str
    values: list[str]
    pos: Position | None = field(default=None, compare=False, repr=False)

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
        """Complex attribute `name` as floats: 2-D for several rows or beside an index_2."""
        attribute = self.complex_attribute(name)
        if attribute is None:
            raise KeyError(f"{self.name} ({', '.join(self.args)}) has no {name}")
        try:
            rows = [[float(x) for x in unquote(row).split(",")] for row in attribute.values]
            if len(rows) > 1 or (name == "values" and self.complex_attribute("index_2")):
                return np.array(rows, dtype=float)
            return np.array(rows[0] if rows else [], dtype=float)
        except ValueError as error:
            where = "{}:{}:{}: ".format(*attribute.pos) if attribute.pos else ""
            raise ValueError(f"{where}{name}: {error}") from None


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
