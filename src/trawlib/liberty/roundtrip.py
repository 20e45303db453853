from __future__ import annotations

import os

from .parser import parse_file, parse_text
from .tree import Group, difference
from .writer import write_text


def round_trip(path: str | os.PathLike) -> tuple[Group, str | None]:
    """Parse, write and parse again: the tree and the first difference, or None when equal.

    A file that does not parse raises LibertyError.
    """
    first = parse_file(path)
    text = write_text(first)
    second = parse_text(text, filename=f"{os.fspath(path)} (written)")
    found = difference(first, second)
    if found is None and write_text(second) != text:
        found = "a second write differs from the first"
    return first, found
