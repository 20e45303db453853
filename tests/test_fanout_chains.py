import copy
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from conftest import LIBRARY, ROOT
from trawlib.characterize import config as config_module
from trawlib.spice.deck import seconds
from trawlib.study import fanout_paths, timed_paths
from trawlib.study.chains import Chain, ChainError, Receiver, Stage, check_chain, netlist, spice_lines, verilog
from trawlib.study.fanout_paths import FanoutRow, loads, path_bound, read_fanout_chains
from trawlib.study.timed_paths import Setting, TimedPathError, deck_text, sensitise

CONFIG = ROOT / "configs" / "sg13g2_typ.toml"
CASES = ROOT / "tests" / "cases" / "fanout_chains"
PORTS = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"], "sg13g2_nand3_1": ["Y", "A", "B", "C", "VDD", "VSS"]}


@pytest.fixture(scope="module")
def committed(config, cells):
    return read_fanout_chains(ROOT / fanout_paths.CHAINS, config, cells)


@pytest.fixture(scope="module")
def short(config, cells):
    chains, _ = read_fanout_chains(CASES / "short.toml", config, cells)
    return {chain.name: chain for chain in chains}


# the list


def test_the_committed_list_holds_the_chains_of_the_issue_and_fanout_five_and_eight(committed):
    chains, transitions = committed
    assert transitions == [0.05, 0.5]
    assert [chain.name for chain in chains] == [
        "inv_1_fanout_four", "inv_1_fanout_two", "nand3_1_fanout_two", "inv_1_fanout_five", "inv_1_fanout_eight",
        "inv_1_fanout_five_wire", "inv_1_fanout_eight_wire"]
    four, two, nand, *wider = chains
    inverter = Receiver("sg13g2_inv_1", "A")
    assert four.stages == (Stage("sg13g2_inv_1", None), *[Stage("sg13g2_inv_1", "A", (), (inverter,) * 3, 0.0)] * 6)
    assert two.stages == (Stage("sg13g2_inv_1", None), *[Stage("sg13g2_inv_1", "A", (), (inverter,), 1.0)] * 8)
    receiver = Receiver("sg13g2_nand3_1", "B", (("A", 1), ("C", 1)))
    assert nand.stages[1:] == (Stage("sg13g2_nand3_1", "A", (("B", 1), ("C", 1)), (receiver,), 0.0),) * 6
    for chain, (receivers, wire) in zip(wider, [(4, 0.0), (7, 0.0), (4, 2.0), (7, 2.0)], strict=True):
        assert chain.stages == (Stage("sg13g2_inv_1", None),
                                *[Stage("sg13g2_inv_1", "A", (), (inverter,) * receivers, wire)] * 6)


def test_every_committed_chain_is_pin_loaded(committed, cells, config):
    assert [path_bound(chain, cells, config.section(fanout_paths.SECTION)) for chain in committed[0]] == [20.0] * 7


def test_every_config_with_fanout_paths_shares_the_driver(committed):
    for name in ("sg13g2_typ", "sg13g2_slow", "sg13g2_fast"):
        loaded = config_module.load(ROOT / "configs" / f"{name}.toml")
        section = loaded.section(fanout_paths.SECTION)
        assert all(chain.stages[0].cell == section["driver"] for chain in committed[0])
        assert section["bound_pct"] == 10.0 and section["pin_loaded_bound_pct"] == 20.0
        assert loads(loaded) == [fanout_paths.Load(3, 5.0, (0.1, 0.5)), fanout_paths.Load(5, 0.0, (0.1,))]


@pytest.mark.parametrize("case, message", [
    ("unknown_key.toml", "chain 1: unknown keys wire_pf"),
    ("missing_key.toml", "chain 1: lacks receivers"),
    ("wrong_type.toml", "chain 1: stages = 2.0 is not an integer"),
    ("string_wire.toml", "chain 0: wire_ff = '1.5' is not a number"),
    ("boolean_count.toml", "chain 0: receivers = True is not an integer"),
    ("no_stages.toml", "inv_1_fanout_two: stages = 0 is not a count"),
    ("negative_wire.toml", "inv_1_fanout_two: wire_ff = -0.5 is negative"),
    ("nokit_cell.toml", "nand3_1_fanout_three: cell nokit is not in the library"),
    ("nokit_receiver.toml", "inv_1_fanout_two: receiver nokit is not in the library"),
    ("no_pin.toml", "sg13g2_nand3_1 has no input D"),
    ("held_output.toml", "held names Y, not an input of sg13g2_nand3_1"),
    ("held_missing.toml", "receiver 0: inputs A of sg13g2_nand3_1 are neither driven nor held"),
    ("held_driven.toml", "C of sg13g2_nand3_1 is driven and cannot be held"),
    ("held_level.toml", "A of sg13g2_nand3_1 is held at 2, not 0 or 1"),
    ("held_blocking.toml", "the held inputs of sg13g2_nand3_1 do not let C move its output"),
    ("twice.toml", "chain inv_1_fanout_two appears twice"),
    ("bad_name.toml", "name 'nand3 fanout' is not a name"),
    ("no_chains.toml", "lacks chain"),
    ("empty_chains.toml", "no chains"),
    ("unknown_top_key.toml", "unknown keys bound_pct"),
    ("garbled.toml", r"at line 24, column 15"),
    ("nokit.toml", "no such list of chains"),
])
def test_a_garbled_list_fails(config, cells, case, message):
    with pytest.raises(ChainError, match=message):
        read_fanout_chains(CASES / case, config, cells)


@pytest.mark.parametrize("case, message", [
    ("no_transitions.toml", "lacks transitions_ns"),
    ("zero_transition.toml", "transitions_ns holds 0.0, not a positive number"),
])
def test_garbled_transitions_fail(config, cells, case, message):
    with pytest.raises((ChainError, TimedPathError), match=message):
        read_fanout_chains(CASES / case, config, cells)


def test_a_driver_that_is_not_in_the_library_fails(config, cells):
    changed = copy.deepcopy(config)
    changed.data["fanout_paths"]["driver"] = "nokit"
    with pytest.raises(TimedPathError, match="driver nokit is not in the library"):
        read_fanout_chains(CASES / "short.toml", changed, cells)


def test_a_chain_named_like_a_path_fails(config, cells):
    chains, _ = read_fanout_chains(CASES / "path_name_load.toml", config, cells)
    with pytest.raises(TimedPathError, match="names a chain like a path: sg13g2_inv_1_A_into_5$"):
        fanout_paths._chosen(fanout_paths.fanout_chains(config, cells), chains, None)


def test_a_chain_named_like_an_input_without_a_load_is_no_path(config, cells):
    chains, _ = read_fanout_chains(CASES / "path_name.toml", config, cells)
    paths = fanout_paths.fanout_chains(config, cells)
    assert fanout_paths._chosen(paths, chains, None) == (paths, chains)


def test_paths_and_chains_are_chosen_by_name(config, cells, short):
    paths = fanout_paths.fanout_chains(config, cells)
    chains = list(short.values())
    found, chosen = fanout_paths._chosen(paths, chains, ["nand3_1_fanout_three", "sg13g2_inv_1_A_into_5"])
    assert [(path.name, load) for path, load in found] == [("sg13g2_inv_1_A_into_5", loads(config)[1])]
    assert [chain.name for chain in chosen] == ["nand3_1_fanout_three"]
    assert fanout_paths._chosen(paths, chains, None) == (paths, chains)
    with pytest.raises(TimedPathError, match="no chain nokit"):
        fanout_paths._chosen(paths, chains, ["nokit"])


# the netlist


def test_every_stage_output_drives_its_receivers_and_the_driver_output_none(committed, cells):
    four = committed[0][0]
    description = netlist(four, cells)
    loads = {}
    for instance in description.instances:
        if instance.name.startswith("r"):
            loads.setdefault(instance.pins["A"], []).append(instance.name)
    assert loads == {net: [f"r{k}_{j}" for j in range(3)] for k, net in
                     enumerate(["n1", "n2", "n3", "n4", "n5", "y"], 1)}
    assert description.inputs == ["i0_A"] and description.outputs == ["y"]
    assert "sg13g2_inv_1 r6_2 (.A(y), .Y(z6_2));" in verilog(four, cells)


def test_every_stage_output_carries_its_wire(committed, cells, config):
    two = committed[0][1]
    wires = [f"n{k}" for k in range(1, 8)] + ["y"]
    assert two.wires() == {net: 1.0 for net in wires}
    lines = spice_lines(netlist(two, cells), PORTS, config.supplies, 0.0, two.wires())
    capacitors = [line for line in lines if line.startswith("c")]
    assert capacitors == ["cload_y y 0 0"] + [f"cwire_{net} {net} 0 1e-15" for net in wires]


def test_a_wire_on_a_net_that_is_not_in_the_chain_fails(committed, cells, config):
    two = committed[0][1]
    with pytest.raises(ChainError, match="wire on n9, which is not a net"):
        spice_lines(netlist(two, cells), PORTS, config.supplies, 0.0, {"n9": 1.0})


def test_held_inputs_of_stages_and_receivers_are_side_inputs(committed, cells):
    nand = committed[0][2]
    timed = sensitise(nand, cells)
    stages = {f"i{k}_{pin}": 1 for k in range(1, 7) for pin in ("B", "C")}
    receivers = {f"h{k}_0_{pin}": 1 for k in range(1, 7) for pin in ("A", "C")}
    assert timed.side == {**stages, **receivers}
    assert timed.pins == ["i0_A", *[f"u{k}/{pin}" for k in range(7) for pin in ("A", "Y")], "y"]
    assert timed.sense == -1
    text = verilog(nand, cells)
    assert "sg13g2_nand3_1 r3_0 (.A(h3_0_A), .B(n3), .C(h3_0_C), .Y(z3_0));" in text
    assert "sg13g2_nand3_1 u3 (.A(n2), .B(i3_B), .C(i3_C), .Y(n3));" in text


def test_receivers_held_low_are_held_low(short, cells):
    timed = sensitise(short["nand3_1_fanout_three"], cells)
    assert {net: level for net, level in timed.side.items() if net.startswith("h")} == {
        f"h{k}_{j}_{pin}": level for k in (1, 2) for j in (0, 1) for pin, level in (("A", 0), ("C", 1))}


def test_a_receiver_that_is_not_in_the_library_fails(cells):
    chain = Chain("c", (Stage("sg13g2_inv_1", None, (), (Receiver("nokit", "A"),)),))
    with pytest.raises(ChainError, match="receiver 0: cell nokit is not in the library"):
        check_chain(chain, cells)


def test_a_held_state_that_blocks_the_path_fails_the_timed_path(cells):
    chain = Chain("c", (Stage("sg13g2_inv_1", None), Stage("sg13g2_nand3_1", "A", (("B", 0), ("C", 1)))))
    with pytest.raises(TimedPathError, match="the held inputs of sg13g2_nand3_1 do not let A move Y"):
        sensitise(chain, cells)


# OpenSTA and ngspice settings


def test_opensta_takes_a_load_on_each_wired_net(committed, cells, monkeypatch, tmp_path):
    seen = {}

    def opensta(script, settings, error):
        seen.update(settings)
        raise error("stopped")

    monkeypatch.setattr(timed_paths, "opensta", opensta)
    two = committed[0][1]
    with pytest.raises(TimedPathError, match="stopped"):
        timed_paths.run_sta(LIBRARY, tmp_path / "c.v", two.name, sensitise(two, cells), 0.05, 0.0)
    assert seen["NET_LOADS"] == " ".join(f"n{k}=0.001" for k in range(1, 8)) + " y=0.001"
    assert seen["LOAD"] == "0"
    plain = Chain("chain_900", (Stage("sg13g2_inv_1", None), Stage("sg13g2_inv_1", "A")))
    with pytest.raises(TimedPathError):
        timed_paths.run_sta(LIBRARY, tmp_path / "c.v", plain.name, sensitise(plain, cells), 0.05, 0.01)
    assert seen["NET_LOADS"] == ""


def sta_delays(cells, chain, tmp_path):
    netlist_path = tmp_path / f"{chain.name}.v"
    netlist_path.write_text(verilog(chain, cells))
    return timed_paths.run_sta(LIBRARY, netlist_path, chain.name, sensitise(chain, cells), 0.05, 0.0)


def test_opensta_loads_the_nets_by_the_script(cells, short, tmp_path):
    wired = short["inv_1_fanout_two"]
    bare = Chain(wired.name, tuple(Stage(stage.cell, stage.driven, stage.held, stage.receivers)
                                   for stage in wired.stages))
    slower = sta_delays(cells, wired, tmp_path)
    faster = sta_delays(cells, bare, tmp_path)
    for edge in ("rise", "fall"):
        assert slower[edge]["max"] > faster[edge]["max"] * 1.05


def test_a_load_on_a_net_that_opensta_lacks_fails(cells, short, monkeypatch, tmp_path):
    chain = short["inv_1_fanout_two"]
    monkeypatch.setattr(Chain, "wires", lambda self: {"n9": 1.0})
    with pytest.raises(TimedPathError, match="unexpected output from OpenSTA"):
        sta_delays(cells, chain, tmp_path)


def test_the_deck_measures_the_third_and_fourth_edges(committed, cells, config, monkeypatch):
    monkeypatch.chdir(ROOT)
    two = committed[0][1]
    setting = Setting(config, LIBRARY, cells, PORTS, 0.05 / 0.6, 0.0, 1.0, leading_cycles=1)
    text = deck_text(setting, two, sensitise(two, cells))
    rise, fall, stop = seconds(6.2), seconds(9.2), seconds(12.2)
    assert f"trig v(i0_A) val=0.6 rise=2 targ v(y) val=0.6 fall=1 td={rise}" in text
    assert f"trig v(i0_A) val=0.6 fall=2 targ v(y) val=0.6 rise=1 td={fall}" in text
    assert f"level_start find v(y) at={rise}" in text and f"level_end find v(y) at={stop}" in text
    assert ".tran 1e-12 " in text and text.count("cwire_") == 8
    source = next(line for line in text.splitlines() if line.startswith("vpath i0_A 0 pwl("))
    corners = [float(word) for word in source[len("vpath i0_A 0 pwl("):-1].split()]
    ramp = 0.05 / 0.6 * 1e-9
    expected = [0, 0]
    for index, start in enumerate((0.2e-9, 3.2e-9, 6.2e-9, 9.2e-9)):
        expected += [start, 1.2 * (index % 2), start + ramp, 1.2 * (1 - index % 2)]
    assert corners == pytest.approx(expected, rel=1e-12, abs=1e-24)


def test_held_receiver_inputs_get_their_own_sources(committed, cells, config, monkeypatch):
    monkeypatch.chdir(ROOT)
    nand = committed[0][2]
    setting = Setting(config, LIBRARY, cells, PORTS, 0.5 / 0.6, 0.0, 1.0, leading_cycles=1)
    text = deck_text(setting, nand, sensitise(nand, cells))
    assert "vside_h6_0_A h6_0_A 0 1.2" in text and "vside_i6_C i6_C 0 1.2" in text
    assert "xr6_0 z6_0 h6_0_A y h6_0_C vdd vss sg13g2_nand3_1" in text


# the gate and the report


def chain_row(sta, spice, name="inv_1_fanout_four", edge="rise", kit=None):
    return FanoutRow(name, 7, edge, "fall", sta, sta, spice, bound_pct=20.0, transition_ns=0.05, kit=kit)


def test_a_chain_row_just_past_twenty_percent_misses_either_way():
    assert chain_row(1.1999e-10, 1e-10).passed and chain_row(0.8001e-10, 1e-10).passed
    assert not chain_row(1.2001e-10, 1e-10).passed
    assert not chain_row(0.7999e-10, 1e-10).passed


def test_a_chain_row_without_a_figure_fails():
    assert not FanoutRow("inv_1_fanout_four", 7, "rise", reason="ngspice exited with 1").passed
    assert math.isinf(chain_row(1e-10, 0.0).error_pct)


def test_a_failed_tool_fails_both_edges_of_a_chain(committed, cells, config, tmp_path, monkeypatch):
    def broken(*args, **kwargs):
        raise TimedPathError("sta exited with 1")

    monkeypatch.setattr(timed_paths, "run_sta", broken)
    setting = Setting(config, LIBRARY, cells, PORTS, 0.05 / 0.6, 0.0, 1.0, leading_cycles=1)
    rows, _ = fanout_paths.check_chain(setting, committed[0][0], tmp_path, 20.0, config.kit_file("liberty"))
    assert [(row.edge, row.reason, row.transition_ns) for row in rows] == [
        ("rise", "sta exited with 1", pytest.approx(0.05)), ("fall", "sta exited with 1", pytest.approx(0.05))]
    assert not any(row.passed for row in rows)


def spice_stub(monkeypatch):
    # no ngspice run; the rows take these delays
    monkeypatch.setattr(timed_paths, "run_spice", lambda *args: {"rise": 1e-10, "fall": 1e-10})


def test_a_failed_kit_timing_fails_both_edges_of_a_chain(committed, cells, config, tmp_path, monkeypatch):
    kit_liberty = config.kit_file("liberty")
    run_sta = timed_paths.run_sta

    def failing(liberty, *args, **kwargs):
        if Path(liberty) == kit_liberty:
            raise TimedPathError("sta exited with 1")
        return run_sta(liberty, *args, **kwargs)

    monkeypatch.setattr(timed_paths, "run_sta", failing)
    spice_stub(monkeypatch)
    setting = Setting(config, LIBRARY, cells, PORTS, 0.05 / 0.6, 0.0, 1.0, leading_cycles=1)
    rows, _ = fanout_paths.check_chain(setting, committed[0][0], tmp_path, 20.0, kit_liberty)
    assert [row.reason for row in rows] == [f"the kit's library {kit_liberty}: sta exited with 1"] * 2
    assert not any(row.passed for row in rows)
    assert [row.kit for row in rows] == [None, None]


def test_the_kit_column_is_opensta_on_the_kit_library(committed, cells, config, tmp_path, monkeypatch):
    spice_stub(monkeypatch)
    kit_liberty = config.kit_file("liberty")
    chain = committed[0][0]
    setting = Setting(config, LIBRARY, cells, PORTS, 0.05 / 0.6, 0.0, 1.0, leading_cycles=1)
    rows, _ = fanout_paths.check_chain(setting, chain, tmp_path, 20.0, kit_liberty)
    kit = timed_paths.run_sta(kit_liberty, tmp_path / f"{chain.name}.v", chain.name, sensitise(chain, cells), 0.05, 0.0)
    assert [row.kit for row in rows] == [kit[row.edge]["max"] for row in rows]
    assert all(row.kit != row.sta for row in rows)


def test_the_report_gives_the_chains_a_table_of_their_own(config, committed):
    path = FanoutRow("a_A", 2, "rise", "fall", 1e-10, 1e-10, 1e-10, transition_ns=0.1, sta_fj=10.0, spice_fj=10.0)
    small = chain_row(0.95e-10, 1e-10, kit=1.04e-10)
    large = chain_row(0.77e-10, 1e-10, "inv_1_fanout_two", "fall", kit=0.85e-10)
    for rows in ([small, large], [large, small]):
        text = fanout_paths.report_text("x", [path], 1.0, config, rows, committed[0])
        assert ("| chain | transition ns | input | output | OpenSTA ns | ngspice ns | error % | bound % | result | "
                "kit ns | kit error % |\n" + "|---" * 11 + "|\n") in text
        assert ("| inv_1_fanout_two | 0.05 | fall | fall | 0.077000 | 0.100000 | -23.000 | 20 | miss | 0.085000 | "
                "-15.000 |\n") in text
        assert "| nand3_1_fanout_two | sg13g2_nand3_1 A | 6 | B high and C high | sg13g2_nand3_1 B | " \
               "A high and C high | 1 | 0 |" in text
        assert ("The worst chain is inv_1_fanout_two at 0.05 ns with a fall at the input, 23.000 % against its bound "
                "of 20 %.\nOn the kit's library the errors run from -15.00 % (inv_1_fanout_two at 0.05 ns, fall) to "
                "+4.00 % (inv_1_fanout_four at 0.05 ns, rise), and 1 of 2 rows miss 10 %, 0 miss 20 %.") in text
        assert "The worst is a_A at 0.1 ns" in text
        assert "1 of 3 rows fail." in text
        assert text.index("| path |") < text.index("## Chains with fanout on every net")


def test_the_report_without_paths_has_only_the_chains(config, committed):
    failed = FanoutRow("inv_1_fanout_four", 7, "rise", reason="no | path", bound_pct=20.0, transition_ns=0.5)
    text = fanout_paths.report_text("x", [], 1.0, config, [failed], committed[0])
    assert "| path |" not in text
    assert "| inv_1_fanout_four | 0.5 | rise | - | - | - | - | 20 | fail: no / path | - | - |\n" in text
    assert "which did not run.\nThe kit's library was not timed.\n1 of 1 rows fail." in text


def arguments(tmp_path, **changes):
    values = dict(config=str(CONFIG), library=str(LIBRARY), chains=["inv_1_fanout_four"], step=None, jobs=2,
                  report=str(tmp_path / "fanout.md"), fanout=True, argv=["check", "paths", str(CONFIG), "--fanout"])
    values.update(changes)
    return SimpleNamespace(**values)


def test_a_garbled_list_fails_the_check(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(fanout_paths, "CHAINS", CASES / "held_blocking.toml")
    assert fanout_paths.main(arguments(tmp_path)) == 1
    assert "paths: fail:" in capsys.readouterr().out
    assert not (tmp_path / "fanout.md").exists()


def test_a_missing_list_fails_the_check(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(fanout_paths, "CHAINS", CASES / "nokit.toml")
    assert fanout_paths.main(arguments(tmp_path)) == 1
    assert "no such list of chains" in capsys.readouterr().out


def test_one_chain_against_opensta_and_ngspice(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    code = fanout_paths.main(arguments(tmp_path))
    out = capsys.readouterr().out
    assert "paths: 0 fanout paths, 1 chains at 2 transitions, 4 rows" in out
    text = (tmp_path / "fanout.md").read_text()
    rows = [line for line in text.splitlines() if line.startswith("| inv_1_fanout_four | 0.")]
    assert len(rows) == 4 and not any("fail:" in line for line in rows)
    for row in rows:
        fields = [field.strip() for field in row.strip("|").split("|")]
        assert fields[7] == "20" and float(fields[9]) > 0 and math.isfinite(float(fields[10]))
    assert code in (0, 1)
