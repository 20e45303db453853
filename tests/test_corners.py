import argparse
import shutil
from pathlib import Path

import pytest

from conftest import ROOT, trawlib
from trawlib.checks.corners import Figures, main, shared_positions
from trawlib.liberty import parse_file, unquote, write_text

CASES = Path(__file__).parent / "cases" / "corners"
BASE = ROOT / "configs" / "sg13g2_typ.toml"
# case library and corner of each position
CORNERS = (("slow", "ss"), ("typ", "tt"), ("fast", "ff"))
CELLS = ["case_inv_1", "case_nand2_1"]
INV_RISE = "case_inv_1 pin Y related_pin A when - cell_rise at slew 0.4, load 0.01"


def write_config(folder, position, corner, kit="ihp-sg13g2", cells=CELLS):
    text = BASE.read_text()
    changes = {
        'name = "sg13g2_typ"': f'name = "case_{position}"',
        'library = "trawlib_sg13g2_typ_1p20V_25C"': f'library = "case_{position}"',
        'kit = "ihp-sg13g2"': f'kit = "{kit}"',
        'signoff = "signoff/sg13g2_typ.toml"': f'signoff = "signoff/case_{position}.toml"',
        '[corner]\nname = "tt"': f'[corner]\nname = "{corner}"',
    }
    for old, new in changes.items():
        assert old in text
        text = text.replace(old, new, 1)
    lines = [f"cells = {cells!r}".replace("'", '"') if line.startswith("cells = ") else line
             for line in text.splitlines()]
    path = folder / "configs" / f"case_{position}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


class Set:
    """Three configs and libraries in a folder of their own, read with build/lib as the configs place them."""

    def __init__(self, folder):
        self.folder = folder
        self.configs = [write_config(folder, position, corner) for position, corner in CORNERS]
        (folder / "build" / "lib").mkdir(parents=True)
        for position, _ in CORNERS:
            shutil.copy(CASES / f"{position}.lib", self.library(position))
        self.pending = folder / "pending"
        self.pending.write_text("arc:*  an arc left out is listed under its own key\n")

    def library(self, position):
        return self.folder / "build" / "lib" / f"case_{position}.lib"

    def edit(self, position, change):
        library = parse_file(self.library(position))
        change(library)
        self.library(position).write_text(write_text(library))

    def list_rows(self, *rows):
        with self.pending.open("a") as stream:
            stream.writelines(f"{row}  left out in this test\n" for row in rows)

    def run(self, capsys, report=None):
        args = argparse.Namespace(configs=[str(path) for path in self.configs], pending=str(self.pending),
                                  report=str(report) if report else None)
        code = main(args)
        return code, capsys.readouterr().out


@pytest.fixture
def corners(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    return Set(tmp_path)


def table(library, cell, pin, related, name, when=None):
    owner = library.find("cell", cell).find("pin", pin)
    for group in owner.groups("timing") + owner.groups("internal_power"):
        if unquote(group.attribute("related_pin") or "-") != related:
            continue
        if when is not None and unquote(group.attribute("when") or "") != when:
            continue
        found = group.groups(name)
        if found:
            return group, found[0]
    raise KeyError(f"{cell}/{pin} {related} {name}")


def set_entry(cell, pin, related, name, row, column, value, when=None):
    def change(library):
        attribute = table(library, cell, pin, related, name, when)[1].complex_attribute("values")
        rows = [[text.strip() for text in unquote(line).split(",")] for line in attribute.values]
        rows[row][column] = value
        attribute.values = ['"' + ", ".join(numbers) + '"' for numbers in rows]
    return change


def remove_table(cell, pin, related, name, when=None):
    def change(library):
        group, found = table(library, cell, pin, related, name, when)
        group.children.remove(found)
    return change


def set_leakage(cell, when, value):
    def change(library):
        for group in library.find("cell", cell).groups("leakage_power"):
            if unquote(group.attribute("when")) == when:
                group.set("value", value)
    return change


def remove_cell(cell):
    def change(library):
        library.children.remove(library.find("cell", cell))
    return change


def summary(output, cell):
    return next(line for line in output.splitlines() if line.startswith(f"{cell}: "))


# a passing set

def test_passing_set_passes_with_its_counts(corners, capsys, tmp_path):
    report = tmp_path / "reports" / "corners.md"
    code, output = corners.run(capsys, report)
    assert code == 0, output
    assert output.splitlines()[-2].endswith("0 out of order, 0 other failures: pass")
    assert summary(output, "case_inv_1").startswith(
        "case_inv_1: delay 8 entries, 0 out of order, least ss/tt 1.3636, tt/ff 1.2500;")
    assert "case_nand2_1: delay 16 entries" in output
    assert "leakage 5 entries, 0 out of order" in summary(output, "case_nand2_1")
    assert "energy 20 entries" in summary(output, "case_nand2_1")
    text = report.read_text()
    assert "| case_inv_1 | delay | 8 | 0 | 1.3636 | case_inv_1 pin Y related_pin A when - cell_rise at slew 0.4, " \
           "load 0.04 | 1.2500 |" in text
    assert text.rstrip().endswith(": pass.")
    assert "sg13g2" not in text


def test_cli_runs_the_check(corners):
    result = trawlib("check", "corners", *corners.configs, "--pending", corners.pending, cwd=corners.folder)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1].endswith(": pass")


# delay order, both sides of each limit

def test_typical_just_above_slow_fails_naming_cell_arc_and_index(corners, capsys):
    corners.edit("typ", set_entry("case_inv_1", "Y", "A", "cell_rise", 1, 0, "0.0700001"))
    code, output = corners.run(capsys)
    assert code == 1
    assert f"fail: {INV_RISE}: ss 0.07, tt 0.0700001, ff 0.039, not strictly ss > tt > ff" in output
    assert "1 out of order" in output.splitlines()[-1]


def test_typical_just_below_slow_passes(corners, capsys):
    corners.edit("typ", set_entry("case_inv_1", "Y", "A", "cell_rise", 1, 0, "0.0699999"))
    code, output = corners.run(capsys)
    assert code == 0, output
    assert "least ss/tt 1.0000" in summary(output, "case_inv_1")


def test_equal_entries_fail(corners, capsys):
    corners.edit("typ", set_entry("case_inv_1", "Y", "A", "cell_rise", 1, 0, "0.0700"))
    code, output = corners.run(capsys)
    assert code == 1
    assert f"fail: {INV_RISE}: ss 0.07, tt 0.07, ff 0.039" in output


def test_fast_just_above_typical_fails(corners, capsys):
    corners.edit("fast", set_entry("case_nand2_1", "Y", "B", "cell_fall", 0, 1, "0.0970001", when="A"))
    code, output = corners.run(capsys)
    assert code == 1
    assert ("fail: case_nand2_1 pin Y related_pin B when A cell_fall at slew 0.1, load 0.04: "
            "ss 0.134, tt 0.097, ff 0.0970001") in output


def test_fast_just_below_typical_passes(corners, capsys):
    corners.edit("fast", set_entry("case_nand2_1", "Y", "B", "cell_fall", 0, 1, "0.0969999", when="A"))
    code, output = corners.run(capsys)
    assert code == 0, output


def test_least_ratio_is_found_in_either_order():
    first, second = ((1.2, 1.0, 0.5), "first"), ((1.1, 1.0, 0.9), "second")
    for entries in ([first, second], [second, first]):
        figures = Figures(2)
        for values, where in entries:
            figures.add(values, where)
        assert (figures.least[0].ratio, figures.least[0].where) == (pytest.approx(1.1), "second")
        assert (figures.least[1].ratio, figures.least[1].where) == (pytest.approx(1.0 / 0.9), "second")


def test_ratio_skips_entries_that_are_not_positive():
    figures = Figures(2)
    figures.add((-0.5, -1.0, -2.0), "negative")
    figures.add((2.0, 1.0, 0.0), "zero")
    assert figures.compared == 2 and figures.out_of_order == 0
    assert figures.least[0].where == "zero" and figures.least[1].where == "-"


# reported figures

def test_slew_energy_and_leakage_out_of_order_are_reported_and_pass(corners, capsys, tmp_path):
    corners.edit("typ", set_entry("case_inv_1", "Y", "A", "rise_transition", 0, 1, "0.1750"))
    corners.edit("fast", set_entry("case_nand2_1", "A", "-", "rise_power", 0, 0, "0.0031"))
    corners.edit("slow", set_leakage("case_nand2_1", "A&B", "89"))
    report = tmp_path / "corners.md"
    code, output = corners.run(capsys, report)
    assert code == 0, output
    assert "slew 8 entries, 1 out of order" in summary(output, "case_inv_1")
    assert "energy 20 entries, 1 out of order" in summary(output, "case_nand2_1")
    assert "leakage 5 entries, 1 out of order" in summary(output, "case_nand2_1")
    text = report.read_text()
    assert ("| slew | case_inv_1 pin Y related_pin A when - rise_transition | 1 | 4 | slew 0.1, load 0.04 | "
            "0.17 | 0.175 | 0.093 |") in text
    assert "| energy | case_nand2_1 pin A related_pin - when !B rise_power | 1 | 2 | slew 0.1 |" in text
    assert "| leakage | case_nand2_1 leakage_power when A&B | 1 | 1 | - | 89 | 90 | 45 |" in text
    assert text.rstrip().endswith(": pass.")


# inputs that are missing or can't be read

def test_missing_library_fails_naming_it(corners, capsys, tmp_path):
    corners.library("fast").unlink()
    report = tmp_path / "corners.md"
    code, output = corners.run(capsys, report)
    assert code == 1
    assert "build/lib/case_fast.lib: no library" in output
    assert report.read_text().rstrip().endswith("Corners: fail.")


def test_garbled_library_fails(corners, capsys):
    corners.library("typ").write_text(corners.library("typ").read_text()[:-40])
    code, output = corners.run(capsys)
    assert code == 1
    assert "corners: fail:" in output


def test_table_that_cannot_be_read_fails(corners, capsys):
    corners.edit("slow", set_entry("case_nand2_1", "Y", "A", "cell_rise", 0, 0, "fast", when="B"))
    code, output = corners.run(capsys)
    assert code == 1
    assert "expected a finite number, found 'fast'" in output


def test_values_that_do_not_fit_the_indices_fail(corners, capsys):
    def change(library):
        attribute = table(library, "case_inv_1", "Y", "A", "cell_fall")[1].complex_attribute("values")
        attribute.values = attribute.values[:1]
    corners.edit("typ", change)
    code, output = corners.run(capsys)
    assert code == 1
    assert "2 values for the 2 x 2 points" in output


def test_missing_pending_list_fails(corners, capsys):
    corners.pending.unlink()
    code, output = corners.run(capsys)
    assert code == 1
    assert "no pending list" in output


def test_unequal_units_fail(corners, capsys):
    corners.edit("fast", lambda library: library.set("leakage_power_unit", '"1nW"'))
    code, output = corners.run(capsys)
    assert code == 1
    assert "leakage_power_unit differs" in output


# configs

def test_config_of_another_kit_fails_naming_both(corners, capsys):
    corners.configs[2] = write_config(corners.folder, "fast", "ff", kit="sky130hd")
    code, output = corners.run(capsys)
    assert code == 1
    assert "names kit sky130hd" in output and "names kit ihp-sg13g2" in output


def test_unknown_kit_is_refused(corners, capsys):
    corners.configs[1] = write_config(corners.folder, "typ", "tt", kit="nokit")
    code, output = corners.run(capsys)
    assert code == 1
    assert "kit 'nokit' is not one of" in output


def test_cell_of_one_config_is_needed_in_every_library(corners, capsys):
    corners.configs[1] = write_config(corners.folder, "typ", "tt", cells=CELLS + ["case_buf_1"])
    code, output = corners.run(capsys)
    assert code == 1
    for corner in ("ss", "tt", "ff"):
        assert f"fail: case_buf_1 is not in the library at {corner}" in output


# cells and tables left out

def test_cell_missing_at_one_corner_fails(corners, capsys):
    corners.edit("fast", remove_cell("case_nand2_1"))
    corners.list_rows("case_fast:liberty:case_nand2_1/ss/present")
    code, output = corners.run(capsys)
    assert code == 1
    assert "fail: case_nand2_1 is not in the library at ff (build/lib/case_fast.lib)" in output


def test_cell_missing_at_one_corner_and_listed_is_reported(corners, capsys, tmp_path):
    corners.edit("fast", remove_cell("case_nand2_1"))
    corners.list_rows("case_fast:liberty:case_nand2_1/ff/present")
    report = tmp_path / "corners.md"
    code, output = corners.run(capsys, report)
    assert code == 0, output
    assert "case_nand2_1: left out at ff, listed as case_fast:liberty:case_nand2_1/ff/present" in output
    assert "1 cells compared, 1 left out and listed" in output
    assert "| case_nand2_1 | ff | `case_fast:liberty:case_nand2_1/ff/present` |" in report.read_text()


def test_every_cell_left_out_fails(corners, capsys):
    for cell in CELLS:
        corners.edit("fast", remove_cell(cell))
        corners.list_rows(f"case_fast:liberty:{cell}/ff/present")
    code, output = corners.run(capsys)
    assert code == 1
    assert "fail: no cell was compared" in output


def test_listed_cell_that_is_present_is_noted(corners, capsys):
    corners.list_rows("case_slow:liberty:case_inv_1/ss/present")
    code, output = corners.run(capsys)
    assert code == 0, output
    assert "note: case_inv_1 is in the library at ss" in output


def test_delay_table_at_two_corners_fails_unless_listed(corners, capsys, tmp_path):
    corners.edit("typ", remove_table("case_inv_1", "Y", "A", "cell_fall"))
    code, output = corners.run(capsys)
    assert code == 1
    assert "fail: case_inv_1 pin Y related_pin A when - cell_fall is only at ss, ff and on no pending row" in output

    corners.list_rows("arc:case_inv_1/A/slowest/timing")
    report = tmp_path / "corners.md"
    code, output = corners.run(capsys, report)
    assert code == 0, output
    assert "left out, listed as arc:case_inv_1/A/slowest/timing" in report.read_text()


def test_delay_table_with_when_is_covered_by_its_state_row(corners, capsys):
    corners.edit("fast", remove_table("case_nand2_1", "Y", "A", "cell_rise", when="B"))
    corners.list_rows("arc:case_nand2_1/B/A/timing")
    code, output = corners.run(capsys)
    assert code == 1
    corners.list_rows("arc:case_nand2_1/A/B/timing")
    code, output = corners.run(capsys)
    assert code == 0, output


def test_slew_table_at_two_corners_is_reported(corners, capsys, tmp_path):
    corners.edit("slow", remove_table("case_inv_1", "Y", "A", "fall_transition"))
    report = tmp_path / "corners.md"
    code, output = corners.run(capsys, report)
    assert code == 0, output
    assert "| case_inv_1 pin Y related_pin A when - fall_transition | tt, ff | reported |" in report.read_text()


# shared index points

def index_of(cell, pin, related, name, which, text, when=None, values=None):
    def change(library):
        found = table(library, cell, pin, related, name, when)[1]
        found.complex_attribute(which).values = [f'"{text}"']
        if values is not None:
            found.complex_attribute("values").values = values
    return change


def test_table_without_shared_points_fails(corners, capsys):
    corners.edit("typ", index_of("case_nand2_1", "Y", "A", "cell_rise", "index_2", "0.02, 0.05", when="B"))
    code, output = corners.run(capsys)
    assert code == 1
    assert ("fail: case_nand2_1 pin Y related_pin A when B cell_rise: no index point is shared by the 3 libraries"
            in output)


def test_only_shared_points_are_compared(corners, capsys):
    rows = ['"0.0310, 0.0780"', '"0.0400, 0.1000"', '"0.0470, 0.0940"']
    corners.edit("fast", index_of("case_nand2_1", "Y", "A", "cell_rise", "index_1", "0.1, 0.2, 0.4", when="B",
                                  values=rows))
    code, output = corners.run(capsys)
    assert code == 0, output
    assert "delay 16 entries, 0 out of order" in summary(output, "case_nand2_1")


def test_index_values_are_one_point_within_the_relative_limit(corners, capsys):
    corners.edit("typ", index_of("case_nand2_1", "Y", "A", "cell_rise", "index_1", "0.10000000005, 0.4", when="B"))
    code, output = corners.run(capsys)
    assert code == 0, output
    assert "delay 16 entries" in summary(output, "case_nand2_1")

    corners.edit("typ", index_of("case_nand2_1", "Y", "A", "cell_rise", "index_1", "0.1000000002, 0.4", when="B"))
    code, output = corners.run(capsys)
    assert code == 0, output
    assert "delay 14 entries" in summary(output, "case_nand2_1")


def test_cell_without_delay_tables_fails(corners, capsys):
    def change(library):
        pin = library.find("cell", "case_inv_1").find("pin", "Y")
        pin.children = [child for child in pin.children if getattr(child, "name", "") != "timing"]
    for position, _ in CORNERS:
        corners.edit(position, change)
    code, output = corners.run(capsys)
    assert code == 1
    assert "fail: case_inv_1: no delay entry is shared by the 3 libraries" in output


def test_shared_positions_match_each_index():
    assert shared_positions([(0.1, 0.2, 0.4), (0.1, 0.4), (0.05, 0.1, 0.4)]) == [(0, 0, 1), (2, 1, 2)]
    assert shared_positions([(0.1, 0.4), (0.15, 0.45), (0.1, 0.4)]) == []
