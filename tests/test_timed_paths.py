import math
from types import SimpleNamespace

import pytest

from conftest import LIBRARY, ROOT
from trawlib.characterize import config as config_module
from trawlib.characterize.logic import Function
from trawlib.power.simulate import Cell, library_cells
from trawlib.spice.deck import seconds
from trawlib.spice.program import DeckError
from trawlib.study import timed_paths
from trawlib.study.chains import Chain, Stage
from trawlib.study.timed_paths import (
    Row, Setting, TimedPath, TimedPathError, check_chain, choose, deck_text, parse_sta, sensitise, spice_delays,
    worst,
)

CONFIG = ROOT / "configs" / "sg13g2_typ.toml"


def chain_of(*stages):
    first, *rest = stages
    return Chain("chain_900", (Stage(first, None), *(Stage(*stage.split(":")) for stage in rest)))


# sensitising constants


@pytest.mark.parametrize("cell, driven, side, sense", [
    ("sg13g2_inv_1", "A", {}, -1),
    ("sg13g2_buf_8", "A", {}, 1),
    ("sg13g2_nand3_1", "C", {"i1_A": 1, "i1_B": 1}, -1),
    ("sg13g2_mux2_1", "S", {"i1_A0": 0, "i1_A1": 1}, 1),
    ("sg13g2_mux2_1", "A1", {"i1_A0": 0, "i1_S": 1}, 1),
    ("sg13g2_a221oi_1", "B2", {"i1_A1": 0, "i1_A2": 0, "i1_B1": 1, "i1_C1": 0}, -1),
    ("sg13g2_nor2b_2", "B_N", {"i1_A": 0}, 1),
    ("sg13g2_xnor2_1", "B", {"i1_A": 0}, -1),
])
def test_each_cell_is_sensitised_through_its_driven_pin(cells, cell, driven, side, sense):
    timed = sensitise(chain_of("sg13g2_buf_8", f"{cell}:{driven}"), cells)
    assert timed.side == side
    assert timed.arcs[1] == (cell, driven, next(iter(cells[cell].outputs)), sense)
    assert timed.pins == ["i0_A", "u0/A", "u0/X", f"u1/{driven}", f"u1/{timed.arcs[1][2]}", "y"]


@pytest.mark.parametrize("cell, pin, side", [
    ("sg13g2_inv_1", "A", {}),
    ("sg13g2_buf_8", "A", {}),
    ("sg13g2_nand3_1", "A", {"i0_B": 1, "i0_C": 1}),
    ("sg13g2_mux2_1", "A0", {"i0_A1": 0, "i0_S": 0}),
    ("sg13g2_a221oi_1", "A1", {"i0_A2": 1, "i0_B1": 0, "i0_B2": 0, "i0_C1": 0}),
    ("sg13g2_nor2b_2", "A", {"i0_B_N": 1}),
    ("sg13g2_xnor2_1", "A", {"i0_B": 0}),
])
def test_the_path_starts_at_the_first_input_in_library_order(cells, cell, pin, side):
    timed = sensitise(chain_of(cell, "sg13g2_inv_1:A"), cells)
    assert timed.input == f"i0_{pin}"
    assert timed.side == side


def test_a_mux_select_path_has_unequal_data_inputs(cells):
    timed = sensitise(chain_of("sg13g2_inv_1", "sg13g2_mux2_1:S"), cells)
    assert timed.side["i1_A0"] != timed.side["i1_A1"]


def test_a_pin_that_never_moves_the_output_fails():
    cells = {
        "sg13g2_inv_1": Cell("sg13g2_inv_1", ["A"], {"Y": Function("!A")}),
        "stuck": Cell("stuck", ["A", "B"], {"Y": Function("A")}),
    }
    with pytest.raises(TimedPathError, match="stage 1: no state of stuck lets B move Y"):
        sensitise(chain_of("sg13g2_inv_1", "stuck:B"), cells)
    rows, _ = check_chain(Setting(None, LIBRARY, cells, {}, 0.1, 10.0), chain_of("sg13g2_inv_1", "stuck:B"),
                          ROOT / "build" / "unused", 10.0)
    assert [row.passed for row in rows] == [False, False]
    assert all("no state of stuck" in row.reason for row in rows)


@pytest.mark.parametrize("failing", ["run_sta", "run_spice"])
def test_a_failed_tool_fails_the_chain(cells, tmp_path, monkeypatch, failing):
    def fail(*args):
        raise DeckError(f"{failing} failed")

    monkeypatch.setattr(timed_paths, "run_sta", lambda *args: {"rise": {"max": 1e-10, "min": 1e-10},
                                                              "fall": {"max": 1e-10, "min": 1e-10}})
    monkeypatch.setattr(timed_paths, "run_spice", lambda *args: {"rise": 1e-10, "fall": 1e-10})
    monkeypatch.setattr(timed_paths, failing, fail)
    rows, _ = check_chain(Setting(None, LIBRARY, cells, {}, 0.1, 10.0), chain_of("sg13g2_inv_1", "sg13g2_buf_8:A"),
                          tmp_path, 10.0)
    assert [(row.passed, row.reason) for row in rows] == [(False, f"{failing} failed")] * 2


# edge and sense bookkeeping


def test_edges_through_an_inverting_and_a_non_inverting_stage(cells):
    inverting = sensitise(chain_of("sg13g2_buf_8", "sg13g2_inv_1:A"), cells)
    assert inverting.sense == -1
    assert (inverting.output_edge("rise"), inverting.output_edge("fall")) == ("fall", "rise")
    twice = sensitise(chain_of("sg13g2_inv_1", "sg13g2_nand3_1:B", "sg13g2_buf_8:A"), cells)
    assert twice.sense == 1
    assert (twice.output_edge("rise"), twice.output_edge("fall")) == ("rise", "fall")


def test_the_deck_waits_for_the_output_edge_of_the_path(cells, monkeypatch):
    monkeypatch.chdir(ROOT)
    config = config_module.load(CONFIG)
    chain = chain_of("sg13g2_buf_8", "sg13g2_inv_1:A")
    ports = {"sg13g2_buf_8": ["X", "A", "VDD", "VSS"], "sg13g2_inv_1": ["Y", "A", "VDD", "VSS"]}
    text = deck_text(Setting(config, LIBRARY, cells, ports, 0.1, 10.0), chain, sensitise(chain, cells))
    # deck times carry every digit of the double, 0.2 ns as 2.0000000000000003e-10
    rise, fall = seconds(0.2), seconds(3.2)
    assert f"trig v(i0_A) val=0.6 rise=1 targ v(y) val=0.6 fall=1 td={rise}" in text
    assert f"trig v(i0_A) val=0.6 fall=1 targ v(y) val=0.6 rise=1 td={fall}" in text
    source = next(line for line in text.splitlines() if line.startswith("vpath i0_A 0 pwl("))
    corners = [float(word) for word in source[len("vpath i0_A 0 pwl("):-1].split()]
    assert corners == pytest.approx([0, 0, 0.2e-9, 0, 0.3e-9, 1.2, 3.2e-9, 1.2, 3.3e-9, 0], rel=1e-12, abs=1e-24)
    assert float(rise) == 0.2 * 1e-9 and float(fall) == 3.2 * 1e-9


def levels(start, between, end):
    return {"delay_rise": 1e-10, "delay_fall": 2e-10, "level_start": start, "level_between": between,
            "level_end": end}


def test_an_inverting_path_starts_high_and_must_settle(cells):
    timed = sensitise(chain_of("sg13g2_inv_1", "sg13g2_buf_8:A"), cells)
    assert spice_delays(levels(1.2, 0.0, 1.19), timed, 1.2) == {"rise": 1e-10, "fall": 2e-10}
    with pytest.raises(TimedPathError, match="level_between"):
        spice_delays(levels(1.2, 0.03, 1.2), timed, 1.2)
    with pytest.raises(TimedPathError, match="level_start"):
        spice_delays(levels(0.0, 1.2, 0.0), timed, 1.2)
    with pytest.raises(TimedPathError, match="not positive"):
        spice_delays({**levels(1.2, 0.0, 1.2), "delay_fall": -1e-11}, timed, 1.2)


# OpenSTA's output

PINS = "y u1/Y u1/A u0/X u0/A i0_A"
OUTPUT = f"""trawlib: paths rise 2
trawlib: path rise min v 1.5e-10 {PINS}
trawlib: path rise max v 1.6e-10 {PINS}
trawlib: paths fall 2
trawlib: path fall min ^ 1.7e-10 {PINS}
trawlib: path fall max ^ 1.8e-10 {PINS}
"""


@pytest.fixture
def inverting(cells):
    return sensitise(chain_of("sg13g2_buf_8", "sg13g2_inv_1:A"), cells)


def test_opensta_output_is_read(inverting):
    assert parse_sta(OUTPUT, inverting) == {"rise": {"max": 1.6e-10, "min": 1.5e-10},
                                            "fall": {"max": 1.8e-10, "min": 1.7e-10}}


@pytest.mark.parametrize("text, message", [
    ("Warning: path_delay.tcl line 9, port 'i0_B' not found.\n" + OUTPUT, "unexpected output"),
    (OUTPUT.replace("1.6e-10", "1.6e-1x"), "not a number"),
    (OUTPUT.replace("1.6e-10", "nan"), "not a positive delay"),
    (OUTPUT.replace("max v", "max ^"), "ends the rise path with"),
    (OUTPUT.replace(f"1.8e-10 {PINS}", "1.8e-10 y u1/Y u1/A i0_A"), "runs through"),
    (OUTPUT.replace("trawlib: path fall max", "trawlib: path fall min"), "second min path"),
    (OUTPUT.replace("trawlib: paths fall 2", "trawlib: paths fall 3"), "counted 3 paths"),
])
def test_garbled_opensta_output_fails(inverting, text, message):
    with pytest.raises(TimedPathError, match=message):
        parse_sta(text, inverting)


def test_a_missing_path_fails(inverting):
    missing = "trawlib: paths rise 0\n" + OUTPUT.split("\n", 3)[3]
    with pytest.raises(TimedPathError, match="no max path from a rise"):
        parse_sta(missing, inverting)
    with pytest.raises(TimedPathError, match="no path count for a rise"):
        parse_sta(OUTPUT.split("\n", 3)[3], inverting)
    with pytest.raises(TimedPathError, match="no path count"):
        parse_sta("", inverting)


def test_a_missing_tool_fails(inverting, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(TimedPathError, match="sta is not on PATH"):
        timed_paths.run_sta(LIBRARY, tmp_path / "c.v", "chain_900", inverting, 0.06, 0.01)


# the gate


def row(sta, spice):
    return Row("chain_900", 2, "rise", "fall", sta, sta, spice, bound_pct=10.0)


def test_ten_percent_limit_both_sides():
    assert row(1.0999e-10, 1e-10).passed and row(0.9001e-10, 1e-10).passed
    assert not row(1.1001e-10, 1e-10).passed
    assert not row(0.8999e-10, 1e-10).passed
    assert row(1.1001e-10, 1e-10).error_pct == pytest.approx(10.01)


def test_a_row_without_a_figure_fails():
    assert not Row("chain_900", 2, "rise", reason="ngspice exited with 1").passed
    assert math.isinf(row(1e-10, 0.0).error_pct)
    assert not row(1e-10, 0.0).passed


def test_worst_in_both_orders():
    small, large = row(1.02e-10, 1e-10), row(1e-10, 1.05e-10)
    assert worst([small, large]) is large
    assert worst([large, small]) is large
    failed = Row("chain_901", 3, "fall", reason="no path")
    assert worst([failed, large]) is failed
    assert worst([large, failed]) is failed


def test_the_report_names_each_miss_and_failure_and_the_worst():
    setting = Setting(None, LIBRARY, {}, {}, 0.1, 10.0)
    rows = [row(1.02e-10, 1e-10), row(1.2e-10, 1e-10), Row("chain_901", 3, "fall", reason="sta exited with 1:\na | b")]
    text = timed_paths.report_text("trawlib check paths x", rows, 1.0, setting, 10.0)
    assert "| chain_900 | 2 | rise | fall | 0.120000 | 0.120000 | 0.100000 | 20.000 | miss |" in text
    assert "| chain_901 | 3 | fall | - | - | - | - | - | fail: sta exited with 1: a / b |" in text
    assert "The worst is chain_901 with a fall at the input, which did not run. 2 of 3 rows fail." in text
    assert "The worst is chain_900 with a rise at the input, 20.000 %." in timed_paths.report_text(
        "trawlib check paths x", rows[:2], 1.0, setting, 10.0)


def test_chains_are_chosen_in_list_order_or_by_name():
    listed = [Chain(f"chain_{k:03}", (Stage("sg13g2_inv_1", None),)) for k in range(3)]
    assert [chain.name for chain in choose(listed, None, 2)] == ["chain_000", "chain_001"]
    assert [chain.name for chain in choose(listed, ["chain_002", "chain_000"], 2)] == ["chain_002", "chain_000"]
    with pytest.raises(TimedPathError, match="no chain chain_007"):
        choose(listed, ["chain_007"], 2)
    with pytest.raises(TimedPathError, match="takes 4"):
        choose(listed, None, 4)


def arguments(tmp_path, **changes):
    values = dict(config=str(CONFIG), chains=["chain_000"], library=str(LIBRARY), step=None, jobs=1,
                  report=str(tmp_path / "timed_paths.md"), argv=["check", "paths", "configs/sg13g2_typ.toml"])
    values.update(changes)
    return SimpleNamespace(**values)


def test_an_unknown_chain_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert timed_paths.main(arguments(tmp_path, chains=["chain_999"])) == 1
    assert "no chain chain_999" in capsys.readouterr().out


def test_one_short_chain_against_opensta_and_ngspice(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    if not (ROOT / "build/extracted/sg13g2_nor2b_2.spice").is_file():
        pytest.fail("no extracted netlists (run signoff extract first)")
    assert timed_paths.main(arguments(tmp_path)) == 0
    out = capsys.readouterr().out
    assert "paths: 1 chains, 2 rows, 0 failed" in out
    report = (tmp_path / "timed_paths.md").read_text()
    assert "| chain_000 | 3 | rise | fall |" in report
    assert "| chain_000 | 3 | fall | rise |" in report


def test_lost_workers_fail_their_rows_in_job_order(capsys):
    outcome = SimpleNamespace(results={"b": ([Row("b", 2, "rise", sta=1e-10, spice=1e-10)], 0.1)},
                              failures=[("a", "worker died with signal 9")])
    rows = timed_paths.gathered_rows(["a", "b", "c"], outcome, lambda name, reason: [
        Row(name, 2, edge, reason=reason) for edge in ("rise", "fall")])
    assert [(row.chain, row.edge, row.reason) for row in rows] == [
        ("a", "rise", "worker died with signal 9"), ("a", "fall", "worker died with signal 9"),
        ("b", "rise", ""), ("c", "rise", "the worker sent no result"), ("c", "fall", "the worker sent no result"),
    ]
    assert not rows[0].passed and rows[2].passed
    assert capsys.readouterr().out.count("fail:") == 4
