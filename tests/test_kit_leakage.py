import argparse
import json
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from trawlib.checks import kit_leakage, kit_power
from trawlib.checks.kit_leakage import KitLeakageError, bins, median, median_magnitude, worst
from trawlib.checks.kit_power import read_library
from trawlib.liberty import parse_file, write_text

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "configs/sg13g2_typ.toml"
CASES = ROOT / "tests/cases/kit_leakage"
OURS = CASES / "ours.lib"
KIT = CASES / "kit.lib"
RAW = CASES / "raw"
CELLS = ["case_inv_1", "case_nand2_1"]


def compared(ours=OURS, kit=KIT, raw=RAW, cells=CELLS, primary="VDD"):
    results, _ = kit_leakage.compare((read_library(ours, "library"), read_library(kit, "kit")), (ours, kit), cells,
                                     lambda cell: raw / f"{cell}.json", "case", primary)
    return {result.cell: result for result in results}


def states(result):
    return {state.when: state for state in result.states}


def edited(tmp_path, path, old, new, name):
    text = path.read_text()
    assert text.count(old) == 1
    changed = tmp_path / name
    changed.write_text(text.replace(old, new))
    return changed


def raw_folder(tmp_path, change=None):
    """A copy of the raw files, with change(cell, raw) applied to each."""
    folder = tmp_path / "build" / "raw" / "case"
    folder.mkdir(parents=True, exist_ok=True)
    for path in RAW.glob("*.json"):
        raw = json.loads(path.read_text())
        if change:
            change(raw["cell"], raw)
        (folder / path.name).write_text(json.dumps(raw))
    return folder


def fail_state(cell, raw):
    if cell == "case_inv_1":
        raw["leakage"]["states"][0] = {"when": "!A", "state": {"A": 0}, "status": "failed",
                                       "reason": "the operating point did not converge"}


def without_inv_leakage(tmp_path):
    library = parse_file(OURS)
    cell = library.find("cell", "case_inv_1")
    cell.children = [child for child in cell.children
                     if getattr(child, "name", "") not in ("leakage_power", "cell_leakage_power")]
    path = tmp_path / "inv_left_out.lib"
    path.write_text(write_text(library))
    return path


# matching by logic


def test_kit_when_naming_the_output_matches_both_rails():
    found = states(compared()["case_inv_1"])
    assert (found["A"].kit_when, found["!A"].kit_when) == ("A&!Y", "!A&Y")


def test_kit_whens_without_the_output_and_in_other_syntax():
    found = states(compared()["case_nand2_1"])
    assert [found[when].kit_when for when in ("!A&!B", "!A&B", "A&!B", "A&B")] == [
        "!A&!B&Y", "!A*B", "A&!B", "(A&B&!Y)",
    ]


def test_no_kit_group_holds_fails(tmp_path):
    kit = edited(tmp_path, KIT, 'when : "A&!Y";', 'when : "A&Y";', "none.lib")
    with pytest.raises(KitLeakageError, match="no leakage_power group of case_inv_1 holds in A with Y=0"):
        compared(kit=kit)


def test_two_kit_groups_holding_fail(tmp_path):
    kit = edited(tmp_path, KIT, 'when : "A&!B";', 'when : "A";', "two.lib")
    with pytest.raises(KitLeakageError, match=r"case_nand2_1 when A and \(A&B&!Y\) both hold in A&B"):
        compared(kit=kit)


def test_kit_when_that_cannot_be_parsed_fails(tmp_path):
    kit = edited(tmp_path, KIT, 'when : "!A*B";', 'when : "!A*(B";', "garbled_when.lib")
    with pytest.raises(KitLeakageError, match=r"case_nand2_1 when !A\*\(B"):
        compared(kit=kit)


def test_our_when_of_two_states_fails(tmp_path):
    ours = edited(tmp_path, OURS, 'when : "A&!B";', 'when : "A";', "wide.lib")
    with pytest.raises(KitLeakageError, match="case_nand2_1: leakage_power when A holds in 2 states, not one"):
        compared(ours=ours)


def test_our_state_written_twice_fails(tmp_path):
    ours = edited(tmp_path, OURS, 'when : "A&!B";', 'when : "A&B";', "twice.lib")
    with pytest.raises(KitLeakageError, match="two leakage_power groups hold in A&B"):
        compared(ours=ours)


def test_our_missing_state_fails(tmp_path):
    library = parse_file(OURS)
    cell = library.find("cell", "case_nand2_1")
    cell.children.remove(cell.groups("leakage_power")[2])
    ours = tmp_path / "three.lib"
    ours.write_text(write_text(library))
    with pytest.raises(KitLeakageError, match="case_nand2_1 has no leakage_power group of A&!B"):
        compared(ours=ours)


def test_kit_value_of_zero_fails(tmp_path):
    kit = edited(tmp_path, KIT, "value : 48;", "value : 0;", "zero.lib")
    with pytest.raises(KitLeakageError, match="case_nand2_1 leakage when A&!B is 0, so no error can be formed"):
        compared(kit=kit)


# figures against hand calculations


def test_one_state_error_in_both_units():
    state = states(compared()["case_inv_1"])["A"]
    # ours 0.07848 nW, the kit 80 pW
    assert state.ours == pytest.approx(78.48e-12)
    assert state.kit == pytest.approx(80e-12)
    assert state.error == pytest.approx((78.48 - 80) / 80 * 100)


def test_cell_figures():
    result = compared()["case_inv_1"]
    # 61.44 pW against 60 pW; states -1.9 % and +11 %
    assert result.error == pytest.approx(2.4)
    assert result.median == pytest.approx(4.55)
    assert kit_leakage.cell_fields(result) == ("case_inv_1", "2 of 2", "61.44", "60", "2.40", "4.55")
    assert compared()["case_nand2_1"].median == pytest.approx(10.0)


def test_cell_shares():
    result = compared()["case_inv_1"]
    # A: 1.2 V x 45 pA from VDD, 1.2 V x 20.4 pA from A; !A: 1.2 V x 37 pA from VDD, A at 0 V
    assert result.power("VDD") == pytest.approx(54e-12 + 44.4e-12)
    assert result.power("VSS") == 0.0
    assert result.power("inputs") == pytest.approx(24.48e-12)
    assert kit_leakage.share_fields(result, ["VDD", "inputs"]) == ("case_inv_1", "2 of 2", "122.9", "80.1", "19.9")


def with_nwell(cell, raw):
    """A second supply pin VNW at 1.2 V beside VDD, drawing 10 pA in case_inv_1 with A high that VSS takes back."""
    raw["leakage"]["supply_sources"]["VNW"] = "vvnw"
    for record in raw["leakage"]["states"]:
        current = 1e-11 if cell == "case_inv_1" and record["state"]["A"] == 1 else 0.0
        record["currents_a"]["vvnw"] = current
        record["currents_a"]["vvss"] -= current
        record["levels_v"]["vvnw"] = 1.2
        record["power_w"] += 1.2 * current


def test_every_supply_pin_has_its_share(tmp_path):
    results = compared(raw=raw_folder(tmp_path, with_nwell))
    shown, silent = kit_leakage.sources(list(results.values()), "VDD")
    assert (shown, silent) == (["VDD", "VNW", "inputs"], ["VSS"])
    result = results["case_inv_1"]
    assert result.power("VNW") == pytest.approx(12e-12)
    # VDD 98.4 pW, VNW 12 pW and the inputs 24.48 pW of 134.88 pW
    assert kit_leakage.share_fields(result, shown) == ("case_inv_1", "2 of 2", "134.9", "73.0", "8.9", "18.1")
    text = kit_leakage.report_text("command", OURS, KIT, list(results.values()), [(1e-18, 1e-4)], "VDD")
    assert "| cell | states measured | power pW | VDD % | VNW % | inputs % |" in text
    assert "VSS delivers no power in any measured state and has no column." in text
    assert "| cell | state | kit when | ours pW | kit pW | error % | VNW % | inputs % |" in text
    # 12 pW and 24.48 pW of the 90.48 pW measured in A
    assert "| case_inv_1 | A | `A&!Y` | 78.48 | 80 | -1.90 | 13.3 | 27.1 |" in text


@pytest.mark.parametrize("order", [1, -1])
def test_largest_share_outside_the_primary_pin_in_both_orders(order):
    states = [SimpleNamespace(name=name, measured=kit_leakage.Measured((("VDD", vdd), ("inputs", inputs)),
                                                                       vdd + inputs))
              for name, vdd, inputs in (("low", 9.0, 1.0), ("high", 6.0, 4.0), ("middle", 8.0, 2.0))][::order]
    assert kit_leakage.largest_outside(states, "VDD").name == "high"


def test_primary_power_pin_only(tmp_path):
    def without_inputs(cell, raw):
        for record in raw["leakage"]["states"]:
            for source in record["currents_a"]:
                if source.startswith("vin_"):
                    record["power_w"] -= record["levels_v"][source] * record["currents_a"][source]
                    record["currents_a"]["vvss"] += record["currents_a"][source]
                    record["currents_a"][source] = 0.0

    results = list(compared(raw=raw_folder(tmp_path, without_inputs)).values())
    assert kit_leakage.sources(results, "VDD") == (["VDD"], ["VSS", "inputs"])
    text = kit_leakage.report_text("command", OURS, KIT, results, [(1e-18, 1e-4)], "VDD")
    assert "VSS and the input sources deliver no power in any measured state and have no column." in text
    assert "Every compared state draws its power from VDD alone." in text
    assert "| cell | state | kit when | ours pW | kit pW | error % |\n" in text


def test_primary_power_pin_not_in_the_raw_fails():
    with pytest.raises(KitLeakageError, match=r"supply sources of \['VDD', 'VSS'\], not of the primary power pin VPWR"):
        compared(primary="VPWR")


def test_kit_conditions_naming_the_output_are_counted():
    results = compared()
    # both of case_inv_1, and !A&!B&Y and (A&B&!Y) of case_nand2_1
    assert [(result.kit_naming_output, result.kit_groups) for result in results.values()] == [(2, 2), (2, 4)]
    text = kit_leakage.report_text("command", OURS, KIT, list(results.values()), [(1e-18, 1e-4)], "VDD")
    assert "The output pin is named in 4 of the kit's 6 conditions of these cells." in text
    assert "leakage_power_unit of their own file (ours 1 nW, the kit's 1 pW)" in text


def test_median_magnitude_and_worst_of_all_states():
    every = [state for result in compared().values() for state in result.states]
    # errors -1.9, 11, 20, -10, 0, 40
    assert median_magnitude([state.error for state in every]) == pytest.approx(10.5)
    assert (worst(every).cell, worst(every).when) == ("case_nand2_1", "A&B")


@pytest.mark.parametrize("values", [[3.0, -5.0, 4.0], [4.0, -5.0, 3.0]])
def test_median_in_both_orders(values):
    assert median(values) == 3.0


@pytest.mark.parametrize("values", [[-5.0, 1.0, 2.0, 4.0], [4.0, 2.0, 1.0, -5.0]])
def test_median_magnitude_in_both_orders(values):
    assert median_magnitude(values) == 3.0


@pytest.mark.parametrize("values", [[-4.0, 3.0, 1.0], [1.0, 3.0, -4.0]])
def test_worst_in_both_orders(values):
    assert worst([SimpleNamespace(error=value) for value in values]).error == -4.0


def test_histogram_bins():
    # 51 bins of 1 % and 26 of 2 % are too many, so 11 of 5 % from -10 %
    found = bins([-1.9, 11.0, 20.0, -10.0, 0.0, 40.0])
    assert [(lower, upper) for lower, upper, _ in found][:2] == [(-10.0, -5.0), (-5.0, 0.0)]
    assert [count for _, _, count in found] == [1, 1, 1, 0, 1, 0, 1, 0, 0, 0, 1]


def test_histogram_of_one_value():
    assert bins([7.0]) == [(pytest.approx(7.0), pytest.approx(7.01), 1)]


# failed states


def test_failed_state_is_listed_and_the_cell_not_compared(tmp_path):
    folder = raw_folder(tmp_path, fail_state)
    results = compared(ours=without_inv_leakage(tmp_path), raw=folder)
    result = results["case_inv_1"]
    assert (result.ours, result.states) == (None, ())
    assert [(item.when, item.reason) for item in result.failed] == [("!A", "the operating point did not converge")]
    assert kit_leakage.share_fields(result, ["VDD"])[1] == "1 of 2"
    text = kit_leakage.report_text("command", OURS, KIT, list(results.values()), [(1e-18, 1e-4)], "VDD")
    assert "| case_inv_1 | !A | the operating point did not converge |" in text
    assert "| case_inv_1 | 0 of 2 | - | 60 | - | - |" in text


def test_failed_state_while_the_library_holds_leakage_fails(tmp_path):
    with pytest.raises(KitLeakageError, match="case_inv_1 has leakage although its raw state !A failed"):
        compared(raw=raw_folder(tmp_path, fail_state))


def test_library_without_leakage_of_a_measured_cell_fails(tmp_path):
    with pytest.raises(KitLeakageError, match="case_inv_1 has no cell_leakage_power"):
        compared(ours=without_inv_leakage(tmp_path))


# inputs that fail


def test_missing_raw_file_fails(tmp_path):
    folder = raw_folder(tmp_path)
    (folder / "case_nand2_1.json").unlink()
    with pytest.raises(ValueError, match="case_nand2_1.json: no raw measurements"):
        compared(raw=folder)


def test_raw_without_leakage_fails(tmp_path):
    folder = raw_folder(tmp_path, lambda cell, raw: raw.pop("leakage"))
    with pytest.raises(KitLeakageError, match="no leakage measurements"):
        compared(raw=folder)


def test_raw_without_a_state_fails(tmp_path):
    folder = raw_folder(tmp_path, lambda cell, raw: raw["leakage"]["states"].pop())
    with pytest.raises(KitLeakageError, match="no leakage state A"):
        compared(raw=folder)


def test_power_that_is_not_the_sum_of_its_terms_fails(tmp_path):
    def change(cell, raw):
        raw["leakage"]["states"][1]["power_w"] = 5.4e-11

    with pytest.raises(KitLeakageError, match="not the sum 7.848e-11 W"):
        compared(raw=raw_folder(tmp_path, change))


def test_unknown_status_fails(tmp_path):
    def change(cell, raw):
        raw["leakage"]["states"][0]["status"] = "pending"

    with pytest.raises(KitLeakageError, match="status 'pending', neither ok nor failed"):
        compared(raw=raw_folder(tmp_path, change))


def test_garbled_unit_fails(tmp_path):
    ours = edited(tmp_path, OURS, 'leakage_power_unit : "1nW";', 'leakage_power_unit : "1nA";', "unit.lib")
    with pytest.raises(KitLeakageError, match="leakage_power_unit is '\"1nA\"'"):
        compared(ours=ours)


# the command


def config_file(tmp_path):
    text = CONFIG.read_text()
    text = re.sub(r"(?m)^name = .*$", 'name = "case"', text)
    text = re.sub(r"(?m)^liberty = .*$", f'liberty = "{KIT}"', text)
    text = re.sub(r"(?m)^cells = .*$", 'cells = ["case_inv_1", "case_nand2_1"]', text)
    path = tmp_path / "case.toml"
    path.write_text(text)
    return path


def test_command_writes_both_reports(tmp_path, monkeypatch, capsys):
    raw_folder(tmp_path)
    monkeypatch.chdir(tmp_path)
    args = argparse.Namespace(config=str(config_file(tmp_path)), library=str(OURS), cells=None,
                              report="reports/kit_power.md", leakage_report="reports/kit_leakage.md")
    assert kit_power.main(args) == 0
    out = capsys.readouterr().out
    assert "case_inv_1: cell leakage error 2.40 %, median state error 4.55 %" in out
    assert "all: median magnitude 10.50 % over 6 states" in out
    text = (tmp_path / "reports" / "kit_leakage.md").read_text()
    assert "--leakage-report reports/kit_leakage.md`" in text
    assert "The largest is 40.00 % in case_nand2_1 with A&B (ours 84 pW, kit 60 pW)." in text
    assert ("In case_inv_1 with A, the state with the largest share outside VDD, VDD delivers 54 pW and all sources "
            "together 78.48 pW, where the kit holds 80 pW.") in text
    assert "| case_inv_1 | A | `A&!Y` | 78.48 | 80 | -1.90 | 31.2 |" in text
    assert "VSS delivers no power in any measured state and has no column." in text
    assert "Every leakage state of the raw measurements has converged." in text
    assert (tmp_path / "reports" / "kit_power.md").is_file()


def test_command_line_reaches_the_leakage_report(tmp_path, monkeypatch):
    from trawlib.cli import main

    raw_folder(tmp_path)
    monkeypatch.chdir(tmp_path)
    words = ["check", "kit", str(config_file(tmp_path)), "--library", str(OURS), "--report", "kit.md",
             "--leakage-report", "leakage.md", "--cells", "case_nand2_1"]
    assert main(words) == 0
    assert "cells case_nand2_1." in (tmp_path / "leakage.md").read_text()


def test_command_with_missing_raw_writes_no_report(tmp_path, monkeypatch, capsys):
    folder = raw_folder(tmp_path)
    shutil.rmtree(folder)
    monkeypatch.chdir(tmp_path)
    args = argparse.Namespace(config=str(config_file(tmp_path)), library=str(OURS), cells=None,
                              report="kit_power.md", leakage_report="kit_leakage.md")
    assert kit_power.main(args) == 1
    assert "no raw measurements" in capsys.readouterr().err
    assert not (tmp_path / "kit_leakage.md").exists()
    assert not (tmp_path / "kit_power.md").exists()


def test_power_is_checked_against_the_top_level(tmp_path):
    # currents that leave 1e-14 A in their sum, as the rounding of a large current from the top leaves them:
    # power_w is the figure at the ground pins, 1.2 V times the 6.54e-11 A that VSS takes back
    def change(cell, raw):
        if cell == "case_inv_1":
            raw["leakage"]["states"][1]["currents_a"]["vvdd"] = 4.501e-11

    compared(raw=raw_folder(tmp_path, change))

    def wrong(cell, raw):
        change(cell, raw)
        if cell == "case_inv_1":
            raw["leakage"]["states"][1]["power_w"] = 1.2 * (4.501e-11 + 2.04e-11)

    with pytest.raises(KitLeakageError, match="not the sum 7.848e-11 W"):
        compared(raw=raw_folder(tmp_path / "wrong", wrong))
