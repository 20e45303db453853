import argparse
import os
from pathlib import Path

import pytest

from trawlib.characterize import config as config_module
from trawlib.characterize.kit import subckt_ports
from trawlib.characterize.raw import read_raw
from trawlib.checks import second
from trawlib.liberty import ComplexAttribute, parse_file, parse_text, write_text
from trawlib.spice.program import DeckError, read_measures, run_deck

ROOT = Path(__file__).parent.parent
CONFIG = ROOT / "configs" / "sg13g2_typ_sample.toml"
LIBRARY = ROOT / "build" / "lib" / "trawlib_sg13g2_typ_sample_1p20V_25C.lib"
ENVIRONMENT = config_module.load(CONFIG).environment

OUTPUT = """
Circuit: * trawlib second simulation: delay of sg13g2_nor2b_2 from b to y

No. of Data Rows : 701

  Measurements for Transient Analysis

cell_rise           =  1.239190e-10 targ=  5.893419e-09 trig=  5.769500e-09
cell_fall           =  2.099444e-10 targ=  4.116444e-09 trig=  3.906500e-09

Total analysis time (seconds) = 0.16482
"""


def arguments(**changes):
    values = {"config": str(CONFIG), "library": None, "cells": None}
    values.update(changes)
    return argparse.Namespace(**values)


@pytest.fixture
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


def test_just_past_the_limit_fails():
    difference, passed = second.compare(1.0, 1.0101)
    assert difference == pytest.approx(1.01)
    assert not passed


def test_just_under_the_limit_passes():
    difference, passed = second.compare(1.0, 1.0099)
    assert difference == pytest.approx(0.99)
    assert passed


def test_either_order_takes_the_worse_difference():
    for pair in ((100.5, 101.5), (101.5, 100.5), (-100.5, -101.5), (-101.5, -100.5)):
        difference, passed = second.compare(*pair)
        assert difference == pytest.approx(100 / 100.5)
        assert passed
    # over the larger value this gap is under 1 %, over the smaller it is past
    for pair in ((100.0, 101.005), (101.005, 100.0)):
        difference, passed = second.compare(*pair)
        assert difference == pytest.approx(1.005)
        assert not passed


def test_sign_zero_and_nan_fail():
    assert not second.compare(0.0023, -0.0023)[1]
    assert not second.compare(0.0, 1e-9)[1]
    assert not second.compare(float("nan"), 1.0)[1]
    assert not second.compare(1.0, float("inf"))[1]
    assert second.compare(0.0, 0.0) == (0.0, True)


def test_measures_are_read():
    values = read_measures(OUTPUT, ["cell_rise", "cell_fall"])
    assert values == {"cell_rise": 1.239190e-10, "cell_fall": 2.099444e-10}


@pytest.mark.parametrize(
    "text",
    [
        OUTPUT.replace("cell_fall           =  2.099444e-10", "cell_fall           =   failed"),
        OUTPUT.replace("2.099444e-10 targ", "2.09.9444e-10 targ"),
        OUTPUT.replace("cell_fall           =  2.099444e-10", "cell_fall           =  nan"),
        "\n".join(line for line in OUTPUT.splitlines() if not line.startswith("cell_fall")),
        OUTPUT.replace("Measurements for Transient Analysis", "Measurements"),
        OUTPUT + "cell_fall = 2.1e-10\n",
        OUTPUT[: OUTPUT.index("cell_fall")],
        "",
    ],
    ids=["failed", "garbled", "nan", "missing", "no header", "twice", "cut short", "empty"],
)
def test_missing_or_garbled_measures_fail(text):
    with pytest.raises(DeckError):
        read_measures(text, ["cell_rise", "cell_fall"])


RC = """* trawlib second simulation: rc test deck
vin in 0 pwl(0 0 1n 0 1.1n 1)
r1 in out 1k
c1 out 0 1p
.tran 10p 5n
.meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
.meas tran never trig v(in) val=0.5 rise=3 targ v(out) val=0.5 rise=3
.end
"""


def test_a_meas_that_cannot_trigger_fails(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC)
    with pytest.raises(DeckError, match="never"):
        read_measures(run_deck(deck, ENVIRONMENT, 2000), ["delay", "never"])


def test_a_deck_that_prints_nothing_fails(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC.replace(".meas tran never", "* .meas tran never").replace(".tran 10p 5n", ""))
    with pytest.raises(DeckError):
        read_measures(run_deck(deck, ENVIRONMENT, 2000), ["delay"])


def test_a_run_past_its_count_of_time_points_fails(tmp_path):
    deck = tmp_path / "long.sp"
    deck.write_text(RC.replace(".tran 10p 5n", ".tran 1f 1m"))
    with pytest.raises(DeckError, match="stopped the run after 2000 time points"):
        run_deck(deck, ENVIRONMENT, 2000)
    deck.write_text(RC.replace(".meas tran never", "* .meas tran never"))
    assert read_measures(run_deck(deck, ENVIRONMENT, 2000), ["delay"])["delay"] > 0


def test_a_missing_library_fails(at_root, tmp_path, capsys):
    assert second.main(arguments(library=str(tmp_path / "absent.lib"))) == 1
    assert "fail" in capsys.readouterr().out


def test_a_garbled_library_fails(at_root, capsys):
    garbled = ROOT / "tests" / "cases" / "unterminated_group.lib"
    assert second.main(arguments(library=str(garbled))) == 1
    assert "fail" in capsys.readouterr().out


def test_a_cell_absent_from_the_library_fails(at_root):
    config = config_module.load(CONFIG)
    library = parse_text('library (empty) {\n}\n', "empty.lib")
    figures = second.check_cell(config, library, "sg13g2_nor2b_2", ROOT / "build" / "unused")
    assert len(figures) == 11
    assert all(not figure.passed and "not in the library" in figure.reason for figure in figures)


@pytest.mark.parametrize(
    "table, kinds",
    [
        ("rise_capacitance", {"capacitance", "late"}),
        ("cell_rise", {"delay"}),
        ("fall_transition", {"transition"}),
        ("fall_power", {"rise_energy", "fall_energy", "hidden"}),
    ],
)
def test_a_library_without_the_table_cannot_run(at_root, table, kinds):
    assert LIBRARY.is_file(), f"library missing: {LIBRARY}"
    library = parse_file(LIBRARY)
    cell = library.find("cell", "sg13g2_nor2b_2")

    def strip(group):
        group.children = [child for child in group.children if getattr(child, "name", None) != table]
        for child in group.groups():
            strip(child)

    strip(cell)
    library = parse_text(write_text(library), "stripped.lib")
    config = config_module.load(CONFIG)
    raw = read_raw(config.raw_path("sg13g2_nor2b_2"), "sg13g2_nor2b_2", config.name)
    ports = subckt_ports(config.netlist("sg13g2_nor2b_2"), "sg13g2_nor2b_2")
    deck = second.Deck(config, "sg13g2_nor2b_2", raw, ports, ROOT / "build" / "unused")
    plans = second.plans(library.find("cell", "sg13g2_nor2b_2"), raw, deck)
    failing = {kind for kind, _, _, _, reason in plans if reason}
    assert failing == kinds


def nor2b_plans(library):
    config = config_module.load(CONFIG)
    raw = read_raw(config.raw_path("sg13g2_nor2b_2"), "sg13g2_nor2b_2", config.name)
    ports = subckt_ports(config.netlist("sg13g2_nor2b_2"), "sg13g2_nor2b_2")
    deck = second.Deck(config, "sg13g2_nor2b_2", raw, ports, ROOT / "build" / "unused")
    return {kind: reason for kind, _, _, _, reason in second.plans(library.find("cell", "sg13g2_nor2b_2"), raw, deck)}


@pytest.mark.parametrize("factor", [1.0001, 0.9999, 2.0])
def test_a_capacitance_that_is_not_the_median_of_its_raw_points_fails(at_root, factor):
    library = parse_file(LIBRARY)
    pin = library.find("cell", "sg13g2_nor2b_2").find("pin", "B_N")
    pin.set("fall_capacitance", f"{float(pin.attribute('fall_capacitance')) * factor:.9g}")
    reasons = nor2b_plans(library)
    assert "is not" in reasons["capacitance"] and "the median of its raw points" in reasons["capacitance"]
    assert reasons["delay"] == ""


def test_the_library_capacitance_is_the_median_of_its_raw_points(at_root):
    reasons = nor2b_plans(parse_file(LIBRARY))
    assert reasons["capacitance"] == "" and reasons["late"] == ""


@pytest.mark.parametrize("factor", [1.001, 0.5])
def test_a_late_charge_that_is_not_the_median_of_its_raw_points_fails(at_root, factor):
    library = parse_file(LIBRARY)
    pin = library.find("cell", "sg13g2_nor2b_2").find("pin", "B_N")
    late = [group for group in pin.groups("internal_power") if group.attribute("when") is None][0]
    rise = late.groups("rise_power")[0]
    index = next(i for i, child in enumerate(rise.children) if getattr(child, "name", None) == "values")
    rise.children[index] = ComplexAttribute.from_array("values", rise.table("values") * factor)
    reasons = nor2b_plans(library)
    assert "late rise_power" in reasons["late"] and "the median of its raw points" in reasons["late"]
    assert reasons["capacitance"] == ""


def test_a_pin_without_its_late_group_cannot_run_the_late_figure(at_root):
    library = parse_file(LIBRARY)
    pin = library.find("cell", "sg13g2_nor2b_2").find("pin", "B_N")
    pin.children = [child for child in pin.children
                    if getattr(child, "name", None) != "internal_power" or child.attribute("when") is not None]
    assert "0 internal_power groups without when" in nor2b_plans(library)["late"]


def swap_edges(group):
    for table in group.groups():
        table.name = {"rise_power": "fall_power", "fall_power": "rise_power"}.get(table.name, table.name)


def drop_load_term(group):
    rise = group.groups("rise_power")[0]
    loads = rise.table("index_2")
    values = rise.table("values")
    # what the load kept, 1.2 V squared times the load, back in
    values += 1.44 * loads[None, :]
    index = next(i for i, child in enumerate(rise.children) if getattr(child, "name", None) == "values")
    rise.children[index] = ComplexAttribute.from_array("values", values)


@pytest.mark.parametrize("fault", [swap_edges, drop_load_term], ids=["swapped edge", "dropped load term"])
def test_an_energy_fault_in_the_library_fails(at_root, tmp_path, fault):
    assert LIBRARY.is_file(), f"library missing: {LIBRARY}"
    library = parse_file(LIBRARY)
    output = library.find("cell", "sg13g2_nor2b_2").find("pin", "Y")
    for group in output.groups("internal_power"):
        fault(group)
    config = config_module.load(CONFIG)
    figures = second.check_cell(config, library, "sg13g2_nor2b_2", tmp_path)
    failed = {figure.name for figure in figures if not figure.passed}
    assert "rise_power" in failed
    assert failed <= {"rise_power", "fall_power"}
    assert all(not figure.reason for figure in figures)


def test_the_sample_cells_against_their_second_simulations(at_root, capsys):
    assert LIBRARY.is_file(), f"library missing: {LIBRARY}"
    status = second.main(arguments())
    lines = capsys.readouterr().out.splitlines()
    figures = [line for line in lines if line.startswith("sg13g2_")]
    assert status == 0, "\n".join(lines)
    assert len(figures) == 29
    assert all(line.endswith("pass") for line in figures)
    for name in ("cell_rise", "fall_transition", "hidden rise_power", "rise_power", "fall_capacitance",
                 "rising input energy"):
        assert any(f" {name} " in line for line in figures if line.startswith("sg13g2_nor2b_2"))
    # xnor2_1 B draws another charge with A low than with A high
    assert all("median of 2 states" in line for line in figures if " rise_capacitance " in line and "xnor2_1" in line)


TWINS = ROOT / "configs" / "sky130hd_tt_sample.toml"
TWINS_LIBRARY = ROOT / "build" / "lib" / "trawlib_sky130hd_tt_sample_1p80V_25C.lib"


def point_at(slew):
    return second.Point("arc", "A", {}, slew, 0.001, 1.0)


@pytest.mark.parametrize(
    "share, capped",
    [(0.999, False), (1.001, True)],
    ids=["fine step just under the timing step", "fine step just past it"],
)
def test_timing_decks_take_the_lesser_step(share, capped):
    config = config_module.load(CONFIG)
    simulation = config.section("simulation")
    deck = second.Deck(config, "sg13g2_nor2b_2", None, [], ROOT / "build" / "unused")
    # the slew whose fine step is the given share of the timing step
    slew = share * second.TIMING_STEP_NS * second.SLEW_SHARE / simulation["step_fraction"]
    fine = simulation["step_fraction"] * slew / second.SLEW_SHARE
    assert deck.step(point_at(slew)) == pytest.approx(fine)
    expected = second.TIMING_STEP_NS if capped else fine
    assert deck.step(point_at(slew), second.TIMING_STEP_NS) == pytest.approx(expected)


def test_the_ceiling_of_the_characteriser_still_holds_under_the_timing_step():
    config = config_module.load(CONFIG)
    deck = second.Deck(config, "sg13g2_nor2b_2", None, [], ROOT / "build" / "unused")
    ceiling = config.section("simulation")["step_ceiling_ns"]
    assert deck.step(point_at(2.5)) == pytest.approx(ceiling)
    assert deck.step(point_at(2.5), 10 * ceiling) == pytest.approx(ceiling)


def twin_plans():
    assert TWINS_LIBRARY.is_file(), f"library missing: {TWINS_LIBRARY}"
    config = config_module.load(TWINS)
    cell = "sky130_fd_sc_hd__nor2b_2"
    raw = read_raw(config.raw_path(cell), cell, config.name)
    deck = second.Deck(config, cell, raw, subckt_ports(config.netlist(cell), cell), ROOT / "build" / "unused")
    plans = second.plans(parse_file(TWINS_LIBRARY).find("cell", cell), raw, deck)
    assert all(not reason for *_, reason in plans), [reason for *_, reason in plans]
    return config, {kind: fields for kind, _, _, fields, _ in plans}


def test_timing_decks_of_the_twins_run_at_the_timing_step(at_root):
    _, fields = twin_plans()
    # the middle of the twins' grid is 282 ps, whose fine step is the 20 ps ceiling
    for kind in ("delay", "transition"):
        assert float(fields[kind][0]["step"]) == pytest.approx(second.TIMING_STEP_NS * 1e-9)
    assert float(fields["capacitance"][0]["step"]) == pytest.approx(20e-12)


def test_the_charge_of_the_twins_counts_every_power_supply(at_root):
    config, fields = twin_plans()
    power = {supply.pin for supply in config.power_supplies}
    assert len(power) == 2
    for kind in ("rise_energy", "fall_energy", "hidden"):
        lines = fields[kind][0]["supply_charge"].splitlines()
        assert sorted(lines) == sorted(f"fcharge_{supply.node} charge 0 {supply.source} 1"
                                       for supply in config.power_supplies)


def test_static_copies_put_every_power_pin_on_their_own_source(at_root):
    config, fields = twin_plans()
    ports = ["A", "B_N", "VGND", "VNB", "VPB", "VPWR", "Y"]
    nodes = second.node_names(ports, ["A", "B_N"], "Y", config.supplies, "still_", "still_power").split()
    assert nodes == ["still_a", "still_b_n", "vgnd", "vnb", "still_power", "still_power", "still_y"]
    assert second.node_names(ports, ["A", "B_N"], "Y", config.supplies).split() == [
        "a", "b_n", "vgnd", "vnb", "vpb", "vpwr", "y"]
    for kind, copies in (("rise_energy", ("still",)), ("fall_energy", ("still",)), ("hidden", ("low", "high"))):
        for copy in copies:
            sources = fields[kind][0][f"{copy}_sources"].splitlines()
            assert sum(line.split()[1] == f"{copy}_power" for line in sources) == 1
            assert fields[kind][0][f"{copy}_ports"].split().count(f"{copy}_power") == len(config.power_supplies)


def test_a_port_that_is_neither_pin_nor_supply_fails():
    config = config_module.load(TWINS)
    with pytest.raises(second.SecondError, match="VPWR2"):
        second.node_names(["A", "VPWR2", "Y"], ["A"], "Y", config.supplies)
