import json

import pytest

from conftest import run_script

# planted faults in forked children
SCRIPT = r"""
import json, os, signal, sys
from pathlib import Path
from trawlib.characterize import config as config_module
from trawlib.characterize.kit import Kit
from trawlib.characterize.model import point_key
from trawlib.characterize.plan import Point
from trawlib.characterize.run import point_pool
from trawlib.characterize.worker import CellSimulator
from trawlib.spice import pool as pool_module
from trawlib.spice.ngspice import NgspiceError
from local_slots import LocalSlots

folder, mode, jobs, share = Path(sys.argv[1]), sys.argv[2], int(sys.argv[3]), int(sys.argv[4])
TARGET = (0.0186, 0.0302)


class Planted(CellSimulator):
    def run(self, point, segment=None):
        if (point.slew, point.load) == TARGET:
            marker = folder / "hit"
            first = not marker.exists()
            marker.write_text("hit")
            if mode == "kill_once" and first or mode == "kill_always":
                os.kill(os.getpid(), signal.SIGKILL)
            if mode == "reload":
                self.session.source("point.sp")
            if mode == "exit_always":
                try:
                    self.session.command("quit")
                except NgspiceError:
                    pass
        return super().run(point, segment)


config = config_module.load("configs/sg13g2_typ.toml")
config.run_dir = lambda cell: folder / "run"
simulator = Planted(config, Kit(config).cell("sg13g2_inv_1"))
simulator.all_quiescent_currents()
points = [Point("A", (), slew, load, "arc") for slew in (0.0186, 0.2698) for load in (0.001, 0.0302, 0.3)]
items = [(point_key("arc", "A", (), p.slew, p.load), (p, simulator.segment_ns(p))) for p in points]
pool_module.SHARE_POINTS = share
pool = point_pool(simulator, LocalSlots(jobs), jobs)
records = pool.simulate(items)
out = {}
for key, (point, _) in items:
    record = dict(records[key])
    record.pop("cpu_seconds", None)
    out[f"{point.slew} {point.load}"] = record
print(json.dumps({"records": out, "children": pool.children, "deaths": [cause for _, cause in pool.deaths],
                  "model_loads": pool.model_loads}))
"""


def _run(tmp_path, mode, jobs, share):
    folder = tmp_path / f"{mode}_{jobs}_{share}"
    folder.mkdir()
    return json.loads(run_script(SCRIPT, folder, mode, jobs, share, timeout=600))


@pytest.fixture(scope="module")
def serial(tmp_path_factory):
    return _run(tmp_path_factory.mktemp("serial"), "none", 1, 6)


def test_records_do_not_depend_on_how_points_are_shared(tmp_path, serial):
    split = _run(tmp_path, "none", 4, 1)
    assert split["children"] == 6 and serial["children"] == 2
    assert split["records"] == serial["records"]
    assert split["model_loads"] == serial["model_loads"] == 1


def test_a_second_load_in_a_child_is_counted(tmp_path, serial):
    result = _run(tmp_path, "reload", 2, 3)
    assert result["model_loads"] == 2
    assert result["records"] == serial["records"]


def test_a_killed_child_fails_only_its_point_which_is_retried(tmp_path, serial):
    result = _run(tmp_path, "kill_once", 2, 3)
    assert result["deaths"] == ["killed by signal 9"]
    assert result["records"] == serial["records"]


def test_a_point_that_kills_its_child_twice_fails_alone(tmp_path, serial):
    result = _run(tmp_path, "kill_always", 2, 3)
    assert result["deaths"] == ["killed by signal 9", "killed by signal 9"]
    failed = result["records"].pop("0.0186 0.0302")
    assert failed["status"] == "failed" and "killed by signal 9, also on the retry" in failed["reason"]
    expected = dict(serial["records"])
    expected.pop("0.0186 0.0302")
    assert result["records"] == expected


def test_a_controlled_exit_fails_only_its_point(tmp_path, serial):
    result = _run(tmp_path, "exit_always", 1, 6)
    assert result["deaths"] == ["ngspice took its controlled exit"] * 2
    failed = result["records"].pop("0.0186 0.0302")
    assert failed["status"] == "failed" and "controlled exit" in failed["reason"]
    expected = dict(serial["records"])
    expected.pop("0.0186 0.0302")
    assert result["records"] == expected


# mux2_1 from a 2x2 grid
CELL = r"""
import json, sys
from pathlib import Path
from trawlib.characterize import config as config_module
from trawlib.characterize.kit import Grid, Kit
from trawlib.characterize.run import characterize_cell
from trawlib.characterize.worker import CellSimulator
from local_slots import LocalSlots

folder, jobs = Path(sys.argv[1]), int(sys.argv[2])
config = config_module.load("configs/sg13g2_typ.toml")
config.run_dir = lambda cell: folder
# one round that may add one value to each axis keeps the test short
config.data["refinement"] = dict(config.section("refinement"), rounds=1, values_per_axis=1)
grid = Grid([0.0186, 2.5074], [0.001, 0.3], [0.0186, 2.5074])
raw = characterize_cell(CellSimulator(config, Kit(config).cell("sg13g2_mux2_1")), grid, LocalSlots(jobs), jobs)
for record in raw["points"]:
    record.pop("cpu_seconds")
points = sorted(raw["points"], key=lambda record: json.dumps(record, sort_keys=True))
print(json.dumps({"points": points, "pins": raw["pins"], "children": raw["children"],
                  "model_loads": raw["model_loads"]}))
"""


def test_mux2_1_records_at_one_and_eight_children_agree(tmp_path):
    results = {}
    for jobs in (1, 8):
        folder = tmp_path / f"j{jobs}"
        folder.mkdir()
        results[jobs] = json.loads(run_script(CELL, folder, jobs, timeout=1200))
    assert results[8]["children"] > results[1]["children"]
    assert results[1]["model_loads"] == results[8]["model_loads"] == 1
    assert len(results[1]["points"]) > 50
    assert any(entry.get("round") == 2 for pin in results[1]["pins"].values() for entry in pin["refinement"])
    assert results[1]["pins"] == results[8]["pins"]
    for one, eight in zip(results[1]["points"], results[8]["points"]):
        assert one == eight
    assert len(results[1]["points"]) == len(results[8]["points"])
