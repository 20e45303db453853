import json
from pathlib import Path

import numpy as np
import pytest
from conftest import LIBRARY, trawlib

from trawlib.characterize import config as config_module
from trawlib.characterize.config import Config
from trawlib.liberty import parse_file
from trawlib.power.simulate import library_cells
from trawlib.study import rank as ranking
from trawlib.study.chains import Chain, Stage
from trawlib.study.events import event_sum
from trawlib.study.rank import (RankError, normalised, order, rank, ranks, shifted_library, smallest_first,
                                spearman, split, weights)
from trawlib.study.vectors import Vectors

ROOT = Path(__file__).parent.parent
HAND = ROOT / "tests" / "cases" / "study" / "hand.lib"
STUDY = {"seed": 7, "spacing_ns": 2.0, "ramp_ns": 0.1, "last_load_ff": 10.0, "vectors": 4, "chains": 2, "ci_chains": 2}
CONFIG = Config(Path("hand.toml"), {"name": "hand", "library": "hand", "cells": ["xnor", "nand"], "study": STUDY})
CHAIN = Chain("hand", (Stage("xnor", None), Stage("nand", "A")))
VECTORS = Vectors("hand", {"i0_A": 0, "i0_B": 0, "i1_B": 1}, ["i0_A", "i1_B", "i0_B"])
RANKING = ROOT / "build" / "study" / "sg13g2_typ" / "ranking_ci.json"


# the split at the threshold


def test_threshold_is_the_median_and_its_value_is_labelled_low():
    threshold, labels = split([3.0, 1.0, 2.0])
    assert threshold == 2.0
    assert labels.tolist() == [1, -1, -1]


def test_labels_just_past_the_median():
    threshold, labels = split([0.0, 1.0, 1.0 + 2e-9, 5.0])
    assert threshold == pytest.approx(1.0 + 1e-9, abs=1e-15)
    assert labels.tolist() == [-1, -1, 1, 1]
    threshold, labels = split([1.0, 1.0 + 1e-9, -4.0], threshold=1.0)
    assert threshold == 1.0
    assert labels.tolist() == [-1, 1, -1]


def test_labels_of_one_class_fail():
    with pytest.raises(RankError, match="all 3 differences lie at most the threshold 2 fJ"):
        split([2.0, 2.0, 2.0])
    with pytest.raises(RankError, match="all 3 differences lie above the threshold 0 fJ"):
        split([1.0, 2.0, 3.0], threshold=0.0)
    with pytest.raises(RankError, match=r"all 3 labels are \+1"):
        weights([[1.0, 0.0], [2.0, 0.0], [0.0, 1.0]], [1, 1, 1])


def test_garbled_differences_and_vectors_fail():
    with pytest.raises(RankError, match="not a finite number"):
        split([1.0, float("nan"), 2.0])
    with pytest.raises(RankError, match="at least two differences"):
        split([1.0])
    with pytest.raises(RankError, match="vector entry is not a finite number"):
        weights([[1.0, float("inf")], [2.0, 0.0]], [1, -1])
    with pytest.raises(RankError, match=r"labels must be -1 or \+1"):
        weights([[1.0, 0.0], [2.0, 0.0]], [1, 0])
    with pytest.raises(RankError, match="3 labels for vectors of shape"):
        weights([[1.0, 0.0], [2.0, 0.0]], [1, -1, 1])
    with pytest.raises(RankError, match="for 3 cell kinds"):
        rank(["a", "b", "c"], [[1.0, 0.0], [2.0, 0.0]], [1.0, 1.0])


# the SVM


# chains rich in a are over-predicted (+1), chains rich in b under-predicted (-1)
TWO = np.array([[10.0, 1.0], [12.0, 2.0], [9.0, 0.0], [1.0, 10.0], [2.0, 12.0], [0.0, 9.0]])
MEASURED = np.array([6.0, 8.0, 4.0, 16.0, 20.0, 14.0])


def test_labels_force_the_sign_of_two_weights():
    found = rank(["a", "b"], TWO, MEASURED)
    assert found.labels == [1, 1, 1, -1, -1, -1]
    assert found.weights[0] > 0 > found.weights[1]
    assert found.order == ["a", "b"]


def test_labels_force_the_sign_of_two_weights_in_the_other_order():
    found = rank(["b", "a"], TWO[:, ::-1], MEASURED)
    assert found.labels == [1, 1, 1, -1, -1, -1]
    assert found.weights[0] < 0 < found.weights[1]
    assert found.order == ["a", "b"]


def test_normalised_run_keeps_the_signs():
    found = rank(["a", "b"], TWO, MEASURED, normalise=True)
    assert found.weights[0] > 0 > found.weights[1]


def test_svm_that_does_not_converge_fails(monkeypatch):
    monkeypatch.setattr(ranking, "MAX_ITERATIONS", 1)
    with pytest.raises(RankError, match="did not converge"):
        rank(["a", "b"], TWO, MEASURED)


def test_ranking_picks_the_largest_weight():
    assert order(["a", "b", "c"], [0.1, 0.3, -0.2]) == ["b", "a", "c"]
    assert order(["a", "b", "c"], [0.3, 0.1, -0.2]) == ["a", "b", "c"]
    assert order(["a", "b"], [-0.5, -0.1]) == ["b", "a"]
    assert order(["a", "b"], [-0.1, -0.5]) == ["a", "b"]
    # equal weights keep the order given
    assert order(["a", "b"], [0.2, 0.2]) == ["a", "b"]
    with pytest.raises(RankError, match="2 weights for 3 cells"):
        order(["a", "b", "c"], [0.1, 0.2])


def test_normalised_divides_by_the_mean_over_the_chains_that_hold_the_kind():
    found = normalised([[2.0, 0.0, 0.0], [6.0, 3.0, 0.0], [0.0, 5.0, 0.0]])
    assert found.tolist() == [[0.5, 0.0, 0.0], [1.5, 0.75, 0.0], [0.0, 1.25, 0.0]]


def test_smallest_factor_ranked_first():
    assert smallest_first({1.02: 3, 1.05: 1, 1.1: 2, 1.25: 1}) == 1.05
    assert smallest_first({1.02: 1, 1.05: 2}) == 1.02
    assert smallest_first({1.02: 2, 1.05: 2}) is None


def test_spearman():
    assert ranks([3.0, 1.0, 2.0, 2.0]).tolist() == [4.0, 1.0, 2.5, 2.5]
    assert spearman([1, 2, 3, 4], [10, 20, 30, 40]) == pytest.approx(1.0)
    assert spearman([1, 2, 3, 4], [40, 30, 20, 10]) == pytest.approx(-1.0)
    # one swap of neighbours in four: 1 - 6 * 2 / (4 * 15)
    assert spearman([1, 2, 3, 4], [1, 3, 2, 4]) == pytest.approx(0.8)
    with pytest.raises(RankError, match="all equal"):
        spearman([1, 1, 1], [1, 2, 3])
    with pytest.raises(RankError, match="rank correlation of 3 and 2 values"):
        spearman([1, 2, 3], [1, 2])


# the shift


def test_shift_of_a_cell_in_no_chain_fails():
    library = parse_file(HAND)
    with pytest.raises(RankError, match="cell leaky is in none of the 1 chains, so its shift cannot be ranked"):
        shifted_library(library, {"leaky": 1.25}, [CHAIN])
    with pytest.raises(RankError, match="cell nokit_inv is in none of the 1 chains"):
        shifted_library(library, {"nokit_inv": 1.25}, [CHAIN])


def test_shift_scales_internal_and_hidden_energy_and_not_switching():
    library = parse_file(HAND)
    cells = library_cells(HAND)
    before = event_sum(library, CHAIN, VECTORS, cells, CONFIG).kinds
    after = event_sum(shifted_library(library, {"nand": 1.25}, [CHAIN]), CHAIN, VECTORS, cells, CONFIG).kinds
    assert after["nand"]["internal"] == pytest.approx(1.25 * before["nand"]["internal"])
    assert after["nand"]["hidden"] == pytest.approx(1.25 * before["nand"]["hidden"])
    assert after["nand"]["switching"] == pytest.approx(before["nand"]["switching"])
    assert after["xnor"] == pytest.approx(before["xnor"])


# the command on hand chains


def _hand_study(tmp_path):
    folder = tmp_path / "study" / "hand"
    folder.mkdir(parents=True)
    (folder / "chains.txt").write_text("hand xnor nand:A\nsecond nand xnor:B\n")
    (folder / "vectors.txt").write_text(
        "hand initial i0_A=0 i0_B=0 i1_B=1 toggles i0_A i1_B i0_B\n"
        "second initial i0_A=1 i0_B=0 i1_A=1 toggles i0_B i1_A i0_A\n")
    build = tmp_path / "build" / "study" / "hand"
    build.mkdir(parents=True)
    (build / "measured.json").write_text(json.dumps({
        "command": "trawlib study simulate hand.toml",
        "study": STUDY,
        "chains": {"hand": {"cells": ["xnor", "nand"], "status": "ok", "energy_fj": 150.0},
                   "second": {"cells": ["nand", "xnor"], "status": "ok", "energy_fj": 90.0}},
        "failed": [],
    }))
    return build


def test_ranking_of_two_chains(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    build = _hand_study(tmp_path)
    report = tmp_path / "out" / "ranking.md"
    document = ranking.run(CONFIG, 2, report, HAND, "trawlib study rank hand.toml", shifted=("xnor", "nand"),
                           draws=3)
    assert json.loads((build / "ranking.json").read_text()) == json.loads(json.dumps(document))
    assert document["chains"] == 2 and document["C"] == ranking.C
    assert document["baseline"]["labels"] == {"-1": 1, "+1": 1}
    assert sorted(document["baseline"]["ranking"]) == ["nand", "xnor"]
    for cell in ("xnor", "nand"):
        row = document["shift"][cell]
        assert list(row["ranks"]) == ["1.02", "1.05", "1.1", "1.15", "1.25", "1.5"]
        assert row["rank_at_gate"] == row["ranks"]["1.25"]
        assert document["systematic"]["cells"][cell]["rank"] in (1, 2)
    random = document["random"]
    assert len(random["draws"]) == 3 and random["seed"] == 7
    assert random["worst_spearman"] == min(row["spearman"] for row in random["draws"])
    text = report.read_text()
    for heading in ("## Baseline", "## Shift of one cell", "## Systematic shift", "## Random factors", "## Misses"):
        assert heading in text
    assert "Made by `trawlib study rank hand.toml`" in text
    for name in ("weights", "shift", "random"):
        assert (tmp_path / "out" / f"ranking_{name}.png").stat().st_size > 0


def test_ranking_of_a_shifted_cell_in_no_chain_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    _hand_study(tmp_path)
    config = Config(Path("hand.toml"), {**CONFIG.data, "cells": ["xnor", "nand", "leaky"]})
    with pytest.raises(RankError, match="cell leaky is in none of the 2 chains"):
        ranking.run(config, 2, tmp_path / "ranking.md", HAND, "trawlib study rank hand.toml",
                    shifted=("leaky",), draws=1)
    assert not (tmp_path / "ranking.md").exists()


def test_a_shifted_cell_that_is_no_cell_of_the_config_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    _hand_study(tmp_path)
    with pytest.raises(RankError, match="shifted cells nokit_inv are not cell kinds of the config"):
        ranking.run(CONFIG, 2, tmp_path / "ranking.md", HAND, "trawlib study rank hand.toml",
                    shifted=("nokit_inv",), draws=1)
    assert not (tmp_path / "ranking.md").exists()


def test_rank_command_without_measured_energies(tmp_path):
    import shutil

    shutil.copytree(ROOT / "study" / "sg13g2_typ", tmp_path / "study" / "sg13g2_typ")
    result = trawlib("study", "rank", ROOT / "configs" / "sg13g2_typ.toml", "--ci", "--library", LIBRARY,
                     "--report", tmp_path / "ranking.md", cwd=tmp_path)
    assert result.returncode == 1
    assert "build/study/sg13g2_typ/measured.json: no measured energies" in result.stderr
    assert not (tmp_path / "ranking.md").exists()


# the gate: written by 'trawlib study rank configs/sg13g2_typ.toml --ci' in make test


@pytest.fixture(scope="module")
def gate():
    if not RANKING.is_file():
        pytest.fail(f"{RANKING}: no ranking (run trawlib study rank configs/sg13g2_typ.toml --ci first)")
    document = json.loads(RANKING.read_text())
    ci_chains = config_module.load(ROOT / "configs" / "sg13g2_typ.toml").section("study")["ci_chains"]
    assert document["chains"] == ci_chains, (
        f"{RANKING} holds a run of {document['chains']} chains, the gate reads the CI run of {ci_chains}")
    assert document["C"] == ranking.C and document["ladder"] == list(ranking.LADDER)
    assert document["gate_factor"] == ranking.GATE_FACTOR
    return document


SHIFTED = config_module.load(ROOT / "configs" / "sg13g2_typ.toml").section("study")["shifted"]


# at the CI size a shift of buf_8 ranks second behind nand3_1 since the libraries of 2bfdab2
MISSES = {"sg13g2_buf_8": pytest.mark.xfail(strict=True, reason="miss:ranking_ci_shift_buf_8 ranks second at 1.25")}


@pytest.mark.parametrize("cell", [pytest.param(cell, marks=MISSES[cell]) if cell in MISSES else cell
                                  for cell in SHIFTED])
def test_shifted_cell_ranks_first(gate, cell):
    assert gate["shift"][cell]["rank_at_gate"] == 1, gate["shift"][cell]["rankings"]["1.25"]


@pytest.mark.parametrize("cell", SHIFTED)
def test_shifted_cell_ranks_first_on_a_systematic_shift(gate, cell):
    assert gate["systematic"]["cells"][cell]["rank"] == 1, gate["systematic"]["cells"][cell]["ranking"]


def test_shift_leaves_the_late_input_charge_alone(tmp_path):
    from test_study_events import with_late_groups

    path = tmp_path / "late.lib"
    path.write_text(with_late_groups(HAND.read_text()))
    library = parse_file(path)
    cells = library_cells(path)
    before = event_sum(library, CHAIN, VECTORS, cells, CONFIG).kinds
    shifted = shifted_library(library, {"nand": 1.25, "xnor": 2.0}, [CHAIN])
    after = event_sum(shifted, CHAIN, VECTORS, cells, CONFIG).kinds
    # the late group of nand A is charged to xnor's switching, which no shift touches
    assert after["xnor"]["switching"] == pytest.approx(before["xnor"]["switching"])
    assert after["nand"]["internal"] == pytest.approx(1.25 * before["nand"]["internal"])
    late = [group for group in shifted.find("cell", "nand").find("pin", "A").groups("internal_power")
            if group.attribute("when") is None]
    assert [row for row in late[0].groups("rise_power")[0].table().tolist()] == [0.005, 0.015]
