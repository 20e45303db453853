"""The paths with fanout of [fanout_paths]: their loads, netlists, bounds, figures and the check's failures."""

import copy
import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from conftest import LIBRARY, ROOT
from trawlib.study import fanout_paths, timed_paths
from trawlib.study.chains import ChainError, Chain, Receiver, Stage, netlist, verilog
from trawlib.study.fanout_paths import (
    SECTION, FanoutRow, Load, energy_measures, fanout_chains, kit_text, loads, path_bound, side_pins, spice_energy,
)
from trawlib.study.timed_paths import TimedPathError

CONFIG = ROOT / "configs" / "sg13g2_typ.toml"
# a delay of ten ticks, whose whole percents are exact in binary
TICK = 2.0 ** -36
LOAD = {"receivers": 3, "wire_ff": 5.0, "transitions_ns": [0.1, 0.5]}


def with_section(config, **changes):
    changed = copy.deepcopy(config)
    changed.data["fanout_paths"].update(changes)
    return changed


def with_load(config, **changes):
    return with_section(config, loads=[{**LOAD, **changes}])


def message(text):
    return re.escape(f"[{SECTION}] {text}")


# the loads


def test_the_config_gives_both_loads(config):
    assert loads(config) == [Load(3, 5.0, (0.1, 0.5)), Load(5, 0.0, (0.1,))]
    assert [load.suffix for load in loads(config)] == ["into_3_5fF", "into_5"]


def test_a_wire_of_a_fraction_of_a_femtofarad_names_its_paths(config, cells):
    paths = fanout_chains(with_load(config, wire_ff=2.5), cells)
    assert paths[0][0].name == "sg13g2_inv_1_A_into_3_2p5fF"


def test_a_load_without_receivers_is_taken(config):
    assert loads(with_load(config, receivers=0, wire_ff=0)) == [Load(0, 0.0, (0.1, 0.5))]


@pytest.mark.parametrize("entries, text", [
    ({}, "loads must be a list of tables"),
    ([], "loads must be a list of tables"),
    ([3], "load 0 must be a table of receivers, wire_ff, transitions_ns"),
    ([{"receivers": 3, "wire_ff": 5.0}], "load 0 must be a table of receivers, wire_ff, transitions_ns"),
    ([{**LOAD, "bound_pct": 10.0}], "load 0 must be a table of receivers, wire_ff, transitions_ns"),
    ([LOAD, {**LOAD, "transitions_ns": [0.2]}], "load 1 gives its paths the names of another load's"),
    ([LOAD, {**LOAD, "wire_ff": 5}], "load 1 gives its paths the names of another load's"),
    ([{**LOAD, "wire_ff": 1e-5}], "load 0: wire_ff = 1e-05 gives no name for its paths"),
])
def test_garbled_loads_fail(config, entries, text):
    with pytest.raises(TimedPathError, match=message(text)):
        loads(with_section(config, loads=entries))


@pytest.mark.parametrize("receivers", [-1, 2.5, True, "3"])
def test_a_receiver_count_that_is_not_a_count_fails(config, receivers):
    with pytest.raises(TimedPathError, match=message(f"load 0: receivers must be a count, not {receivers!r}")):
        loads(with_load(config, receivers=receivers))


@pytest.mark.parametrize("wire", [-1.0, math.nan, math.inf, "5", True])
def test_a_wire_that_is_not_a_capacitance_fails(config, wire):
    with pytest.raises(TimedPathError, match=message(f"load 0: wire_ff must be a capacitance in fF, not {wire!r}")):
        loads(with_load(config, wire_ff=wire))


@pytest.mark.parametrize("values, text", [
    ([], "must be a list"),
    (0.1, "must be a list"),
    ([0.1, 0.0], "holds 0.0, not a positive number"),
    ([0.1, math.nan], "holds nan, not a positive number"),
    ([0.1, "0.5"], "holds '0.5', not a positive number"),
    ([0.1, 0.1], "names a transition twice"),
])
def test_garbled_transitions_fail(config, values, text):
    with pytest.raises(TimedPathError, match=message(f"load 0: transitions_ns {text}")):
        loads(with_load(config, transitions_ns=values))


def test_a_garbled_load_fails_the_paths(config, cells):
    with pytest.raises(TimedPathError, match="receivers must be a count"):
        fanout_chains(with_load(config, receivers=-1), cells)


# the paths


def test_one_path_for_each_load_cell_and_input_in_that_order(config, cells):
    paths = fanout_chains(config, cells)
    inputs = [f"{name}_{pin}" for name in config.cells for pin in cells[name].inputs]
    assert len(inputs) == 17 and len(paths) == 34
    assert [chain.name for chain, _ in paths] == [f"{name}_into_3_5fF" for name in inputs] + [
        f"{name}_into_5" for name in inputs]
    three, five = loads(config)
    assert [load for _, load in paths] == [three] * 17 + [five] * 17
    by_name = {chain.name: chain for chain, _ in paths}
    nor = by_name["sg13g2_nor2b_2_A_into_3_5fF"]
    assert nor.stages == (Stage("sg13g2_inv_1", None), Stage("sg13g2_nor2b_2", "A"))
    assert nor.fanout == (("sg13g2_inv_1", "A"),) * 3
    assert by_name["sg13g2_inv_1_A_into_5"].fanout == (("sg13g2_inv_1", "A"),) * 5


def test_the_receivers_hang_on_the_output_and_drive_nothing(config, cells):
    chain, _ = fanout_chains(config, cells)[0]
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


# side pins and bounds


def test_a_path_without_receivers_takes_the_plain_bound(config, cells):
    bare = with_load(config, receivers=0)
    chain, _ = fanout_chains(bare, cells)[1]
    assert chain.name == "sg13g2_nand3_1_A_into_0_5fF"
    assert side_pins(chain, cells) == {"i0_A": 0, "n0": 0, "y": 0}
    assert path_bound(chain, cells, bare.section(SECTION)) == 10.0


def test_receivers_on_the_output_make_a_pin_loaded_path(config, cells):
    chain, _ = fanout_chains(config, cells)[1]
    assert side_pins(chain, cells) == {"i0_A": 0, "n0": 0, "y": 3}
    assert path_bound(chain, cells, config.section(SECTION)) == 20.0


def test_receivers_on_a_middle_net_make_a_pin_loaded_chain(config, cells):
    inverter = Receiver("sg13g2_inv_1", "A")
    chain = Chain("c", (Stage("sg13g2_inv_1", None), Stage("sg13g2_inv_1", "A", (), (inverter,) * 2),
                        Stage("sg13g2_inv_1", "A")))
    assert side_pins(chain, cells) == {"i0_A": 0, "n0": 0, "n1": 2, "y": 0}
    assert path_bound(chain, cells, config.section(SECTION)) == 20.0


def test_a_held_input_of_a_receiver_is_not_a_path_net(cells):
    nand = Receiver("sg13g2_nand3_1", "B", (("A", 1), ("C", 1)))
    chain = Chain("c", (Stage("sg13g2_inv_1", None), Stage("sg13g2_inv_1", "A", (), (nand,)),
                        Stage("sg13g2_inv_1", "A")))
    assert side_pins(chain, cells) == {"i0_A": 0, "n0": 0, "n1": 1, "y": 0}


def ticks_row(ticks, bound_pct):
    return FanoutRow("p", 2, "rise", sta=ticks * TICK, spice=10 * TICK, bound_pct=bound_pct)


@pytest.mark.parametrize("bound_pct", [20.0, 10.0])
def test_a_row_passes_at_its_bound_and_misses_just_past_it(bound_pct):
    share = bound_pct / 10
    assert ticks_row(10 + share, bound_pct).error_pct == bound_pct
    assert ticks_row(10 + share, bound_pct).passed and ticks_row(10 - share, bound_pct).passed
    assert not ticks_row(10 + share + 1e-4, bound_pct).passed
    assert not ticks_row(10 - share - 1e-4, bound_pct).passed


def test_a_row_takes_its_own_bound():
    assert ticks_row(11.5, 20.0).passed and not ticks_row(11.5, 10.0).passed


# the kit's library


def kit_row(name, kit_ticks, edge="rise", transition_ns=0.1):
    return FanoutRow(name, 2, edge, "fall", 10 * TICK, 10 * TICK, 10 * TICK, transition_ns=transition_ns,
                     kit=kit_ticks * TICK)


def test_kit_error_is_signed_and_a_row_without_a_kit_figure_has_none():
    assert kit_row("p", 9).kit_error_pct == -10.0 and kit_row("p", 12).kit_error_pct == 20.0
    assert FanoutRow("p", 2, "rise", spice=1e-10, kit=1e-10, reason="broken").kit_error_pct == math.inf
    assert FanoutRow("p", 2, "rise", sta=1e-10, spice=1e-10).kit_error_pct == math.inf


def test_kit_errors_run_from_the_least_to_the_greatest_in_either_order(config):
    rows = [kit_row("a", 9.5), kit_row("b", 11.2, "fall", 0.5), kit_row("c", 10)]
    for order in (rows, rows[::-1]):
        assert "from -5.00 % (a at 0.1 ns, rise) to +12.00 % (b at 0.5 ns, fall)" in kit_text(
            order, config.section(SECTION))


def test_kit_misses_count_only_past_each_bound(config):
    rows = [kit_row("a", 11), kit_row("b", 8.9999), kit_row("c", 12), kit_row("d", 7.9999),
            FanoutRow("e", 2, "rise", reason="broken")]
    assert kit_text(rows, config.section(SECTION)).endswith("and 3 of 4 rows miss 10 %, 1 miss 20 %.")


def test_the_kit_is_not_timed_when_every_row_failed(config):
    rows = [FanoutRow("p", 2, edge, reason="broken", kit=1e-10) for edge in ("rise", "fall")]
    assert kit_text(rows, config.section(SECTION)) == "The kit's library was not timed."


def kit_fails(monkeypatch, kit_liberty):
    """OpenSTA fails on the kit's library and runs on any other."""
    run_sta = timed_paths.run_sta

    def failing(liberty, *args, **kwargs):
        if Path(liberty) == Path(kit_liberty):
            raise TimedPathError("sta exited with 1")
        return run_sta(liberty, *args, **kwargs)

    monkeypatch.setattr(timed_paths, "run_sta", failing)


def test_a_failed_kit_timing_fails_both_edges_of_a_path(config, cells, tmp_path, monkeypatch):
    kit_liberty = config.kit_file("liberty")
    kit_fails(monkeypatch, kit_liberty)
    chain, _ = fanout_chains(config, cells)[0]
    setting = timed_paths.Setting(config, LIBRARY, cells, {}, 0.1 / 0.6, 5.0)
    rows, _ = fanout_paths.check_path(setting, chain, tmp_path, 20.0, 0.003, kit_liberty)
    assert [row.reason for row in rows] == [f"the kit's library {kit_liberty}: sta exited with 1"] * 2
    assert not any(row.passed for row in rows)
    assert [row.kit_error_pct for row in rows] == [math.inf] * 2


def test_a_failed_tool_fails_both_edges(config, cells, tmp_path, monkeypatch):
    def broken(*args, **kwargs):
        raise TimedPathError("sta exited with 1")

    monkeypatch.setattr(timed_paths, "run_sta", broken)
    chain, _ = fanout_chains(config, cells)[0]
    setting = timed_paths.Setting(config, LIBRARY, cells, {}, 0.1 / 0.6, 5.0)
    rows, _ = fanout_paths.check_path(setting, chain, tmp_path, 20.0, 0.003, config.kit_file("liberty"))
    assert [row.reason for row in rows] == ["sta exited with 1"] * 2
    assert not any(row.passed for row in rows)


def test_a_missing_kit_library_fails_the_check(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    kit_liberty = tmp_path / "nokit.lib"
    text = CONFIG.read_text()
    old = 'liberty = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"'
    assert old in text
    config_path = tmp_path / "sg13g2_typ.toml"
    config_path.write_text(text.replace(old, f'liberty = "{kit_liberty}"'))
    report = tmp_path / "fanout.md"
    args = SimpleNamespace(config=str(config_path), library=str(LIBRARY), chains=["sg13g2_inv_1_A_into_5"],
                           step=None, jobs=1, report=str(report), fanout=True, argv=["check", "paths", "--fanout"])
    assert fanout_paths.main(args) == 1
    assert capsys.readouterr().out == f"paths: fail: the kit's library {kit_liberty} is not a file\n"
    assert not report.exists()


# energy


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


# the report


def report_rows():
    return [
        FanoutRow("a_A_into_3_5fF", 2, "rise", "fall", 1.25e-10, 1.2e-10, 1e-10, bound_pct=20.0, transition_ns=0.1,
                  sta_fj=10.0, spice_fj=10.0, kit=1.05e-10),
        FanoutRow("a_A_into_3_5fF", 2, "fall", "rise", 1.0e-10, 1.0e-10, 1e-10, bound_pct=20.0, transition_ns=0.1,
                  sta_fj=10.0, spice_fj=10.0, kit=0.92e-10),
        FanoutRow("b_B_into_0", 2, "rise", "rise", 1.15e-10, 1.15e-10, 1e-10, bound_pct=10.0, transition_ns=0.5,
                  sta_fj=9.0, spice_fj=10.0, kit=1.0e-10),
        FanoutRow("b_B_into_0", 2, "fall", "fall", reason="ngspice | broke", bound_pct=10.0, transition_ns=0.5),
    ]


def test_the_report_names_misses_failures_and_both_energy_ends(config):
    text = fanout_paths.report_text("trawlib check paths x --fanout", report_rows(), 1.0, config)
    assert ("| path | transition ns | input | output | OpenSTA ns | ngspice ns | error % | bound % | result | kit ns | "
            "kit error % | OpenSTA fJ | ngspice fJ | energy error % |\n" + "|---" * 14 + "|\n") in text
    assert "| into_3_5fF | 3 | 5 | 0.1, 0.5 |\n| into_5 | 5 | 0 | 0.1 |\n" in text
    assert ("A path passes within 10 % where its nets drive no input pin besides the path's own, and within 20 % "
            "where a net of the path also drives input pins off the path") in text
    assert ("| a_A_into_3_5fF | 0.1 | rise | fall | 0.125000 | 0.100000 | +25.000 | 20 | miss | 0.105000 | +5.000 | "
            "10.000 | 10.000 | +0.00 |") in text
    assert ("| b_B_into_0 | 0.5 | rise | rise | 0.115000 | 0.100000 | +15.000 | 10 | miss | 0.100000 | +0.000 | "
            "9.000 | 10.000 | -10.00 |") in text
    assert "| b_B_into_0 | 0.5 | fall | fall | - | - | - | 10 | fail: ngspice / broke | - | - | - | - | - |\n" in text
    assert "The worst is b_B_into_0 at 0.5 ns with a fall at the input, which did not run." in text
    assert ("On the kit's library the errors run from -8.00 % (a_A_into_3_5fF at 0.1 ns, fall) to +5.00 % "
            "(a_A_into_3_5fF at 0.1 ns, rise), and 0 of 3 rows miss 10 %, 0 miss 20 %.") in text
    assert "from -10.00 % (b_B_into_0 at 0.5 ns) to +0.00 % (a_A_into_3_5fF at 0.1 ns)" in text
    assert "3 of 4 rows fail." in text


def test_the_worst_row_is_given_with_its_bound(config):
    text = fanout_paths.report_text("x", report_rows()[:3], 1.0, config)
    assert "The worst is a_A_into_3_5fF at 0.1 ns with a rise at the input, 25.000 % against its bound of 20 %." in text


def test_energy_ends_are_the_least_and_greatest_in_either_order(config):
    rows = [
        FanoutRow("a_A", 2, "rise", "fall", 1e-10, 1e-10, 1e-10, transition_ns=0.1, sta_fj=10.5, spice_fj=10.0),
        FanoutRow("b_B", 2, "rise", "rise", 1e-10, 1e-10, 1e-10, transition_ns=0.1, sta_fj=9.5, spice_fj=10.0),
    ]
    for order in (rows, rows[::-1]):
        text = fanout_paths.report_text("x", order, 1.0, config)
        assert "from -5.00 % (b_B at 0.1 ns) to +5.00 % (a_A at 0.1 ns)" in text


# OpenSTA and ngspice


def test_one_path_against_opensta_and_ngspice(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    report = tmp_path / "fanout.md"
    args = SimpleNamespace(config=str(CONFIG), library=str(LIBRARY), chains=["sg13g2_inv_1_A_into_3_5fF"], step=None,
                           jobs=2, report=str(report), fanout=True, argv=["check", "paths", str(CONFIG), "--fanout"])
    code = fanout_paths.main(args)
    out = capsys.readouterr().out
    assert "paths: 1 fanout paths, 0 chains at 2 transitions, 4 rows" in out
    # two transitions, both edges, each with a delay, the kit's and the energy of the cycle
    rows = [line for line in report.read_text().splitlines() if line.startswith("| sg13g2_inv_1_A_into_3_5fF |")]
    assert len(rows) == 4
    for row in rows:
        fields = [field.strip() for field in row.strip("|").split("|")]
        assert fields[7] == "20" and float(fields[9]) > 0 and math.isfinite(float(fields[10]))
    assert code in (0, 1)


def _fanout_report(library, chains, tmp_path):
    report = tmp_path / "fanout.md"
    args = SimpleNamespace(config=str(CONFIG), library=str(library), chains=chains, step=None, jobs=2,
                           report=str(report), fanout=True, argv=["check", "paths", str(CONFIG), "--fanout"])
    code = fanout_paths.main(args)
    rows = [[field.strip() for field in line.strip("|").split("|")] for line in report.read_text().splitlines()
            if line.startswith(tuple(f"| {name} |" for name in chains))]
    return code, [row for row in rows if row[2] in ("rise", "fall")]


def test_the_whole_charge_misses_ten_percent_on_a_pin_loaded_path_within_its_bound(tmp_path, monkeypatch, capsys):
    # issue 31: nor2b_2 A into three inv_1 and 5 fF ran 13.6 % slow at tt with the whole charge
    monkeypatch.chdir(ROOT)
    code, rows = _fanout_report(LIBRARY, ["sg13g2_nor2b_2_A_into_3_5fF"], tmp_path)
    assert code == 0
    row = next(row for row in rows if row[1:4] == ["0.5", "rise", "rise"])
    assert 12.0 < float(row[6]) < 15.0 and row[7:9] == ["20", "pass"]


def test_a_capacitance_up_to_the_threshold_misses_the_pin_loaded_bound(tmp_path, monkeypatch, capsys):
    # inv_1 A as the charge up to the delay threshold, the medians of the raw file of the committed tt library
    monkeypatch.chdir(ROOT)
    library = tmp_path / "threshold.lib"
    values = {"capacitance": 0.00227273, "rise_capacitance": 0.00226279, "fall_capacitance": 0.00228266}
    settings = [value for name, farads in values.items()
                for value in (f"cell(sg13g2_inv_1)/pin(A)/{name}", f"{farads:g}")]
    from conftest import trawlib
    trawlib("set", str(LIBRARY), *settings, "-o", str(library))
    code, rows = _fanout_report(library, ["inv_1_fanout_eight"], tmp_path)
    assert code == 1
    assert len(rows) == 4
    assert all(float(row[6]) < -20.0 and row[7:9] == ["20", "miss"] for row in rows)


@pytest.mark.parametrize("changes, text", [
    ({"pin_loaded_bound_pct": 20.001}, "pin_loaded_bound_pct = 20.001 must lie between bound_pct = 10 and twice it"),
    ({"pin_loaded_bound_pct": 9.999}, "pin_loaded_bound_pct = 9.999 must lie between bound_pct = 10 and twice it"),
    ({"bound_pct": "10"}, "bound_pct must be a positive number of %, not '10'"),
    ({"pin_loaded_bound_pct": math.nan}, "pin_loaded_bound_pct must be a positive number of %, not nan"),
    ({"bound_pct": 0.0}, "bound_pct must be a positive number of %, not 0.0"),
    ({"bound_pct": True}, "bound_pct must be a positive number of %, not True"),
])
def test_bounds_out_of_their_limits_fail(config, cells, changes, text):
    path, _ = fanout_chains(config, cells)[0]
    with pytest.raises(TimedPathError, match=message(text)):
        fanout_paths.path_bound(path, cells, {**config.section(SECTION), **changes})


def test_bounds_at_their_limits_are_taken(config):
    assert fanout_paths.bounds({**config.section(SECTION), "pin_loaded_bound_pct": 10.0}) == (10.0, 10.0)
    assert fanout_paths.bounds(config.section(SECTION)) == (10.0, 20.0)

