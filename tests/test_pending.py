import ast
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
PENDING = ROOT / "signoff" / "pending"
ACCURACY = re.compile(r"^(accuracy:|\S*:reference|\S*:arcs)")


def pending_keys():
    return [line.split()[0] for line in PENDING.read_text().splitlines() if line.strip()]


def listed_misses():
    """The miss:NAME of every strict expected failure in the tests."""
    names = []
    for path in sorted((ROOT / "tests").glob("test_*.py")):
        tree = ast.parse(path.read_text())
        for node in ast.walk(tree):
            if isinstance(node, ast.Call) and getattr(node.func, "attr", "") == "xfail":
                keywords = {keyword.arg: keyword.value for keyword in node.keywords}
                reason = keywords.get("reason")
                strict = keywords.get("strict")
                assert isinstance(strict, ast.Constant) and strict.value is True, f"{path.name}: xfail must be strict"
                assert isinstance(reason, ast.Constant), f"{path.name}: xfail needs a literal reason"
                match = re.match(r"(miss:\S+)", reason.value)
                assert match, f"{path.name}: xfail reason must start with its miss:NAME row"
                names.append(match.group(1))
    return names


def test_every_pending_row_has_a_key_and_a_reason():
    for line in PENDING.read_text().splitlines():
        if line.strip():
            assert len(line.split(None, 1)) == 2, line


def test_no_pending_row_names_an_accuracy_check():
    assert [key for key in pending_keys() if ACCURACY.match(key)] == []


def test_every_listed_miss_has_its_row_and_every_row_its_test():
    marks = set(listed_misses())
    rows = {key for key in pending_keys() if key.startswith("miss:") and key != "miss:*"}
    assert marks - rows == set(), "strict expected failures without a pending row"
    assert rows - marks == set(), "miss: rows without a test"


def test_pending_reader_takes_keys_and_refuses_a_bare_key_or_a_missing_list(tmp_path):
    from trawlib.checks.pending import pending_keys

    rows = tmp_path / "pending"
    rows.write_text("arc:x/A  a reason\n\nmiss:outside:a.lib  another reason\n")
    assert pending_keys(rows, ValueError) == ["arc:x/A", "miss:outside:a.lib"]
    rows.write_text("arc:x/A  a reason\nmiss:outside:a.lib\n")
    with pytest.raises(ValueError, match=":2: a row needs a key and a reason"):
        pending_keys(rows, ValueError)
    with pytest.raises(ValueError, match="no pending list"):
        pending_keys(tmp_path / "absent", ValueError)
