from __future__ import annotations

import os
import re
from bisect import bisect_left

from .tree import Attribute, ComplexAttribute, Define, Group


class LibertyError(Exception):
    """A syntax error, shown as `FILE:LINE:COLUMN: message`."""

    def __init__(self, message: str, file: str, line: int, column: int):
        super().__init__(message, file, line, column)
        self.message = message
        self.file = file
        self.line = line
        self.column = column

    def __str__(self) -> str:
        return f"{self.file}:{self.line}:{self.column}: {self.message}"


# whitespace, comments and continuations are swallowed before each token;
# a word may hold a bus range such as A[9:0]
_TOKEN = re.compile(
    r"""
    (?: \s+ | /\*.*?\*/ | //[^\n]* | \\[ \t]*\r?\n )*
    (?:
        (?P<punct>[{}():;,])
      | (?P<word>(?:[^\s{}():;,"\\/\[]+|\[[^\s{}();,"\\\]]*\]|\[|/(?![/*]))+)
      | (?P<string>"[^"\\]*(?:\\.[^"\\]*)*")
      | (?P<end>\Z)
      | (?P<bad>/\*|.)
    )
    """,
    re.S | re.X,
)
_CONTINUATION = re.compile(r"\\[ \t]*\r?\n")
_BAD = {'"': "unterminated string", "/*": "unterminated comment", "\\": "stray backslash"}
_VALUE = {"word", "string"}


def parse_text(text: str, filename: str = "<text>") -> Group:
    """Parse Liberty text into its top group."""
    return _Parser(text, filename).parse()


def parse_file(path: str | os.PathLike) -> Group:
    with open(path, encoding="utf-8", errors="surrogateescape", newline="") as stream:
        text = stream.read()
    return parse_text(text, os.fspath(path))


class _Parser:
    def __init__(self, text: str, filename: str):
        self.text = text
        self.filename = filename
        self.newlines = [match.start() for match in re.finditer("\n", text)]
        self.kinds: list[str] = []
        self.texts: list[str] = []
        self.starts: list[int] = []
        for match in _TOKEN.finditer(text):
            kind = match.lastgroup
            token = match.group(kind)
            if kind == "bad":
                raise self.error(_BAD.get(token, f"unexpected character {token!r}"), match.start(kind))
            self.kinds.append(token if kind == "punct" else kind)
            self.texts.append(token)
            self.starts.append(match.start(kind))
            if kind == "end":
                break

    def position(self, offset: int) -> tuple[str, int, int]:
        line = bisect_left(self.newlines, offset)
        line_start = self.newlines[line - 1] + 1 if line else 0
        return (self.filename, line + 1, offset - line_start + 1)

    def error(self, message: str, offset: int) -> LibertyError:
        return LibertyError(message, *self.position(offset))

    def unexpected(self, index: int, expected: str) -> LibertyError:
        if self.kinds[index] == "end":
            found = "end of file"
        else:
            token = self.texts[index]
            found = repr(token if len(token) <= 24 else token[:20] + "...")
        return self.error(f"expected {expected}, found {found}", self.starts[index])

    def parse(self) -> Group:
        kinds, texts, starts = self.kinds, self.texts, self.starts
        root = Group("")
        stack = [root]
        closed = None
        index = 0
        while True:
            kind = kinds[index]
            if kind == "word":
                name, start = texts[index], starts[index]
                if len(stack) == 1 and closed is not None:
                    line = self.position(start)[1]
                    raise self.error(
                        f"'}}' ends the {root.children[0].name} group but {name} follows on line {line}",
                        starts[closed],
                    )
                kind = kinds[index + 1]
                if kind == ":":
                    value, index = self.value(index + 2, name)
                    node = Attribute(name, value, self.position(start))
                elif kind == "(":
                    args, index = self.arguments(index + 2)
                    if kinds[index] == "{":
                        group = Group(name, args, [], self.position(start))
                        stack[-1].children.append(group)
                        stack.append(group)
                        index += 1
                        continue
                    if name == "include_file":
                        raise self.error("include_file is not supported", start)
                    node_class = Define if name == "define" else ComplexAttribute
                    node = node_class(name, args, self.position(start))
                else:
                    raise self.unexpected(index + 1, f"':' or '(' after {name}")
                if len(stack) == 1:
                    raise self.error(f"expected a library group, found attribute {name}", start)
                if kinds[index] == ";":
                    index += 1
                stack[-1].children.append(node)
            elif kind == "}":
                if len(stack) == 1:
                    raise self.error("'}' without a matching '{'", starts[index])
                stack.pop()
                if len(stack) == 1:
                    closed = index
                index += 1
                if kinds[index] == ";":
                    index += 1
            elif kind == "end":
                break
            else:
                raise self.unexpected(index, "an attribute or group name")
        if len(stack) > 1:
            group = stack[-1]
            raise LibertyError(f"group {group.name} ({', '.join(group.args)}) is not closed", *group.pos)
        if not root.children:
            raise self.error("no library group", starts[index])
        return root.children[0]

    def value(self, index: int, name: str) -> tuple[str, int]:
        """One or more value tokens on the same line, from `index`."""
        kinds, texts = self.kinds, self.texts
        if kinds[index] not in _VALUE:
            raise self.unexpected(index, f"a value for {name}")
        first = index
        index += 1
        while kinds[index] in _VALUE and self.same_line(index - 1, index):
            index += 1
        if index - first == 1:
            return texts[first], index
        return " ".join(texts[first:index]), index

    def same_line(self, before: int, after: int) -> bool:
        gap = self.text[self.starts[before] + len(self.texts[before]) : self.starts[after]]
        return "\n" not in _CONTINUATION.sub("", gap)

    def arguments(self, index: int) -> tuple[list[str], int]:
        """Comma separated arguments up to and past the closing ')'."""
        kinds, texts = self.kinds, self.texts
        args: list[str] = []
        if kinds[index] == ")":
            return args, index + 1
        while True:
            if kinds[index] not in _VALUE:
                raise self.unexpected(index, "an argument")
            first = index
            index += 1
            while kinds[index] in _VALUE:
                index += 1
            args.append(texts[first] if index - first == 1 else " ".join(texts[first:index]))
            if kinds[index] == ")":
                return args, index + 1
            if kinds[index] != ",":
                raise self.unexpected(index, "',' or ')'")
            index += 1
