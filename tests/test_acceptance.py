import numpy as np
import pytest

from trawlib.characterize import model

SLEWS = [0.1, 1.0]
LOADS = [0.001, 0.1]
TARGET = {"timing_pct": 2.5, "timing_ps": 1.0, "energy_pct": 2.5, "energy_fj": 1.0}
ACCEPTANCE = {"timing_pct": 4.8, "timing_ps": 1.95, "energy_pct": 3.75, "energy_fj": 1.7}


def flat(value):
    return np.full((2, 2), value)


def tables(energy):
    return {"cell_rise": flat(0.5), "rise_power": flat(energy)}


def probe(state, energy):
    # the centre of the grid, where a flat table interpolates to its value
    return (state, 0.316, 0.01, {"cell_rise": 0.5, "rise_power": energy})


def test_probe_between_target_and_acceptance_is_counted_not_missed():
    # 0.1 pJ table; a probe 3 % off is past the 2.5 % target and inside 3.75 %
    written = {"s": tables(0.1)}
    between, worst = model.judge_probes([probe("s", 0.103)], written, written, SLEWS, LOADS, TARGET, ACCEPTANCE)
    assert between == 1 and worst is None


def test_probe_just_past_the_acceptance_bound_misses():
    written = {"s": tables(0.1)}
    between, worst = model.judge_probes([probe("s", 0.1 / (1 - 0.038))], written, written, SLEWS, LOADS,
                                        TARGET, ACCEPTANCE)
    assert worst is not None and worst[1] == "rise_power" and worst[0] == pytest.approx(1.0, abs=0.03)


def test_absolute_floor_of_energy_acceptance():
    # 10 fJ table: 1.6 fJ off passes the 1.7 fJ floor, 1.8 fJ does not
    written = {"s": tables(0.010)}
    assert model.judge_probes([probe("s", 0.0116)], written, written, SLEWS, LOADS, TARGET, ACCEPTANCE)[1] is None
    assert model.judge_probes([probe("s", 0.0118)], written, written, SLEWS, LOADS, TARGET, ACCEPTANCE)[1] is not None


@pytest.mark.parametrize("order", [0, 1])
def test_worst_is_the_larger_miss_in_either_order(order):
    written = {"a": tables(0.1), "b": tables(0.1)}
    probes = [probe("a", 0.105), probe("b", 0.110)]
    if order:
        probes.reverse()
    between, worst = model.judge_probes(probes, written, written, SLEWS, LOADS, TARGET, ACCEPTANCE)
    assert between == 2 and worst[2] == "b"


@pytest.mark.parametrize("second, first_written, shared", [
    # 0.8 % apart: one class, whose mean is what the library holds
    (0.1008, 0.1004, True),
    # 20 % apart: each state keeps its own table
    (0.120, 0.100, False),
])
def test_written_energy_is_the_class_mean(second, first_written, shared):
    states = [{"A": 0}, {"A": 1}]
    own = {
        model.side_key(states[0]): {"rise_power": flat(0.100), "fall_power": flat(0.05)},
        model.side_key(states[1]): {"rise_power": flat(second), "fall_power": flat(0.05)},
    }
    written = model.written_class_tables(states, own, {"energy_pct": 1.0, "energy_fj": 0.25})
    assert written[model.side_key(states[0])]["rise_power"] == pytest.approx(flat(first_written))
    assert (written[model.side_key(states[1])] is written[model.side_key(states[0])]) is shared
