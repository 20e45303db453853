import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from trawlib.characterize import config as config_module
from trawlib.characterize.logic import Function, FunctionError, input_group_kind
from trawlib.checks import kit_leakage
from trawlib.checks.unseen import UnseenError, read_tables
from trawlib.liberty import LibertyError, parse_file, unquote
from trawlib.reporting import new_figure, provenance, save_figure, write_report

EDGES = ("rise_power", "fall_power")
# our index values are written with six significant digits, so a kit index within half a unit of the sixth digit
# of our last value still lies on our grid
NEAR = 5e-6
# histograms span the 1st to 99th percentile widened by half that span on each side
SHOWN = (1, 99)
PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
LIBRARY = "library (run trawlib characterize or trawlib build first)"
KIT = "kit Liberty file"


class KitPowerError(ValueError):
    pass


@dataclass(frozen=True)
class Units:
    """A header's units in s, F and V, with energy as capacitance times voltage squared."""

    time: float
    capacitance: float
    voltage: float

    @property
    def energy(self):
        return self.capacitance * self.voltage**2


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
class Match:
    """The kit group that holds in some states of one of our groups, and for an output group the input-pin groups
    of its related pin that hold in the same states, the kit's and ours."""

    kit: PowerGroup | None
    kit_input: PowerGroup | None
    input: PowerGroup | None
    states: tuple

    def label(self):
        if self.kit is None:
            return "none"
        text = self.kit.label()
        if self.kit_input is not None:
            text += f" + {self.kit_input.owner} {self.kit_input.label()}"
        if self.input is not None:
            text += f" (ours + {self.input.owner} {self.input.label()})"
        return text


@dataclass(frozen=True)
class Point:
    """Our group and the kit group matched to it at one grid point of the kit, in our library's units."""

    group: PowerGroup
    match: Match
    slew: float
    load: float | None
    ours: tuple
    shipped: tuple
    # rise plus fall of the input-pin group matched with an output group, 0 without one
    ours_input: float
    kit_input: float
    outside: bool
    units: Units

    @property
    def kit(self):
        return self.match.kit

    @property
    def sum_error(self):
        return relative(sum(self.ours) + self.ours_input, sum(self.shipped) + self.kit_input)

    @property
    def edge_errors(self):
        return tuple(relative(ours, shipped) for ours, shipped in zip(self.ours, self.shipped))

    def describe(self):
        slew = f"slew {self.slew * self.units.time / 1e-9:.5g} ns"
        if self.load is None:
            return slew
        return f"{slew}, load {self.load * self.units.capacitance / 1e-12:.5g} pF"

    def energies(self):
        """Our energy and the kit's that the sum error compares, in fJ."""
        scale = self.units.energy / 1e-15
        return (sum(self.ours) + self.ours_input) * scale, (sum(self.shipped) + self.kit_input) * scale


@dataclass(frozen=True)
class GroupResult:
    group: PowerGroup
    matched: tuple
    points: tuple

    @property
    def without_kit(self):
        return all(match.kit is None for match in self.matched)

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


def unit(text, symbol, where):
    """A unit such as 1ns or 10ps in base units; only the usual lower-case prefixes are read."""
    match = re.fullmatch(rf"\s*(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)?\s*([munpf]?)(?i:{symbol})\s*", unquote(text))
    if match is None:
        raise KitPowerError(f"{where} is {text!r}, not a unit of {symbol}")
    scale = float(match.group(1)) if match.group(1) else 1.0
    if scale <= 0:
        raise KitPowerError(f"{where} is {text!r}, not a unit of {symbol}")
    return scale * PREFIXES[match.group(2)]


def read_units(library, path):
    """The units of a library's header that its power tables use."""
    found = {}
    for name, symbol in (("time_unit", "s"), ("voltage_unit", "V")):
        text = library.attribute(name)
        if text is None:
            raise KitPowerError(f"{path}: no {name} in the header")
        found[name] = unit(text, symbol, f"{path}: {name}")
    attribute = library.complex_attribute("capacitive_load_unit")
    if attribute is None:
        raise KitPowerError(f"{path}: no capacitive_load_unit in the header")
    if len(attribute.values) != 2:
        raise KitPowerError(f"{path}: capacitive_load_unit ({', '.join(attribute.values)}) needs a number and a unit")
    scale, name = attribute.values
    where = f"{path}: capacitive_load_unit"
    try:
        scale = float(unquote(scale))
    except ValueError:
        raise KitPowerError(f"{where} scale {scale!r} is not a number") from None
    if not scale > 0:
        raise KitPowerError(f"{where} scale {scale!r} is not a positive number")
    return Units(found["time_unit"], scale * unit(name, "F", where), found["voltage_unit"])


def quantity(value, symbol):
    """A value in base units with the largest prefix that leaves at least 1, such as 1 pJ."""
    for prefix, scale in PREFIXES.items():
        if value >= scale * (1 - 1e-9):
            return f"{value / scale:.6g} {prefix}{symbol}"
    return f"{value:.6g} {symbol}"


def units_text(units):
    return (f"time {quantity(units.time, 's')}, capacitance {quantity(units.capacitance, 'F')} and voltage "
            f"{quantity(units.voltage, 'V')}, so energy {quantity(units.energy, 'J')}")


def power_groups(library, cell, where, late_charge=False):
    """Every power group of a cell with both its tables, and the cell's inputs and output.

    With late_charge the library is trawlib's, and its late input charge groups are left out: they hold what a
    rising input takes beyond rise_capacitance times VDD squared, which the kit's pin capacitance splits otherwise.
    """
    try:
        tables, inputs, output = read_tables(library, cell, late_charge)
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
    group_of_cell = library.find("cell", cell)
    function = Function(unquote(group_of_cell.find("pin", output).attribute("function") or '""'))
    written = sum(
        1 for pin in group_of_cell.groups("pin") for group in pin.groups("internal_power")
        if not (late_charge and _late(group, pin, inputs, function))
    )
    if written != len(groups):
        raise KitPowerError(f"{where}: {cell} has {written} internal_power groups, {len(groups)} of them with tables")
    return groups, inputs, output


def _late(group, pin, inputs, function):
    """An input group that trawlib writes for the late input charge."""
    if group.attribute("related_pin") is not None or unquote(pin.attribute("direction") or "") != "input":
        return False
    when = group.attribute("when")
    try:
        return input_group_kind(None if when is None else unquote(when), function, inputs,
                                unquote(pin.args[0])) == "late"
    except FunctionError as error:
        raise KitPowerError(str(error)) from None


def holding(groups, pair, state, where):
    """The group of a pin pair that holds in a state: the one whose when holds, else the one without a when."""
    candidates = [group for group in groups if group.pair == pair]
    found = [group for group in candidates if group.when != "-" and state in group.states]
    if len(found) > 1:
        whens = " and ".join(group.when for group in found)
        raise KitPowerError(f"{where}: the groups of {found[0].cell}/{pair[0]} {pair[1]} when {whens} overlap")
    if found:
        return found[0]
    plain = [group for group in candidates if group.when == "-"]
    return plain[0] if plain else None


def match(group, groups, kit_groups, paths):
    """The kit groups of each state of one of our groups, found by the logic of the when texts; groups are ours,
    paths ours and the kit's."""
    library_path, kit_path = paths
    matched = {}
    for state in group.states:
        kit = holding(kit_groups, group.pair, state, kit_path)
        kit_input = ours_input = None

        # a toggle that switches the output is also charged with the toggling pin's own group
        if group.kind == "arc":
            kit_input = holding(kit_groups, (group.related, "-"), state, kit_path)
            ours_input = holding(groups, (group.related, "-"), state, library_path)
        matched.setdefault((kit, kit_input, ours_input), []).append(state)
    return tuple(Match(*key, tuple(states)) for key, states in matched.items())


def _inside(index, value):
    return index[0] * (1 - NEAR) <= value <= index[-1] * (1 + NEAR)


def _cycle(group, slew):
    """Rise plus fall of an input-pin group at one slew, and whether the slew lies on its grid."""
    if group is None:
        return 0.0, True
    inside = all(_inside(table.index_1, slew) for table in (group.rise, group.fall))
    return group.rise.value(slew, None) + group.fall.value(slew, None), inside


def compare_group(group, matched, units):
    """Our tables by lookup at every grid point of the kit's tables; units are ours and the kit's."""
    kit = matched.kit
    ours_units, kit_units = units
    grid = (kit.rise.index_1, kit.rise.index_2)
    if grid != (kit.fall.index_1, kit.fall.index_2):
        raise KitPowerError(
            f"{kit.cell}/{kit.owner} {kit.related} when {kit.when}: rise_power and fall_power of the kit differ in grid"
        )
    time = kit_units.time / ours_units.time
    capacitance = kit_units.capacitance / ours_units.capacitance
    energy = kit_units.energy / ours_units.energy

    points = []
    for row, kit_slew in enumerate(kit.rise.index_1):
        for column, kit_load in enumerate(kit.rise.index_2 or (None,)):
            if kit_load is None:
                shipped = (kit.rise.values[row], kit.fall.values[row])
            else:
                shipped = (kit.rise.values[row][column], kit.fall.values[row][column])
            slew = kit_slew * time
            load = None if kit_load is None else kit_load * capacitance
            outside = not all(
                _inside(table.index_1, slew) and (load is None or _inside(table.index_2, load))
                for table in (group.rise, group.fall)
            )
            ours = (group.rise.value(slew, load), group.fall.value(slew, load))
            ours_input, ours_inside = _cycle(matched.input, slew)
            kit_input, kit_inside = _cycle(matched.kit_input, kit_slew)
            points.append(Point(
                group, matched, slew, load, ours, tuple(value * energy for value in shipped), ours_input,
                kit_input * energy, outside or not ours_inside or not kit_inside, ours_units,
            ))
    return points


def compare_cell(library, kit_library, cell, paths, units):
    library_path, kit_path = paths
    for path, source in ((library_path, library), (kit_path, kit_library)):
        if source.find("cell", cell) is None:
            raise KitPowerError(f"{path} has no cell {cell}")

    # same pins in both
    groups, inputs, output = power_groups(library, cell, library_path, late_charge=True)
    kit_groups, kit_inputs, kit_output = power_groups(kit_library, cell, kit_path)
    if (sorted(inputs), output) != (sorted(kit_inputs), kit_output):
        raise KitPowerError(
            f"{cell}: inputs {inputs} and output {output} differ from the kit's {kit_inputs} and {kit_output}"
        )

    # groups against kit groups
    results = []
    for group in groups:
        matched = match(group, groups, kit_groups, paths)
        points = []
        for item in matched:
            if item.kit is not None:
                points.extend(compare_group(group, item, units))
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


def compare_libraries(libraries, paths, cells):
    """Every group of the cells against the kit; libraries and paths are ours and the kit's."""
    library, kit_library = libraries
    units = (read_units(library, paths[0]), read_units(kit_library, paths[1]))
    results = []
    for cell in cells:
        results.extend(compare_cell(library, kit_library, cell, paths, units))
    if not any(error is not None for result in results for error in result.errors):
        raise KitPowerError("no point has a kit table with a sum other than 0, nothing was compared")
    return results, units


def compare(library_path, kit_path, cells):
    libraries = (read_library(library_path, LIBRARY), read_library(kit_path, KIT))
    return compare_libraries(libraries, (library_path, kit_path), cells)[0]


def matched_text(result):
    names = []
    for item in result.matched:
        name = item.label()
        if len(result.matched) > 1:
            name += f" ({len(item.states)} state{'s' if len(item.states) > 1 else ''})"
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


def group_name(group):
    when = "without when" if group.when == "-" else f"when {group.when}"
    if group.kind == "hidden":
        return f"{group.cell} {group.owner} hidden power {when}"
    return f"{group.cell} {group.owner} related {group.related} {when}"


def group_fields(result):
    group = result.group
    defined = [error for error in result.errors if error is not None]
    highest = worst(result.points)
    point = "-"
    if highest is not None:
        point = highest.describe()
        if len(result.matched) > 1:
            point += f", kit group {highest.match.label()}"
    return (
        group.cell, group.owner, group.related, group.when, matched_text(result), str(len(group.states)),
        str(len(defined)), str(len(result.points) - len(defined)), _percent(median_magnitude(defined)),
        _percent(highest.sum_error if highest else None), point,
    )


CELL_HEADINGS = (
    "cell", "groups", "groups without kit table", "points", "kit sum 0", "output groups median %",
    "input-pin groups median %", "median of magnitude %",
)


def _kind_errors(results, kind):
    return [error for result in results if result.group.kind == kind for error in result.errors]


def cell_fields(name, results):
    errors = [error for result in results for error in result.errors]
    defined = [error for error in errors if error is not None]
    return (
        name, str(len(results)), str(sum(result.without_kit for result in results)), str(len(defined)),
        str(len(errors) - len(defined)), _percent(median_magnitude(_kind_errors(results, "arc"))),
        _percent(median_magnitude(_kind_errors(results, "hidden"))), _percent(median_magnitude(defined)),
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


def opposite_signs(points):
    """How many points have kit rise and fall values of opposite signs."""
    return sum(rise * fall < 0 for rise, fall in (point.shipped for point in points))


def shown_range(values):
    """The span a histogram draws: the 1st to 99th percentile widened by half that span on each side, or every
    value where that holds them all."""
    low, high = np.percentile(values, SHOWN)
    margin = (high - low) / 2
    return max(min(values), low - margin), min(max(values), high + margin)


def _clipped(values, span):
    low, high = span
    return np.clip(values, low, high), sum(value < low or value > high for value in values)


def report_text(command, paths, results, units, images):
    library_path, kit_path = paths
    sum_image, edges_image = images

    # counts for the text
    points = [point for result in results for point in result.points]
    sums = [point.sum_error for point in points if point.sum_error is not None]
    _, edges_undefined = edge_errors(points)
    outside = sum(point.outside for point in points)
    with_input = sum(point.kit_input != 0 or point.ours_input != 0 for point in points if point.group.kind == "arc")
    cells = by_cell(results)
    rows = [cell_fields(name, cell_results) for name, cell_results in cells.items()]
    rows.append(cell_fields("all", results))
    highest = worst(points)
    every = cell_fields("all", results)
    hidden = [point for point in points if point.group.kind == "hidden"]

    # method and cell table
    lines = [
        "# Power tables against the kit",
        "",
        provenance(command),
        "",
        f"Library `{library_path}` against the shipped tables in `{kit_path}`, cells {', '.join(cells)}. "
        "Each internal_power group of our library stands for the side-input states where its `when` holds, or "
        "without a `when` the states where its related pin switches the output (hidden power, where it does not). "
        "The late input charge groups of our inputs are left out of the comparison. Our pin capacitance is the "
        "median whole charge of the pin's grid arc points over VDD; the input group without `when` holds what a "
        "rising input takes beyond rise_capacitance times VDD squared in the states that leave the output still, "
        "and the groups with a `when` what sensitizing classes take beyond that. The kit's pin capacitance splits "
        "that charge otherwise. "
        "Each state is matched by logic to the kit group of the same pin and related pin whose `when` holds in it, "
        "or to the kit group of those pins without a `when`. The two are compared at the grid points of the kit "
        "table, with our value looked up in our table. A state that meets the same kit groups as another state "
        "of the group adds no points of its own, because both values are then the same.",
        "",
        "A toggle that switches the output is charged with the output pin's group of the toggling pin and also "
        "with the input-pin group of that pin that holds in the state, found by the same rule (trawlib's own "
        "power sum, which follows OpenSTA 3.1.0, charges an input-pin group without `when` on every toggle of "
        "its pin). The energy compared for an output group is therefore its rise plus fall energy plus the rise "
        "plus fall energy of that input-pin group at the same slew, in each library. A kit group written as "
        "`X + A Y` is the output group X together with the input-pin group Y of pin A. Such an input-pin group "
        f"is added at {with_input} of the points of output groups.",
        "",
        f"Our library's units are {units_text(units[0])}. The kit's are {units_text(units[1])}. The kit's "
        "indices and energies are converted to our units before lookup and comparison.",
        "",
        "The sum error at a point is our rise plus fall energy less the kit's, over the magnitude of the kit's. "
        "Where the kit's sum is 0 the error is undefined, and such points are counted apart and left out of "
        "every median. A group without kit table has no kit group for its pins and is not compared. The medians "
        "of output groups and of input-pin groups (hidden power) are given apart as well.",
        "",
    ]
    lines += _table(CELL_HEADINGS, rows)

    # sums and edges
    grid = ("Every kit point lies inside the grids that are looked up." if outside == 0 else
            f"Of the kit points, {outside} lie outside a grid that is looked up, ours or the kit's input-pin "
            "table, where the value is extrapolated.")
    lines += [
        "",
        f"The median magnitude of the sum error over all {len(sums)} compared points is "
        f"{median_magnitude(sums):.2f} %, {every[5]} % over output groups and {every[6]} % over input-pin "
        f"groups. The largest is {highest.sum_error:.2f} % in {group_name(highest.group)} at "
        f"{highest.describe()} (ours {highest.energies()[0]:.4g} fJ, kit {highest.energies()[1]:.4g} fJ). {grid}",
        "",
    ]
    if hidden:
        scale = units[0].energy / 1e-15
        lines += [
            "Over the points of input-pin groups the median magnitude of the kit's rise plus fall energy is "
            f"{np.median([abs(sum(point.shipped)) for point in hidden]) * scale:.4g} fJ, and that of the larger of "
            f"its two edges {np.median([max(map(abs, point.shipped)) for point in hidden]) * scale:.4g} fJ.",
            "",
        ]
    lines += [
        f"![Sum error]({sum_image})",
        "",
        "The errors of rise and fall apart are not comparable one by one, and they compare the tables of each "
        "group alone, without the input-pin group. trawlib charges each edge with the energy that the power "
        "supplies deliver during that edge, while the kit splits the energy of a toggle between its two edges "
        f"by a rule of its own. The kit's rise and fall values have opposite signs at {opposite_signs(points)} "
        f"of the {len(points)} points. The edges are drawn apart from the sums for that reason. "
        + ("No edge value of the kit is 0." if edges_undefined == 0 else
           f"The kit's tables hold 0 at {edges_undefined} edge values, which are left out of that histogram."),
        "",
        f"![Per-edge errors, not comparable one by one]({edges_image})",
        "",
        "Each histogram spans the 1st to 99th percentile of its errors widened by half that span on each side, "
        "and errors beyond it are counted in its end bins.",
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


def _beyond(count):
    return "" if count == 0 else f"\n{count} beyond the drawn span, counted in the end bins"


def draw_histograms(results, sum_path, edges_path):
    points = [point for result in results for point in result.points]
    sums = [point.sum_error for point in points if point.sum_error is not None]
    edges, _ = edge_errors(points)

    # sum histogram
    figure = new_figure((7, 4.2))
    axes = figure.add_subplot()
    shown, beyond = _clipped(sums, shown_range(sums))
    axes.hist(shown, bins=40, color="tab:blue")
    axes.axvline(0, color="black", linewidth=0.8)
    axes.set_title(f"Rise plus fall energy against the kit, {len(sums)} grid points{_beyond(beyond)}", fontsize=10)
    axes.set_xlabel("(ours - kit) / |kit|, %")
    axes.set_ylabel("points")
    save_figure(figure, sum_path)

    # edge histograms
    figure = new_figure((7, 5))
    axes = figure.add_subplot()
    every = edges["rise_power"] + edges["fall_power"]
    span = shown_range(every)
    bins = np.histogram_bin_edges(np.clip(every, *span), bins=40)
    rise, rise_beyond = _clipped(edges["rise_power"], span)
    fall, fall_beyond = _clipped(edges["fall_power"], span)
    axes.hist(rise, bins=bins, alpha=0.6, color="tab:red", label="rise_power")
    axes.hist(fall, bins=bins, alpha=0.6, color="tab:green", label="fall_power")
    axes.axvline(0, color="black", linewidth=0.8)
    axes.set_title(
        "Per-edge energy against the kit, not comparable one by one\n"
        "trawlib charges each edge with its own supply energy, the kit splits a toggle by its own rule"
        f"{_beyond(rise_beyond + fall_beyond)}",
        fontsize=9,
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
    libraries = (read_library(library_path, LIBRARY), read_library(kit_path, KIT))
    paths = (library_path, kit_path)
    results, units = compare_libraries(libraries, paths, cells)
    leakage = None
    if args.leakage_report:
        leakage, settings = kit_leakage.compare(libraries, paths, cells, config.raw_path, config.name,
                                                config.primary_power)

    # report and plots
    report = Path(args.report) if args.report else Path("reports") / config.name / "kit_power.md"
    images = (f"{report.stem}_sum.png", f"{report.stem}_edges.png")
    draw_histograms(results, report.with_name(images[0]), report.with_name(images[1]))
    write_report(report, report_text(command_text(args), paths, results, units, images))

    # summary per cell
    for name, cell_results in by_cell(results).items():
        fields = cell_fields(name, cell_results)
        print(
            f"{name}: median {fields[7]} % over {fields[3]} points, output groups {fields[5]} %, input-pin "
            f"groups {fields[6]} % ({fields[2]} of {fields[1]} groups without kit table)"
        )
    fields = cell_fields("all", results)
    print(f"all: median {fields[7]} % over {fields[3]} points, kit sum 0 at {fields[4]} more")
    print(f"wrote {report}")

    # leakage report
    if leakage is not None:
        text = kit_leakage.report_text(command_text(args), library_path, kit_path, leakage, settings,
                                       config.primary_power)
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
