import numpy as np
import pytest

from trawlib.liberty import Attribute, ComplexAttribute, Define, Group, parse_text, quote, unquote


def inverter():
    cell = Group("cell", ["sg13g2_inv_1"])
    cell.add(Attribute("area", "5.4432"))
    pin = cell.add(Group("pin", ["Y"]))
    pin.add(Attribute("function", '"!(A)"'))
    return cell


def test_equality_ignores_positions():
    assert Attribute("area", "1", ("a.lib", 1, 1)) == Attribute("area", "1", ("b.lib", 9, 4))
    assert Group("cell", ["x"], [], ("a.lib", 3, 3)) == Group("cell", ["x"])
    assert ComplexAttribute("c", ["1"], ("a.lib", 2, 2)) == ComplexAttribute("c", ["1"])


def test_equality_compares_content_in_order():
    assert inverter() == inverter()
    assert Attribute("area", "1") != Attribute("area", "1.0")
    changed = inverter()
    changed.groups("pin")[0].children[0].value = '"A"'
    assert changed != inverter()
    swapped = inverter()
    swapped.children.reverse()
    assert swapped != inverter()
    assert Group("cell", ["x"]) != Group("cell", ["y"])


def test_define_is_distinct():
    define = Define.declare("drive_note", "cell", "string")
    assert define == Define("define", ["drive_note", "cell", "string"])
    assert define != ComplexAttribute("define", ["drive_note", "cell", "string"])
    assert (define.attribute_name, define.group_name, define.value_type) == ("drive_note", "cell", "string")


def test_queries():
    library = parse_text(
        'library (x) {\n  wire_load ("Zero") { area : 0; }\n  cell (a) { area : 1; c (2); }\n  cell (b) { }\n}\n'
    )
    assert [group.args for group in library.groups()] == [['"Zero"'], ["a"], ["b"]]
    assert [group.args for group in library.groups("cell")] == [["a"], ["b"]]
    assert library.find("wire_load", "Zero").attribute("area") == "0"
    assert library.find("wire_load", '"Zero"') is library.groups()[0]
    assert library.find("cell", "c") is None
    cell = library.find("cell", "a")
    assert cell.attribute("area") == "1"
    assert cell.attribute("c") is None
    assert cell.complex_attribute("c").values == ["2"]
    assert library.complex_attribute("c") is None


def test_set_replaces_or_inserts():
    cell = inverter()
    replaced = cell.set("area", 6.0)
    assert replaced is cell.children[0]
    assert cell.attribute("area") == "6.0"
    cell.set("dont_use", True)
    cell.set("cell_footprint", quote("inv"))
    assert [child.name for child in cell.children] == ["area", "dont_use", "cell_footprint", "pin"]
    assert cell.attribute("dont_use") == "true"
    assert cell.attribute("cell_footprint") == '"inv"'
    empty = Group("pin", ["A"])
    empty.set("capacitance", 0.0029)
    assert empty.children == [Attribute("capacitance", "0.0029")]


def test_build_library():
    library = Group("library", ["trawlib_test"])
    library.add(Attribute("delay_model", "table_lookup"))
    library.add(ComplexAttribute("capacitive_load_unit", ["1", "pf"]))
    library.add(inverter())
    text = (
        "library (trawlib_test) { delay_model : table_lookup; capacitive_load_unit (1, pf);"
        ' cell (sg13g2_inv_1) { area : 5.4432; pin (Y) { function : "!(A)"; } } }'
    )
    assert library == parse_text(text)


@pytest.mark.parametrize(
    "written, meant",
    [
        ('"!(A)"', "!(A)"),
        ("table_lookup", "table_lookup"),
        ('"a \\"b\\" \\\\ c"', 'a "b" \\ c'),
        ('"one,\\\ntwo"', "one,two"),
        ('""', ""),
        ('"', '"'),
    ],
)
def test_unquote(written, meant):
    assert unquote(written) == meant


def test_quote_round_trip():
    text = 'a "b" \\ c'
    assert unquote(quote(text)) == text
    assert parse_text(f"library (x) {{ a : {quote(text)}; }}").attribute("a") == quote(text)


def test_table_shapes():
    group = parse_text(
        'library (x) { t () { index_1 ("1, 2, 4"); values ("1, 3, 8"); }'
        ' u () { index_1 ("1"); index_2 ("1, 2"); values ("5, 6"); }'
        ' v () { values ("1, 2", "3, 4", "5, 6"); } }'
    )
    one, row, square = group.groups()
    np.testing.assert_array_equal(one.table("index_1"), [1, 2, 4])
    assert one.table().shape == (3,)
    assert row.table().shape == (1, 2)
    np.testing.assert_array_equal(square.table(), [[1, 2], [3, 4], [5, 6]])


def test_table_errors():
    group = parse_text('library (x) {\n  t () {\n    values ("1, x");\n    index_1 ("1", "2, 3");\n  }\n}\n')
    table = group.groups("t")[0]
    with pytest.raises(ValueError, match=r"^<text>:3:17: values: expected a finite number, found 'x'$"):
        table.table()
    with pytest.raises(ValueError, match=r"^<text>:4:19: index_1: row 2 has 2 numbers, row 1 has 1$"):
        table.table("index_1")
    with pytest.raises(KeyError, match="index_2"):
        table.table("index_2")


def test_table_built_in_code_names_no_place():
    group = Group("t", [], [ComplexAttribute.from_array("values", [1.0, float("nan")])])
    with pytest.raises(ValueError, match=r"^\(no position\):0:0: values: expected a finite number, found 'nan'$"):
        group.table()


def test_from_array():
    square = ComplexAttribute.from_array("values", [[0.1, 0.25], [1.5e-7, 2]])
    assert square == ComplexAttribute("values", ['"0.1, 0.25"', '"1.5e-07, 2"'])
    row = ComplexAttribute.from_array("index_1", np.array([0.0186, 0.0966]))
    assert row.values == ['"0.0186, 0.0966"']
    with pytest.raises(ValueError):
        ComplexAttribute.from_array("values", np.zeros((2, 2, 2)))


def test_group_repr_is_short():
    assert repr(inverter()) == "Group('cell', ['sg13g2_inv_1'], <2 children>)"
