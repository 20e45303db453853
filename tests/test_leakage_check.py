import argparse
import os
from pathlib import Path

import pytest

from trawlib.characterize import config as config_module
from trawlib.characterize.config import Supply
from trawlib.characterize.kit import Kit
from trawlib.characterize.logic import Function
from trawlib.checks import leakage
from trawlib.liberty import parse_file, parse_text
from trawlib.spice.program import DeckError, read_operating_point

ROOT = Path(__file__).parent.parent
SAMPLE = ROOT / "configs" / "sg13g2_typ_sample.toml"
SAMPLE_LIBRARY = ROOT / "lib" / "trawlib_sg13g2_typ_sample_1p20V_25C.lib"
SUPPLIES = [Supply("VDD", 1.2, True), Supply("VSS", 0.0, False)]
INVERTER = leakage.Bench("sg13g2_inv_1", ["A"], "Y", ["Y", "A", "VDD", "VSS"], SUPPLIES, 1.2)

# ngspice 45's output for the inverter's deck, prompts renumbered
OUTPUT = """
No. of Data Rows : 1
ngspice 1 -> echo trawlib-operating-point-begin
trawlib-operating-point-begin
ngspice 2 -> print v(feed0_vdd)
v(feed0_vdd) = 1.2000000000e+00
ngspice 3 -> print i(vmeter0_vdd)
i(vmeter0_vdd) = 3.1234355163e-11
ngspice 4 -> print v(feed0_vss)
v(feed0_vss) = 0.0000000000e+00
ngspice 5 -> print i(vmeter0_vss)
i(vmeter0_vss) = -1.542514363e-11
ngspice 6 -> print v(feed0_a)
v(feed0_a) = 0.0000000000e+00
ngspice 7 -> print i(vmeter0_a)
i(vmeter0_a) = -1.580921146e-11
ngspice 8 -> print v(cell0_y)
v(cell0_y) = 1.1999999595e+00
ngspice 9 -> print v(feed1_vdd)
v(feed1_vdd) = 1.2000000000e+00
ngspice 10 -> print i(vmeter1_vdd)
i(vmeter1_vdd) = 4.5027118287e-11
ngspice 11 -> print v(feed1_vss)
v(feed1_vss) = 0.0000000000e+00
ngspice 12 -> print i(vmeter1_vss)
i(vmeter1_vss) = -6.542867050e-11
ngspice 13 -> print v(feed1_a)
v(feed1_a) = 1.2000000000e+00
ngspice 14 -> print i(vmeter1_a)
i(vmeter1_a) = 2.0401525955e-11
ngspice 15 -> print v(cell1_y)
v(cell1_y) = 5.3707358619e-08
ngspice 16 -> echo trawlib-operating-point-end
trawlib-operating-point-end
ngspice 17 -> quit
"""

CELL = """library (small) {
  leakage_power_unit : "1pW";
  cell (sg13g2_xnor2_1) {
    cell_footprint : "xnor2";
    cell_leakage_power : 170.0;
%s
  }
}
"""


def group(when, value, pin="VDD"):
    lines = ["    leakage_power () {"]
    if when is not None:
        lines.append(f'      when : "{when}";')
    if value is not None:
        lines.append(f"      value : {value};")
    if pin is not None:
        lines.append(f"      related_pg_pin : {pin};")
    return "\n".join(lines + ["    }"])


def xnor(*groups):
    library = parse_text(CELL % "\n".join(groups))
    return leakage.written_states(library.find("cell", "sg13g2_xnor2_1"), ["A", "B"], 1e-12, ["VDD"])


def reading(power, output):
    return leakage.Reading((), {"VDD": 1.0, "VSS": 0.0}, {"VDD": power, "VSS": -power}, output)


def result(library, simulated, reason=""):
    return leakage.Result("sg13g2_inv_1", "A", library, simulated, 0.0, reason)


def test_just_past_two_percent_fails_and_just_under_passes():
    assert not result(1.0201e-10, 1e-10).passed
    assert result(1.0199e-10, 1e-10).passed
    assert not result(0.9799e-10, 1e-10).passed
    assert result(0.9801e-10, 1e-10).passed


def test_no_positive_simulation_or_no_value_fails():
    assert not result(1e-10, 0.0).passed
    assert not result(1e-10, -1e-10).passed
    assert not result(None, 1e-10).passed
    assert not result(1e-10, float("nan")).passed


def test_worst_in_either_order():
    smaller, larger = result(1.005e-10, 1e-10), result(0.985e-10, 1e-10)
    assert leakage.worst([smaller, larger]) is larger
    assert leakage.worst([larger, smaller]) is larger

    # a failure outranks a larger passing difference
    failed = result(1.001e-10, 1e-10, "output at 0.6 V")
    assert leakage.worst([larger, failed]) is failed
    assert leakage.worst([failed, larger]) is failed

    # of two failures, the larger difference
    over, further = result(1.03e-10, 1e-10), result(0.95e-10, 1e-10)
    assert leakage.worst([over, further]) is further
    assert leakage.worst([further, over]) is further


def test_power_of_the_printed_currents():
    readings = INVERTER.readings(read_operating_point(OUTPUT, INVERTER.names()))

    # A high: VDD and the input deliver, VSS takes both back at 0 V; read against the 1.2 V top,
    # VDD and A drop out and VSS gives the power
    assert readings[1].levels == (1,)
    assert readings[1].power == pytest.approx(1.2 * 65.42867050e-12, rel=1e-9)
    assert readings[1].power == pytest.approx(1.2 * 45.027118287e-12 + 1.2 * 20.401525955e-12, rel=1e-5)
    assert readings[1].power == pytest.approx(78.5144e-12, rel=1e-5)

    # A low: the input source sits at 0 V and takes current back with VSS
    assert readings[0].power == pytest.approx(1.2 * (15.42514363e-12 + 15.80921146e-12), rel=1e-9)
    assert readings[0].power == pytest.approx(1.2 * 31.234355163e-12, rel=1e-5)
    assert readings[0].output == pytest.approx(1.2, rel=1e-6)


def test_power_is_read_against_the_highest_level():
    # the currents sum to 1e-17 A, not zero, as a rounded current from the top would leave them
    volts = {"VPWR": 1.8, "VPB": 1.8, "VGND": 0.0, "VNB": 0.0, "A": 1.8}
    currents = {"VPWR": 2.0e-15, "VPB": 9.01e-15, "VGND": -1.0e-15, "VNB": -10.0e-15, "A": 0.0}
    assert leakage.state_power(volts, currents) == pytest.approx(1.8 * 11.0e-15, rel=1e-12)
    assert leakage.state_power(dict(reversed(list(volts.items()))), currents) == pytest.approx(1.8 * 11.0e-15,
                                                                                               rel=1e-12)


def test_an_unparsed_line_fails():
    garbled = OUTPUT.replace("i(vmeter1_a) = 2.0401525955e-11", "i(vmeter1_a) = 2.0401525955e-11 A")
    with pytest.raises(DeckError, match="unparsed"):
        read_operating_point(garbled, INVERTER.names())
    stray = OUTPUT.replace("ngspice 9 ->", "Warning: singular matrix\nngspice 9 ->")
    with pytest.raises(DeckError, match="unparsed"):
        read_operating_point(stray, INVERTER.names())


@pytest.mark.parametrize(
    "text",
    [
        "\n".join(line for line in OUTPUT.splitlines() if not line.startswith("i(vmeter1_a)")),
        OUTPUT.replace("v(cell1_y) = 5.3707358619e-08", "v(cell1_y) = 5.3707358619e-08\nv(cell1_y) = 0"),
        OUTPUT.replace("2.0401525955e-11", "nan"),
        OUTPUT.replace("2.0401525955e-11", "2.04.01e-11"),
        OUTPUT.replace("v(cell1_y) = 5.3707358619e-08", "v(cell1_y) = 5.3707358619e-08\nv(cell1_a) = 1.2"),
        OUTPUT.replace("trawlib-operating-point-end\n", ""),
        OUTPUT[:OUTPUT.index("ngspice 9 ->")],
        "",
    ],
    ids=["missing", "twice", "nan", "garbled", "unknown", "no end", "cut short", "empty"],
)
def test_a_missing_or_garbled_value_fails(text):
    with pytest.raises(DeckError):
        read_operating_point(text, INVERTER.names())


def test_each_state_has_a_copy_and_sources_of_its_own():
    text = INVERTER.text({"corner": "tt", "models": "cornerMOSlv.lib", "section": "mos_tt", "temp": 25,
                          "netlist": "inv.spice", "gmin": "1e-18"})
    assert ".options gmin=1e-18" in text
    assert "xcell0 cell0_y cell0_a cell0_vdd cell0_vss sg13g2_inv_1" in text
    assert "vfeed1_a feed1_a 0 dc 1.2" in text
    assert "vfeed0_a feed0_a 0 dc 0" in text
    assert "vmeter1_vdd feed1_vdd cell1_vdd dc 0" in text
    with pytest.raises(leakage.LeakageError):
        leakage.Bench("sg13g2_inv_1", ["A"], "Y", ["Y", "A", "VDD", "VNW"], SUPPLIES, 1.2)


def test_units():
    assert leakage.power_unit(parse_text('library (a) { leakage_power_unit : "1pW"; }')) == 1e-12
    assert leakage.power_unit(parse_text('library (a) { leakage_power_unit : "10nW"; }')) == pytest.approx(1e-8)
    for text in ('library (a) { time_unit : "1ns"; }', 'library (a) { leakage_power_unit : "1pJ"; }'):
        with pytest.raises(leakage.LeakageError):
            leakage.power_unit(parse_text(text))


def test_when_names_one_full_state():
    assert leakage.read_when('"A&!B"', ["A", "B"]) == (1, 0)
    assert leakage.read_when('"!B&A"', ["A", "B"]) == (1, 0)
    for when in ("A", "A&!C", "A&A", "A|B", "A&!B+B", "!(A&B)", ""):
        with pytest.raises(leakage.LeakageError):
            leakage.read_when(f'"{when}"', ["A", "B"])


def test_a_full_library_is_read():
    values, problems = xnor(group("!A&!B", 100.5), group("!A&B", 200.5), group("A&!B", 190.0), group("A&B", 210.0))
    assert problems == []
    assert values[(0, 1)] == pytest.approx(200.5e-12)


@pytest.mark.parametrize(
    "groups, reason",
    [
        ((group("!A&!B", 100.5), group("!A&B", 200.5), group("!A&B", 200.5)), "written twice"),
        ((group("!A&!B", 100.5), group("A", 200.5)), "not one full state"),
        ((group(None, 100.5),), "no when"),
        ((group("A&B", None),), "0 values"),
        ((group("A&B", "lots"),), "not a number"),
        ((group("A&B", 100.5, pin=None),), "related_pg_pin"),
        ((group("A&B", 100.5, pin="VSS"),), "related_pg_pin"),
        ((), "no leakage_power group"),
    ],
    ids=["duplicate", "partial", "no when", "no value", "garbled value", "no pin", "ground pin", "no groups"],
)
def test_faulty_groups_fail(groups, reason):
    _, problems = xnor(*groups)
    assert any(reason in text for _, text in problems), problems


def test_a_missing_total_fails():
    library = parse_text((CELL % group("A&B", 1.0)).replace("cell_leakage_power : 170.0;", ""))
    cell = library.find("cell", "sg13g2_xnor2_1")
    _, problems = leakage.written_states(cell, ["A", "B"], 1e-12, ["VDD"])
    assert problems == [("-", "0 cell_leakage_power attributes")]


def test_a_missing_state_fails():
    written = {(0, 0): 100e-12, (0, 1): 200e-12, (1, 1): 210e-12}
    readings = [reading(100e-12, 1.2), reading(200e-12, 0.0), reading(190e-12, 0.0), reading(210e-12, 1.2)]
    results = leakage.compare_cell("sg13g2_xnor2_1", ["A", "B"], Function("!(A^B)"), 1.2, written, [], readings)
    assert [item.passed for item in results] == [True, True, False, True]
    assert results[2].state == "A&!B" and "no leakage_power group" in results[2].reason


def test_an_output_off_its_rail_fails():
    # the band is 10 % of 1.2 V
    for output, passed in ((1.2 - 0.119, True), (1.2 - 0.121, False), (0.119, False)):
        results = leakage.compare_cell("sg13g2_buf_8", ["A"], Function("A"), 1.2, {(0,): 1e-10, (1,): 1e-10}, [],
                                       [reading(1e-10, 0.0), reading(1e-10, output)])
        assert results[1].passed is passed, output
    results = leakage.compare_cell("sg13g2_buf_8", ["A"], Function("A"), 1.2, {(0,): 1e-10, (1,): 1e-10}, [],
                                   [reading(1e-10, 0.121), reading(1e-10, 1.2)])
    assert not results[0].passed and "output at" in results[0].reason


def test_a_failed_run_fails_every_state():
    results = leakage.compare_cell("sg13g2_buf_8", ["A"], Function("A"), 1.2, {(0,): 1e-10, (1,): 1e-10}, [],
                                   None, "leakage_check.sp: ngspice exited with 1")
    assert [item.passed for item in results] == [False, False]
    assert "exited with 1" in results[0].reason


def test_a_library_without_a_unit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    path = tmp_path / "no_unit.lib"
    path.write_text((CELL % group("A&B", 1.0)).replace('leakage_power_unit : "1pW";', ""))
    arguments = argparse.Namespace(config=str(SAMPLE), library=str(path), cells=None, jobs=1, report=None)
    assert leakage.main(arguments) == 1
    assert "no leakage_power_unit" in capsys.readouterr().out


def test_the_smallest_sample_cell_against_ngspice(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    config = config_module.load(SAMPLE)
    kit = Kit(config)
    name = min(config.cells, key=lambda cell: (len(kit.cell(cell).inputs), cell))
    assert config.netlist(name).is_file(), f"{config.netlist(name)} is missing; run signoff extract"

    # one operating point of every state
    cell = kit.cell(name)
    bench = leakage.Bench(name, cell.inputs, cell.output, cell.ports, config.supplies, config.vdd)
    readings = leakage.simulate(config, bench, tmp_path)
    assert len(readings) == 2 ** len(cell.inputs)
    assert ".options gmin=1e-18" in (tmp_path / "leakage_check.sp").read_text()
    for item in readings:
        assert 1e-12 < item.power < 1e-8
        assert item.power == pytest.approx(sum(item.volts[pin] * item.currents[pin] for pin in item.volts), rel=1e-4)

    # a library a little either side of the limit
    def judged(factor):
        written = {item.levels: item.power * factor for item in readings}
        return leakage.compare_cell(name, cell.inputs, cell.function, config.vdd, written, [], readings)

    assert all(item.passed for item in judged(1.019))
    assert not any(item.passed for item in judged(1.021))


def test_a_listed_cell_passes_only_without_leakage(monkeypatch):
    monkeypatch.chdir(ROOT)
    config = config_module.load(SAMPLE)
    kit = Kit(config)
    without = parse_text('library (x) { cell (sg13g2_buf_8) { area : 1; } }')
    plan, results = leakage.plan_cell(config, kit, without, 1e-12, "sg13g2_buf_8", listed=True)
    assert plan is None and [(item.listed, item.passed) for item in results] == [(True, True)]
    assert "left out, listed as arc:sg13g2_buf_8/leakage" in results[0].line()
    with_leakage = parse_text('library (x) { cell (sg13g2_buf_8) { cell_leakage_power : 1; } }')
    plan, results = leakage.plan_cell(config, kit, with_leakage, 1e-12, "sg13g2_buf_8", listed=True)
    assert plan is None
    assert not results[0].passed and "on the pending list, but the cell has leakage" in results[0].reason
    with pytest.raises(leakage.LeakageError, match="no state was compared"):
        leakage.worst([leakage.Result("sg13g2_buf_8", "-", listed=True)])


def test_a_state_past_the_limit_says_miss_and_a_passing_one_does_not():
    past = leakage.Result("sg13g2_inv_1", "A", library=1.021e-10, simulated=1e-10, output=0.0)
    within = leakage.Result("sg13g2_inv_1", "!A", library=1.019e-10, simulated=1e-10, output=1.2)
    failed = leakage.Result("sg13g2_inv_1", "A", reason="no leakage_power group")
    assert past.line().endswith("miss")
    assert within.line().endswith("pass") and "miss" not in within.line()
    assert failed.line().endswith("fail: no leakage_power group")


def sample_check(cells, run_root, jobs, target=leakage.bench_worker):
    config = config_module.load(SAMPLE)
    library = parse_file(SAMPLE_LIBRARY)
    return leakage.check_cells(config, Kit(config), library, leakage.power_unit(library), cells,
                               dict.fromkeys(cells, False), run_root, jobs, target)


def test_results_do_not_depend_on_jobs(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    cells = ["sg13g2_xnor2_1", "sg13g2_buf_8"]
    serial = sample_check(cells, tmp_path / "one", 1)
    parallel = sample_check(cells, tmp_path / "two", 2)
    assert serial == parallel
    assert [item.cell for item in parallel] == ["sg13g2_xnor2_1"] * 4 + ["sg13g2_buf_8"] * 2
    assert all(not item.reason and item.simulated > 0 for item in parallel)
    assert sorted(folder.name for folder in (tmp_path / "two").iterdir()) == sorted(cells)


def stray_subcircuit(job, link, slots):
    """xnor2_1's deck also names a subcircuit that no netlist holds."""
    config, bench, run_dir = job
    if bench.cell == "sg13g2_xnor2_1":
        bench.text = lambda fields, text=bench.text: text(fields).replace("\n.end", "\nxstray stray nowhere\n.end")
    return leakage.simulate(config, bench, run_dir)


def crash(job, link, slots):
    if job[1].cell == "sg13g2_xnor2_1":
        os._exit(3)
    return leakage.bench_worker(job, link, slots)


@pytest.mark.parametrize(
    "target, reason",
    [(stray_subcircuit, "DeckError: leakage_check.sp: Error: unknown subckt"), (crash, "exit code 3")],
    ids=["deck error", "crash"],
)
def test_a_failed_worker_fails_every_state_of_its_cell(tmp_path, monkeypatch, target, reason):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    results = sample_check(["sg13g2_buf_8", "sg13g2_xnor2_1"], tmp_path, 2, target)
    assert [(item.cell, item.passed) for item in results] == ([("sg13g2_buf_8", True)] * 2
                                                              + [("sg13g2_xnor2_1", False)] * 4)
    for item in results[2:]:
        assert item.simulated is None and reason in item.reason
        assert item.line().startswith("sg13g2_xnor2_1") and "fail: " in item.line()
