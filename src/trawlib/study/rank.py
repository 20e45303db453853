import copy
import json
import shlex
import sys
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from trawlib.characterize.logic import Function, input_group_kind
from trawlib.liberty import parse_file, unquote
from trawlib.liberty.edit import EditError, scale
from trawlib.reporting import new_figure, provenance, save_figure, write_report

# soft margin in 1/fJ², as the vectors are in fJ; the report adds a tenth and ten times it
C = 0.001
# libsvm's iteration limit; an SVM that does not converge within it fails the run
MAX_ITERATIONS = 1_000_000
RANDOM_STATE = 0
GROUP = "internal_power"
LADDER = (1.02, 1.05, 1.1, 1.15, 1.25, 1.5)
GATE_FACTOR = 1.25
SYSTEMATIC = 1.10
DRAWS = 20
SIGMA = 0.2


class RankError(ValueError):
    pass


def split(differences, threshold=None):
    """The threshold (the median unless given) and the labels: -1 where y is at most the threshold, +1 above."""
    y = np.asarray(differences, dtype=float)
    if y.ndim != 1 or len(y) < 2:
        raise RankError(f"the split needs at least two differences, not {y.size}")
    if not np.all(np.isfinite(y)):
        raise RankError("a difference is not a finite number")
    threshold = float(np.median(y)) if threshold is None else float(threshold)
    labels = np.where(y <= threshold, -1, 1)
    if len(set(labels.tolist())) < 2:
        side = "at most" if labels[0] < 0 else "above"
        raise RankError(f"all {len(y)} differences lie {side} the threshold {threshold:g} fJ, "
                        "so the labels hold one class and no SVM can separate them")
    return threshold, labels


def weights(vectors, labels, c=C):
    """The weights of a linear SVM on the vectors as they are, neither centred nor scaled."""
    from sklearn.exceptions import ConvergenceWarning
    from sklearn.svm import SVC

    vectors = np.asarray(vectors, dtype=float)
    labels = np.asarray(labels)
    if vectors.ndim != 2 or len(vectors) != len(labels):
        raise RankError(f"{len(labels)} labels for vectors of shape {vectors.shape}")
    if not np.all(np.isfinite(vectors)):
        raise RankError("a vector entry is not a finite number")
    if not set(labels.tolist()) <= {-1, 1}:
        raise RankError(f"labels must be -1 or +1, found {sorted(set(labels.tolist()))}")
    if len(set(labels.tolist())) < 2:
        raise RankError(f"all {len(labels)} labels are {int(labels[0]):+d}, so no SVM can separate two classes")

    # fit; a convergence warning fails
    machine = SVC(kernel="linear", C=c, random_state=RANDOM_STATE, max_iter=MAX_ITERATIONS)
    with warnings.catch_warnings():
        warnings.simplefilter("error", ConvergenceWarning)
        try:
            machine.fit(vectors, labels)
        except ConvergenceWarning as warning:
            raise RankError(f"the SVM at C = {c:g} did not converge: {warning}") from None
    # coef_ is that of the class listed second in classes_, which is +1
    return machine.coef_[0].copy()


def order(cells, values):
    """Cells by value, the largest first; equal values keep the order given."""
    if len(cells) != len(values):
        raise RankError(f"{len(values)} weights for {len(cells)} cells")
    places = sorted(range(len(cells)), key=lambda index: -values[index])
    return [cells[index] for index in places]


def normalised(vectors):
    """Each kind's column divided by its mean energy over the chains that hold it."""
    vectors = np.asarray(vectors, dtype=float)
    means = []
    for column in vectors.T:
        held = column[column != 0]
        means.append(held.mean() if len(held) else 1.0)
    return vectors / np.array(means)


def ranks(values):
    """Rank of each value from 1 for the smallest, ties sharing their mean rank."""
    values = np.asarray(values, dtype=float)
    places = np.argsort(values, kind="stable")
    found = np.empty(len(values))
    start = 0
    while start < len(values):
        end = start
        while end + 1 < len(values) and values[places[end + 1]] == values[places[start]]:
            end += 1
        found[places[start:end + 1]] = (start + end) / 2 + 1
        start = end + 1
    return found


def spearman(first, second):
    """Spearman's rank correlation, the Pearson correlation of the ranks."""
    if len(first) != len(second) or len(first) < 2:
        raise RankError(f"rank correlation of {len(first)} and {len(second)} values")
    left, right = ranks(first), ranks(second)
    left, right = left - left.mean(), right - right.mean()
    spread = np.sqrt((left * left).sum() * (right * right).sum())
    if spread == 0:
        raise RankError("rank correlation of values that are all equal")
    return float((left * right).sum() / spread)


@dataclass
class Ranking:
    cells: list
    weights: list
    threshold: float
    labels: list

    @property
    def order(self):
        return order(self.cells, self.weights)

    def rank(self, cell):
        return self.order.index(cell) + 1

    def row(self):
        return {
            "threshold_fj": self.threshold,
            "labels": {"-1": self.labels.count(-1), "+1": self.labels.count(1)},
            "weights": dict(zip(self.cells, self.weights)),
            "ranking": self.order,
        }


def rank(cells, vectors, measured, threshold=None, c=C, normalise=False):
    """The ranking of the kinds from the chains' vectors in fJ and their measured energies in fJ.

    The prediction of a chain is the sum of its vector, as the event sum's entries add up to it.
    The method is that of Design-Silicon Timing Correlation: A Data Mining Perspective, sections 4
    and 5, with chain energy in place of path delay.
    """
    vectors = np.asarray(vectors, dtype=float)
    if vectors.ndim != 2 or vectors.shape[1] != len(cells):
        raise RankError(f"vectors of shape {vectors.shape} for {len(cells)} cell kinds")
    differences = vectors.sum(axis=1) - np.asarray(measured, dtype=float)
    threshold, labels = split(differences, threshold)
    found = weights(normalised(vectors) if normalise else vectors, labels, c)
    return Ranking(list(cells), [float(value) for value in found], threshold, labels.tolist())


def _late_groups(cell):
    """The late input charge of each input pin, its groups that input_group_kind names late."""
    pins = cell.groups("pin")
    inputs = [unquote(pin.args[0]) for pin in pins if unquote(pin.attribute("direction") or "") == "input"]
    functions = [unquote(pin.attribute("function")) for pin in pins if pin.attribute("function") is not None]
    if len(functions) != 1:
        raise RankError(f"cell {unquote(cell.args[0])}: {len(functions)} output functions, the shift needs one")
    function = Function(functions[0])
    groups = []
    for pin in pins:
        name = unquote(pin.args[0])
        if name not in inputs:
            continue
        for group in pin.groups(GROUP):
            when = group.attribute("when")
            if input_group_kind(None if when is None else unquote(when), function, inputs, name) == "late":
                groups.append(group)
    return groups


def shifted_library(library, factors, chains):
    """A copy of the library with each named cell's internal_power tables times its factor.

    The late input charge of each input keeps its value: the event sum charges it to the net's driver
    with the switching energy, which the shift leaves alone. A cell in none of the chains cannot move a
    ranking, and asking for its shift is an error.
    """
    for cell in factors:
        holding = [chain for chain in chains if any(stage.cell == cell for stage in chain.stages)]
        if not holding:
            raise RankError(f"cell {cell} is in none of the {len(chains)} chains, so its shift cannot be ranked")
    result = library
    for factor in sorted(set(factors.values())):
        named = [cell for cell, value in factors.items() if value == factor]
        result = scale(result, named, GROUP, factor)

    # the late groups as they were
    for name in factors:
        for kept, scaled in zip(_late_groups(library.find("cell", name)), _late_groups(result.find("cell", name))):
            scaled.children = copy.deepcopy(kept.children)
    return result


class Study:
    """The chains, their vectors and measured energies, and the event sum with a given library."""

    def __init__(self, config, count, library_path):
        from trawlib.power.simulate import library_cells

        from .chains import read_chains
        from .report import read_measured
        from .vectors import read_vectors

        # library and chains
        self.config = config
        study = config.section("study")
        self.library_path = Path(library_path)
        if not self.library_path.is_file():
            raise RankError(f"{self.library_path}: no library")
        self.pins = library_cells(self.library_path)
        chains = read_chains(config.study_dir() / "chains.txt", self.pins)
        if count < 1 or count > len(chains):
            raise RankError(f"{count} chains asked for, the list holds {len(chains)}")
        self.listed = len(chains)
        self.chains = chains[:count]

        # vectors and measured energies
        self.vectors = read_vectors(config.study_dir() / "vectors.txt", self.chains, self.pins, study["vectors"])
        energies, self.measured_by = read_measured(config.study_build_dir() / "measured.json", self.chains, study)
        self.measured = np.array([energies[chain.name] for chain in self.chains])
        self.cells = list(config.cells)
        self.library = parse_file(self.library_path)

    def predict(self, library):
        from .events import EventLibrary, event_sum

        events = EventLibrary(library)
        return np.array([event_sum(events, chain, self.vectors[chain.name], self.pins, self.config).vector(self.cells)
                         for chain in self.chains])

    def rank(self, factors):
        return rank(self.cells, self.predict(shifted_library(self.library, factors, self.chains)), self.measured)


def smallest_first(ranks_by_factor):
    """The smallest factor at which the cell ranks first, None where it never does."""
    first = [factor for factor, place in ranks_by_factor.items() if place == 1]
    return min(first) if first else None


def _key(factor):
    return f"{factor:g}"


def experiment(study, shifted, ladder=LADDER, draws=DRAWS):
    """Every figure of the ranking study as one JSON-ready document."""
    unknown = [cell for cell in shifted if cell not in study.cells]
    if unknown:
        raise RankError(f"shifted cells {', '.join(unknown)} are not cell kinds of the config")
    if GATE_FACTOR not in ladder:
        raise RankError(f"the ladder {list(ladder)} lacks the gate's factor {GATE_FACTOR:g}")

    # baseline rankings
    vectors = study.predict(study.library)
    baseline = rank(study.cells, vectors, study.measured)
    document = {
        "cells": study.cells,
        "chains": len(study.chains),
        "C": C,
        "threshold": "median of y",
        "group": GROUP,
        "baseline": baseline.row(),
        "baseline_normalised": rank(study.cells, vectors, study.measured, normalise=True).row(),
        "baseline_at_C": {_key(value): rank(study.cells, vectors, study.measured, c=value).order
                          for value in (C / 10, C * 10)},
        "mean_energy_fj": {cell: float(column[column != 0].mean()) if np.any(column) else 0.0
                           for cell, column in zip(study.cells, vectors.T)},
        "ladder": list(ladder),
        "gate_factor": GATE_FACTOR,
        "shift": {},
        "systematic": {"every_cell": SYSTEMATIC, "further": GATE_FACTOR, "cells": {}},
    }

    # shift of one cell
    for cell in shifted:
        row = {}
        for factor in ladder:
            vectors = study.predict(shifted_library(study.library, {cell: factor}, study.chains))
            found = rank(study.cells, vectors, study.measured)
            row[_key(factor)] = {"rank": found.rank(cell), "ranking": found.order, "weights": found.weights}
            if factor == GATE_FACTOR:
                row["normalised_at_gate"] = rank(study.cells, vectors, study.measured, normalise=True).rank(cell)
        document["shift"][cell] = {
            "ranks": {_key(factor): row[_key(factor)]["rank"] for factor in ladder},
            "rank_at_gate": row[_key(GATE_FACTOR)]["rank"],
            "normalised_rank_at_gate": row["normalised_at_gate"],
            "smallest_first": smallest_first({factor: row[_key(factor)]["rank"] for factor in ladder}),
            "rankings": {_key(factor): row[_key(factor)]["ranking"] for factor in ladder},
            "weights": {_key(factor): row[_key(factor)]["weights"] for factor in ladder},
        }

    # systematic shift plus one cell
    systematic = scale(study.library, study.cells, GROUP, SYSTEMATIC)
    for cell in shifted:
        library = shifted_library(systematic, {cell: GATE_FACTOR}, study.chains)
        found = rank(study.cells, study.predict(library), study.measured)
        document["systematic"]["cells"][cell] = {"rank": found.rank(cell), "ranking": found.order,
                                                 "weights": found.weights}

    # random factors
    seed = int(study.config.section("study")["seed"])
    generator = np.random.default_rng(seed)
    rows = []
    for draw in range(draws):
        drawn = generator.normal(1.0, SIGMA, len(study.cells))
        if np.any(drawn <= 0):
            raise RankError(f"draw {draw + 1} gave a factor of {drawn.min():g}, which is not a scale")
        factors = dict(zip(study.cells, (float(value) for value in drawn)))
        found = study.rank(factors)
        rows.append({"factors": factors, "weights": dict(zip(study.cells, found.weights)), "ranking": found.order,
                     "true_ranking": order(study.cells, list(drawn)),
                     "spearman": spearman(found.weights, list(drawn))})
    correlations = [row["spearman"] for row in rows]
    document["random"] = {
        "seed": seed, "mean": 1.0, "sigma": SIGMA, "draws": rows,
        "median_spearman": float(np.median(correlations)), "worst_spearman": min(correlations),
    }
    return document


def misses(document):
    """Shifted cells that do not rank first at the gate's factor, alone or on top of the systematic shift."""
    found = []
    for cell, row in document["shift"].items():
        if row["rank_at_gate"] != 1:
            found.append(f"shift {cell} ranks {row['rank_at_gate']} at {_key(document['gate_factor'])}")
    for cell, row in document["systematic"]["cells"].items():
        if row["rank"] != 1:
            found.append(f"systematic shift {cell} ranks {row['rank']}")
    return found


def _weight(value):
    return f"{value:+.4g}"


def report_text(command, document, study, images):
    short = study.config.short_name
    count, listed = document["chains"], study.listed
    baseline, normal = document["baseline"], document["baseline_normalised"]
    labels = baseline["labels"]
    lines = [
        f"# Importance ranking of the cell kinds by energy, {study.config.name}",
        "",
        provenance(command),
        "",
        f"The first {count} chains of the committed list of {listed}"
        + (f" (the other {listed - count} were not part of this run)" if listed > count else "")
        + f". Each chain is a vector of the event sum's energy of each of the {len(document['cells'])} cell kinds "
        f"over its vectors, from {study.library_path}. The measured energies are ngspice's, made by "
        f"`{study.measured_by}`. For each chain y is the predicted minus the measured energy. The threshold is "
        "the median of y, chains with y at most the threshold are labelled -1 and the others +1. A linear SVM "
        f"(scikit-learn SVC with a linear kernel, C = {C:g} per fJ squared) separates the labels on the vectors "
        "in fJ, neither centred nor scaled, and the kinds are ranked by their weights, the largest first. The "
        "method is that of Design-Silicon Timing Correlation: A Data Mining Perspective, sections 4 and 5, "
        "with chain energy in place of path delay.",
        "",
        "## Baseline",
        "",
        f"The threshold is {baseline['threshold_fj']:.3f} fJ, with {labels['-1']} chains labelled -1 and "
        f"{labels['+1']} labelled +1. The normalised run divides each kind's entries by its mean energy over the "
        "chains that hold it.",
        "",
        "| rank | cell | weight (1/fJ) | normalised run | weight | mean energy fJ |",
        "|---|---|---|---|---|---|",
    ]
    for place, (cell, other) in enumerate(zip(baseline["ranking"], normal["ranking"]), 1):
        lines.append(f"| {place} | {short(cell)} | {_weight(baseline['weights'][cell])} | {short(other)} | "
                     f"{_weight(normal['weights'][other])} | {document['mean_energy_fj'][other]:.2f} |")
    others = document["baseline_at_C"]
    lines += [
        "",
        "At C = " + " and at C = ".join(f"{key} the ranking is {', '.join(short(cell) for cell in value)}"
                                        for key, value in others.items()) + ".",
        "",
        f"![baseline weights]({images['weights']})",
        "",
        "## Shift of one cell",
        "",
        f"For each cell a copy of the library has that cell's `rise_power` and `fall_power` tables "
        f"(its {GROUP} groups on the output and the input pins) multiplied by a factor with "
        "trawlib.liberty.edit.scale, the operation of `trawlib scale`. The event sum is run again with the copy, "
        "the measured energies stay, and the ranking is made again with the threshold at the new median. The "
        "switching energy of the nets is not in those tables and does not change. The shifted cell should rank "
        f"first at {_key(document['gate_factor'])}.",
        "",
        "| cell | " + " | ".join(_key(factor) for factor in document["ladder"])
        + " | smallest factor ranked first | normalised run at " + _key(document["gate_factor"]) + " |",
        "|---|" + "---|" * len(document["ladder"]) + "---|---|",
    ]
    for cell, row in document["shift"].items():
        smallest = _key(row["smallest_first"]) if row["smallest_first"] is not None else "none"
        places = " | ".join(str(row["ranks"][_key(factor)]) for factor in document["ladder"])
        lines.append(f"| {short(cell)} | {places} | {smallest} | {row['normalised_rank_at_gate']} |")
    lines += [
        "",
        f"![rank of each shifted cell against the factor]({images['shift']})",
        "",
        "## Systematic shift",
        "",
        f"As in section 5.4 of the paper, every cell's tables are multiplied by {_key(SYSTEMATIC)} and one cell's "
        f"by a further {_key(document['gate_factor'])}. In the paper the shift is in the silicon, here it is in "
        "the library copy, so the internal and hidden energy of every chain's prediction is "
        f"{(SYSTEMATIC - 1) * 100:.0f} % higher before the one cell's further shift.",
        "",
        "| cell | rank | ranking |",
        "|---|---|---|",
    ]
    for cell, row in document["systematic"]["cells"].items():
        lines.append(f"| {short(cell)} | {row['rank']} | {', '.join(short(name) for name in row['ranking'])} |")
    random = document["random"]
    lines += [
        "",
        "## Random factors",
        "",
        f"As in section 5.3 of the paper, each of the {len(document['cells'])} cells gets a factor drawn from "
        f"N(1, {random['sigma']:g}) with numpy's default generator seeded by {random['seed']}, all cells of a draw "
        f"in one copy of the library. Over {len(random['draws'])} draws the Spearman correlation between the "
        f"weights and the factors has a median of {random['median_spearman']:.3f} and is "
        f"{random['worst_spearman']:.3f} at worst. It is a reported figure, not a gate.",
        "",
        "| draw | Spearman | largest factor | ranked first |",
        "|---|---|---|---|",
    ]
    for index, row in enumerate(random["draws"], 1):
        lines.append(f"| {index} | {row['spearman']:.3f} | {short(row['true_ranking'][0])} "
                     f"({row['factors'][row['true_ranking'][0]]:.3f}) | {short(row['ranking'][0])} |")
    lines += ["", f"![weight against factor]({images['random']})"]
    found = misses(document)
    lines += ["", "## Misses", ""]
    lines.append("None of the shifted cells misses." if not found else
                 "These shifted cells do not rank first: " + ", ".join(found) + ".")
    return "\n".join(lines) + "\n"


def draw_weights(document, path, short):
    figure = new_figure((9, 4))
    for index, (key, title) in enumerate((("baseline", "vectors in fJ"),
                                          ("baseline_normalised", "normalised by mean energy"))):
        axes = figure.add_subplot(1, 2, index + 1)
        row = document[key]
        cells = row["ranking"]
        axes.bar(range(len(cells)), [row["weights"][cell] for cell in cells], color="tab:blue")
        axes.set_xticks(range(len(cells)), [short(cell) for cell in cells], rotation=45, ha="right")
        axes.axhline(0, color="black", linewidth=0.8)
        axes.set_ylabel("SVM weight")
        axes.set_title(f"{title}, {document['chains']} chains")
    save_figure(figure, path)


def draw_shift(document, path, short):
    figure = new_figure((6, 4.5))
    axes = figure.add_subplot()
    ladder = document["ladder"]
    for cell, row in document["shift"].items():
        axes.plot(ladder, [row["ranks"][_key(factor)] for factor in ladder], marker="o", label=short(cell))
    axes.set_xlabel("factor on the cell's internal_power tables")
    axes.set_ylabel("rank of the shifted cell")
    axes.set_yticks(range(1, len(document["cells"]) + 1))
    axes.invert_yaxis()
    axes.set_title(f"shift of one cell, {document['chains']} chains")
    axes.legend(fontsize=8)
    save_figure(figure, path)


def draw_random(document, path, short):
    figure = new_figure((6, 4.5))
    axes = figure.add_subplot()
    draws = document["random"]["draws"]
    for cell in document["cells"]:
        factors, values = [], []
        for row in draws:
            weights_of = list(row["weights"].values())
            low, high = min(weights_of), max(weights_of)
            factors.append(row["factors"][cell])
            values.append((row["weights"][cell] - low) / (high - low) if high > low else 0.0)
        axes.scatter(factors, values, s=14, label=short(cell))
    axes.set_xlabel("factor drawn for the cell")
    axes.set_ylabel("SVM weight, each draw scaled to 0 .. 1")
    axes.set_title(f"{len(draws)} random draws, {document['chains']} chains")
    axes.legend(fontsize=8)
    save_figure(figure, path)


def _write_json(path, document):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(json.dumps(document, indent=1) + "\n")
    temporary.replace(path)


def run(config, count, report_path, library_path, command, shifted=None, draws=DRAWS, json_name="ranking.json"):
    study = Study(config, count, library_path)
    if shifted is None:
        shifted = config.section("study")["shifted"]
    document = experiment(study, shifted, LADDER, draws)
    document = {"comment": f"Written by '{command}'.", "command": command, "library": str(library_path),
                "measured_by": study.measured_by, **document}
    _write_json(config.study_build_dir() / json_name, document)
    report_path = Path(report_path)
    images = {name: f"{report_path.stem}_{name}.png" for name in ("weights", "shift", "random")}
    draw_weights(document, report_path.with_name(images["weights"]), config.short_name)
    draw_shift(document, report_path.with_name(images["shift"]), config.short_name)
    draw_random(document, report_path.with_name(images["random"]), config.short_name)
    write_report(report_path, report_text(command, document, study, images))
    return document


def command_rank(args):
    from trawlib.characterize import config as config_module

    from .chains import ChainError
    from .events import EventError
    from .report import ReportError
    from .vectors import VectorError

    config = config_module.load(args.config)
    study = config.section("study")
    count = study["ci_chains"] if args.ci else study["chains"]
    report = Path(args.report) if args.report else Path("reports") / config.name / "ranking.md"
    library = Path(args.library) if args.library else config.library_path()
    command = " ".join(shlex.quote(word) for word in ["trawlib", *args.argv])
    # the CI run keeps a file of its own, which the gate tests read
    json_name = "ranking_ci.json" if args.ci else "ranking.json"
    try:
        document = run(config, count, report, library, command, json_name=json_name)
    except (RankError, ReportError, EditError, ChainError, EventError, VectorError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # console summary
    baseline = document["baseline"]
    print(f"baseline on {document['chains']} chains: "
          + ", ".join(f"{config.short_name(cell)} {baseline['weights'][cell]:+.4g}" for cell in baseline["ranking"]))
    for cell, row in document["shift"].items():
        smallest = _key(row["smallest_first"]) if row["smallest_first"] is not None else "none"
        print(f"shift {cell}: rank {row['rank_at_gate']} at {_key(GATE_FACTOR)}, first from {smallest}, "
              f"systematic rank {document['systematic']['cells'][cell]['rank']}")
    random = document["random"]
    print(f"random draws: Spearman median {random['median_spearman']:.3f}, worst {random['worst_spearman']:.3f}")
    for text in misses(document):
        print(f"miss: {text}")
    print(f"wrote {report} with its plots and {config.study_build_dir() / json_name}")
    return 0


def add_parser(commands):
    parser = commands.add_parser("rank", help="importance ranking of the cell kinds by a linear SVM, "
                                 "with the shift experiment")
    parser.add_argument("config")
    parser.add_argument("--library", help="Liberty library (default the config's built library)")
    parser.add_argument("--ci", action="store_true", help="the first [study] ci_chains chains")
    parser.add_argument("--report", help="markdown report (default reports/CONFIG/ranking.md)")
    parser.set_defaults(run=command_rank)
