from pathlib import Path

import numpy as np
import pytest

from trawlib.liberty import (
    Attribute,
    ComplexAttribute,
    Define,
    Group,
    LibertyError,
    parse_file,
    parse_text,
    unquote,
)

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def small():
    return parse_file(CASES / "small.lib")


def test_top_group(small):
    assert small.name == "library"
    assert small.args == ["small"]
    assert [cell.args for cell in small.groups("cell")] == [["small_inv_1"], ["small_latch_1"]]


def test_comments_are_dropped(small):
    names = [child.name for child in small.children[:4]]
    assert names == ["delay_model", "time_unit", "capacitive_load_unit", "nom_voltage"]


def test_simple_values_kept_as_written(small):
    assert small.attribute("delay_model") == "table_lookup"
    assert small.attribute("time_unit") == '"1ns"'
    assert small.attribute("default_max_transition") == "2.5074e+00"
    latch = small.find("cell", "small_latch_1")
    assert latch.attribute("area") == "16.33"
    assert latch.attribute("reset_level") == "1'b0"
    inverter = small.find("cell", "small_inv_1")
    assert inverter.attribute("cell_leakage_power") == "1.27008e-03"
    assert inverter.find("pin", "Y").attribute("function") == '"!(A)"'


def test_missing_semicolon(small):
    assert small.attribute("corner_tag") == "typ"
    assert small.attribute("default_max_transition") == "2.5074e+00"


def test_expressions(small):
    voltage = small.find("input_voltage", "cmos")
    assert voltage.attribute("vil") == "0.3 * VDD"
    assert voltage.attribute("vih") == "0.7*VDD"
    assert voltage.attribute("vimin") == "-0.5"
    assert voltage.attribute("vimax") == "VDD + 0.5"


def test_complex_attributes(small):
    assert small.complex_attribute("capacitive_load_unit").values == ["1", "pf"]
    selection = small.find("wire_load_selection", "routing")
    assert selection.complex_attribute("wire_load_from_area").values == ["635040", "1.27008e+06", "200k"]


def test_defines(small):
    defines = [child for child in small.children if isinstance(child, Define)]
    assert [(d.attribute_name, d.group_name, d.value_type) for d in defines] == [
        ("drive_note", "cell", "string"),
        ("reset_level", "cell", "string"),
        ("corner_tag", "library", "string"),
    ]
    assert defines[0] != ComplexAttribute("define", ["drive_note", "cell", "string"])


def test_group_args(small):
    inverter = small.find("cell", "small_inv_1")
    assert inverter.groups("leakage_power")[0].args == []
    latch = small.find("cell", "small_latch_1")
    assert latch.groups("latch")[0].args == ["IQ", "IQN"]
    assert latch.groups("statetable")[0].args == ['"D GATE"', '"IQ"']
    assert latch.find("bus", "Q").groups("pin")[0].args == ["Q[1:0]"]


def test_multi_line_string(small):
    table = small.find("cell", "small_latch_1").groups("statetable")[0].attribute("table")
    assert table.startswith('"L H : - : L ,\\\n')
    assert table.count("\n") == 2
    assert " ".join(unquote(table).split()) == "L H : - : L , H H : - : H , - L : - : N"


def test_tables(small):
    cell_rise = small.find("cell", "small_inv_1").find("pin", "Y").groups("timing")[0].groups("cell_rise")[0]
    assert cell_rise.args == ["delay_2x3"]
    np.testing.assert_array_equal(cell_rise.table("index_1"), [0.01, 0.1])
    np.testing.assert_array_equal(cell_rise.table("index_2"), [0.001, 0.01, 0.1])
    np.testing.assert_array_equal(cell_rise.table(), [[0.015, 0.032, 0.21], [0.041, 0.058, 0.24]])


def test_positions(small):
    inverter = small.find("cell", "small_inv_1")
    assert inverter.pos == (str(CASES / "small.lib"), 30, 3)
    assert inverter.children[0].pos == (str(CASES / "small.lib"), 31, 5)
    area = small.find("wire_load_selection", "routing").children[0]
    assert area.pos[1:] == (27, 5)


def test_parse_text_forms():
    tree = parse_text('library(x){a:1;b:"two";c(3,4);d(){}}')
    assert tree == Group(
        "library",
        ["x"],
        [Attribute("a", "1"), Attribute("b", '"two"'), ComplexAttribute("c", ["3", "4"]), Group("d")],
    )


def test_escaped_quote_in_string():
    tree = parse_text('library (x) { a : "say \\"hi\\"" ; }')
    assert tree.attribute("a") == '"say \\"hi\\""'
    assert unquote(tree.attribute("a")) == 'say "hi"'


def test_continuation_between_tokens():
    tree = parse_text("library (x) {\n  a : \\\n    1.5;\n  b (1, \\  \n 2);\n}\n")
    assert tree.attribute("a") == "1.5"
    assert tree.complex_attribute("b").values == ["1", "2"]


def test_crlf_line_ends():
    tree = parse_text('library (x) {\r\n  a : 1;\r\n  b : "2"\r\n}\r\n')
    assert tree.children == [Attribute("a", "1"), Attribute("b", '"2"')]
    assert tree.children[1].pos == ("<text>", 3, 3)


def test_error_format():
    with pytest.raises(LibertyError) as caught:
        parse_text("library (x) {\n  a : ;\n}\n", filename="x.lib")
    error = caught.value
    assert (error.file, error.line, error.column) == ("x.lib", 2, 7)
    assert str(error) == "x.lib:2:7: expected a value for a, found ';'"


def test_include_file_refused():
    with pytest.raises(LibertyError, match="include_file") as caught:
        parse_text("library (x) {\n  include_file (other.lib);\n}\n")
    assert (caught.value.line, caught.value.column) == (2, 3)


@pytest.mark.parametrize(
    "name, line, column, message",
    [
        ("unterminated_group.lib", 5, 3, "group cell (b) is not closed"),
        ("stray_brace.lib", 8, 3, "'}' ends the library group but cell follows on line 9"),
        ("unterminated_string.lib", 5, 18, "unterminated string"),
        ("unterminated_comment.lib", 3, 5, "unterminated comment"),
        ("missing_value.lib", 3, 12, "expected a value for area, found ';'"),
    ],
)
def test_garbled_files(name, line, column, message):
    with pytest.raises(LibertyError) as caught:
        parse_file(CASES / name)
    error = caught.value
    assert (error.file, error.line, error.column, error.message) == (str(CASES / name), line, column, message)


@pytest.mark.parametrize(
    "text, line, column",
    [
        ("", 1, 1),
        ("/* only a comment */\n", 2, 1),
        ("library (x) {\n}\n}\n", 3, 1),
        ("a : 1;\n", 1, 1),
        ("library (x) {\n  a 1;\n}\n", 2, 5),
        ("library (x) {\n  a (1 2, ) ;\n}\n", 2, 11),
        ("library (x) {\n  a (1 : 2);\n}\n", 2, 8),
        ("library (x) {\n  a (1, 2\n", 3, 1),
        ("library (x) {\n  ;\n}\n", 2, 3),
        ("library (x) {\n  a : 1; \\ b : 2;\n}\n", 2, 10),
        ('library (x) {\n  "a" : 1;\n}\n', 2, 3),
    ],
)
def test_syntax_errors(text, line, column):
    with pytest.raises(LibertyError) as caught:
        parse_text(text)
    assert (caught.value.line, caught.value.column) == (line, column)


def test_plain_and_decorated_statements_give_the_same_tree():
    # the plain form takes the statement pattern, the decorated one the token reader
    plain = parse_text(
        'library (x) {\n  a : 1;\n  b (1, 2);\n  c ("p, q", "r");\n  g (n) {\n    d : "s";\n  }\n}\n'
    )
    decorated = parse_text(
        "library (x) { /* c */\n  a /* c */ : 1 ;\n  b ( 1 , \\\n 2 ) ;\n  c (\"p, q\", // c\n \"r\") ;\n"
        '  g (n) /* c */ {\n    d : \\\n "s" /* c */ ;\n  } ;\n}\n'
    )
    assert plain == decorated
    assert [child.pos[1:] for child in plain.children] == [(2, 3), (3, 3), (4, 3), (5, 3)]
    assert [child.pos[1:] for child in decorated.children] == [(2, 3), (3, 3), (5, 3), (7, 3)]


def test_bundle_and_bus_groups():
    tree = parse_text(
        "library (x) {\n  type (bus4) { base_type : array; bit_from : 3; bit_to : 0; }\n"
        "  cell (c) {\n    bundle (D) {\n      members (D0, D1);\n      direction : input;\n"
        "      pin (D0) { capacitance : 0.001; }\n    }\n"
        "    bus (Q) {\n      bus_type : bus4;\n      pin (Q[3:0]) { direction : output; }\n      pin (Q[2]) { }\n    }\n"
        "  }\n}\n"
    )
    cell = tree.find("cell", "c")
    bundle = cell.find("bundle", "D")
    assert bundle.complex_attribute("members").values == ["D0", "D1"]
    assert bundle.find("pin", "D0").attribute("capacitance") == "0.001"
    assert [pin.args for pin in cell.find("bus", "Q").groups("pin")] == [["Q[3:0]"], ["Q[2]"]]
    assert tree.find("type", "bus4").attribute("bit_from") == "3"


@pytest.mark.parametrize(
    "name, column, message",
    [
        ("byte_before_name.lib", 1, "byte 0xdd outside a string or comment"),
        ("bytes_before_string.lib", 16, "byte 0xe3 outside a string or comment"),
    ],
)
def test_bytes_outside_strings_are_refused(name, column, message):
    path = CASES / "bytes" / name
    with pytest.raises(LibertyError) as caught:
        parse_file(path)
    assert (caught.value.file, caught.value.line, caught.value.column) == (str(path), 17, column)
    assert caught.value.message == message


@pytest.mark.parametrize(
    "character, message",
    [
        ("\x00", "control character 0x00"),
        ("\x0c", "control character 0x0c"),
        ("\x1f", "control character 0x1f"),
        ("\x7f", "control character 0x7f"),
        ("\x80", "character U+0080"),
        ("\u00e9", "character U+00E9"),
        ("\u00a0", "character U+00A0"),
        ("\udc80", "byte 0x80"),
        ("\udcff", "byte 0xff"),
    ],
)
@pytest.mark.parametrize("place", ["before a name", "in a name", "before a value", "in a group argument"])
def test_characters_outside_printable_ascii_are_refused(character, message, place):
    text = {
        "before a name": "library (x) {\n  a : 1;\n  {c}b : 2;\n}\n",
        "in a name": "library (x) {\n  a : 1;\n  b{c} : 2;\n}\n",
        "before a value": "library (x) {\n  a : 1;\n  b : {c}2;\n}\n",
        "in a group argument": "library (x) {\n  a : 1;\n  g (n{c}) {\n  }\n}\n",
    }[place].replace("{c}", character)
    with pytest.raises(LibertyError) as caught:
        parse_text(text, "x.lib")
    assert caught.value.line == 3
    assert caught.value.column == text.split("\n")[2].index(character) + 1
    assert caught.value.message == f"{message} outside a string or comment"


def test_printable_ascii_space_and_tab_are_read():
    # the edges of the allowed set: space, tab, '!' and '~'
    tree = parse_text("library (x) {\n\ta : !~;\n  b : 1;\n}\n")
    assert tree.children == [Attribute("a", "!~"), Attribute("b", "1")]


@pytest.mark.parametrize("character", ["\x01", "\x0c", "\x7f", "\u00e9", "\udcdd"])
def test_any_character_is_kept_inside_strings_and_comments(character):
    text = f'library (x) {{\n  a : "p{character}q";\n  /* {character} */ b : 2; // {character}\n}}\n'
    tree = parse_text(text)
    assert tree.children == [Attribute("a", f'"p{character}q"'), Attribute("b", "2")]
