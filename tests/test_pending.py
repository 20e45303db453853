import ast
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
PENDING = ROOT / "signoff" / "pending"
ACCURACY = re.compile(r"^(accuracy:|\S*:reference|\S*:arcs)")
# an item of signoff's arcs check that signoff cannot serve, named alone, as .ci/run allows
TOOL_ITEM = re.compile(r"^[^ *]+:arcs:[^ *]+ +tool:")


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


def refused(line):
    return bool(ACCURACY.match(line)) and not TOOL_ITEM.match(line)


def test_no_pending_row_names_an_accuracy_check():
    assert [line for line in PENDING.read_text().splitlines() if refused(line)] == []


@pytest.mark.parametrize("line, refused_row", [
    ("sg13g2_slow:arcs:sg13g2_nor2b_2/ss/energy/A  tool: signoff starts each edge from DC", False),
    ("sg13g2_slow:arcs:sg13g2_nor2b_2/ss/energy/A  the energy misses", True),
    ("sg13g2_slow:arcs:*  tool: every item", True),
    ("sg13g2_slow:arcs:sg13g2_nor2b_2/*  tool: every item of a cell", True),
    ("sg13g2_slow:arcs  tool: the whole check", True),
    ("*:arcs:sg13g2_nor2b_2/ss/energy/A  tool: any library", True),
    ("sg13g2_slow:reference  tool: the kit median", True),
    ("accuracy:unseen  tool: the unseen points", True),
    ("sg13g2_slow:liberty:sg13g2_dfrbpq_1/ss/present  the cell is not characterised", False),
])
def test_only_a_named_arcs_item_of_a_tool_fault_may_stand(line, refused_row):
    assert refused(line) == refused_row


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
