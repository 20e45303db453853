import argparse
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from trawlib.checks import kit_power
from trawlib.checks.kit_power import KitPowerError, median_magnitude, worst
from trawlib.liberty import parse_file, write_text

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "configs/sg13g2_typ.toml"
CASES = ROOT / "tests/cases/kit_power"
OURS = CASES / "ours.lib"
KIT = CASES / "kit.lib"
CELLS = ["case_inv_1", "case_mux2_1"]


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


def test_kit_point_outside_our_grid_is_counted(tmp_path):
    library = parse_file(KIT)
    group = library.find("cell", "case_inv_1").find("pin", "Y").groups("internal_power")[0]
    for table in group.groups():
        table.complex_attribute("index_1").values = ['"0.1, 0.5"']
    kit = tmp_path / "wide.lib"
    kit.write_text(write_text(library))
    points = kit_power.compare(OURS, kit, ["case_inv_1"])[0].points
    assert [point.outside for point in points] == [False, False, True, True]
    # extrapolated from our last slew interval, 6.5 at 0.2 ns and 12 at 0.4 ns
    assert points[3].ours == (pytest.approx(14.75), 1.0)


# matching by logic


def test_when_texts_that_differ_match_by_logic():
    result = results()[("case_mux2_1", "X", "S", "A0&!A1")]
    assert [(kit.when, states) for kit, states in result.matched] == [("(A0 * !A1)", ((("A0", 1), ("A1", 0)),))]
    assert {error for _, _, error in errors(result)} == {0.0}


def test_state_no_kit_when_covers_takes_the_group_without_when():
    result = results()[("case_mux2_1", "X", "S", "!A0&A1")]
    assert [kit.when for kit, _ in result.matched] == ["-"]
    assert [error for _, _, error in errors(result)] == [pytest.approx(-20.0)] * 4


def test_states_of_one_group_meet_two_kit_groups():
    result = results()[("case_mux2_1", "X", "A1", "-")]
    assert [(kit.when, states) for kit, states in result.matched] == [
        ("-", ((("A0", 0), ("S", 1)),)),
        ("A0", ((("A0", 1), ("S", 1)),)),
    ]
    assert [error for _, _, error in errors(result)] == [0.0] * 4 + [pytest.approx(100.0)] * 4
    assert kit_power.group_fields(result)[4] == "no when (1 state), `A0` (1 state)"
    assert kit_power.group_fields(result)[8:] == ("50.00", "100.00", "slew 0.1 ns, load 0.01 pF, kit group `A0`")


def test_hidden_when_is_matched_before_the_group_without_when():
    result = results()[("case_mux2_1", "S", "-", "A0&A1")]
    assert [kit.when for kit, _ in result.matched] == ["(A0 * A1)"]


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
    assert kit_power.cell_fields("case_inv_1", by_cell["case_inv_1"]) == ("case_inv_1", "1", "0", "4", "0", "1.25")
    assert kit_power.cell_fields("case_mux2_1", by_cell["case_mux2_1"]) == (
        "case_mux2_1", "5", "1", "17", "1", "12.50",
    )
    assert kit_power.cell_fields("all", found) == ("all", "6", "1", "21", "1", "2.50")


# the command


def test_command_writes_report_and_histograms(tmp_path, capsys):
    assert kit_power.main(arguments(tmp_path)) == 0
    out = capsys.readouterr().out
    assert "all: median 2.50 % over 21 points, kit sum 0 at 1 more" in out
    report = tmp_path / "reports" / "kit_power.md"
    text = report.read_text()
    assert "over all 21 compared points is 2.50 %" in text
    assert "![Sum error](kit_power_sum.png)" in text
    assert "not comparable one by one" in text
    assert "reference check of signoff and is not computed here" in text
    assert "| case_mux2_1 | X | S | !A0&A1 | no when | 1 | 4 | 0 | 20.00 | -20.00 | slew 0.1 ns, load 0.01 pF |" in text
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
