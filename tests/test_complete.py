from pathlib import Path

import pytest

from trawlib.checks.complete import CompletenessError, compare, expected_items, library_items, pending_rows
from trawlib.liberty import parse_file, parse_text, write_text

CASE = Path(__file__).parent / "cases" / "complete" / "nand2.lib"
CELLS = {"case_nand2_1": ("!(A*B)", ["A", "B"])}
INPUTS = {"case_nand2_1": ["A", "B"]}
FUNCTIONS = {"case_nand2_1": "!(A*B)"}


def problems(library, arc_rows=(), pending_cells=()):
    written = library_items(library, INPUTS, FUNCTIONS)
    return compare(expected_items(CELLS), written, list(arc_rows), list(pending_cells))


def without_hidden_of_b(library):
    pin = library.find("cell", "case_nand2_1").find("pin", "B")
    pin.children = [child for child in pin.children
                    if getattr(child, "name", "") != "internal_power" or child.attribute("when") != '"!A"']
    return library


def without_late_of_a(library, when=None):
    pin = library.find("cell", "case_nand2_1").find("pin", "A")
    pin.children = [child for child in pin.children
                    if getattr(child, "name", "") != "internal_power" or child.attribute("when") != when]
    return library


def test_whole_case_is_complete():
    assert problems(parse_file(CASE)) == []


def test_expected_items_of_a_nand2():
    items = expected_items(CELLS)
    assert "case_nand2_1/A/B/timing" in items
    assert "case_nand2_1/A/slowest/timing" in items
    assert "case_nand2_1/B/!A/hidden" in items
    assert "case_nand2_1/A/B/power" in items
    assert items["case_nand2_1/A/late"] == ("rise_power", "fall_power")
    assert items["case_nand2_1/A/B/late"] == ("rise_power", "fall_power")
    assert items["case_nand2_1/leakage"] == ("!A&!B", "!A&B", "A&!B", "A&B")
    assert len(items) == 2 + 2 * 7


def test_a_pin_that_moves_the_output_in_every_state_has_one_late_item():
    items = expected_items({"case_xor2_1": ("A^B", ["A", "B"])})
    assert "case_xor2_1/A/late" in items
    assert not [key for key in items if key.endswith("/late") and key.count("/") == 3]


def test_dropped_late_group_of_moving_states_fails_unless_listed():
    library = without_late_of_a(parse_file(CASE), '"B"')
    assert problems(library) == ["case_nand2_1/A/B/late is neither in the library nor on the pending list"]
    assert problems(library, arc_rows=["case_nand2_1/A/B/late"]) == []


def test_an_input_group_over_moving_and_still_states_fails():
    text = CASE.read_text().replace('when : "B";\n        rise_power (h) { values ("2"); }',
                                    'when : "B+!B";\n        rise_power (h) { values ("2"); }', 1)
    assert "B+!B" in text
    with pytest.raises(CompletenessError, match="move the output and in states that leave it still"):
        library_items(parse_text(text), INPUTS, FUNCTIONS)


def test_without_the_function_every_input_group_with_a_when_is_hidden_power():
    items = library_items(parse_file(CASE), INPUTS)
    assert "case_nand2_1/A/B/hidden" in items
    assert "case_nand2_1/A/B/late" not in items


def test_dropped_late_group_fails_unless_listed():
    library = without_late_of_a(parse_file(CASE))
    assert problems(library) == ["case_nand2_1/A/late is neither in the library nor on the pending list"]
    assert problems(library, arc_rows=["case_nand2_1/A/late"]) == []


def test_a_hidden_when_that_holds_in_no_state_fails():
    text = write_text(parse_file(CASE)).replace('when : "!A";', 'when : "A&!A";', 1)
    with pytest.raises(CompletenessError, match="holds in no state"):
        library_items(parse_text(text), INPUTS)


def test_dropped_hidden_group_fails_unless_listed():
    library = without_hidden_of_b(parse_file(CASE))
    assert problems(library) == ["case_nand2_1/B/!A/hidden is neither in the library nor on the pending list"]
    assert problems(library, arc_rows=["case_nand2_1/B/!A/hidden"]) == []
    assert problems(library, arc_rows=["case_nand2_1/B/*"]) == []


def test_stale_pending_row_fails():
    found = problems(parse_file(CASE), arc_rows=["case_nand2_1/A/B/power"])
    assert found == ["pending row arc:case_nand2_1/A/B/power matches nothing left out: remove it"]


def test_missing_table_counts_as_left_out():
    library = parse_file(CASE)
    power = library.find("cell", "case_nand2_1").find("pin", "Y").groups("internal_power")[0]
    power.children = [child for child in power.children if getattr(child, "name", "") != "fall_power"]
    assert problems(library) == ["case_nand2_1/A/B/power is neither in the library nor on the pending list"]


def test_pending_cell_covers_its_items_and_must_be_absent():
    library = parse_text("library (x) { }")
    assert problems(library, pending_cells=["case_nand2_1"]) == []
    assert problems(parse_file(CASE), pending_cells=["case_nand2_1"]) == ["case_nand2_1 is in the library but still pending"]


def test_unexpected_state_fails():
    text = write_text(parse_file(CASE)).replace('when : "B";', 'when : "!B";', 1)
    found = problems(parse_text(text))
    assert "case_nand2_1/A/!B/timing is written but not expected from the cell's function" in found


def test_group_written_twice_fails():
    library = parse_file(CASE)
    pin = library.find("cell", "case_nand2_1").find("pin", "B")
    pin.add(pin.groups("internal_power")[0])
    with pytest.raises(CompletenessError, match="twice"):
        library_items(library, INPUTS)


def test_when_naming_an_unknown_pin_fails():
    text = write_text(parse_file(CASE)).replace('when : "!A";', 'when : "!Q";', 1)
    with pytest.raises(CompletenessError, match="Q"):
        library_items(parse_text(text), INPUTS)


def test_pending_list_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text(
        "arc:*  placeholder\n"
        "arc:case_nand2_1/B/!A/hidden  did not settle after 3 doublings\n"
        "lib:liberty:case_nand2_1/tt/present  not characterised yet\n"
        "other:row  something else\n"
    )
    assert pending_rows(path, "lib") == (["case_nand2_1/B/!A/hidden"], ["case_nand2_1"])


def test_garbled_or_missing_pending_list_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("arc:case_nand2_1/B/!A/hidden\n")
    with pytest.raises(CompletenessError):
        pending_rows(path, "lib")
    with pytest.raises(CompletenessError):
        pending_rows(tmp_path / "absent", "lib")


# leakage

def leakage_groups(library):
    return library.find("cell", "case_nand2_1").groups("leakage_power")


def drop_leakage(library, keep_mean):
    cell = library.find("cell", "case_nand2_1")
    cell.children = [child for child in cell.children
                     if getattr(child, "name", "") != "leakage_power"
                     and (keep_mean or getattr(child, "name", "") != "cell_leakage_power")]
    return library


def test_missing_leakage_state_fails_unless_listed():
    library = parse_file(CASE)
    cell = library.find("cell", "case_nand2_1")
    cell.children.remove(leakage_groups(library)[1])
    assert problems(library) == ["case_nand2_1/leakage is neither in the library nor on the pending list"]
    assert problems(library, arc_rows=["case_nand2_1/leakage"]) == []


def test_cell_without_leakage_must_be_listed():
    library = drop_leakage(parse_file(CASE), keep_mean=False)
    assert problems(library) == ["case_nand2_1/leakage is neither in the library nor on the pending list"]
    assert problems(library, arc_rows=["case_nand2_1/leakage"]) == []
    assert problems(parse_file(CASE), arc_rows=["case_nand2_1/leakage"]) == [
        "pending row arc:case_nand2_1/leakage matches nothing left out: remove it"]


@pytest.mark.parametrize("when, message", [
    ("A", "does not name every input"),
    ("A|B", "is not one state"),
    ("!A&!B", "written twice"),
    ("A&!C", "does not name every input"),
])
def test_leakage_group_not_one_new_state_fails(when, message):
    library = parse_file(CASE)
    leakage_groups(library)[3].children[0].value = f'"{when}"'
    with pytest.raises(CompletenessError, match=message):
        library_items(library, INPUTS)


def test_leakage_groups_without_the_mean_fail():
    library = drop_leakage(parse_file(CASE), keep_mean=True)
    cell = library.find("cell", "case_nand2_1")
    cell.children = [child for child in cell.children if getattr(child, "name", "") != "cell_leakage_power"]
    cell.children.insert(0, leakage_groups(parse_file(CASE))[0])
    with pytest.raises(CompletenessError, match="leakage groups without cell_leakage_power"):
        library_items(library, INPUTS)
