from __future__ import annotations

import os
import tempfile
from pathlib import Path

from .tree import Attribute, ComplexAttribute, Group

_INDENT = "  "


def write_text(group: Group, header_comment: str | None = None) -> str:
    """Liberty text for `group`, two spaces per level, one table row per line."""
    lines: list[str] = []
    if header_comment is not None:
        if "*/" in header_comment:
            raise ValueError("the header comment may not contain '*/'")
        lines.append("/*")
        lines.extend(f"  {line}".rstrip() for line in header_comment.splitlines())
        lines.append("*/")
        lines.append("")
    _write_group(group, 0, lines)
    lines.append("")
    return "\n".join(lines)


def _write_group(group: Group, level: int, lines: list[str]) -> None:
    indent = _INDENT * level
    inner = indent + _INDENT
    lines.append(f"{indent}{group.name} ({', '.join(group.args)}) {{")
    for child in group.children:
        if isinstance(child, Attribute):
            lines.append(f"{inner}{child.name} : {child.value};")
        elif isinstance(child, Group):
            _write_group(child, level + 1, lines)
        elif isinstance(child, ComplexAttribute):
            if child.name == "values" and child.values:
                lines.append(f"{inner}values ( \\")
                row_indent = inner + _INDENT
                lines.extend(f"{row_indent}{row}, \\" for row in child.values[:-1])
                lines.append(f"{row_indent}{child.values[-1]} \\")
                lines.append(f"{inner});")
            else:
                lines.append(f"{inner}{child.name} ({', '.join(child.values)});")
        else:
            raise TypeError(f"not a Liberty node in {group.name}: {child!r}")
    lines.append(f"{indent}}}")


def write_file(group: Group, path: str | os.PathLike, header_comment: str | None = None) -> None:
    """Write `group` to `path` through a temporary file beside it, so no partial file is left."""
    path = Path(path)
    text = write_text(group, header_comment)
    descriptor, temporary = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(descriptor, "w", encoding="utf-8", errors="surrogateescape", newline="") as stream:
            stream.write(text)
            stream.flush()
            os.fsync(stream.fileno())
        mode = path.stat().st_mode & 0o7777 if path.exists() else 0o644
        os.chmod(temporary, mode)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise
