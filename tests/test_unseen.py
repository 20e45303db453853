import argparse
import json
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from trawlib.characterize import config as config_module
from trawlib.checks import unseen
from trawlib.characterize.logic import Function
from trawlib.checks.unseen import Comparison, EdgeError, Table, UnseenError
from trawlib.liberty import parse_file, parse_text

from conftest import run_script

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "configs/sg13g2_typ.toml"
CASES = ROOT / "tests/cases"
LATE = CASES / "unseen_late.lib"


@pytest.fixture
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def arguments(report, cells=("sg13g2_buf_8",), library=None, config=CONFIG):
    return argparse.Namespace(
        config=str(config), cells=list(cells), library=library and str(library), jobs=1, report=str(report)
    )


def table(name="rise_power", index_1=(0.01, 0.1, 1.0), index_2=(0.001, 0.01), owner="Y", when="-"):
    values = tuple(tuple(0.001 * (i + j) for j in range(len(index_2))) for i in range(len(index_1)))
    return Table("cell_1", owner, "A", "A", when, name, "arc", index_1, index_2, values, ((),))


# error and bound


def test_judge_percent_limit():
    reference = 0.100
    assert unseen.judge(reference + 0.0050001, reference, 5.0, 2.0)[2] > 1.0
    assert unseen.judge(reference - 0.0050001, reference, 5.0, 2.0)[2] > 1.0
    assert unseen.judge(reference + 0.0049999, reference, 5.0, 2.0)[2] <= 1.0


def test_judge_floor_limit():
    reference = 0.010
    assert unseen.judge(reference + 0.0020001, reference, 5.0, 2.0)[2] > 1.0
    assert unseen.judge(reference + 0.0019999, reference, 5.0, 2.0)[2] <= 1.0


def test_judge_negative_reference():
    error, allowed, _ = unseen.judge(-0.0600, -0.0500, 5.0, 2.0)
    assert error == pytest.approx(0.0100)
    assert allowed == pytest.approx(0.0025)


def comparison(error_pj, reference_pj):
    error, allowed, ratio = unseen.judge(reference_pj + error_pj, reference_pj, 5.0, 2.0)
    return Comparison(table(), (), 0.05, 0.005, reference_pj + error_pj, reference_pj, error, allowed, ratio)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_by_ratio_in_both_orders(order):
    # the larger error in fJ is the smaller share of its allowance
    large = comparison(0.004, 0.200)
    small = comparison(0.0015, 0.010)
    pair = [(large, small)[index] for index in order]
    assert unseen.worst(pair) is small


# drawn points


def test_draw_is_log_uniform_inside_intervals():
    index = (1.0, 10.0, 1000.0)
    rng = np.random.default_rng(7)
    values = np.array([unseen.draw_value(rng, index, []) for _ in range(4000)])
    assert np.all((values > index[0]) & (values < index[-1]))
    upper = values > index[1]
    assert abs(upper.mean() - 0.5) < 0.03
    position = np.where(upper, np.log(values / 10.0) / np.log(100.0), np.log(values) / np.log(10.0))
    assert np.allclose(np.quantile(position, [0.25, 0.5, 0.75]), [0.25, 0.5, 0.75], atol=0.03)


class ScriptedStream:
    """An rng that picks the first interval and returns the logarithms it is given."""

    def __init__(self, values):
        self.values = list(values)

    def integers(self, high):
        return 0

    def uniform(self, low, high):
        return np.log(self.values.pop(0))


def test_draw_redraws_near_grid_and_probe_values():
    excluded = [0.02, 0.05]
    stream = ScriptedStream([0.02 * (1 + 5e-7), 0.05 * (1 - 9e-7), 0.0311])
    assert unseen.draw_value(stream, (0.01, 0.1), excluded) == pytest.approx(0.0311)
    assert not stream.values


def test_draw_gives_up_by_count():
    stream = ScriptedStream([0.02] * unseen.DRAW_ATTEMPTS)
    with pytest.raises(UnseenError, match="no value off the grid"):
        unseen.draw_value(stream, (0.01, 0.1), [0.02])


def test_draw_reproducible_and_per_group():
    first = unseen.draw_points(table(), 11, 5, [], [], None)
    assert first == unseen.draw_points(table(), 11, 5, [], [], None)
    assert first != unseen.draw_points(table(), 12, 5, [], [], None)
    # one transient measures both edges, so the two tables of a group share their points
    assert first == unseen.draw_points(table(name="fall_power"), 11, 5, [], [], None)
    assert first != unseen.draw_points(table(when="B"), 11, 5, [], [], None)
    assert first[:2] == unseen.draw_points(table(), 11, 2, [], [], None)


def test_tables_of_a_group_with_different_indices_fail():
    with pytest.raises(UnseenError, match="different indices"):
        unseen.group_tables([table(), table(name="fall_power", index_1=(0.01, 0.2, 1.0))])
    groups = unseen.group_tables([table(), table(when="B"), table(name="fall_power")])
    assert [[item.identity for item in members] for members in groups] == [
        ["cell_1/Y/A/-/rise_power", "cell_1/Y/A/-/fall_power"], ["cell_1/Y/A/B/rise_power"]
    ]


def test_draw_hidden_keeps_the_load():
    hidden = Table("cell_1", "A", "A", "-", "B", "rise_power", "hidden", (0.01, 0.1, 1.0), None, (1, 2, 3), ((),))
    points = unseen.draw_points(hidden, 3, 4, [], [], 0.001)
    assert [load for _, load in points] == [0.001] * 4


def test_draw_of_real_tables_never_on_grid_or_probe_and_independent_of_selection(at_root):
    config = config_module.load(CONFIG)
    library = parse_file(config.library_path())
    alone = unseen.plan_cell(config, library, "sg13g2_nor2b_2")[1]
    unseen.plan_cell(config, library, "sg13g2_buf_8")
    again = unseen.plan_cell(config, library, "sg13g2_nor2b_2")[1]
    assert [transient for _, transient in alone] == [transient for _, transient in again]
    raw = unseen.read_points(config.raw_path("sg13g2_nor2b_2"), "sg13g2_nor2b_2", config.name)
    for item, transient in alone:
        slews, loads = unseen.excluded_values(raw, item.pin)
        assert min(abs(transient.slew / slew - 1) for slew in slews) > unseen.NEAR
        if item.kind == "arc":
            assert min(abs(transient.load / load - 1) for load in loads) > unseen.NEAR
            assert item.index_2[0] < transient.load < item.index_2[-1]
        else:
            assert transient.load == raw["pins"][item.pin]["hidden_load"]
        assert item.index_1[0] < transient.slew < item.index_1[-1]
        segment = unseen.neighbour_segment(raw, item.pin, item.kind, transient.side, transient.slew, transient.load)
        assert 4 * segment <= transient.window < 4 * segment + 0.001
    by_table = {}
    for item, transient in alone:
        by_table.setdefault(item, []).append(transient)
    points = config.section("unseen")["points"]
    assert all(len(found) == points * len(item.states) for item, found in by_table.items())
    groups = {}
    for item, found in by_table.items():
        groups.setdefault(item.group, []).append(found)
    assert all(len(pair) == 2 and pair[0] == pair[1] for pair in groups.values())


# windows from the characterised neighbours

# longest segment at each grid point of state B; a corner value of 20 is planted per case
GRID = {(0.1, 0.01): 1.0, (0.1, 0.1): 2.0, (1.0, 0.01): 3.0, (1.0, 0.1): 4.0,
        (10.0, 0.01): 5.0, (10.0, 0.1): 6.0, (0.1, 1.0): 7.0, (1.0, 1.0): 8.0, (10.0, 1.0): 9.0}


def raw_of(segments, side=(("B", 1),), kind="arc", more=()):
    points = [
        {"pin": "A", "kind": kind, "side": side, "slew_ns": slew, "load_pf": load, "segment_ns": segment}
        for (slew, load), segment in segments.items()
    ]
    return {"cell": "cell_1", "pins": {}, "points": points + list(more)}


@pytest.mark.parametrize("corner", [(0.1, 0.01), (0.1, 0.1), (1.0, 0.01), (1.0, 0.1)])
def test_window_takes_the_longest_of_the_four_neighbours(corner):
    raw = raw_of({**GRID, corner: 20.0})
    assert unseen.neighbour_segment(raw, "A", "arc", (("B", 1),), 0.5, 0.05) == 20.0
    # the last interval of both axes shares only the corner at 1 ns and 0.1 pF
    expected = 20.0 if corner == (1.0, 0.1) else 9.0
    assert unseen.neighbour_segment(raw, "A", "arc", (("B", 1),), 5.0, 0.5) == expected


def test_window_ignores_other_states_kinds_and_far_points():
    others = [
        {"pin": "A", "kind": "arc", "side": (("B", 0),), "slew_ns": 0.5, "load_pf": 0.05, "segment_ns": 64.0},
        {"pin": "A", "kind": "hidden", "side": (("B", 1),), "slew_ns": 0.5, "load_pf": 0.05, "segment_ns": 64.0},
        {"pin": "C", "kind": "arc", "side": (("B", 1),), "slew_ns": 0.5, "load_pf": 0.05, "segment_ns": 64.0},
    ]
    raw = raw_of(GRID, more=others)
    assert unseen.neighbour_segment(raw, "A", "arc", (("B", 1),), 0.5, 0.05) == 4.0
    assert unseen.neighbour_segment(raw, "A", "arc", (("B", 1),), 0.2, 0.02) == 4.0


def test_window_takes_a_probe_that_lies_nearer():
    probe = {"pin": "A", "kind": "arc", "side": (("B", 1),), "slew_ns": 0.3, "load_pf": 0.03, "segment_ns": 11.0}
    raw = raw_of(GRID, more=[probe])
    assert unseen.neighbour_segment(raw, "A", "arc", (("B", 1),), 0.5, 0.05) == 11.0
    assert unseen.neighbour_segment(raw, "A", "arc", (("B", 1),), 0.2, 0.02) == 11.0
    assert unseen.neighbour_segment(raw, "A", "arc", (("B", 1),), 0.5, 0.02) == 11.0
    assert unseen.neighbour_segment(raw, "A", "arc", (("B", 1),), 5.0, 0.05) == 6.0


def test_hidden_window_at_the_hidden_load():
    raw = raw_of({(0.1, 0.001): 2.0, (1.0, 0.001): 3.0, (10.0, 0.001): 5.0}, kind="hidden")
    assert unseen.neighbour_segment(raw, "A", "hidden", (("B", 1),), 0.5, 0.001) == 3.0
    assert unseen.neighbour_segment(raw, "A", "hidden", (("B", 1),), 5.0, 0.001) == 5.0


def test_window_without_neighbours_fails():
    with pytest.raises(UnseenError, match=r"no arc point of A \(!B\)"):
        unseen.neighbour_segment(raw_of(GRID), "A", "arc", (("B", 0),), 0.5, 0.05)
    with pytest.raises(UnseenError, match="no hidden point of A"):
        unseen.neighbour_segment(raw_of(GRID), "A", "hidden", (("B", 1),), 0.5, 0.001)
    # four points, none of them at the corners around slew 5 ns and load 0.05 pF
    sparse = raw_of({(0.1, 0.1): 1.0, (1.0, 0.001): 2.0, (10.0, 1.0): 3.0, (100.0, 0.01): 4.0})
    with pytest.raises(UnseenError, match="next to slew 5 ns, load 0.05 pF"):
        unseen.neighbour_segment(sparse, "A", "arc", (("B", 1),), 5.0, 0.05)
    with pytest.raises(UnseenError, match="segment of 0.0 ns"):
        unseen.neighbour_segment(raw_of({**GRID, (1.0, 0.1): 0.0, (0.1, 0.01): 0.0, (0.1, 0.1): 0.0,
                                          (1.0, 0.01): 0.0}), "A", "arc", (("B", 1),), 0.5, 0.05)


# edges read from the waveform


def ramp(time, start, width, first, last):
    return first + (last - first) * np.clip((time - start) / width, 0.0, 1.0)


TIME = np.linspace(0.0, 10e-9, 1001)
RISE = ramp(TIME, 1e-9, 0.2e-9, 0.0, 1.2)
FALL = ramp(TIME, 1e-9, 0.2e-9, 1.2, 0.0)


@pytest.mark.parametrize(
    "v_in, v_out, expected",
    [
        (RISE, FALL, ("rise", "fall")),
        (FALL, RISE, ("fall", "rise")),
        (RISE, RISE, ("rise", "rise")),
        (RISE, 1.2 - 0.3 * np.exp(-((TIME - 1.2e-9) / 0.1e-9) ** 2), ("rise", "still")),
        (FALL, np.zeros_like(TIME), ("fall", "still")),
    ],
)
def test_read_edge(v_in, v_out, expected):
    assert unseen.read_edge(TIME, v_in, v_out, 1.2, 0.5e-9, 10e-9) == expected


@pytest.mark.parametrize(
    "v_in, v_out, message",
    [
        (RISE, ramp(TIME, 1e-9, 0.2e-9, 1.2, 0.6), "neither rail"),
        (RISE, 1.2 - 1.0 * np.exp(-((TIME - 1.2e-9) / 0.1e-9) ** 2), "half supply"),
        (np.zeros_like(TIME), FALL, "did not switch"),
        (RISE, np.where(TIME > 5e-9, np.nan, 1.2), "not finite"),
        (RISE[:-1], FALL, "one length"),
    ],
)
def test_read_edge_garbled(v_in, v_out, message):
    with pytest.raises(EdgeError, match=message):
        unseen.read_edge(TIME, v_in, v_out, 1.2, 0.5e-9, 10e-9)


def test_edge_table():
    assert unseen.edge_table("arc", "rise", "fall") == "fall_power"
    assert unseen.edge_table("arc", "fall", "rise") == "rise_power"
    assert unseen.edge_table("arc", "rise", "still") is None
    assert unseen.edge_table("hidden", "fall", "still") == "fall_power"
    assert unseen.edge_table("hidden", "rise", "fall") is None


def test_edge_energy_takes_leakage_state_by_state_and_the_load_on_a_rise():
    time = np.linspace(0.0, 10e-9, 10001)
    v_in = ramp(time, 1e-9, 0.2e-9, 0.0, 1.2)
    pulse = 1e-4 * np.exp(-((time - 1.5e-9) / 0.05e-9) ** 2)
    pulse_charge = 1e-4 * 0.05e-9 * np.sqrt(np.pi)
    supply = np.where(time < 1.1e-9, 2e-9, 5e-9) + pulse
    meter = 0.5 * pulse
    fall = unseen.edge_energy(time, v_in, supply, meter, 1.2, 0.0, 10e-9, "fall", 2e-9, 5e-9)
    rise = unseen.edge_energy(time, v_in, supply, meter, 1.2, 0.0, 10e-9, "rise", 2e-9, 5e-9)
    assert fall == pytest.approx(1.2 * pulse_charge * 1e12, rel=1e-4)
    assert rise == pytest.approx(0.5 * 1.2 * pulse_charge * 1e12, rel=1e-4)


# the check cannot run


def test_missing_library_fails(at_root, tmp_path, capsys):
    assert unseen.main(arguments(tmp_path / "report.md", library=tmp_path / "absent.lib")) == 1
    assert "no library" in capsys.readouterr().err
    assert not (tmp_path / "report.md").exists()


def test_garbled_library_fails(at_root, tmp_path, capsys):
    garbled = CASES / "unseen_garbled.lib"
    assert unseen.main(arguments(tmp_path / "report.md", cells=("sg13g2_inv_1",), library=garbled)) == 1
    assert "values" in capsys.readouterr().err


def test_cell_without_power_tables_fails(at_root, tmp_path, capsys):
    text = (CASES / "unseen_garbled.lib").read_text()
    start = text.index("      internal_power")
    end = text.index("    pin (A)")
    bare = tmp_path / "bare.lib"
    bare.write_text(text[:start] + "    }\n" + text[end:])
    assert unseen.main(arguments(tmp_path / "report.md", cells=("sg13g2_inv_1",), library=bare)) == 1
    assert "no power tables" in capsys.readouterr().err


@pytest.mark.parametrize(
    "text",
    [
        '{"cell": "sg13g2_buf_8", "points": [',
        '{"cell": "sg13g2_buf_8", "config": "sg13g2_typ", "points": []}',
        # a point whose state is not a mapping of pins to levels
        '{"cell": "sg13g2_buf_8", "config": "sg13g2_typ", "pins": {}, "points": [{"pin": "A", "kind": "arc", '
        '"side": 1, "slew_ns": 0.1, "load_pf": 0.01, "segment_ns": 2.0}]}',
    ],
)
def test_garbled_raw_file_fails(at_root, tmp_path, monkeypatch, capsys, text):
    config = tmp_path / "configs" / "copy.toml"
    config.parent.mkdir()
    shutil.copy(CONFIG, config)
    raw = tmp_path / "build/raw/sg13g2_typ/sg13g2_buf_8.json"
    raw.parent.mkdir(parents=True)
    raw.write_text(text)
    library = ROOT / "build/lib/trawlib_sg13g2_typ_1p20V_25C.lib"
    monkeypatch.chdir(tmp_path)
    assert unseen.main(arguments(tmp_path / "report.md", library=library, config=config)) == 1
    assert "sg13g2_buf_8.json" in capsys.readouterr().err


def test_edge_that_fits_no_table_fails():
    hidden = Table("cell_1", "A", "A", "-", "B", "rise_power", "hidden", (0.01, 0.1, 1.0), None, (1, 2, 3), ((),))
    transient = unseen.Transient("A", (("B", 1),), 0.05, 0.001, 4.0)
    job = unseen.CellJob(cell="cell_1", run_dir="", spiceinit="", deck="", environment={}, supplies=[], vdd=1.2,
                         output="Y", bound_pct=5.0, bound_fj=2.0, simulation={}, step={}, transients=[transient])
    moving = {"records": [{"status": "ok", "edges": [{"input": "rise", "output": "fall", "energy_pj": 0.002},
                                                     {"input": "fall", "output": "rise", "energy_pj": 0.003}]}]}
    with pytest.raises(UnseenError, match="0 of them belong to rise_power"):
        unseen.compare([(hidden, transient)], job, moving, 5.0, 2.0)


STEP = {"fraction": 0.07, "ceiling_ns": 0.02, "span_ns": 1.0, "settle_ns": 0.1, "runaway": 4}


def test_reference_step_follows_the_characteriser():
    simulation = {"step_fraction": 0.07, "step_ceiling_ns": 0.02, "fine_span_ns": 0.5, "settle_step_ns": 0.1}
    assert unseen.reference_step(simulation) == dict(STEP, runaway=unseen.RUNAWAY)
    longer = unseen.reference_step(dict(simulation, fine_span_ns=1.5))
    assert longer == dict(STEP, span_ns=1.5, runaway=unseen.RUNAWAY)
    # 0.3 ns of ramp: 21 ps, over the ceiling; 0.15 ns: 10.5 ps
    assert unseen.fine_step(0.18, STEP) == pytest.approx(0.02)
    assert unseen.fine_step(0.09, STEP) == pytest.approx(0.0105)


@pytest.mark.parametrize("slew, window, span", [(0.06, 8.0, 1.1), (0.6, 2.0, 0.5)])
def test_breakpoints_hold_every_fine_span(slew, window, span):
    # the second transient's span is cut at a quarter of its window
    transient = unseen.Transient("A", (), slew, 0.001, window)
    times = unseen.breakpoint_times(transient, STEP)
    spans = unseen.fine_spans(transient, STEP)
    assert [end - start for start, end in spans] == pytest.approx([span] * 4)
    for start, end in spans:
        inside = [start] + [at for at in times if start < at <= end + 1e-12]
        assert inside[-1] == pytest.approx(end)
        spacing = max(later - earlier for earlier, later in zip(inside, inside[1:]))
        assert spacing <= unseen.BREAKPOINT_SHARE * unseen.fine_step(slew, STEP) + 1e-12
    assert times[-1] == pytest.approx(transient.stop - 0.1)


def test_largest_fine_ratio_looks_only_inside_the_fine_spans():
    # 1 ns of ramp and 1 ns after it in windows of 10 ns; the fine step is 20 ps
    transient = unseen.Transient("A", (), 0.6, 0.001, 10.0)
    fine = [np.arange(0.1 + 10 * index, 2.1 + 10 * index - 1e-9, 0.02) for index in range(4)]
    coarse = [np.arange(2.1 + 10 * index, 10.1 + 10 * index - 1e-9, 0.1) for index in range(4)]
    times = np.concatenate([[0.0], *[part for pair in zip(fine, coarse) for part in pair], [40.1]])
    assert unseen.largest_fine_ratio(times * 1e-9, transient, STEP) == pytest.approx(1.0)
    # one step of 40 ps in the last span
    longer = times[(times < 30.99) | (times > 31.01)]
    assert unseen.largest_fine_ratio(longer * 1e-9, transient, STEP) == pytest.approx(2.0)


def test_a_step_just_past_the_fine_step_fails():
    transient = unseen.Transient("A", (), 0.6, 0.001, 10.0)
    fine = [np.arange(0.1 + 10 * index, 2.1 + 10 * index - 1e-9, 0.02) for index in range(4)]
    times = np.concatenate([[0.0], *fine, [40.1]])
    unseen.check_fine_steps(times * 1e-9, transient, STEP)
    # half a millionth past the fine step passes, five millionths fail
    inside = times.copy()
    inside[inside > 30.105] += 1e-8
    unseen.check_fine_steps(inside * 1e-9, transient, STEP)
    stretched = times.copy()
    stretched[stretched > 30.105] += 1e-7
    with pytest.raises(UnseenError, match="1.000005 times the fine step of 20 ps"):
        unseen.check_fine_steps(stretched * 1e-9, transient, STEP)


def inverter_job(tmp_path, count=1):
    config = config_module.load(CONFIG)
    job = unseen.plan_cell(config, parse_file(config.library_path()), "sg13g2_buf_8")[0]
    job.run_dir = str(tmp_path / "run")
    job.transients = job.transients[:count]
    return job


def test_the_deck_takes_the_kit_facts_from_the_config(at_root, tmp_path):
    config = config_module.load(CONFIG)
    job = inverter_job(tmp_path)
    assert config.supply_lines() in job.deck
    assert job.supplies == [supply.source for supply in config.power_supplies]
    assert job.environment == config.environment
    assert job.spiceinit == config.spiceinit()


def test_failed_load_fails(at_root, tmp_path):
    job = inverter_job(tmp_path)
    job.deck = job.deck.replace(".include ", ".include /absent/")
    results, failures = unseen.simulate_cells([job], 1)
    assert not results
    assert len(failures) == 1 and failures[0].startswith("sg13g2_buf_8: ")
    assert "source unseen.sp" in failures[0] and "Could not find include file" in failures[0]


def vanish(job, link, jobs):
    os._exit(3)


def test_a_worker_that_ends_without_a_result_fails_its_cell(at_root, tmp_path):
    results, failures = unseen.simulate_cells([inverter_job(tmp_path)], 1, target=vanish)
    assert not results
    assert failures == ["sg13g2_buf_8: the worker ended with exit code 3 and sent no result"]


def test_a_runaway_transient_fails_by_its_count(at_root, tmp_path):
    job = inverter_job(tmp_path)
    # a hundredth of the time points the fine step needs
    job.step["runaway"] = 0.01
    limit = unseen.time_point_limit(job.transients[0], job.step)
    assert 10 < limit < 1000
    results, failures = unseen.simulate_cells([job], 1)
    assert len(failures) == 1
    assert failures[0].startswith(f"sg13g2_buf_8: {job.transients[0].describe()}: the transient ran away: ")
    assert f"stopped after {limit} time points at" in failures[0]


def test_reference_energies_do_not_depend_on_jobs(at_root, tmp_path):
    job = inverter_job(tmp_path, count=4)
    edges, children = {}, {}
    for jobs in (1, 2):
        results, failures = unseen.simulate_cells([job], jobs)
        assert not failures
        edges[jobs] = [record["edges"] for record in results["sg13g2_buf_8"]["records"]]
        children[jobs] = results["sg13g2_buf_8"]["children"]
        # the children inherit the one load
        assert results["sg13g2_buf_8"]["model_loads"] == 1
    # two shares of two transients against four of one
    assert (children[1], children[2]) == (2, 4)
    assert edges[1] == edges[2]
    assert len(edges[1]) == 4


# planted deaths in forked children
KILLED = r"""
import json, os, signal, sys
sys.path.insert(0, "tests")
from pathlib import Path
from trawlib.characterize import config as config_module
from trawlib.checks import unseen
from trawlib.liberty import parse_file
from local_slots import LocalSlots

folder = Path(sys.argv[1])
config = config_module.load("configs/sg13g2_typ.toml")
job = unseen.plan_cell(config, parse_file(config.library_path()), "sg13g2_buf_8")[0]
job.run_dir = str(folder / "run")
job.transients = job.transients[:3]
target = job.transients[1]
mode = "none"


class Planted(unseen.Bench):
    def run(self, transient):
        if transient == target and mode != "none":
            marker = folder / mode
            first = not marker.exists()
            marker.write_text("hit")
            if first or mode == "kill_always":
                os.kill(os.getpid(), signal.SIGKILL)
        return super().run(transient)


bench = unseen.load_bench(job, Planted)
out = {}
for mode, jobs in (("none", 1), ("kill_once", 2), ("kill_always", 2)):
    result = unseen.simulate_cell(bench, LocalSlots(jobs), jobs)
    for record in result["records"]:
        record.pop("cpu_seconds", None)
    out[mode] = dict(result, failures=unseen.record_failures(job, result), target=target.describe())
print(json.dumps(out))
"""


def test_a_killed_child_fails_only_its_transient_which_is_retried_once(tmp_path):
    out = json.loads(run_script(KILLED, tmp_path))
    serial, once, always = out["none"], out["kill_once"], out["kill_always"]
    assert serial["deaths"] == [] and not serial["failures"]
    assert once["deaths"] == ["killed by signal 9"] and not once["failures"]
    assert once["records"] == serial["records"]
    assert always["deaths"] == ["killed by signal 9"] * 2
    assert always["failures"] == [
        f"sg13g2_buf_8: {always['target']}: the child running it killed by signal 9, also on the retry"
    ]
    assert always["records"][0] == serial["records"][0] and always["records"][2] == serial["records"][2]


# settle step against fine step, at buf_8's smallest drawn slew and largest load
STEPS = r"""
import json, sys
from pathlib import Path
from trawlib.characterize import config as config_module
from trawlib.checks import unseen
from trawlib.liberty import parse_file

folder = Path(sys.argv[1])
config = config_module.load("configs/sg13g2_typ.toml")
job, planned, _ = unseen.plan_cell(config, parse_file(config.library_path()), "sg13g2_buf_8")
job.run_dir = str(folder / "run")
raw = unseen.read_points(config.raw_path("sg13g2_buf_8"), "sg13g2_buf_8", config.name)
slew, load = min(transient.slew for transient in job.transients), planned[0][0].index_2[-1]
window = unseen.window_ns(unseen.neighbour_segment(raw, "A", "arc", (), slew, load))
transient = unseen.Transient("A", (), slew, load, window)
job.transients = [transient]
bench = unseen.load_bench(job)
out = {}
# the fine step everywhere: a settle step no longer than the fine step
finest = min(0.04 * slew / 0.6, job.step["ceiling_ns"])
for name, step in (("settle", job.step), ("fine", dict(job.step, fraction=0.04, settle_ns=finest))):
    bench.step = step
    out[name] = bench.run(transient)
print(json.dumps(out))
"""


def test_the_settle_step_moves_the_reference_less_than_its_limit(tmp_path):
    out = json.loads(run_script(STEPS, tmp_path))
    settle, fine = out["settle"], out["fine"]
    assert settle["status"] == fine["status"] == "ok"
    assert settle["time_points"] < fine["time_points"] / 2
    for coarse, reference in zip(settle["edges"], fine["edges"]):
        assert (coarse["input"], coarse["output"]) == (reference["input"], reference["output"])
        assert abs(coarse["energy_pj"] - reference["energy_pj"]) < max(0.05e-3, 0.0025 * abs(reference["energy_pj"]))


# one real run


def test_inverter_against_ngspice(at_root, tmp_path, capsys):
    config = tmp_path / "few.toml"
    config.write_text(CONFIG.read_text().replace("points = 5", "points = 2"))
    report = tmp_path / "report.md"
    assert unseen.main(arguments(report, config=config)) == 0
    captured = capsys.readouterr()
    # both tables of the one group share two points, and each point's rising input its late charge
    assert "all 4 table points and all 2 late-charge points pass; 2 transients" in captured.out
    assert "sg13g2_buf_8: 2 transients, " in captured.err
    assert ", 1 model load" in captured.err
    assert "miss" not in captured.out
    text = report.read_text()
    tables, late = text.split("## Late input charge")
    rows = [line for line in tables.splitlines() if line.startswith("| sg13g2_buf_8 ")]
    assert [row.split(" | ")[4] for row in rows] == ["rise_power", "fall_power"]
    late_rows = [line for line in late.splitlines() if line.startswith("| sg13g2_buf_8 ")]
    assert [row.split(" | ")[1:4] for row in late_rows] == [["A", "arc", "-"]]
    assert all(row.endswith("| pass |") for row in rows + late_rows)
    assert (ROOT / "build/run/sg13g2_typ/unseen/sg13g2_buf_8/.spiceinit").read_text().endswith(
        "set num_threads=1\n"
    )
    assert os.getcwd() == str(ROOT)


def test_the_late_input_charge_is_not_drawn():
    from conftest import LIBRARY

    library = parse_file(LIBRARY)
    tables, inputs, _ = unseen.read_tables(library, "sg13g2_nor2b_2", late_charge=True)
    owners = {(table.owner, table.when) for table in tables}
    # A keeps its hidden group, neither input its group without when
    assert ("A", "!B_N") in owners
    assert not [table for table in tables if table.owner in inputs and table.when == "-"]
    # read as a plain hidden group, the late charge of inv_1 would stand for no state
    with pytest.raises(UnseenError, match="stands for no state"):
        unseen.read_tables(library, "sg13g2_inv_1")


# late input charge

A21OI = Function("!((A1 & A2) | B1)")


@pytest.mark.parametrize(
    "when, kind, states",
    [
        (None, "late", [(("A2", 0), ("B1", 0)), (("A2", 0), ("B1", 1)), (("A2", 1), ("B1", 0)),
                        (("A2", 1), ("B1", 1))]),
        ("!A2", "hidden", [(("A2", 0), ("B1", 0)), (("A2", 0), ("B1", 1))]),
        ("B1", "hidden", [(("A2", 0), ("B1", 1)), (("A2", 1), ("B1", 1))]),
        ("A2&!B1", "late", [(("A2", 1), ("B1", 0))]),
    ],
)
def test_input_group_kinds(when, kind, states):
    assert unseen.input_group(when, A21OI, ["A1", "A2", "B1"], "A1") == (kind, tuple(states))


def test_input_group_that_mixes_moving_and_still_states_fails():
    with pytest.raises(UnseenError, match=r"when '!B1' covers states that move the output \(A2&!B1\) and states "
                                          r"that leave it still \(!A2&!B1\)"):
        unseen.input_group("!B1", A21OI, ["A1", "A2", "B1"], "A1")


def test_a_library_with_a_mixed_group_fails_the_check(at_root):
    library = parse_file(LATE)
    for read in (lambda: unseen.read_tables(library, "case_a21oi_1", late_charge=True),
                 lambda: unseen.read_late_charge(library, "case_a21oi_1"),
                 lambda: unseen.plan_cell(config_module.load(CONFIG), library, "case_a21oi_1")):
        with pytest.raises(UnseenError, match="neither hidden power nor late input charge"):
            read()


def test_late_groups_of_todays_library():
    library = parse_file(LATE)
    tables, _, _ = unseen.read_tables(library, "case_nor2b_1", late_charge=True)
    assert [(table.owner, table.when, table.kind) for table in tables if table.name == "rise_power"] == [
        ("Y", "B_N", "arc"), ("Y", "!A", "arc"), ("A", "!B_N", "hidden"), ("B_N", "A", "hidden")
    ]
    late, capacitances = unseen.read_late_charge(library, "case_nor2b_1")
    assert [(table.owner, table.when, table.name, table.kind, table.states) for table in late] == [
        ("A", "-", "rise_power", "late", ((("B_N", 0),), (("B_N", 1),))),
        ("B_N", "-", "rise_power", "late", ((("A", 0),), (("A", 1),))),
    ]
    assert capacitances == {"A": 0.00443965, "B_N": 0.00227237}


def late_items(cell, kinds):
    library = parse_file(LATE)
    late, capacitances = unseen.read_late_charge(library, cell)
    return unseen.late_plan(cell, late, capacitances, kinds)


HIDDEN = unseen.Transient("A", (("B_N", 0),), 0.2, 0.001, 4.0)
ARC = unseen.Transient("A", (("B_N", 1),), 1.1, 0.02, 8.0)


def test_late_groups_of_the_coming_library_sum_in_their_states():
    library = parse_file(LATE)
    tables, _, _ = unseen.read_tables(library, "case_nor2b_2", late_charge=True)
    assert [(table.owner, table.when) for table in tables if table.owner == "A"] == [("A", "!B_N")] * 2
    (hidden, _), (arc, _) = late_items("case_nor2b_2", {HIDDEN: "hidden", ARC: "arc"})
    assert hidden.whens == "-" and arc.whens == "- + B_N"
    assert hidden.value(0.2, 0.001) == pytest.approx(-0.000911)
    assert arc.value(0.2, 0.02) == pytest.approx(-0.000911 + 0.003273)
    # halfway between 0.2 and 2 ns
    assert arc.value(1.1, 0.02) == pytest.approx(-0.0009055 + 0.0033365)


def test_points_of_one_kind_and_groups_share_an_item():
    other = unseen.Transient("A", (("B_N", 0),), 0.5, 0.001, 4.0)
    planned = late_items("case_nor2b_1", {HIDDEN: "hidden", ARC: "arc", other: "hidden"})
    assert [late.points for late, _ in planned] == ["hidden", "arc", "hidden"]
    assert planned[0][0] is planned[2][0] and planned[0][0] != planned[1][0]
    assert [transient for _, transient in planned] == [HIDDEN, ARC, other]


def test_an_input_without_late_groups_is_charged_nothing():
    transient = unseen.Transient("B_N", (("A", 0),), 0.2, 0.02, 4.0)
    (late, _), = late_items("case_nor2b_2", {transient: "arc"})
    assert late.whens == "none" and late.value(0.2, 0.02) == 0.0


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("      rise_capacitance : 0.00443965;\n", "", "case_nor2b_1/A: no rise_capacitance"),
        ("rise_capacitance : 0.00443965;", "rise_capacitance : 0.0044x;", "is not a number"),
        ('values ("0.0023, 0.002362, 0.0025");', 'values ("0.0023, 0.002362");', "values have shape"),
        ("""        rise_power (passive_POWER_3x1) {
          index_1 ("0.02, 0.2, 2");
          values ("0.0023, 0.002362, 0.0025");
        }
""", "", "the late-charge group without when has no rise_power"),
    ],
)
def test_garbled_late_group_fails(tmp_path, old, new, message):
    text = LATE.read_text()
    assert old in text
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text.replace(old, new, 1))
    with pytest.raises(UnseenError, match=message):
        unseen.read_late_charge(parse_file(garbled), "case_nor2b_1")


def late_job(transients):
    return unseen.CellJob(cell="case_nor2b_1", run_dir="", spiceinit="", deck="", environment={}, supplies=[],
                          vdd=1.2, output="Y", bound_pct=5.0, bound_fj=2.0, simulation={}, step={},
                          transients=list(transients))


def input_charge(late_pj, rise_capacitance=0.00443965, vdd=1.2):
    """The input source's charge in C that gives a late charge in pJ."""
    return (late_pj + rise_capacitance * vdd**2) / vdd * 1e-12


def late_record(charge_c, output="still"):
    rising = {"input": "rise", "output": output, "energy_pj": 0.001}
    if charge_c is not None:
        rising["input_charge_c"] = charge_c
    falling = {"input": "fall", "output": {"still": "still", "fall": "rise"}[output], "energy_pj": 0.001}
    return {"status": "ok", "edges": [rising, falling]}


def compare_late(cell, kinds, records):
    job = late_job(kinds)
    return unseen.compare_late(late_items(cell, kinds), job, {"records": records}, 5.0, 2.0)


def test_late_figure_of_a_hand_case():
    # 6 fC at 1.2 V less 4.43965 fF at 1.2 V squared
    assert unseen.late_measured(6e-15, 1.2, 0.00443965) == pytest.approx(0.0072 - 0.006393096)
    hidden, arc = compare_late("case_nor2b_1", {HIDDEN: "hidden", ARC: "arc"},
                               [late_record(6e-15), late_record(7.3e-15, "fall")])
    assert hidden.reference_pj == pytest.approx(0.000806904)
    assert hidden.table_pj == pytest.approx(0.002362)
    assert hidden.error_pj == pytest.approx(0.002362 - 0.000806904)
    assert not hidden.missed
    # halfway between 0.002362 at 0.2 ns and 0.0025 at 2 ns
    assert arc.table_pj == pytest.approx(0.002431)
    assert arc.reference_pj == pytest.approx(1.2 * 7.3e-3 - 0.006393096)


@pytest.mark.parametrize("sign", [1, -1])
def test_late_charge_just_past_the_floor_misses(sign):
    records = [late_record(input_charge(0.002362 + sign * error)) for error in (0.0020001, 0.0019999)]
    past, inside = (compare_late("case_nor2b_1", {HIDDEN: "hidden"}, [record])[0] for record in records)
    assert past.missed and past.ratio == pytest.approx(1.00005, rel=1e-6)
    assert not inside.missed and inside.ratio == pytest.approx(0.99995, rel=1e-6)


@pytest.mark.parametrize("charge_c", [None, float("nan"), "4.6e-15"])
def test_missing_input_charge_fails(charge_c):
    with pytest.raises(UnseenError, match=r"no input charge was measured over the rising input edge"):
        compare_late("case_nor2b_1", {HIDDEN: "hidden"}, [late_record(charge_c)])


def test_a_rising_edge_that_belongs_to_another_kind_of_point_fails():
    with pytest.raises(UnseenError, match="the output is fall on the rising input edge"):
        compare_late("case_nor2b_1", {HIDDEN: "hidden"}, [late_record(input_charge(0.0), "fall")])
    record = late_record(input_charge(0.0))
    record["edges"][0]["input"] = "fall"
    with pytest.raises(UnseenError, match="shows 0 rising input edges"):
        compare_late("case_nor2b_1", {HIDDEN: "hidden"}, [record])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_late_rows_take_the_worst_point_in_both_orders(order):
    other = unseen.Transient("A", (("B_N", 0),), 0.5, 0.001, 4.0)
    # 1.5 fJ off against 2.5 fJ off
    kinds = {HIDDEN: "hidden", other: "hidden"}
    records = [late_record(input_charge(0.002362 - 0.0015)), late_record(input_charge(0.0024 + 0.0025))]
    comparisons = compare_late("case_nor2b_1", kinds, records)
    rows = unseen.table_rows([comparisons[index] for index in order])
    assert len(rows) == 1 and rows[0] is comparisons[1] and rows[0].missed


def test_the_sensitizing_median_misses_at_a_hidden_point():
    # the fault of issue 36, nor2b_2 A with B_N low at tt: 2.362 fJ in the library against -0.911 fJ
    arc = unseen.Transient("A", (("B_N", 1),), 0.2, 0.02, 8.0)
    records = [late_record(input_charge(-0.000911)), late_record(input_charge(0.002362), "fall")]
    hidden_today, arc_today = compare_late("case_nor2b_1", {HIDDEN: "hidden", arc: "arc"}, records)
    assert hidden_today.missed and hidden_today.error_pj == pytest.approx(0.003273)
    assert not arc_today.missed
    # the coming library, whose group without when holds the late charge of the still states
    hidden_coming, arc_coming = compare_late("case_nor2b_2", {HIDDEN: "hidden", arc: "arc"}, records)
    assert not hidden_coming.missed and not arc_coming.missed


def test_outcome_counts_the_late_charge():
    table_pass = comparison(0.001, 0.100)
    late_miss = comparison(0.0021, 0.0)
    assert unseen.outcome_text([table_pass], [table_pass]) == "all 1 table points and all 1 late-charge points pass"
    assert unseen.outcome_text([table_pass, table_pass], [late_miss, table_pass]) == (
        "0 of 2 table points and 1 of 2 late-charge points miss the bound"
    )


def test_a_late_miss_fails_the_check_and_has_its_own_rows(at_root, tmp_path, monkeypatch, capsys):
    library = parse_file(LATE)
    tables, _, _ = unseen.read_tables(library, "case_nor2b_1", late_charge=True)
    hidden = [table for table in tables if table.owner == "A"]
    planned = [(table, HIDDEN) for table in hidden]
    late = late_items("case_nor2b_1", {HIDDEN: "hidden"})
    job = late_job([HIDDEN])
    record = late_record(input_charge(-0.000911))
    record["edges"][0]["energy_pj"] = hidden[0].value(HIDDEN.slew, HIDDEN.load)
    record["edges"][1]["energy_pj"] = hidden[1].value(HIDDEN.slew, HIDDEN.load)
    result = {"records": [record], "wall_seconds": 0.1, "children": 1, "model_loads": 1}
    monkeypatch.setattr(unseen, "plan_cell", lambda config, library, cell: (job, planned, late))
    monkeypatch.setattr(unseen, "simulate_cells", lambda jobs, slots: ({"sg13g2_nor2b_2": result}, []))
    report = tmp_path / "report.md"
    assert unseen.main(arguments(report, cells=("sg13g2_nor2b_2",), library=LATE)) == 1
    out = capsys.readouterr().out
    assert "0 of 2 table points and 1 of 1 late-charge points miss the bound" in out
    tables_part, late_part = report.read_text().split("## Late input charge")
    assert [line.split(" | ")[4] for line in tables_part.splitlines() if line.startswith("| case_nor2b_1 ")] == [
        "rise_power", "fall_power"
    ]
    (row,) = [line for line in late_part.splitlines() if line.startswith("| case_nor2b_1 ")]
    assert row == ("| case_nor2b_1 | A | hidden | - | 2.362 | -0.911 | 3.273 | 359.28 | 1.637 | "
                   "slew 0.2 ns, load 0.001 pF, state !B_N | miss |")
    assert "less the input's rise_capacitance as written times the supply voltage squared" in late_part


# nor2b_2 A against ngspice, one hidden and one arc point, on a copy of the committed library whose pin A charges
# the late charge of its moving state in every state, in one group without when
LATE_RUN = r"""
import json, sys
from pathlib import Path
import numpy as np
from trawlib.characterize import config as config_module
from trawlib.checks import unseen
from trawlib.liberty import ComplexAttribute, parse_file

if __name__ == "__main__":
    folder = Path(sys.argv[1])
    config = config_module.load("configs/sg13g2_typ.toml")
    cell = "sg13g2_nor2b_2"
    library = parse_file("lib/trawlib_sg13g2_typ_1p20V_25C.lib")

    # the fault: the group without when takes the late charge of B_N high, and the group when B_N goes
    pin = library.find("cell", cell).find("pin", "A")
    plain = [group for group in pin.groups("internal_power") if group.attribute("when") is None][0]
    moving = [group for group in pin.groups("internal_power") if group.attribute("when") == '"B_N"'][0]
    base = plain.groups("rise_power")[0]
    extra = moving.groups("rise_power")[0]
    slews = extra.table("index_1")
    values = np.interp(slews, base.table("index_1"), base.table("values")) + extra.table("values")
    for name in ("rise_power", "fall_power"):
        table = plain.groups(name)[0]
        table.children = [child for child in table.children if child.name not in ("index_1", "values")]
        table.children += [ComplexAttribute.from_array("index_1", slews),
                           ComplexAttribute.from_array("values", values if name == "rise_power" else 0 * values)]
    pin.children = [child for child in pin.children if child is not moving]

    simulation = config.section("simulation")
    hidden = unseen.Transient("A", (("B_N", 0),), 0.3, 0.001, 4.0)
    arc = unseen.Transient("A", (("B_N", 1),), 0.3, 0.02, 8.0)
    job = unseen.CellJob(
        cell=cell, run_dir=str(folder / "run"), spiceinit=config.spiceinit(),
        deck=unseen.bench_deck(config, cell, ["A", "B_N"], "Y"), environment=config.environment,
        supplies=[supply.source for supply in config.power_supplies], vdd=config.vdd, output="Y", bound_pct=5.0,
        bound_fj=2.0, simulation=dict(simulation), step=unseen.reference_step(simulation), transients=[hidden, arc],
    )
    late, capacitances = unseen.read_late_charge(library, cell)
    planned = unseen.late_plan(cell, late, capacitances, {hidden: "hidden", arc: "arc"})
    results, failures = unseen.simulate_cells([job], 1)
    rows = unseen.compare_late(planned, job, results[cell], 5.0, 2.0) if not failures else []
    print(json.dumps({"failures": failures, "rows": [[row.table_pj, row.reference_pj, row.missed] for row in rows]}))
"""


def test_a_hidden_toggle_charged_the_late_charge_of_a_moving_state_misses(tmp_path):
    out = json.loads(run_script(LATE_RUN, tmp_path))
    assert out["failures"] == []
    (library_hidden, reference_hidden, missed_hidden), (library_arc, reference_arc, missed_arc) = out["rows"]
    assert library_hidden == pytest.approx(library_arc)
    assert reference_hidden < library_hidden - 0.002 and missed_hidden
    assert not missed_arc


def test_a_group_of_trawlibs_library_without_a_table_fails():
    text = LATE.read_text()
    start = text.index("cell (case_nor2b_1)")
    hidden = text.index('when : "!B_N";', start)
    table = text.index("fall_power", hidden)
    end = text.index("}", table) + 1
    library = parse_text(text[:table] + text[end:])
    with pytest.raises(unseen.UnseenError, match="has no fall_power"):
        unseen.read_tables(library, "case_nor2b_1", late_charge=True)
    # a kit's library is read as it is
    unseen.read_tables(library, "case_nor2b_1")
