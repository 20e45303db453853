from __future__ import annotations

import gc
import gzip
import os
import re

from .tree import Attribute, ComplexAttribute, Define, Group, LibertyError


# Outside strings and comments a file holds printable ASCII, space, tab and
# line ends only; any other character is a token of its own and an error.
# A word may hold a bus range such as A[9:0].
_PRINTABLE = "".join(chr(code) for code in range(0x21, 0x7F))
_WORD = "[" + "".join(re.escape(c) for c in _PRINTABLE if c not in '{}():;,"\\/[') + "]"
_RANGE = "[" + "".join(re.escape(c) for c in _PRINTABLE if c not in '{}();,"\\]') + "]"
_NAME = "[" + "".join(re.escape(c) for c in _PRINTABLE if c not in '{}():;,"\\/') + "]"
_TOKEN = re.compile(
    rf"""
    (?>(?:[ \t\r\n]++|/\*.*?\*/|//[^\n]*+|\\[ \t]*+\r?\n)*)
    (?:
        (?P<punct>[{{}}():;,])
      | (?P<string>"[^"\\]*+(?:\\.[^"\\]*+)*+")
      | (?P<word>(?:{_WORD}++|\[{_RANGE}*+\]|\[|/(?![/*]))++)
      | (?P<end>\Z)
      | (?P<bad>/\*|.)
    )
    """,
    re.S | re.X,
)

# The common statements of a kit file in one match each: `name : value ;`,
# `name (args) ;`, `name (args) {` and `}`, with single-token values and no
# comment inside. Anything else falls back to the token reader, which is
# exact but slower; both give the same tree.
_SPACE = r"(?:[ \t\r\n]++|\\[ \t]*+\r?\n)*+"
_ITEM = rf'(?:"[^"\\\n]*+"|{_NAME}++)'
_STATEMENT = re.compile(
    rf"""
    [ \t\r\n]*+
    (?:
        (?P<name>{_NAME}++) {_SPACE}
        (?:
            : {_SPACE} (?P<value>{_ITEM}) {_SPACE} ;
          | \( {_SPACE} (?P<args>{_ITEM}(?:{_SPACE},{_SPACE}{_ITEM})*+)? {_SPACE} \) {_SPACE} (?P<open>[{{;])
        )
      | (?P<close>\}})
    )
    """,
    re.X,
)
_ITEMS = re.compile(_ITEM)
_CONTINUATION = re.compile(r"\\[ \t]*\r?\n")
_BAD = {'"': "unterminated string", "/*": "unterminated comment", "\\": "stray backslash"}
_VALUE = {"word", "string"}


def _unexpected(character: str) -> str:
    code = ord(character)
    if 0xDC80 <= code <= 0xDCFF:
        # an undecodable byte, kept by surrogateescape
        return f"byte 0x{code - 0xDC00:02x} outside a string or comment"
    if code < 0x20 or code == 0x7F:
        return f"control character 0x{code:02x} outside a string or comment"
    if code > 0x7F:
        return f"character U+{code:04X} outside a string or comment"
    return f"unexpected character {character!r}"


def parse_text(text: str, filename: str = "<text>") -> Group:
    """Parse Liberty text into its top group."""
    # the tree has no cycles, and collector passes while it grows cost a
    # third of the time on a kit file, so collection waits until the end
    enabled = gc.isenabled()
    gc.disable()
    try:
        return _Parser(text, filename).parse()
    finally:
        if enabled:
            gc.enable()


def read_text(path: str | os.PathLike) -> str:
    """The text of a Liberty file, gunzipped when its name ends in .gz."""
    opener = gzip.open if os.fspath(path).endswith(".gz") else open
    with opener(path, "rt", encoding="utf-8", errors="surrogateescape", newline="") as stream:
        return stream.read()


def parse_file(path: str | os.PathLike) -> Group:
    return parse_text(read_text(path), os.fspath(path))


_SEPARATOR = " \t\r\n\f\v\\"


def _split(args: str | None, items) -> list[str]:
    """The items of an argument list that the statement pattern has matched."""
    if args is None:
        return []
    if '"' not in args and "\\" not in args:
        return [part.strip() for part in args.split(",")] if "," in args else [args]
    if args[0] == '"' and args[-1] == '"':
        parts = args.split('"')
        # table rows: every item a string, so every second part is a separator
        if len(parts) == 3 or all(not part.strip(_SEPARATOR + ",") for part in parts[2:-1:2]):
            return [f'"{part}"' for part in parts[1::2]]
    return items(args)


class _Parser:
    def __init__(self, text: str, filename: str):
        self.text = text
        self.filename = filename
        self.root = Group("")
        self.stack = [self.root]
        self.closed: int | None = None
        # offset just past the last '{' read, where a lone ';' may not come first
        self.opened: int | None = None
        # nodes and their offsets, given positions in one pass at the end
        self.nodes: list = []
        self.offsets: list[int] = []

    def position(self, offset: int) -> tuple[str, int, int]:
        line = self.text.count("\n", 0, offset) + 1
        return (self.filename, line, offset - self.text.rfind("\n", 0, offset))

    def error(self, message: str, offset: int) -> LibertyError:
        return LibertyError(message, *self.position(offset))

    def token(self, offset: int) -> tuple[str, str, int, int]:
        """Kind, text, start and end of the token at or after `offset`."""
        match = _TOKEN.match(self.text, offset)
        kind = match.lastgroup
        start, end = match.span(kind)
        token = self.text[start:end]
        if kind == "bad":
            raise self.error(_BAD.get(token) or _unexpected(token), start)
        return (token if kind == "punct" else kind), token, start, end

    def unexpected(self, token: tuple, expected: str) -> LibertyError:
        kind, text, start, _ = token
        if kind == "end":
            found = "end of file"
        else:
            found = repr(text if len(text) <= 24 else text[:20] + "...")
        return self.error(f"expected {expected}, found {found}", start)

    def parse(self) -> Group:
        text, stack, root = self.text, self.stack, self.root
        statement = _STATEMENT.match
        items = _ITEMS.findall
        nodes, offsets = self.nodes, self.offsets
        add_node, add_offset = nodes.append, offsets.append
        position = 0
        while True:
            top = stack[-1]
            match = statement(text, position) if top is not root else None
            if match is None or match["name"] == "include_file":
                position = self.statement(position)
                if position < 0:
                    break
                continue
            position = match.end()
            if match["close"] is not None:
                stack.pop()
                if stack[-1] is root:
                    self.closed = match.start("close")
                position = self.semicolon(position)
                continue
            name = match["name"]
            value = match["value"]
            start = match.start("name")
            if value is not None:
                node = Attribute(name, value)
            else:
                args = _split(match["args"], items)
                if match["open"] == "{":
                    node = Group(name, args, [])
                    stack.append(node)
                    self.opened = position
                elif name == "define":
                    node = Define(name, args)
                else:
                    node = ComplexAttribute(name, args, source=text[start:position])
            top.children.append(node)
            add_node(node)
            add_offset(start)
        self.place()
        top = stack[-1]
        if top is not root:
            raise LibertyError(f"group {top.name} ({', '.join(top.args)}) is not closed", *top.pos)
        if not root.children:
            raise self.error("no library group", self.token(position if position >= 0 else len(text))[2])
        return root.children[0]

    def semicolon(self, offset: int) -> int:
        """Past an optional ';' after `offset`."""
        token = self.token(offset)
        return token[3] if token[0] == ";" else offset

    def statement(self, offset: int) -> int:
        """One statement by the token reader; the offset after it, or -1 at the end of the text."""
        stack, root = self.stack, self.root
        first = self.token(offset)
        kind, name, start, end = first
        if kind == "word":
            if stack[-1] is root and self.closed is not None:
                line = self.position(start)[1]
                raise self.error(
                    f"'}}' ends the {root.children[0].name} group but {name} follows on line {line}", self.closed
                )
            following = self.token(end)
            if following[0] == ":":
                value = self.token(following[3])
                if value[0] not in _VALUE:
                    raise self.unexpected(value, f"a value for {name}")
                texts, end = [value[1]], value[3]
                after = self.token(end)
                while after[0] in _VALUE and self.same_line(end, after[2]):
                    texts.append(after[1])
                    end = after[3]
                    after = self.token(end)
                node = Attribute(name, " ".join(texts))
            elif following[0] == "(":
                args, end = self.arguments(following[3])
                brace = self.token(end)
                if brace[0] == "{":
                    group = Group(name, args, [])
                    stack[-1].children.append(group)
                    self.nodes.append(group)
                    self.offsets.append(start)
                    stack.append(group)
                    self.opened = brace[3]
                    return brace[3]
                if name == "include_file":
                    raise self.error("include_file is not supported", start)
                if name == "define":
                    node = Define(name, args)
                else:
                    node = ComplexAttribute(name, args, source=self.text[start:end])
            else:
                raise self.unexpected(following, f"':' or '(' after {name}")
            if stack[-1] is root:
                raise self.error(f"expected a library group, found attribute {name}", start)
            stack[-1].children.append(node)
            self.nodes.append(node)
            self.offsets.append(start)
            return self.semicolon(end)
        if kind == "}":
            if stack[-1] is root:
                raise self.error("'}' without a matching '{'", start)
            stack.pop()
            if stack[-1] is root:
                self.closed = start
            return self.semicolon(end)
        if kind == "end":
            return -1
        # OpenSTA reads any number of ';' after a statement, but none first in a group or the file
        if kind == ";" and self.opened is not None and self.token(self.opened)[2] != start:
            return end
        raise self.unexpected(first, "an attribute or group name")

    def place(self) -> None:
        """Set file, line and column of each node; offsets ascend."""
        text, filename = self.text, self.filename
        count, rfind = text.count, text.rfind
        line, previous = 1, 0
        for node, offset in zip(self.nodes, self.offsets):
            line += count("\n", previous, offset)
            previous = offset
            node.pos = (filename, line, offset - rfind("\n", 0, offset))

    def same_line(self, end: int, start: int) -> bool:
        return "\n" not in _CONTINUATION.sub("", self.text[end:start])

    def arguments(self, offset: int) -> tuple[list[str], int]:
        """Comma separated arguments up to and past the closing ')'."""
        args: list[str] = []
        token = self.token(offset)
        if token[0] == ")":
            return args, token[3]
        while True:
            if token[0] not in _VALUE:
                raise self.unexpected(token, "an argument")
            texts = [token[1]]
            quoted = token[0] == "string"
            token = self.token(token[3])
            while token[0] in _VALUE:
                # words may run together, but OpenSTA reads a string beside a value as two values
                if quoted:
                    raise self.unexpected(token, "',' or ')' after a string")
                if token[0] == "string":
                    raise self.unexpected(token, "',' before a string")
                texts.append(token[1])
                token = self.token(token[3])
            args.append(" ".join(texts))
            if token[0] == ")":
                return args, token[3]
            if token[0] != ",":
                raise self.unexpected(token, "',' or ')'")
            token = self.token(token[3])
