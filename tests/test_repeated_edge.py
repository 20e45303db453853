import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).parent.parent

# nand3_1: A is next to the output, C next to ground; with B high and C low the stack
# nodes between A and C float once A falls and keep the charge A's rise gave them
SCRIPT = r"""
import json, os, sys
from pathlib import Path
from trawlib.characterize import config as config_module, model
from trawlib.characterize.kit import Kit
from trawlib.characterize.plan import Point
from trawlib.characterize.worker import CellSimulator
from trawlib.spice import measure

config = config_module.load("configs/sg13g2_typ.toml")
config.run_dir = lambda cell: Path(sys.argv[1])
cell = Kit(config).cell("sg13g2_nand3_1")
simulator = CellSimulator(config, cell)
result = {}
for side in ((("B", 1), ("C", 0)), (("B", 0), ("C", 0))):
    point = Point("A", side, 0.0186, 0.001, "hidden")
    segment = simulator.segment_ns(point)
    run = simulator.transient(point, segment)
    waves, edges = run["waves"], run["edges"]
    leak = simulator.quiescent_current({**dict(side), "A": 0})
    first = measure.integral(waves["time"], waves["supply"], edges[0] * 1e-9, edges[1] * 1e-9)
    first -= leak * segment * 1e-9
    record = simulator.run(point)
    repeated = model.hidden_figures(record, config.vdd)["rise_power"]
    result["".join(f"{pin}{level}" for pin, level in side)] = [first * config.vdd * 1e15, repeated * 1e3]
print(json.dumps(result))
"""


def test_hidden_rise_of_a_stacked_input_is_the_repeated_edge(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    run = subprocess.run(
        [sys.executable, "-c", SCRIPT, str(tmp_path)], cwd=ROOT, env=environment,
        capture_output=True, text=True, timeout=300,
    )
    assert run.returncode == 0, run.stderr[-2000:]
    energies = json.loads(run.stdout.strip().splitlines()[-1])
    from_dc, repeated = energies["B1C0"]
    # started from DC the rise also charges the floating stack nodes
    assert from_dc - repeated > 0.5
    # repeated, the two side states draw the same within the grouping floor
    assert abs(repeated - energies["B0C0"][1]) < 0.25
