import json
from pathlib import Path

import pytest

from conftest import run_script
from trawlib.characterize.worker import breakpoint_times, fine_step, ladder_length

ROOT = Path(__file__).parent.parent

SIMULATION = {"step_fraction": 0.07, "step_ceiling_ns": 0.02, "breakpoint_steps": 2.5,
              "fine_span_ns": 0.5, "settle_step_ns": 0.1}

# one point each of the two cases that stopped with "Timestep too small" at the stop time
POINT = r"""
import json, sys
from pathlib import Path
from trawlib.characterize import config as config_module
from trawlib.characterize.kit import Kit
from trawlib.characterize.plan import Point
from trawlib.characterize.worker import CellSimulator

config = config_module.load("configs/sg13g2_typ.toml")
config.run_dir = lambda cell: Path(sys.argv[1])
cell, pin, side, slew, load = json.loads(sys.argv[2])
simulator = CellSimulator(config, Kit(config).cell(cell))
simulator.all_quiescent_currents()
record = simulator.run(Point(pin, tuple(sorted(side.items())), slew, load, "arc"))
print(json.dumps([record["status"], record.get("reason", ""), record["segment_ns"]]))
"""


@pytest.mark.parametrize("case", [
    ["sg13g2_xnor2_1", "A", {"B": 0}, 0.174, 0.3],
    ["sg13g2_nor2b_2", "A", {"B_N": 1}, 0.174, 0.6],
], ids=["xnor2_1", "nor2b_2"])
def test_point_that_stopped_at_its_stop_time_runs(tmp_path, case):
    if not (ROOT / "build/extracted" / f"{case[0]}.spice").is_file():
        pytest.fail(f"no extracted netlist of {case[0]} (run signoff extract first)")
    status, reason, segment = json.loads(run_script(POINT, tmp_path, json.dumps(case)))
    assert status == "ok", reason


def test_breakpoints_hold_the_fine_step_over_ramp_and_response():
    edges = [0.05, 10.05, 20.05, 30.05]
    times = breakpoint_times(0.0186, edges, 40.05, SIMULATION)
    step = fine_step(0.0186, SIMULATION)
    assert step == pytest.approx(0.07 * 0.0186 / 0.6)
    for start in edges:
        inside = [start] + [time for time in times if start < time <= start + 0.0186 / 0.6 + 0.5 + 1e-9]
        gaps = [b - a for a, b in zip(inside, inside[1:])]
        assert max(gaps) <= 2.5 * step + 1e-12
        assert inside[-1] == pytest.approx(start + 0.0186 / 0.6 + 0.5)


def test_last_breakpoint_is_one_settle_step_before_the_stop():
    times = breakpoint_times(0.174, [0.05, 20.63, 41.21, 61.79], 82.37, SIMULATION)
    assert times[-1] == pytest.approx(82.37 - 0.1)
    assert times == sorted(times)


def test_fine_span_ends_at_the_next_edge():
    # a 2.5 ns ramp in 1 ns segments: the span is the segment, not the ramp
    times = breakpoint_times(2.5074, [0.05, 1.05, 2.05, 3.05], 4.05, SIMULATION)
    assert max(times) <= 4.05
    assert 1.05 in [round(time, 9) for time in times]


def test_slow_ramp_takes_the_ceiling():
    assert fine_step(2.5074, SIMULATION) == 0.02


def test_ladder_keeps_its_own_lengths_and_rounds_up():
    assert ladder_length(1.0, 4) == 1.0
    assert ladder_length(2 ** 0.25, 4) == 2 ** 0.25
    assert ladder_length(1.0001, 4) == 2 ** 0.25
    assert ladder_length(0.99, 4) == 1.0
    assert ladder_length(10.29, 4) == 2 ** (14 / 4)


@pytest.mark.parametrize("length", [0.0, -1.0, float("nan")])
def test_ladder_refuses_an_empty_window(length):
    with pytest.raises(ValueError):
        ladder_length(length, 4)


RUNAWAY = r"""
import json, sys
from pathlib import Path
from trawlib.characterize import config as config_module
from trawlib.characterize.kit import Kit
from trawlib.characterize.plan import Point
from trawlib.characterize.worker import CellSimulator

config = config_module.load("configs/sg13g2_typ.toml")
config.run_dir = lambda cell: Path(sys.argv[1])
simulator = CellSimulator(config, Kit(config).cell("sg13g2_inv_1"))
simulator.all_quiescent_currents()
point = Point("A", (), 0.0186, 0.001, "arc")
out = []
for limit in (50, 200000):
    simulator.simulation["max_time_points"] = limit
    record = simulator.run(point)
    out.append([record["status"], record.get("reason", "")])
print(json.dumps(out))
"""


def test_a_run_is_stopped_by_its_count_of_time_points(tmp_path):
    (first, reason), (second, _) = json.loads(run_script(RUNAWAY, tmp_path))
    assert first == "failed" and "stopped after 50 time points" in reason
    # the next run starts afresh from the paused one
    assert second == "ok"


@pytest.mark.parametrize("at_ns", [17.020562748477143, 0.2, 1536.123456789, 0.0])
def test_deck_times_read_back_as_the_measured_doubles(at_ns):
    from trawlib.spice.deck import pwl_text, seconds

    assert float(seconds(at_ns)) == at_ns * 1e-9
    assert float(pwl_text([(at_ns, 1.2)]).split()[0]) == at_ns * 1e-9


def test_nine_digits_put_a_corner_before_the_window_end():
    # the window end of xnor2_1 that the nine-digit deck text missed by 48 as
    at_ns = 17.020562748477143
    assert at_ns * 1e-9 - float(f"{at_ns * 1e-9:.9g}") == pytest.approx(4.8e-17, rel=0.05)
