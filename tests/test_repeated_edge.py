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


def run_energies(script, tmp_path):
    """The JSON of the last line that the script prints, run with the work tree's code."""
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    run = subprocess.run(
        [sys.executable, "-c", script, str(tmp_path)], cwd=ROOT, env=environment,
        capture_output=True, text=True, timeout=300,
    )
    assert run.returncode == 0, run.stderr[-2000:]
    return json.loads(run.stdout.strip().splitlines()[-1])


def test_hidden_rise_of_a_stacked_input_is_the_repeated_edge(tmp_path):
    energies = run_energies(SCRIPT, tmp_path)
    from_dc, repeated = energies["B1C0"]
    # started from DC the rise also charges the floating stack nodes
    assert from_dc - repeated > 0.5
    # repeated, the two side states draw the same within the grouping floor
    assert abs(repeated - energies["B0C0"][1]) < 0.25


# nor2b_2 at the slow corner: A toggles with B_N low and Y held low. signoff's energy item starts each edge
# from DC, and its sum of the two edges lies 0.79 fJ above the library's; the edge from DC carries the charge
# of a stack node whose DC level at 125 C the repeated edge never reaches
SLOW_SCRIPT = r"""
import json, sys
from pathlib import Path
from trawlib.characterize import config as config_module, model, worker
from trawlib.characterize.kit import Kit
from trawlib.characterize.plan import Point
from trawlib.characterize.worker import CellSimulator
from trawlib.spice import measure

config = config_module.load("configs/sg13g2_slow.toml")
config.run_dir = lambda cell: Path(sys.argv[1])
simulator = CellSimulator(config, Kit(config).cell("sg13g2_nor2b_2"))
point = Point("A", (("B_N", 0),), 0.0186, 0.001, "hidden")
record = simulator.run(point)
figures = model.hidden_figures(record, config.vdd)
segment = record["segment_ns"]

# the same input upside down: its first edge falls from the DC state with A high
toggle = worker.toggle_pairs
worker.toggle_pairs = lambda starts, ramp, high: [(time, high - level) for time, level in toggle(starts, ramp, high)]
run = simulator.transient(point, segment)
waves, edges = run["waves"], run["edges"]
first = measure.integral(waves["time"], waves["supply"], edges[0] * 1e-9, edges[1] * 1e-9)
first -= simulator.quiescent_current({"A": 1, "B_N": 0}) * segment * 1e-9
print(json.dumps([figures["rise_power"] * 1e3, figures["fall_power"] * 1e3, first * config.vdd * 1e15]))
"""


def test_hidden_fall_from_dc_at_the_slow_corner_is_what_signoff_adds(tmp_path):
    rise, fall, fall_from_dc = run_energies(SLOW_SCRIPT, tmp_path)
    # repeated, the two edges cancel: the supply lends the charge on one edge and takes it back on the other
    assert abs(rise + fall) < 0.05
    # from DC the fall draws more by the stack node's charge
    assert fall_from_dc - fall > 0.5
