import os
from pathlib import Path

import numpy as np
import pytest

from conftest import trawlib
from trawlib.liberty import Attribute, Group, LibertyError, difference, parse_file, parse_text, unquote
from trawlib.liberty.edit import EditError, header_conflicts, merge, remove, scale, set_attribute, subset

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
MERGE = CASES / "merge"
SMALL = CASES / "small.lib"
LIBRARY = ROOT / "lib" / "trawlib_sg13g2_typ_1p20V_25C.lib"


def cell_names(library):
    return [unquote(cell.args[0]) for cell in library.groups("cell")]


def header(library):
    return [child for child in library.children if not (isinstance(child, Group) and child.name == "cell")]


# subset

def test_subset_keeps_header_and_named_cells_in_file_order():
    library = parse_file(LIBRARY)
    part = subset(library, ["sg13g2_buf_8", "sg13g2_inv_1"])
    assert cell_names(part) == ["sg13g2_inv_1", "sg13g2_buf_8"]
    assert header(part) == header(library)
    assert part.find("cell", "sg13g2_buf_8") == library.find("cell", "sg13g2_buf_8")


def test_subset_of_an_unknown_cell_names_it():
    with pytest.raises(EditError, match="no cell nokit_inv_1"):
        subset(parse_file(LIBRARY), ["sg13g2_inv_1", "nokit_inv_1"])


# merge

def test_merge_of_two_subsets_gives_back_the_library():
    library = parse_file(LIBRARY)
    first = subset(library, ["sg13g2_a221oi_1", "sg13g2_nand3_1", "sg13g2_mux2_1"])
    second = subset(library, ["sg13g2_inv_1", "sg13g2_nor2b_2", "sg13g2_xnor2_1", "sg13g2_buf_8"])
    merged = merge([first, second])
    assert header(merged) == header(library)
    assert cell_names(merged) == [
        "sg13g2_nand3_1", "sg13g2_mux2_1", "sg13g2_a221oi_1",
        "sg13g2_inv_1", "sg13g2_nor2b_2", "sg13g2_xnor2_1", "sg13g2_buf_8",
    ]
    for name in cell_names(library):
        assert merged.find("cell", name) == library.find("cell", name)


def merge_error(case, order):
    inputs = [parse_file(MERGE / f"{case}_{letter}.lib") for letter in order]
    with pytest.raises(EditError) as caught:
        merge(inputs)
    return inputs, str(caught.value)


@pytest.mark.parametrize("order", ["ab", "ba"])
def test_merge_refuses_a_different_nom_voltage_and_names_both(order):
    inputs, message = merge_error("nom_voltage", order)
    first, second = (inputs[0].pos[0], inputs[1].pos[0])
    assert "nom_voltage" in message
    assert "1.2 in " in message and "1.08 in " in message
    assert first in message and second in message
    # only nom_voltage differs
    assert len(header_conflicts(*inputs)) == 1


@pytest.mark.parametrize(
    "name, edit, shown",
    [
        ("time_unit", lambda lib: lib.set("time_unit", '"1ps"'), '"1ps"'),
        ("slew_lower_threshold_pct_rise", lambda lib: lib.set("slew_lower_threshold_pct_rise", "10"), "10"),
        ("nom_process", lambda lib: lib.set("nom_process", "1.1"), "1.1"),
        ("nom_temperature", lambda lib: lib.set("nom_temperature", "125"), "125"),
        ("default_operating_conditions", lambda lib: lib.set("default_operating_conditions", "slow"), "slow"),
        ("default_max_transition", lambda lib: lib.set("default_max_transition", "1.5"), "1.5"),
        ("voltage_map (VDD)", lambda lib: _voltage(lib, "1.08"), "1.08"),
    ],
)
def test_merge_refuses_each_inherited_header_item(name, edit, shown):
    library = parse_file(LIBRARY)
    first = subset(library, ["sg13g2_nand3_1"])
    second = subset(library, ["sg13g2_inv_1"])
    second.children = [Attribute(c.name, c.value) if isinstance(c, Attribute) else c for c in second.children]
    edit(second)
    with pytest.raises(EditError) as caught:
        merge([first, second])
    assert name in str(caught.value) and shown in str(caught.value)


def _voltage(library, value):
    for child in library.children:
        if child.name == "voltage_map" and child.values[0] == "VDD":
            index = library.children.index(child)
            library.children[index] = type(child)("voltage_map", ["VDD", value])
            return


def test_merge_refuses_an_item_set_in_one_header_only():
    library = parse_file(LIBRARY)
    first, second = subset(library, ["sg13g2_nand3_1"]), subset(library, ["sg13g2_inv_1"])
    second.children = list(second.children)
    second.children.insert(0, Attribute("default_slope_rise", "0.1"))
    with pytest.raises(EditError, match=r"default_slope_rise: not set in .*, 0.1 in "):
        merge([first, second])


def test_merge_compares_numbers_as_numbers():
    a = parse_text("library (a) { nom_voltage : 1.2; cell (x) { area : 1; } }", "a.lib")
    b = parse_text("library (b) { nom_voltage : 1.20; cell (y) { area : 1; } }", "b.lib")
    assert cell_names(merge([a, b])) == ["x", "y"]


@pytest.mark.parametrize("order", ["ab", "ba"])
def test_merge_refuses_a_template_of_the_same_name_with_another_index(order):
    _, message = merge_error("tables", order)
    assert "lu_table_template (delay_2x2)" in message
    assert '"0.001, 0.01"' in message and '"0.001, 0.02"' in message


def test_merge_carries_a_template_and_a_define_found_in_one_input():
    merged = merge([parse_file(MERGE / "tables_a.lib"), parse_file(MERGE / "tables_c.lib")], name="joined")
    assert merged.args == ["joined"]
    templates = [group.args[0] for group in merged.groups("lu_table_template")]
    assert templates == ["delay_2x2", "delay_c_2x2"]
    defines = [child.values[0] for child in merged.children if child.name == "define"]
    assert defines == ["drive_note", "site_note"]
    assert cell_names(merged) == ["tables_inv_a", "tables_inv_c"]
    # every header item stands before the first cell
    kinds = [isinstance(child, Group) and child.name == "cell" for child in merged.children]
    assert kinds == sorted(kinds)


def test_merge_refuses_a_cell_in_two_inputs():
    library = parse_file(LIBRARY)
    with pytest.raises(EditError, match="cell sg13g2_inv_1 is in both"):
        merge([subset(library, ["sg13g2_inv_1"]), subset(library, ["sg13g2_inv_1", "sg13g2_buf_8"])])


def waveforms(name, second_index="0.1"):
    # three header groups that share a name and argument, as many asap7 files hold
    groups = "".join(
        f"  normalized_driver_waveform (waveform_template_name) {{\n"
        f"    driver_waveform_name : \"{label}\";\n"
        f"    index_1 (\"{index}\");\n"
        f"  }}\n"
        for label, index in [("rise", "0.1"), ("fall", second_index), ("both", "0.3")]
    )
    return parse_text(f"library ({name}) {{\n  time_unit : \"1ps\";\n{groups}  cell ({name}_x) {{ area : 1; }}\n}}\n",
                      f"{name}.lib")


def test_merge_pairs_groups_of_one_name_in_their_order():
    merged = merge([waveforms("a"), waveforms("b")])
    assert cell_names(merged) == ["a_x", "b_x"]
    assert [group.attribute("driver_waveform_name") for group in merged.groups("normalized_driver_waveform")] == [
        '"rise"', '"fall"', '"both"']


@pytest.mark.parametrize("order", ["ab", "ba"])
def test_merge_refuses_the_second_of_three_groups_of_one_name(order):
    inputs = {"a": waveforms("a"), "b": waveforms("b", second_index="0.2")}
    first, second = (inputs[letter] for letter in order)
    with pytest.raises(EditError) as caught:
        merge([first, second])
    message = str(caught.value)
    assert message.count("differs") == 1
    assert "normalized_driver_waveform (waveform_template_name) differs" in message
    assert 'index_1 ("0.1")' in message and 'index_1 ("0.2")' in message
    assert ":9:5" in message and "driver_waveform_name" not in message


@pytest.mark.parametrize("order", ["ab", "ba"])
def test_merge_refuses_another_count_of_groups_of_one_name(order):
    shorter = waveforms("b")
    shorter.children = [child for child in shorter.children if child.name != "normalized_driver_waveform"
                        or child.attribute("driver_waveform_name") != '"both"']
    inputs = {"a": waveforms("a"), "b": shorter}
    with pytest.raises(EditError, match=r"normalized_driver_waveform \(waveform_template_name\): (3|2) groups in "):
        merge([inputs[letter] for letter in order])


# scale

def power_tables(cell):
    tables = []
    for pin in cell.groups("pin"):
        for power in pin.groups("internal_power"):
            for table in power.groups():
                tables.append((pin.args[0], table.name, table))
    return tables


def test_scale_multiplies_output_and_input_power_of_the_cell_only():
    library = parse_file(LIBRARY)
    scaled = scale(library, ["sg13g2_nand3_1"], "internal_power", 1.25)
    before, after = library.find("cell", "sg13g2_nand3_1"), scaled.find("cell", "sg13g2_nand3_1")
    pins = set()
    for (pin, name, old), (_, _, new) in zip(power_tables(before), power_tables(after), strict=True):
        pins.add((pin, name))
        np.testing.assert_allclose(new.table(), 1.25 * old.table(), rtol=1e-9)
        assert new.complex_attribute("index_1") == old.complex_attribute("index_1")
    assert {name for _, name in pins} == {"rise_power", "fall_power"}
    assert {pin for pin, _ in pins} >= {"Y", "A"}
    for pin_before, pin_after in zip(before.groups("pin"), after.groups("pin")):
        assert pin_before.groups("timing") == pin_after.groups("timing")
    assert scaled.find("cell", "sg13g2_inv_1") == library.find("cell", "sg13g2_inv_1")
    # the input tree is left as it was
    assert library == parse_file(LIBRARY)


def test_scale_of_leakage_values_and_number_text():
    library = parse_file(SMALL)
    scaled = scale(library, ["small_inv_1"], "leakage_power", 3)
    assert scaled.find("cell", "small_inv_1").groups("leakage_power")[0].attribute("value") == "0.0087576"
    assert scale(library, ["small_inv_1"], "leakage_power", 1) == library


@pytest.mark.parametrize("factor", [float("nan"), float("inf"), -float("inf")])
def test_scale_refuses_a_factor_that_is_not_finite(factor):
    with pytest.raises(EditError, match="finite"):
        scale(parse_file(SMALL), ["small_inv_1"], "leakage_power", factor)


def test_scale_refuses_a_cell_without_the_group():
    with pytest.raises(EditError, match="small_latch_1 has no internal_power group"):
        scale(parse_file(SMALL), ["small_latch_1"], "internal_power", 2)


def test_scale_refuses_a_table_that_is_not_numbers():
    # a simple attribute keeps no statement text, so its own place is named
    library = parse_text('library (x) { cell (c) { leakage_power () { value : "1, x"; } } }')
    with pytest.raises(LibertyError, match=r"^<text>:1:45: value: expected a finite number, found 'x'$"):
        scale(library, ["c"], "leakage_power", 2)


# set

def test_set_replaces_an_attribute_by_path():
    library = parse_file(LIBRARY)
    changed = set_attribute(library, "cell(sg13g2_inv_1)/pin(A)/capacitance", "0.005")
    assert changed.find("cell", "sg13g2_inv_1").find("pin", "A").attribute("capacitance") == "0.005"
    assert library.find("cell", "sg13g2_inv_1").find("pin", "A").attribute("capacitance") != "0.005"
    assert "capacitance" in difference(library, changed)


def test_set_adds_an_attribute_before_the_first_group():
    library = parse_file(SMALL)
    changed = set_attribute(library, "cell(small_inv_1)/dont_use", "true")
    cell = changed.find("cell", "small_inv_1")
    names = [child.name for child in cell.children]
    assert names.index("dont_use") < names.index("leakage_power")
    assert cell.attribute("dont_use") == "true"


def test_set_complex_attribute_and_index():
    library = parse_file(LIBRARY)
    changed = set_attribute(library, "voltage_map[0]", "(VDD, 1.08)")
    maps = [child.values for child in changed.children if child.name == "voltage_map"]
    assert maps == [["VDD", "1.08"], ["VSS", "0"]]
    timing = set_attribute(library, "cell(sg13g2_nand3_1)/pin(Y)/timing[1]/timing_sense", "non_unate")
    groups = timing.find("cell", "sg13g2_nand3_1").find("pin", "Y").groups("timing")
    assert [group.attribute("timing_sense") for group in groups].count("non_unate") >= 1
    assert groups[1].attribute("timing_sense") == "non_unate"


@pytest.mark.parametrize(
    "path, value, message",
    [
        ("cell(nokit_inv_1)/area", "1", "no group cell"),
        ("cell(sg13g2_nand3_1)/pin(Y)/timing/timing_sense", "x", "add \\[N\\]"),
        ("cell(sg13g2_nand3_1)/pin(Y)/timing[99]/timing_sense", "x", "out of range"),
        ("voltage_map", "(VDD, 1)", "add \\[N\\]"),
        ("cell(sg13g2_inv_1)/area", '"open', "not Liberty"),
        ("cell(sg13g2_inv_1)/area", "1; b : 2", "not one Liberty value"),
        ("cell(sg13g2_inv_1)/pin(A)", "1", "must end in an attribute"),
        ("cell(sg13g2_inv_1)//area", "1", "cannot read step"),
    ],
)
def test_set_refuses_bad_paths_and_values(path, value, message):
    with pytest.raises(EditError, match=message):
        set_attribute(parse_file(LIBRARY), path, value)


def voltage_maps(library):
    return [child.values for child in library.children if child.name == "voltage_map"]


def test_set_addresses_a_complex_attribute_by_its_first_value():
    library = parse_file(LIBRARY)
    changed = set_attribute(library, "voltage_map(VSS)", "(VSS, 0.1)")
    assert voltage_maps(changed) == [["VDD", "1.2"], ["VSS", "0.1"]]
    added = set_attribute(library, 'voltage_map("VBIAS")', "(VBIAS, 0.6)")
    assert voltage_maps(added) == [["VDD", "1.2"], ["VSS", "0"], ["VBIAS", "0.6"]]
    places = [index for index, child in enumerate(added.children) if child.name == "voltage_map"]
    assert places == [places[0], places[0] + 1, places[0] + 2]
    assert voltage_maps(library) == [["VDD", "1.2"], ["VSS", "0"]]


def test_set_adds_a_second_keyed_attribute_and_keeps_the_first():
    # the kit header has no voltage_map; the two supplies are added one after the other
    library = parse_text("library (k) {\n  nom_voltage : 1.2;\n  cell (x) { area : 1; }\n}\n", "k.lib")
    library = set_attribute(library, "voltage_map(VDD)", "(VDD, 1.2)")
    library = set_attribute(library, "voltage_map(VSS)", "(VSS, 0)")
    assert voltage_maps(library) == [["VDD", "1.2"], ["VSS", "0"]]
    assert [child.name for child in library.children] == ["nom_voltage", "voltage_map", "voltage_map", "cell"]


@pytest.mark.parametrize(
    "path, value, message",
    [
        ("voltage_map(VSS)", "(VDD, 0)", "does not begin with VSS"),
        ("voltage_map(VSS)", "0", "does not begin with VSS"),
        ("voltage_map[1]", "(VDD, 0)", "address a voltage_map by its first value, such as voltage_map\\(VDD\\)"),
        ("voltage_map(VSS)[1]", "(VSS, 0)", "out of range"),
        ("voltage_map[2]", "(VSS, 0)", "has 2 attribute voltage_map, so \\[2\\] is out of range"),
        ("cell(sg13g2_inv_1)/pin(A)", "1", "must end in an attribute, not a group"),
    ],
)
def test_set_refuses_a_value_that_changes_the_key(path, value, message):
    with pytest.raises(EditError, match=message):
        set_attribute(parse_file(LIBRARY), path, value)


def test_set_replaces_the_only_keyed_attribute_only_under_its_key():
    library = parse_text("library (k) {\n  voltage_map (VDD, 1.2);\n}\n", "k.lib")
    with pytest.raises(EditError, match="would replace voltage_map \\(VDD, 1.2\\)"):
        set_attribute(library, "voltage_map", "(VSS, 0)")
    assert voltage_maps(set_attribute(library, "voltage_map", "(VDD, 1.08)")) == [["VDD", "1.08"]]


# remove

def test_remove_an_attribute_a_keyed_attribute_a_group_and_a_cell():
    library = parse_file(LIBRARY)
    assert library.attribute("default_max_fanout") is not None
    assert remove(library, "default_max_fanout").attribute("default_max_fanout") is None
    assert voltage_maps(remove(library, "voltage_map(VDD)")) == [["VSS", "0"]]
    assert voltage_maps(remove(library, "voltage_map[1]")) == [["VDD", "1.2"]]
    without = remove(library, "cell(sg13g2_inv_1)")
    assert "sg13g2_inv_1" not in cell_names(without) and len(cell_names(without)) == 6
    pin = remove(library, "cell(sg13g2_nand3_1)/pin(Y)/timing[0]").find("cell", "sg13g2_nand3_1").find("pin", "Y")
    assert len(pin.groups("timing")) == len(library.find("cell", "sg13g2_nand3_1").find("pin", "Y").groups("timing")) - 1
    # the input is left as it was
    assert cell_names(library)[0] == "sg13g2_inv_1" and len(voltage_maps(library)) == 2


def test_remove_of_several_matches_needs_an_index_or_every():
    library = parse_file(LIBRARY)
    with pytest.raises(EditError, match="has 2 voltage_map; add \\[N\\]"):
        remove(library, "voltage_map")
    assert voltage_maps(remove(library, "voltage_map", every=True)) == []
    assert cell_names(remove(library, "cell", every=True)) == []


@pytest.mark.parametrize(
    "path, message",
    [
        ("voltage_map(VBIAS)", "has no voltage_map \\(VBIAS\\)"),
        ("cell(nokit_inv_1)", "has no cell \\(nokit_inv_1\\)"),
        ("voltage_map[2]", "out of range"),
        ("cell(nokit_inv_1)/area", "no group cell"),
        ("cell(sg13g2_inv_1)//area", "cannot read step"),
    ],
)
def test_remove_refuses_what_it_cannot_find(path, message):
    with pytest.raises(EditError, match=message):
        remove(parse_file(LIBRARY), path)
    with pytest.raises(EditError, match=message):
        remove(parse_file(LIBRARY), path, every=True)


# difference

def test_difference_names_path_values_and_positions():
    first = parse_text("library (x) {\n  cell (a) {\n    area : 1;\n  }\n}\n", "one.lib")
    second = parse_text("library (x) {\n  cell (a) {\n\n    area : 2;\n  }\n}\n", "two.lib")
    assert difference(first, first) is None
    assert difference(first, second) == (
        "library (x) > cell (a): area : 1 at one.lib:3:5 against area : 2 at two.lib:4:5"
    )
    longer = parse_text("library (x) {\n  cell (a) {\n    area : 1;\n  }\n  cell (b) { }\n}\n", "three.lib")
    assert difference(first, longer) == "library (x): only in the second: cell (b) at three.lib:5:3"
    assert difference(longer, first) == "library (x): only in the first: cell (b) at three.lib:5:3"
    renamed = parse_text("library (y) { }", "four.lib")
    assert "library (x)" in difference(first, renamed) and "library (y)" in difference(first, renamed)


# the commands

def test_derived_files_round_trip_and_say_how_they_were_made(derived):
    for path in derived:
        result = trawlib("roundtrip", path)
        assert result.returncode == 0, result.stdout
        assert path.read_text().startswith("/*\n  Written by 'trawlib ")


def test_merged_subsets_equal_the_library(derived):
    merged = parse_file(derived[-1])
    library = parse_file(LIBRARY)
    assert cell_names(merged) == ["sg13g2_nand3_1", "sg13g2_inv_1", "sg13g2_buf_8"]
    for name in cell_names(merged):
        assert merged.find("cell", name) == library.find("cell", name)


@pytest.mark.parametrize("order", ["ab", "ba"])
def test_merge_command_refuses_nom_voltage(tmp_path, order):
    inputs = [MERGE / f"nom_voltage_{letter}.lib" for letter in order]
    output = tmp_path / "merged.lib"
    result = trawlib("merge", *inputs, "-o", output)
    assert result.returncode == 1
    assert "nom_voltage" in result.stderr and "1.08" in result.stderr and "1.2 in" in result.stderr
    assert not output.exists()


BAD_INPUTS = {
    "garbled": CASES / "unterminated_group.lib",
    "missing": CASES / "no_such_file.lib",
}


def bad_commands(source):
    return {
        "read": ["read", source],
        "roundtrip": ["roundtrip", source],
        "subset": ["subset", source, "--cell", "sg13g2_inv_1"],
        "merge": ["merge", LIBRARY, source],
        "scale": ["scale", source, "--cell", "sg13g2_inv_1", "--group", "internal_power", "--factor", "2"],
        "set": ["set", source, "cell(sg13g2_inv_1)/area", "1"],
        "remove": ["remove", source, "cell(sg13g2_inv_1)"],
    }


CONFLICTS = {
    "unknown cell": ["subset", LIBRARY, "--cell", "nokit_inv_1"],
    "unknown cell to scale": ["scale", LIBRARY, "--cell", "nokit_inv_1", "--group", "internal_power", "--factor", "2"],
    "factor nan": ["scale", LIBRARY, "--cell", "sg13g2_inv_1", "--group", "internal_power", "--factor", "nan"],
    "factor inf": ["scale", LIBRARY, "--cell", "sg13g2_inv_1", "--group", "internal_power", "--factor", "inf"],
    "factor text": ["scale", LIBRARY, "--cell", "sg13g2_inv_1", "--group", "internal_power", "--factor", "two"],
    "conflicting headers": ["merge", MERGE / "nom_voltage_a.lib", MERGE / "nom_voltage_b.lib"],
    "cell twice": ["merge", LIBRARY, LIBRARY],
    "bad value": ["set", LIBRARY, "cell(sg13g2_inv_1)/area", '"open'],
    "path without value": ["set", LIBRARY, "cell(sg13g2_inv_1)/area", "1", "cell(sg13g2_buf_8)/area"],
    "bad second value": ["set", LIBRARY, "cell(sg13g2_inv_1)/area", "1", "cell(sg13g2_buf_8)/area", '"open'],
    "unknown cell to remove": ["remove", LIBRARY, "cell(sg13g2_inv_1)", "cell(nokit_inv_1)"],
}


def _bad_cases():
    cases = []
    for kind, source in BAD_INPUTS.items():
        for command, args in bad_commands(source).items():
            cases.append(pytest.param(args, id=f"{command}-{kind}"))
    cases += [pytest.param(args, id=name.replace(" ", "-")) for name, args in CONFLICTS.items()]
    return cases


@pytest.mark.parametrize("args", _bad_cases())
def test_bad_input_exits_1_and_leaves_the_output_alone(tmp_path, args):
    output = tmp_path / "out.lib"
    output.write_text("existing output\n")
    writes = args[0] not in ("read", "roundtrip")
    result = trawlib(*args, *(["-o", output] if writes else []))
    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stderr.startswith("error: ") or "differs" in result.stdout
    assert "Traceback" not in result.stderr
    assert output.read_text() == "existing output\n"
    assert sorted(os.listdir(tmp_path)) == ["out.lib"]


def test_garbled_input_names_file_line_and_column():
    result = trawlib("subset", CASES / "unterminated_group.lib", "--cell", "b", "-o", "/nonexistent/out.lib")
    assert result.returncode == 1
    assert f"{CASES / 'unterminated_group.lib'}:5:3: group cell (b) is not closed" in result.stderr


def test_roundtrip_prints_the_first_difference(monkeypatch, capsys):
    from trawlib import cli
    from trawlib.liberty import writer

    original = writer.write_text

    def shifted(group, header_comment=None):
        return original(group, header_comment).replace("area : 5.4432;", "area : 5.4433;", 1)

    monkeypatch.setattr("trawlib.liberty.roundtrip.write_text", shifted)
    assert cli.main(["roundtrip", str(LIBRARY)]) == 1
    printed = capsys.readouterr().out
    assert "cell (sg13g2_inv_1): area : 5.4432 at " in printed and "area : 5.4433 at " in printed


def test_merge_compares_complex_values_item_by_item():
    a = parse_text("library (a) { capacitive_load_unit (1, pf); cell (x) { area : 1; } }", "a.lib")
    b = parse_text('library (b) { capacitive_load_unit (1.0,"pf"); cell (y) { area : 1; } }', "b.lib")
    assert cell_names(merge([a, b])) == ["x", "y"]
    c = parse_text("library (c) { capacitive_load_unit (1, ff); cell (z) { area : 1; } }", "c.lib")
    with pytest.raises(EditError, match="capacitive_load_unit: 1, pf in a.lib, 1, ff in c.lib"):
        merge([a, c])


def test_written_comment_holds_the_command_line(tmp_path):
    from trawlib import cli

    output = tmp_path / "one.lib"
    assert cli.main(["subset", str(LIBRARY), "--cell", "sg13g2_inv_1", "-o", str(output)]) == 0
    assert output.read_text().startswith(
        f"/*\n  Written by 'trawlib subset {LIBRARY} --cell sg13g2_inv_1 -o {output}'.\n*/\n"
    )


def test_set_and_remove_commands_take_several_paths(tmp_path):
    output = tmp_path / "out.lib"
    result = trawlib("set", LIBRARY, "voltage_map(VSS)", "(VSS, 0.1)", "voltage_map(VBIAS)", "(VBIAS, 0.6)",
                     "-o", output)
    assert result.returncode == 0, result.stderr
    assert voltage_maps(parse_file(output)) == [["VDD", "1.2"], ["VSS", "0.1"], ["VBIAS", "0.6"]]
    result = trawlib("remove", output, "cell(sg13g2_inv_1)", "cell(sg13g2_buf_8)", "voltage_map", "--all",
                     "-o", output)
    assert result.returncode == 0, result.stderr
    removed = parse_file(output)
    assert voltage_maps(removed) == [] and len(cell_names(removed)) == 5
