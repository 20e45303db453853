import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from conftest import trawlib
from trawlib.checks import unseen
from trawlib.liberty import LibertyError, parse_file, round_trip, write_text
from trawlib.liberty.edit import EditError, merge, scale
from trawlib.power.model import PowerError, PowerLibrary

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "reader"
READ_SCRIPT = ROOT / "sta" / "read_liberty.tcl"
LARGEST = 1.7976931348623157e308


def fall_constraint(library):
    cell = library.find("cell", "reader_ram_16x8")
    timing = cell.find("bus", "din").find("pin", "din[7:0]").groups("timing")[0]
    return timing.groups("fall_constraint")[0]


# numbers of tables

NOT_FINITE = {
    "constraint_1e999.lib": "1e999",
    "constraint_nan.lib": "nan",
    "constraint_inf.lib": "inf",
    "constraint_minus_inf.lib": "-inf",
    "constraint_overflow.lib": "1.8e308",
    "constraint_negative_overflow.lib": "-1.8e308",
}


@pytest.mark.parametrize("name", NOT_FINITE)
def test_scale_refuses_a_table_number_that_is_not_finite_and_writes_nothing(tmp_path, name):
    path = CASES / name
    output = tmp_path / "scaled.lib"
    run = trawlib("scale", path, "--cell", "reader_ram_16x8", "--group", "timing", "--factor", "1.25", "-o", output)
    assert run.returncode == 1
    assert run.stderr == f"error: {path}:42:28: values: expected a finite number, found '{NOT_FINITE[name]}'\n"
    assert not output.exists()


@pytest.mark.parametrize("name", NOT_FINITE)
def test_table_reading_names_the_number_that_is_not_finite(name):
    path = CASES / name
    with pytest.raises(LibertyError) as caught:
        fall_constraint(parse_file(path)).table()
    assert isinstance(caught.value, ValueError)
    assert (caught.value.file, caught.value.line, caught.value.column) == (str(path), 42, 28)


def test_table_reading_names_the_number_of_an_index():
    path = CASES / "index_nan.lib"
    cell = parse_file(path).find("cell", "reader_ram_16x8")
    rise = cell.find("bus", "din").find("pin", "din[7:0]").groups("timing")[0].groups("rise_constraint")[0]
    with pytest.raises(LibertyError) as caught:
        rise.table("index_1")
    assert str(caught.value) == f"{path}:36:29: index_1: expected a finite number, found 'nan'"


def test_table_reading_names_a_number_on_the_second_line_of_a_row_after_a_comment():
    # the comment holds the same row, and the row runs on after a line continuation inside its string
    path = CASES / "table_comment_and_continuations.lib"
    timing = parse_file(path).find("cell", "reader_inv_1").find("pin", "Y").groups("timing")[0]
    with pytest.raises(LibertyError) as caught:
        timing.groups("cell_rise")[0].table()
    assert str(caught.value) == f"{path}:29:20: values: expected a finite number, found 'nan'"


def test_largest_doubles_are_read_and_scaled_down():
    path = CASES / "constraint_largest.lib"
    library = parse_file(path)
    values = fall_constraint(library).table()
    assert values[1, 1] == LARGEST and values[2, 1] == -LARGEST

    halved = fall_constraint(scale(library, ["reader_ram_16x8"], "timing", 0.5)).table()
    np.testing.assert_allclose(halved, values / 2, rtol=1e-9)


@pytest.mark.parametrize("factor, written", [(1.25, "inf"), (1.0, "1.797693135e+308")])
def test_scale_refuses_a_product_whose_text_is_not_finite(factor, written):
    # ten digits round the largest double up, so even a factor of 1 writes a number past it
    path = CASES / "constraint_largest.lib"
    message = (
        f"{path}:42:28: values: 1.7976931348623157e308 times {factor!r} is written {written}, "
        "which is not a finite number"
    )
    with pytest.raises(EditError) as caught:
        scale(parse_file(path), ["reader_ram_16x8"], "timing", factor)
    assert str(caught.value) == message


def test_scale_refuses_a_leakage_value_that_is_not_finite(tmp_path):
    # a simple attribute keeps no statement text, so the place of the attribute is named
    path = CASES / "leakage_inf.lib"
    output = tmp_path / "scaled.lib"
    run = trawlib("scale", path, "--cell", "reader_ram_16x8", "--group", "leakage_power", "--factor", "2", "-o", output)
    assert run.returncode == 1
    assert run.stderr == f"error: {path}:23:7: value: expected a finite number, found 'inf'\n"
    assert not output.exists()


def test_unseen_check_names_the_number_of_a_power_table():
    path = CASES / "power_nan.lib"
    with pytest.raises(unseen.UnseenError) as caught:
        unseen.read_tables(parse_file(path), "reader_inv_1")
    assert str(caught.value).endswith(f": {path}:51:43: values: expected a finite number, found 'nan'")


def test_power_model_names_the_number_that_is_not_finite():
    path = CASES / "power_nan.lib"
    with pytest.raises(ValueError, match=rf"{re.escape(str(path))}:51:43: "):
        PowerLibrary(parse_file(path)).cell("reader_inv_1")


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_merge_does_not_take_two_numbers_past_the_largest_double_as_equal(order):
    first, second = (parse_file(CASES / f"nom_voltage_{number}e999.lib") for number in order)
    with pytest.raises(EditError) as caught:
        merge([first, second])
    assert f"nom_voltage: {order[0]}e999 in {CASES}/nom_voltage_{order[0]}e999.lib, " in str(caught.value)
    assert f"{order[1]}e999 in {CASES}/nom_voltage_{order[1]}e999.lib" in str(caught.value)


# a string beside another value without a comma

JOINED = {
    "string_then_value.lib": (27, 25, "expected ',' or ')' after a string, found '3'"),
    "string_then_string.lib": (27, 32, "expected ',' or ')' after a string, found '\"0.03, 0.04\"'"),
    "string_continued_then_string.lib": (28, 19, "expected ',' or ')' after a string, found '\"0.03, 0.04\"'"),
    "value_then_string.lib": (27, 23, "expected ',' before a string, found '\"0.01, 0.02\"'"),
}


@pytest.mark.parametrize("name", JOINED)
def test_a_string_beside_a_value_without_a_comma_is_refused(name):
    line, column, message = JOINED[name]
    with pytest.raises(LibertyError) as caught:
        parse_file(CASES / name)
    assert str(caught.value) == f"{CASES / name}:{line}:{column}: {message}"


def test_roundtrip_command_refuses_a_string_and_a_number_without_a_comma():
    path = CASES / "string_then_value.lib"
    run = trawlib("roundtrip", path)
    assert run.returncode == 1
    assert run.stderr == f"error: {path}:27:25: expected ',' or ')' after a string, found '3'\n"


def test_a_string_a_comma_and_numbers_read_as_three_values():
    library = parse_file(CASES / "string_comma_value.lib")
    timing = library.find("cell", "reader_inv_1").find("pin", "Y").groups("timing")[0]
    assert timing.groups("cell_rise")[0].complex_attribute("values").values == ['"1, 2"', "3", "4"]


# a lone semicolon

# OpenSTA 3.1.0 reads these without a message
READ = [
    "semicolon_after_group.lib",
    "semicolon_after_group_next_line.lib",
    "semicolon_after_library.lib",
    "semicolon_after_library_next_line.lib",
    "semicolon_after_missing_semicolon.lib",
    "semicolon_around_comment.lib",
    "semicolon_before_close.lib",
    "semicolon_before_timing_type.lib",
    "semicolon_between_attributes.lib",
    "semicolon_between_groups.lib",
    "semicolon_double_after_attribute.lib",
    "semicolon_double_after_complex.lib",
    "semicolon_double_after_define.lib",
    "semicolon_double_after_table.lib",
    "semicolon_library_level.lib",
    "semicolon_two_lines.lib",
]

# and refuses these with a syntax error on the line given
REFUSED = {
    "semicolon_after_library_open.lib": (2, 28),
    "semicolon_after_open_brace.lib": (16, 14),
    "semicolon_first_after_comment.lib": (16, 37),
    "semicolon_first_in_group.lib": (17, 7),
    "semicolon_in_empty_group.lib": (13, 31),
    "semicolon_start_of_file.lib": (2, 1),
}


def test_every_semicolon_case_is_listed():
    assert sorted(path.name for path in CASES.glob("semicolon_*.lib")) == sorted(READ + list(REFUSED))


@pytest.mark.parametrize("name", READ)
def test_a_lone_semicolon_after_a_statement_is_read(name):
    tree, found = round_trip(CASES / name)
    assert found is None
    assert write_text(tree) == write_text(parse_file(CASES / "inverter.lib"))


def test_roundtrip_command_reads_a_lone_semicolon_before_timing_type():
    path = CASES / "semicolon_before_timing_type.lib"
    run = trawlib("roundtrip", path)
    assert (run.returncode, run.stdout, run.stderr) == (0, f"{path}: round trip equal, 1 cells\n", "")


@pytest.mark.parametrize("name", REFUSED)
def test_a_lone_semicolon_first_in_a_group_or_the_file_is_refused(name):
    line, column = REFUSED[name]
    with pytest.raises(LibertyError) as caught:
        parse_file(CASES / name)
    assert str(caught.value) == f"{CASES / name}:{line}:{column}: expected an attribute or group name, found ';'"


def opensta_read(path):
    run = subprocess.run(
        ["sta", "-no_init", "-no_splash", "-exit", str(READ_SCRIPT)],
        env=dict(os.environ, TRAWLIB_LIBERTY=str(path)), capture_output=True, text=True,
    )
    return run.returncode, [line.strip() for line in (run.stdout + run.stderr).splitlines() if line.strip()]


def test_opensta_reads_and_refuses_the_same_semicolon_cases():
    assert shutil.which("sta") is not None, "sta is not on PATH"
    assert opensta_read(CASES / "inverter.lib") == (0, ["read 1 cells"])
    for name in READ:
        assert opensta_read(CASES / name) == (0, ["read 1 cells"]), name
    for name, (line, _) in REFUSED.items():
        status, lines = opensta_read(CASES / name)
        assert status == 1 and lines[-1].endswith(f"{name} line {line}, syntax error"), (name, lines)
