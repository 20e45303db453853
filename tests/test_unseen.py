import argparse
import os
import shutil
import time
from pathlib import Path

import numpy as np
import pytest

from trawlib.characterize import config as config_module
from trawlib.checks import unseen
from trawlib.checks.unseen import Comparison, EdgeError, Table, UnseenError
from trawlib.liberty import parse_file

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "configs/sg13g2_typ.toml"
CASES = ROOT / "tests/cases"


@pytest.fixture
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def arguments(report, cells=("sg13g2_inv_1",), library=None, config=CONFIG):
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


# draws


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


def test_draw_reproducible_and_per_table():
    first = unseen.draw_points(table(), 11, 5, [], [], None)
    assert first == unseen.draw_points(table(), 11, 5, [], [], None)
    assert first != unseen.draw_points(table(), 12, 5, [], [], None)
    assert first != unseen.draw_points(table(name="fall_power"), 11, 5, [], [], None)
    assert first[:2] == unseen.draw_points(table(), 11, 2, [], [], None)


def test_draw_hidden_keeps_the_load():
    hidden = Table("cell_1", "A", "A", "-", "B", "rise_power", "hidden", (0.01, 0.1, 1.0), None, (1, 2, 3), ((),))
    points = unseen.draw_points(hidden, 3, 4, [], [], 0.001)
    assert [load for _, load in points] == [0.001] * 4


def test_draw_of_real_tables_never_on_grid_or_probe_and_independent_of_selection(at_root):
    config = config_module.load(CONFIG)
    library = parse_file(config.library_path())
    alone = unseen.plan_cell(config, library, "sg13g2_nand3_1")[1]
    unseen.plan_cell(config, library, "sg13g2_inv_1")
    again = unseen.plan_cell(config, library, "sg13g2_nand3_1")[1]
    assert [transient for _, transient in alone] == [transient for _, transient in again]
    raw = unseen.read_raw(config.raw_path("sg13g2_nand3_1"), "sg13g2_nand3_1", config.name)
    for item, transient in alone:
        slews, loads = unseen.excluded_values(raw, item.pin)
        assert min(abs(transient.slew / slew - 1) for slew in slews) > unseen.NEAR
        if item.kind == "arc":
            assert min(abs(transient.load / load - 1) for load in loads) > unseen.NEAR
            assert item.index_2[0] < transient.load < item.index_2[-1]
        else:
            assert transient.load == raw["pins"][item.pin]["hidden_load"]
        assert item.index_1[0] < transient.slew < item.index_1[-1]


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
    assert unseen.main(arguments(tmp_path / "report.md", library=CASES / "unseen_garbled.lib")) == 1
    assert "values" in capsys.readouterr().err


def test_cell_without_power_tables_fails(at_root, tmp_path, capsys):
    text = (CASES / "unseen_garbled.lib").read_text()
    start = text.index("      internal_power")
    end = text.index("    pin (A)")
    bare = tmp_path / "bare.lib"
    bare.write_text(text[:start] + "    }\n" + text[end:])
    assert unseen.main(arguments(tmp_path / "report.md", library=bare)) == 1
    assert "no power tables" in capsys.readouterr().err


@pytest.mark.parametrize(
    "text",
    ['{"cell": "sg13g2_inv_1", "points": [', '{"cell": "sg13g2_inv_1", "config": "sg13g2_typ", "points": []}'],
)
def test_garbled_raw_file_fails(at_root, tmp_path, monkeypatch, capsys, text):
    config = tmp_path / "configs" / "copy.toml"
    config.parent.mkdir()
    shutil.copy(CONFIG, config)
    raw = tmp_path / "build/raw/sg13g2_typ/sg13g2_inv_1.json"
    raw.parent.mkdir(parents=True)
    raw.write_text(text)
    library = ROOT / "build/lib/trawlib_sg13g2_typ_1p20V_25C.lib"
    monkeypatch.chdir(tmp_path)
    assert unseen.main(arguments(tmp_path / "report.md", library=library, config=config)) == 1
    assert "sg13g2_inv_1.json" in capsys.readouterr().err


def test_edge_that_fits_no_table_fails():
    hidden = Table("cell_1", "A", "A", "-", "B", "rise_power", "hidden", (0.01, 0.1, 1.0), None, (1, 2, 3), ((),))
    transient = unseen.Transient("A", (("B", 1),), 0.05, 0.001, 4.0)
    job = unseen.CellJob("cell_1", "ihp-sg13g2", "", "", "", 1.2, "Y", 5.0, 2.0, [transient])
    moving = {"edges": [[{"input": "rise", "output": "fall", "energy_pj": 0.002},
                         {"input": "fall", "output": "rise", "energy_pj": 0.003}]]}
    with pytest.raises(UnseenError, match="0 of them belong to rise_power"):
        unseen.compare([(hidden, transient)], job, moving, 5.0, 2.0)


def inverter_job(tmp_path):
    config = config_module.load(CONFIG)
    job = unseen.plan_cell(config, parse_file(config.library_path()), "sg13g2_inv_1")[0]
    job.run_dir = str(tmp_path / "run")
    job.transients = job.transients[:1]
    return job


def test_failed_simulation_fails(at_root, tmp_path):
    job = inverter_job(tmp_path)
    job.deck = job.deck.replace(".include ", ".include /absent/")
    results, failures = unseen.run_jobs([job], 1)
    assert not results
    assert len(failures) == 1 and failures[0].startswith("sg13g2_inv_1: ")
    assert "source unseen.sp" in failures[0] and "Could not find include file" in failures[0]


def hang(job, sender):
    time.sleep(3600)


def test_silent_worker_is_stopped(at_root, tmp_path, monkeypatch):
    monkeypatch.setattr(unseen, "SILENCE_S", 0.2)
    results, failures = unseen.run_jobs([inverter_job(tmp_path)], 1, target=hang)
    assert not results
    assert failures == ["sg13g2_inv_1: no transient ended within 0.2 s, the worker was stopped"]


# one real run


def test_inverter_against_ngspice(at_root, tmp_path, capsys):
    config = tmp_path / "few.toml"
    config.write_text(CONFIG.read_text().replace("points = 5", "points = 2"))
    report = tmp_path / "report.md"
    assert unseen.main(arguments(report, config=config)) == 0
    out = capsys.readouterr().out
    assert "all 4 points pass; 4 transients" in out
    assert "miss" not in out
    rows = [line for line in report.read_text().splitlines() if line.startswith("| sg13g2_inv_1 ")]
    assert [row.split(" | ")[4] for row in rows] == ["rise_power", "fall_power"]
    assert all(row.endswith("| pass |") for row in rows)
    assert (ROOT / "build/run/sg13g2_typ/unseen/sg13g2_inv_1/.spiceinit").read_text().endswith(
        "set num_threads=1\n"
    )
    assert os.getcwd() == str(ROOT)
