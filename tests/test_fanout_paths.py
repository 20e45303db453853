"""The paths with fanout of [fanout_paths]: their netlists, their figures and the check's failures."""

import copy
import math
from types import SimpleNamespace

import pytest

from conftest import LIBRARY, ROOT
from trawlib.study import fanout_paths, timed_paths
from trawlib.study.chains import ChainError, Chain, Stage, netlist, verilog
from trawlib.study.fanout_paths import FanoutRow, energy_measures, fanout_chains, spice_energy, transitions
from trawlib.study.timed_paths import TimedPathError

CONFIG = ROOT / "configs" / "sg13g2_typ.toml"


def with_section(config, **changes):
    changed = copy.deepcopy(config)
    changed.data["fanout_paths"].update(changes)
    return changed


def test_one_path_for_each_input_of_each_cell_in_config_order(config, cells):
    chains = fanout_chains(config, cells)
    expected = [f"{name}_{pin}" for name in config.cells for pin in cells[name].inputs]
    assert [chain.name for chain in chains] == expected
    assert len(chains) == 17
    nor = chains[expected.index("sg13g2_nor2b_2_A")]
    assert nor.stages == (Stage("sg13g2_inv_1", None), Stage("sg13g2_nor2b_2", "A"))
    assert nor.fanout == (("sg13g2_inv_1", "A"),) * 3


def test_the_receivers_hang_on_the_output_and_drive_nothing(config, cells):
    chain = fanout_chains(config, cells)[0]
    description = netlist(chain, cells)
    receivers = [instance for instance in description.instances if instance.name.startswith("r")]
    assert [instance.pins for instance in receivers] == [{"A": "y", "Y": f"z{j}"} for j in range(3)]
    text = verilog(chain, cells)
    assert "sg13g2_inv_1 r2 (.A(y), .Y(z2));" in text
    assert "wire z0;" in text and "output y;" in text


def test_a_receiver_with_two_inputs_fails(cells):
    chain = Chain("c", (Stage("sg13g2_inv_1", None),), fanout=(("sg13g2_nand3_1", "A"),))
    with pytest.raises(ChainError, match="not a cell with the one input"):
        netlist(chain, cells)


def test_a_driver_that_is_not_in_the_library_fails(config, cells):
    with pytest.raises(TimedPathError, match="driver nokit_inv is not in the library"):
        fanout_chains(with_section(config, driver="nokit_inv"), cells)


def test_a_driver_with_two_inputs_fails(config, cells):
    with pytest.raises(TimedPathError, match="one input and one output"):
        fanout_chains(with_section(config, driver="sg13g2_nand3_1"), cells)


@pytest.mark.parametrize("receivers", [-1, 2.5, True, "3"])
def test_a_receiver_count_that_is_not_a_count_fails(config, cells, receivers):
    with pytest.raises(TimedPathError, match="receivers must be a count"):
        fanout_chains(with_section(config, receivers=receivers), cells)


@pytest.mark.parametrize("values, message", [
    ([], "must be a list"),
    (0.1, "must be a list"),
    ([0.1, 0.0], "not a positive number"),
    ([0.1, float("nan")], "not a positive number"),
    ([0.1, "0.5"], "not a positive number"),
    ([0.1, 0.1], "twice"),
])
def test_garbled_transitions_fail(config, values, message):
    with pytest.raises(TimedPathError, match=message):
        transitions(with_section(config, transitions_ns=values))


def test_the_config_lists_both_transitions(config):
    assert transitions(config) == [0.1, 0.5]


def test_energy_counts_what_the_supplies_and_the_rising_source_deliver(config):
    # sources deliver current out of their + terminal, which ngspice gives as a negative current
    measures = {"charge_vvdd": -40e-15, "charge_vpath": -3e-15}
    assert spice_energy(measures, config) == pytest.approx(1.2 * 43e-15)
    text = energy_measures(config)
    assert ".meas tran charge_vvdd integ i(vvdd) from=0 to={stop}" in text
    assert "charge_vpath integ i(vpath) from={rise_start} to={fall_start}" in text


def test_a_missing_energy_measure_fails(config):
    with pytest.raises(KeyError):
        spice_energy({"charge_vvdd": -40e-15}, config)


def test_energy_error_is_signed_and_a_failed_row_has_none():
    row = FanoutRow("p", 2, "rise", sta_fj=9.0, spice_fj=10.0)
    assert row.energy_error_pct == pytest.approx(-10.0)
    row = FanoutRow("p", 2, "rise", sta_fj=11.0, spice_fj=10.0)
    assert row.energy_error_pct == pytest.approx(10.0)
    assert FanoutRow("p", 2, "rise", reason="broken", sta_fj=1.0, spice_fj=1.0).energy_error_pct == math.inf


def test_the_delay_gate_is_the_timed_path_gate():
    assert FanoutRow("p", 2, "rise", sta=1.1e-10, spice=1e-10).passed
    assert not FanoutRow("p", 2, "rise", sta=1.1001e-10, spice=1e-10).passed
    assert not FanoutRow("p", 2, "rise", sta=0.8999e-10, spice=1e-10).passed


def test_the_report_names_misses_failures_and_both_energy_ends(config):
    rows = [
        FanoutRow("a_A", 2, "rise", "fall", 1.2e-10, 1.2e-10, 1e-10, transition_ns=0.1, sta_fj=10.0, spice_fj=10.0),
        FanoutRow("a_A", 2, "fall", "rise", 1.0e-10, 1.0e-10, 1e-10, transition_ns=0.1, sta_fj=10.0, spice_fj=10.0),
        FanoutRow("b_B", 2, "rise", "rise", 1.0e-10, 1.0e-10, 1e-10, transition_ns=0.5, sta_fj=9.0, spice_fj=10.0),
        FanoutRow("b_B", 2, "fall", "fall", reason="ngspice | broke", transition_ns=0.5),
    ]
    text = fanout_paths.report_text("trawlib check paths x --fanout", rows, 1.0, config, 10.0)
    assert "| a_A | 0.1 | rise | fall | 0.120000 | 0.100000 | +20.000 | miss |" in text
    assert "fail: ngspice / broke" in text
    assert "The worst is b_B at 0.5 ns with a fall at the input, which did not run." in text
    assert "from -10.00 % (b_B at 0.5 ns) to +0.00 % (a_A at 0.1 ns)" in text
    assert "2 of 4 rows fail." in text


def test_a_failed_tool_fails_both_edges(config, cells, tmp_path, monkeypatch):
    def broken(*args, **kwargs):
        raise TimedPathError("sta exited with 1")

    monkeypatch.setattr(timed_paths, "run_sta", broken)
    chain = fanout_chains(config, cells)[0]
    setting = timed_paths.Setting(config, LIBRARY, cells, {}, 0.1 / 0.6, 5.0)
    rows, _ = fanout_paths.check_path(setting, chain, tmp_path, 10.0, 0.003)
    assert [row.reason for row in rows] == ["sta exited with 1"] * 2
    assert not any(row.passed for row in rows)


def test_one_path_against_opensta_and_ngspice(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    report = tmp_path / "fanout.md"
    args = SimpleNamespace(config=str(CONFIG), library=str(LIBRARY), chains=["sg13g2_inv_1_A"], step=None, jobs=2,
                           report=str(report), fanout=True, argv=["check", "paths", str(CONFIG), "--fanout"])
    code = fanout_paths.main(args)
    out = capsys.readouterr().out
    assert "paths: 1 fanout paths at 2 transitions, 0 chains at 2 transitions, 4 rows" in out
    text = report.read_text()
    # two transitions, both edges, each with a delay and the energy of the cycle
    assert text.count("| sg13g2_inv_1_A |") == 4
    assert code in (0, 1)


def test_whole_swing_capacitance_misses_the_gate(tmp_path, monkeypatch, capsys):
    # the pins as the library of 3b4d60c wrote them, from the charge of a whole swing
    monkeypatch.chdir(ROOT)
    library = tmp_path / "whole_swing.lib"
    pins = {("sg13g2_inv_1", "A"): 0.003095, ("sg13g2_nor2b_2", "A"): 0.00608}
    settings = [value for (cell, pin), farads in pins.items() for name in ("capacitance", "rise_capacitance",
                "fall_capacitance") for value in (f"cell({cell})/pin({pin})/{name}", f"{farads:g}")]
    from conftest import trawlib
    trawlib("set", str(LIBRARY), *settings, "-o", str(library))
    report = tmp_path / "fanout.md"
    args = SimpleNamespace(config=str(CONFIG), library=str(library), chains=["sg13g2_nor2b_2_A"], step=None, jobs=2,
                           report=str(report), fanout=True, argv=["check", "paths", str(CONFIG), "--fanout"])
    assert fanout_paths.main(args) == 1
    # issue 31: 234.98 ps in OpenSTA against 206.8 ps in ngspice for a rising 0.5 ns input, +13.6 %
    row = next(line for line in report.read_text().splitlines()
               if line.startswith("| sg13g2_nor2b_2_A | 0.5 | rise | rise |"))
    fields = [field.strip() for field in row.strip("|").split("|")]
    assert fields[7] == "miss" and 12.0 < float(fields[6]) < 15.0


def test_energy_ends_are_the_least_and_greatest_in_either_order(config):
    rows = [
        FanoutRow("a_A", 2, "rise", "fall", 1e-10, 1e-10, 1e-10, transition_ns=0.1, sta_fj=10.5, spice_fj=10.0),
        FanoutRow("b_B", 2, "rise", "rise", 1e-10, 1e-10, 1e-10, transition_ns=0.1, sta_fj=9.5, spice_fj=10.0),
    ]
    for order in (rows, rows[::-1]):
        text = fanout_paths.report_text("x", order, 1.0, config, 10.0)
        assert "from -5.00 % (b_B at 0.1 ns) to +5.00 % (a_A at 0.1 ns)" in text
