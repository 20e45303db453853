import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).parent.parent

SCRIPT = r"""
import sys
from pathlib import Path
from trawlib.characterize import config as config_module
from trawlib.characterize.kit import Kit
from trawlib.characterize.worker import CellSimulator

config = config_module.load("configs/sg13g2_typ.toml")
config.run_dir = lambda cell: Path(sys.argv[1])
simulator = CellSimulator(config, Kit(config).cell("sg13g2_inv_1"))
print("threads", simulator.session.command("echo $num_threads")[-1].strip())
"""


def test_run_folder_holds_one_thread_spiceinit(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"), OMP_NUM_THREADS="4")
    run = subprocess.run(
        [sys.executable, "-c", SCRIPT, str(tmp_path)], cwd=ROOT, env=environment,
        capture_output=True, text=True, timeout=120,
    )
    assert run.returncode == 0, run.stderr[-2000:]
    assert run.stdout.strip().splitlines()[-1] == "threads 1"
    spiceinit = (tmp_path / ".spiceinit").read_text()
    assert "set num_threads=1" in spiceinit
    assert "psp103.osdi" in spiceinit
    deck = (tmp_path / "point.sp").read_text()
    assert deck.startswith("* ")
    assert ".lib cornerMOSlv.lib mos_tt" in deck


SETTLE = r"""
import json, sys
from pathlib import Path
from trawlib.characterize import config as config_module
from trawlib.characterize.kit import Kit
from trawlib.characterize.plan import Point
from trawlib.characterize.worker import CellSimulator

config = config_module.load("configs/sg13g2_typ.toml")
config.run_dir = lambda cell: Path(sys.argv[1])
simulation = dict(config.section("simulation"), settle_base_ns=0.05, settle_ns_per_pf=0.0)
simulator = CellSimulator(config, Kit(config).cell("sg13g2_inv_1"), simulation)
simulator.all_quiescent_currents()
point = Point("A", (), 0.0186, 0.3, "arc")
records = {}
for doublings in (1, 3):
    simulator.simulation["window_doublings"] = doublings
    record = simulator.run(point)
    records[doublings] = [record["status"], record.get("reason", ""), record["doublings"], "edges" in record]
print(json.dumps(records))
"""


def test_unsettled_point_gives_no_value(tmp_path):
    import json

    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    run = subprocess.run(
        [sys.executable, "-c", SETTLE, str(tmp_path)], cwd=ROOT, env=environment,
        capture_output=True, text=True, timeout=300,
    )
    assert run.returncode == 0, run.stderr[-2000:]
    records = json.loads(run.stdout.strip().splitlines()[-1])
    # 0.05 ns doubled once is far short of the 300 fF tail
    status, reason, doublings, has_edges = records["1"]
    assert status == "failed" and "after 1 doublings" in reason and not has_edges
    # three doublings reach 0.71 ns segments, still short
    status, reason, doublings, has_edges = records["3"]
    assert status == "failed" and doublings == 3 and not has_edges
