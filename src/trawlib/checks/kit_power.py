import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from trawlib.characterize import config as config_module
from trawlib.checks import kit_leakage
from trawlib.checks.unseen import UnseenError, read_tables
from trawlib.liberty import LibertyError, parse_file
from trawlib.reporting import new_figure, provenance, save_figure, write_report

EDGES = ("rise_power", "fall_power")
# relative slack at grid ends
NEAR = 1e-9


class KitPowerError(ValueError):
    pass


@dataclass(frozen=True)
class PowerGroup:
    """One internal_power group with its rise and fall tables."""

    cell: str
    owner: str
    related: str
    when: str
    kind: str
    rise: object
    fall: object

    @property
    def pair(self):
        return (self.owner, self.related)

    @property
    def states(self):
        return self.rise.states

    def label(self):
        return "no when" if self.when == "-" else f"`{self.when}`"


@dataclass(frozen=True)
class Point:
    """Our group and the kit group matched to it at one grid point of the kit."""

    group: PowerGroup
    kit: PowerGroup
    slew: float
    load: float | None
    ours: tuple
    shipped: tuple
    outside: bool

    @property
    def sum_error(self):
        return relative(sum(self.ours), sum(self.shipped))

    @property
    def edge_errors(self):
        return tuple(relative(ours, shipped) for ours, shipped in zip(self.ours, self.shipped))

    def describe(self):
        if self.load is None:
            return f"slew {self.slew:.5g} ns"
        return f"slew {self.slew:.5g} ns, load {self.load:.5g} pF"


@dataclass(frozen=True)
class GroupResult:
    group: PowerGroup
    # (kit group or None, our states it stands for)
    matched: tuple
    points: tuple

    @property
    def without_kit(self):
        return all(kit is None for kit, _ in self.matched)

    @property
    def errors(self):
        return [point.sum_error for point in self.points]


def relative(ours, shipped):
    """Error in percent of the kit's magnitude; None where the kit's value is 0."""
    if shipped == 0:
        return None
    return 100 * (ours - shipped) / abs(shipped)


def median_magnitude(errors):
    magnitudes = [abs(error) for error in errors if error is not None]
    return float(np.median(magnitudes)) if magnitudes else None


def worst(points):
    """The point with the largest magnitude of sum error, the first of equals."""
    defined = [point for point in points if point.sum_error is not None]
    return max(defined, key=lambda point: abs(point.sum_error)) if defined else None


def power_groups(library, cell, where):
    """Every power group of a cell with both its tables, and the cell's inputs and output."""
    try:
        tables, inputs, output = read_tables(library, cell)
    except UnseenError as error:
        raise KitPowerError(f"{where}: {error}") from None

    # tables by group and edge
    found = {}
    for table in tables:
        key = (table.owner, table.related, table.when)
        edges = found.setdefault(key, {})
        if table.name in edges:
            raise KitPowerError(
                f"{where}: {cell}/{table.owner} has two internal_power groups of {table.related} when {table.when}"
            )
        edges[table.name] = table

    # groups with both edges
    groups = []
    for (owner, related, when), edges in found.items():
        for name in EDGES:
            if name not in edges:
                raise KitPowerError(f"{where}: {cell}/{owner} {related} when {when} has no {name}")
        rise, fall = edges["rise_power"], edges["fall_power"]
        groups.append(PowerGroup(cell, owner, related, when, rise.kind, rise, fall))

    # no group without tables
    written = sum(len(pin.groups("internal_power")) for pin in library.find("cell", cell).groups("pin"))
    if written != len(groups):
        raise KitPowerError(f"{where}: {cell} has {written} internal_power groups, {len(groups)} of them with tables")
    return groups, inputs, output


def match(group, kit_groups):
    """The kit group of the same pins for each state of ours, found by the logic of the kit's when."""
    candidates = [kit for kit in kit_groups if kit.pair == group.pair]
    conditional = [kit for kit in candidates if kit.when != "-"]
    plain = [kit for kit in candidates if kit.when == "-"]
    matched = {}
    for state in group.states:
        holding = [kit for kit in conditional if state in kit.states]
        if len(holding) > 1:
            whens = " and ".join(kit.when for kit in holding)
            raise KitPowerError(f"{group.cell}: the kit groups of {group.owner} {group.related} when {whens} overlap")
        kit = holding[0] if holding else (plain[0] if plain else None)
        matched.setdefault(kit, []).append(state)
    return tuple((kit, tuple(states)) for kit, states in matched.items())


def _inside(index, value):
    return index[0] * (1 - NEAR) <= value <= index[-1] * (1 + NEAR)


def compare_group(group, kit):
    """Our tables by lookup at every grid point of the kit's tables."""
    grid = (kit.rise.index_1, kit.rise.index_2)
    if grid != (kit.fall.index_1, kit.fall.index_2):
        raise KitPowerError(
            f"{kit.cell}/{kit.owner} {kit.related} when {kit.when}: rise_power and fall_power of the kit differ in grid"
        )
    points = []
    for row, slew in enumerate(kit.rise.index_1):
        for column, load in enumerate(kit.rise.index_2 or (None,)):
            if load is None:
                shipped = (kit.rise.values[row], kit.fall.values[row])
            else:
                shipped = (kit.rise.values[row][column], kit.fall.values[row][column])
            outside = not all(
                _inside(table.index_1, slew) and (load is None or _inside(table.index_2, load))
                for table in (group.rise, group.fall)
            )
            ours = (group.rise.value(slew, load), group.fall.value(slew, load))
            points.append(Point(group, kit, slew, load, ours, shipped, outside))
    return points


def compare_cell(library, kit_library, cell, library_path, kit_path):
    for path, source in ((library_path, library), (kit_path, kit_library)):
        if source.find("cell", cell) is None:
            raise KitPowerError(f"{path} has no cell {cell}")

    # same pins in both
    groups, inputs, output = power_groups(library, cell, library_path)
    kit_groups, kit_inputs, kit_output = power_groups(kit_library, cell, kit_path)
    if (sorted(inputs), output) != (sorted(kit_inputs), kit_output):
        raise KitPowerError(
            f"{cell}: inputs {inputs} and output {output} differ from the kit's {kit_inputs} and {kit_output}"
        )

    # groups against kit groups
    results = []
    for group in groups:
        matched = match(group, kit_groups)
        points = []
        for kit, _ in matched:
            if kit is not None:
                points.extend(compare_group(group, kit))
        results.append(GroupResult(group, matched, tuple(points)))
    return results


def read_library(path, what):
    path = Path(path)
    if not path.is_file():
        raise KitPowerError(f"{path}: no {what}")
    library = parse_file(path)
    if library.name != "library":
        raise KitPowerError(f"{path}: the top group is {library.name}, not library")
    return library


def compare(library_path, kit_path, cells):
    library = read_library(library_path, "library (run trawlib characterize or trawlib build first)")
    kit_library = read_library(kit_path, "kit Liberty file")
    results = []
    for cell in cells:
        results.extend(compare_cell(library, kit_library, cell, library_path, kit_path))
    if not any(error is not None for result in results for error in result.errors):
        raise KitPowerError("no point has a kit table with a sum other than 0, nothing was compared")
    return results


def matched_text(result):
    names = []
    for kit, states in result.matched:
        name = "none" if kit is None else kit.label()
        if len(result.matched) > 1:
            name += f" ({len(states)} state{'s' if len(states) > 1 else ''})"
        names.append(name)
    return ", ".join(names)


def _percent(value):
    return "-" if value is None else f"{value:.2f}"


def _cell_text(text):
    return text.replace("|", "\\|")


GROUP_HEADINGS = (
    "cell", "pin", "related pin", "when", "kit group", "states", "points", "kit sum 0",
    "median %", "worst %", "worst point",
)


def group_fields(result):
    group = result.group
    defined = [error for error in result.errors if error is not None]
    highest = worst(result.points)
    point = "-"
    if highest is not None:
        point = highest.describe()
        if len(result.matched) > 1:
            point += f", kit group {highest.kit.label()}"
    return (
        group.cell, group.owner, group.related, group.when, matched_text(result), str(len(group.states)),
        str(len(defined)), str(len(result.points) - len(defined)), _percent(median_magnitude(defined)),
        _percent(highest.sum_error if highest else None), point,
    )


CELL_HEADINGS = ("cell", "groups", "groups without kit table", "points", "kit sum 0", "median of magnitude %")


def cell_fields(name, results):
    errors = [error for result in results for error in result.errors]
    defined = [error for error in errors if error is not None]
    return (
        name, str(len(results)), str(sum(result.without_kit for result in results)), str(len(defined)),
        str(len(errors) - len(defined)), _percent(median_magnitude(defined)),
    )


def _table(headings, rows):
    lines = ["| " + " | ".join(headings) + " |", "|" + "---|" * len(headings)]
    lines += ["| " + " | ".join(_cell_text(field) for field in row) + " |" for row in rows]
    return lines


def by_cell(results):
    cells = {}
    for result in results:
        cells.setdefault(result.group.cell, []).append(result)
    return cells


def edge_errors(points):
    errors = {name: [] for name in EDGES}
    undefined = 0
    for point in points:
        for name, error in zip(EDGES, point.edge_errors):
            if error is None:
                undefined += 1
            else:
                errors[name].append(error)
    return errors, undefined


def report_text(command, library_path, kit_path, results, sum_image, edges_image):
    # counts for the text
    points = [point for result in results for point in result.points]
    sums = [point.sum_error for point in points if point.sum_error is not None]
    _, edges_undefined = edge_errors(points)
    outside = sum(point.outside for point in points)
    cells = by_cell(results)
    rows = [cell_fields(name, cell_results) for name, cell_results in cells.items()]
    rows.append(cell_fields("all", results))

    # method and cell table
    lines = [
        "# Power tables against the kit",
        "",
        provenance(command),
        "",
        f"Library `{library_path}` against the shipped typical tables in `{kit_path}`, cells {', '.join(cells)}. "
        "Each internal_power group of our library stands for the side-input states where its `when` holds, or "
        "without a `when` the states where its related pin switches the output (hidden power, where it does not). "
        "Each state is matched by logic to the kit group of the same pin and related pin whose `when` holds in it, "
        "or to the kit group of those pins without a `when`. The two are compared at the grid points of the kit "
        "table, with our value looked up in our table. A state that meets the same kit group as another state "
        "of the group adds no points of its own, because both values are then the same.",
        "",
        "The sum error at a point is our rise plus fall energy less the kit's, over the magnitude of the kit's. "
        "Where the kit's sum is 0 the error is undefined, and such points are counted apart and left out of "
        "every median. A group without kit table has no kit group for its pins and is not compared.",
        "",
    ]
    lines += _table(CELL_HEADINGS, rows)

    # sums and edges
    lines += [
        "",
        f"The median magnitude of the sum error over all {len(sums)} compared points is "
        f"{median_magnitude(sums):.2f} %. "
        + ("Every kit point lies inside our grid." if outside == 0 else
           f"Our grid leaves out {outside} kit points, where our value is extrapolated."),
        "",
        f"![Sum error]({sum_image})",
        "",
        "The errors of rise and fall apart are not comparable one by one. trawlib charges each edge with the "
        "energy that the power supplies deliver during that edge, while the kit splits the energy of a toggle "
        "roughly evenly between its two edges. They are drawn apart from the sums for that reason. "
        + ("No edge value of the kit is 0." if edges_undefined == 0 else
           f"The kit's tables hold 0 at {edges_undefined} edge values, which are left out of that histogram."),
        "",
        f"![Per-edge errors, not comparable one by one]({edges_image})",
        "",
        "Each row below is one group of our library with the median and the largest magnitude of its sum error.",
        "",
    ]

    # group table
    lines += _table(GROUP_HEADINGS, [group_fields(result) for result in results])
    lines += [
        "",
        "The median error of delays and slews against the kit is the reference check of signoff and is not "
        "computed here. This comparison is a report and has no bound.",
    ]
    return "\n".join(lines) + "\n"


def draw_histograms(results, sum_path, edges_path):
    points = [point for result in results for point in result.points]
    sums = [point.sum_error for point in points if point.sum_error is not None]
    edges, _ = edge_errors(points)

    # sum histogram
    figure = new_figure((7, 4.2))
    axes = figure.add_subplot()
    axes.hist(sums, bins=40, color="tab:blue")
    axes.axvline(0, color="black", linewidth=0.8)
    axes.set_title(f"Rise plus fall energy against the kit, {len(sums)} grid points")
    axes.set_xlabel("(ours - kit) / |kit|, %")
    axes.set_ylabel("points")
    save_figure(figure, sum_path)

    # edge histograms
    figure = new_figure((7, 4.6))
    axes = figure.add_subplot()
    every = edges["rise_power"] + edges["fall_power"]
    bins = np.histogram_bin_edges(every, bins=40)
    axes.hist(edges["rise_power"], bins=bins, alpha=0.6, color="tab:red", label="rise_power")
    axes.hist(edges["fall_power"], bins=bins, alpha=0.6, color="tab:green", label="fall_power")
    axes.axvline(0, color="black", linewidth=0.8)
    axes.set_title(
        "Per-edge energy against the kit, not comparable one by one\n"
        "trawlib charges each edge with its own supply energy, the kit splits a toggle roughly evenly",
        fontsize=10,
    )
    axes.set_xlabel("(ours - kit) / |kit| of one edge, %")
    axes.set_ylabel("points")
    axes.legend()
    save_figure(figure, edges_path)


def command_text(args):
    words = ["trawlib check kit", str(args.config)]
    if args.cells:
        words.append("--cells " + " ".join(args.cells))
    if args.library:
        words.append(f"--library {args.library}")
    if args.report:
        words.append(f"--report {args.report}")
    if args.leakage_report:
        words.append(f"--leakage-report {args.leakage_report}")
    return " ".join(words)


def check(args):
    # compare with the kit
    config = config_module.load(args.config)
    library_path = Path(args.library) if args.library else config.library_path()
    kit_path = config.kit_file("liberty")
    cells = args.cells or config.cells
    results = compare(library_path, kit_path, cells)
    leakage = None
    if args.leakage_report:
        libraries = (read_library(library_path, "library (run trawlib characterize or trawlib build first)"),
                     read_library(kit_path, "kit Liberty file"))
        leakage, settings = kit_leakage.compare(libraries, (library_path, kit_path), cells, config.raw_path,
                                                config.name)

    # report and plots
    report = Path(args.report) if args.report else Path("reports") / config.name / "kit_power.md"
    sum_image = f"{report.stem}_sum.png"
    edges_image = f"{report.stem}_edges.png"
    draw_histograms(results, report.with_name(sum_image), report.with_name(edges_image))
    write_report(report, report_text(command_text(args), library_path, kit_path, results, sum_image, edges_image))

    # summary per cell
    for name, cell_results in by_cell(results).items():
        fields = cell_fields(name, cell_results)
        print(
            f"{name}: median {fields[5]} % over {fields[3]} points "
            f"({fields[2]} of {fields[1]} groups without kit table)"
        )
    fields = cell_fields("all", results)
    print(f"all: median {fields[5]} % over {fields[3]} points, kit sum 0 at {fields[4]} more")
    print(f"wrote {report}")

    # leakage report
    if leakage is not None:
        text = kit_leakage.report_text(command_text(args), library_path, kit_path, leakage, settings)
        write_report(args.leakage_report, text)
        kit_leakage.summary(leakage)
        print(f"wrote {args.leakage_report}")
    return 0


def main(args):
    try:
        return check(args)
    except (LibertyError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
