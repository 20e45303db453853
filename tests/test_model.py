import numpy as np
import pytest

from trawlib.characterize import model

LIMITS = {"timing_pct": 2.5, "timing_ps": 1.0, "energy_pct": 2.5, "energy_fj": 1.0}
GROUPING = {"energy_pct": 1.0, "energy_fj": 0.25}


def edge(output, charge_fc, v_start, v_end):
    return {"output": output, "supply_charge_c": charge_fc * 1e-15, "v_out_start": v_start, "v_out_end": v_end}


def test_rising_output_energy_subtracts_the_load_charge():
    # 100 fF load charged from 0.0 V to 1.19 V: 119 fC of the 150 fC drawn went into it
    energy = model.edge_energy(edge("rise", 150.0, 0.0, 1.19), 0.1, 1.2)
    assert energy == pytest.approx((150.0 - 119.0) * 1.2e-3)


def test_falling_output_energy_is_all_supply():
    energy = model.edge_energy(edge("fall", 5.0, 1.2, 0.0), 0.1, 1.2)
    assert energy == pytest.approx(6.0e-3)


def test_hidden_energy_is_all_supply():
    assert model.edge_energy(edge("still", -2.0, 1.2, 1.2), 0.001, 1.2) == pytest.approx(-2.4e-3)


def table(corners):
    return np.array(corners, dtype=float)


def test_probe_misses_just_past_each_limit():
    slews, loads = [0.1, 0.2], [0.01, 0.02]
    flat = {"cell_rise": table([[0.2, 0.2], [0.2, 0.2]]), "rise_power": table([[0.1, 0.1], [0.1, 0.1]])}
    # 2.5 % of 0.2 ns is 5 ps, larger than 1 ps
    assert not model.probe_misses(flat, slews, loads, {"cell_rise": 0.2 * 1.0249}, 0.15, 0.015, LIMITS)
    assert model.probe_misses(flat, slews, loads, {"cell_rise": 0.2 / 0.975 + 1e-6}, 0.15, 0.015, LIMITS)
    # 2.5 % of 0.1 pJ is 2.5 fJ, larger than 1 fJ
    assert not model.probe_misses(flat, slews, loads, {"rise_power": 0.1 + 0.00249}, 0.15, 0.015, LIMITS)
    assert "rise_power" in model.probe_misses(flat, slews, loads, {"rise_power": 0.1 / 0.975 + 1e-6}, 0.15, 0.015, LIMITS)


def test_probe_misses_at_the_absolute_floors():
    slews, loads = [0.1, 0.2], [0.01, 0.02]
    small = {"cell_fall": table([[0.01, 0.01], [0.01, 0.01]]), "fall_power": table([[0.001, 0.001], [0.001, 0.001]])}
    assert not model.probe_misses(small, slews, loads, {"cell_fall": 0.01 + 0.00099}, 0.15, 0.015, LIMITS)
    assert model.probe_misses(small, slews, loads, {"cell_fall": 0.01 + 0.00101}, 0.15, 0.015, LIMITS)
    assert not model.probe_misses(small, slews, loads, {"fall_power": 0.001 - 0.00099}, 0.15, 0.015, LIMITS)
    assert model.probe_misses(small, slews, loads, {"fall_power": 0.001 - 0.00101}, 0.15, 0.015, LIMITS)


def test_probe_on_a_table_whose_corners_differ():
    slews, loads = [0.1, 0.3], [0.01, 0.05]
    values = table([[0.10, 0.30], [0.20, 0.90]])
    # bilinear at the centre: (0.1 + 0.3 + 0.2 + 0.9) / 4
    centre = 0.375
    assert not model.probe_misses({"cell_rise": values}, slews, loads, {"cell_rise": centre}, 0.2, 0.03, LIMITS)
    assert model.probe_misses({"cell_rise": values}, slews, loads, {"cell_rise": centre * 1.03}, 0.2, 0.03, LIMITS)


def test_midpoints_are_geometric():
    assert model.midpoints([0.001, 0.1, 0.4]) == pytest.approx([0.01, 0.2])


def test_arc_probes_cover_edges_and_centres():
    probes = model.arc_probes([1.0, 4.0, 16.0], [1.0, 9.0], "edges")
    assert sorted(probe for probe in probes if probe[2] == "both") == [(2.0, 3.0, "both"), (8.0, 3.0, "both")]
    assert len(probes) == 2 * 2 + 3 * 1 + 2 * 1


def test_centre_probes_are_the_cell_centres_only():
    probes = model.arc_probes([1.0, 4.0, 16.0], [1.0, 9.0, 81.0], "centres")
    assert sorted(probes) == [(2.0, 3.0, "both"), (2.0, 27.0, "both"), (8.0, 3.0, "both"), (8.0, 27.0, "both")]


def test_unknown_probe_pattern_is_refused():
    with pytest.raises(ValueError):
        model.arc_probes([1.0, 4.0], [1.0, 9.0], "corners")


def power(rise, fall):
    return {"rise_power": np.array(rise, dtype=float), "fall_power": np.array(fall, dtype=float)}


@pytest.mark.parametrize("order", [0, 1])
def test_grouping_splits_unequal_states_in_either_order(order):
    first = {"A": 0}
    second = {"A": 1}
    tables = {
        (("A", 0),): power([0.100, 0.200], [0.010, 0.020]),
        (("A", 1),): power([0.1012, 0.200], [0.010, 0.020]),
    }
    states = [first, second] if order == 0 else [second, first]
    assert len(model.group_states(states, tables, GROUPING)) == 2


@pytest.mark.parametrize("order", [0, 1])
def test_grouping_joins_states_within_the_bound(order):
    tables = {
        (("A", 0),): power([0.100, 0.200], [0.0010, 0.020]),
        (("A", 1),): power([0.1009, 0.2019], [0.00124, 0.020]),
    }
    states = [{"A": 0}, {"A": 1}]
    if order:
        states.reverse()
    classes = model.group_states(states, tables, GROUPING)
    assert len(classes) == 1
    mean = model.class_tables(classes[0], tables)
    assert mean["rise_power"] == pytest.approx([0.10045, 0.20095])


def test_grouping_needs_every_member_to_agree():
    tables = {
        (("A", 0),): power([0.1000], [0.01]),
        (("A", 1),): power([0.1009], [0.01]),
        (("A", 2),): power([0.1018], [0.01]),
    }
    classes = model.group_states([{"A": 0}, {"A": 1}, {"A": 2}], tables, GROUPING)
    assert [len(members) for members in classes] == [2, 1]


def test_failed_point_gives_no_value():
    with pytest.raises(model.ModelError, match="did not settle"):
        model.arc_figures({"status": "failed", "reason": "did not settle after 3 doublings"}, 1.2)
    with pytest.raises(model.ModelError):
        model.hidden_figures({"status": "failed", "reason": "run failed"}, 1.2)


def test_moving_output_on_a_hidden_point_is_an_error():
    record = {"status": "ok", "load_pf": 0.001, "edges": {"rise": edge("fall", 1.0, 1.2, 0.0)}}
    with pytest.raises(model.ModelError):
        model.hidden_figures(record, 1.2)


def test_missing_grid_point_is_an_error():
    with pytest.raises(model.ModelError, match="no point"):
        model.arc_tables({}, "A", {}, [0.1], [0.01], 1.2)


@pytest.mark.parametrize("order", [0, 1])
def test_largest_misses_are_added_first_in_either_order(order):
    candidates = {0.2: 1.5, 0.4: 3.0, 0.8: 2.0}
    if order:
        candidates = dict(reversed(list(candidates.items())))
    # six values over three rounds: two in the first
    assert model.choose_values(candidates, 0, 6, 3, 1) == [0.4, 0.8]


def test_added_values_stop_at_the_axis_limit():
    candidates = {0.2: 1.5, 0.4: 3.0, 0.8: 2.0}
    assert model.choose_values(candidates, 5, 6, 3, 3) == [0.4]
    assert model.choose_values(candidates, 6, 6, 3, 3) == []
    assert model.choose_values(candidates, 4, 6, 3, 2) == [0.4]
