import json
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import trawlib
from trawlib.liberty import parse_file, parse_text
from trawlib.power.activity import Activity
from trawlib.power.model import PowerError, power_sum, probability
from trawlib.power.netlist import Instance, Netlist, read_netlist

CASES = Path(__file__).parent / "cases" / "power_model"
LIBRARY_PATH = CASES / "cells.lib"
LIBRARY = parse_file(LIBRARY_PATH)
KINDS = ("internal", "switching", "leakage")

# units of cells.lib: energies in pJ, capacitance in pF, leakage in nW, VDD 1.2 V
PJ = 1e-12
PF = 1e-12
NW = 1e-9
VDD = 1.2


def within(value, reference, percent=1.0):
    if reference == 0:
        return value == 0
    return abs(value - reference) <= percent / 100 * abs(reference)


def fraction(slew):
    """Position of a slew in ns between the index points 0.01 and 1.0 ns."""
    return (slew - 0.01) / (1.0 - 0.01)


def make_netlist(module, inputs, outputs, instances):
    nets = list(inputs) + list(outputs)
    for _, _, pins in instances:
        nets += [net for net in pins.values() if net not in nets and net not in ("1'b0", "1'b1")]
    return Netlist(module, list(inputs), list(outputs), nets,
                   [Instance(name, cell, dict(pins)) for name, cell, pins in instances])


CHAIN = make_netlist("chain", ["a"], ["y1", "y2"], [
    ("u1", "inv", {"A": "a", "Y": "n1"}),
    ("u2", "inv", {"A": "n1", "Y": "y1"}),
    ("u3", "inv_rf", {"A": "n1", "Y": "y2"}),
])
MUX_CELLS = ["mux_one", "mux_two", "mux_unequal", "mux_positive_first", "mux_negative_first",
             "mux_non_unate_first", "mux_split_pg"]
MUXES = make_netlist("muxes", ["a", "b", "s_in"], [f"z{number}" for number in range(1, 8)], [
    ("ub", "buf_skew", {"A": "s_in", "Y": "s"}),
    *[(f"m{number}", cell, {"A": "a", "B": "b", "S": "s", "Z": f"z{number}"})
      for number, cell in enumerate(MUX_CELLS, 1)],
])
HIDDEN = make_netlist("hidden", ["a_in", "b"], ["y"], [
    ("ub", "buf_skew", {"A": "a_in", "Y": "a"}),
    ("u", "and2_hidden", {"A": "a", "B": "b", "Y": "y"}),
])
NAND = make_netlist("nand", ["a", "b"], ["y"], [
    ("u1", "nand2", {"A": "a", "B": "b", "Y": "n"}),
    ("u2", "inv", {"A": "n", "Y": "y"}),
])
LEAK_CELLS = ["leak_when", "leak_both", "leak_partial", "leak_zero", "leak_unconditional", "leak_plain",
              "leak_nwell", "leak_nwell_first", "leak_ground", "leak_second_power", "leak_well_only", "leak_single",
              "leak_cell", "leak_two_supplies", "leak_split_unconditional", "leak_cell_unconditional"]
LEAKS = make_netlist("leaks", ["a", "s"], [f"y{number}" for number in range(1, len(LEAK_CELLS) + 1)], [
    (f"l{number}", cell, {"A": "a", "S": "s", "Y": f"y{number}"}) for number, cell in enumerate(LEAK_CELLS, 1)
])
SWAPPED = make_netlist("swapped", ["a"], ["y1", "y2"], [
    ("u1", "inv_swapped", {"A": "a", "Y": "n1"}),
    ("u2", "inv", {"A": "n1", "Y": "y1"}),
    ("u3", "inv", {"A": "a", "Y": "n2"}),
    ("u4", "inv", {"A": "n2", "Y": "y2"}),
])


def every_net(netlist, activity, **others):
    return {net: others.get(net, activity) for net in netlist.nets}


CHAIN_ACTIVITIES = every_net(CHAIN, Activity(1e8, 0.5))
MUX_ACTIVITIES = every_net(MUXES, Activity(1e8, 0.5), **{f"z{number}": Activity(1.5e8, 0.5) for number in range(1, 8)})
# unequal duties: P(!S) = 0.4, P(S) = 0.6, P(A != B) = 0.8 * 0.7 + 0.2 * 0.3 = 0.62, P(Z) = 0.4 * 0.8 + 0.6 * 0.3
SKEWED_ACTIVITIES = every_net(MUXES, Activity(1.72e8, 0.5), a=Activity(2e8, 0.8), b=Activity(0.5e8, 0.3),
                              s_in=Activity(1e8, 0.6), s=Activity(1e8, 0.6))
HIDDEN_ACTIVITIES = {"a_in": Activity(2e8, 0.5), "a": Activity(2e8, 0.5), "b": Activity(1e8, 0.3),
                     "y": Activity(1.1e8, 0.15)}
NAND_ACTIVITIES = {"a": Activity(1e8, 0.4), "b": Activity(0.5e8, 0.7), "n": Activity(0.9e8, 0.72),
                   "y": Activity(0.9e8, 0.28)}
LEAK_ACTIVITIES = every_net(LEAKS, Activity(0.5e8, 0.45), a=Activity(1e8, 0.5), s=Activity(1e8, 0.9))
SWAPPED_ACTIVITIES = every_net(SWAPPED, Activity(1e8, 0.5))


def chain_slews():
    """Rise and fall slew at n1 in ns: A at 0.4 ns, n1 loaded by 0.006 pF on a rise and 0.003 pF on a fall."""
    t = fraction(0.4)
    # rise_transition at half way between the loads (0.006 pF), fall_transition at a fifth (0.003 pF)
    rise = (1 - t) * (0.5 * 0.1 + 0.5 * 0.3) + t * (0.5 * 0.5 + 0.5 * 0.9)
    fall = (1 - t) * (0.8 * 0.2 + 0.2 * 0.4) + t * (0.8 * 0.6 + 0.2 * 1.0)
    return rise, fall


def chain_u1_energy():
    """Mean of rise_power and fall_power at 0.4 ns and the greater load sum, 0.006 pF, in J."""
    t = fraction(0.4)
    rise = (1 - t) * (0.5 * 0.010 + 0.5 * 0.020) + t * (0.5 * 0.030 + 0.5 * 0.050)
    fall = (1 - t) * (0.5 * 0.002 + 0.5 * 0.004) + t * (0.5 * 0.006 + 0.5 * 0.010)
    return (rise + fall) / 2 * PJ


def inverter_energy_unloaded(rise_slew, fall_slew):
    """Energy of an inv with no load (a tenth of an interval below 0.001 pF): Y rises on A's fall."""
    t_fall, t_rise = fraction(fall_slew), fraction(rise_slew)
    rise = (1 - t_fall) * (1.1 * 0.010 - 0.1 * 0.020) + t_fall * (1.1 * 0.030 - 0.1 * 0.050)
    fall = (1 - t_rise) * (1.1 * 0.002 - 0.1 * 0.004) + t_rise * (1.1 * 0.006 - 0.1 * 0.010)
    return (rise + fall) / 2 * PJ


def chain_hand():
    rise, fall = chain_slews()
    return {
        "u1": {"internal": chain_u1_energy() * 1e8, "switching": 0.5 * 0.006 * PF * VDD**2 * 1e8, "leakage": 3 * NW},
        "u2": {"internal": inverter_energy_unloaded(rise, fall) * 1e8, "switching": 0.0, "leakage": 3 * NW},
        # inv_rf has no power groups and no leakage
        "u3": {"internal": 0.0, "switching": 0.0, "leakage": 0.0},
    }


def mux_hand():
    """Every Z toggles 1.5e8 times a second; each S group has S's 1e8 toggles at P(A != B) = 0.5."""
    internal = {
        # three groups of equal share: (E_A + E_B + E_S) / 3
        "m1": 1.5e8 * (1e-4 + 1e-4 + 3e-4) / 3 * PJ,
        # S counts twice: four groups of equal share
        "m2": 1.5e8 * (1e-4 + 1e-4 + 3e-4 + 3e-4) / 4 * PJ,
        "m3": 1.5e8 * (1e-4 + 1e-4 + 2e-4 + 4e-4) / 4 * PJ,
        # S rises in 0.01 ns and falls in 1.0 ns; rise_power is 1e-4 pJ at 0.01 ns and 0.0101 pJ at 1.0 ns
        "m4": 1.5e8 * (1e-4 + 1e-4) / 2 * PJ,
        "m5": 1.5e8 * (0.0101 + 1e-4) / 2 * PJ,
        "m6": 1.5e8 * (1e-4 + 1e-4) / 2 * PJ,
        # A and B share VDD, S without related_pg_pin stands alone
        "m7": 1.5e8 * ((1e-4 + 1e-4) / 2 + 3e-4) * PJ,
        "ub": 0.0,
    }
    hand = {name: {"internal": value, "switching": 0.0, "leakage": 0.0} for name, value in internal.items()}
    # s drives seven S pins of 0.003 pF
    hand["ub"]["switching"] = 0.5 * 7 * 0.003 * PF * VDD**2 * 1e8
    return hand


def hidden_hand():
    t = fraction(0.1)
    # A rises in 0.01 ns (rise_power 0.001 pJ) and falls in 1.0 ns (fall_power 0.002 pJ), when !B at P = 0.7
    pin_a = 2e8 * 0.7 * (0.001 + 0.002) / 2 * PJ
    # B at 0.1 ns on both edges, no when
    pin_b = 1e8 * ((0.004 + t * 0.001) + (0.001 + t * 0.0005)) / 2 * PJ
    return {"u": {"internal": pin_a + pin_b, "switching": 0.0, "leakage": 0.0},
            "ub": {"internal": 0.0, "switching": 0.5 * 0.002 * PF * VDD**2 * 2e8, "leakage": 0.0}}


def nand_slews():
    """Greatest slews at n over the arcs from A and B (0.1 ns, 0.002 pF): rise from A, fall from B."""
    t = fraction(0.1)
    rise = max((1 - t) * (0.9 * 0.1 + 0.1 * 0.3) + t * (0.9 * 0.5 + 0.1 * 0.9),
               (1 - t) * (0.9 * 0.02 + 0.1 * 0.04) + t * (0.9 * 0.06 + 0.1 * 0.08))
    fall = max((1 - t) * (0.9 * 0.05 + 0.1 * 0.07) + t * (0.9 * 0.09 + 0.1 * 0.11),
               (1 - t) * (0.9 * 0.2 + 0.1 * 0.4) + t * (0.9 * 0.6 + 0.1 * 1.0))
    least = (min((1 - t) * 0.12 + t * 0.54, (1 - t) * 0.022 + t * 0.062),
             min((1 - t) * 0.052 + t * 0.092, (1 - t) * 0.22 + t * 0.64))
    return rise, fall, least


def nand_hand():
    rise, fall, _ = nand_slews()
    # shares: A by 1e8 * P(B) = 0.7e8, B by 0.5e8 * P(A) = 0.2e8
    internal = 0.9e8 * (0.7e8 * 0.003 + 0.2e8 * 0.007) / 0.9e8 * PJ
    return {"u1": {"internal": internal, "switching": 0.5 * 0.002 * PF * VDD**2 * 0.9e8, "leakage": 0.0},
            "u2": {"internal": inverter_energy_unloaded(rise, fall) * 0.9e8, "switching": 0.0, "leakage": 3 * NW}}


def leak_hand():
    """S high 90 % of the time, A half of it."""
    leakage = {
        "l1": 0.9 * 0.1 + 0.1 * 0.01,
        # the conditions cover every state, so cell_leakage_power adds 0.05 * (1 - 1)
        "l2": 0.9 * 0.1 + 0.1 * 0.01 + 0.05 * (1 - (0.9 + 0.1)),
        "l3": 0.45 * 0.1 + 0.05 * (1 - 0.45),
        # the zero group leaves its states to cell_leakage_power
        "l4": 0.9 * 0.0 + 0.1 * 0.01 + 0.05 * (1 - 0.1),
        # the unconditional group is dropped beside a conditional one
        "l5": 0.9 * 0.1,
        "l6": 0.07,
        # the nwell and ground groups do not count, listed after or before those on VDD
        "l7": 0.9 * 0.1 + 0.1 * 0.01,
        "l8": 0.9 * 0.1 + 0.1 * 0.01,
        "l9": 0.9 * 0.1 + 0.1 * 0.01,
        # a second primary_power pin counts
        "l10": 0.9 * 0.1 + 0.1 * 0.01 + 0.9 * 0.001 + 0.1 * 1.0,
        # without a counted condition the unconditional group stands alone, cell_leakage_power is dropped
        "l11": 0.07,
        "l12": 0.9 * 0.1 + 0.055 * (1 - 0.9),
        "l13": 0.055,
        # cell_leakage_power fills the states of each pg pin on its own
        "l14": 0.9 * 0.1 + 0.05 * (1 - 0.9) + 0.1 * 0.01 + 0.05 * (1 - 0.1),
        # the unconditional group without a pg pin is not beside the VDD condition
        "l15": 0.07 + 0.9 * 0.1,
        "l16": 0.07,
    }
    return {name: {"internal": 0.0, "switching": 0.0, "leakage": value * NW} for name, value in leakage.items()}


def swapped_hand():
    t = fraction(0.4)
    # 0.4 ns at a tenth of the load interval (0.002 pF)
    rise = (1 - t) * (0.9 * 0.010 + 0.1 * 0.020) + t * (0.9 * 0.030 + 0.1 * 0.050)
    fall = (1 - t) * (0.9 * 0.002 + 0.1 * 0.004) + t * (0.9 * 0.006 + 0.1 * 0.010)
    driver = {"internal": (rise + fall) / 2 * PJ * 1e8, "switching": 0.5 * 0.002 * PF * VDD**2 * 1e8,
              "leakage": 3 * NW}
    return {"u1": driver, "u3": driver}


def assert_figures(result, hand):
    for name, figures in hand.items():
        for kind, value in figures.items():
            assert within(result.instances[name][kind], value, 1e-6), (name, kind, result.instances[name][kind], value)


def test_inverter_chain():
    result = power_sum(LIBRARY, CHAIN, CHAIN_ACTIVITIES, 0.4)
    assert_figures(result, chain_hand())
    rise, fall = chain_slews()
    assert result.nets["n1"].slew["rise"] == pytest.approx((rise, rise))
    assert result.nets["n1"].slew["fall"] == pytest.approx((fall, fall))
    # the power load is the greater of the rise and the fall capacitance sums
    assert result.nets["n1"].load == pytest.approx({"rise": 0.006, "fall": 0.003})
    assert result.total["total"] == pytest.approx(sum(sum(item.values()) for item in chain_hand().values()))


def rise_fall_swapped_library():
    """cells.lib with the rise and fall capacitance of inv_rf exchanged: 0.001 pF rise, 0.004 pF fall."""
    text = LIBRARY_PATH.read_text()
    old = "      rise_capacitance : 0.004;\n      fall_capacitance : 0.001;\n"
    assert text.count(old) == 1
    return text.replace(old, "      rise_capacitance : 0.001;\n      fall_capacitance : 0.004;\n")


def chain_swapped_hand():
    """The rise sum is now 0.003 pF and the fall sum 0.006 pF; the power load stays 0.006 pF."""
    t = fraction(0.4)
    rise = (1 - t) * (0.8 * 0.1 + 0.2 * 0.3) + t * (0.8 * 0.5 + 0.2 * 0.9)
    fall = (1 - t) * (0.5 * 0.2 + 0.5 * 0.4) + t * (0.5 * 0.6 + 0.5 * 1.0)
    hand = chain_hand()
    hand["u2"]["internal"] = inverter_energy_unloaded(rise, fall) * 1e8
    return hand


def test_load_takes_the_greater_sum_in_either_order():
    library = parse_text(rise_fall_swapped_library(), filename="cells.lib, inv_rf swapped")
    result = power_sum(library, CHAIN, CHAIN_ACTIVITIES, 0.4)
    assert result.nets["n1"].load == pytest.approx({"rise": 0.003, "fall": 0.006})
    assert_figures(result, chain_swapped_hand())
    assert not within(chain_swapped_hand()["u2"]["internal"], chain_hand()["u2"]["internal"])


def test_density_limited_by_slew():
    # OpenSTA lets a pin toggle at most once per mean of its rise and fall slew
    activities = every_net(CHAIN, Activity(5e9, 0.5))
    result = power_sum(LIBRARY, CHAIN, activities, 0.4)
    rise, fall = chain_slews()
    limit = 2 / ((rise + fall) * 1e-9)
    assert limit < 5e9
    assert within(result.instances["u1"]["internal"], chain_u1_energy() * limit, 1e-6)
    assert within(result.instances["u1"]["switching"], 0.5 * 0.006 * PF * VDD**2 * limit, 1e-6)
    assert result.activities["u1", "A"].density == pytest.approx(1 / 0.4e-9)


def slew_limit():
    """The density at which n1 is held, one toggle per mean of its rise and fall slews."""
    rise, fall = chain_slews()
    return 2 / ((rise + fall) * 1e-9)


def chain_cap_hand(ratio):
    """The chain with every pin at ratio times the limit of n1; a allows 2.5e9 and y1 3.55e9 toggles a second."""
    rise, fall = chain_slews()
    density = ratio * slew_limit()
    held = min(density, slew_limit())
    return {
        "u1": {"internal": chain_u1_energy() * held, "switching": 0.5 * 0.006 * PF * VDD**2 * held, "leakage": 3 * NW},
        "u2": {"internal": inverter_energy_unloaded(rise, fall) * density, "switching": 0.0, "leakage": 3 * NW},
        "u3": {"internal": 0.0, "switching": 0.0, "leakage": 0.0},
    }


@pytest.mark.parametrize("ratio", [0.99, 1.01])
def test_density_near_the_slew_limit(ratio):
    activities = every_net(CHAIN, Activity(ratio * slew_limit(), 0.5))
    result = power_sum(LIBRARY, CHAIN, activities, 0.4)
    assert_figures(result, chain_cap_hand(ratio))
    assert result.activities["u1", "Y"].density == pytest.approx(min(ratio, 1.0) * slew_limit())
    assert result.activities["u2", "A"].density == pytest.approx(min(ratio, 1.0) * slew_limit())
    assert result.activities["u1", "A"].density == pytest.approx(ratio * slew_limit())
    assert result.activities["u2", "Y"].density == pytest.approx(ratio * slew_limit())
    assert ratio * slew_limit() < 2.5e9


def test_mux_groups_share_the_output_toggles():
    result = power_sum(LIBRARY, MUXES, MUX_ACTIVITIES, 0.1)
    hand = mux_hand()
    assert_figures(result, hand)
    # one S group gives 25.0 nW, two give 30.0 nW with equal or unequal energies
    assert result.instances["m1"]["internal"] == pytest.approx(25.0e-9)
    assert result.instances["m2"]["internal"] == pytest.approx(30.0e-9)
    assert result.instances["m3"]["internal"] == pytest.approx(30.0e-9)
    # a state-weighted sum gives 25.0 nW in all three cases
    data = 1e8 * 0.5 * 1e-4 * PJ * 2
    state_weighted = {"m1": data + 1e8 * 0.5 * 3e-4 * PJ,
                      "m2": data + 1e8 * (0.25 * 3e-4 + 0.25 * 3e-4) * PJ,
                      "m3": data + 1e8 * (0.25 * 2e-4 + 0.25 * 4e-4) * PJ}
    assert state_weighted == pytest.approx({"m1": 25.0e-9, "m2": 25.0e-9, "m3": 25.0e-9})
    assert not within(result.instances["m3"]["internal"], state_weighted["m3"])


def test_mux_unequal_duties():
    result = power_sum(LIBRARY, MUXES, SKEWED_ACTIVITIES, 0.1)
    # shares: A 2e8 * P(!S), B 0.5e8 * P(S), each S group 1e8 * P(A != B)
    shares = {"A": 2e8 * 0.4, "B": 0.5e8 * 0.6, "S1": 1e8 * 0.62, "S2": 1e8 * 0.62}
    energies = {"A": 1e-4, "B": 1e-4, "S1": 2e-4, "S2": 4e-4}
    hand = 1.72e8 * sum(shares[key] * energies[key] for key in shares) / sum(shares.values()) * PJ
    assert within(result.instances["m3"]["internal"], hand, 1e-6)
    state_weighted = (2e8 * 0.4 * 1e-4 + 0.5e8 * 0.6 * 1e-4 + 1e8 * (0.2 * 0.3 * 2e-4 + 0.8 * 0.7 * 4e-4)) * PJ
    assert not within(hand, state_weighted)


def test_related_edge_follows_the_first_timing_group():
    result = power_sum(LIBRARY, MUXES, MUX_ACTIVITIES, 0.1)
    assert result.nets["s"].slew["rise"] == pytest.approx((0.01, 0.01))
    assert result.nets["s"].slew["fall"] == pytest.approx((1.0, 1.0))
    assert result.instances["m4"]["internal"] == pytest.approx(15e-9)
    assert result.instances["m5"]["internal"] == pytest.approx(765e-9)
    assert result.instances["m6"]["internal"] == pytest.approx(15e-9)


def test_input_pin_group_with_when():
    result = power_sum(LIBRARY, HIDDEN, HIDDEN_ACTIVITIES, 0.1)
    assert_figures(result, hidden_hand())


def test_greatest_slew_over_arcs():
    result = power_sum(LIBRARY, NAND, NAND_ACTIVITIES, 0.1)
    rise, fall, least = nand_slews()
    assert result.nets["n"].slew["rise"] == pytest.approx((least[0], rise))
    assert result.nets["n"].slew["fall"] == pytest.approx((least[1], fall))
    assert_figures(result, nand_hand())


def test_conditional_leakage():
    result = power_sum(LIBRARY, LEAKS, LEAK_ACTIVITIES, 0.1)
    assert_figures(result, leak_hand())
    figures = {name: result.instances[name]["leakage"] for name in ("l1", "l7", "l8", "l10", "l12", "l13", "l14")}
    assert figures == pytest.approx({"l1": 91e-12, "l7": 91e-12, "l8": 91e-12, "l10": 191.9e-12,
                                     "l12": 95.5e-12, "l13": 55e-12, "l14": 141e-12})


def cell_library(cell, old, new, count=1):
    """cells.lib with text replaced inside one cell."""
    text = LIBRARY_PATH.read_text()
    start = text.index(f"cell ({cell})")
    end = text.find("  cell (", start + 1)
    end = len(text) if end < 0 else end
    body = text[start:end]
    assert body.count(old) == count, (cell, old)
    return parse_text(text[:start] + body.replace(old, new) + text[end:], filename=f"cells.lib, {cell} edited")


@pytest.mark.parametrize("pg_type", ["nwell", "pwell", "deepnwell", "deeppwell", "backup_power", "internal_power",
                                     "internal_ground", "primary_ground", "backup_ground"])
def test_leakage_on_other_pg_types_does_not_count(pg_type):
    library = cell_library("leak_nwell", "pg_type : nwell", f"pg_type : {pg_type}")
    result = power_sum(library, LEAKS, LEAK_ACTIVITIES, 0.1)
    assert result.instances["l7"]["leakage"] == pytest.approx(91e-12)


def test_leakage_on_a_second_primary_power_pin_counts():
    library = cell_library("leak_nwell", "pg_type : nwell", "pg_type : primary_power")
    result = power_sum(library, LEAKS, LEAK_ACTIVITIES, 0.1)
    assert result.instances["l7"]["leakage"] == pytest.approx(191.9e-12)


def test_unconditional_leakage_after_the_condition():
    library = cell_library("leak_unconditional", '    leakage_power () { value : 0.07; }\n'
                           '    leakage_power () { when : "S"; value : 0.1; }\n',
                           '    leakage_power () { when : "S"; value : 0.1; }\n'
                           '    leakage_power () { value : 0.07; }\n')
    result = power_sum(library, LEAKS, LEAK_ACTIVITIES, 0.1)
    assert result.instances["l5"]["leakage"] == pytest.approx(90e-12)


def test_overlapping_conditions_take_cell_leakage_below_zero():
    library = cell_library("leak_single", '    leakage_power () { when : "S"; value : 0.1; }\n',
                           '    leakage_power () { when : "S"; value : 0.1; }\n' * 2)
    result = power_sum(library, LEAKS, LEAK_ACTIVITIES, 0.1)
    # OpenSTA 3.1.0 gives 136 pW: the summed probability 1.8 is not clipped at 1
    assert result.instances["l12"]["leakage"] == pytest.approx((0.9 * 0.1 * 2 + 0.055 * (1 - 1.8)) * NW)


def test_unconditional_groups_on_two_pg_pins_both_count():
    library = cell_library("leak_cell_unconditional", "    leakage_power () { value : 0.07; }\n",
                           "    leakage_power () { value : 0.07; }\n"
                           "    leakage_power () { value : 0.03; related_pg_pin : VDD; }\n")
    result = power_sum(library, LEAKS, LEAK_ACTIVITIES, 0.1)
    assert result.instances["l16"]["leakage"] == pytest.approx(100e-12)


TWIN_HEADER = """  voltage_map (VPWR, 1.8);
  voltage_map (VPB, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  operating_conditions (typical) { process : 1; temperature : 25; voltage : 1.2; }
  default_operating_conditions : typical;
"""
TWIN_SUPPLIES = """    leakage_power () { when : "!A"; value : 0.2; related_pg_pin : VPWR; }
    leakage_power () { when : "A"; value : 2.7; related_pg_pin : VPWR; }
    leakage_power () { when : "A"; value : 1000; related_pg_pin : VPB; }
    pg_pin ("VGND") { pg_type : "primary_ground"; related_bias_pin : "VNB"; voltage_name : "VGND"; }
    pg_pin ("VNB") { pg_type : "pwell"; physical_connection : "device_layer"; voltage_name : "VNB"; }
    pg_pin ("VPB") { pg_type : "nwell"; physical_connection : "device_layer"; voltage_name : "VPB"; }
    pg_pin ("VPWR") { pg_type : "primary_power"; related_bias_pin : "VPB"; voltage_name : "VPWR"; }
"""
# a at 0.8, so n1 at 0.2
TWIN_ACTIVITIES = every_net(CHAIN, Activity(1e8, 0.5), a=Activity(1e8, 0.8), n1=Activity(1e8, 0.2))


def twin_text(unit, power_pin=True):
    """cells.lib with inv written as the sky130_fd_sc_hd twins are: the kit's four pg pins, VPWR at 1.8 V
    where VDD and the operating conditions are at 1.2 V, leakage by state on VPWR in the given unit,
    and a group on the nwell pin VPB."""
    text = LIBRARY_PATH.read_text()
    for old, new in (('  leakage_power_unit : "1nW";\n', f'  leakage_power_unit : "{unit}";\n'),
                     ("  voltage_map (VPW, 0);\n", "  voltage_map (VPW, 0);\n" + TWIN_HEADER)):
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    start = text.index("cell (inv)")
    end = text.index("  cell (", start + 1)
    body = text[start:end]
    supplies = ("    cell_leakage_power : 3.0;\n    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }\n"
                "    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }\n")
    pins = [("related_power_pin : VDD;", 'related_power_pin : "VPWR";' if power_pin else "", 2),
            ("related_ground_pin : VSS;", 'related_ground_pin : "VGND";', 2),
            ("related_pg_pin : VDD;", "related_pg_pin : VPWR;", 1),
            (supplies, "    cell_leakage_power : 1.45;\n" + TWIN_SUPPLIES, 1)]
    for old, new, count in pins:
        assert body.count(old) == count, old
        body = body.replace(old, new)
    return text[:start] + body + text[end:]


def twin_hand(unit, volts=1.8):
    """The chain with the twin inverters: VPWR's voltage on n1, the states' leakage by the duty of A."""
    hand = chain_hand()
    hand["u1"]["switching"] = 0.5 * 0.006 * PF * volts**2 * 1e8
    hand["u1"]["leakage"] = (0.2 * 0.2 + 0.8 * 2.7) * unit
    hand["u2"]["leakage"] = (0.8 * 0.2 + 0.2 * 2.7) * unit
    return hand


TWIN_CASES = {
    "nW": ("1nW", 1e-9, True, 1.8),
    "pW": ("1pW", 1e-12, True, 1.8),
    # without related_power_pin the operating conditions give the voltage
    "no power pin": ("1nW", 1e-9, False, 1.2),
}


@pytest.mark.parametrize("case", TWIN_CASES)
def test_twin_supplies_units_and_leakage(case, tmp_path):
    unit_text, unit, power_pin, volts = TWIN_CASES[case]
    path = tmp_path / "twin.lib"
    path.write_text(twin_text(unit_text, power_pin))
    result = power_sum(parse_file(path), CHAIN, TWIN_ACTIVITIES, 0.4)
    hand = twin_hand(unit, volts)
    assert_figures(result, hand)
    assert result.instances["u1"]["leakage"] == pytest.approx(2.2 * unit)
    sta = sta_power(CHAIN, TWIN_ACTIVITIES, 0.4, tmp_path, path)
    for name, figures in hand.items():
        for kind, value in figures.items():
            assert within(sta[name][kind], value), (name, kind, sta[name][kind], value)


def test_twin_leakage_unit_is_read():
    leakages = {}
    for unit in ("1nW", "1pW"):
        result = power_sum(parse_text(twin_text(unit), filename=f"twin {unit}"), CHAIN, TWIN_ACTIVITIES, 0.4)
        leakages[unit] = result.instances["u2"]["leakage"]
    assert leakages["1nW"] == pytest.approx(1000 * leakages["1pW"]) and leakages["1pW"] == pytest.approx(0.7e-12)


def test_twin_without_a_leakage_unit_fails():
    text = twin_text("1nW").replace('  leakage_power_unit : "1nW";\n', "")
    with pytest.raises(PowerError, match=r"cell inv: leakage without a leakage_power_unit"):
        power_sum(parse_text(text, filename="twin.lib"), CHAIN, TWIN_ACTIVITIES, 0.4)


def test_template_with_load_first():
    result = power_sum(LIBRARY, SWAPPED, SWAPPED_ACTIVITIES, 0.4)
    assert_figures(result, swapped_hand())
    for kind in KINDS:
        assert result.instances["u1"][kind] == pytest.approx(result.instances["u3"][kind])


def test_density_doubled_fails_the_comparison():
    doubled = {net: Activity(2 * activity.density, activity.duty) for net, activity in CHAIN_ACTIVITIES.items()}
    result = power_sum(LIBRARY, CHAIN, doubled, 0.4)
    hand = chain_hand()["u1"]
    assert not within(result.instances["u1"]["internal"], hand["internal"])
    assert not within(result.instances["u1"]["switching"], hand["switching"])


def swapped_energy_library(cell):
    """cells.lib with rise_power and fall_power exchanged in one cell."""
    text = LIBRARY_PATH.read_text()
    start = text.index(f"cell ({cell})")
    end = text.index("  cell (", start + 1)
    body = text[start:end].replace("rise_power", "@").replace("fall_power", "rise_power").replace("@", "fall_power")
    return parse_text(text[:start] + body + text[end:], filename=f"cells.lib, {cell} swapped")


def test_swapped_energy_fails_the_comparison():
    result = power_sum(swapped_energy_library("mux_negative_first"), MUXES, MUX_ACTIVITIES, 0.1)
    assert not within(result.instances["m5"]["internal"], mux_hand()["m5"]["internal"])
    result = power_sum(swapped_energy_library("and2_hidden"), HIDDEN, HIDDEN_ACTIVITIES, 0.1)
    assert not within(result.instances["u"]["internal"], hidden_hand()["u"]["internal"])


def test_case_netlists_match_the_built_ones():
    for built in (CHAIN, MUXES, HIDDEN, NAND, LEAKS, SWAPPED):
        read = read_netlist(CASES / f"{built.module}.v")
        assert read.module == built.module
        assert read.inputs == built.inputs
        assert read.instances == built.instances


# bad input

def test_missing_cell_names_file_and_line():
    netlist = make_netlist("top", ["a"], ["y"], [("u9", "nocell", {"A": "a", "Y": "y"})])
    netlist.path = "top.v"
    netlist.lines = {("instance", "u9"): 7}
    with pytest.raises(PowerError, match=r"top\.v:7: instance u9: cell nocell is not in library power_model"):
        power_sum(LIBRARY, netlist, every_net(netlist, Activity(1e8, 0.5)), 0.1)


def test_missing_cell_without_a_file_names_the_instance():
    netlist = make_netlist("top", ["a"], ["y"], [("u9", "nocell", {"A": "a", "Y": "y"})])
    with pytest.raises(PowerError, match=r"^instance u9: cell nocell"):
        power_sum(LIBRARY, netlist, every_net(netlist, Activity(1e8, 0.5)), 0.1)


@pytest.mark.parametrize("values, message", [
    ('("0.010", "0.030, 0.050")', r"row 1 has 1 values for 2 points of index_2"),
    ('("0.010, 0.020")', r"1 rows of values for 2 points of index_1"),
    ('("0.010, 0.020", "0.030, x")', r"short\.lib:\d+:\d+: values: expected a finite number, found 'x'"),
])
def test_table_with_too_few_points(values, message):
    text = LIBRARY_PATH.read_text().replace('rise_power (energy_2x2) { values ("0.010, 0.020", "0.030, 0.050"); }',
                                            f"rise_power (energy_2x2) {{ values {values}; }}", 1)
    library = parse_text(text, filename="short.lib")
    with pytest.raises(PowerError, match=r"short\.lib:\d+: cell inv pin Y internal_power rise_power: " + message):
        power_sum(library, CHAIN, CHAIN_ACTIVITIES, 0.4)


def test_pin_without_activity():
    activities = dict(CHAIN_ACTIVITIES)
    del activities["n1"]
    with pytest.raises(PowerError, match=r"instance u1: pin Y \(net n1\) has no activity"):
        power_sum(LIBRARY, CHAIN, activities, 0.4)


def test_pin_activity_comes_before_the_net():
    activities = dict(CHAIN_ACTIVITIES, **{"u1/Y": Activity(2e8, 0.5)})
    result = power_sum(LIBRARY, CHAIN, activities, 0.4)
    assert within(result.instances["u1"]["internal"], chain_u1_energy() * 2e8, 1e-6)


def test_constant_pin_fails():
    netlist = make_netlist("top", ["a"], ["y"], [("u1", "nand2", {"A": "a", "B": "1'b1", "Y": "y"})])
    with pytest.raises(PowerError, match=r"pin B is tied to 1'b1"):
        power_sum(LIBRARY, netlist, every_net(netlist, Activity(1e8, 0.5)), 0.1)


def test_unconnected_input_fails():
    netlist = make_netlist("top", ["a"], ["y"], [("u1", "nand2", {"A": "a", "Y": "y"})])
    with pytest.raises(PowerError, match=r"input pin B is not connected"):
        power_sum(LIBRARY, netlist, every_net(netlist, Activity(1e8, 0.5)), 0.1)


@pytest.mark.parametrize("old, new, message", [
    ("related_pg_pin : VNW; }", "related_pg_pin : VX; }",
     r"cell leak_nwell: leakage_power related_pg_pin VX is not a pg_pin of the cell"),
    ("pg_type : nwell; ", "",
     r"cell leak_nwell: pg_pin VNW of a leakage_power group has no pg_type"),
    ("pg_type : nwell;", "pg_type : nwel;",
     r"cell leak_nwell: pg_pin VNW has the unknown pg_type nwel"),
])
def test_garbled_leakage_pg_pin_fails(old, new, message):
    count = 2 if "related_pg_pin" in old else 1
    library = cell_library("leak_nwell", old, new, count)
    with pytest.raises(PowerError, match=message):
        power_sum(library, LEAKS, LEAK_ACTIVITIES, 0.1)


def test_two_unconditional_groups_on_one_pg_pin_fail():
    # OpenSTA keeps the last of them
    library = cell_library("leak_plain", "    leakage_power () { value : 0.07; }\n",
                           "    leakage_power () { value : 0.07; }\n    leakage_power () { value : 0.03; }\n")
    message = r"cell leak_plain: two leakage_power groups without when and without related_pg_pin"
    with pytest.raises(PowerError, match=message):
        power_sum(library, LEAKS, LEAK_ACTIVITIES, 0.1)


def test_leakage_group_without_value_fails():
    library = cell_library("leak_when", 'leakage_power () { when : "S"; value : 0.1; }',
                           'leakage_power () { when : "S"; }')
    with pytest.raises(PowerError, match=r"cell leak_when: a leakage_power group has no value"):
        power_sum(library, LEAKS, LEAK_ACTIVITIES, 0.1)


def test_output_without_supply_voltage_fails():
    library = parse_text(LIBRARY_PATH.read_text().replace("  voltage_map (VDD, 1.2);\n", ""), filename="novdd.lib")
    with pytest.raises(PowerError, match=r"cell inv pin Y: no supply voltage"):
        power_sum(library, CHAIN, CHAIN_ACTIVITIES, 0.4)


# the command

def test_command_prints_each_instance_and_the_design():
    run = trawlib("power", LIBRARY_PATH, CASES / "chain.v", CASES / "chain.vcd", "--input-transition", "0.4")
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    rows = {line.split()[0]: line.split()[1:] for line in lines[1:]}
    hand = chain_hand()
    for name in ("u1", "u2", "u3"):
        figures = [float(value) for value in rows[name][1:]]
        expected = [hand[name][kind] for kind in KINDS] + [sum(hand[name].values())]
        assert figures == pytest.approx(expected, rel=1e-5)
    design = [float(value) for value in rows["design"]]
    assert design[3] == pytest.approx(sum(sum(item.values()) for item in hand.values()), rel=1e-5)


def test_command_fails_on_a_missing_cell(tmp_path):
    netlist = tmp_path / "top.v"
    netlist.write_text("module top (a, y);\n  input a;\n  output y;\n  nocell u9 (.A(a), .Y(y));\nendmodule\n")
    dump = tmp_path / "top.vcd"
    dump.write_text(
        "$timescale 1ns $end\n$scope module top $end\n$var wire 1 ! a $end\n$var wire 1 \" y $end\n"
        "$upscope $end\n$enddefinitions $end\n#0\n$dumpvars\n0!\n1\"\n$end\n#10\n1!\n0\"\n#20\n"
    )
    run = trawlib("power", LIBRARY_PATH, netlist, dump)
    assert run.returncode == 1
    assert "top.v:4: instance u9: cell nocell is not in library power_model" in run.stderr


# OpenSTA 3.1.0 on the same cases; a missing sta fails

# 1.01 of the density limit is only 1 % above it, so the two cases beside the limit are held to 0.1 %
STA_CASES = {
    "chain": (CHAIN, CHAIN_ACTIVITIES, 0.4, chain_hand, 1.0),
    "chain_rise_fall_swapped": (CHAIN, CHAIN_ACTIVITIES, 0.4, chain_swapped_hand, 1.0),
    "muxes": (MUXES, MUX_ACTIVITIES, 0.1, mux_hand, 1.0),
    "muxes_skewed": (MUXES, SKEWED_ACTIVITIES, 0.1, None, 1.0),
    "hidden": (HIDDEN, HIDDEN_ACTIVITIES, 0.1, hidden_hand, 1.0),
    "nand": (NAND, NAND_ACTIVITIES, 0.1, nand_hand, 1.0),
    "leaks": (LEAKS, LEAK_ACTIVITIES, 0.1, leak_hand, 1.0),
    "swapped": (SWAPPED, SWAPPED_ACTIVITIES, 0.4, swapped_hand, 1.0),
    "chain_limited": (CHAIN, every_net(CHAIN, Activity(5e9, 0.5)), 0.4, None, 1.0),
    "chain_below_limit": (CHAIN, every_net(CHAIN, Activity(0.99 * slew_limit(), 0.5)), 0.4,
                          lambda: chain_cap_hand(0.99), 0.1),
    "chain_past_limit": (CHAIN, every_net(CHAIN, Activity(1.01 * slew_limit(), 0.5)), 0.4,
                         lambda: chain_cap_hand(1.01), 0.1),
}


def sta_power(netlist, activities, transition, tmp_path, library=LIBRARY_PATH):
    """report_power of every instance, with the activities set on every port and instance pin."""
    if shutil.which("sta") is None:
        pytest.fail("sta is not on PATH")
    lines = [f"read_liberty {library}", f"read_verilog {CASES / (netlist.module + '.v')}",
             f"link_design {netlist.module}", f"set_input_transition {transition} [all_inputs]"]
    for net in netlist.inputs:
        activity = activities[net]
        lines.append(f"set_power_activity -input_ports {net} -density {activity.density * 1e-9!r} "
                     f"-duty {activity.duty!r}")
    for instance in netlist.instances:
        for pin, net in instance.pins.items():
            activity = activities[net]
            lines.append(f"set_power_activity -pins [get_pins {instance.name}/{pin}] "
                         f"-density {activity.density * 1e-9!r} -duty {activity.duty!r}")
    lines.append("report_power -instances [get_cells *] -digits 8 -format json")
    script = tmp_path / f"{netlist.module}.tcl"
    script.write_text("\n".join(lines) + "\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stderr == ""
    return {entry["name"]: entry for entry in json.loads(run.stdout)}


@pytest.mark.parametrize("case", STA_CASES)
def test_opensta_gives_the_same_figures(case, tmp_path):
    netlist, activities, transition, hand, percent = STA_CASES[case]
    library, library_path = LIBRARY, LIBRARY_PATH
    if case == "chain_rise_fall_swapped":
        library_path = tmp_path / "swapped.lib"
        library_path.write_text(rise_fall_swapped_library())
        library = parse_file(library_path)
    sta = sta_power(netlist, activities, transition, tmp_path, library_path)
    own = power_sum(library, netlist, activities, transition)
    assert sorted(sta) == sorted(own.instances)
    for name, figures in own.instances.items():
        for kind in KINDS:
            assert within(figures[kind], sta[name][kind], percent), (name, kind, figures[kind], sta[name][kind])
    if hand is not None:
        for name, figures in hand().items():
            for kind, value in figures.items():
                assert within(sta[name][kind], value, percent), (name, kind, sta[name][kind], value)


@pytest.mark.parametrize("duties, expected", [
    ({"A": 1.0, "B": 0.0, "C": 1.0}, 1.0),
    ({"A": 0.0, "B": 0.0, "C": 1.0}, 0.0),
    ({"A": 1.0, "B": 1.0, "C": 1.0}, 0.0),
    # just off a level the sum over states runs: 0.999 * 0.999 * 0.999
    ({"A": 0.999, "B": 0.001, "C": 0.999}, 0.999**3),
    ({"A": 1.0, "B": 0.5, "C": 1.0}, 0.5),
])
def test_probability_of_inputs_at_and_near_a_level(duties, expected):
    from trawlib.characterize.logic import Function

    assert probability(Function("A&!B&C"), duties) == pytest.approx(expected, rel=1e-12)
