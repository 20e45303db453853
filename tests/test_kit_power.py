import argparse
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from trawlib.checks import kit_power
from trawlib.checks.kit_power import KitPowerError, median_magnitude, shown_range, worst
from trawlib.liberty import parse_file, unquote, write_text

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "configs/sg13g2_typ.toml"
CASES = ROOT / "tests/cases/kit_power"
OURS = CASES / "ours.lib"
KIT = CASES / "kit.lib"
CELLS = ["case_inv_1", "case_mux2_1"]
NOR = ["case_nor2b_1"]


def results(ours=OURS, kit=KIT, cells=CELLS):
    return {
        (result.group.cell, result.group.owner, result.group.related, result.group.when): result
        for result in kit_power.compare(ours, kit, cells)
    }


def errors(result):
    return [(point.slew, point.load, point.sum_error) for point in result.points]


def config_file(tmp_path, kit=KIT):
    text = CONFIG.read_text()
    text = re.sub(r"(?m)^liberty = .*$", f'liberty = "{kit}"', text)
    text = re.sub(r"(?m)^cells = .*$", 'cells = ["case_inv_1", "case_mux2_1"]', text)
    path = tmp_path / "case.toml"
    path.write_text(text)
    return path


def arguments(tmp_path, library=OURS, kit=KIT, cells=None):
    return argparse.Namespace(
        config=str(config_file(tmp_path, kit)), library=str(library), cells=cells,
        report=str(tmp_path / "reports" / "kit_power.md"), leakage_report=None,
    )


def edited(tmp_path, path, old, new, name):
    text = path.read_text()
    assert text.count(old) == 1
    changed = tmp_path / name
    changed.write_text(text.replace(old, new))
    return changed


# lookup at the kit's points


def test_lookup_off_our_grid_in_last_interval():
    found = errors(results()[("case_inv_1", "Y", "A", "-")])
    # ours rise 1 2 4 / 3 5 8 / 6 9 15 on 0.1 0.2 0.4 by 0.01 0.02 0.04, fall 1; kit sums 2 4 / 5 10
    assert found == [
        (0.1, 0.01, 0.0),
        (0.1, 0.03, 0.0),
        (0.3, 0.01, pytest.approx(10.0)),
        (0.3, 0.03, pytest.approx(2.5)),
    ]
    point = results()[("case_inv_1", "Y", "A", "-")].points[3]
    assert point.ours == (pytest.approx(9.25), 1.0)
    assert point.edge_errors == (pytest.approx(85.0), pytest.approx(-80.0))
    assert not point.outside


def test_hidden_lookup_off_our_grid_in_last_interval():
    point = results()[("case_mux2_1", "S", "-", "A0&A1")].points[1]
    assert (point.slew, point.load) == (0.3, None)
    assert point.ours == (pytest.approx(3.0), pytest.approx(0.5))
    assert point.sum_error == pytest.approx(-12.5)


def kit_with_slews(tmp_path, cell, pin, slews, name):
    """A copy of the kit with the slew index of the first power group of a pin replaced."""
    library = parse_file(KIT)
    group = library.find("cell", cell).find("pin", pin).groups("internal_power")[0]
    for table in group.groups():
        table.complex_attribute("index_1").values = [slews]
    kit = tmp_path / name
    kit.write_text(write_text(library))
    return kit


def test_kit_point_outside_our_grid_is_counted(tmp_path):
    kit = kit_with_slews(tmp_path, "case_inv_1", "Y", '"0.1, 0.5"', "wide.lib")
    points = kit_power.compare(OURS, kit, ["case_inv_1"])[0].points
    assert [point.outside for point in points] == [False, False, True, True]
    # extrapolated from our last slew interval, 6.5 at 0.2 ns and 12 at 0.4 ns
    assert points[3].ours == (pytest.approx(14.75), 1.0)


def test_kit_point_outside_the_kit_input_grid_is_counted(tmp_path):
    kit = kit_with_slews(tmp_path, "case_mux2_1", "S", '"0.1, 0.2"', "short_input.lib")
    found = {(item.group.owner, item.group.related, item.group.when): item
             for item in kit_power.compare(OURS, kit, ["case_mux2_1"])}
    assert [point.outside for point in found[("X", "S", "!A0&A1")].points] == [False, False, True, True]
    assert [point.outside for point in found[("X", "A1", "-")].points] == [False] * 8


@pytest.mark.parametrize(("end", "outside"), [(0.4 * (1 + 4e-6), False), (0.4 * (1 + 6e-6), True)])
def test_kit_point_at_our_grid_end_as_written(tmp_path, end, outside):
    # our index values carry six significant digits, so 0.4 stands for up to 0.400002
    library = parse_file(KIT)
    group = library.find("cell", "case_inv_1").find("pin", "Y").groups("internal_power")[0]
    for table in group.groups():
        table.complex_attribute("index_1").values = [f'"0.1, {end!r}"']
    kit = tmp_path / "end.lib"
    kit.write_text(write_text(library))
    points = kit_power.compare(OURS, kit, ["case_inv_1"])[0].points
    assert [point.outside for point in points] == [False, False, outside, outside]


# units


def test_kit_in_other_units_compares_as_in_ours():
    # ps, fF and 10 mV, so the kit's energy unit is 1e-15 F x (0.01 V)^2 = 1e-19 J
    found = kit_power.compare(OURS, CASES / "kit_units.lib", ["case_inv_1"])[0]
    assert errors(found) == [
        (pytest.approx(0.1), pytest.approx(0.01), pytest.approx(0.0)),
        (pytest.approx(0.1), pytest.approx(0.03), pytest.approx(0.0)),
        (pytest.approx(0.3), pytest.approx(0.01), pytest.approx(10.0)),
        (pytest.approx(0.3), pytest.approx(0.03), pytest.approx(2.5)),
    ]
    assert found.points[3].shipped == (pytest.approx(5.0), pytest.approx(5.0))
    assert found.points[3].describe() == "slew 0.3 ns, load 0.03 pF"


def test_units_of_a_header_are_named():
    library = parse_file(CASES / "kit_units.lib")
    units = kit_power.read_units(library, "kit_units.lib")
    assert units.time == pytest.approx(1e-12)
    assert units.energy == pytest.approx(1e-19)
    assert kit_power.units_text(units) == "time 1 ps, capacitance 1 fF and voltage 10 mV, so energy 1e-19 J"


@pytest.mark.parametrize(("old", "new", "message"), [
    ('  voltage_unit : "1V";\n', "", "no voltage_unit in the header"),
    ('  time_unit : "1ns";\n', "", "no time_unit in the header"),
    ("  capacitive_load_unit (1, pf);\n", "", "no capacitive_load_unit in the header"),
    ('voltage_unit : "1V";', 'voltage_unit : "1A";', "voltage_unit is '\"1A\"', not a unit of V"),
    ('time_unit : "1ns";', 'time_unit : "1 nanosecond";', "not a unit of s"),
    ("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, pH);", "not a unit of F"),
    ("capacitive_load_unit (1, pf);", "capacitive_load_unit (x, pf);", "scale 'x' is not a number"),
    ("capacitive_load_unit (1, pf);", "capacitive_load_unit (0, pf);", "is not a positive number"),
    ("capacitive_load_unit (1, pf);", "capacitive_load_unit (pf);", "needs a number and a unit"),
])
def test_missing_or_garbled_kit_unit_fails(tmp_path, old, new, message):
    kit = edited(tmp_path, KIT, old, new, "unit.lib")
    with pytest.raises(KitPowerError, match="unit.lib: .*" + re.escape(message)):
        kit_power.compare(OURS, kit, CELLS)


def test_missing_unit_of_ours_fails(tmp_path):
    ours = edited(tmp_path, OURS, '  voltage_unit : "1V";\n', "", "ours_unit.lib")
    with pytest.raises(KitPowerError, match="ours_unit.lib: no voltage_unit in the header"):
        kit_power.compare(ours, KIT, CELLS)


# histogram span


@pytest.mark.parametrize("order", [1, -1])
def test_histogram_span_leaves_out_far_errors(order):
    values = ([-50.0] + list(np.linspace(0.0, 1.0, 200)) + [50.0])[::order]
    low, high = shown_range(values)
    # 1st and 99th percentile 0.0050754 and 0.9949246, widened by half their span
    assert (low, high) == (pytest.approx(-0.4898492, abs=1e-6), pytest.approx(1.4898492, abs=1e-6))
    shown, beyond = kit_power._clipped(values, (low, high))
    assert beyond == 2
    assert (min(shown), max(shown)) == (low, high)


def test_histogram_span_counts_only_errors_past_it():
    assert kit_power._clipped([-1.0, 0.0, 2.0], (-1.0, 2.0))[1] == 0
    assert kit_power._clipped([-1.0, 0.0, 2.0 + 1e-9], (-1.0, 2.0))[1] == 1


def test_histogram_span_of_close_errors_holds_them_all():
    assert shown_range([3.0, -2.0, 1.0]) == (-2.0, 3.0)


# matching by logic


def test_when_texts_that_differ_match_by_logic():
    result = results()[("case_mux2_1", "X", "S", "A0&!A1")]
    assert [(item.kit.when, item.states) for item in result.matched] == [("(A0 * !A1)", ((("A0", 1), ("A1", 0)),))]
    assert {point.shipped for point in result.points} == {(2.0, 2.0)}


def test_state_no_kit_when_covers_takes_the_group_without_when():
    result = results()[("case_mux2_1", "X", "S", "!A0&A1")]
    assert [item.kit.when for item in result.matched] == ["-"]
    # ours 3 + 1, the kit 2.5 + 2.5 and its S group without when 9 + 9
    assert [error for _, _, error in errors(result)] == [pytest.approx(-19 / 23 * 100)] * 4


def test_states_of_one_group_meet_two_kit_groups():
    result = results()[("case_mux2_1", "X", "A1", "-")]
    assert [(item.kit.when, item.states) for item in result.matched] == [
        ("-", ((("A0", 0), ("S", 1)),)),
        ("A0", ((("A0", 1), ("S", 1)),)),
    ]
    assert [error for _, _, error in errors(result)] == [0.0] * 4 + [pytest.approx(100.0)] * 4
    assert kit_power.group_fields(result)[4] == "no when (1 state), `A0` (1 state)"
    assert kit_power.group_fields(result)[8:] == ("50.00", "100.00", "slew 0.1 ns, load 0.01 pF, kit group `A0`")


def test_hidden_when_is_matched_before_the_group_without_when():
    result = results()[("case_mux2_1", "S", "-", "A0&A1")]
    assert [item.kit.when for item in result.matched] == ["(A0 * A1)"]
    assert [(item.kit_input, item.input) for item in result.matched] == [(None, None)]


# input-pin groups on the toggle of an output group


def test_output_group_takes_the_kit_input_group_without_when():
    result = results()[("case_mux2_1", "X", "S", "A0&!A1")]
    # the kit's S group when (A0 * A1) does not hold in A0&!A1, so its S group without when does
    assert [(item.kit_input.when, item.input) for item in result.matched] == [("-", None)]
    point = result.points[0]
    assert (point.ours_input, point.kit_input) == (0.0, 18.0)
    # ours 3 + 1 against 2 + 2 + 18; the edges stay those of the output groups
    assert point.sum_error == pytest.approx(-18 / 22 * 100)
    assert point.edge_errors == (pytest.approx(50.0), pytest.approx(-50.0))
    assert kit_power.group_fields(result)[4] == "`(A0 * !A1)` + S no when"


def test_kit_input_group_whose_when_holds_comes_before_the_one_without(tmp_path):
    library = parse_file(KIT)
    pin = library.find("cell", "case_mux2_1").find("pin", "S")
    extra = parse_file(KIT).find("cell", "case_mux2_1").find("pin", "S").groups("internal_power")[1]
    extra.set("when", '"A0 * !A1"')
    for table in extra.groups():
        table.complex_attribute("values").values = ['"3, 3"']
    pin.children.append(extra)
    kit = tmp_path / "conditional_input.lib"
    kit.write_text(write_text(library))
    result = {(item.group.owner, item.group.related, item.group.when): item
              for item in kit_power.compare(OURS, kit, ["case_mux2_1"])}[("X", "S", "A0&!A1")]
    assert [item.kit_input.when for item in result.matched] == ["A0 * !A1"]
    # ours 4 against 2 + 2 + 3 + 3
    assert [point.sum_error for point in result.points] == [pytest.approx(-60.0)] * 4


def test_our_input_group_without_when_is_the_late_charge_and_left_out(tmp_path):
    library = parse_file(OURS)
    cell = library.find("cell", "case_mux2_1")
    late = parse_file(OURS).find("cell", "case_mux2_1").find("pin", "A0").groups("internal_power")[0]
    late.children = [child for child in late.children if getattr(child, "name", "") != "when"]
    cell.find("pin", "A1").children.append(late)
    ours = tmp_path / "plain_input.lib"
    ours.write_text(write_text(library))
    found = {(item.group.owner, item.group.related, item.group.when): item
             for item in kit_power.compare(ours, KIT, ["case_mux2_1"])}
    plain = {(item.group.owner, item.group.related, item.group.when): item
             for item in kit_power.compare(OURS, KIT, ["case_mux2_1"])}
    # no group of A1 on our side, and X from A1 compares as it does without the group
    assert ("A1", "-", "-") not in found
    result = found[("X", "A1", "-")]
    assert [item.input for item in result.matched] == [None, None]
    assert errors(result) == errors(plain[("X", "A1", "-")])
    assert kit_power.group_fields(result)[4] == "no when (1 state), `A0` (1 state)"


def test_the_kit_input_group_without_when_still_counts_on_its_side():
    kit = parse_file(KIT)
    hidden = parse_file(OURS).find("cell", "case_mux2_1").find("pin", "A0").groups("internal_power")[0]
    hidden.children = [child for child in hidden.children if getattr(child, "name", "") != "when"]
    kit.find("cell", "case_mux2_1").find("pin", "A1").children.append(hidden)
    groups, _, _ = kit_power.power_groups(kit, "case_mux2_1", KIT)
    assert ("A1", "-", "-") in {(group.owner, group.related, group.when) for group in groups}
    # on our side the same group is the late charge and is left out
    ours, _, _ = kit_power.power_groups(kit, "case_mux2_1", KIT, late_charge=True)
    assert ("A1", "-", "-") not in {(group.owner, group.related, group.when) for group in ours}
    plain = sum(1 for pin in kit.find("cell", "case_mux2_1").groups("pin") if unquote(pin.attribute("direction")) == "input"
                for group in pin.groups("internal_power") if group.attribute("when") is None)
    assert plain >= 1 and len(ours) == len(groups) - plain


def test_kit_input_groups_that_overlap_in_a_switching_state_fail(tmp_path):
    kit = edited(tmp_path, KIT, 'when : "(A0 * A1)";', 'when : "A0";', "input_overlap.lib")
    library = parse_file(kit)
    pin = library.find("cell", "case_mux2_1").find("pin", "S")
    pin.groups("internal_power")[0].set("when", '"!A1"')
    kit = tmp_path / "input_overlap_two.lib"
    kit.write_text(write_text(library))
    with pytest.raises(KitPowerError, match=r"input_overlap_two.lib: .*case_mux2_1/S - when !A1 and A0 overlap"):
        kit_power.compare(OURS, kit, ["case_mux2_1"])


def test_kit_without_any_when():
    found = results(cells=NOR)
    # Y from A: ours 20 + 6 against 12.5 - 0.5 and A's input-pin group -8 + 9
    first = found[("case_nor2b_1", "Y", "A", "B_N")]
    assert [(item.kit.when, item.kit_input.owner, item.kit_input.when) for item in first.matched] == [("-", "A", "-")]
    assert [point.sum_error for point in first.points] == [pytest.approx(100.0)] * 4
    assert first.points[0].edge_errors == (pytest.approx(60.0), pytest.approx(1300.0))
    # Y from B_N: 14 + 16 against 11 + 2 and B_N's 4 + 11; the output group alone would miss by 130.8 %
    second = found[("case_nor2b_1", "Y", "B_N", "!A")]
    assert [point.sum_error for point in second.points] == [pytest.approx(2 / 28 * 100)] * 4
    # hidden power: -7 + 7 against -8 + 9, and 3 + 12 against 4 + 11
    assert [point.sum_error for point in found[("case_nor2b_1", "A", "-", "!B_N")].points] == [-100.0] * 2
    assert [point.sum_error for point in found[("case_nor2b_1", "B_N", "-", "A")].points] == [0.0] * 2
    points = [point for result in found.values() for point in result.points]
    assert kit_power.opposite_signs(points) == 4 + 2 + 0
    fields = kit_power.cell_fields("case_nor2b_1", list(found.values()))
    assert fields == ("case_nor2b_1", "4", "0", "12", "0", "53.57", "50.00", "53.57")


def test_group_without_kit_table_is_counted_not_compared():
    result = results()[("case_mux2_1", "A0", "-", "S")]
    assert result.without_kit
    assert result.points == ()
    fields = kit_power.group_fields(result)
    assert fields[4:] == ("none", "2", "0", "0", "-", "-", "-")


def test_overlapping_kit_whens_fail(tmp_path):
    library = parse_file(KIT)
    plain = library.find("cell", "case_mux2_1").find("pin", "X").groups("internal_power")[0]
    plain.set("when", '"A0"')
    kit = tmp_path / "overlap.lib"
    kit.write_text(write_text(library))
    with pytest.raises(KitPowerError, match="overlap"):
        kit_power.compare(OURS, kit, ["case_mux2_1"])


def test_nothing_to_compare_fails(tmp_path):
    library = parse_file(OURS)
    cell = library.find("cell", "case_mux2_1")
    for name in ("X", "S"):
        pin = cell.find("pin", name)
        pin.children = [child for child in pin.children if getattr(child, "name", "") != "internal_power"]
    ours = tmp_path / "hidden_only.lib"
    ours.write_text(write_text(library))
    with pytest.raises(KitPowerError, match="nothing was compared"):
        kit_power.compare(ours, KIT, ["case_mux2_1"])


# kit sum of zero


def test_kit_sum_of_zero_is_undefined_not_zero():
    result = results()[("case_mux2_1", "S", "-", "A0&A1")]
    point = result.points[0]
    assert point.shipped == (1.0, -1.0)
    assert point.sum_error is None
    assert point.edge_errors == (0.0, pytest.approx(100.0))
    fields = kit_power.group_fields(result)
    assert fields[6:10] == ("1", "1", "12.50", "-12.50")


# medians and worst points


@pytest.mark.parametrize("values", [[3.0, -1.0, 2.0, None], [None, 2.0, -1.0, 3.0]])
def test_median_of_magnitudes_in_both_orders(values):
    assert median_magnitude(values) == 2.0


@pytest.mark.parametrize("values", [[1.0, -5.0], [-5.0, 1.0]])
def test_median_of_two_in_both_orders(values):
    assert median_magnitude(values) == 3.0


@pytest.mark.parametrize("values", [[-4.0, 3.0, None], [None, 3.0, -4.0]])
def test_worst_in_both_orders(values):
    points = [SimpleNamespace(sum_error=value) for value in values]
    assert worst(points).sum_error == -4.0


def test_medians_of_cells_and_all():
    found = list(results().values())
    by_cell = kit_power.by_cell(found)
    assert kit_power.cell_fields("case_inv_1", by_cell["case_inv_1"]) == (
        "case_inv_1", "1", "0", "4", "0", "1.25", "-", "1.25",
    )
    # output groups 0, 81.82, 82.61 and 100 four times each, hidden power 12.5
    assert kit_power.cell_fields("case_mux2_1", by_cell["case_mux2_1"]) == (
        "case_mux2_1", "5", "1", "17", "1", "82.21", "12.50", "81.82",
    )
    assert kit_power.cell_fields("all", found) == ("all", "6", "1", "21", "1", "81.82", "12.50", "81.82")


# the command


def test_command_writes_report_and_histograms(tmp_path, capsys):
    assert kit_power.main(arguments(tmp_path)) == 0
    out = capsys.readouterr().out
    assert "all: median 81.82 % over 21 points, kit sum 0 at 1 more" in out
    report = tmp_path / "reports" / "kit_power.md"
    text = report.read_text()
    assert "over all 21 compared points is 81.82 %, 81.82 % over output groups and 12.50 % over input-pin" in text
    assert ("The largest is 100.00 % in case_mux2_1 X related A1 without when at slew 0.1 ns, load 0.01 pF "
            "(ours 4000 fJ, kit 2000 fJ).") in text
    assert "Our library's units are time 1 ns, capacitance 1 pF and voltage 1 V, so energy 1 pJ." in text
    assert "Such an input-pin group is added at 8 of the points of output groups." in text
    # the kit's S group when (A0 * A1): 1 - 1 and 2 + 2, in pJ
    assert ("the median magnitude of the kit's rise plus fall energy is 2000 fJ, and that of the larger of its two "
            "edges 1500 fJ.") in text
    assert "opposite signs at 1 of the 22 points" in text
    assert "Every kit point lies inside the grids that are looked up." in text
    assert "![Sum error](kit_power_sum.png)" in text
    assert "not comparable one by one" in text
    assert "reference check of signoff and is not computed here" in text
    assert ("| case_mux2_1 | X | S | !A0&A1 | no when + S no when | 1 | 4 | 0 | 82.61 | -82.61 | "
            "slew 0.1 ns, load 0.01 pF |") in text
    for name in ("kit_power_sum.png", "kit_power_edges.png"):
        assert (report.parent / name).read_bytes().startswith(b"\x89PNG")


def test_command_line_reaches_the_check(tmp_path):
    from trawlib.cli import main

    report = tmp_path / "kit.md"
    words = ["check", "kit", str(config_file(tmp_path)), "--library", str(OURS), "--report", str(report)]
    assert main(words + ["--cells", "case_inv_1"]) == 0
    assert "cells case_inv_1." in report.read_text()


# inputs that fail


def fails(tmp_path, capsys, message, **changes):
    assert kit_power.main(arguments(tmp_path, **changes)) == 1
    err = capsys.readouterr().err
    assert err.startswith("error: ") and message in err
    assert not (tmp_path / "reports" / "kit_power.md").exists()


def test_missing_library_fails(tmp_path, capsys):
    fails(tmp_path, capsys, "absent.lib: no library", library=tmp_path / "absent.lib")


def test_missing_kit_file_fails(tmp_path, capsys):
    fails(tmp_path, capsys, "absent.lib: no kit Liberty file", kit=tmp_path / "absent.lib")


def test_cell_not_in_library_fails(tmp_path, capsys):
    fails(tmp_path, capsys, "ours.lib has no cell nokit_nand2_1", cells=["case_inv_1", "nokit_nand2_1"])


def test_cell_not_in_kit_fails(tmp_path, capsys):
    library = parse_file(OURS)
    library.find("cell", "case_inv_1").args[0] = "case_inv_2"
    ours = tmp_path / "renamed.lib"
    ours.write_text(write_text(library))
    fails(tmp_path, capsys, "kit.lib has no cell case_inv_2", library=ours, cells=["case_inv_2"])


def test_garbled_kit_value_fails(tmp_path, capsys):
    kit = edited(tmp_path, KIT, 'values ("1, 2", "2.5, 5");\n        }\n        fall', 'values ("1, 2", "2.5, x5");\n'
                 '        }\n        fall', "garbled.lib")
    fails(tmp_path, capsys, "garbled.lib: case_inv_1/Y A - rise_power", kit=kit)


def test_kit_table_of_wrong_shape_fails(tmp_path, capsys):
    kit = edited(tmp_path, KIT, 'values ("1, 2", "2.5, 5");\n        }\n      }', 'values ("1, 2");\n'
                 '        }\n      }', "short.lib")
    fails(tmp_path, capsys, "values have shape", kit=kit)


def test_kit_group_without_fall_power_fails(tmp_path):
    library = parse_file(KIT)
    group = library.find("cell", "case_mux2_1").find("pin", "S").groups("internal_power")[1]
    group.children = [child for child in group.children if getattr(child, "name", "") != "fall_power"]
    kit = tmp_path / "no_fall.lib"
    kit.write_text(write_text(library))
    with pytest.raises(KitPowerError, match=r"no_fall.lib: case_mux2_1/S - when \(A0 \* A1\) has no fall_power"):
        kit_power.compare(OURS, kit, ["case_mux2_1"])


def test_garbled_table_of_ours_fails(tmp_path, capsys):
    ours = edited(tmp_path, OURS, 'values ("1, 2, 4");', 'values ("1, 2, 4", "5");', "garbled_ours.lib")
    fails(tmp_path, capsys, "garbled_ours.lib", library=ours)
