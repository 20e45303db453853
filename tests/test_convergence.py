import pytest

from trawlib.characterize.convergence import allowance, compare, leakage_rows, refined_settings, study_totals
from trawlib.characterize.model import ModelError


def test_finer_settings_halve_the_step_and_tighten_reltol():
    finer = refined_settings({"step_fraction": 0.07, "step_ceiling_ns": 0.02, "settle_step_ns": 0.1, "reltol": 1e-4,
                              "chgtol": 1e-16, "method": "trap"})
    assert finer == pytest.approx({"step_fraction": 0.035, "step_ceiling_ns": 0.01, "settle_step_ns": 0.05,
                                   "reltol": 1e-5, "chgtol": 1e-17, "method": "trap"})


def test_allowance_takes_the_larger_of_share_and_floor():
    # 0.25 % of 40 fJ is 0.1 fJ; of 4 fJ it is 0.01 fJ, under the 0.05 fJ floor
    assert allowance("rise_power", 0.040) == pytest.approx(0.0001)
    assert allowance("rise_power", -0.004) == pytest.approx(0.00005)
    # 0.2 % of 1 ns is 2 ps; of 10 ps it is 0.02 ps, under the 0.05 ps floor
    assert allowance("cell_rise", 1.0) == pytest.approx(0.002)
    assert allowance("rise_transition", 0.010) == pytest.approx(0.00005)


def test_change_just_past_each_limit():
    rows = dict((row[0], row[3]) for row in compare(
        {"rise_power": 0.040 + 0.000101, "fall_power": 0.004 + 0.0000499, "cell_fall": 1.0 + 0.00201},
        {"rise_power": 0.040, "fall_power": 0.004, "cell_fall": 1.0},
    ))
    assert rows["rise_power"] > 1.0
    assert rows["fall_power"] < 1.0
    assert rows["cell_fall"] > 1.0


@pytest.mark.parametrize("swap", [False, True])
def test_change_is_the_same_either_way(swap):
    base, finer = {"cell_rise": 0.1001}, {"cell_rise": 0.1}
    if swap:
        base, finer = finer, base
    ratio = compare(base, finer)[0][3]
    assert ratio == pytest.approx(0.1 / allowance("cell_rise", finer["cell_rise"]) * 1e-3, rel=1e-6)


def test_runs_with_different_figures_are_refused():
    with pytest.raises(ValueError):
        compare({"rise_power": 0.01}, {"fall_power": 0.01})


# leakage

def leakage_run(*values, status="ok"):
    states = [{"when": when, "status": status, "reason": "the operating point did not converge",
               "power_w": value} for when, value in zip(("!A", "A"), values)]
    return {"states": states}


def test_leakage_change_just_past_half_a_percent():
    rows = leakage_rows("inv", leakage_run(37.69e-12, 78.89e-12), leakage_run(37.5e-12, 78.5e-12))
    ratios = {row[1]: row[-1] for row in rows}
    # 0.19 pW of 37.5 pW is 0.507 %, 0.39 pW of 78.5 pW is 0.497 %
    assert ratios["!A"] == pytest.approx(0.19 / 37.5 / 0.005)
    assert ratios["!A"] > 1.0
    assert ratios["A"] < 1.0


@pytest.mark.parametrize("swap", [False, True])
def test_leakage_change_either_way(swap):
    runs = [leakage_run(10.0e-12, 20.0e-12), leakage_run(10.04e-12, 20.0e-12)]
    if swap:
        runs.reverse()
    rows = leakage_rows("inv", *runs)
    assert rows[0][-1] == pytest.approx(0.04 / (0.005 * runs[1]["states"][0]["power_w"] * 1e12), rel=1e-6)
    assert rows[1][-1] == 0.0


def test_failed_leakage_state_stops_the_study():
    with pytest.raises(ModelError, match="inv leakage !A: the operating point did not converge"):
        leakage_rows("inv", leakage_run(1e-12, 2e-12, status="failed"), leakage_run(1e-12, 2e-12))


def test_leakage_runs_of_different_states_fail():
    finer = leakage_run(1e-12, 2e-12)
    finer["states"].pop()
    with pytest.raises(ValueError):
        leakage_rows("inv", leakage_run(1e-12, 2e-12), finer)


# cost of the study

def test_totals_add_every_cell():
    totals = study_totals([{"transients": 304, "cpu_seconds": 20.5, "model_loads": 1},
                           {"transients": 96, "cpu_seconds": 4.25, "model_loads": 1}])
    assert totals == {"transients": 400, "cpu_seconds": pytest.approx(24.75), "model_loads": 2}


@pytest.mark.parametrize("result", [
    {"cpu_seconds": 1.0, "model_loads": 1},
    {"transients": "many", "cpu_seconds": 1.0, "model_loads": 1},
    {"transients": 10, "cpu_seconds": -1.0, "model_loads": 1},
], ids=["missing", "garbled", "negative"])
def test_a_cell_without_its_counts_fails(result):
    with pytest.raises(ModelError, match="gave no count"):
        study_totals([{"transients": 10, "cpu_seconds": 1.0, "model_loads": 1}, result])


def test_no_cell_fails():
    with pytest.raises(ModelError):
        study_totals([])
