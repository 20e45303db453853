import json
import math
import shlex
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from trawlib.checks.sta_power import StaPowerError
from trawlib.reporting import new_figure, provenance, save_figure, write_report

from .events import PARTS


class ReportError(ValueError):
    pass


@dataclass
class Row:
    chain: str
    cells: list
    measured: float
    predicted: float
    sta: float

    @property
    def predicted_pct(self):
        return relative_error(self.predicted, self.measured)

    @property
    def sta_pct(self):
        return relative_error(self.sta, self.measured)


def relative_error(value, measured):
    """(value - measured) / |measured| in %; a measured zero cannot be a reference."""
    if measured == 0:
        raise ReportError("a measured energy of zero cannot be a reference")
    return (value - measured) / abs(measured) * 100


def summary(errors):
    """Median of the absolute errors, and the chain with the greatest absolute error and its error."""
    if not errors:
        raise ReportError("no chains to summarise")
    worst = max(errors, key=lambda name: abs(errors[name]))
    return statistics.median(abs(value) for value in errors.values()), worst, errors[worst]


# settings the measurement must share
_SAME = ("vectors", "spacing_ns", "ramp_ns", "last_load_ff")


def read_measured(path, chains, study):
    """ngspice's energy in fJ of each chain and the command that measured them; a chain missing or failed is an error."""
    # the measured file
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no measured energies (run trawlib study simulate first)")
    try:
        document = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON: {error}") from None
    entries = document.get("chains") if isinstance(document, dict) else None
    if not isinstance(entries, dict):
        raise ReportError(f"{path}: no 'chains' object")

    # same settings as the config
    settings = document.get("study")
    if not isinstance(settings, dict):
        raise ReportError(f"{path}: no 'study' settings")
    different = [key for key in _SAME if settings.get(key) != study[key]]
    if different:
        raise ReportError(f"{path}: measured with other settings of {', '.join(different)} than the config's")

    # energy of each chain
    reasons = {}
    for item in document.get("failed") or []:
        if isinstance(item, dict) and "chain" in item:
            reasons[item["chain"]] = item.get("reason", "no reason given")
    missing, failed, energies = [], [], {}
    for chain in chains:
        entry = entries.get(chain.name)
        if entry is None:
            if chain.name in reasons:
                failed.append(f"{chain.name} ({reasons[chain.name]})")
            else:
                missing.append(chain.name)
            continue
        value = entry.get("energy_fj") if isinstance(entry, dict) else None
        status = entry.get("status") if isinstance(entry, dict) else None
        if status != "ok" or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            failed.append(f"{chain.name} (status {status}, energy_fj {value!r})")
            continue
        cells = [stage.cell for stage in chain.stages]
        if entry.get("cells") != cells:
            failed.append(f"{chain.name} (measured on cells {entry.get('cells')}, the list has {cells})")
            continue
        energies[chain.name] = float(value)

    # missing and failed chains
    problems = []
    if missing:
        problems.append(f"chains not in {path}: {', '.join(missing)}")
    if failed:
        problems.append(f"chains without a measured energy: {', '.join(failed)}")
    if problems:
        raise ReportError("; ".join(problems))
    return energies, str(document.get("command") or "a command it does not name")


def _fj(value):
    return f"{value:.2f}"


def _pct(value):
    return f"{value:+.2f}"


def report_text(command, config, library_path, rows, image, count, listed, measured_by, leakage=False):
    study = config.section("study")
    slew = 0.6 * float(study["ramp_ns"])
    lines = [
        f"# Chain energies against ngspice, {config.name}",
        "",
        provenance(command),
        "",
        f"The first {count} chains of the committed chain list of {listed}, each over its {study['vectors']} vectors at "
        f"{float(study['spacing_ns']):g} ns spacing, so a sequence of {study['vectors'] * float(study['spacing_ns']):g} ns. "
        "The measured energy is ngspice's integral of the power supplies' current over the sequence times the "
        f"supply voltage, made by `{measured_by}`. "
        "The energy that the ideal sources deliver into input pins is not part of it."
        + (f" The other {listed - count} chains were not part of this report." if listed > count else ""),
        "",
        f"The event sum takes the tables of {library_path} event by event, at slews from its own propagation "
        f"(primary inputs {slew:g} ns from 20 % to 80 %) and the load of each net "
        f"({float(study['last_load_ff']):g} fF on the last output). It adds C times the supply voltage squared for "
        "each rising net that a cell drives. " + (
            "Leakage is 0 in it because the library has no leakage yet." if not leakage else
            "Its leakage is the library's leakage of each state over the time the state holds."),
        "",
        f"OpenSTA 3.1.0 ran `report_power` on each chain's Verilog with `read_vcd` of a VCD written from trawlib's "
        f"zero-delay simulation of the same vectors, `set_input_transition {slew:g}` and "
        f"`set_load` of {float(study['last_load_ff']):g} fF on the output. Its design total times the sequence "
        "length is its energy.",
        "",
        "Errors are (predicted - measured) / measured. The median and the worst are of their absolute values.",
        "",
        "| method | median error % | worst error % | worst chain |",
        "|---|---|---|---|",
    ]

    # summary of each method
    for label, errors in (
        ("event sum", {row.chain: row.predicted_pct for row in rows}),
        ("OpenSTA", {row.chain: row.sta_pct for row in rows}),
    ):
        median, worst, value = summary(errors)
        lines.append(f"| {label} | {median:.2f} | {_pct(value)} | {worst} |")

    # plot and chain table
    lines += [
        "",
        f"![event sum and OpenSTA against ngspice]({image})",
        "",
        "| chain | cells | measured fJ | event sum fJ | error % | OpenSTA fJ | error % |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| {row.chain} | {' '.join(config.short_name(cell) for cell in row.cells)} | "
                     f"{_fj(row.measured)} | {_fj(row.predicted)} | {_pct(row.predicted_pct)} | "
                     f"{_fj(row.sta)} | {_pct(row.sta_pct)} |")
    return "\n".join(lines) + "\n"


def draw_scatter(rows, path):
    figure = new_figure((6, 6))
    axes = figure.add_subplot()
    measured = [row.measured for row in rows]
    axes.scatter(measured, [row.predicted for row in rows], s=14, color="tab:blue", label="event sum")
    axes.scatter(measured, [row.sta for row in rows], s=14, marker="x", color="tab:red", label="OpenSTA")
    every = measured + [row.predicted for row in rows] + [row.sta for row in rows]
    low, high = min(every), max(every)
    axes.plot([low, high], [low, high], color="black", linewidth=0.8, label="1:1")
    axes.set_xlabel("ngspice energy over the sequence, fJ")
    axes.set_ylabel("predicted energy, fJ")
    axes.set_title(f"{len(rows)} chains")
    axes.legend()
    save_figure(figure, path)


def _write_json(path, document):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(json.dumps(document, indent=1) + "\n")
    temporary.replace(path)


def run(config, count, report_path, library_path, command):
    from trawlib.power.simulate import library_cells

    from .chains import read_chains
    from .events import EventLibrary, event_sum
    from .opensta import sta_energy
    from .vectors import read_vectors

    # chains, vectors and measured energies
    study = config.section("study")
    library_path = Path(library_path)
    if not library_path.is_file():
        raise ReportError(f"{library_path}: no library")
    cells = library_cells(library_path)
    chains = read_chains(config.study_dir() / "chains.txt", cells)
    if count < 1 or count > len(chains):
        raise ReportError(f"--chains {count}: the list holds {len(chains)} chains")
    listed = len(chains)
    chains = chains[:count]
    vectors = read_vectors(config.study_dir() / "vectors.txt", chains, cells, study["vectors"])
    folder = config.study_build_dir()
    measured, measured_by = read_measured(folder / "measured.json", chains, study)

    # predictions of each chain
    library = EventLibrary(library_path)
    rows, kinds, events = [], {}, {}
    leakage = False
    for chain in chains:
        prediction = event_sum(library, chain, vectors[chain.name], cells, config)
        sta = sta_energy(library_path, chain, vectors[chain.name], cells, config, folder / "sta")
        rows.append(Row(chain.name, [stage.cell for stage in chain.stages], measured[chain.name],
                        prediction.energy_fj, sta.energy_fj))
        kinds[chain.name] = {
            "measured_fj": measured[chain.name],
            "event_sum_fj": prediction.energy_fj,
            "opensta_fj": sta.energy_fj,
            "vector_fj": prediction.vector(config.cells),
            "parts_fj": {cell: prediction.kinds.get(cell, {part: 0.0 for part in (*PARTS, "total")})
                         for cell in config.cells},
        }
        events[chain.name] = [event.row() for event in prediction.events]
        leakage = leakage or prediction.leakage_in_library

    # json files
    _write_json(folder / "vectors.json", {
        "comment": f"Written by '{command}': the event sum of each chain by cell kind, in fJ over the sequence. "
                   + ("Leakage is 0 as the library has none yet." if not leakage else ""),
        "cells": list(config.cells),
        "chains": kinds,
    })
    _write_json(folder / "events.json", {
        "comment": f"Written by '{command}': every event of the event sum; slews in ns, loads in pF.",
        "chains": events,
    })

    # plot and report
    report_path = Path(report_path)
    image = f"{report_path.stem}.png"
    draw_scatter(rows, report_path.with_name(image))
    write_report(report_path, report_text(command, config, library_path, rows, image, count, listed, measured_by, leakage))
    return rows


def command_report(args):
    from trawlib.characterize import config as config_module

    config = config_module.load(args.config)
    study = config.section("study")
    count = study["ci_chains"] if args.ci else args.chains if args.chains is not None else study["chains"]
    report = Path(args.report) if args.report else Path("reports") / config.name / "chains.md"
    library = Path(args.library) if args.library else config.library_path()
    command = " ".join(shlex.quote(word) for word in ["trawlib", *args.argv])
    try:
        rows = run(config, count, report, library, command)
    except (ReportError, StaPowerError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # console summary
    for label, errors in (("event sum", {row.chain: row.predicted_pct for row in rows}),
                          ("OpenSTA", {row.chain: row.sta_pct for row in rows})):
        median, worst, value = summary(errors)
        print(f"{label}: median error {median:.2f} %, worst {value:+.2f} % ({worst}), {len(rows)} chains")
    print(f"wrote {report}, {report.with_name(report.stem + '.png')} and {config.study_build_dir() / 'vectors.json'}")
    return 0


def add_parser(commands):
    report = commands.add_parser("report", help="measured chain energies against the event sum and OpenSTA")
    report.add_argument("config")
    size = report.add_mutually_exclusive_group()
    size.add_argument("--chains", type=int, metavar="N", help="the first N chains of the list (default all)")
    size.add_argument("--ci", action="store_true", help="the first [study] ci_chains chains")
    report.add_argument("--report", help="markdown report (default reports/CONFIG/chains.md)")
    report.add_argument("--library", help="Liberty library (default the config's built library)")
    report.set_defaults(run=command_report)
